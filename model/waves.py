# ------------------------------------------------------------------------------
# waves.py  ngspice waveform files and sampling helpers
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GROUND = ("0", "gnd")
EDGES = ("rising", "falling")


class WaveError(ValueError):
    """A waveform file or request that cannot be read as asked."""


def vector_key(name: str) -> str:
    """Lower-case vector name with any v(...) wrapper removed."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1].strip()
    if not key:
        raise WaveError(f"empty vector name {name!r}")
    return key


# ------------------------------------------------------------------------------
# waveform set
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Waves:
    """Time axis and named vectors of one transient."""

    time: np.ndarray
    vectors: dict

    def __getitem__(self, name: str) -> np.ndarray:
        """Vector by name, as node, v(node) or i(source)."""
        key = vector_key(name)
        if key not in self.vectors:
            raise WaveError(f"vector {name!r} is not in the waveform file")
        return self.vectors[key]

    def __contains__(self, name: str) -> bool:
        """Whether the named vector is present."""
        return vector_key(name) in self.vectors

    def voltage(self, node: str) -> np.ndarray:
        """Node voltage, with ground as zeros."""
        if vector_key(node) in GROUND:
            return np.zeros_like(self.time)
        return self[node]


def make_waves(time, vectors: dict, source: str) -> Waves:
    """Checked Waves from a scale and named columns."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveError(f"{source}: fewer than two time points")
    if not np.all(np.isfinite(time)):
        raise WaveError(f"{source}: time is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{source}: time does not increase strictly")

    checked = {}
    for name, values in vectors.items():
        key = vector_key(name)
        if key in checked:
            raise WaveError(f"{source}: vector {name!r} appears twice")
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise WaveError(f"{source}: vector {name!r} has {values.size} points, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise WaveError(f"{source}: vector {name!r} holds NaN or inf")
        checked[key] = values
    if not checked:
        raise WaveError(f"{source}: no vectors")
    return Waves(time=time, vectors=checked)


def is_number(text: str) -> bool:
    """Whether text reads as one float."""
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_float(token: str, where: str) -> float:
    """Float from one token, raising on garbage."""
    try:
        return float(token)
    except ValueError:
        raise WaveError(f"{where}: {token!r} is not a number") from None


# ------------------------------------------------------------------------------
# wrdata
# ------------------------------------------------------------------------------

def read_wrdata(path, names=None) -> Waves:
    """Read wrdata output, one scale or a scale per vector, header optional."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    # header from wr_vecnames
    header = None
    first = lines[0].split()
    try:
        float(first[0])
    except ValueError:
        header = [token.lower() for token in first]
        lines = lines[1:]
    if not lines:
        raise WaveError(f"{path}: header without data")

    try:
        data = np.loadtxt(lines, comments=None, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    columns = data.shape[1]

    # column layout
    if header is not None:
        if len(header) != columns:
            raise WaveError(f"{path}: header names {len(header)} columns, data has {columns}")
        scale = header[0]
        paired = columns % 2 == 0 and all(header[k] == scale for k in range(0, columns, 2))
        found = header[1::2] if paired else header[1:]
        if scale in found:
            raise WaveError(f"{path}: header {header} mixes scale and vectors")
        if names is not None and [vector_key(n) for n in names] != [vector_key(n) for n in found]:
            raise WaveError(f"{path}: header holds {found}, expected {list(names)}")
        names = found
    else:
        if names is None:
            raise WaveError(f"{path}: no header, so vector names must be given")
        names = list(names)
        if columns == 2 * len(names):
            paired = True
        elif columns == 1 + len(names):
            paired = False
        else:
            raise WaveError(f"{path}: {columns} columns do not fit {len(names)} vectors")

    time = data[:, 0]
    if paired:
        for k in range(0, columns, 2):
            if not np.array_equal(data[:, k], time):
                raise WaveError(f"{path}: scale column {k} differs from the first")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    return make_waves(time, {name: values[:, k] for k, name in enumerate(names)}, str(path))


# ------------------------------------------------------------------------------
# ascii raw
# ------------------------------------------------------------------------------

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points")


def read_raw(path) -> Waves:
    """Read the transient plot of an ascii raw file."""
    path = Path(path)
    text = path.read_text()
    if not text.strip():
        raise WaveError(f"{path}: empty file")
    if not text.startswith("Title:"):
        raise WaveError(f"{path}: does not begin with a title line")

    # plots begin at title lines
    starts = [0]
    while (found := text.find("\nTitle:", starts[-1])) >= 0:
        starts.append(found + 1)
    chunks = [text[begin:end] for begin, end in zip(starts, starts[1:] + [len(text)])]
    plots = [parse_raw_plot(chunk, f"{path} plot {number}") for number, chunk in enumerate(chunks, start=1)]

    transient = [plot for plot in plots if plot[0] == "time"]
    if len(transient) != 1:
        raise WaveError(f"{path}: {len(transient)} transient plots among {len(plots)}, expected one")
    _, time, vectors = transient[0]
    return make_waves(time, vectors, str(path))


def parse_raw_plot(text: str, where: str):
    """One plot of an ascii raw file as (scale name, scale, vectors)."""
    marker = re.search(r"^(Values|Binary):[ \t]*$", text, flags=re.MULTILINE)
    if marker is None:
        raise WaveError(f"{where}: no 'Values:' line")
    if marker.group(1) == "Binary":
        raise WaveError(f"{where}: binary raw file, write it with filetype=ascii")
    header, values = text[:marker.start()], text[marker.end():]

    # header fields, then the variable table
    fields = {}
    lines = [line for line in header.splitlines() if line.strip()]
    while lines:
        line = lines.pop(0)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise WaveError(f"{where}: {line!r} is not a header line")
        if key == "variables":
            if value.strip():
                raise WaveError(f"{where}: text after 'Variables:'")
            break
        if key not in HEADER_KEYS:
            raise WaveError(f"{where}: unknown header {key!r}")
        fields[key] = value.strip()
    else:
        raise WaveError(f"{where}: no 'Variables:' line")

    for key in ("flags", "no. variables", "no. points"):
        if key not in fields:
            raise WaveError(f"{where}: header has no {key!r}")
    if "complex" in fields["flags"].lower():
        raise WaveError(f"{where}: complex plot, only real transients are read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise WaveError(f"{where}: variable or point count is not an integer") from None
    if count < 2 or points < 1:
        raise WaveError(f"{where}: {count} variables and {points} points")

    if len(lines) != count:
        raise WaveError(f"{where}: {len(lines)} variable lines, expected {count}")
    names = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 3 or tokens[0] != str(index):
            raise WaveError(f"{where}: bad variable line {line!r}")
        names.append(tokens[1].lower())
    if len(set(names)) != count:
        raise WaveError(f"{where}: a variable name appears twice")

    # values, one point a block of count lines
    block = list(filter(str.strip, values.split("\n")))
    if len(block) != points * count:
        raise WaveError(f"{where}: {len(block)} value lines, expected {points} points of {count}")

    data = np.empty((points, count))
    for point, line in enumerate(block[0::count]):
        tokens = line.split()
        if len(tokens) != 2 or tokens[0] != str(point):
            raise WaveError(f"{where}: expected point {point} and its scale, got {line!r}")
        data[point, 0] = parse_float(tokens[1], f"{where} point {point}")

    del block[0::count]
    try:
        data[:, 1:] = np.array(block, dtype=float).reshape(points, count - 1)
    except ValueError:
        bad = next(line for line in block if len(line.split()) != 1 or not is_number(line))
        raise WaveError(f"{where}: {bad!r} where one value belongs") from None

    return names[0], data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k > 0}


def read_waves(path, names=None) -> Waves:
    """Read either format, an ascii raw file being told by its title line."""
    path = Path(path)
    with path.open() as handle:
        first = handle.readline()
    if first.startswith("Title:"):
        if names is not None:
            raise WaveError(f"{path}: names are given for a raw file, which names its own vectors")
        return read_raw(path)
    return read_wrdata(path, names)


# ------------------------------------------------------------------------------
# sampling
# ------------------------------------------------------------------------------

def check_axis(time, values, name) -> tuple:
    """Finite float arrays on one strictly increasing time axis."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise WaveError(f"time {time.shape} and {name} {values.shape} differ or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError(f"time or {name} holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not increase strictly")
    return time, values


def values_at(time, values, instants) -> np.ndarray:
    """Waveform at given instants by linear interpolation."""
    time, values = check_axis(time, values, "values")
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if not np.all(np.isfinite(instants)):
        raise WaveError("an instant is not finite")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError(f"instants {instants.min():.4g} to {instants.max():.4g} s leave the record "
                        f"{time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def crossings(time, signal, threshold=0.0, edge="rising") -> np.ndarray:
    """Instants where signal crosses threshold on the chosen edge, interpolated between samples."""
    time, signal = check_axis(time, signal, "signal")
    if edge not in EDGES:
        raise WaveError(f"edge must be one of {EDGES}, not {edge!r}")

    # a sample exactly on the threshold counts on the side it reaches
    before = signal[:-1] - threshold
    after = signal[1:] - threshold
    if edge == "rising":
        index = np.flatnonzero((before < 0) & (after >= 0))
    else:
        index = np.flatnonzero((before > 0) & (after <= 0))

    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])

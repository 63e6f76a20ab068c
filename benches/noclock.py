#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noclock.py  runs the no-clock deck and counts div8's cycles
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.crossed import CrossedError, cell_files, fatal_lines, header_lines, needed_files, spiceinit    # noqa: E402
from benches.skew import DRAWN, child_cpu, locked_corner                                                    # noqa: E402
from model.waves import WaveError, check_axis, read_wrdata                                                  # noqa: E402

DECK    = ROOT / "benches" / "noclock.spice"
WAVES   = "noclock_waves.txt"
START   = 10e-9               # at rest, after the power-up and both disturbances
STOP    = 25e-9
RUNNING = (28e-9, 34e-9)      # the clock runs from 26 to 34 ns
STOPPED = (36e-9, 44e-9)
BAND    = 0.05                # V differential; a cycle must leave it on both sides
DIVIDE  = 4                   # the demultiplexer's divide-by-four from one phase to clk312
VECTORS = ("pip", "pin", "clkp", "clkn", "ph0", "ph4")


class NoclockError(ValueError):
    """A record that div8's frequency cannot be read from."""

# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------


def cycle_starts(time, signal, band=BAND) -> np.ndarray:
    """Instants at which signal rises through +band/2, each after a visit below -band/2."""
    time, signal = check_axis(time, signal, "signal")
    if not band > 0:
        raise NoclockError(f"band is {band}, it must be positive")
    high = signal >= band / 2
    low = signal <= -band / 2

    starts = []
    was_low = False
    for index in np.flatnonzero(high | low):
        if low[index]:
            was_low = True
        elif was_low:
            was_low = False
            before, after = signal[index - 1] - band / 2, signal[index] - band / 2
            fraction = before / (before - after)
            starts.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return np.array(starts)


def frequency(time, signal, start=START, stop=STOP, band=BAND) -> tuple:
    """Cycles of signal that start in [start, stop] and their mean frequency, 0 with fewer than two."""
    time, signal = check_axis(time, signal, "signal")
    if not start < stop:
        raise NoclockError(f"window {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise NoclockError(f"window {start:.4g} to {stop:.4g} s leaves the record {time[0]:.4g} to {time[-1]:.4g} s")
    starts = cycle_starts(time, signal, band)
    starts = starts[(starts >= start) & (starts <= stop)]
    if starts.size < 2:
        return starts.size, 0.0
    return starts.size, (starts.size - 1) / float(starts[-1] - starts[0])


def window(time, values, start=START, stop=STOP) -> np.ndarray:
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise NoclockError(f"fewer than two points from {start:.4g} to {stop:.4g} s")
    return values[inside]


def figures(waves) -> dict:
    """div8's and clk312's frequencies and the clock path's state over the window."""
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise NoclockError(f"no vector {', '.join(missing)}")
    time = waves.time
    divider = waves["ph0"] - waves["ph4"]
    interpolator = waves["clkp"] - waves["clkn"]
    cycles, phase = frequency(time, divider)
    _, running = frequency(time, divider, *RUNNING)
    _, clock = frequency(time, interpolator, *RUNNING)
    stopped_cycles, stopped = frequency(time, divider, *STOPPED)
    held = window(time, interpolator)
    pads = window(time, waves["pip"] - waves["pin"])
    return {
        "div8_cycles": cycles,
        "div8_mhz": 1e-6 * phase,
        "clk312_mhz": 1e-6 * phase / DIVIDE,
        "clock_offset_mv": 1e3 * float(np.mean(held)),
        "clock_swing_mv": 1e3 * float(np.ptp(held)),
        "pad_swing_mv": 1e3 * float(np.ptp(pads)),
        "clock_running_mhz": 1e-6 * clock,
        "div8_running_mhz": 1e-6 * running,
        "div8_stopped_cycles": stopped_cycles,
        "div8_stopped_mhz": 1e-6 * stopped,
    }


def measure_folder(folder: Path) -> int:
    try:
        values = figures(read_wrdata(folder / WAVES))
    except (NoclockError, WaveError, OSError) as error:
        print(f"noclock: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    still = values["div8_cycles"] == 0 and values["div8_stopped_cycles"] == 0
    print("# div8 holds still without a clock" if still else "# div8 runs without a clock")
    return 0

# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------


def cell_sources(text: str, schematic: bool) -> list:
    """Netlists the deck needs, the drawn blocks extracted unless told otherwise."""
    sources = []
    for path in needed_files(text, str(DECK), cell_files(ROOT / "spice")):
        cell = path.stem
        if cell in DRAWN and not schematic:
            if not DRAWN[cell].is_file():
                raise CrossedError(f"{DRAWN[cell].relative_to(ROOT)} is missing; run make extracted, "
                                   f"or pass --schematic")
            sources.append((cell, "extracted", DRAWN[cell]))
        else:
            sources.append((cell, "schematic", path))
    return sources


def simulate(folder: Path, corner, sources: list) -> float:
    """ngspice on one thread in folder; its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(spiceinit((kit / ".spiceinit").read_text()))
    title, _, body = DECK.read_text().partition("\n")
    includes = [f".include {path}" for _, _, path in sources]
    (folder / "run.sp").write_text("\n".join([title, *header_lines(corner, str(kit / "models")), *includes, body]))
    (folder / WAVES).unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    before = child_cpu()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    cpu = child_cpu() - before
    (folder / "run.log").write_text(done.stdout)

    fatal = fatal_lines(done.stdout)
    if done.returncode != 0 or fatal:
        raise CrossedError(f"ngspice exit {done.returncode}: {'; '.join(fatal[:2]) or 'see run.log'}")
    return cpu


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="div8 and clk312 frequency with the forwarded clock at rest.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic", action="store_true", help="div8 and phase_buf from spice/, not extracted")
    parser.add_argument("--out", default="", help="run folder, build/noclock/CORNER by default")
    parser.add_argument("--post", action="store_true", help="measure a finished run's folder again")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out or ROOT / "build" / "noclock" / arguments.corner).resolve()
    try:
        if not arguments.post:
            corner = locked_corner(arguments.corner)
            sources = cell_sources(DECK.read_text(), arguments.schematic)
            for cell, kind, path in sources:
                print(f"# {cell:<10} {kind:<10} {path.relative_to(ROOT)}")
            cpu = simulate(folder, corner, sources)
            print(f"cpu_s = {cpu:.1f}")
        print(f"# corner {arguments.corner}, run folder {folder}", flush=True)
    except (CrossedError, OSError, KeyError) as error:
        print(f"noclock: {error}", file=sys.stderr)
        return 1
    return measure_folder(folder)


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# measure.py  lane figures from simulated waveforms
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from model.waves import crossings, values_at


class MeasureError(ValueError):
    """Input that a lane figure cannot be measured from."""


def as_bits(bits, name: str) -> np.ndarray:
    """Checked 0/1 integer array."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D bit array, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int64)


def as_samples(values, name: str) -> np.ndarray:
    """Checked finite 1-D float array."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


# ------------------------------------------------------------------------------
# word bus
# ------------------------------------------------------------------------------

def word_edges(time, clk312, vdd) -> np.ndarray:
    """Rising clk312 crossings of vdd/2, at which the word bus is read."""
    time = as_samples(time, "time")
    clk312 = as_samples(clk312, "clk312")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    edges = crossings(time, clk312, vdd / 2, "rising")
    if edges.size == 0:
        raise MeasureError("clk312 has no rising edge")
    return edges


def sample_word_bus(time, q, clk312, vdd, undecided=0.2, judged_after=None) -> np.ndarray:
    """Bits on q0..q31 at every rising clk312 edge, word by word with q0 first.

    Edges at or before judged_after give bits by the threshold alone, because
    they read the register's power-up state rather than a hand-off.
    """
    time = as_samples(time, "time")
    clk312 = as_samples(clk312, "clk312")
    q = np.asarray(q, dtype=float)
    if q.ndim != 2 or q.shape[1] != time.size or q.shape[0] == 0:
        raise MeasureError(f"q must be (bits, {time.size}) samples, got {q.shape}")
    if not np.all(np.isfinite(q)):
        raise MeasureError("q holds NaN or inf")
    edges = word_edges(time, clk312, vdd)

    levels = np.array([values_at(time, line, edges) for line in q]).T

    # Raise on a level near vdd/2 at the edge, because that is a hand-off timing fault and not a bit.
    middle = np.abs(levels - vdd / 2) < undecided * vdd
    if judged_after is not None:
        middle[edges <= judged_after] = False
    if np.any(middle):
        word, bit = np.argwhere(middle)[0]
        raise MeasureError(f"q{bit} is {levels[word, bit]:.3f} V at the clk312 edge "
                           f"at {edges[word]:.4e} s, neither 0 nor 1")
    return (levels > vdd / 2).astype(np.int64).ravel()


# ------------------------------------------------------------------------------
# pattern alignment and errors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Correlation:
    """Best circular alignment of received bits to a pattern."""

    offset: int
    peak: float
    runner_up: float


def correlate_pattern(received, pattern) -> Correlation:
    """Offset where received[i] best matches pattern[(i + offset) % period], by +-1 correlation."""
    received = as_bits(received, "received")
    pattern = as_bits(pattern, "pattern")
    period = pattern.size
    if period < 2:
        raise MeasureError("pattern is shorter than two bits")
    if received.size < period:
        raise MeasureError(f"{received.size} received bits are fewer than one period of {period}")

    signs = 2 * received - 1
    reference = 2 * pattern - 1
    index = (np.arange(period)[:, None] + np.arange(received.size)[None, :]) % period
    score = (reference[index] * signs[None, :]).mean(axis=1)

    # the strongest by magnitude wins, so an inverted stream shows a negative peak
    order = np.argsort(-np.abs(score), kind="stable")
    return Correlation(offset=int(order[0]), peak=float(score[order[0]]), runner_up=float(score[order[1]]))


def count_errors(received, pattern, offset, skip=0) -> tuple[int, int]:
    """Errors and bits compared against pattern[(i + offset) % period] from received index skip on."""
    received = as_bits(received, "received")
    pattern = as_bits(pattern, "pattern")
    if not 0 <= skip < received.size:
        raise MeasureError(f"skip {skip} leaves no bit of {received.size}")
    index = np.arange(skip, received.size)
    expected = pattern[(index + offset) % pattern.size]
    errors = int(np.count_nonzero(received[skip:] != expected))
    return errors, int(index.size)


# ------------------------------------------------------------------------------
# compared span
# ------------------------------------------------------------------------------

def arrival_time(time, signal, fraction=0.5) -> float:
    """First instant at which |signal| reaches fraction of its final amplitude.

    The final amplitude is the largest |signal| over the last quarter of the
    record. A signal that is already there at the start has no arrival.
    """
    time = as_samples(time, "time")
    signal = as_samples(signal, "signal")
    if signal.size != time.size or time.size < 4:
        raise MeasureError(f"{time.size} times against {signal.size} samples")
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction {fraction} must lie between 0 and 1")
    magnitude = np.abs(signal)
    final = magnitude[time >= time[0] + 0.75 * (time[-1] - time[0])].max()
    if final == 0:
        raise MeasureError("the signal is zero over the last quarter of the record")
    level = fraction * final
    if magnitude[0] >= level:
        raise MeasureError(f"the signal is at {magnitude[0]:.4g} from the start, above {level:.4g}")
    index = int(np.argmax(magnitude >= level))
    before, after = magnitude[index - 1], magnitude[index]
    return float(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))


def regular_start(instants, spacing, tolerance=0.25) -> int:
    """Index of the first instant from which every gap lies within tolerance * spacing of spacing."""
    instants = as_samples(instants, "instants")
    if instants.size < 2:
        raise MeasureError(f"{instants.size} instants give no gap")
    if not (spacing > 0 and 0 < tolerance < 1):
        raise MeasureError(f"spacing {spacing} and tolerance {tolerance} must be positive, the latter below 1")
    wrong = np.flatnonzero(np.abs(np.diff(instants) - spacing) > tolerance * spacing)
    if wrong.size and wrong[-1] == instants.size - 2:
        raise MeasureError("the last gap is already irregular")
    return int(wrong[-1] + 1) if wrong.size else 0


def bit_instants(edges, received_offset, instants, decision_offset, period=127, word=32) -> np.ndarray:
    """Decision instant of every received bit, NaN where none is found.

    received[i] sits in the word read at edges[i // word] and matches
    pattern[(i + received_offset) % period]; decision j, at instants[j],
    matches pattern[(j + decision_offset) % period]. A bit's decision is the
    latest one on the same pattern bit before its word's edge, which holds
    while the delay from decision to word bus stays below one pattern period.
    """
    edges = as_samples(edges, "edges")
    instants = as_samples(instants, "instants")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(instants) <= 0):
        raise MeasureError("edges and decision instants must increase strictly")
    if period < 2 or word < 1:
        raise MeasureError(f"period {period} and word {word} must be at least 2 and 1")

    residues = (np.arange(instants.size) + decision_offset) % period
    bits = np.arange(edges.size * word)
    wanted = (bits + received_offset) % period
    read = edges[bits // word]
    found = np.full(bits.size, np.nan)
    for residue in range(period):
        candidates = instants[residues == residue]
        chosen = wanted == residue
        if candidates.size == 0 or not np.any(chosen):
            continue
        position = np.searchsorted(candidates, read[chosen], side="left") - 1
        placed = np.where(position >= 0, candidates[np.maximum(position, 0)], np.nan)
        found[np.flatnonzero(chosen)] = placed
    return found


def first_compared_word(instants, after, word=32) -> int:
    """First word whose bits all have an instant, the oldest of them after after."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or instants.size % word:
        raise MeasureError(f"{instants.size} bit instants are not whole words of {word}")
    words = instants.reshape(-1, word)
    placed = np.all(np.isfinite(words), axis=1)
    oldest = np.where(placed, np.min(np.where(placed[:, None], words, np.inf), axis=1), -np.inf)
    late = np.flatnonzero(placed & (oldest > after))
    if late.size == 0:
        raise MeasureError(f"no placed word starts after {after:.4e} s")
    return int(late[0])


def points_per_ns(time, start, stop) -> float:
    """Time points of a transient record per ns over [start, stop]."""
    time = as_samples(time, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty or leaves the record")
    return float(np.count_nonzero((time >= start) & (time <= stop)) / ((stop - start) * 1e9))


# ------------------------------------------------------------------------------
# vertical opening
# ------------------------------------------------------------------------------

def decision_margins_mv(v_latch, sent) -> np.ndarray:
    """Signed opening at each decision in mV, positive on the side of the bit sent."""
    v_latch = as_samples(v_latch, "v_latch")
    sent = as_bits(sent, "sent")
    if v_latch.size != sent.size:
        raise MeasureError(f"{v_latch.size} voltages against {sent.size} bits")
    return 1e3 * v_latch * (2 * sent - 1)


def eye_height_mv(v_latch, sent) -> float:
    """Lowest one minus highest zero at the decision instants in mV, negative when closed."""
    v_latch = as_samples(v_latch, "v_latch")
    sent = as_bits(sent, "sent")
    if v_latch.size != sent.size:
        raise MeasureError(f"{v_latch.size} voltages against {sent.size} bits")
    ones = v_latch[sent == 1]
    zeros = v_latch[sent == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError(f"{ones.size} ones and {zeros.size} zeros, need both")
    return 1e3 * float(ones.min() - zeros.max())


def opening_error_pct(model_mv, transistor_mv) -> float:
    """RMS of model minus transistor opening over the RMS transistor opening, in percent."""
    model_mv = as_samples(model_mv, "model_mv")
    transistor_mv = as_samples(transistor_mv, "transistor_mv")
    if model_mv.size != transistor_mv.size:
        raise MeasureError(f"{model_mv.size} model samples against {transistor_mv.size} transistor samples")
    scale = np.sqrt(np.mean(transistor_mv ** 2))
    if scale == 0:
        raise MeasureError("transistor opening is zero at every decision")
    return 100.0 * float(np.sqrt(np.mean((model_mv - transistor_mv) ** 2)) / scale)


# ------------------------------------------------------------------------------
# supply current and energy
# ------------------------------------------------------------------------------

def window_mean(time, values, start, stop) -> float:
    """Trapezoidal mean over [start, stop] on a nonuniform axis, ends interpolated."""
    time = as_samples(time, "time")
    values = np.broadcast_to(np.asarray(values, dtype=float), time.shape)
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase strictly")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty or leaves the record "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > start) & (time < stop)
    axis = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(axis))
    return float(area / (stop - start))


def mean_currents_ma(time, currents: dict, start, stop) -> dict:
    """Mean of each named branch current over the window, in mA."""
    if not currents:
        raise MeasureError("no branch currents given")
    return {name: 1e3 * window_mean(time, current, start, stop) for name, current in currents.items()}


def energy_per_bit_pj(time, supplies: dict, bit_rate, start, stop) -> float:
    """Mean supply power over the window per bit in pJ, from name: (voltage, current drawn)."""
    if not supplies:
        raise MeasureError("no supplies given")
    if bit_rate <= 0:
        raise MeasureError(f"bit rate must be positive, got {bit_rate}")

    power = 0.0
    for name, (voltage, current) in supplies.items():
        power += window_mean(time, np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float),
                             start, stop)

    # Current drawn is positive out of the supply, which is minus ngspice's i(vsource).
    # A total at or below zero means that sign was not turned.
    if power <= 0:
        raise MeasureError(f"supplies deliver {power:.4g} W, check the sign of the currents")
    return 1e12 * power / bit_rate


# ------------------------------------------------------------------------------
# retiming flops
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Settling:
    """Latest settling of a flop output after a rising clock edge."""

    delay: float
    output: str
    edge: float


def flop_settling(time, clock, clock_level, outputs: dict, low, high) -> Settling:
    """Last crossing of low or high by any output after each rising clock edge, worst over edges.

    An output is counted from every rising clock edge until the next one. The
    last edge has no window, because the record may end inside it.
    """
    time = as_samples(time, "time")
    if not outputs:
        raise MeasureError("no flop outputs given")
    if not low < high:
        raise MeasureError(f"levels {low} and {high} are not in order")

    edges = crossings(time, as_samples(clock, "clock"), clock_level, "rising")
    if edges.size < 2:
        raise MeasureError(f"clock has {edges.size} rising edges, at least 2 are needed")

    worst = None
    for name, values in outputs.items():
        values = as_samples(values, name)
        moves = np.sort(np.concatenate([crossings(time, values, level, edge)
                                        for level in (low, high) for edge in ("rising", "falling")]))
        for start, stop in zip(edges[:-1], edges[1:]):
            inside = moves[(moves > start) & (moves < stop)]
            if inside.size and (worst is None or inside[-1] - start > worst.delay):
                worst = Settling(float(inside[-1] - start), name, float(start))

    if worst is None:
        raise MeasureError("no flop output moves after a clock edge")
    return worst

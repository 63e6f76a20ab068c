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

def sample_word_bus(time, q, clk312, vdd, undecided=0.2) -> np.ndarray:
    """Bits on q0..q31 at every rising clk312 edge, word by word with q0 first."""
    time = as_samples(time, "time")
    clk312 = as_samples(clk312, "clk312")
    q = np.asarray(q, dtype=float)
    if q.ndim != 2 or q.shape[1] != time.size or q.shape[0] == 0:
        raise MeasureError(f"q must be (bits, {time.size}) samples, got {q.shape}")
    if not np.all(np.isfinite(q)):
        raise MeasureError("q holds NaN or inf")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")

    edges = crossings(time, clk312, vdd / 2, "rising")
    if edges.size == 0:
        raise MeasureError("clk312 has no rising edge")

    levels = np.array([values_at(time, line, edges) for line in q]).T

    # Raise on a level near vdd/2 at the edge, because that is a hand-off timing fault and not a bit.
    middle = np.abs(levels - vdd / 2) < undecided * vdd
    if np.any(middle):
        word, bit = np.argwhere(middle)[0]
        raise MeasureError(f"q{bit} is {levels[word, bit]:.3f} V at the clk312 edge "
                           f"at {edges[word]:.4e} s, neither 0 nor 1")
    return (levels > vdd / 2).astype(np.int64).ravel()


def as_lines(time, lines, name: str) -> np.ndarray:
    """Checked (lines, samples) array on the given time axis."""
    array = np.asarray(lines, dtype=float)
    if array.ndim == 1:
        array = array[np.newaxis, :]
    if array.ndim != 2 or array.shape[0] == 0 or array.shape[1] != time.size:
        raise MeasureError(f"{name} must be (lines, {time.size}) samples, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def as_edges(edges, time) -> np.ndarray:
    """Checked, increasing clock edges inside the record."""
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError("no clock edge")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("clock edges must be finite and increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"clock edges {edges[0]:.4e} to {edges[-1]:.4e} s leave the record")
    return edges


def line_crossings(time, line, threshold) -> np.ndarray:
    """Every crossing of threshold on one line, either way, in time order."""
    both = np.concatenate([crossings(time, line, threshold, "rising"),
                           crossings(time, line, threshold, "falling")])
    return np.sort(both)


def window_crossings(time, lines, edges, threshold, before, after) -> int:
    """Crossings of threshold on any line from before ahead of each edge to after it."""
    time = as_samples(time, "time")
    lines = as_lines(time, lines, "lines")
    edges = as_edges(edges, time)
    if before < 0 or after < 0:
        raise MeasureError("the window must not be negative")
    count = 0
    for line in lines:
        found = line_crossings(time, line, threshold)
        for edge in edges:
            count += int(np.count_nonzero((found >= edge - before) & (found <= edge + after)))
    return count


def edge_margins(time, lines, edges, threshold, span) -> tuple[float, float]:
    """Smallest time from any line's crossing to the next edge, and from an edge to the next crossing.

    Only crossings within span of an edge count, and a side without one gives span."""
    time = as_samples(time, "time")
    lines = as_lines(time, lines, "lines")
    edges = as_edges(edges, time)
    if span <= 0:
        raise MeasureError("span must be positive")
    found = np.concatenate([line_crossings(time, line, threshold) for line in lines])
    setup, hold = span, span
    for edge in edges:
        ahead = found[(found > edge - span) & (found <= edge)]
        behind = found[(found > edge) & (found < edge + span)]
        if ahead.size:
            setup = min(setup, float(edge - ahead.max()))
        if behind.size:
            hold = min(hold, float(behind.min() - edge))
    return setup, hold


def steady_extremes(time, lines, edges, threshold) -> tuple[float, float]:
    """Lowest level of a line that is high at two consecutive edges, between them, and the highest
    level of a line that is low at both. A bit that is not moved shows its dips here."""
    time = as_samples(time, "time")
    lines = as_lines(time, lines, "lines")
    edges = as_edges(edges, time)
    if edges.size < 2:
        raise MeasureError("steady levels need two clock edges")
    lowest_high, highest_low = np.inf, -np.inf
    for line in lines:
        levels = values_at(time, line, edges) > threshold
        for first, second, high, high_again in zip(edges, edges[1:], levels, levels[1:]):
            if high != high_again:
                continue
            inside = (time >= first) & (time <= second)
            span = np.concatenate([[np.interp(first, time, line)], line[inside], [np.interp(second, time, line)]])
            if high:
                lowest_high = min(lowest_high, float(span.min()))
            else:
                highest_low = max(highest_low, float(span.max()))
    if not np.isfinite(lowest_high) or not np.isfinite(highest_low):
        raise MeasureError("no line stays high, or none stays low, across two edges")
    return lowest_high, highest_low


def clock_frequency(time, clock, threshold, start, stop) -> float:
    """Mean frequency from the rising crossings between start and stop, at least three of them."""
    time = as_samples(time, "time")
    clock = as_samples(clock, "clock")
    if clock.size != time.size:
        raise MeasureError(f"clock has {clock.size} samples, time has {time.size}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is not inside the record")
    rising = crossings(time, clock, threshold, "rising")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising edges between {start:.4e} and {stop:.4e} s, at least 3 needed")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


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

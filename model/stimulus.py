# ------------------------------------------------------------------------------
# stimulus.py  sources for the bench transmitter's ctl input
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

import numpy as np

from model.prbs import PRBS7_SEED, prbs7

UI          = 100e-12
EDGE        = 25e-12     # 10-90 %, linear
QUADRATURE  = 50e-12     # Q lags I by a quarter of the 5 GHz period
LOW         = 0.0
HIGH        = 1.0
NODES       = ("ctl_data", "ctl_clki", "ctl_clkq")

# forwarded clock
CLOCK       = 5e9
SHARPNESS   = 3          # k of tanh(k sin), 10-90 % edges of 23.6 ps
ONSET       = 200e-12    # centre of the start-up envelope after the clock's start
ONSET_WIDTH = 50e-12


def ramp(edge: float) -> float:
    """Full length of a linear edge whose 10-90 % time is edge."""
    return edge / 0.8


def pwl_points(bits, start: float, ui: float = UI, edge: float = EDGE,
               low: float = LOW, high: float = HIGH, idle: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Corners of a PWL carrying bits, bit k between the 50 % points start + k ui and start + (k + 1) ui.

    The level is idle (low unless given) from time 0 until the first bit, and
    holds the last bit after the end.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    length = ramp(edge)
    if not (ui > 0 and 0 < length < ui):
        raise ValueError(f"edge {edge} must be positive and its ramp shorter than ui {ui}")
    if start < length / 2:
        raise ValueError(f"start {start} is earlier than half a ramp, {length / 2}")

    idle = low if idle is None else float(idle)
    if not min(low, high) <= idle <= max(low, high):
        raise ValueError(f"idle level {idle} is outside {low} to {high}")
    levels = np.where(bits == 1, high, low)
    before = np.concatenate([[idle], levels[:-1]])
    changes = np.flatnonzero(levels != before)

    times, values = [0.0], [idle]
    for index in changes:
        centre = start + index * ui
        times += [centre - length / 2, centre + length / 2]
        values += [before[index], levels[index]]
    if times[1:] and times[1] == 0.0:
        del times[0], values[0]
    end = start + bits.size * ui
    if end > times[-1]:
        times.append(end)
        values.append(levels[-1])
    return np.array(times), np.array(values)


def pwl_source(name: str, node: str, ref: str, times, values) -> str:
    """An ngspice voltage source card, four corners a line."""
    pairs = [f"{time * 1e12:.4f}p {value:g}" for time, value in zip(times, values)]
    lines = [f"V{name} {node} {ref} PWL("]
    lines += ["+ " + "  ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# Smooth edges. 0.5 (1 + tanh(x / tau)) rises from 10 to 90 % over
# 2 atanh(0.8) tau, so tau = EDGE / TANH_SPAN gives the linear edge's 10-90 % time.
TANH_SPAN   = 2 * np.arctanh(0.8)
CORNER      = 20e-12     # rounding of the sampling ramp's corners, (x + sqrt(x^2 + w^2)) / 2


def data_changes(bits, start: float, ui: float = UI, low: float = LOW, high: float = HIGH,
                 idle: float | None = None) -> tuple[float, np.ndarray, np.ndarray]:
    """Rest level, and the centre time and size of every change of a level carrying bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    idle = low if idle is None else float(idle)
    if not min(low, high) <= idle <= max(low, high):
        raise ValueError(f"idle level {idle} is outside {low} to {high}")
    levels = np.where(bits == 1, high, low)
    before = np.concatenate([[idle], levels[:-1]])
    changes = np.flatnonzero(levels != before)
    return idle, start + changes * ui, levels[changes] - before[changes]


def data_level(time, bits, start: float, ui: float = UI, edge: float = EDGE, low: float = LOW,
               high: float = HIGH, idle: float | None = None) -> np.ndarray:
    """ctl carrying bits with tanh edges, bit k between the 50 % points start + k ui and start + (k + 1) ui."""
    rest, centres, sizes = data_changes(bits, start, ui, low, high, idle)
    tau = edge / TANH_SPAN
    time = np.asarray(time, dtype=float)
    return rest + sum(size * 0.5 * (1 + np.tanh((time - centre) / tau)) for centre, size in zip(centres, sizes))


def data_source(name: str, node: str, bits, start: float, ui: float = UI, edge: float = EDGE,
                low: float = LOW, high: float = HIGH, idle: float | None = None) -> str:
    """data_level as a B-source card, four edges a line.

    Every PWL corner is a breakpoint that restarts ngspice's step, and the
    lane's stalls came within a few ps of such restarts, so the data edges are
    tanh steps with no corner and no breakpoint.
    """
    rest, centres, sizes = data_changes(bits, start, ui, low, high, idle)
    tau = edge / TANH_SPAN
    terms = [f"{rest:g}"] + [f"{0.5 * size:g} * (1 + tanh((time - {centre:.6e}) / {tau:.6e}))"
                             for centre, size in zip(centres, sizes)]
    lines = [" + ".join(terms[k:k + 4]) for k in range(0, len(terms), 4)]
    return f"B{name} {node} 0 V = " + " +\n+ ".join(lines) + "\n"


def ramp_expression(rest: float, low: float, high: float, step: float, ramp_start: float, ramp_stop: float,
                    edge: float = EDGE) -> str:
    """B-source level resting at rest, stepping to low at step and ramping linearly to high between
    ramp_start and ramp_stop, with a tanh step and corners rounded over CORNER."""
    if not step < ramp_start < ramp_stop:
        raise ValueError(f"step {step}, ramp start {ramp_start} and stop {ramp_stop} must increase")
    tau = edge / TANH_SPAN
    slope = (high - low) / (ramp_stop - ramp_start)

    def corner(at: float) -> str:
        return f"((time - {at:.6e}) + sqrt((time - {at:.6e}) * (time - {at:.6e}) + {CORNER ** 2:.6e})) / 2"

    return (f"{rest:g} + {0.5 * (low - rest):g} * (1 + tanh((time - {step:.6e}) / {tau:.6e}))"
            f" + {slope:.6e} * ({corner(ramp_start)} - {corner(ramp_stop)})")


def data_bits(count: int, seed: int = PRBS7_SEED) -> np.ndarray:
    """PRBS7, repeated for count bits."""
    return prbs7(count, seed)


def clock_level(time, start: float, delay: float = 0.0, sharpness: float = SHARPNESS) -> np.ndarray:
    """ctl of a clock at rest (0.5) before start, rising through 0.5 at start + delay + n / CLOCK.

    0.5 + 0.5 e(t) tanh(k sin(2 pi f (t - start - delay))) / tanh(k), where the
    envelope e(t) = (1 + tanh((t - start - delay - ONSET) / ONSET_WIDTH)) / 2
    takes the clock from rest in about two periods.
    """
    if not sharpness > 0:
        raise ValueError(f"sharpness {sharpness} must be positive")
    shifted = np.asarray(time, dtype=float) - start - delay
    envelope = 0.5 * (1 + np.tanh((shifted - ONSET) / ONSET_WIDTH))
    return 0.5 + 0.5 * envelope * np.tanh(sharpness * np.sin(2 * np.pi * CLOCK * shifted)) / np.tanh(sharpness)


def clock_expression(start: float, delay: float = 0.0, sharpness: float = SHARPNESS) -> str:
    """clock_level as an ngspice B-source expression of time."""
    if not sharpness > 0:
        raise ValueError(f"sharpness {sharpness} must be positive")
    origin = start + delay
    return (f"0.5 + {0.25 / np.tanh(sharpness):.12g} * (1 + tanh((time - {origin + ONSET:.6e}) / {ONSET_WIDTH:.6e}))"
            f" * tanh({sharpness:g} * sin({2 * np.pi * CLOCK:.12e} * (time - {origin:.6e})))")


def clock_sources(start: float, sharpness: float = SHARPNESS) -> str:
    """B-sources on ctl_clki and ctl_clkq: the clock starts from rest at start, and Q lags I by QUADRATURE.

    The levels have no corner, because every PWL corner resets ngspice's step
    and one of them set up the lane's step stall at 55.68 ns at tt.
    """
    text = f"Bclki {NODES[1]} 0 V = {clock_expression(start, 0.0, sharpness)}\n"
    return text + f"Bclkq {NODES[2]} 0 V = {clock_expression(start, QUADRATURE, sharpness)}\n"


def lane_sources(count: int, start: float, clock_start: float | None = None, data=None,
                 ui: float = UI, edge: float = EDGE, seed: int = PRBS7_SEED,
                 idle: float | None = None, sharpness: float = SHARPNESS) -> str:
    """Sources on ctl_data, ctl_clki and ctl_clkq, each against node 0.

    data defaults to count bits of PRBS7 from seed, bit k between start + k ui
    and start + (k + 1) ui, with tanh edges, resting at idle (the low level
    unless given) until its first edge. The clock starts from rest at
    clock_start, which defaults to start.
    """
    data = data_bits(count, seed) if data is None else np.asarray(data)
    clock_start = start if clock_start is None else clock_start
    return data_source("data", NODES[0], data, start, ui, edge, idle=idle) + clock_sources(clock_start, sharpness)


def main() -> None:
    parser = argparse.ArgumentParser(description="Write the ctl sources of the three bench transmitters.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--bits", type=int, default=254)
    parser.add_argument("--start", type=float, default=200e-12, help="s, 50 %% point of the first data edge")
    parser.add_argument("--clock-start", type=float, default=None)
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=PRBS7_SEED)
    arguments = parser.parse_args()

    text = lane_sources(arguments.bits, arguments.start, arguments.clock_start, seed=arguments.seed)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"stimulus = {arguments.output}")


if __name__ == "__main__":
    main()

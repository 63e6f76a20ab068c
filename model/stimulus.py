# ------------------------------------------------------------------------------
# stimulus.py  PWL sources for the bench transmitter's ctl input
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


def data_bits(count: int, seed: int = PRBS7_SEED) -> np.ndarray:
    """PRBS7, repeated for count bits."""
    return prbs7(count, seed)


def clock_bits(count: int) -> np.ndarray:
    """1010..., one 5 GHz period every two bits."""
    return (np.arange(count) + 1) % 2


def clock_sources(count: int, start: float, ui: float = UI, edge: float = EDGE,
                  idle: float | None = None) -> str:
    """Sources on ctl_clki and ctl_clkq: the clock runs for count bits from start, and Q lags I by QUADRATURE."""
    clock = clock_bits(count)
    text = pwl_source("clki", NODES[1], "0", *pwl_points(clock, start, ui, edge, idle=idle))
    text += pwl_source("clkq", NODES[2], "0", *pwl_points(clock, start + QUADRATURE, ui, edge, idle=idle))
    return text


def lane_sources(count: int, start: float, clock_start: float | None = None, data=None,
                 ui: float = UI, edge: float = EDGE, seed: int = PRBS7_SEED,
                 idle: float | None = None) -> str:
    """Sources on ctl_data, ctl_clki and ctl_clkq, each against node 0.

    data defaults to PRBS7 from seed. The clock runs for count bits from
    clock_start, which defaults to start, and Q lags I by QUADRATURE. Every
    source rests at idle (the low level unless given) until its first edge.
    """
    data = data_bits(count, seed) if data is None else np.asarray(data)
    clock_start = start if clock_start is None else clock_start
    text = pwl_source("data", NODES[0], "0", *pwl_points(data, start, ui, edge, idle=idle))
    return text + clock_sources(count, clock_start, ui, edge, idle)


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

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# skew_post.py  divider edges and phase steps of the skew deck
# ------------------------------------------------------------------------------

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.waves import WaveError, crossings, read_wrdata, values_at    # noqa: E402

WAVES   = "skew_waves.txt"
LIMITS  = ROOT / "signoff" / "drole.limits.toml"
CODES   = 64
BITS    = 6
READ    = 0.9e-9      # a code's edges are read from this long after its retiming edge, for one divider period
SLIP    = 0.25        # of an input period; a half-cycle slip moves every edge by 0.5
PAIRS   = tuple((f"ph{j}", f"ph{j + 4}") for j in range(4))
VECTORS = ("sip", "sin", "clkp", "clkn", *(f"ph{j}" for j in range(8)), "ck",
           *(f"c{b}" for b in range(BITS)), "vdd")


class SkewError(ValueError):
    """Waveforms that the divider's edges cannot be counted from."""

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------


def inl_limit(path=LIMITS) -> float:
    """The interpolator's INL bound in seconds, from its row."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "interp_inl"]
    if len(rows) != 1 or rows[0].get("unit") != "ps" or "max" not in rows[0]:
        raise SkewError(f"{path}: no single interp_inl row with a max in ps")
    return float(rows[0]["max"]) * 1e-12


def step_limit(period: float, inl: float) -> float:
    """Largest single-code step: one LSB, with each of the two codes off by the INL bound."""
    return period / CODES + 2 * inl

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------


def source_period(time, positive, negative) -> float:
    """Mean period of the forwarded clock, which must be regular."""
    edges = crossings(time, positive - negative, 0.0, "rising")
    if edges.size < 16:
        raise SkewError(f"the forwarded clock has {edges.size} rising edges, at least 16 are needed")
    periods = np.diff(edges)
    period = float(periods.mean())
    if np.max(np.abs(periods - period)) > 0.01 * period:
        raise SkewError("the forwarded clock's period varies by more than 1 %")
    return period


def code_schedule(time, clock, bits, vdd) -> tuple:
    """Rising ck edges and the code on c0..c5 at each, which the retiming flops take."""
    if vdd <= 0:
        raise SkewError(f"vdd is {vdd:.3g} V")
    edges = crossings(time, clock, vdd / 2, "rising")
    if edges.size < 2:
        raise SkewError(f"ck has {edges.size} rising edges")
    codes = np.zeros(edges.size, dtype=int)
    for bit, values in enumerate(bits):
        codes += (values_at(time, values, edges) > vdd / 2).astype(int) << bit
    return edges, codes


def phase_streams(time, phases: dict) -> dict:
    """Both crossings of each differential phase pair, eight edges a divider period."""
    streams = {}
    for positive, negative in PAIRS:
        difference = phases[positive] - phases[negative]
        for edge in ("rising", "falling"):
            streams[f"{positive}-{negative} {edge}"] = crossings(time, difference, 0.0, edge)
    return streams

# ------------------------------------------------------------------------------
# One code change
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Count:
    """Edges of one stream between its first edges after two read instants."""

    counted: int
    expected: float
    step: float         # phase moved over the window, whole periods taken out
    back: float         # largest one-period move backwards, zero or negative
    ahead: float        # largest one-period move forwards, zero or positive


def count(edges, start, stop, period, shift) -> Count | None:
    """Edges in [a, b), a and b the first edges at or after start and stop; None if either is missing.

    shift is the delay that the code change adds, so a clean divider counts
    (b - a - shift) / period edges.
    """
    first = int(np.searchsorted(edges, start))
    last = int(np.searchsorted(edges, stop))
    if last >= edges.size or edges[first] - start > 2 * period or edges[last] - stop > 2 * period:
        return None
    span = float(edges[last] - edges[first])
    counted = last - first
    moves = np.concatenate([[0.0], np.diff(edges[first:last + 1]) - period])
    return Count(counted, (span - shift) / period, span - counted * period, float(moves.min()), float(moves.max()))


def kind(code_from: int, code_to: int) -> str:
    if code_from == CODES - 1 and code_to == 0:
        return "wrap"
    return "carry" if bin(code_from ^ code_to).count("1") > 1 else "step"


@dataclass(frozen=True)
class Change:
    code_from: int
    code_to: int
    edge: float
    kind: str
    clock: Count | None
    divider: tuple          # one Count or None per phase stream
    limit: float

    def failures(self) -> list:
        """Reasons this change fails, empty when it passes."""
        reasons = []
        if self.clock is None:
            reasons.append("no divider clock edge")
        elif abs(self.clock.counted - self.clock.expected) > SLIP:
            reasons.append("divider clock edges off")
        if any(item is None for item in self.divider):
            reasons.append("divider stopped")
            return reasons
        if any(abs(item.counted - item.expected) > SLIP / 4 for item in self.divider):
            reasons.append("divider edges off")
        if self.step_min() <= 0:
            reasons.append("backward step")
        if self.step_max() > self.limit:
            reasons.append("step above limit")
        if max(-self.back(), self.ahead()) > self.limit:
            reasons.append("move above limit")
        return reasons

    def divider_counted(self) -> int:
        return sum(item.counted for item in self.divider if item is not None)

    def divider_expected(self) -> float:
        return sum(item.expected for item in self.divider if item is not None)

    def step_min(self) -> float:
        return min(item.step for item in self.divider)

    def step_max(self) -> float:
        return max(item.step for item in self.divider)

    def back(self) -> float:
        return min(item.back for item in self.divider)

    def ahead(self) -> float:
        return max(item.ahead for item in self.divider)


@dataclass(frozen=True)
class Result:
    changes: list
    missing: list           # single steps of the turn that the record does not hold
    unmeasured: int         # changes whose window runs past the record's end
    period: float
    limit: float

    def passed(self) -> bool:
        return not self.missing and all(not change.failures() for change in self.changes)


def measure(time, vectors: dict, inl: float) -> Result:
    """Every code change of the record, judged on the divider's edges and steps."""
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise SkewError(f"no vector {', '.join(missing)}")
    time = np.asarray(time, dtype=float)

    period = source_period(time, vectors["sip"], vectors["sin"])
    limit = step_limit(period, inl)
    vdd = float(np.mean(vectors["vdd"]))
    edges, codes = code_schedule(time, vectors["ck"], [vectors[f"c{b}"] for b in range(BITS)], vdd)
    clock = crossings(time, vectors["clkp"] - vectors["clkn"], 0.0, "rising")
    streams = phase_streams(time, vectors)

    changes, unmeasured = [], 0
    for index in range(1, edges.size):
        code_from, code_to = int(codes[index - 1]), int(codes[index])
        if code_from == code_to:
            continue
        moved = (code_to - code_from) % CODES
        if moved != 1:
            raise SkewError(f"the code moves from {code_from} to {code_to} at {edges[index]:.4e} s, "
                            f"not one step up")
        start, stop = edges[index - 1] + READ, edges[index] + READ
        if start + 4 * period >= edges[index]:
            raise SkewError(f"ck edges {edges[index] - edges[index - 1]:.3e} s apart leave no divider "
                            f"period to read before the next code")
        if stop + 4 * period >= time[-1]:
            unmeasured += 1
            continue
        shift = period / CODES
        changes.append(Change(code_from, code_to, float(edges[index]), kind(code_from, code_to),
                              count(clock, start, stop, period, shift),
                              tuple(count(values, start, stop, 4 * period, shift) for values in streams.values()),
                              limit))

    seen = {change.code_from for change in changes}
    return Result(changes, [code for code in range(CODES) if code not in seen], unmeasured, period, limit)

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def report(result: Result) -> str:
    lines = ["# change      kind   edge (ns)  clock edges  expected  divider edges  expected  step min  step max  "
             "move back  move ahead  verdict"]
    for change in result.changes:
        failures = change.failures()
        clock = change.clock
        clock_text = f"{clock.counted:>11d}  {clock.expected:8.3f}" if clock else f"{'-':>11}  {'-':>8}"
        if any(item is None for item in change.divider):
            steps = f"{'-':>8}  {'-':>8}  {'-':>9}  {'-':>10}"
        else:
            steps = (f"{change.step_min() * 1e12:8.3f}  {change.step_max() * 1e12:8.3f}  "
                     f"{change.back() * 1e12:9.3f}  {change.ahead() * 1e12:10.3f}")
        lines.append(f"# {change.code_from:2d} -> {change.code_to:2d}  {change.kind:<5}  {change.edge * 1e9:9.2f}  "
                     f"{clock_text}  "
                     f"{change.divider_counted():>13d}  {change.divider_expected():8.3f}  {steps}  "
                     f"{'pass' if not failures else 'FAIL ' + ', '.join(failures)}")

    carries = [change for change in result.changes if change.kind == "carry"]
    wraps = [change for change in result.changes if change.kind == "wrap"]
    judged = [change for change in result.changes if all(item is not None for item in change.divider)]
    lines.append(f"# {result.unmeasured} code changes past the record's end were not measured")
    if result.missing:
        lines.append(f"# not in the record: the steps from code {', '.join(map(str, result.missing))}")
    lines += [
        f"changes = {len(result.changes)}",
        f"carries = {len(carries)}",
        f"carries_failed = {sum(1 for change in carries if change.failures())}",
        f"wraps = {len(wraps)}",
        f"wraps_failed = {sum(1 for change in wraps if change.failures())}",
        f"changes_failed = {sum(1 for change in result.changes if change.failures())}",
        f"steps_missing = {len(result.missing)}",
        f"clock_edges = {sum(change.clock.counted for change in result.changes if change.clock)}",
        f"clock_edges_expected = "
        f"{sum(change.clock.expected for change in result.changes if change.clock):.3f}",
        f"divider_edges = {sum(change.divider_counted() for change in result.changes)}",
        f"divider_edges_expected = {sum(change.divider_expected() for change in result.changes):.3f}",
        f"step_limit_ps = {result.limit * 1e12:.3f}",
    ]
    if judged:
        lines += [
            f"step_min_ps = {min(change.step_min() for change in judged) * 1e12:.3f}",
            f"step_max_ps = {max(change.step_max() for change in judged) * 1e12:.3f}",
            f"move_back_ps = {min(change.back() for change in judged) * 1e12:.3f}",
            f"move_ahead_ps = {max(change.ahead() for change in judged) * 1e12:.3f}",
        ]
    lines.append(f"skew: {'pass' if result.passed() else 'FAIL'}")
    return "\n".join(lines)


def measure_folder(folder) -> int:
    """Measure a finished run's folder and print the report; 0 when every change passes."""
    try:
        waves = read_wrdata(Path(folder) / WAVES)
        vectors = {name: waves.voltage(name) for name in VECTORS}
        result = measure(waves.time, vectors, inl_limit())
    except (OSError, WaveError, SkewError) as error:
        print(f"skew_post: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0 if result.passed() else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: skew_post.py RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(measure_folder(sys.argv[1]))

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py  block runs that the lane model takes
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import stress                                # noqa: E402
from model.figures import CODES, TURN_PS, UI_PS, UNITS  # noqa: E402
from model.figures import figures_from                  # noqa: E402,F401
from model.waves import read_waves                      # noqa: E402

INTERP_DECK   = ROOT / "benches" / "interp.spice"
LATCH_DECK    = ROOT / "benches" / "latch.spice"
FRONTEND_DECK = ROOT / "benches" / "frontend.spice"

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|[Tt]ime ?step too small|"
                   r"no such command|Unable to open|is not a valid .* line|Undefined parameter|measure .* failed")


class BlockError(RuntimeError):
    """A block run that cannot give its figures."""


# ------------------------------------------------------------------------------
# Corner and ngspice
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    cpu: dict = field(default_factory=dict)


def corner_from_environment() -> Corner:
    try:
        corner = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                        Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                        Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise BlockError(f"environment variable {missing} is not set; run the bench through signoff") from None
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BlockError(f"missing file {path}")
    corner.folder.mkdir(parents=True, exist_ok=True)
    return corner


def run_ngspice(corner: Corner, name: str, text: str) -> str:
    """Run one deck in the corner's folder; an ngspice error, a stall or a failed measure raises."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder,
                          env=dict(os.environ, OMP_NUM_THREADS="1"),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    corner.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log.write_text(done.stdout)
    fatal = [line for line in done.stdout.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or fatal:
        raise BlockError(f"ngspice failed on {name} at {corner.name}: {fatal[:3] or done.returncode}; see {log}")
    return done.stdout


def echoed(log: str, name: str) -> float:
    """The last 'name = value' that a deck printed, which must be a finite number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BlockError(f"the deck printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BlockError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} is {value}")
    return value


def body(deck: Path) -> list:
    """A deck's lines after its title line, up to its .control block."""
    lines = deck.read_text().splitlines()[1:]
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return lines[:index]
    raise BlockError(f"{deck.name} has no .control block")


# ------------------------------------------------------------------------------
# Interpolator step table
# ------------------------------------------------------------------------------

@dataclass
class InterpTable:
    corner: str
    phase_ps: list          # each code's phase from code 0, unwrapped over one turn
    inl_ps: float
    backward_steps: int


def interp_table(corner: Corner) -> InterpTable:
    """The interp bench's deck, driven by clk_amp, with every code's settled output phase.

    The deck's record of every node serves the interp bench's device maxima
    only, so it is left out here.
    """
    text = [line for line in INTERP_DECK.read_text().splitlines() if not line.startswith("wrdata interp_waves.txt")]
    deck = [text[0], f".include {corner.header}", f".include {corner.netlist}"] + text[1:]
    log = run_ngspice(corner, "interp", "\n".join(deck) + "\n")
    phases = read_code_phases(corner.folder / "interp_codes.txt")
    return InterpTable(corner.name, unwrap(phases), echoed(log, "inl_ps"), int(echoed(log, "backward_steps")))


def read_code_phases(path: Path) -> np.ndarray:
    """Output phase of codes 0 to 63 from the deck's printed table, with code 0 again at its end.

    ngspice prints the table against the run's time axis, so rows past the
    65 codes carry the index and time alone, and the header repeats on every
    page.
    """
    if not path.is_file():
        raise BlockError(f"the interp deck wrote no {path.name}")
    header, rows = None, {}
    for line in path.read_text().splitlines():
        fields_ = line.split()
        if fields_[:1] == ["Index"]:
            if header is not None and fields_ != header:
                raise BlockError(f"{path.name}: the table's columns change to {fields_}")
            header = fields_
        elif header is not None and fields_[:1] and fields_[0].isdigit() and len(fields_) == len(header):
            if "phase_ps" not in header:
                raise BlockError(f"{path.name} has no phase_ps column")
            index = int(fields_[0])
            if index in rows:
                raise BlockError(f"{path.name} repeats code {index}")
            try:
                rows[index] = float(fields_[header.index("phase_ps")])
            except ValueError:
                raise BlockError(f"{path.name}: unreadable row {line.strip()!r}") from None
    if sorted(rows) != list(range(CODES + 1)):
        raise BlockError(f"{path.name} holds {len(rows)} codes, not 0 to {CODES - 1} and code 0 again")
    phases = np.array([rows[code] for code in range(CODES + 1)])
    if not np.all(np.isfinite(phases)):
        raise BlockError(f"{path.name} holds a phase that is not finite")
    return phases


def unwrap(phases: np.ndarray) -> list:
    """Phase of every code from code 0, each step taken within half a turn, as the deck takes its steps."""
    steps = np.diff(phases)
    steps -= TURN_PS * np.floor((steps + TURN_PS / 2) / TURN_PS)
    turn = float(steps.sum())
    if abs(turn - TURN_PS) > UI_PS / 2:
        raise BlockError(f"64 codes span {turn:.1f} ps, not one turn of {TURN_PS:g} ps")
    return [0.0] + [float(value) for value in np.cumsum(steps[:CODES - 1])]


# ------------------------------------------------------------------------------
# Latch sensitivity and tap unit
# ------------------------------------------------------------------------------

# The latch bench's slice (four taps on ideal VIC rails, the offset DAC and the
# latch, clocked twice) is reused with another control block. A rail input x
# sets the VIC currents to 0.6 mA (1 +- x), as in that bench.

SIDE_CODE   = 7         # tap code at which a side tap's unit is taken
RAIL_STEP   = 0.02
SEARCH_MV   = 20.0      # threshold searched within this of the zero-input level
SEARCH_RUNS = 10
RESOLVED_V  = 0.2
NEAR_MV     = 0.2       # the two regeneration inputs beyond the threshold
FAR_MV      = 1.0
TAPS        = ("pre", "cursor", "post1", "post2")


@dataclass
class LatchFigures:
    corner: str
    lsb_mv: float
    sensitivity_mv: float
    tap_gains: tuple        # pre, cursor, post1, post2 per unit, over the cursor's
    rail_gain_mv: float     # summing node per 1 % of cursor rail imbalance
    threshold_mv: float     # signal at the summing node that flips the latch, offset code 32
    flip_mv: float          # summing-node level at which the latch flips, whatever the code
    regen_tau_ps: float
    regen_ps: float         # from FAR_MV beyond the threshold
    stress: dict


def code_lines(code: int) -> list:
    """Offset DAC code on vo0 .. vo5."""
    return [f"alter vo{bit} dc = {'$vddv' if (code >> bit) & 1 else 0}" for bit in range(6)]


def taps_to(codes: dict) -> list:
    """Tap codes, sign and magnitude, every tap not named at zero."""
    lines = []
    for tap in TAPS:
        code = codes.get(tap, 0)
        lines += [f"alter vb{bit}_{tap} dc = {'$vddv' if (abs(code) >> bit) & 1 else 0}" for bit in range(4)]
        lines.append(f"alter vsgn_{tap} dc = {'$vddv' if code < 0 else 0}")
    return lines


def rails(tap: str, x: str) -> list:
    """VIC rail currents of one tap at 0.6 mA (1 +- x)."""
    return [f"let current_p = 0.6e-3*(1 + {x})", f"let current_n = 0.6e-3*(1 - {x})",
            f"alter ip_{tap} dc = $&current_p", f"alter in_{tap} dc = $&current_n"]


def latch_control() -> list:
    """Operating points for the DAC step and tap units, then the threshold search and regeneration runs."""
    lines = [".control", "set noaskquit", "set filetype=ascii", "op", "let vddop = v(vdd)",
             'set vddv = "$&vddop"']
    lines += taps_to({"cursor": UNITS})

    # DAC step
    lines += code_lines(0) + ["op", "let low = v(sump) - v(sumn)", 'set low = "$&low"']
    lines += code_lines(63) + ["op", "let lsb = (v(sump) - v(sumn) - $low)/63", 'set lsb = "$&lsb"']
    lines += code_lines(32)

    # tap units
    for tap in TAPS:
        code = UNITS if tap == "cursor" else SIDE_CODE
        lines += taps_to({"cursor": UNITS, tap: code}) + ["op", "let base = v(sump) - v(sumn)", 'set base = "$&base"']
        lines += rails(tap, str(RAIL_STEP)) + ["op", f"let unit_{tap} = (v(sump) - v(sumn) - $base)/{RAIL_STEP}/{code}",
                                               f'set unit_{tap} = "$&unit_{tap}"']
        lines += rails(tap, "0")
    lines += taps_to({"cursor": UNITS})
    lines += [f"let rail = $unit_cursor*{UNITS}", 'set rail = "$&rail"']
    lines += ["op", "let zero_mv = 1000*(v(sump) - v(sumn))", 'set zero_mv = "$&zero_mv"']

    # Threshold at offset code 32, on the second decision of each run. Every
    # measure has its own name, because a failed one keeps its old value.
    lines += [f"let lowx = -{SEARCH_MV}e-3/$rail", f"let highx = {SEARCH_MV}e-3/$rail",
              'set lowx = "$&lowx"', 'set highx = "$&highx"', "set moved_low = 0", "set moved_high = 0"]
    for run in range(1, SEARCH_RUNS + 1):
        lines += ["let middle = ($lowx + $highx)/2", 'set middle = "$&middle"'] + rails("cursor", "$middle")
        lines += ["tran 1p 1.3n 0 2p", "let vd = v(sump) - v(sumn)", f"meas tran decided_{run} find vd at=1280p",
                  f"if decided_{run} gt 0", "  set highx = $middle", "  set moved_high = 1",
                  "else", "  set lowx = $middle", "  set moved_low = 1", "end",
                  f"write search_{run}.raw"]
    lines += ["let threshold = ($lowx + $highx)/2", 'set threshold = "$&threshold"']

    # regeneration from NEAR_MV and FAR_MV on either side, timed from the second clock edge
    for name, millivolts in (("near", NEAR_MV), ("far", FAR_MV)):
        for side, sign, edge in (("up", "", "rise"), ("down", "-", "fall")):
            level = f"$threshold {sign or '+'} {millivolts}e-3/$rail"
            lines += [f"let x = {level}", 'set x = "$&x"'] + rails("cursor", "$x")
            lines += ["tran 1p 1.3n 0 2p", "let vd = v(sump) - v(sumn)", "let vclock = v(latp) - v(latn)",
                      f"meas tran clock_{name}_{side} when vclock=0 rise=2",
                      f"meas tran resolved_{name}_{side} when vd={sign}{RESOLVED_V} td=900p {edge}=1",
                      f"let t_{name}_{side} = (resolved_{name}_{side} - clock_{name}_{side})*1e12",
                      f'set t_{name}_{side} = "$&t_{name}_{side}"', f"write regen_{name}_{side}.raw"]

    lines += ["let lsb_mv = 1000*$lsb", "let rail_gain_mv = $rail*10", "let threshold_mv = 1000*$rail*$threshold",
              'echo "lsb_mv = $&lsb_mv"', 'echo "rail_gain_mv = $&rail_gain_mv"',
              'echo "threshold_mv = $&threshold_mv"', 'echo "zero_mv = $zero_mv"',
              'echo "bracketed = $moved_low $moved_high"']
    for tap in TAPS:
        lines.append(f'echo "unit_{tap} = $unit_{tap}"')
    for name in ("near", "far"):
        for side in ("up", "down"):
            lines.append(f'echo "t_{name}_{side}_ps = $t_{name}_{side}"')
    return lines + [".endc", ".end"]


def regeneration(near_ps: float, far_ps: float) -> tuple:
    """Regeneration time constant and the input that resolves within one UI, in ps and mV.

    The resolution time is t0 - tau ln(input), taken from NEAR_MV and FAR_MV
    beyond the threshold. No input closer to the threshold than the search's
    bracket can be told apart from it, so the input is held at that bracket.
    """
    if not 0 < far_ps < near_ps:
        raise BlockError(f"regeneration from {NEAR_MV} mV took {near_ps} ps against {far_ps} ps from {FAR_MV} mV")
    tau = (near_ps - far_ps) / math.log(FAR_MV / NEAR_MV)
    bracket = 2 * SEARCH_MV / 2 ** SEARCH_RUNS
    return tau, max(bracket, FAR_MV * math.exp((far_ps - UI_PS) / tau))


def latch_figures(corner: Corner) -> LatchFigures:
    circuit = body(LATCH_DECK)
    deck = ["* latch sensitivity and tap unit", f".include {corner.header}", f".include {corner.netlist}"]
    text = "\n".join(deck + circuit + latch_control()) + "\n"
    for stale in [*corner.folder.glob("search_*.raw"), *corner.folder.glob("regen_*.raw")]:
        stale.unlink()
    log = run_ngspice(corner, "latch", text)

    if "bracketed = 1 1" not in log:
        raise BlockError("the latch threshold search did not bracket the threshold")
    units = {tap: echoed(log, f"unit_{tap}") for tap in TAPS}
    if not all(value > 0 for value in units.values()):
        raise BlockError(f"a tap unit is not positive: {units}")
    gains = tuple(units[tap] / units["cursor"] for tap in TAPS)

    taus, sensitivities = [], []
    for side in ("up", "down"):
        tau, sensitivity = regeneration(echoed(log, f"t_near_{side}_ps"), echoed(log, f"t_far_{side}_ps"))
        taus.append(tau)
        sensitivities.append(sensitivity)

    figures = worst_stress(corner, text)
    threshold = echoed(log, "threshold_mv")
    return LatchFigures(corner.name, echoed(log, "lsb_mv"), max(sensitivities), gains,
                        echoed(log, "rail_gain_mv"), threshold, echoed(log, "zero_mv") + threshold, max(taus),
                        max(echoed(log, "t_far_up_ps"), echoed(log, "t_far_down_ps")), figures)


# ------------------------------------------------------------------------------
# Samplers' track time constant
# ------------------------------------------------------------------------------

def track_tau_ps(corner: Corner) -> float:
    """Sampler 0's track time constant from the front-end bench at the corner.

    The bench steps the pad by 50 mV while the sampler tracks, and takes the
    time constant from the 10-90 % times of the hold node and the pad.
    """
    lines = FRONTEND_DECK.read_text().splitlines()
    text = "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}"] + lines[1:]) + "\n"
    tau = echoed(run_ngspice(corner, "frontend", text), "track_tau_ps")
    if not 0 < tau < UI_PS:
        raise BlockError(f"track time constant {tau} ps is not within one UI")
    return tau


# ------------------------------------------------------------------------------
# Idle and wake, hand-set
# ------------------------------------------------------------------------------

# No idle-and-wake deck is built yet. Its settling time is read from a
# hand-set figure file, the same at every corner, which the deck's own run
# replaces.
WAKE_FIGURES = ROOT / "benches" / "wake_figures.json"


@dataclass
class WakeFigures:
    settle_ns: float
    measured: bool          # False while the settling time is hand-set


def wake_figures(corner: Corner, path: Path = WAKE_FIGURES) -> WakeFigures:
    try:
        record = json.loads(path.read_text())
        settle = record["settle_ns"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BlockError(f"no settling time in {path}: {error}") from None
    if not isinstance(settle, (int, float)) or isinstance(settle, bool) or not math.isfinite(settle) or settle < 0:
        raise BlockError(f"{path} gives a settling time of {settle!r} ns")
    return WakeFigures(float(settle), measured=False)


def worst_stress(corner: Corner, text: str) -> dict:
    """Largest device voltages over every transient run of the latch deck."""
    netlist = corner.folder / "latch_devices.sp"
    netlist.write_text(text.split("\n.control", 1)[0] + "\n.end\n")
    devices = stress.deck_devices(netlist)
    worst = {}
    raws = sorted(corner.folder.glob("search_*.raw")) + sorted(corner.folder.glob("regen_*.raw"))
    if len(raws) != SEARCH_RUNS + 4:
        raise BlockError(f"{len(raws)} transient records of {SEARCH_RUNS + 4}")
    for raw in raws:
        for name, value in stress.stress(devices, read_waves(raw)).items():
            if value is not None and (name not in worst or value.value > worst[name]):
                worst[name] = value.value
    return worst


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def show(name: str, value) -> None:
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main() -> int:
    try:
        corner = corner_from_environment()
        latch = latch_figures(corner)
        for name in ("lsb_mv", "sensitivity_mv", "rail_gain_mv", "threshold_mv", "flip_mv", "regen_tau_ps",
                     "regen_ps"):
            show(f"latch_{name}", getattr(latch, name))
        for tap, gain in zip(TAPS, latch.tap_gains):
            show(f"tap_gain_{tap}", gain)
        for name, value in latch.stress.items():
            show(f"latch_{name}", value)

        table = interp_table(corner)
        show("interp_inl_ps", table.inl_ps)
        show("interp_backward_steps", table.backward_steps)
        for code in (8, 24, 40, 56, 63):
            show(f"interp_phase_c{code}_ps", table.phase_ps[code])
        for name, seconds in corner.cpu.items():
            show(f"cpu_s_{name}", seconds)
    except (BlockError, ValueError, OSError) as error:
        print(f"block runs failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

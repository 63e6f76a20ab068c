# ------------------------------------------------------------------------------
# figures.py  block figures that the lane model takes
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from model import channel

UI_PS       = 100.0
PERIOD_PS   = 800.0         # one turn of the eight slices
TURN_PS     = 200.0         # one turn of the interpolator, two UI
SLICES      = 8
CODES       = 64
UNITS       = 15            # cursor weight, tap codes are in fifteenths
OFFSET_MID  = 31.5          # offset DAC code of zero offset

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

# Slice gain from the circuit's own values: a VIC turns a differential input
# into a current ratio over (Re + 2 re) I_vic, each tap unit copies 50 uA of it,
# and the latch loads turn that into volts. The follower sampler loses about a
# tenth.
VIC_SPAN_V     = (790.0 + 2 * 43.0) * 0.6e-3     # Re plus both re, times the 0.6 mA tail per side
TAP_UNIT_A     = 50e-6
LOAD_OHM       = 270.0
SAMPLER_GAIN   = 0.9
DESIGN_GAIN    = SAMPLER_GAIN * LOAD_OHM * TAP_UNIT_A / VIC_SPAN_V

DESIGN_LSB_MV         = 6.0
DESIGN_SENSITIVITY_MV = 1.0     # the latch resolves 1 mV within 1 UI
DESIGN_CODE_STEP_PS   = TURN_PS / CODES
DESIGN_REFERENCE_CODE = 32

# About five CML stages on the clock path against one follower on the data
# path put the sample this long after the clock's pad crossing.
DESIGN_SKEW_PS = 50.0

# The termination is 50 ohm by design. The design figures carry no sampler
# bandwidth: the logic bench trains on them as on an ideal sampler.
DESIGN_TERMINATION_OHM = 50.0
DESIGN_TRACK_TAU_PS    = 0.0

# The bias block's data group slews its gate line within 30 ns by design, and
# nb's 2.4 pF takes about 7 ns more at 200 uA. The idle-and-wake deck replaces
# this at each corner.
DESIGN_WAKE_SETTLE_NS = 40.0


class FiguresError(ValueError):
    """Block figures that are missing, garbled or out of range."""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass
class BlockFigures:
    corner: str
    slice_gain: float                   # summing-node V per pad V per tap unit, cursor sampler
    tap_gains: tuple                    # pre, cursor, post1, post2, cursor 1.0 nominal
    lsb_mv: float                       # offset DAC step at the latch input
    offsets_mv: list                    # untrimmed slice offsets at the latch input
    latch_sensitivity_mv: float
    interp_phase_ps: list               # phase of each code from code 0
    instants_ps: list                   # sampling instants in one period, at reference_code, from bit 0's edge
    reference_code: int
    skew_ps: float                      # sample after the clock pad's rising crossing
    wake_settle_ns: float | None        # en_data rising to settled gain and offset, None where not measured
    sampler_gains: list = field(default_factory=lambda: [1.0] * SLICES)    # over sampler 0's
    termination_ohm: float = DESIGN_TERMINATION_OHM     # receiver's load from each data pad
    track_tau_ps: float = DESIGN_TRACK_TAU_PS           # samplers' track time constant
    source: str = "design"              # design or schematic

    def __post_init__(self):
        self.check()

    # ------------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------------

    def check(self) -> None:
        if not isinstance(self.corner, str) or not self.corner:
            raise FiguresError(f"corner must be a name, got {self.corner!r}")
        if self.source not in ("design", "schematic"):
            raise FiguresError(f"source must be design or schematic, got {self.source!r}")
        positive = {"slice_gain": self.slice_gain, "lsb_mv": self.lsb_mv}
        for name, value in positive.items():
            if not number(value) or value <= 0:
                raise FiguresError(f"{name} must be a positive number, got {value!r}")
        if not number(self.latch_sensitivity_mv) or self.latch_sensitivity_mv < 0:
            raise FiguresError(f"latch_sensitivity_mv must be a number at or above 0, "
                               f"got {self.latch_sensitivity_mv!r}")
        if not number(self.skew_ps):
            raise FiguresError(f"skew_ps must be a number, got {self.skew_ps!r}")
        if self.wake_settle_ns is not None and (not number(self.wake_settle_ns) or self.wake_settle_ns < 0):
            raise FiguresError(f"wake_settle_ns must be a number at or above 0 or null, got {self.wake_settle_ns!r}")
        if not number(self.termination_ohm) or self.termination_ohm <= 0:
            raise FiguresError(f"termination_ohm must be a positive number, got {self.termination_ohm!r}")
        if not number(self.track_tau_ps) or not 0 <= self.track_tau_ps < UI_PS:
            raise FiguresError(f"track_tau_ps must be a number from 0 to below one UI, got {self.track_tau_ps!r}")

        gains = numbers("tap_gains", self.tap_gains, 4)
        if np.any(gains <= 0):
            raise FiguresError(f"tap_gains must be positive, got {list(gains)}")
        sampler = numbers("sampler_gains", self.sampler_gains, SLICES)
        if np.any(sampler <= 0):
            raise FiguresError(f"sampler_gains must be positive, got {list(sampler)}")
        numbers("offsets_mv", self.offsets_mv, SLICES)

        table = numbers("interp_phase_ps", self.interp_phase_ps, CODES)
        if table[0] != 0:
            raise FiguresError(f"interp_phase_ps starts at {table[0]}, not at code 0's own phase 0")
        instants = numbers("instants_ps", self.instants_ps, SLICES)
        if np.any(instants < 0) or np.any(instants >= PERIOD_PS):
            raise FiguresError(f"instants_ps must lie in one {PERIOD_PS:g} ps period, got {list(instants)}")
        if isinstance(self.reference_code, bool) or not isinstance(self.reference_code, int) \
                or not 0 <= self.reference_code < CODES:
            raise FiguresError(f"reference_code must be an integer code 0 to {CODES - 1}, got {self.reference_code!r}")

    # ------------------------------------------------------------------------------
    # Phase
    # ------------------------------------------------------------------------------

    def phase_ps(self, code: int, turns: int = 0) -> float:
        """Interpolator phase from code 0 of turn 0."""
        if not 0 <= code < CODES:
            raise FiguresError(f"code {code} is outside 0 to {CODES - 1}")
        return turns * TURN_PS + float(self.interp_phase_ps[code])

    # ------------------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------------------

    def save(self, path) -> Path:
        self.check()
        record = asdict(self)
        record["tap_gains"] = list(self.tap_gains)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1) + "\n")
        return path

    @classmethod
    def load(cls, path) -> "BlockFigures":
        try:
            record = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise FiguresError(f"cannot read block figures from {path}: {error}") from None
        if not isinstance(record, dict):
            raise FiguresError(f"{path} holds no record of block figures")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING and item.default_factory is MISSING}
        missing = sorted(required - record.keys())
        unknown = sorted(record.keys() - names)
        if missing or unknown:
            raise FiguresError(f"{path}: missing fields {missing}, unknown fields {unknown}")
        if isinstance(record.get("tap_gains"), list):
            record["tap_gains"] = tuple(record["tap_gains"])
        return cls(**record)

    # ------------------------------------------------------------------------------
    # Design values
    # ------------------------------------------------------------------------------

    @classmethod
    def design(cls, corner: str = "tt") -> "BlockFigures":
        """Figures from the circuits' design values, the same at every corner."""
        crossing = clock_crossing_ps()
        reference = DESIGN_REFERENCE_CODE * DESIGN_CODE_STEP_PS
        instants = [(crossing + DESIGN_SKEW_PS + reference + UI_PS * k) % PERIOD_PS for k in range(SLICES)]
        return cls(corner=corner, slice_gain=DESIGN_GAIN, tap_gains=(1.0, 1.0, 1.0, 1.0),
                   lsb_mv=DESIGN_LSB_MV, offsets_mv=[0.0] * SLICES,
                   latch_sensitivity_mv=DESIGN_SENSITIVITY_MV,
                   interp_phase_ps=[DESIGN_CODE_STEP_PS * code for code in range(CODES)],
                   instants_ps=instants, reference_code=DESIGN_REFERENCE_CODE, skew_ps=DESIGN_SKEW_PS,
                   wake_settle_ns=DESIGN_WAKE_SETTLE_NS)

    def with_offsets(self, offsets_mv) -> "BlockFigures":
        return replace(self, offsets_mv=[float(value) for value in offsets_mv])


def number(value) -> bool:
    return isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, bool) \
        and math.isfinite(value)


def numbers(name: str, values, length: int) -> np.ndarray:
    if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__len__"):
        raise FiguresError(f"{name} must be a list of {length} numbers, got {values!r}")
    if len(values) != length:
        raise FiguresError(f"{name} holds {len(values)} entries, not {length}")
    if not all(number(value) for value in values):
        raise FiguresError(f"{name} holds an entry that is not a finite number: {list(values)}")
    return np.asarray(values, dtype=float)


def clock_crossing_ps() -> float:
    """Rising crossing of the forwarded clock at its pads, within one clock period.

    The clock is the pattern 1010... from bit 0 through a copy of the data
    channel, so its crossing holds the data's own delay and dispersion.
    """
    step = 0.25e-12
    times, pulse = channel.pulse_response(step=step, duration=channel.FFT_WINDOW / 2)
    per_bit = int(round(UI_PS * 1e-12 / step))
    clock = np.zeros_like(pulse)
    for bit in range(pulse.size // per_bit):
        clock[bit * per_bit:] += (0.5 - bit % 2) * pulse[:pulse.size - bit * per_bit]
    settled = times > times[-1] - 2 * TURN_PS * 1e-12
    rising = np.flatnonzero(settled[1:] & (clock[:-1] < 0) & (clock[1:] >= 0))
    if rising.size == 0:
        raise FiguresError("the forwarded clock has no rising crossing")
    index = rising[0]
    crossing = np.interp(0.0, clock[index:index + 2], times[index:index + 2])
    return (1e12 * float(crossing)) % TURN_PS


# ------------------------------------------------------------------------------
# Figures from the lane's sampling run and the block runs
# ------------------------------------------------------------------------------

def figures_from(sampling, interp_table, latch, *, wake_settle_ns: float | None, corner: str | None = None,
                 first_bit: float = 0.0, reference_code: int = 32, offset_code: int = 32,
                 track_tau_ps: float = DESIGN_TRACK_TAU_PS) -> BlockFigures:
    """Block figures from the sampling run, the interpolator's step table and the latch run.

    sampling carries instants (s, one period), slice_gain, offset_mv (slice 0's
    summing node at zero input and offset_code), skew (s), termination_ohm
    (the receiver's load from each data pad) and, where present, per-slice
    gains, all taken at interpolator reference_code. Its instants count from
    first_bit, the far end's first 50 % edge in that run. interp_table is the
    64 codes' phases in ps, or an object holding them as phase_ps. latch
    carries lsb_mv, sensitivity_mv, tap_gains and flip_mv, the summing-node
    level at which the latch flips, which the offset takes in. track_tau_ps
    comes from the front-end bench and wake_settle_ns from the idle-and-wake
    deck, or None where that deck was not run.
    """
    try:
        instants = np.asarray(sampling.instants, dtype=float)
        phases = [float(value) for value in getattr(interp_table, "phase_ps", interp_table)]
        reference = reference_code
        lsb = float(latch.lsb_mv)
        offset = float(sampling.offset_mv) - float(latch.flip_mv) - (offset_code - OFFSET_MID) * lsb
        gains = getattr(sampling, "gains", None)
        sampler = [1.0] * SLICES if gains is None else list(np.asarray(gains, dtype=float) / float(gains[0]))
        return BlockFigures(
            corner=corner or latch.corner, slice_gain=float(sampling.slice_gain),
            tap_gains=tuple(float(value) for value in latch.tap_gains), lsb_mv=lsb,
            offsets_mv=[offset] * SLICES, latch_sensitivity_mv=float(latch.sensitivity_mv),
            interp_phase_ps=[value - phases[0] for value in phases],
            instants_ps=[float(value) for value in (1e12 * (instants - first_bit)) % PERIOD_PS],
            reference_code=reference,
            skew_ps=1e12 * float(sampling.skew), wake_settle_ns=wake_settle_ns, sampler_gains=sampler,
            termination_ohm=float(sampling.termination_ohm), track_tau_ps=float(track_tau_ps),
            source="schematic")
    except (AttributeError, TypeError, IndexError) as error:
        raise FiguresError(f"block figures incomplete: {error}") from None

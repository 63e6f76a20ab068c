# ------------------------------------------------------------------------------
# test_model_figures.py  block figures, design values and files
# ------------------------------------------------------------------------------

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.figures import BlockFigures, FiguresError, figures_from

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def design():
    return BlockFigures.design("tt")


def record(figures) -> dict:
    text = json.dumps({**figures.__dict__, "tap_gains": list(figures.tap_gains)})
    return json.loads(text)


def write(path: Path, values: dict) -> Path:
    path.write_text(json.dumps(values))
    return path


# ------------------------------------------------------------------------------
# design values and files
# ------------------------------------------------------------------------------

def test_design_values(design):
    assert design.corner == "tt" and design.source == "design"
    assert design.slice_gain == pytest.approx(0.9 * 270 * 50e-6 / (876 * 0.6e-3))
    assert design.interp_phase_ps[1] == pytest.approx(3.125) and design.interp_phase_ps[63] == pytest.approx(196.875)
    spacing = np.diff(np.sort(design.instants_ps))
    assert np.allclose(spacing, 100.0)


def test_phase_of_code_and_turns(design):
    assert design.phase_ps(0) == 0.0
    assert design.phase_ps(8, 1) == pytest.approx(225.0)
    assert design.phase_ps(63, -1) == pytest.approx(-3.125)
    with pytest.raises(FiguresError):
        design.phase_ps(64)


def test_round_trip(design, tmp_path):
    loaded = BlockFigures.load(design.save(tmp_path / "tt.json"))
    assert loaded == design


# ------------------------------------------------------------------------------
# missing or garbled figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("slice_gain", "0.023"),
    ("slice_gain", float("nan")),
    ("slice_gain", -0.02),
    ("lsb_mv", None),
    ("latch_sensitivity_mv", float("inf")),
    ("tap_gains", [1.0, 1.0, 1.0]),
    ("tap_gains", [1.0, float("nan"), 1.0, 1.0]),
    ("offsets_mv", [0.0] * 7),
    ("interp_phase_ps", list(np.arange(63) * 3.125)),
    ("interp_phase_ps", [1.0] + list(np.arange(1, 64) * 3.125)),
    ("instants_ps", [0, 100, 200, 300, 400, 500, 600, 800]),
    ("reference_code", 64),
    ("reference_code", 32.0),
    ("skew_ps", "fifty"),
    ("termination_ohm", 0.0),
    ("termination_ohm", "50"),
    ("track_tau_ps", -1.0),
    ("track_tau_ps", 100.0),
    ("wake_settle_ns", -1.0),
    ("wake_settle_ns", "40"),
    ("wake_settle_ns", float("nan")),
    ("wake_settle_ns", True),
    ("corner", ""),
])
def test_garbled_field_fails(design, tmp_path, field, value):
    values = record(design)
    values[field] = value
    with pytest.raises(FiguresError):
        BlockFigures.load(write(tmp_path / "garbled.json", values))


@pytest.mark.parametrize("field", ["slice_gain", "tap_gains", "offsets_mv", "latch_sensitivity_mv",
                                   "interp_phase_ps", "instants_ps", "reference_code", "skew_ps", "lsb_mv",
                                   "wake_settle_ns"])
def test_missing_field_fails(design, tmp_path, field):
    values = record(design)
    del values[field]
    with pytest.raises(FiguresError, match=field):
        BlockFigures.load(write(tmp_path / "missing.json", values))


def test_unknown_field_fails(design, tmp_path):
    values = record(design)
    values["slice_gian"] = 0.02
    with pytest.raises(FiguresError, match="slice_gian"):
        BlockFigures.load(write(tmp_path / "unknown.json", values))


@pytest.mark.parametrize("name", ["figures_truncated.json", "figures_not_record.json", "absent.json"])
def test_unreadable_file_fails(name):
    with pytest.raises(FiguresError):
        BlockFigures.load(CASES / name)


# ------------------------------------------------------------------------------
# figures from the lane's sampling run and the block runs
# ------------------------------------------------------------------------------

def sampling(**changes):
    values = dict(instants=(np.arange(8) * 100e-12 + 53.1e-9 + 37e-12) % 800e-12, gain=0.88,
                  slice_gain=0.021, offset_mv=7.0, lsb_mv=6.0, skew=48e-12, termination_ohm=45.0)
    values.update(changes)
    return SimpleNamespace(**values)


LATCH = SimpleNamespace(corner="slow_cold", lsb_mv=5.0, sensitivity_mv=0.6, tap_gains=(0.8, 1.0, 0.9, 0.7),
                        flip_mv=1.5)


def test_figures_from_runs():
    table = [2.0 + 3.1 * code for code in range(64)]
    figures = figures_from(sampling(gains=[0.88, 0.9, 0.86, 0.88, 0.88, 0.88, 0.88, 0.88]), table, LATCH,
                           first_bit=53.1e-9, track_tau_ps=14.0, wake_settle_ns=61.5)
    assert figures.corner == "slow_cold" and figures.source == "schematic"
    assert figures.interp_phase_ps[0] == 0.0 and figures.interp_phase_ps[10] == pytest.approx(31.0)
    assert figures.instants_ps[0] == pytest.approx(37.0) and figures.instants_ps[7] == pytest.approx(737.0)
    # slice 0 ran at offset code 32, half an LSB above zero offset, and the latch flips at +1.5 mV
    assert figures.offsets_mv == pytest.approx([3.0] * 8)
    assert figures.sampler_gains[1] == pytest.approx(0.9 / 0.88)
    assert figures.skew_ps == pytest.approx(48.0) and figures.tap_gains == (0.8, 1.0, 0.9, 0.7)
    assert figures.termination_ohm == 45.0 and figures.track_tau_ps == 14.0
    assert figures.wake_settle_ns == 61.5


def test_design_figures_take_a_matched_ideal_sampler(design):
    assert design.termination_ohm == 50.0 and design.track_tau_ps == 0.0


def test_design_wake_settling(design):
    assert design.wake_settle_ns == 40.0


def test_figures_from_needs_the_wake_settling():
    with pytest.raises(TypeError):
        figures_from(sampling(), [3.125 * code for code in range(64)], LATCH)
    with pytest.raises(FiguresError):
        figures_from(sampling(), [3.125 * code for code in range(64)], LATCH, wake_settle_ns=-2.0)


def test_figures_without_a_settling_time_keep_it_null(tmp_path):
    figures = figures_from(sampling(), [3.125 * code for code in range(64)], LATCH, wake_settle_ns=None)
    path = figures.save(tmp_path / "figures.json")
    assert json.loads(path.read_text())["wake_settle_ns"] is None
    assert BlockFigures.load(path).wake_settle_ns is None


def test_figures_from_garbled_runs():
    table = [3.125 * code for code in range(64)]
    with pytest.raises(FiguresError):
        figures_from(sampling(slice_gain=float("nan")), table, LATCH, wake_settle_ns=40.0)
    with pytest.raises(FiguresError):
        figures_from(sampling(), table[:60], LATCH, wake_settle_ns=40.0)
    with pytest.raises(FiguresError):
        figures_from(SimpleNamespace(instants=np.zeros(8)), table, LATCH, wake_settle_ns=40.0)
    with pytest.raises(FiguresError):
        figures_from(sampling(termination_ohm=-45.0), table, LATCH, wake_settle_ns=40.0)
    bare = sampling()
    del bare.termination_ohm
    with pytest.raises(FiguresError):
        figures_from(bare, table, LATCH, wake_settle_ns=40.0)
    with pytest.raises(FiguresError):
        figures_from(sampling(), table, SimpleNamespace(corner="tt", lsb_mv=5.0, sensitivity_mv=0.6,
                                                        tap_gains=(1.0,) * 4), wake_settle_ns=40.0)

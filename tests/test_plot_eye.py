# ------------------------------------------------------------------------------
# test_plot_eye.py  eye plot from a lane bench record
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).parent))

import lane                                            # noqa: E402
import plot_eye                                        # noqa: E402
from model.figures import BlockFigures                 # noqa: E402
from model.prbs import prbs7_period                    # noqa: E402
from test_lane import CODES, record                    # noqa: E402

HEADER = "* tt\n.temp 27\n.param vdd=1.2\n.param vcc=2.5\n"
TRAINED = {"interp_code": CODES.interp, "turns": 0, "taps_shared": list(CODES.taps_a),
           "taps_error": list(CODES.taps_b), "offsets": CODES.offsets, "word_clocks": 30000}


def lane_folder(folder: Path) -> Path:
    """A corner folder as an earlier lane bench left it: waveform, deck, header, figures and codes."""
    wave, _, _, _, _, _ = record()
    names = [name for name in wave.vectors]
    table = np.column_stack([wave.time] + [wave[name] for name in names])
    with open(folder / "lane.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    (folder / "lane.sp").write_text("* lane at tt\n.include header.spice\n")
    (folder / "header.spice").write_text(HEADER)
    BlockFigures.design().save(folder / "figures.json")
    (folder / "codes.json").write_text(json.dumps(TRAINED))
    return folder


def test_eye_from_the_waveform_matches_the_bench(tmp_path):
    eye = plot_eye.read_eye(lane_folder(tmp_path))
    assert eye.source == "lane.txt" and eye.corner == "tt"
    assert np.allclose(eye.latch_mv, np.where(eye.sent == 1, 50.0, -50.0))
    assert eye.height_mv == pytest.approx(100.0)

    wave, stop, corner, _, _, _ = record()
    _, compared = lane.lane_figures(wave, stop, corner)
    expected = lane.model_decisions(BlockFigures.design(), CODES, compared.slices, prbs7_period(),
                                    compared.pattern_offset)
    assert np.allclose(eye.model_mv, expected)
    assert np.array_equal(eye.sent, compared.sent)


def test_decision_record_is_read_before_the_waveform(tmp_path):
    wave, stop, corner, _, _, _ = record()
    _, compared = lane.lane_figures(wave, stop, corner)
    lane.write_decisions(tmp_path / lane.DECISIONS_FILE, "slow_cold", compared, compared.latch_mv / 2)
    eye = plot_eye.read_eye(tmp_path)
    assert eye.source == lane.DECISIONS_FILE and eye.corner == "slow_cold"
    assert eye.height_mv == pytest.approx(100.0)
    assert eye.model_height_mv == pytest.approx(50.0)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_eye_takes_the_lowest_one_and_highest_zero(order):
    latch = np.array([30.0, 70.0, -20.0, -60.0])[order]
    sent = np.array([1, 1, 0, 0])[order]
    eye = plot_eye.Eye("tt", np.arange(4), sent, latch, latch / 2, "test")
    assert eye.height_mv == pytest.approx(50.0)
    assert eye.model_height_mv == pytest.approx(25.0)


def test_plot_is_written(tmp_path):
    latch = np.array([30.0, 70.0, -20.0, -60.0])
    eye = plot_eye.Eye("tt", np.arange(4), np.array([1, 1, 0, 0]), latch, latch * 1.1, "test")
    out = plot_eye.draw(eye, tmp_path / "eye.png", "test")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_empty_folder_fails(tmp_path):
    with pytest.raises(plot_eye.EyeRecordError):
        plot_eye.read_eye(tmp_path)


@pytest.mark.parametrize("broken", ["header", "deck", "codes", "waveform"])
def test_garbled_waveform_folder_fails(tmp_path, broken):
    folder = lane_folder(tmp_path)
    if broken == "header":
        (folder / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    elif broken == "deck":
        (folder / "lane.sp").write_text("* sampling phase at tt\n")
    elif broken == "codes":
        (folder / "codes.json").write_text(json.dumps({**TRAINED, "offsets": [32] * 7}))
    else:
        text = (folder / "lane.txt").read_text().splitlines()
        (folder / "lane.txt").write_text("\n".join(text[:1] + [line.replace("e", "x", 1) for line in text[1:50]]
                                                   + text[50:]) + "\n")
    with pytest.raises(plot_eye.EyeRecordError):
        plot_eye.read_eye(folder)


def test_garbled_decision_record_fails_and_is_not_passed_over(tmp_path):
    # a broken record must not fall back on the waveform beside it
    folder = lane_folder(tmp_path)
    (folder / lane.DECISIONS_FILE).write_text((ROOT / "tests" / "cases" / "decisions_bad_bit.json").read_text())
    with pytest.raises(plot_eye.EyeRecordError):
        plot_eye.read_eye(folder)

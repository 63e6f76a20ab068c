# ------------------------------------------------------------------------------
# test_wake_hand_set.py  hand-set wake figure file
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks       # noqa: E402


def test_hand_set_file():
    figures = blocks.wake_figures(None)
    assert figures.settle_ns == 60.0 and figures.measured is False


@pytest.mark.parametrize("text", ['{"settle_ns": -1}', '{"settle_ns": "60"}', '{"settle": 60}', "{", "[]",
                                  '{"settle_ns": NaN}'])
def test_hand_set_file_garbled(tmp_path, text):
    path = tmp_path / "wake_figures.json"
    path.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.wake_figures(None, path)
    with pytest.raises(blocks.BlockError):
        blocks.wake_figures(None, tmp_path / "absent.json")

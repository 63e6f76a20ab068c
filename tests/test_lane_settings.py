# ------------------------------------------------------------------------------
# test_lane_settings.py  the lane bench's reruns under other integration settings
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import lane  # noqa: E402


def test_first_setting_is_the_decks_own():
    assert lane.SETTINGS[0] == (lane.OPTIONS, lane.TMAX)
    assert len({setting for setting in lane.SETTINGS}) == len(lane.SETTINGS)


def test_with_setting_replaces_options_and_ceiling_only():
    options, ceiling = lane.SETTINGS[2]
    deck = ["* title", lane.OPTIONS, "R1 a 0 1k", f".tran 1p 7.5e-08 0 {lane.TMAX}", ".end"]
    out = [lane.with_setting(line, options, ceiling) for line in deck]
    assert out == ["* title", options, "R1 a 0 1k", f".tran 1p 7.5e-08 0 {ceiling}", ".end"]


def test_with_setting_refuses_an_analysis_line_it_cannot_read():
    with pytest.raises(lane.LaneError):
        lane.with_setting(".tran 1p 7.5e-08", *lane.SETTINGS[1])

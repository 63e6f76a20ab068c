# ------------------------------------------------------------------------------
# test_word_timing.py  word bus timing and clock figures on known signals
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model.measure import (MeasureError, clock_frequency, edge_margins, steady_extremes,
                           window_crossings)

VDD  = 1.2
STEP = 1e-12


def ramp(time, start, edge=20e-12):
    """0 to 1 in edge from start."""
    return np.clip((time - start) / edge, 0, 1)


def square(time, period, first_rise, edge=20e-12):
    """Clock at vdd from first_rise, half high."""
    phase = (time - first_rise) % period
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(time < first_rise, 0.0, wave) * VDD


def dip(time, centre, depth, width=100e-12):
    """Triangular dip of depth volts, width at its base."""
    return depth * np.clip(1 - np.abs(time - centre) / (width / 2), 0, 1)


TIME  = np.arange(0, 10e-9, STEP)
EDGES = np.array([2e-9, 5e-9, 8e-9])


# ------------------------------------------------------------------------------
# crossings inside the window
# ------------------------------------------------------------------------------

def test_dip_inside_the_window_counts_twice():
    line = VDD - dip(TIME, 4.6e-9, 0.9)
    assert window_crossings(TIME, line, EDGES, VDD / 2, 1e-9, 1e-9) == 2


def test_dip_outside_the_window_does_not_count():
    line = VDD - dip(TIME, 3.5e-9, 0.9)
    assert window_crossings(TIME, line, EDGES, VDD / 2, 1e-9, 1e-9) == 0


def test_shallow_dip_does_not_count():
    line = VDD - dip(TIME, 4.6e-9, 0.5)
    assert window_crossings(TIME, line, EDGES, VDD / 2, 1e-9, 1e-9) == 0


def test_window_sides_are_not_swapped():
    # 0.8 ns after an edge: inside with 1 ns after, outside with 0.5 ns after
    line = VDD - dip(TIME, 5.8e-9, 0.9, width=50e-12)
    assert window_crossings(TIME, line, EDGES, VDD / 2, 0.5e-9, 1e-9) == 2
    assert window_crossings(TIME, line, EDGES, VDD / 2, 1e-9, 0.5e-9) == 0


def test_crossings_add_over_lines():
    lines = [VDD - dip(TIME, 4.6e-9, 0.9), dip(TIME, 7.5e-9, 0.9), np.full(TIME.size, VDD)]
    assert window_crossings(TIME, lines, EDGES, VDD / 2, 1e-9, 1e-9) == 4


# ------------------------------------------------------------------------------
# setup and hold
# ------------------------------------------------------------------------------

def test_margins_of_one_transition():
    # moves 1.3 ns after the 2 ns edge, so 1.7 ns before the 5 ns edge
    line = VDD * ramp(TIME, 3.3e-9 - 10e-12)
    setup, hold = edge_margins(TIME, line, EDGES, VDD / 2, 3e-9)
    assert setup == pytest.approx(1.7e-9, abs=2e-12)
    assert hold == pytest.approx(1.3e-9, abs=2e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worst_line_in_either_order(order):
    early = VDD * ramp(TIME, 2.4e-9 - 10e-12)       # hold 0.4 ns, setup 2.6 ns
    late = VDD * ramp(TIME, 4.1e-9 - 10e-12)        # hold 2.1 ns, setup 0.9 ns
    setup, hold = edge_margins(TIME, [early, late][::order], EDGES, VDD / 2, 3e-9)
    assert setup == pytest.approx(0.9e-9, abs=2e-12)
    assert hold == pytest.approx(0.4e-9, abs=2e-12)


def test_a_quiet_side_gives_the_span():
    setup, hold = edge_margins(TIME, np.full(TIME.size, VDD), EDGES, VDD / 2, 3e-9)
    assert (setup, hold) == (3e-9, 3e-9)


# ------------------------------------------------------------------------------
# steady bits
# ------------------------------------------------------------------------------

def test_steady_high_shows_its_dip_and_a_moving_bit_is_left_out():
    held = VDD - dip(TIME, 3.5e-9, 0.4)
    moving = VDD * (1 - ramp(TIME, 3.0e-9)) + 0.0 * TIME
    quiet = 0.05 + 0.0 * TIME
    high, low = steady_extremes(TIME, [held, moving, quiet], EDGES, VDD / 2)
    assert high == pytest.approx(VDD - 0.4, abs=0.01)
    assert low == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_steady_extremes_pick_the_worst_in_either_order(order):
    small = VDD - dip(TIME, 3.5e-9, 0.1)
    large = VDD - dip(TIME, 6.5e-9, 0.3)
    low_small = dip(TIME, 3.5e-9, 0.05)
    low_large = dip(TIME, 6.5e-9, 0.2)
    high, low = steady_extremes(TIME, [small, large, low_small, low_large][::order], EDGES, VDD / 2)
    assert high == pytest.approx(VDD - 0.3, abs=0.01)
    assert low == pytest.approx(0.2, abs=0.01)


def test_steady_extremes_need_both_levels():
    with pytest.raises(MeasureError):
        steady_extremes(TIME, np.full(TIME.size, VDD), EDGES, VDD / 2)


# ------------------------------------------------------------------------------
# clock frequency
# ------------------------------------------------------------------------------

def test_frequency_of_a_word_clock():
    clock = square(TIME, 3.2e-9, 0.5e-9)
    assert clock_frequency(TIME, clock, VDD / 2, 0.0, TIME[-1]) == pytest.approx(312.5e6, rel=1e-3)


def test_frequency_is_not_doubled_by_falling_edges():
    clock = square(TIME, 1.6e-9, 0.5e-9)
    assert clock_frequency(TIME, clock, VDD / 2, 0.0, TIME[-1]) == pytest.approx(625e6, rel=1e-3)


def test_a_stopped_clock_fails():
    clock = np.where(TIME < 4e-9, square(TIME, 3.2e-9, 0.5e-9), VDD)
    with pytest.raises(MeasureError, match="rising edges"):
        clock_frequency(TIME, clock, VDD / 2, 4.5e-9, TIME[-1])


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: window_crossings(TIME, np.full(TIME.size - 1, VDD), EDGES, VDD / 2, 1e-9, 1e-9),
    lambda: window_crossings(TIME, np.full(TIME.size, np.nan), EDGES, VDD / 2, 1e-9, 1e-9),
    lambda: window_crossings(TIME, np.full(TIME.size, VDD), [], VDD / 2, 1e-9, 1e-9),
    lambda: window_crossings(TIME, np.full(TIME.size, VDD), [5e-9, 2e-9], VDD / 2, 1e-9, 1e-9),
    lambda: window_crossings(TIME, np.full(TIME.size, VDD), [11e-9], VDD / 2, 1e-9, 1e-9),
    lambda: window_crossings(TIME, np.full(TIME.size, VDD), EDGES, VDD / 2, -1e-9, 1e-9),
    lambda: edge_margins(TIME, np.full(TIME.size, VDD), EDGES, VDD / 2, 0),
    lambda: steady_extremes(TIME, np.full(TIME.size, VDD), [2e-9], VDD / 2),
    lambda: clock_frequency(TIME, np.full(TIME.size, VDD), VDD / 2, 5e-9, 11e-9),
    lambda: clock_frequency(TIME, np.full(TIME.size - 1, VDD), VDD / 2, 1e-9, 5e-9),
], ids=["short line", "nan", "no edge", "edges out of order", "edge outside", "negative window",
        "zero span", "one edge", "window outside", "short clock"])
def test_bad_input_fails(call):
    with pytest.raises(MeasureError):
        call()

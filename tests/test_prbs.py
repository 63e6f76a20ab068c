# ------------------------------------------------------------------------------
# test_prbs.py  PRBS sequences and ctl sources
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from model.prbs import prbs7, prbs7_period, prbs31
from model.stimulus import (CORNER, ONSET, QUADRATURE, clock_expression, clock_level, clock_sources, data_level,
                            data_source, lane_sources, pwl_points, pwl_source, ramp_expression)


def bits(text: str) -> np.ndarray:
    return np.array([int(character) for character in text if character in "01"])


def windows(sequence: np.ndarray, width: int) -> np.ndarray:
    """Every width-bit window as an integer."""
    count = sequence.size - width + 1
    values = np.zeros(count, dtype=np.int64)
    for k in range(width):
        values = (values << 1) | sequence[k:k + count].astype(np.int64)
    return values


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

# Worked by hand from b[n] = b[n - 6] XOR b[n - 7], the seed being the first
# seven bits.

def test_prbs7_from_all_ones():
    assert np.array_equal(prbs7(28, 0x7F), bits("1111111 0000001 0000011 0000101"))


def test_prbs7_from_one():
    assert np.array_equal(prbs7(21, 0x01), bits("0000001 0000011 0000101"))


def test_prbs7_period():
    period = prbs7_period()
    assert period.size == 127 and period.sum() == 64
    assert np.array_equal(prbs7(381)[127:254], period)
    assert np.array_equal(prbs7(381)[254:], period)
    assert np.unique(windows(np.concatenate([period, period[:6]]), 7)).size == 127


def test_prbs7_recurrence():
    sequence = prbs7(1000, 0x35).astype(int)
    assert np.array_equal(sequence[7:], sequence[1:-6] ^ sequence[:-7])


def test_short_count_is_the_seed():
    assert np.array_equal(prbs7(3, 0x7F), [1, 1, 1])
    assert prbs7(0).size == 0


# ------------------------------------------------------------------------------
# PRBS31
# ------------------------------------------------------------------------------

def test_prbs31_from_one():
    # ones where exactly one of b[n - 28] and b[n - 31] is one, by hand
    expected = np.zeros(96, dtype=int)
    expected[[30, 58, 61, 86, 92]] = 1
    assert np.array_equal(prbs31(96, 1), expected)


def test_prbs31_recurrence_and_no_short_period():
    sequence = prbs31(100_000, 0x5A5A5A5A).astype(int)
    assert np.array_equal(sequence[31:], sequence[3:-28] ^ sequence[:-31])
    assert np.unique(windows(sequence, 31)).size == sequence.size - 30
    assert 0.49 < sequence.mean() < 0.51


# ------------------------------------------------------------------------------
# bad seeds and counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("generator, seed", [(prbs7, 0), (prbs31, 0), (prbs7, 1 << 7), (prbs31, 1 << 31),
                                             (prbs7, -1), (prbs7, 1.5)])
def test_bad_seed_raises(generator, seed):
    with pytest.raises(ValueError):
        generator(10, seed)


def test_negative_count_raises():
    with pytest.raises(ValueError):
        prbs7(-1)


# ------------------------------------------------------------------------------
# PWL corners
# ------------------------------------------------------------------------------

def test_pwl_corners():
    times, values = pwl_points([0, 1, 1, 0, 1], start=200e-12)
    # ramps of 31.25 ps centred on the bit boundaries at 300, 500 and 600 ps
    expected = [(0.0, 0), (284.375, 0), (315.625, 1), (484.375, 1), (515.625, 0),
                (584.375, 0), (615.625, 1), (700.0, 1)]
    assert np.allclose(times * 1e12, [time for time, _ in expected], atol=1e-9)
    assert np.array_equal(values, [value for _, value in expected])


def test_pwl_levels_and_edge():
    sent = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    start, ui = 150e-12, 100e-12
    times, values = pwl_points(sent, start, low=-0.5, high=0.5)
    centres = start + (np.arange(sent.size) + 0.5) * ui
    assert np.allclose(np.interp(centres, times, values), sent - 0.5)
    assert np.allclose(np.interp(start + 3 * ui, times, values), 0.0)

    # 10-90 % of the rising edge at bit 3
    fine = np.linspace(start + 2.5 * ui, start + 3.5 * ui, 100001)
    wave = np.interp(fine, times, values)
    rise = fine[np.argmax(wave >= 0.4)] - fine[np.argmax(wave >= -0.4)]
    assert rise == pytest.approx(25e-12, abs=0.01e-12)


def test_pwl_idle_level_before_the_first_bit():
    # a clock that rests at its mean carries no DC step into the channel
    times, values = pwl_points([1, 0, 1], start=200e-12, idle=0.5)
    assert values[0] == 0.5
    assert np.interp(150e-12, times, values) == pytest.approx(0.5)
    assert np.interp(200e-12, times, values) == pytest.approx(0.75)   # half-way up the first ramp
    assert np.interp(250e-12, times, values) == pytest.approx(1.0)
    assert np.interp(350e-12, times, values) == pytest.approx(0.0)
    # a first bit of 0 starts downwards
    times, values = pwl_points([0, 1], start=200e-12, idle=0.5)
    assert np.interp(200e-12, times, values) == pytest.approx(0.25)
    assert np.interp(250e-12, times, values) == pytest.approx(0.0)
    # without idle the level starts low, as before
    times, values = pwl_points([0, 1], start=200e-12)
    assert values[0] == 0.0 and np.interp(200e-12, times, values) == 0.0


def test_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        pwl_points([0, 1], 100e-12, idle=1.5)
    with pytest.raises(ValueError):
        pwl_points([0, 1], 100e-12, idle=-0.1)
    with pytest.raises(ValueError):
        pwl_points([0, 2, 1], 100e-12)
    with pytest.raises(ValueError):
        pwl_points([], 100e-12)
    with pytest.raises(ValueError):
        pwl_points([0, 1], 100e-12, ui=100e-12, edge=90e-12)
    with pytest.raises(ValueError):
        pwl_points([0, 1], 10e-12)


# ------------------------------------------------------------------------------
# source cards and the lane's three sources
# ------------------------------------------------------------------------------

def parse_cards(text: str) -> dict[str, tuple[str, np.ndarray, np.ndarray]]:
    cards = {}
    for match in re.finditer(r"^V(\w+) (\w+) 0 PWL\(\n((?:\+ .*\n)+)", text, re.MULTILINE):
        numbers = match.group(3).replace("+", " ").replace(")", " ").replace("p", "e-12").split()
        pairs = np.array(numbers, dtype=float).reshape(-1, 2)
        cards[match.group(1)] = (match.group(2), pairs[:, 0], pairs[:, 1])
    return cards


def rising_crossings(times, values, level=0.5) -> np.ndarray:
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return times[index] + (level - values[index]) * (times[index + 1] - times[index]) / (values[index + 1] - values[index])


def test_source_card_round_trip():
    times, values = pwl_points([1, 0, 1], 100e-12)
    card = pwl_source("x", "a", "0", times, values)
    assert card.startswith("Vx a 0 PWL(\n") and card.endswith("+ )\n")
    _, parsed_times, parsed_values = parse_cards(card)["x"]
    assert np.allclose(parsed_times, times, atol=1e-16) and np.array_equal(parsed_values, values)


def b_cards(text: str) -> dict[str, tuple[str, str]]:
    joined = text.replace("\n+ ", " ")
    return {match[1]: (match[2], match[3]) for match in re.finditer(r"^B(\w+) (\w+) 0 V = (.*)$", joined, re.MULTILINE)}


def evaluate(expression: str, time: np.ndarray) -> np.ndarray:
    return eval(expression, {"__builtins__": {}}, {"time": time, "tanh": np.tanh, "sin": np.sin, "sqrt": np.sqrt})


def test_lane_sources():
    start, clock_start = 1300e-12, 100e-12
    text = lane_sources(40, start, clock_start)
    assert parse_cards(text) == {}
    clocks = b_cards(text)
    assert {name: node for name, (node, _) in clocks.items()} == {"data": "ctl_data", "clki": "ctl_clki",
                                                                   "clkq": "ctl_clkq"}
    # tanh edges leave 1.5e-4 of a step half a UI away, twice for a lone bit
    centres = start + (np.arange(40) + 0.5) * 100e-12
    assert np.allclose(evaluate(clocks["data"][1], centres), prbs7(40), atol=5e-4)
    time = np.arange(0, 5e-9, 0.1e-12)
    level_i = evaluate(clocks["clki"][1], time)
    level_q = evaluate(clocks["clkq"][1], time)
    assert np.allclose(level_i, clock_level(time, clock_start), atol=1e-9)
    assert np.allclose(level_q, clock_level(time, clock_start, QUADRATURE), atol=1e-9)

    # once running, I rises every 200 ps on the clock's own grid and Q 50 ps later
    running = time > clock_start + 2 * ONSET
    rise_i = rising_crossings(time[running], level_i[running])
    rise_q = rising_crossings(time[running], level_q[running])
    assert np.allclose((rise_i - clock_start) / 200e-12, np.round((rise_i - clock_start) / 200e-12), atol=1e-4)
    following = rise_q[np.searchsorted(rise_q, rise_i[:-1])]
    assert np.allclose(following - rise_i[:-1], QUADRATURE, atol=1e-15)


def test_clock_rests_then_swings_fully():
    start = 1e-9
    time = np.arange(0, 4e-9, 0.05e-12)
    level = clock_level(time, start)
    assert np.all(np.abs(level[time < start - ONSET] - 0.5) < 1e-6)
    assert np.all(np.abs(level[time < start] - 0.5) < 1e-3)
    late = time > start + 3 * ONSET
    assert level[late].max() == pytest.approx(1.0, abs=1e-6) and level[late].min() == pytest.approx(0.0, abs=1e-6)
    # no corner: between 0.05 ps samples the slope changes by under 2 % of its peak, where a corner changes it by half or more
    slope = np.diff(level) / np.diff(time)
    assert np.max(np.abs(np.diff(slope))) < 0.02 * np.max(np.abs(slope))


def test_clock_edges_follow_the_sharpness():
    # tanh(k sin x) / tanh(k) = 0.8 gives 10-90 % edges of 23.6 ps at k = 3 and 17.7 ps at k = 4
    time = np.arange(3e-9, 3.5e-9, 0.01e-12)
    for sharpness, expected in ((3, 23.6e-12), (4, 17.7e-12)):
        level = clock_level(time, 1e-9, sharpness=sharpness)
        low = rising_crossings(time, level, 0.1)[0]
        high = rising_crossings(time, level, 0.9)
        assert high[high > low][0] - low == pytest.approx(expected, abs=0.1e-12)


def test_clock_rejects_bad_sharpness():
    with pytest.raises(ValueError):
        clock_level(np.zeros(3), 0.0, sharpness=0)
    with pytest.raises(ValueError):
        clock_expression(0.0, sharpness=-3)
    assert clock_sources(0.0).count("\n") == 2


def test_lane_sources_rest_at_idle():
    start = 300e-12
    expression = b_cards(lane_sources(40, start, idle=0.5))["data"][1]
    time = np.arange(0, start - 100e-12, 1e-12)
    assert np.allclose(evaluate(expression, time), 0.5, atol=1e-6)
    centres = start + (np.arange(40) + 0.5) * 100e-12
    assert np.allclose(evaluate(expression, centres), prbs7(40), atol=5e-4)
    # without idle, the data starts from its low level
    expression = b_cards(lane_sources(40, start))["data"][1]
    assert evaluate(expression, np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-9)


def test_data_edges_match_the_linear_edge_at_10_and_90_percent():
    # a first bit of 1 from rest at 0 crosses 50 % at start and spans 10-90 % in EDGE
    time = np.arange(0, 1e-9, 0.01e-12)
    for edge in (25e-12, 50e-12):
        level = data_level(time, [1, 1, 0], 300e-12, edge=edge)
        assert rising_crossings(time, level, 0.5)[0] == pytest.approx(300e-12, abs=0.02e-12)
        assert rising_crossings(time, level, 0.9)[0] - rising_crossings(time, level, 0.1)[0] == pytest.approx(
            edge, abs=0.02e-12)
        # the fall at the third bit is the mirror image
        falling = time[1:][(level[:-1] >= 0.5) & (level[1:] < 0.5)]
        assert falling[0] == pytest.approx(500e-12, abs=0.02e-12)


def test_data_source_matches_data_level_over_several_lines():
    bits = prbs7(30)
    card = data_source("data", "ctl_data", bits, 200e-12, idle=0.5)
    assert card.count("\n+ ") >= 2
    time = np.arange(0, 3.5e-9, 0.5e-12)
    assert np.allclose(evaluate(b_cards(card)["data"][1], time), data_level(time, bits, 200e-12, idle=0.5), atol=1e-9)


def test_ramp_expression_levels():
    step, start, stop = 1e-9, 2e-9, 3.6e-9
    expression = ramp_expression(0.5, 0.2, 0.8, step, start, stop)
    time = np.array([0.0, 0.9e-9, 1.5e-9, 2.8e-9, 3.2e-9, 5e-9, 60e-9])
    level = evaluate(expression, time)

    # the rounded corners leave w^2 / (4 |x|) of time at x from a corner
    rounding = 0.375e9 * CORNER ** 2 / 4 * (1 / np.abs(time - start) - 1 / np.abs(time - stop))
    assert level[0] == pytest.approx(0.5 + rounding[0], abs=1e-7)
    assert level[2] == pytest.approx(0.2 + rounding[2], abs=1e-7)
    # linear in the middle of the ramp, 0.375 per ns, both sides of its centre
    assert level[3] == pytest.approx(0.2 + 0.375 * 0.8 + rounding[3], abs=1e-7)
    assert level[4] == pytest.approx(0.2 + 0.375 * 1.2 + rounding[4], abs=1e-7)
    assert level[5:] == pytest.approx(0.8 + rounding[5:], abs=1e-7)
    assert abs(level[1] - 0.5) < 2e-3

    # the corner is rounded by CORNER / 2 in time at its apex
    apex = evaluate(expression, np.array([start]))[0]
    assert apex == pytest.approx(0.2 + 0.375e9 * (CORNER / 2 - CORNER ** 2 / 4 / (stop - start)), abs=1e-7)


def test_data_and_ramp_reject_bad_input():
    with pytest.raises(ValueError):
        data_level(np.zeros(2), [0, 2], 0.0)
    with pytest.raises(ValueError):
        data_source("d", "n", [], 0.0)
    with pytest.raises(ValueError):
        data_source("d", "n", [0, 1], 0.0, idle=1.5)
    with pytest.raises(ValueError):
        ramp_expression(0.5, 0.2, 0.8, 2e-9, 1e-9, 3e-9)

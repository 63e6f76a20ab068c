# ------------------------------------------------------------------------------
# test_measure.py  lane figures on signals with known answers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model.measure import (MeasureError, arrival_time, bit_instants, correlate_pattern, count_errors,
                           decision_margins_mv, energy_per_bit_pj, eye_height_mv, first_compared_word,
                           flop_settling, mean_currents_ma, opening_error_pct, points_per_ns, regular_start,
                           sample_word_bus, window_mean, word_edges)
from model.prbs import prbs7_period

VDD = 1.2


def prbs7():
    """One period of x^7 + x^6 + 1 from the all-ones state."""
    state = [1] * 7
    bits = []
    for _ in range(127):
        bits.append(state[6])
        state = [state[6] ^ state[5]] + state[:6]
    return np.array(bits)


PATTERN = prbs7()


def test_prbs7_helper_is_maximal():
    windows = {tuple(np.roll(PATTERN, -k)[:7]) for k in range(127)}
    assert len(windows) == 127 and PATTERN.sum() == 64


# ------------------------------------------------------------------------------
# word bus
# ------------------------------------------------------------------------------

def bus_waves(words, period=3.2e-9, launch=50e-12, edge=25e-12, step=5e-12):
    """clk312 with one rising edge more than words, word k launched 50 ps after edge k."""
    count = len(words)
    time = np.arange(0, (count + 1) * period, step)
    first_rise = 0.5 * period
    phase = (time - first_rise) % period
    clock = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    clock = np.where(time < first_rise, 0.0, clock) * VDD

    q = np.zeros((32, time.size))
    for k, word in enumerate(words):
        start = first_rise + k * period + launch
        ramp = np.clip((time - start) / edge, 0, 1)
        previous = words[k - 1] if k else np.zeros(32)
        q += np.outer(word - previous, ramp)
    return time, q * VDD, clock


def test_words_are_read_at_rising_edges_q0_first():
    generator = np.random.default_rng(7)
    words = generator.integers(0, 2, size=(5, 32))
    time, q, clock = bus_waves(words)

    # rising edge k sees word k - 1, the first edge sees the reset word
    expected = np.concatenate([np.zeros(32, dtype=int), words.ravel()])
    bits = sample_word_bus(time, q, clock, VDD)
    assert bits.shape == (192,)
    assert np.array_equal(bits, expected)


def test_bit_order_within_a_word():
    word = np.zeros(32, dtype=int)
    word[[0, 1, 5]] = 1
    time, q, clock = bus_waves(np.array([word, word]))
    bits = sample_word_bus(time, q, clock, VDD)
    assert list(np.flatnonzero(bits[32:64])) == [0, 1, 5]


def test_word_bus_threshold_is_half_vdd():
    words = np.ones((2, 32), dtype=int)
    time, q, clock = bus_waves(words)

    # a clock that swings only to vdd/2 - 50 mV never crosses
    with pytest.raises(MeasureError):
        sample_word_bus(time, q, clock * (0.5 - 0.05 / VDD), VDD)
    assert sample_word_bus(time, q, clock * (0.5 + 0.05 / VDD), VDD).size == 96


def test_word_bus_rejects_undecided_and_bad_shapes():
    # q switching with the clock edge
    words = np.ones((2, 32), dtype=int)
    time, q, clock = bus_waves(words, launch=0.0, edge=60e-12)
    with pytest.raises(MeasureError):
        sample_word_bus(time, q, clock, VDD)

    time, q, clock = bus_waves(words)
    with pytest.raises(MeasureError):
        sample_word_bus(time, q[:, :-1], clock, VDD)
    with pytest.raises(MeasureError):
        sample_word_bus(time, np.where(q > 0, np.nan, q), clock, VDD)
    with pytest.raises(MeasureError):
        sample_word_bus(time, q, np.zeros_like(time), VDD)


# ------------------------------------------------------------------------------
# alignment and error count
# ------------------------------------------------------------------------------

def shifted(offset, count):
    """received[i] = PATTERN[(i + offset) % 127]."""
    return PATTERN[(np.arange(count) + offset) % 127]


def test_correlation_finds_the_offset():
    for offset in (0, 37, 126):
        result = correlate_pattern(shifted(offset, 254), PATTERN)
        assert result.offset == offset
        assert result.peak == pytest.approx(1.0)
        assert result.runner_up == pytest.approx(-1 / 127)


def test_correlation_reports_an_inverted_stream():
    result = correlate_pattern(1 - shifted(37, 254), PATTERN)
    assert result.offset == 37
    assert result.peak == pytest.approx(-1.0)


def test_correlation_peak_falls_with_errors():
    received = shifted(90, 127).copy()
    received[[3, 50, 100]] ^= 1
    result = correlate_pattern(received, PATTERN)
    assert result.offset == 90
    assert result.peak == pytest.approx(1 - 2 * 3 / 127)


def test_correlation_picks_the_stronger_of_two_alignments_in_either_order():
    for major, minor in ((20, 70), (70, 20)):
        received = np.concatenate([shifted(major, 127 * 3), shifted(minor, 127 * 2)])
        result = correlate_pattern(received, PATTERN)
        assert result.offset == major
        assert result.peak == pytest.approx((3 - 2 / 127) / 5)
        assert result.runner_up == pytest.approx((2 - 3 / 127) / 5)


def test_correlation_with_the_model_sequence_as_bytes():
    period = prbs7_period()
    received = period[(np.arange(300) + 55) % 127]
    assert received.dtype == np.uint8
    result = correlate_pattern(received, period)
    assert (result.offset, result.peak) == (55, pytest.approx(1.0))
    assert count_errors(received, period, result.offset, skip=46) == (0, 254)


def test_correlation_rejects_bad_input():
    with pytest.raises(MeasureError):
        correlate_pattern(shifted(0, 126), PATTERN)
    with pytest.raises(MeasureError):
        correlate_pattern(2 * shifted(0, 127), PATTERN)
    with pytest.raises(MeasureError):
        correlate_pattern([], PATTERN)


def test_errors_skip_the_warm_up():
    received = shifted(37, 40 + 127).copy()
    received[[5, 39]] ^= 1
    received[[40, 41, 166]] ^= 1
    offset = correlate_pattern(received, PATTERN).offset
    assert offset == 37
    assert count_errors(received, PATTERN, offset, skip=40) == (3, 127)
    assert count_errors(received, PATTERN, offset) == (5, 167)
    assert count_errors(received, PATTERN, offset, skip=42) == (1, 125)


def test_errors_at_a_wrong_offset_are_many():
    received = shifted(37, 127)
    assert count_errors(received, PATTERN, 37) == (0, 127)
    errors, compared = count_errors(received, PATTERN, 38)
    assert compared == 127 and errors == 64


def test_errors_reject_bad_skip_and_bits():
    with pytest.raises(MeasureError):
        count_errors(shifted(0, 127), PATTERN, 0, skip=127)
    with pytest.raises(MeasureError):
        count_errors(shifted(0, 127), PATTERN, 0, skip=-1)
    with pytest.raises(MeasureError):
        count_errors(np.full(127, 0.5), PATTERN, 0)


# ------------------------------------------------------------------------------
# compared span
# ------------------------------------------------------------------------------

def test_word_edges_are_the_rising_crossings():
    time, q, clock = bus_waves(np.ones((3, 32), dtype=int))
    edges = word_edges(time, clock, VDD)
    assert np.allclose(edges, 1.6e-9 + 3.2e-9 * np.arange(4) + 12.5e-12, atol=1e-15)
    with pytest.raises(MeasureError):
        word_edges(time, np.zeros_like(time), VDD)
    with pytest.raises(MeasureError):
        word_edges(time, clock, 0.0)


def test_arrival_at_half_the_final_amplitude():
    time = np.arange(0, 10e-9, 0.5e-12)
    for start, amplitude in ((2e-9, 0.2), (5.05e-9, 0.35)):
        clock = np.where(time > start, amplitude * np.sin(2 * np.pi * 5e9 * (time - start)), 0.0)
        # the sine reaches half its peak 1/12 of a period after it starts, on either sign
        assert arrival_time(time, clock) == pytest.approx(start + 1 / 12 / 5e9, abs=0.05e-12)
        assert arrival_time(time, -clock) == pytest.approx(start + 1 / 12 / 5e9, abs=0.05e-12)
        assert arrival_time(time, clock, 0.25) < arrival_time(time, clock)


def test_arrival_rejects_a_signal_that_never_arrives_or_is_garbled():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        arrival_time(time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        arrival_time(time, 0.2 * np.sin(2 * np.pi * 5e9 * time + 1.0))
    with pytest.raises(MeasureError):
        arrival_time(time, np.where(time > 5e-9, np.nan, 0.0))
    with pytest.raises(MeasureError):
        arrival_time(time, time[:-1])
    with pytest.raises(MeasureError):
        arrival_time(time, np.sin(time * 1e10), fraction=1.0)


def test_regular_start_after_a_free_running_divider():
    fast = 58e-12 * np.arange(20)
    steady = fast[-1] + 100e-12 * np.arange(1, 40)
    instants = np.concatenate([fast, steady])
    assert regular_start(instants, 100e-12) == 19
    # regular from the start, and a single missing decision late on
    assert regular_start(steady, 100e-12) == 0
    gap = np.delete(steady, 30)
    assert regular_start(gap, 100e-12) == 30
    assert regular_start(np.concatenate([steady, steady[-1] + 124e-12 + 100e-12 * np.arange(5)]), 100e-12) == 0


def test_regular_start_rejects_bad_input():
    with pytest.raises(MeasureError):
        regular_start([1e-9], 100e-12)
    with pytest.raises(MeasureError):
        regular_start(100e-12 * np.arange(10), 0.0)
    with pytest.raises(MeasureError):
        regular_start(np.append(100e-12 * np.arange(10), 1.1e-9), 100e-12)
    with pytest.raises(MeasureError):
        regular_start([0.0, np.nan, 2e-10], 100e-12)


def lane_case(word_phase=5, latency=2.3e-9, received_offset=11, decisions=400):
    """Decisions every 100 ps from 1 ns, words of 32 read latency after their youngest decision."""
    instants = 1e-9 + 100e-12 * np.arange(decisions)
    words = (decisions - word_phase) // 32
    edges = instants[word_phase + 31 + 32 * np.arange(words)] + latency
    # received bit i is decision word_phase + i, so the offsets must agree
    decision_offset = (received_offset - word_phase) % 127
    return instants, edges, received_offset, decision_offset


def test_bit_instants_place_every_bit_on_its_decision():
    for phase, latency in ((5, 2.3e-9), (20, 0.4e-9), (0, 9e-9)):
        instants, edges, received_offset, decision_offset = lane_case(phase, latency)
        placed = bit_instants(edges, received_offset, instants, decision_offset)
        assert np.allclose(placed, instants[phase:phase + placed.size], atol=0)


def test_bit_instants_leave_bits_without_a_decision_unplaced():
    instants, edges, received_offset, decision_offset = lane_case(5, 2.3e-9)
    # decisions start 60 bits late, so only bits from the 60th are placed
    placed = bit_instants(edges, received_offset, instants[55:], (decision_offset + 55) % 127)
    assert np.all(np.isnan(placed[:50])) and np.allclose(placed[50:], instants[55:55 + placed.size - 50])


def test_bit_instants_reject_bad_input():
    instants, edges, received_offset, decision_offset = lane_case()
    with pytest.raises(MeasureError):
        bit_instants(edges[::-1], received_offset, instants, decision_offset)
    with pytest.raises(MeasureError):
        bit_instants(edges, received_offset, instants[::-1], decision_offset)
    with pytest.raises(MeasureError):
        bit_instants(edges, received_offset, np.append(instants, np.nan), decision_offset)
    with pytest.raises(MeasureError):
        bit_instants(edges, received_offset, instants, decision_offset, period=1)


def test_first_compared_word():
    instants = 100e-12 * np.arange(128.0)
    instants[:40] = np.nan
    # word 1 has unplaced bits, word 2 starts at 6.4 ns
    assert first_compared_word(instants, 0.0) == 2
    assert first_compared_word(instants, 6.4e-9 - 1e-15) == 2
    assert first_compared_word(instants, 6.4e-9) == 3
    # the oldest bit decides, whichever place it holds in the word
    reversed_words = instants.reshape(-1, 32)[:, ::-1].ravel()
    assert first_compared_word(reversed_words, 6.4e-9 - 1e-15) == 2
    with pytest.raises(MeasureError):
        first_compared_word(instants, 20e-9)
    with pytest.raises(MeasureError):
        first_compared_word(instants[:100], 0.0)


def test_points_per_ns():
    time = np.concatenate([np.arange(0, 10e-9, 10e-12), np.arange(10e-9, 20e-9, 2e-12)])
    assert points_per_ns(time, 12e-9, 18e-9) == pytest.approx(500, rel=2e-3)
    assert points_per_ns(time, 1e-9, 9e-9) == pytest.approx(100, rel=2e-2)
    with pytest.raises(MeasureError):
        points_per_ns(time, 15e-9, 25e-9)
    with pytest.raises(MeasureError):
        points_per_ns(time, 15e-9, 15e-9)


# ------------------------------------------------------------------------------
# vertical opening
# ------------------------------------------------------------------------------

def test_eye_height_in_either_order():
    voltages = np.array([0.12, -0.2, 0.05, -0.04, 0.3, -0.1])
    sent = np.array([1, 0, 1, 0, 1, 0])
    assert eye_height_mv(voltages, sent) == pytest.approx(90.0)
    assert eye_height_mv(voltages[::-1], sent[::-1]) == pytest.approx(90.0)


def test_closed_eye_is_negative():
    voltages = np.array([0.02, 0.03, -0.1, 0.3])
    sent = np.array([1, 0, 0, 1])
    assert eye_height_mv(voltages, sent) == pytest.approx(-10.0)


def test_eye_height_needs_both_classes_and_matching_lengths():
    with pytest.raises(MeasureError):
        eye_height_mv([0.1, 0.2], [1, 1])
    with pytest.raises(MeasureError):
        eye_height_mv([-0.1, -0.2], [0, 0])
    with pytest.raises(MeasureError):
        eye_height_mv([0.1, -0.2, 0.3], [1, 0])
    with pytest.raises(MeasureError):
        eye_height_mv([0.1, np.nan], [1, 0])
    with pytest.raises(MeasureError):
        eye_height_mv([0.1, -0.1], [1, 2])


def test_decision_margins_follow_the_bit():
    assert np.allclose(decision_margins_mv([0.1, -0.05, 0.02], [1, 0, 0]), [100.0, 50.0, -20.0])
    with pytest.raises(MeasureError):
        decision_margins_mv([0.1], [1, 0])


def latch_input(bits, swing=0.4):
    """Latch-input voltage from the reviewed cursors h-1 0.09, h0 0.44, h1 0.17, h2 0.07."""
    symbols = 2.0 * bits - 1
    cursors = {-1: 0.09, 0: 0.44, 1: 0.17, 2: 0.07}
    return swing * sum(weight * np.roll(symbols, lag) for lag, weight in cursors.items())


def test_model_error_from_a_pulse_response():
    sent = np.tile(PATTERN, 2)
    transistor = decision_margins_mv(latch_input(sent), sent)
    assert opening_error_pct(transistor, transistor) == pytest.approx(0.0, abs=1e-12)
    assert opening_error_pct(1.25 * transistor, transistor) == pytest.approx(25.0)
    assert opening_error_pct(0.75 * transistor, transistor) == pytest.approx(25.0)
    assert opening_error_pct(2.0 * transistor, transistor) == pytest.approx(100.0)

    # the transistor opening is the reference, so swapped arguments read differently
    assert opening_error_pct(transistor, 1.25 * transistor) == pytest.approx(20.0)


def test_model_error_of_an_offset():
    transistor = np.array([30.0, -40.0, 50.0, 20.0])
    model = transistor + 10.0
    reference = np.sqrt(np.mean(transistor ** 2))
    assert opening_error_pct(model, transistor) == pytest.approx(1000.0 / reference)


def test_model_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        opening_error_pct([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        opening_error_pct([1.0, 2.0], [0.0, 0.0])
    with pytest.raises(MeasureError):
        opening_error_pct([1.0, np.nan], [1.0, 2.0])


# ------------------------------------------------------------------------------
# supply current and energy
# ------------------------------------------------------------------------------

# crowded samples at the start, so a plain sample mean is wrong
TIME = np.concatenate([np.linspace(0, 1e-9, 201), np.linspace(1.5e-9, 10e-9, 18)])


def test_window_mean_is_time_weighted():
    ramp = 2.0 + 3e8 * TIME
    assert window_mean(TIME, ramp, 0.7e-9, 9.3e-9) == pytest.approx(2.0 + 3e8 * 5e-9)

    # the axis must make a plain sample mean miss
    assert np.mean(ramp[(TIME >= 0.7e-9) & (TIME <= 9.3e-9)]) != pytest.approx(3.5, rel=1e-2)

    step = np.where(TIME < 4e-9, 1.0, 3.0)
    assert window_mean(TIME, step, 4.5e-9, 9e-9) == pytest.approx(3.0)


def test_window_must_lie_in_the_record():
    ramp = 1.0 + TIME
    for start, stop in ((-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)):
        with pytest.raises(MeasureError):
            window_mean(TIME, ramp, start, stop)
    with pytest.raises(MeasureError):
        window_mean(TIME[::-1], ramp, 1e-9, 5e-9)


def test_branch_currents_in_ma():
    currents = {"vic": np.full(TIME.size, 1.2e-3), "taps": 20e-3 * TIME / 10e-9}
    means = mean_currents_ma(TIME, currents, 2e-9, 6e-9)
    assert means["vic"] == pytest.approx(1.2)
    assert means["taps"] == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        mean_currents_ma(TIME, {}, 2e-9, 6e-9)


def test_energy_per_bit():
    supplies = {
        "vcc": (2.5, np.full(TIME.size, 110e-3)),
        "vdd": (1.2, np.full(TIME.size, 15e-3)),
    }
    assert energy_per_bit_pj(TIME, supplies, 10e9, 1e-9, 9e-9) == pytest.approx(29.3)
    assert energy_per_bit_pj(TIME, supplies, 5e9, 1e-9, 9e-9) == pytest.approx(58.6)


def test_energy_with_a_moving_supply():
    # 100 mA drawn while the supply droops from 2.5 V to 2.3 V over the window
    voltage = np.interp(TIME, [0, 10e-9], [2.5, 2.3])
    supplies = {"vcc": (voltage, np.full(TIME.size, 0.1))}
    assert energy_per_bit_pj(TIME, supplies, 10e9, 0.0, 10e-9) == pytest.approx(24.0)


def test_energy_rejects_ngspice_sign_and_bad_input():
    drawn = np.full(TIME.size, 0.1)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(TIME, {"vcc": (2.5, -drawn)}, 10e9, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(TIME, {}, 10e9, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(TIME, {"vcc": (2.5, drawn)}, 0, 1e-9, 9e-9)
    with pytest.raises((MeasureError, ValueError)):
        energy_per_bit_pj(TIME, {"vcc": (2.5, drawn[:-1])}, 10e9, 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# retiming flops
# ------------------------------------------------------------------------------

FLOP_STEP = 1e-12
FLOP_TIME = np.arange(0, 4.5e-9, FLOP_STEP)


def flop_clock(period=1e-9, first=0.5e-9, edge=20e-12):
    """Square clock from 0 to 1 V, rising edges at first + k * period."""
    phase = np.where(FLOP_TIME < first, -1.0, (FLOP_TIME - first) % period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(phase < 0, 0.0, rising - falling)


def ramp(start, rise=100e-12, low=0.0, high=1.0):
    """Step from low to high, linear over rise from start."""
    return low + (high - low) * np.clip((FLOP_TIME - start) / rise, 0, 1)


# The clock crosses 0.5 V 10 ps after each phase start, so edges sit at 0.51, 1.51, 2.51 and 3.51 ns.
EDGE_1 = 1.51e-9


def test_settling_is_the_last_level_crossing_after_the_edge():
    # rises from 1.8 ns over 100 ps, so it crosses 0.9 V at 1.89 ns, 0.38 ns after the edge at 1.51 ns
    late = ramp(1.8e-9)
    early = ramp(2.7e-9, low=1.0, high=0.0)
    result = flop_settling(FLOP_TIME, flop_clock(), 0.5, {"late": late, "early": early}, 0.1, 0.9)
    assert result.output == "late"
    assert result.delay == pytest.approx(0.38e-9, abs=2e-12)
    assert result.edge == pytest.approx(EDGE_1, abs=2e-12)


def test_worst_output_is_found_in_either_order():
    slow = ramp(1.8e-9)
    fast = ramp(2.6e-9, low=1.0, high=0.0)
    for outputs in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = flop_settling(FLOP_TIME, flop_clock(), 0.5, outputs, 0.1, 0.9)
        assert result.output == "slow"
        assert result.delay == pytest.approx(0.38e-9, abs=2e-12)


def test_worst_edge_is_found_in_either_order():
    # the same two moves with the slow one after the later edge at 2.51 ns
    slow = ramp(2.8e-9)
    fast = ramp(1.6e-9, low=1.0, high=0.0)
    for outputs in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = flop_settling(FLOP_TIME, flop_clock(), 0.5, outputs, 0.1, 0.9)
        assert result.output == "slow"
        assert result.delay == pytest.approx(0.38e-9, abs=2e-12)
        assert result.edge == pytest.approx(EDGE_1 + 1e-9, abs=2e-12)


def test_settling_counts_from_the_rising_edge_not_the_falling_one():
    # moves 100 ps after the falling edge at 2.01 ns, which is 0.6 ns after the rising edge at 1.51 ns
    after_fall = ramp(2.1e-9, rise=20e-12)
    result = flop_settling(FLOP_TIME, flop_clock(), 0.5, {"q": after_fall}, 0.1, 0.9)
    assert result.delay == pytest.approx(0.608e-9, abs=2e-12)


def test_a_late_return_to_the_middle_counts():
    # settles at 1.6 ns, sags to 0.6 V at 2.1 ns and comes back through 0.9 V at 2.275 ns
    sagging = ramp(1.55e-9, rise=50e-12) - ramp(2.0e-9, rise=100e-12, high=0.4) + ramp(2.2e-9, rise=100e-12,
                                                                                         high=0.4)
    result = flop_settling(FLOP_TIME, flop_clock(), 0.5, {"q": sagging}, 0.1, 0.9)
    assert result.delay == pytest.approx(2.275e-9 - EDGE_1, abs=2e-12)


def test_settling_rejects_broken_input():
    clock = flop_clock()
    good = ramp(1.8e-9)
    with pytest.raises(MeasureError):
        flop_settling(FLOP_TIME, clock, 0.5, {}, 0.1, 0.9)
    with pytest.raises(MeasureError):
        flop_settling(FLOP_TIME, clock, 0.5, {"q": good}, 0.9, 0.1)
    with pytest.raises(MeasureError):
        flop_settling(FLOP_TIME, np.zeros_like(FLOP_TIME), 0.5, {"q": good}, 0.1, 0.9)
    with pytest.raises(MeasureError):
        flop_settling(FLOP_TIME, clock, 0.5, {"q": np.where(FLOP_TIME > 3e-9, np.nan, good)}, 0.1, 0.9)
    with pytest.raises(MeasureError):
        flop_settling(FLOP_TIME, clock, 0.5, {"q": np.zeros_like(FLOP_TIME)}, 0.1, 0.9)


def test_word_bus_judges_levels_only_after_the_given_instant():
    # q0 held at 0.6 vdd until just after the second edge, then a clean 1
    words = np.ones((3, 32), dtype=int)
    time, q, clock = bus_waves(words)
    edges = word_edges(time, clock, VDD)
    q[0] = np.where(time < edges[1] + 100e-12, 0.6 * VDD, q[0])

    with pytest.raises(MeasureError):
        sample_word_bus(time, q, clock, VDD)
    with pytest.raises(MeasureError):
        sample_word_bus(time, q, clock, VDD, judged_after=edges[0])
    bits = sample_word_bus(time, q, clock, VDD, judged_after=edges[1])
    assert bits.size == 128 and bits[32] == 1 and bits[64] == 1

    # a hand-off fault after the instant still raises
    late = q.copy()
    late[5] = np.where((time > edges[2] - 50e-12) & (time < edges[2] + 50e-12), 0.5 * VDD, late[5])
    with pytest.raises(MeasureError):
        sample_word_bus(time, late, clock, VDD, judged_after=edges[1])


# ------------------------------------------------------------------------------
# test_model_agreement.py  sampling margin, model against a synthetic lane
# ------------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from model.agreement import margin_error_pct, sampling_margin_mv
from model.figures import BlockFigures
from model.link import Link
from model.measure import MeasureError
from model.prbs import prbs7

TAPS = (-1, -7, 0)
ERROR_TAPS = (-2, -6, 1)
OFFSETS = [33, 31, 32, 30, 32, 34, 31, 29]


@pytest.fixture(scope="module")
def lane():
    """Model and synthetic latch inputs on the same 254 bits, codes, offsets and slices."""
    figures = BlockFigures.design().with_offsets([2.0, -1.0, 0.5, 3.0, -2.5, 0.0, 1.0, 4.0])
    link = Link(figures)
    bits = prbs7(254)
    phase = figures.phase_ps(3)
    model = 1e3 * link.latch_inputs(bits, phase, TAPS, ERROR_TAPS, OFFSETS)
    return link, bits, phase, model, synthetic(link, bits, phase)


def synthetic(link, bits, phase, codes=OFFSETS):
    """Latch inputs from a pad waveform built on a 0.25 ps grid, sampled and summed slice by slice."""
    figures = link.figures
    step = link.times_ps[1] - link.times_ps[0]
    per_bit = int(round(100.0 / step))
    length = (bits.size + 30) * per_bit + link.pulse.size
    pad = np.zeros(length)
    for index, bit in enumerate(bits):
        pad[index * per_bit:index * per_bit + link.pulse.size] += (bit - 0.5) * link.pulse
    time = link.times_ps[0] + step * np.arange(length)

    # instants of sampler n, from slice 0's own instant at the reference code
    instants = np.array(figures.instants_ps) - figures.interp_phase_ps[figures.reference_code] + phase
    ahead = (instants - instants[0] - 100 * np.arange(8)) % 800
    instants = instants[0] + 100 * np.arange(8) + np.where(ahead > 400, ahead - 800, ahead)
    held = {n: figures.slice_gain * np.interp((n // 8) * 800 + instants[n % 8], time, pad, left=0.0)
            for n in range(-2, bits.size + 1)}

    latch = np.zeros(bits.size)
    for m in range(bits.size):
        pre, post1, post2 = ERROR_TAPS if m % 8 == 7 else TAPS
        offset = (codes[m % 8] - 31.5) * figures.lsb_mv + figures.offsets_mv[m % 8]
        latch[m] = 1e3 * (pre * held[m + 1] + 15 * held[m] + post1 * held[m - 1] + post2 * held[m - 2]) + offset
    return latch


def sent(link, bits, phase):
    lag = link.cursor_lag(phase)
    decided = np.arange(lag, bits.size)
    return decided, bits[decided - lag]


def test_same_pulse_agrees_exactly(lane):
    link, bits, phase, model, transistor = lane
    decided, reference = sent(link, bits, phase)
    assert sampling_margin_mv(transistor[decided], reference) > 30
    assert margin_error_pct(transistor[decided], model[decided], reference) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("scale, expected", [(1.25, 25.0), (0.75, 25.0), (1 / 1.25, 20.0)])
def test_gain_error_shows_in_full(lane, scale, expected):
    link, bits, phase, model, transistor = lane
    decided, reference = sent(link, bits, phase)
    # zero offset in every slice: -3 mV untrimmed against half an LSB of code 32
    level = BlockFigures.design().with_offsets([-3.0] * 8)
    codes = [32] * 8
    transistor = synthetic(Link(level), bits, phase, codes)
    model = 1e3 * Link(replace(level, slice_gain=scale * level.slice_gain)) \
        .latch_inputs(bits, phase, TAPS, ERROR_TAPS, codes)
    assert margin_error_pct(transistor[decided], model[decided], reference) == pytest.approx(expected, abs=1e-6)


def test_transistor_scaled_both_ways(lane):
    link, bits, phase, model, transistor = lane
    decided, reference = sent(link, bits, phase)
    margin = sampling_margin_mv(transistor[decided], reference)
    # 25 % more opening in the model, the offsets held
    shifted = model[decided] + np.where(reference == 1, 0.125, -0.125) * margin
    assert margin_error_pct(transistor[decided], shifted, reference) == pytest.approx(25.0, rel=1e-9)
    assert margin_error_pct(shifted, transistor[decided], reference) == pytest.approx(20.0, rel=1e-9)


def test_margin_is_lowest_one_less_highest_zero():
    assert sampling_margin_mv([40.0, -30.0, 25.0, -35.0, 50.0], [1, 0, 1, 0, 1]) == pytest.approx(55.0)
    assert sampling_margin_mv([-30.0, 40.0], [0, 1]) == pytest.approx(70.0)


def test_shut_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        margin_error_pct([10.0, 12.0, -5.0], [10.0, 12.0, -5.0], [1, 0, 0])
    with pytest.raises(MeasureError):
        margin_error_pct([10.0, -10.0], [10.0, -10.0, 3.0], [1, 0])
    with pytest.raises(MeasureError):
        margin_error_pct([10.0, float("nan")], [10.0, -10.0], [1, 0])
    with pytest.raises(MeasureError):
        margin_error_pct([10.0, -10.0], [10.0, -10.0], [1, 2])
    with pytest.raises(MeasureError):
        margin_error_pct([10.0, 12.0], [10.0, 12.0], [1, 1])


def test_margin_takes_its_worst_in_either_order():
    latch = np.array([40.0, -30.0, 25.0, -35.0, 50.0, -20.0])
    bits = np.array([1, 0, 1, 0, 1, 0])
    assert sampling_margin_mv(latch, bits) == pytest.approx(45.0)
    assert sampling_margin_mv(latch[::-1], bits[::-1]) == pytest.approx(45.0)

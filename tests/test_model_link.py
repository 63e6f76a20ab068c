# ------------------------------------------------------------------------------
# test_model_link.py  lane model on pulses with known answers
# ------------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from model.figures import BlockFigures
from model.link import Link, LinkError, worst_opening

STEP = 0.25e-12
PEAK = 1000e-12


def triangle(width=60e-12, height=0.4, duration=12e-9):
    """A pulse that each sampler sees only in its own bit's UI."""
    times = np.arange(0, duration, STEP)
    return times, height * np.clip(1 - np.abs(times - PEAK) / (width / 2), 0, None)


def figures(**changes):
    values = dict(corner="tt", slice_gain=0.02, tap_gains=(1.0, 1.0, 1.0, 1.0), lsb_mv=6.0,
                  offsets_mv=[-3.0] * 8, latch_sensitivity_mv=1.0,
                  interp_phase_ps=[3.125 * code for code in range(64)],
                  instants_ps=[(PEAK * 1e12 + 100 * k + 100) % 800 for k in range(8)],
                  reference_code=32, skew_ps=0.0, wake_settle_ns=40.0)
    values.update(changes)
    return BlockFigures(**values)


BITS = np.random.default_rng(5).integers(0, 2, 400)
ZERO = [32] * 8         # half an LSB, which the figures' -3 mV cancel


def test_latency_at_phase_zero():
    # Instants at the reference code sit on the peak, so phase 0 is one UI
    # early. They are known within one period only, which leaves 800 ps of the
    # 1000 ps peak.
    link = Link(figures(), pulse=triangle())
    assert link.latency == 8
    assert link.cursor_lag(100.0) == 7


def test_taps_take_their_own_samplers():
    link = Link(figures(), pulse=triangle())
    phase = 100.0
    y = link.latch_inputs(BITS, phase, (-3, -7, 2), (4, 0, -1), [33] * 8)
    a = BITS - 0.5
    d = link.cursor_lag(phase)
    for m in range(d + 2, BITS.size - 1):
        pre, post1, post2 = (4, 0, -1) if m % 8 == 7 else (-3, -7, 2)
        n = m - d
        expected = 0.02 * 0.4 * (pre * a[n + 1] + 15 * a[n] + post1 * a[n - 1] + post2 * a[n - 2]) + 6e-3
        assert y[m] == pytest.approx(expected, abs=1e-12)


def test_later_phase_samples_later():
    # a rising ramp as pulse: later samples are higher
    times = np.arange(0, 12e-9, STEP)
    pulse = np.where(times < PEAK, 0.0, 0.1 + 1e8 * (times - PEAK))
    pulse[times > PEAK + 80e-12] = 0.0
    link = Link(figures(), pulse=(times, pulse))
    early = link.latch_inputs(np.ones(40, int), 120.0, (0, 0, 0), (0, 0, 0), ZERO)
    late = link.latch_inputs(np.ones(40, int), 130.0, (0, 0, 0), (0, 0, 0), ZERO)
    assert np.all(late[20:] - early[20:] == pytest.approx(0.02 * 15 * 0.5 * 1e8 * 10e-12))


def test_gains_and_offsets_enter_once():
    base = Link(figures(), pulse=triangle()).latch_inputs(BITS, 100.0, (0, -5, 0), (0, -5, 0), ZERO)
    gained = Link(figures(slice_gain=0.03, offsets_mv=[-1.0] * 8), pulse=triangle()) \
        .latch_inputs(BITS, 100.0, (0, -5, 0), (0, -5, 0), ZERO)
    assert gained == pytest.approx(1.5 * base + 2e-3, abs=1e-12)
    side = Link(figures(tap_gains=(1.0, 1.0, 0.5, 1.0)), pulse=triangle()) \
        .latch_inputs(BITS, 100.0, (0, -10, 0), (0, -10, 0), ZERO)
    assert side == pytest.approx(base, abs=1e-12)


def test_inputs_match_the_equalised_response():
    link = Link(BlockFigures.design())
    taps, phase = (-1, -7, 0), link.figures.phase_ps(5)
    y = link.latch_inputs(BITS, phase, taps, (-2, -6, 1), [30, 31, 32, 33, 34, 35, 36, 20])
    lags, coefficients = link.responses(phase, taps, (-2, -6, 1))
    offsets = link.offsets_v([30, 31, 32, 33, 34, 35, 36, 20])
    a = BITS - 0.5
    for m in range(0, BITS.size, 7):
        n = m - lags
        inside = (n >= 0) & (n < BITS.size)
        expected = coefficients[m % 8, inside] @ a[n[inside]] + offsets[m % 8]
        assert y[m] == pytest.approx(expected, abs=1e-12)


def test_design_link_opens_with_the_lane_taps():
    link = Link(BlockFigures.design())
    phase = 0.0
    lags, coefficients = link.responses(phase, (-1, -7, 0), (-1, -7, 0))
    cursor = int(np.flatnonzero(lags == link.cursor_lag(phase))[0])
    assert 0.05 < worst_opening(coefficients[0], cursor) < 0.11
    closed = link.responses(phase, (0, 0, 0), (0, 0, 0))[1]
    assert worst_opening(closed[0], cursor) < 0


def test_noise_and_jitter_are_seeded():
    link = Link(figures(), pulse=triangle())
    first = link.latch_inputs(BITS, 100.0, (0, 0, 0), (0, 0, 0), ZERO, np.random.default_rng(1), 5.0, 1.0)
    second = link.latch_inputs(BITS, 100.0, (0, 0, 0), (0, 0, 0), ZERO, np.random.default_rng(1), 5.0, 1.0)
    clean = link.latch_inputs(BITS, 100.0, (0, 0, 0), (0, 0, 0), ZERO)
    assert np.array_equal(first, second)
    # 5 mV at the pad through a cursor of 15 units of 0.02
    assert np.std(first - clean) == pytest.approx(0.02 * 15 * 5e-3, rel=0.15)


@pytest.mark.parametrize("taps", [(0, 16, 0), (0, -7), (0, 1.5, 0), None])
def test_bad_taps_fail(taps):
    with pytest.raises(LinkError):
        Link(figures(), pulse=triangle()).latch_inputs(BITS, 0.0, taps, (0, 0, 0), ZERO)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [[0, 1]]])
def test_bad_bits_fail(bits):
    with pytest.raises(LinkError):
        Link(figures(), pulse=triangle()).latch_inputs(np.array(bits), 0.0, (0, 0, 0), (0, 0, 0), ZERO)


def test_bad_offsets_and_short_span_fail():
    link = Link(figures(), pulse=triangle())
    with pytest.raises(LinkError):
        link.latch_inputs(BITS, 0.0, (0, 0, 0), (0, 0, 0), [32] * 7)
    with pytest.raises(LinkError):
        link.latch_inputs(BITS, 0.0, (0, 0, 0), (0, 0, 0), [64] + [32] * 7)
    with pytest.raises(LinkError):
        Link(figures(), span_ui=40, pulse=triangle())
    with pytest.raises(LinkError):
        link.latch_inputs(BITS, 0.0, (0, 0, 0), (0, 0, 0), ZERO, noise_mv=5.0)


def test_termination_and_track_stage_reach_the_latch_inputs():
    # the channel's own pulse: a 74 ohm load lifts the cursor, a track stage lowers it
    design = BlockFigures.design()
    cursor = {}
    for name, changes in (("matched", {}), ("high", dict(termination_ohm=74.0)),
                          ("low", dict(termination_ohm=45.0)), ("tracked", dict(track_tau_ps=20.0))):
        link = Link(replace(design, **changes))
        phase = design.phase_ps(design.reference_code)
        lags, coefficients = link.responses(phase, (0, 0, 0), (0, 0, 0))
        cursor[name] = coefficients[0].max()
    line = 8.1 * 0.3
    assert cursor["high"] / cursor["matched"] == pytest.approx((74 / (50 + line + 74)) / (50 / (100 + line)), rel=0.1)
    assert cursor["low"] < cursor["matched"] < cursor["high"]
    assert 0.8 * cursor["matched"] < cursor["tracked"] < 0.99 * cursor["matched"]

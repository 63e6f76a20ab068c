# ------------------------------------------------------------------------------
# test_model_eye.py  statistical eye and timing margin on known pulses
# ------------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from model import eye
from model.figures import BlockFigures
from model.link import Link

STEP = 0.25e-12
PEAK = 1000e-12
GAIN = 0.02 * 15            # latch volts per pad volt through the cursor


def q(x):
    return ndtr(-x)


def figures(**changes):
    values = dict(corner="tt", slice_gain=0.02, tap_gains=(1.0, 1.0, 1.0, 1.0), lsb_mv=6.0,
                  offsets_mv=[-3.0] * 8, latch_sensitivity_mv=1.0,
                  interp_phase_ps=[3.125 * code for code in range(64)],
                  instants_ps=[(PEAK * 1e12 + 100 * k + 100) % 800 for k in range(8)],
                  reference_code=32, skew_ps=0.0, wake_settle_ns=40.0)
    values.update(changes)
    return BlockFigures(**values)


def tent(height=0.4, duration=12e-9):
    """Pulse rising linearly over one UI to its peak and falling over the next."""
    times = np.arange(0, duration, STEP)
    return times, height * np.clip(1 - np.abs(times - PEAK) / 100e-12, 0, None)


ZERO = [32] * 8
FLAT = (0, 0, 0)


# ------------------------------------------------------------------------------
# residual ISI
# ------------------------------------------------------------------------------

def test_isi_distribution_on_grid():
    levels, mass, added = eye.isi_distribution([3e-3, 1e-3], 1e-3)
    expected = {-4e-3: 0.25, -2e-3: 0.25, 2e-3: 0.25, 4e-3: 0.25}
    for level, share in expected.items():
        assert mass[np.argmin(np.abs(levels - level))] == pytest.approx(share)
    assert mass.sum() == pytest.approx(1.0) and added == 0.0


def test_isi_distribution_keeps_mean_and_variance():
    halves = np.random.default_rng(2).uniform(-3e-3, 3e-3, 70)
    levels, mass, added = eye.isi_distribution(halves, 0.1e-3)
    assert mass @ levels == pytest.approx(0.0, abs=1e-12)
    assert mass @ levels ** 2 - added == pytest.approx(np.sum(halves ** 2), rel=1e-9)


# ------------------------------------------------------------------------------
# error probability against the closed form
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("post", [0.013, -0.013, 0.0071])
def test_one_post_cursor_with_noise(post):
    cursor, sigma, sensitivity, offset = 0.040, 1.7e-3, 1e-3, 0.7e-3
    exact = 0.25 * sum(q((cursor / 2 + sign_isi * post / 2 + sign_offset * offset - sensitivity) / sigma)
                       for sign_isi in (1, -1) for sign_offset in (1, -1))
    assert 1e-20 < exact < 1e-11
    estimate = eye.error_probability(cursor, [post], offset, sensitivity, sigma)
    assert estimate == pytest.approx(exact, rel=0.03)


def test_sensitivity_counts_against_the_eye():
    wide = eye.error_probability(0.060, [0.013], 0.0, 0.0, 2.1e-3)
    narrow = eye.error_probability(0.060, [0.013], 0.0, 2e-3, 2.1e-3)
    assert narrow == pytest.approx(0.5 * q((0.030 - 0.0065 - 2e-3) / 2.1e-3), rel=0.03)
    assert narrow > 10 * wide


def test_noiseless_error_is_the_share_of_closed_patterns():
    # cursor 10 mV, two posts of 6 mV: only --, both adding against the bit, close it
    assert eye.error_probability(0.020, [0.012, 0.012], 0.0, 0.0, 0.0) == pytest.approx(0.25)


# ------------------------------------------------------------------------------
# timing margin of a tent pulse
# ------------------------------------------------------------------------------

def tent_error(tau_ps, sigma_v, height=0.4, sensitivity=1e-3):
    """Closed-form error of the tent at tau_ps from its peak, cursor only."""
    cursor = GAIN * height * (1 - abs(tau_ps) / 100)
    neighbour = GAIN * height * abs(tau_ps) / 100
    return 0.5 * (q((cursor / 2 + neighbour / 2 - sensitivity) / sigma_v)
                  + q((cursor / 2 - neighbour / 2 - sensitivity) / sigma_v))


def tent_margin(sigma_v, jitter_ps=0.0):
    if jitter_ps:
        nodes, weights = np.polynomial.hermite_e.hermegauss(40)
        weights = weights / weights.sum()
        def error(tau):
            return sum(w * tent_error(tau + jitter_ps * n, sigma_v) for n, w in zip(nodes, weights))
    else:
        error = lambda tau: tent_error(tau, sigma_v)
    edge = brentq(lambda tau: np.log10(max(error(tau), 1e-300)) + 12, 0.0, 60.0)
    return 2 * edge / 100


def trained(link):
    # instants sit on the peak at the reference code, 100 ps from code 0
    return 100.0


@pytest.mark.parametrize("noise_mv", [5.0, 10.0])
def test_tent_margin_matches_closed_form(noise_mv):
    link = Link(figures(), pulse=tent())
    tub = eye.bathtub(link, trained(link), FLAT, FLAT, ZERO, noise_mv=noise_mv, jitter_ps=0.0)
    sigma = GAIN * noise_mv * 1e-3
    assert eye.timing_margin_ui(tub) == pytest.approx(tent_margin(sigma), abs=0.004)


def test_doubled_noise_moves_the_margin():
    link = Link(figures(), pulse=tent())
    single = eye.timing_margin_ui(eye.bathtub(link, 100.0, FLAT, FLAT, ZERO, noise_mv=5.0))
    double = eye.timing_margin_ui(eye.bathtub(link, 100.0, FLAT, FLAT, ZERO, noise_mv=10.0))
    expected = tent_margin(GAIN * 5e-3, 1.0) - tent_margin(GAIN * 10e-3, 1.0)
    assert expected > 0.1
    assert single - double == pytest.approx(expected, abs=0.01)


def test_jitter_narrows_the_margin():
    link = Link(figures(), pulse=tent())
    plain = eye.timing_margin_ui(eye.bathtub(link, 100.0, FLAT, FLAT, ZERO, jitter_ps=0.0))
    jittered = eye.timing_margin_ui(eye.bathtub(link, 100.0, FLAT, FLAT, ZERO, jitter_ps=1.0))
    assert jittered == pytest.approx(tent_margin(GAIN * 5e-3, 1.0), abs=0.005)
    assert plain - jittered > 0.03


def test_off_centre_phase_gives_the_same_run():
    link = Link(figures(), pulse=tent())
    centred = eye.timing_margin_ui(eye.bathtub(link, 100.0, FLAT, FLAT, ZERO))
    early = eye.timing_margin_ui(eye.bathtub(link, 80.0, FLAT, FLAT, ZERO))
    assert early == pytest.approx(centred, abs=0.006)


def test_closed_eye_has_no_margin():
    link = Link(figures(), pulse=tent(height=0.004))
    assert eye.timing_margin_ui(eye.bathtub(link, 100.0, FLAT, FLAT, ZERO)) == 0.0


# ------------------------------------------------------------------------------
# long tail
# ------------------------------------------------------------------------------

def tailed(tail_v=0.001, last=60, duration=12e-9):
    """Cursor 0.4 V, first post 0.1 V, then tail_v at every UI out to last UI."""
    times = np.arange(0, duration, STEP)
    points_t = PEAK + 100e-12 * np.arange(-1, last + 2)
    points_v = np.concatenate([[0.0, 0.4, 0.1], np.full(last - 1, tail_v), [0.0]])
    return times, np.interp(times, points_t, points_v, left=0.0, right=0.0)


def test_long_tail_enters_the_worst_opening():
    link = Link(figures(), pulse=tailed())
    opening = eye.slice_openings(link, 100.0, FLAT, FLAT)
    # 0.4 - 0.1 - 59 tail bits of 1 mV, through the cursor gain
    assert opening == pytest.approx(np.full(8, GAIN * (0.4 - 0.1 - 0.059)), abs=1e-9)
    # a 10 UI window would have claimed 0.4 - 0.1 - 0.009
    assert opening[0] < GAIN * (0.4 - 0.1 - 0.009) - 0.1 * GAIN * 0.4 * 0.9


def test_tail_beyond_the_span_is_dropped():
    link = Link(figures(), span_ui=64, pulse=tailed(last=70))
    opening = eye.slice_openings(link, 100.0, FLAT, FLAT)
    assert opening[0] == pytest.approx(GAIN * (0.4 - 0.1 - 0.001 * 63), abs=1e-9)


def test_design_margin_is_an_estimate_near_the_plan():
    link = Link(BlockFigures.design())
    tub = eye.bathtub(link, 0.0, (-1, -7, 0), (-1, -7, 0), ZERO)
    assert tub.noise_mv == 5.0 and tub.jitter_ps == 1.0
    assert 0.3 < eye.timing_margin_ui(tub) < 0.8


@pytest.mark.parametrize("bad", [0, 3, 7])
def test_worst_slice_sets_the_margin_wherever_it_sits(bad):
    offsets = [-3.0] * 8
    offsets[bad] = 9.0
    link = Link(figures(offsets_mv=offsets), pulse=tent())
    tub = eye.bathtub(link, 100.0, FLAT, FLAT, ZERO, jitter_ps=0.0)
    assert np.array_equal(tub.worst, tub.error[bad])
    # 12 mV of offset against the tent's cursor, in closed form
    sigma = GAIN * 5e-3
    def error(tau):
        cursor = GAIN * 0.4 * (1 - abs(tau) / 100)
        neighbour = GAIN * 0.4 * abs(tau) / 100
        return 0.25 * sum(q((cursor / 2 + s * neighbour / 2 + o * 12e-3 - 1e-3) / sigma)
                          for s in (1, -1) for o in (1, -1))
    edge = brentq(lambda tau: np.log10(max(error(tau), 1e-300)) + 12, 0.0, 60.0)
    assert eye.timing_margin_ui(tub) == pytest.approx(2 * edge / 100, abs=0.004)

# ------------------------------------------------------------------------------
# link.py  sampled latch inputs of the eight slices
# ------------------------------------------------------------------------------

import math

import numpy as np

from model import channel
from model.figures import OFFSET_MID, PERIOD_PS, SLICES, UI_PS, UNITS, BlockFigures

EDGE_S      = 25e-12
STEP_S      = 0.25e-12
LAGS        = (-1, 0, 1, 2)     # pre on sampler k+1, cursor on k, posts on k-1 and k-2
MIN_SPAN_UI = 60


class LinkError(ValueError):
    """Codes, bits or settings that the lane model cannot take."""


# ------------------------------------------------------------------------------
# Lane model
# ------------------------------------------------------------------------------

# Decision m is taken by slice k = m % 8 at T_m = (m // 8) 800 ps + t_k + phase,
# with t_k the slice's instant moved from the reference code to code 0. Its
# latch input is
#
#   y_m = G sum_lag g_lag s_(m-lag) w_lag x(T_(m-lag)) + v_off,k
#   x(t) = sum_n (b_n - 1/2) p(t - n UI)
#
# where p is the pulse response to one bit of the full swing at the pads,
# loaded by the corner's termination and smoothed by the samplers' track
# stage, g_lag the per-tap gain, s the sampler's own gain, w the tap code with
# the cursor at 15 and v_off = (code - 31.5) lsb + the untrimmed offset. Bits
# outside the stream count as the far end's idle level, differential zero.

class Link:
    def __init__(self, figures: BlockFigures, span_ui: int = 64, pulse=None):
        figures.check()
        if span_ui < MIN_SPAN_UI:
            raise LinkError(f"span of {span_ui} UI is below the {MIN_SPAN_UI} UI that the channel's tail needs")
        self.figures = figures
        self.span_ui = span_ui

        # pulse response, cut span_ui after its peak
        if pulse is None:
            times, volts = channel.pulse_response(UI_PS * 1e-12, EDGE_S, step=STEP_S,
                                                  duration=channel.FFT_WINDOW / 2,
                                                  load=figures.termination_ohm,
                                                  track=1e-12 * figures.track_tau_ps)
        else:
            times, volts = (np.asarray(values, dtype=float) for values in pulse)
        times_ps = 1e12 * times
        peak = int(np.argmax(volts))
        self.peak_ps = float(times_ps[peak])
        end = self.peak_ps + span_ui * UI_PS
        if times_ps[-1] < end:
            raise LinkError(f"pulse response ends {times_ps[-1]:.0f} ps, before {end:.0f} ps")
        keep = times_ps <= end
        self.times_ps = times_ps[keep]
        self.pulse = volts[keep]
        self.slope = np.gradient(self.pulse, self.times_ps)

        # instants unwrapped around slice 0 and moved to code 0
        instants = np.asarray(figures.instants_ps, dtype=float)
        expected = instants[0] + UI_PS * np.arange(SLICES)
        unwrapped = expected + (instants - expected + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
        self.instants_ps = unwrapped - figures.interp_phase_ps[figures.reference_code]

    # ------------------------------------------------------------------------------
    # Timing
    # ------------------------------------------------------------------------------

    @property
    def latency(self) -> int:
        """D such that decision m sees mostly bit m - D at phase 0."""
        return self.cursor_lag(0.0)

    def cursor_lag(self, phase_ps: float) -> int:
        """The d of the bit m - d whose pulse peak lies nearest decision m's instant."""
        return int(round((self.peak_ps - self.instants_ps[0] - phase_ps) / UI_PS))

    def delays_ps(self, phase_ps: float) -> np.ndarray:
        """Offset of each sampler's instant from its own whole UI, T_n = n UI + delay[n % 8]."""
        return self.instants_ps - UI_PS * np.arange(SLICES) + phase_ps

    def p(self, times_ps) -> np.ndarray:
        return np.interp(times_ps, self.times_ps, self.pulse, left=0.0, right=0.0)

    def dp(self, times_ps) -> np.ndarray:
        return np.interp(times_ps, self.times_ps, self.slope, left=0.0, right=0.0)

    # ------------------------------------------------------------------------------
    # Weights and offsets
    # ------------------------------------------------------------------------------

    def weights(self, taps_shared, taps_error) -> np.ndarray:
        """G g_lag w_lag for every slice, volts per pad volt, shape (8, 4) in LAGS order."""
        shared = tap_codes(taps_shared, "taps_shared")
        error = tap_codes(taps_error, "taps_error")
        gains = np.asarray(self.figures.tap_gains, dtype=float)
        rows = []
        for slice_ in range(SLICES):
            pre, post1, post2 = error if slice_ == SLICES - 1 else shared
            rows.append(self.figures.slice_gain * gains * np.array([pre, UNITS, post1, post2], dtype=float))
        return np.array(rows)

    def offsets_v(self, offset_codes) -> np.ndarray:
        codes = np.asarray(offset_codes)
        if codes.shape != (SLICES,) or not np.all(np.equal(np.mod(codes, 1), 0)) \
                or np.any(codes < 0) or np.any(codes > 63):
            raise LinkError(f"offset_codes must be eight integer codes 0 to 63, got {offset_codes!r}")
        trim = (codes.astype(float) - OFFSET_MID) * self.figures.lsb_mv
        return 1e-3 * (trim + np.asarray(self.figures.offsets_mv, dtype=float))

    def noise_v(self, noise_mv: float) -> np.ndarray:
        """Input-referred noise at each slice's latch input, through its cursor path."""
        sampler = np.asarray(self.figures.sampler_gains, dtype=float)
        return 1e-3 * noise_mv * self.figures.slice_gain * self.figures.tap_gains[1] * UNITS * sampler

    # ------------------------------------------------------------------------------
    # Equalised pulse response
    # ------------------------------------------------------------------------------

    def responses(self, phase_ps: float, taps_shared, taps_error) -> tuple:
        """Each slice's latch-input volts per symbol (b - 1/2) of bit m - d, for d in the returned range."""
        delays = self.delays_ps(phase_ps)
        weights = self.weights(taps_shared, taps_error)
        sampler = np.asarray(self.figures.sampler_gains, dtype=float)
        first = int(math.floor(-delays.max() / UI_PS)) - 3
        last = int(math.ceil((self.times_ps[-1] - delays.min()) / UI_PS)) + 3
        lags = np.arange(first, last + 1)
        coefficients = np.zeros((SLICES, lags.size))
        for slice_ in range(SLICES):
            for column, lag in enumerate(LAGS):
                source = (slice_ - lag) % SLICES
                coefficients[slice_] += weights[slice_, column] * sampler[source] * \
                    self.p((lags - lag) * UI_PS + delays[source])
        return lags, coefficients

    # ------------------------------------------------------------------------------
    # Latch inputs
    # ------------------------------------------------------------------------------

    def latch_inputs(self, bits, phase_ps, taps_shared, taps_error, offset_codes, rng=None,
                     noise_mv: float = 0.0, jitter_ps: float = 0.0) -> np.ndarray:
        symbols = np.asarray(bits)
        if symbols.ndim != 1 or symbols.size == 0 or not np.all((symbols == 0) | (symbols == 1)):
            raise LinkError("bits must be a non-empty 1-D array of 0 and 1")
        if not (math.isfinite(phase_ps) and noise_mv >= 0 and jitter_ps >= 0):
            raise LinkError(f"phase {phase_ps}, noise {noise_mv} and jitter {jitter_ps} are not usable")
        if rng is None and (noise_mv > 0 or jitter_ps > 0):
            raise LinkError("noise and jitter need an rng")
        symbols = symbols.astype(float) - 0.5
        count = symbols.size
        weights = self.weights(taps_shared, taps_error)
        offsets = self.offsets_v(offset_codes)
        sampler = np.asarray(self.figures.sampler_gains, dtype=float)

        # pad voltage at every sampler instant n = -2 .. count, and its slope
        delays = self.delays_ps(phase_ps)
        instants = np.arange(-2, count + 1)
        held = np.zeros(instants.size)
        slope = np.zeros(instants.size)
        for source in range(SLICES):
            pick = instants % SLICES == source
            held[pick], slope[pick] = self.pad_samples(symbols, instants[pick], delays[source])
        if rng is not None and jitter_ps > 0:
            held += rng.normal(0.0, jitter_ps, held.size) * slope
        held *= sampler[instants % SLICES]

        # taps, offset and noise
        decisions = np.arange(count)
        slices = decisions % SLICES
        latch = offsets[slices].copy()
        for column, lag in enumerate(LAGS):
            latch += weights[slices, column] * held[decisions - lag + 2]
        if rng is not None and noise_mv > 0:
            latch += rng.normal(0.0, 1.0, count) * self.noise_v(noise_mv)[slices]
        return latch

    def pad_samples(self, symbols: np.ndarray, instants: np.ndarray, delay_ps: float) -> tuple:
        """x(n UI + delay) and its slope for the instants n given."""
        first = int(math.floor(-delay_ps / UI_PS))
        last = int(math.ceil((self.times_ps[-1] - delay_ps) / UI_PS))
        lags = np.arange(first, last + 1)
        pulse = self.p(lags * UI_PS + delay_ps)
        slope = self.dp(lags * UI_PS + delay_ps)

        # x_n = sum_d h[d] a[n - d], d = first + j
        full = np.convolve(symbols, pulse)
        full_slope = np.convolve(symbols, slope)
        index = instants - first
        inside = (index >= 0) & (index < full.size)
        values = np.zeros(instants.size)
        slopes = np.zeros(instants.size)
        values[inside] = full[index[inside]]
        slopes[inside] = full_slope[index[inside]]
        return values, slopes


def tap_codes(taps, name: str) -> tuple:
    try:
        codes = tuple(taps)
    except TypeError:
        raise LinkError(f"{name} must be three tap codes, got {taps!r}") from None
    if len(codes) != 3 or not all(isinstance(code, (int, np.integer)) and not isinstance(code, bool)
                                  and -UNITS <= code <= UNITS for code in codes):
        raise LinkError(f"{name} must be three integer codes -15 to 15 (pre, post1, post2), got {taps!r}")
    return tuple(int(code) for code in codes)


def worst_opening(coefficients: np.ndarray, cursor: int) -> float:
    """Eye height from one slice's response, lowest one less highest zero, in volts."""
    coefficients = np.asarray(coefficients, dtype=float)
    main = coefficients[cursor]
    residual = np.abs(np.delete(coefficients, cursor)).sum()
    return float(main - residual)



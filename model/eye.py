# ------------------------------------------------------------------------------
# eye.py  statistical eye, bathtub and timing margin estimate
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from model.figures import SLICES, UI_PS
from model.link import Link

NOISE_MV       = 5.0     # rms, input-referred
JITTER_PS      = 1.0     # rms, sampling instant
TARGET         = 1e-12
STEP_PS        = 0.5
REACH_PS       = 100.0
BINS_PER_SIGMA = 16
JITTER_SPAN    = 8       # sigmas of jitter kept, which leaves 1e-15 of its weight
CLOSED         = 1e-3    # beyond this, phases further out count as 0.5


class EyeError(ValueError):
    """An eye that cannot be estimated from the figures or codes given."""


# ------------------------------------------------------------------------------
# Residual ISI
# ------------------------------------------------------------------------------

# Every bit other than the cursor adds +-c_d / 2 with equal odds, so the
# residual ISI is the convolution of those two-point distributions. Each
# one is placed on a grid of bin volts, a shift that falls between bins being
# split between its two neighbours. The split keeps the mean exact and adds
# exactly part (1 - part) bin^2 of variance, which is returned so that the
# Gaussian noise can give it back.

def isi_distribution(residual_v, bin_v: float) -> tuple:
    """Grid volts, probability mass of sum over d of +-residual_v[d], and the variance the grid added."""
    if not bin_v > 0:
        raise EyeError(f"bin of {bin_v} V is not positive")
    halves = np.abs(np.asarray(residual_v, dtype=float))
    if not np.all(np.isfinite(halves)):
        raise EyeError("residual ISI holds NaN or inf")
    halves = np.sort(halves[halves > 1e-3 * bin_v])
    reach = int(np.ceil(halves.sum() / bin_v)) + 2
    size = 2 * reach + 1
    mass = np.zeros(size)
    mass[reach] = 1.0
    spread = np.zeros(size)
    added = 0.0
    for half in halves:
        shift = half / bin_v
        whole = int(np.floor(shift))
        part = shift - whole
        added += part * (1 - part) * bin_v ** 2
        spread.fill(0.0)
        for step, weight in ((whole, 0.5 * (1 - part)), (whole + 1, 0.5 * part)):
            if weight == 0.0:
                continue
            if step == 0:
                spread += 2 * weight * mass
                continue
            spread[step:] += weight * mass[:-step]
            spread[:-step] += weight * mass[step:]
        mass, spread = spread, mass
    return bin_v * np.arange(-reach, reach + 1), mass, added


def error_probability(cursor_v: float, residual_v, offset_v: float, sensitivity_v: float,
                      sigma_v: float, bin_v: float | None = None) -> float:
    """Mean error probability of both sent polarities, a latch input inside +-sensitivity counting as an error.

    cursor_v is the latch input per symbol (b - 1/2) of the decided bit, and
    residual_v that of every other bit.
    """
    if not (sigma_v >= 0 and sensitivity_v >= 0 and np.isfinite(cursor_v) and np.isfinite(offset_v)):
        raise EyeError(f"sigma {sigma_v}, sensitivity {sensitivity_v}, cursor {cursor_v} "
                       f"or offset {offset_v} is not usable")
    if bin_v is None:
        bin_v = sigma_v / BINS_PER_SIGMA if sigma_v > 0 else 1e-5
    levels, mass, added = isi_distribution(np.asarray(residual_v) / 2, bin_v)
    sigma_v = float(np.sqrt(max(sigma_v ** 2 - added, 0.0)))

    # distance of each level to the wrong side of the sensitivity band
    one = cursor_v / 2 - sensitivity_v + levels + offset_v
    zero = cursor_v / 2 - sensitivity_v + levels - offset_v
    if sigma_v == 0:
        return float(0.5 * (mass @ (one <= 0) + mass @ (zero <= 0)))
    return float(0.5 * (mass @ ndtr(-one / sigma_v) + mass @ ndtr(-zero / sigma_v)))


# ------------------------------------------------------------------------------
# Bathtub of a slice set
# ------------------------------------------------------------------------------

@dataclass
class Bathtub:
    phases_ps: np.ndarray       # sampling phase, as Link takes it
    error: np.ndarray           # (8, phases), jitter included
    trained_ps: float
    noise_mv: float
    jitter_ps: float

    @property
    def worst(self) -> np.ndarray:
        return self.error.max(axis=0)


def bathtub(link: Link, phase_ps: float, taps_shared, taps_error, offset_codes,
            noise_mv: float = NOISE_MV, jitter_ps: float = JITTER_PS,
            reach_ps: float = REACH_PS, step_ps: float = STEP_PS) -> Bathtub:
    """Estimated error probability of every slice against phase, within reach_ps of the trained phase.

    The decided bit stays the one at the trained phase. Jitter moves the four
    instants of a slice together, as a clock-path jitter does over three UI,
    so the noise-only curve is smeared over phase by its Gaussian.
    """
    if not (noise_mv >= 0 and jitter_ps >= 0 and reach_ps > 0 and step_ps > 0):
        raise EyeError(f"noise {noise_mv}, jitter {jitter_ps}, reach {reach_ps} or step {step_ps} is not usable")
    cursor = link.cursor_lag(phase_ps)
    offsets = link.offsets_v(offset_codes)
    sigmas = link.noise_v(noise_mv)
    sensitivity = 1e-3 * link.figures.latch_sensitivity_mv

    pad = int(np.ceil(JITTER_SPAN * jitter_ps / step_ps))
    count = int(np.ceil(reach_ps / step_ps))
    steps = np.arange(-count - pad, count + pad + 1)
    phases = phase_ps + step_ps * steps
    # outward from the trained phase, until shut for a kernel width
    error = np.full((SLICES, phases.size), 0.5)
    centre = count + pad
    for direction in (-1, 1):
        column, closed = centre if direction < 0 else centre + 1, 0
        while 0 <= column < phases.size and closed <= pad:
            lags, coefficients = link.responses(phases[column], taps_shared, taps_error)
            main = int(np.flatnonzero(lags == cursor)[0])
            for slice_ in range(SLICES):
                row = coefficients[slice_]
                error[slice_, column] = error_probability(row[main], np.delete(row, main), offsets[slice_],
                                                          sensitivity, sigmas[slice_])
            closed = closed + 1 if error[:, column].max() > CLOSED else 0
            column += direction

    if pad:
        kernel = np.exp(-0.5 * (step_ps * np.arange(-pad, pad + 1) / jitter_ps) ** 2)
        kernel /= kernel.sum()
        error = np.array([np.convolve(row, kernel, mode="valid") for row in error])
        phases = phases[pad:-pad]
    return Bathtub(phases, error, float(phase_ps), float(noise_mv), float(jitter_ps))


def timing_margin_ui(tub: Bathtub, target: float = TARGET) -> float:
    """Width in UI of the phase run about the trained phase where every slice stays at or below target."""
    worst = tub.worst
    centre = int(np.argmin(np.abs(tub.phases_ps - tub.trained_ps)))
    if worst[centre] > target:
        return 0.0
    inside = worst <= target
    left = centre
    while left > 0 and inside[left - 1]:
        left -= 1
    right = centre
    while right < worst.size - 1 and inside[right + 1]:
        right += 1
    if left == 0 or right == worst.size - 1:
        raise EyeError("the open phase run reaches the end of the bathtub; widen its reach")
    start = crossing(tub.phases_ps[left - 1:left + 1], worst[left - 1:left + 1], target)
    stop = crossing(tub.phases_ps[right:right + 2], worst[right:right + 2], target)
    return float((stop - start) / UI_PS)


def crossing(phases, errors, target) -> float:
    """Phase where log error passes log target, between two neighbouring points."""
    logs = np.log10(np.maximum(errors, 1e-300))
    goal = np.log10(target)
    return float(phases[0] + (goal - logs[0]) / (logs[1] - logs[0]) * (phases[1] - phases[0]))


def slice_openings(link: Link, phase_ps: float, taps_shared, taps_error) -> np.ndarray:
    """Worst-case eye height of each slice at phase_ps, in volts."""
    lags, coefficients = link.responses(phase_ps, taps_shared, taps_error)
    main = int(np.flatnonzero(lags == link.cursor_lag(phase_ps))[0])
    return coefficients[:, main] - (np.abs(coefficients).sum(axis=1) - np.abs(coefficients[:, main]))


# ------------------------------------------------------------------------------
# Codes for a figure without the logic
# ------------------------------------------------------------------------------

PRE_RANGE   = range(-4, 1)
POST1_RANGE = range(-12, 1)
POST2_RANGE = range(-6, 3)


def open_codes(link: Link, codes=range(64)) -> tuple:
    """Interpolator code and shared taps with the largest worst-case opening over all slices, by search.

    Every slice takes the shared taps, and the offset codes cancel the
    untrimmed offsets to the nearest LSB.
    """
    combos = np.array([(pre, post1, post2) for pre in PRE_RANGE for post1 in POST1_RANGE for post2 in POST2_RANGE])
    best = None
    for code in codes:
        phase = link.figures.phase_ps(code)
        lags, base = link.responses(phase, (0, 0, 0), (0, 0, 0))
        basis = [link.responses(phase, unit, unit)[1] - base for unit in ((1, 0, 0), (0, 1, 0), (0, 0, 1))]
        main = int(np.flatnonzero(lags == link.cursor_lag(phase))[0])
        total = base[None] + np.einsum("ct,tsl->csl", combos.astype(float), np.array(basis))
        openings = 2 * total[:, :, main] - np.abs(total).sum(axis=2)
        worst = openings.min(axis=1)
        pick = int(np.argmax(worst))
        if best is None or worst[pick] > best[0]:
            best = (float(worst[pick]), code, tuple(int(tap) for tap in combos[pick]))
    opening, code, taps = best
    offsets = [int(np.clip(round(31.5 - value / link.figures.lsb_mv), 0, 63)) for value in link.figures.offsets_mv]
    return code, taps, offsets, opening


# ------------------------------------------------------------------------------
# Bathtub plot
# ------------------------------------------------------------------------------

PLOT = "doc/bathtub.png"


def plot_bathtub(tub: Bathtub, margin: float, path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    offsets = (tub.phases_ps - tub.trained_ps) / UI_PS
    for slice_ in range(SLICES):
        axes.semilogy(offsets, np.maximum(tub.error[slice_], 1e-30), color="tab:gray", linewidth=0.6,
                      label="each slice" if slice_ == 0 else None)
    axes.semilogy(offsets, np.maximum(tub.worst, 1e-30), color="tab:blue", linewidth=1.6, label="worst slice")
    axes.axhline(TARGET, color="black", linewidth=0.8, linestyle="--")
    axes.annotate(f"{margin:.3f} UI at 1e-12", (0.0, TARGET), xytext=(0, 8), textcoords="offset points",
                  ha="center")
    axes.set_ylim(1e-30, 1)
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("sampling phase from the trained phase (UI)")
    axes.set_ylabel("estimated error probability")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main() -> int:
    import argparse

    from model.figures import BlockFigures, FiguresError
    from model.link import LinkError

    parser = argparse.ArgumentParser(description="Timing margin estimate of the lane model.")
    parser.add_argument("--figures", default="design", help="design, or a JSON file of block figures")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", nargs="?", const=PLOT, default=None)
    parser.add_argument("--noise-mv", type=float, default=NOISE_MV, help="rms, input-referred")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS, help="rms")
    parser.add_argument("--codes", type=int, nargs=4, metavar=("INTERP", "PRE", "POST1", "POST2"),
                        help="codes to take instead of the search's")
    arguments = parser.parse_args()
    try:
        figures = BlockFigures.design(arguments.corner) if arguments.figures == "design" \
            else BlockFigures.load(arguments.figures)
        link = Link(figures)
        code, taps, offsets, opening = open_codes(link)
        if arguments.codes:
            code, taps = arguments.codes[0], tuple(arguments.codes[1:])
            opening = float(slice_openings(link, figures.phase_ps(code), taps, taps).min())
        phase = figures.phase_ps(code)
        tub = bathtub(link, phase, taps, taps, offsets, arguments.noise_mv, arguments.jitter_ps)
        margin = timing_margin_ui(tub)
    except (EyeError, FiguresError, LinkError) as error:
        print(f"eye failed: {error}")
        return 1
    print(f"interp_code = {code}")
    print("taps = " + " ".join(str(tap) for tap in taps))
    print("offset_codes = " + " ".join(str(value) for value in offsets))
    print(f"worst_opening_mv = {1e3 * opening:.3f}")
    print(f"margin_ui = {margin:.4f}")
    if arguments.plot:
        title = (f"Lane model, {figures.source}-value figures, {figures.corner}, codes {code} / {taps}\n"
                 f"estimate with {tub.noise_mv:g} mV rms noise and {tub.jitter_ps:g} ps rms jitter")
        plot_bathtub(tub, margin, arguments.plot, title)
        print(f"plot = {arguments.plot}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

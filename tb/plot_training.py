#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_training.py  training trace of a model bench run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402
from matplotlib.ticker import MaxNLocator   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.plot_margin import PlotError, read_json, run_label   # noqa: E402
from tb.train import RecordError, trace_entries              # noqa: E402

CODES = 64
STEPS = ["none", "trim", "marker", "coarse", "LMS", "fine", "framing"]


def trace_arrays(trace) -> dict:
    """Word clock, unwrapped interpolator code, taps and step of every trace entry."""
    try:
        entries = trace_entries(trace)
        arrays = {"clock": np.array([entry["word_clock"] for entry in entries], dtype=float),
                  "code": np.array([entry["interp_code"] + CODES * entry["turns"] for entry in entries], dtype=float),
                  "shared": np.array([entry["taps_shared"] for entry in entries], dtype=float),
                  "error": np.array([entry["taps_error"] for entry in entries], dtype=float),
                  "step": np.array([entry["step"] for entry in entries], dtype=float)}
    except (RecordError, TypeError, ValueError) as error:
        raise PlotError(f"garbled training trace: {error}") from None
    if arrays["shared"].shape != (arrays["clock"].size, 3) or arrays["error"].shape != arrays["shared"].shape:
        raise PlotError("every trace entry needs three shared and three slice 7 taps")
    return arrays


def draw(folder: Path, out: Path) -> None:
    trace = trace_arrays(read_json(folder / "training_trace.json"))
    label = run_label(folder)
    clocks = trace["clock"] / 1000.0

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [1, 1.4, 0.8]})
    axes[0].step(clocks, trace["code"], where="post", color="tab:blue")
    axes[0].set_ylabel("interpolator code\nwith turns")
    axes[0].set_title(f"Training trace\n{label}, model", fontsize=9)

    colours = ["tab:green", "tab:red", "tab:purple"]
    for index, name in enumerate(("pre", "post1", "post2")):
        axes[1].step(clocks, trace["shared"][:, index], where="post", color=colours[index], label=f"{name}, shared")
        axes[1].step(clocks, trace["error"][:, index], where="post", color=colours[index], linestyle=":",
                     label=f"{name}, slice 7")
    taps = np.r_[trace["shared"].ravel(), trace["error"].ravel()]
    axes[1].set_ylim(taps.min() - 1, taps.max() + 4)
    axes[1].yaxis.set_major_locator(MaxNLocator(integer=True))
    axes[1].set_ylabel("tap (fifteenths\nof the cursor)")
    axes[1].legend(fontsize=7, ncol=3, loc="upper center")

    axes[2].step(clocks, trace["step"], where="post", color="black")
    axes[2].set_yticks(range(len(STEPS)))
    axes[2].set_yticklabels(STEPS, fontsize=7)
    axes[2].set_ylabel("step")
    axes[2].set_xlabel("word clocks from reset release (thousands)")
    for axis in axes:
        axis.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main() -> int:
    parser = argparse.ArgumentParser(description="Draws the training trace of a model bench run.")
    parser.add_argument("--run", required=True, help="corner folder of a model or lane bench run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "training_trace.png"))
    args = parser.parse_args()
    try:
        draw(Path(args.run), Path(args.out))
    except PlotError as error:
        print(f"plot_training.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

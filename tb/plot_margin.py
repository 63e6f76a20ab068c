#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_margin.py  margin scan beside the model's bathtub
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.lane import BenchError, MAP_CODES, MAP_LEVELS, margin_map   # noqa: E402

TARGET = 1e-12


class PlotError(ValueError):
    """A run folder whose records cannot be drawn."""


def read_json(path: Path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def run_label(folder: Path) -> str:
    """What made the records: bench, corner and commit."""
    run = read_json(folder / "run.json")
    try:
        return f"{run['bench']} bench at {run['corner']}, commit {run['commit']}"
    except (KeyError, TypeError):
        raise PlotError(f"{folder / 'run.json'} lacks bench, corner or commit") from None


def scan_grid(record: dict) -> tuple:
    """Phases (ps), thresholds (mV) and the errored flags of one margin map."""
    try:
        errored = margin_map(record["rows"])
        phases = np.asarray(record["phases_ps"], dtype=float)
        levels = np.asarray(record["levels_lsb"], dtype=float) * float(record["lsb_mv"])
    except (BenchError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"garbled margin map: {error}") from None
    if phases.shape != (MAP_CODES,) or levels.shape != (MAP_LEVELS,) \
            or not (np.all(np.isfinite(phases)) and np.all(np.isfinite(levels))):
        raise PlotError("a margin map needs 32 finite phases and 8 finite levels")
    if np.any(np.diff(phases) <= 0) or np.any(np.diff(levels) <= 0):
        raise PlotError("the map's phases and levels must rise")
    return phases, levels, errored


def bathtub_curves(record: dict) -> tuple:
    try:
        phases = np.asarray(record["phases_ps"], dtype=float)
        worst = np.asarray(record["worst"], dtype=float)
        slice_7 = np.asarray(record["slice_7"], dtype=float)
        margin = float(record["margin_ui"])
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"garbled bathtub: {error}") from None
    if phases.ndim != 1 or phases.size < 2 or worst.shape != phases.shape or slice_7.shape != phases.shape \
            or not np.all(np.isfinite(np.r_[phases, worst, slice_7])):
        raise PlotError("a bathtub needs equal, finite lists of phases and probabilities")
    return phases, worst, slice_7, margin


def draw(folder: Path, out: Path) -> None:
    phases, levels, errored = scan_grid(read_json(folder / "margin_map.json"))
    tub_phases, worst, slice_7, margin = bathtub_curves(read_json(folder / "bathtub.json"))
    label = run_label(folder)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1.2]})
    upper.pcolormesh(phases, levels, errored, cmap="Greys", vmin=0, vmax=1.6, shading="nearest")
    upper.plot([0], [0], marker="+", color="tab:red", markersize=12)
    upper.set_ylabel("slice 7 threshold\nfrom its trim (mV)")
    upper.set_title(f"Margin scan, errored points dark, and the model's bathtub\n{label}, model", fontsize=9)

    lower.semilogy(tub_phases, np.maximum(worst, 1e-30), color="tab:blue", linewidth=1.6, label="worst slice")
    lower.semilogy(tub_phases, np.maximum(slice_7, 1e-30), color="tab:gray", linewidth=0.8, label="slice 7")
    lower.axhline(TARGET, color="black", linewidth=0.8, linestyle="--")
    lower.annotate(f"{margin:.3f} UI at 1e-12", (0.0, TARGET), xytext=(0, 8), textcoords="offset points",
                   ha="center", fontsize=8)
    lower.set_ylim(1e-30, 1)
    lower.set_ylabel("estimated error probability")
    lower.set_xlabel("sampling phase from the trained code (ps)")
    lower.set_xlim(phases[0] - 5, phases[-1] + 5)
    lower.grid(True, linewidth=0.4)
    lower.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main() -> int:
    parser = argparse.ArgumentParser(description="Draws a model bench's margin scan beside its bathtub.")
    parser.add_argument("--run", required=True, help="corner folder of a model or lane bench run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "margin_scan.png"))
    args = parser.parse_args()
    try:
        draw(Path(args.run), Path(args.out))
    except PlotError as error:
        print(f"plot_margin.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

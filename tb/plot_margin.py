#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_margin.py  margin scan map of the logic bench as a PNG
# ------------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def map_array(record: dict) -> np.ndarray:
    rows = record["rows"]
    if len(rows) != 8 or not all(isinstance(row, int) and 0 <= row < 1 << 32 for row in rows):
        raise ValueError("a margin map holds eight 32-bit rows")
    return np.array([[(row >> code) & 1 for code in range(32)] for row in rows])


def main() -> int:
    parser = argparse.ArgumentParser(description="Draws the margin map that tb/run.py leaves.")
    parser.add_argument("--map", default=str(ROOT / "build" / "logic" / "bench" / "margin_map.json"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "logic_margin_scan.png"))
    parser.add_argument("--commit", help="commit of the bench run, by default HEAD")
    args = parser.parse_args()

    record = json.loads(Path(args.map).read_text())
    errored = map_array(record)
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                           text=True, cwd=ROOT).stdout.strip() or "unknown"

    phases = (np.arange(32) - 16) * record["code_step_ps"]
    levels = np.array(record["levels_lsb"]) * record["lsb_mv"]
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    axes.pcolormesh(phases, levels, errored, cmap="Greys", vmin=0, vmax=1.6, shading="nearest")
    axes.plot([0], [0], marker="+", color="tab:red", markersize=12)
    axes.set_xlabel("phase from the trained code (ps)")
    axes.set_ylabel("slice 7 threshold (mV)")
    axes.set_title(f"Margin scan, errored points dark: tb/run.py, model at design values, {commit}",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_eye.py  latch-input eye of a lane bench record
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane                                                     # noqa: E402
from model import measure, prbs, waves                          # noqa: E402
from model.figures import BlockFigures                          # noqa: E402


class EyeRecordError(RuntimeError):
    """A lane record from which no eye can be drawn."""


@dataclass
class Eye:
    corner: str
    slices: np.ndarray
    sent: np.ndarray
    latch_mv: np.ndarray
    model_mv: np.ndarray
    source: str

    @property
    def height_mv(self) -> float:
        return measure.eye_height_mv(1e-3 * self.latch_mv, self.sent)

    @property
    def model_height_mv(self) -> float:
        return measure.eye_height_mv(1e-3 * self.model_mv, self.sent)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_eye(folder: Path) -> Eye:
    """The compared decisions of a lane bench corner folder.

    A folder of the present bench holds decisions.json. One of an earlier bench
    holds only the waveform, which the bench's own functions read again."""
    folder = Path(folder)
    record = folder / lane.DECISIONS_FILE
    try:
        if record.is_file():
            corner, compared, model_mv = lane.read_decisions(record)
            return Eye(corner, compared.slices, compared.sent, compared.latch_mv, model_mv, record.name)
        return eye_from_waveform(folder)
    except (lane.LaneError, OSError, ValueError) as error:
        raise EyeRecordError(str(error)) from None


def eye_from_waveform(folder: Path) -> Eye:
    wave_path = folder / "lane.txt"
    for path in (wave_path, folder / "lane.sp", folder / "header.spice", folder / "figures.json",
                 folder / "codes.json"):
        if not path.is_file():
            raise EyeRecordError(f"{path} is missing; no decision record and no complete lane run in {folder}")
    name = deck_corner(folder / "lane.sp")
    vcc, vdd = header_supplies(folder / "header.spice")
    corner = lane.Corner(name, vcc, vdd, folder / "header.spice", [], folder)

    wave = waves.read_wrdata(wave_path)
    _, compared = lane.lane_figures(wave, corner.clock_settled + lane.RUN_AFTER, corner)
    figures = BlockFigures.load(folder / "figures.json")
    codes = lane.trained_from(folder / "codes.json", after=False).codes
    model_mv = lane.model_decisions(figures, codes, compared.slices, prbs.prbs7_period(), compared.pattern_offset)
    return Eye(name, compared.slices, compared.sent, compared.latch_mv, model_mv, wave_path.name)


def deck_corner(path: Path) -> str:
    """Corner from the title line that the lane bench gives its deck."""
    match = re.match(r"\* lane at (\S+)[ \t]*$", path.read_text(), re.M)
    if not match:
        raise EyeRecordError(f"{path} does not begin with the lane deck's title line")
    return match[1]


def header_supplies(path: Path) -> tuple:
    """vcc and vdd from the .param lines of a signoff corner header."""
    found = dict(re.findall(r"^\.param\s+(vcc|vdd)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M))
    try:
        return float(found["vcc"]), float(found["vdd"])
    except (KeyError, ValueError):
        raise EyeRecordError(f"{path} gives no vcc and vdd parameters") from None


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

SPREAD = 0.12       # horizontal offset of a slice's model points from its transistor points


def draw(eye: Eye, out: Path, caption: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    jitter = np.linspace(-0.05, 0.05, 5)

    for bit, colour, label in ((1, "tab:blue", "sent 1"), (0, "tab:red", "sent 0")):
        chosen = eye.sent == bit
        offsets = jitter[np.arange(np.count_nonzero(chosen)) % jitter.size]
        axes.plot(eye.slices[chosen] - SPREAD + offsets, eye.latch_mv[chosen], linestyle="none", marker="o",
                  markersize=3.5, color=colour, label=f"{label}, transistors")
        axes.plot(eye.slices[chosen] + SPREAD + offsets, eye.model_mv[chosen], linestyle="none", marker="o",
                  markersize=3.5, markerfacecolor="none", color=colour, alpha=0.7, label=f"{label}, model")

    lowest_one = eye.latch_mv[eye.sent == 1].min()
    highest_zero = eye.latch_mv[eye.sent == 0].max()
    for level in (lowest_one, highest_zero):
        axes.axhline(level, color="black", linewidth=0.6, linestyle="--")
    axes.axhline(0.0, color="grey", linewidth=0.4)
    axes.annotate(f"eye {eye.height_mv:.1f} mV (model {eye.model_height_mv:.1f} mV)",
                  (3.5, (lowest_one + highest_zero) / 2), ha="center", va="center", fontsize=8,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})

    axes.set_xticks(range(lane.SLICES))
    axes.set_xlim(-0.6, lane.SLICES - 0.4)
    axes.set_xlabel("slice")
    axes.set_ylabel("latch input, differential (mV)")
    axes.set_title(f"{caption}, {eye.corner}, {eye.slices.size} decisions", fontsize=8)
    axes.grid(True, axis="y", linewidth=0.4)
    axes.legend(fontsize=7, ncol=2, loc="upper left", bbox_to_anchor=(0.0, -0.17), frameon=False)
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    return out


def main() -> int:
    parser = argparse.ArgumentParser(description="Draws the latch-input eye of one lane bench corner folder.")
    parser.add_argument("--record", required=True, help="the lane bench's corner folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "eye_latch.png"))
    parser.add_argument("--caption", default="Lane bench, schematic with extracted divider",
                        help="run and source named in the plot's title")
    arguments = parser.parse_args()
    try:
        eye = read_eye(Path(arguments.record))
        out = draw(eye, Path(arguments.out), arguments.caption)
    except EyeRecordError as error:
        print(f"plot_eye.py: {error}", file=sys.stderr)
        return 1
    print(f"corner = {eye.corner}")
    print(f"source = {eye.source}")
    print(f"decisions = {eye.slices.size}")
    print(f"eye_mv = {eye.height_mv:.6g}")
    print(f"model_eye_mv = {eye.model_height_mv:.6g}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

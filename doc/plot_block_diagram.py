#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_block_diagram.py  block diagram of the receive lane
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
from matplotlib.patches import FancyBboxPatch       # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# supply domain colours
HBT   = "#dbe8f6"
CMOS  = "#e3f1dc"
LOGIC = "#f6e7cf"
PAD   = "#eeeeee"

# name, label, centre x, centre y, width, fill
BLOCKS = [
    ("data_pads",  "dp, dn",                          0.7, 5.0, 1.0, PAD),
    ("data_term",  "rx_term\nrsil 50 ohm",            2.2, 5.0, 1.4, HBT),
    ("sampler",    "sampler x8\n3 UI track, 5 UI hold", 4.1, 5.0, 1.9, HBT),
    ("vic",        "vic x8\nmirror rails",            6.0, 5.0, 1.4, HBT),
    ("tap",        "tap x32\nfour a slice",          8.0, 5.0, 1.8, HBT),
    ("latch",      "latch x8\noffset_dac x8",         10.1, 5.0, 1.6, HBT),
    ("data_c2c",   "cml2cmos x8",                     12.0, 5.0, 1.5, CMOS),
    ("demux",      "demux\nTSPC 1:4 per slice",       14.0, 3.6, 1.8, CMOS),
    ("logic",      "rx_logic\n1:2, 1:2, rotation,\ntraining, registers", 14.0, 1.2, 2.2, LOGIC),
    ("clock_pads", "cip, cin\ncqp, cqn",              0.7, 2.2, 1.0, PAD),
    ("clock_term", "rx_term x2",                      2.2, 2.2, 1.4, HBT),
    ("clk_amp",    "clk_amp x2\nI and Q",             4.1, 2.2, 1.6, HBT),
    ("interp",     "interp\n6-bit weight DAC",        6.0, 2.2, 1.7, HBT),
    ("div8",       "div8\n8 phases, 1.25 GHz",        8.0, 2.2, 1.8, HBT),
    ("phase_buf",  "phase_buf x8\ntrack, latch clocks", 10.1, 2.2, 1.8, HBT),
    ("clock_c2c",  "cml2cmos x8\ncapture clocks",     12.0, 2.2, 1.5, CMOS),
    ("bias",       "bias\nib, nb, vref to every block", 2.2, 0.5, 2.4, CMOS),
]
HEIGHT = 0.9

# from, to, label, route
LINKS = [
    ("data_pads", "data_term", "", "straight"),
    ("data_term", "sampler", "", "straight"),
    ("sampler", "vic", "", "straight"),
    ("vic", "tap", "", "straight"),
    ("tap", "latch", "", "straight"),
    ("latch", "data_c2c", "", "straight"),
    ("data_c2c", "demux", "d0..d7", "right_down"),
    ("demux", "logic", "q[31:0], clk312", "straight"),
    ("clock_pads", "clock_term", "", "straight"),
    ("clock_term", "clk_amp", "", "straight"),
    ("clk_amp", "interp", "", "straight"),
    ("interp", "div8", "", "straight"),
    ("div8", "phase_buf", "", "straight"),
    ("clock_c2c", "demux", "ck0..ck7", "right_up"),
]


def centre(name: str) -> tuple:
    for block in BLOCKS:
        if block[0] == name:
            return block[2], block[3], block[4]
    raise KeyError(name)


def arrow(axes, start, end, text="", offset=(0.0, 0.15), colour="black", style="-|>"):
    axes.annotate("", xy=end, xytext=start, arrowprops={"arrowstyle": style, "color": colour, "linewidth": 1.0,
                                                         "shrinkA": 0, "shrinkB": 0})
    if text:
        axes.text((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1], text,
                  ha="center", va="bottom", fontsize=6.5, color=colour)


def draw(out: Path) -> Path:
    figure, axes = plt.subplots(figsize=(9.0, 4.6), dpi=100)
    axes.set_xlim(0, 15.4)
    axes.set_ylim(-0.3, 6.2)
    axes.axis("off")

    # blocks
    for name, label, x, y, width, fill in BLOCKS:
        axes.add_patch(FancyBboxPatch((x - width / 2, y - HEIGHT / 2), width, HEIGHT,
                                      boxstyle="round,pad=0.02,rounding_size=0.08", facecolor=fill,
                                      edgecolor="black", linewidth=0.8))
        axes.text(x, y, label, ha="center", va="center", fontsize=7)

    # signal links
    for source, target, text, route in LINKS:
        x0, y0, w0 = centre(source)
        x1, y1, w1 = centre(target)
        if route == "straight" and y0 == y1:
            arrow(axes, (x0 + w0 / 2, y0), (x1 - w1 / 2, y1), text)
        elif route == "straight":
            arrow(axes, (x0, y0 - HEIGHT / 2), (x1, y1 + HEIGHT / 2), text, offset=(0.75, -0.1))
        elif route == "right_down":
            axes.plot([x0 + w0 / 2, x1, x1], [y0, y0, y1 + HEIGHT / 2 + 0.35], color="black", linewidth=1.0)
            arrow(axes, (x1, y1 + HEIGHT / 2 + 0.35), (x1, y1 + HEIGHT / 2))
            axes.text(x0 + w0 / 2 + 0.15, y0 + 0.08, text, fontsize=6.5, va="bottom")
        elif route == "right_up":
            axes.plot([x0 + w0 / 2, x1 - 0.5, x1 - 0.5], [y0, y0, y1 - HEIGHT / 2 - 0.2], color="black",
                      linewidth=1.0)
            arrow(axes, (x1 - 0.5, y1 - HEIGHT / 2 - 0.2), (x1 - 0.5, y1 - HEIGHT / 2))
            axes.text(x0 + w0 / 2 + 0.1, y0 + 0.08, text, fontsize=6.5, va="bottom")

    # clocks up from the phase buffers, and div8's phases to the capture converters
    x_pb, y_pb, _ = centre("phase_buf")
    x_sampler, y_sampler, _ = centre("sampler")
    x_latch, y_latch, _ = centre("latch")
    top = y_pb + HEIGHT / 2
    rail = 3.65
    axes.plot([x_pb - 0.3, x_pb - 0.3], [top, rail], color="tab:blue", linewidth=1.0)
    axes.plot([x_sampler, x_pb - 0.3], [rail, rail], color="tab:blue", linewidth=1.0)
    arrow(axes, (x_sampler, rail), (x_sampler, y_sampler - HEIGHT / 2), colour="tab:blue")
    axes.text(x_sampler + 0.1, rail + 0.05, "trkp/n 0..7", fontsize=6.5, color="tab:blue", va="bottom")
    arrow(axes, (x_pb + 0.3, top), (x_latch + 0.3, y_latch - HEIGHT / 2), colour="tab:blue")
    axes.text(x_pb + 0.4, rail + 0.05, "latp/n 0..7", fontsize=6.5, color="tab:blue", va="bottom")

    x_div, y_div, _ = centre("div8")
    x_cc, y_cc, _ = centre("clock_c2c")
    low = y_div - HEIGHT / 2
    axes.plot([x_div, x_div, x_cc], [low, low - 0.35, low - 0.35], color="black", linewidth=1.0)
    arrow(axes, (x_cc, low - 0.35), (x_cc, y_cc - HEIGHT / 2))
    axes.text(x_div + 0.1, low - 0.3, "ph0..ph7", fontsize=6.5, va="bottom")

    # codes and enables from the logic
    x_logic, y_logic, w_logic = centre("logic")
    x_interp, y_interp, _ = centre("interp")
    codes = y_logic - 0.15
    axes.plot([x_logic - w_logic / 2, x_interp], [codes, codes], color="tab:orange", linewidth=1.0)
    arrow(axes, (x_interp, codes), (x_interp, y_interp - HEIGHT / 2), colour="tab:orange")
    axes.text(x_interp + 0.1, codes + 0.05, "c0..c5", fontsize=6.5, color="tab:orange", va="bottom")
    axes.text(x_logic - w_logic / 2 - 0.1, codes + 0.05, "interpolator code, taps, offsets, en_data, en_clk",
              fontsize=6.5, color="tab:orange", va="bottom", ha="right")
    x_tap, y_tap, _ = centre("tap")
    upper = 5.95
    axes.plot([x_logic + w_logic / 2, x_logic + w_logic / 2 + 0.25, x_logic + w_logic / 2 + 0.25, x_tap],
              [y_logic, y_logic, upper, upper], color="tab:orange", linewidth=1.0)
    arrow(axes, (x_tap, upper), (x_tap, y_tap + HEIGHT / 2), colour="tab:orange")
    arrow(axes, (x_latch, upper), (x_latch, y_latch + HEIGHT / 2), colour="tab:orange")
    axes.text(x_tap + 0.1, upper + 0.04, "taps a, b", fontsize=6.5, color="tab:orange", va="bottom")
    axes.text(x_latch + 0.1, upper + 0.04, "offsets", fontsize=6.5, color="tab:orange", va="bottom")
    axes.text(x_logic, y_logic - HEIGHT / 2 - 0.28, "data[127:0] at 78.125 MHz, register port",
              ha="center", fontsize=6.5)

    # domains
    for index, (fill, label) in enumerate(((HBT, "npn13G2 CML, vcc 2.5 V"), (CMOS, "sg13_lv CMOS, vdd 1.2 V"),
                                           (LOGIC, "SystemVerilog, clk312"))):
        x = 4.2 + 2.9 * index
        axes.add_patch(FancyBboxPatch((x, -0.25), 0.3, 0.22, boxstyle="square,pad=0", facecolor=fill,
                                      edgecolor="black", linewidth=0.6))
        axes.text(x + 0.4, -0.14, label, va="center", fontsize=7)

    figure.tight_layout(pad=0.2)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    return out


def main() -> int:
    parser = argparse.ArgumentParser(description="Draws the block diagram of the receive lane.")
    parser.add_argument("--out", default=str(ROOT / "doc" / "block_diagram.png"))
    arguments = parser.parse_args()
    print(f"wrote {draw(Path(arguments.out))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# plot.py  layout picture of a drawn block
# ------------------------------------------------------------------------------
"""Usage: python layout/plot.py build/gds/div8.gds doc/div8_layout.png"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 900


def plot(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit("no layout: %s" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit("empty layout: %s" % gds)
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, min(height, 1400))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    plot(sys.argv[1], sys.argv[2])

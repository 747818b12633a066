# ----------------------------------------------------------------------------
# plot_layout.py    Picture of a drawn block for the docs
# ----------------------------------------------------------------------------
#
# The pictures doc/BLOCK_layout.png were drawn by `make layout-png`, which
# runs this once for each drawn block after `make layout`.

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 700       # pixels
HEIGHT = 1100      # pixels


# A layout wider than tall gets the frame turned and cut to its own shape,
# because the upright frame would leave a long thin block as a line of pixels.
def frame(box):
    if box.height() >= box.width():
        return WIDTH, HEIGHT
    return WIDTH, max(1, round(WIDTH * box.height() / box.width()))


def main(gds, png):
    layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.zoom_fit()
    size = db.Layout()
    size.read(gds)
    box = size.top_cell().dbbox()
    view.save_image(png, *frame(box))
    print(f"{png}: {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])

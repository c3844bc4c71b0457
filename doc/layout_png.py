import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def draw(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, max(1, round(width * box.height() / box.width())))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python doc/layout_png.py CELL.gds CELL.png [width in pixels]")
    draw(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:]))

#!/usr/bin/env python3
#==============================================================================
# layout_png.py   Picture of a drawn cell from its GDS
#==============================================================================

import os
import sys

import klayout.lay as lay

WIDTH  = 900
MARGIN = 1.12


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    layout, image = sys.argv[1:]
    if not os.path.isfile(layout):
        sys.exit(f"layout_png.py: {layout}: no such layout, run make layout")
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout_png.py: PDK_ROOT is not set")
    colours = os.path.join(os.environ["PDK_ROOT"],
                           "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(layout, 0)
    view.load_layer_props(colours)
    view.max_hier()

    # image shaped like the cell, with a thin margin
    bounds = view.active_cellview().cell.dbbox()
    bounds = bounds.enlarged(bounds.width() * (MARGIN - 1) / 2,
                             bounds.height() * (MARGIN - 1) / 2)
    height = round(WIDTH * bounds.height() / bounds.width())
    view.save_image_with_options(image, WIDTH, height, 0, 0, 0, bounds, False)


if __name__ == "__main__":
    main()

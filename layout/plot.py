"""PNG of a drawn cell, from its GDS, with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    cell = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(cell.enlarged(2, 2))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    height = int(width * (cell.height() + 4) / (cell.width() + 4))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])

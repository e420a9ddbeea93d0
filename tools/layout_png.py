#!/usr/bin/env python3
"""Usage: layout_png.py GDS PNG [WIDTH], a picture of the top cell in the kit's colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = arguments[:2]
    width = int(arguments[2]) if len(arguments) > 2 else 800

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect ratio, so that the PNG stays small
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

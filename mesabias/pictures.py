import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from mesabias import pdk

WIDTH = 700
LONG = 1600
LOWEST = 200


def size(box, width=WIDTH):
    """Width and height of the picture of a cell's box, wider for a long strip so that its rows stay legible."""
    if box.width() <= 0 or box.height() <= 0:
        return width, width
    aspect = box.width() / box.height()
    wide = min(LONG, max(width, round(width * aspect / 3)))
    return wide, min(LONG, max(LOWEST, round(wide / aspect * 1.1)))


def picture(gds, png, width=WIDTH):
    """A PNG of the layout with the kit's layer colours, the whole cell in view."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = pdk.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        raise pdk.KitError(f"the layer properties of the kit are missing: {properties}")
    view.load_layer_props(str(properties))
    view.max_hier()
    wide, high = size(view.active_cellview().cell.dbbox(), width)
    view.resize(wide, high)
    view.zoom_fit()
    view.save_image(str(png), wide, high)
    return png


def main():
    parser = argparse.ArgumentParser(description="pictures of sample cells from their GDS")
    parser.add_argument("folder", help="where the PNG files go")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    for gds in args.gds:
        png = Path(args.folder) / (Path(gds).stem + ".png")
        png.parent.mkdir(parents=True, exist_ok=True)
        print(picture(gds, png))
    return 0


if __name__ == "__main__":
    sys.exit(main())

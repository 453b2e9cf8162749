import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = (22,)   # filler datatype, which would hide the cells under it


def draw(gds, png, width):
    if not Path(gds).is_file():
        raise SystemExit(f"error: no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES))
    for node in view.each_layer():
        if node.source_datatype in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), width, int(width * box.height() / box.width()))
    return box


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    options = parser.parse_args(argv)
    box = draw(options.gds, options.png, options.width)
    print(f"wrote {options.png} ({box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    sys.exit(main())

"""A PNG of a built cell, drawn by KLayout with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1600
# the metals and vias over the devices, so that the picture shows the floorplan and the wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (24, 0), (128, 0)}


def draw(gds, png, width=WIDTH):
    """Writes png from the top cell of gds; a missing file or an empty cell fails."""
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")
    for path in (Path(gds), properties):
        if not path.is_file():
            raise FileNotFoundError(f"no {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    top = view.cellview(0).cell
    if top is None or top.bbox().empty():
        raise ValueError(f"{gds} holds no drawn cell")
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scadiv.picture", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"pixels across (default {WIDTH})")
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.gds, arguments.png, arguments.width)
    except (OSError, ValueError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

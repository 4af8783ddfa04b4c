#!/usr/bin/env python3
"""Render a GDS to a PNG with the sky130 layer colours."""
import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1400, help="pixels; the height follows the layout")
    arguments = parser.parse_args()

    colours = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (arguments.gds, colours):
        if not path.is_file():
            sys.exit(f"layout_png: no file {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        view.load_layout(str(arguments.gds), True)
    except RuntimeError as error:
        sys.exit(f"layout_png: can't read {arguments.gds}: {error}")
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"layout_png: {arguments.gds} draws nothing")
    height = round(arguments.width * box.height() / box.width() * 1.05)
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"wrote {arguments.png} ({arguments.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

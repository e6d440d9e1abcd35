#!/usr/bin/env python3
"""Draws a layout, or a window of it, into a small PNG with the PDK's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width, height, window=None, cell=None):
    if not pathlib.Path(gds).is_file():
        raise SystemExit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if cell:
        if not layout.has_cell(cell):
            raise SystemExit(f"{gds} has no cell {cell}")
        view.select_cell(layout.cell(cell).cell_index(), index)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", default="1600x260", help="width x height in pixels")
    parser.add_argument("--window", help="x0,y0,x1,y1 in um; the whole cell if left out")
    parser.add_argument("--cell", help="draw this cell in place of the top cell")
    args = parser.parse_args(argv)
    width, height = (int(value) for value in args.size.lower().split("x"))
    window = [float(value) for value in args.window.split(",")] if args.window else None
    if window is not None and len(window) != 4:
        raise SystemExit("--window wants x0,y0,x1,y1")
    render(args.gds, args.png, width, height, window, args.cell)
    print(f"{args.png}: {pathlib.Path(args.png).stat().st_size // 1024} KB", file=sys.stderr)


if __name__ == "__main__":
    main()

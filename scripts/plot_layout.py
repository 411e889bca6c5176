#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  renders a layout's GDS to a small PNG
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.exists():
        raise SystemExit(f"plot_layout: no layer properties at {path}")
    return path


def render(gds, cell, png, width, height):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise SystemExit(f"plot_layout: {gds} has no cell {cell}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.active_cellview().cell = layout.cell(cell)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", default="ramp_array")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=580)
    arguments = parser.parse_args()

    if not arguments.gds.exists():
        print(f"plot_layout: {arguments.gds} does not exist; run make layout", file=sys.stderr)
        return 1
    render(arguments.gds, arguments.cell, arguments.png, arguments.width, arguments.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())

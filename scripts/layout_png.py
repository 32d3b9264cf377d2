#!/usr/bin/env python3
"""Draws the bitcell and the lower-left corner of the array as PNG files for doc/."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layers shown: diffusion, taps, poly, contacts, local interconnect, metal 1 and 2, vias, n-well
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}
VIEWS = [
    # cell, file, window in um (None: the whole cell), width in pixels
    ("gundar_bitcell", "gundar_bitcell.png", None, 900),
    ("gundar_array", "gundar_array_corner.png", (-1.0, -0.5, 26.0, 8.0), 1000),
]


def render(gds, cell, window, width, layers, out):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png: {gds} has no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = top.dbbox() if window is None else db.DBox(*window)
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(out), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", default="build/layout", help="folder with gundar_bitcell.gds and gundar_array.gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        raise SystemExit(f"layout_png: no layer properties at {layers}")
    for cell, name, window, width in VIEWS:
        gds = Path(args.layout) / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"layout_png: {gds} is missing (make layout)")
        render(gds, cell, window, width, layers, Path(args.out) / name)
        print(f"wrote {Path(args.out) / name}")


if __name__ == "__main__":
    sys.exit(main())

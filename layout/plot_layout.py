#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py       Picture of a built layout for the documents
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers shown: wells, diffusion, poly, local interconnect, metal 1 to 5, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


def plot(gds, png, cell, width, height, zoom):
    if not gds.is_file():
        raise SystemExit(f"plot_layout.py: {gds}: no such layout")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"plot_layout.py: {LAYER_PROPERTIES}: no layer properties")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"plot_layout.py: {gds}: no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    for entry in view.each_layer():
        entry.visible = (entry.source_layer, entry.source_datatype) in SHOWN

    box = top.dbbox()
    if zoom:
        x1, y1, x2, y2 = zoom
        box = db.DBox(x1, y1, x2, y2)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a built GDS cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="aaf_int1")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=900)
    parser.add_argument("--zoom", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png, arguments.cell, arguments.width, arguments.height, arguments.zoom)
    return 0


if __name__ == "__main__":
    sys.exit(main())

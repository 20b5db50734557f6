#!/usr/bin/env python3
# ==============================================================================
#  plot_layout.py - PNG of a GDS cell through KLayout
# ==============================================================================
"""Render a cell of a GDS file to a small PNG with the kit's layer colours.

Runs under the Python that carries KLayout's module ($PYTHON_EXE on the design
machines), for example:

    $PYTHON_EXE scripts/plot_layout.py build/gds/passim_column.gds doc/column_layout.png
"""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Drawn layers shown; implants, wells and vias beyond Via1 are left out to keep the picture readable
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (30, 0), (31, 0), (50, 0), (67, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="passim_column")
    parser.add_argument("--height", type=int, default=1400, help="image height in pixels")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell(arguments.cell)
    if cell is None:
        sys.exit(f"{arguments.gds} has no cell {arguments.cell}")
    box = cell.dbbox()
    width = max(1, round(arguments.height * box.width() / box.height()))

    # View with the kit's colours, drawn layers only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(arguments.cell)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    output = pathlib.Path(arguments.png)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), width, arguments.height)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

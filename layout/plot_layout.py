#!/usr/bin/env python3
"""Generator of doc/layout_cell.png and doc/layout_array_corner.png: renders the built GDS
(build/gds/mystram_array.gds, from `make layout`) with KLayout and the kit's layer colours.
Run by `make layout-png` with $PYTHON_EXE (the Python that has the klayout module).

    layout_cell.png          one st_cell (flattened view of row 0, column 0) with a margin
    layout_array_corner.png  the lower left corner of the array: wordline ports, edge row, 3 x 4 cells
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, lyp, box, out, width, cell=None):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if cell:
        view.cellview(0).cell_name = cell
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(out, width, height)


def main():
    ap = argparse.ArgumentParser(description="render the array's layout to PNG")
    ap.add_argument("--gds", default="build/gds/mystram_array.gds")
    ap.add_argument("--lyp", default=None, help="the kit's layer properties (default: from $PDK_ROOT)")
    ap.add_argument("--out", default="doc")
    a = ap.parse_args()
    if a.lyp is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("plot_layout: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2, or give --lyp")
        a.lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for f in (a.gds, a.lyp):
        if not os.path.isfile(f):
            sys.exit(f"plot_layout: {f} not found")
    ly = db.Layout()
    ly.read(a.gds)
    cell = ly.cell("st_cell")
    if cell is None:
        sys.exit("plot_layout: no st_cell in the GDS")
    b = cell.dbbox()
    top = ly.cell("mystram_array").dbbox()
    h = (top.height() - 3.0) / 16          # cell pitch: the edge rows add 1.5 um at each end
    w = b.width() - 0.29                   # cell width: the vss line and pad overhang the edges
    render(a.gds, a.lyp, db.DBox(b.left - 0.2, b.bottom - 0.2, b.right + 0.2, b.top + 0.2),
           os.path.join(a.out, "layout_cell.png"), 900, "st_cell")
    render(a.gds, a.lyp, db.DBox(-1.6, -1.7, 2.5 * w, 3.2 * h),
           os.path.join(a.out, "layout_array_corner.png"), 800)


if __name__ == "__main__":
    main()

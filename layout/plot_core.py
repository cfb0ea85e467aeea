#!/usr/bin/env python3
"""Picture of the drawn core"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files written by layout/draw_core.tcl")
    parser.add_argument("--pdk-root", type=Path, required=True)
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args()

    # Place the cells side by side in one layout
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0
    for path in arguments.gds:
        if not path.is_file():
            sys.exit(f"plot_core: {path} is missing")
        print(f"plot_core: reading {path}", file=sys.stderr)
        part = db.Layout()
        part.read(str(path))
        cell = part.cell(path.stem)
        if cell is None:
            sys.exit(f"plot_core: {path} has no cell {path.stem}")
        target = layout.create_cell(path.stem)
        target.copy_tree(cell)
        box = target.bbox()
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(10 / layout.dbu)

    # Render at the size of the whole
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("core")
    view.load_layer_props(str(arguments.pdk_root / LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.output), 1600, 700)
    print(f"plot_core: wrote {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()

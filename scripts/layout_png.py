#!/usr/bin/env python3
"""Draws the core's two layouts side by side into a PNG for the design notes (run with $PYTHON_EXE)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0


def main(argv):
    if len(argv) < 4:
        print("usage: layout_png.py OUT.png LAYER_PROPERTIES.lyp CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    png, properties, sources = argv[1], argv[2], argv[3:]
    layout = db.Layout()
    tops = []
    for source in sources:
        if not os.path.isfile(source):
            print(f"layout_png.py: no layout {source}", file=sys.stderr)
            return 1
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(source)
        new_tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
        if len(new_tops) != 1:
            print(f"layout_png.py: {source} must hold one top cell", file=sys.stderr)
            return 1
        tops.append(new_tops[0])

    # cells side by side, bottoms aligned
    view_cell = layout.create_cell("core_view")
    x = 0.0
    for top in tops:
        box = top.dbbox()
        shift = db.DCplxTrans(1, 0, False, x - box.left, -box.bottom)
        view_cell.insert(db.DCellInstArray(top.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = view_cell
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 600)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Layout plot in the kit's colours"""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (14, 0), (31, 0),
         (8, 25), (10, 25), (30, 25)}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("png")
    ap.add_argument("width", nargs="?", type=int, default=600, help="image width in pixels")
    ap.add_argument("--rotate", action="store_true", help="turn the cell by 90 degrees")
    ap.add_argument("--box", nargs=4, type=float, help="zoom window X1 Y1 X2 Y2 (um)")
    args = ap.parse_args()

    # Load the cell with the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(LYP)
    layout = view.active_cellview().layout()
    cell = layout.cell(args.cell)
    if args.rotate:
        turned = layout.create_cell(args.cell + "_turned")
        turned.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 90, False, 0, 0)))
        cell = turned
    view.active_cellview().cell = cell

    # Show the front-end layers, Metal1-3 and the vias
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()

    # Save the window
    box = db.DBox(*args.box) if args.box else cell.dbbox()
    box = box.enlarged(0.3, 0.3)
    view.zoom_box(box)
    view.save_image(args.png, args.width, max(1, int(args.width * box.height() / box.width())))
    print(f"plot_layout: wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()

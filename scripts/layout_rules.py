#!/usr/bin/env python3
"""Latch-up and wide-metal rules of IHP SG13G2"""
import os
import sys

import numpy as np
import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
USAGE = "    python3 scripts/layout_rules.py GDS [TOPCELL]"
LU_B_UM = 20.0
STEP_UM = 0.01

# Spacing beside wide lines (name, layers, width above, run above, space)
WIDE_RULES = [
    ("m1_e", ["Metal1"], 0.30, 1.0, 0.22),
    ("m1_f", ["Metal1"], 10.0, 10.0, 0.60),
    ("mn_e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("mn_f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("tm2_b", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path, top=None):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as problem:      # KLayout raises RuntimeError on a broken stream
        raise Unreadable(f"{path}: not a readable layout ({str(problem).splitlines()[0]})")
    if top:
        if not layout.has_cell(top):
            raise Unreadable(f"{path}: no cell {top}")
        cell = layout.cell(top)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells; name one")
        cell = layout.cell(tops[0])
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes_of(reg):
    """Rectangles (nm) covering reg: its trapezoids, each by its bounding box."""
    out = []
    for poly in reg.decompose_trapezoids_to_region().each():
        b = poly.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return np.array(out, dtype=float).reshape(-1, 4)


def lu_b(layout, cell):
    """LU.b: every N+ area outside a well lies within 20 um of a substrate tie (P+ Activ in
    pSD outside NWell, holding a Cont)."""
    dbu = layout.dbu
    activ, nwell, psd, cont = (region(layout, cell, layer) for layer in (ACTIV, NWELL, PSD, CONT))
    nplus = (activ - nwell) - psd
    ties = ((activ & psd) - nwell).interacting(cont)
    figures, notes = {}, []
    if nplus.is_empty():
        notes.append("LU.b: no N+ Activ outside NWell; nothing to judge")
        figures["lu_b_violations"] = 0
        return figures, notes
    if ties.is_empty():
        notes.append(f"LU.b: {nplus.count()} N+ pieces and no substrate tie")
        figures["lu_b_violations"] = nplus.count()
        return figures, notes
    # Sample the N+ area on a 10 nm grid, edges included, and measure to the ties' rectangles
    # (a non-Manhattan tie by its bounding box)
    tie_boxes = boxes_of(ties)
    step = max(1, round(STEP_UM / dbu))
    worst, bad = 0.0, 0
    for piece in nplus.each():
        far = 0.0
        for x0, y0, x1, y1 in boxes_of(db.Region(piece)):
            xs = np.unique(np.append(np.arange(x0, x1, step), x1))
            ys = np.unique(np.append(np.arange(y0, y1, step), y1))
            px, py = np.meshgrid(xs, ys)
            px, py = px.ravel()[:, None], py.ravel()[:, None]
            dx = np.maximum(np.maximum(tie_boxes[:, 0] - px, px - tie_boxes[:, 2]), 0)
            dy = np.maximum(np.maximum(tie_boxes[:, 1] - py, py - tie_boxes[:, 3]), 0)
            far = max(far, float(np.hypot(dx, dy).min(axis=1).max()) * dbu)
        worst = max(worst, far)
        if far > LU_B_UM + 1e-9:
            bad += 1
            notes.append(f"LU.b: N+ at {piece.bbox().to_s()} (nm) reaches {far:.3f} um from the nearest substrate tie")
    figures["lu_b_max_um"] = round(worst, 3)
    figures["lu_b_violations"] = bad
    return figures, notes


def wide_rule(layout, cell, name, layers, width, run, space):
    """Spacing beside the wide parts of a line over a facing run longer than the rule's,
    against every facing edge of the same layer (another shape or a notch of the same one)."""
    dbu = layout.dbu
    half = int(round(width / 2 / dbu))
    violations, closest, notes, wide_any = 0, None, [], False
    for layer_name in layers:
        metal = region(layout, cell, METALS[layer_name])
        if metal.is_empty():
            continue
        # parts wider than the limit: a line of exactly the limit vanishes when shrunk by half of it
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_any = True
        wide_edges = metal.edges() & wide.edges()      # the wide parts' outline on the line's own edges
        min_proj = int(round(run / dbu)) + 1            # a run above the limit
        pairs = wide_edges.separation_check(metal.edges(), int(round(2 * space / dbu)), False,
                                            db.Metrics.Projection, None, min_proj, None)
        for pair in pairs.each():
            d = pair.distance() * dbu
            if d <= 0:
                continue
            closest = d if closest is None else min(closest, d)
            if d < space - 1e-9:
                violations += 1
                notes.append(f"{name}: {layer_name} {d:.3f} um beside a line wider than {width} um at "
                             f"{pair.first.bbox().center().x * dbu:.3f}, {pair.first.bbox().center().y * dbu:.3f} um")
    figures = {f"{name}_violations": violations}
    if closest is not None:
        figures[f"{name}_min_space_um"] = round(closest, 4)
    elif not wide_any:
        notes.append(f"{name}: no line wider than {width} um on {', '.join(layers)}")
    else:
        notes.append(f"{name}: no facing metal within {2 * space} um of a wide line over a run above {run} um")
    return figures, notes


def main(argv):
    # Exit 0 when every rule holds, 1 on a violation, 2 on an unreadable GDS or top cell
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except Unreadable as problem:
        print(f"layout_rules: FAIL: {problem}")
        return 2
    print(f"layout_rules: LU.b on {cell.name}", file=sys.stderr, flush=True)
    figures, notes = lu_b(layout, cell)
    for rule in WIDE_RULES:
        print(f"layout_rules: {rule[0]}", file=sys.stderr, flush=True)
        more, said = wide_rule(layout, cell, *rule)
        figures |= more
        notes += said
    print(f"layout_rules: {argv[1]} cell {cell.name}")
    for key, value in figures.items():
        print(f"{key} = {value}")
    for note in notes:
        print(f"  {note}")
    bad = sum(value for key, value in figures.items() if key.endswith("_violations"))
    print(f"layout_rules: {'FAIL' if bad else 'PASS'}: {bad} violations")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Layout rule test cases"""
import os
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def nplus(cell, x, y, w=1.0, h=0.3):
    box(cell, ACTIV, x, y, x + w, y + h)


def tie(cell, x, y):
    """A substrate tie: P+ Activ 0.44 x 0.30 in pSD, one contact."""
    box(cell, ACTIV, x, y, x + 0.44, y + 0.30)
    box(cell, PSD, x - 0.03, y - 0.10, x + 0.47, y + 0.40)
    box(cell, CONT, x + 0.14, y + 0.07, x + 0.30, y + 0.23)


def pair(cell, layer, wide_w, length, gap, narrow_w=0.2, run=None, x=0.0, y=0.0):
    """A wide line (wide_w x length) and a narrow neighbour to its right, facing over run."""
    run = length if run is None else run
    box(cell, layer, x, y, x + wide_w, y + length)
    box(cell, layer, x + wide_w + gap, y, x + wide_w + gap + narrow_w, y + run)


# Draw a near miss of every rule, so that a rule that fires too early fails as one that
# never fires does. Every other case breaks only the rule it names.
def clean(c):
    nplus(c, 0, 0)
    tie(c, 19.5, 0)                                  # N+ far end (x = 1) 18.5 um from the tie
    nplus(c, 0, 5, w=0.3, h=19.6)                    # a strip reaching 19.9 um above the tie row
    tie(c, 0, 24.9)
    pair(c, M1, 0.40, 3.0, 0.22, x=30)               # Metal1: 0.22 beside 0.40 wide: at the limit
    pair(c, M1, 0.40, 3.0, 0.18, run=1.0, x=35)      # 0.18, but a run of exactly 1 um
    pair(c, M1, 0.30, 3.0, 0.18, x=40)               # 0.18 beside a line of exactly 0.30
    pair(c, M1, 12.0, 12.0, 0.60, x=45)              # 0.6 beside 12 um, run 12
    pair(c, M2, 0.50, 3.0, 0.24, x=30, y=20)         # Metal2 0.24 beside 0.5
    pair(c, M3, 0.39, 3.0, 0.21, x=35, y=20)         # Metal3 0.21 beside exactly 0.39
    pair(c, M4, 12.0, 9.0, 0.30, x=45, y=20)         # Metal4 wide, run 9 um only
    pair(c, TM2, 6.0, 60.0, 5.0, narrow_w=2.0, x=70)  # TopMetal2 5 um beside 6 um, run 60
    pair(c, TM2, 6.0, 60.0, 2.0, narrow_w=2.0, run=50.0, x=90)  # 2 um, run exactly 50


CASES = {
    "clean": clean,
    "lu_b_far": lambda c: (nplus(c, 0, 0), tie(c, 21.0, 0)),          # N+ 21 um from the tie at its far end
    "lu_b_partly_far": lambda c: (nplus(c, 0, 0, w=25.0), tie(c, -0.6, 0)),  # one strip, its far end out
    "lu_b_no_tie": lambda c: nplus(c, 0, 0),
    "lu_b_tie_in_nwell": lambda c: (nplus(c, 0, 0), tie(c, 3, 0), box(c, NWELL, 2, -1, 5, 2)),
    "m1_e": lambda c: pair(c, M1, 0.40, 3.0, 0.20),
    "m1_f": lambda c: pair(c, M1, 12.0, 12.0, 0.40),
    "mn_e": lambda c: pair(c, M3, 0.50, 2.0, 0.22),
    "mn_f": lambda c: pair(c, M4, 12.0, 12.0, 0.40),
    "tm2_b": lambda c: pair(c, TM2, 6.0, 60.0, 4.0, narrow_w=2.0),
}


def main():
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        draw(cell)
        layout.write(os.path.join(out, name + ".gds"))
        print(f"make_cases: {name}", flush=True)
    with open(os.path.join(out, "unreadable.gds"), "wb") as f:
        f.write(b"this is not a GDSII stream\n" * 4)
    print(f"make_cases: {len(CASES) + 1} cases in {out}")


if __name__ == "__main__":
    main()

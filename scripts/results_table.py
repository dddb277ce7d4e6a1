#!/usr/bin/env python3
"""Prints the README's table of results from a signoff run.

Reads build/signoff/ankerbit/spec/values.csv (every figure that `signoff run` judged) and the
rows' limits from signoff/ankerbit.limits.toml and signoff/ankerbit.toml, and prints one line
a row: the worst value over corners and samples, where it was, and whether it meets the limit.
Rows with no value in the run are printed as 'not measured'. With several files, a row's values
come from the last file that has that row (a later `signoff sim` of one bench). Usage:
    python3 scripts/results_table.py [VALUES_CSV ...] > table.md
"""
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rows():
    out = []
    for name in ("signoff/ankerbit.limits.toml", "signoff/ankerbit.toml"):
        with open(os.path.join(ROOT, name), "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


def main(argv):
    paths = argv or [os.path.join(ROOT, "build/signoff/ankerbit/spec/values.csv")]
    vals = {}
    for path in paths:
        these = {}
        with open(path) as f:
            for r in csv.DictReader(f):
                these.setdefault(r["row"], []).append((float(r["value"]), r["where"], r["unit"]))
        vals.update(these)
    print("| row | figure | limit | worst | at | status |")
    print("|---|---|---|---|---|---|")
    for s in rows():
        lim = (f"<= {s['max']:g}" if "max" in s else "") + (f">= {s['min']:g}" if "min" in s else "")
        got = vals.get(s["name"])
        if not got:
            print(f"| {s['name']} | {s['figure']} | {lim} {s.get('unit', '')} | - | - | not measured |")
            continue
        worst = max(got) if "max" in s else min(got)
        ok = ("max" not in s or worst[0] <= s["max"]) and ("min" not in s or worst[0] >= s["min"])
        status = ("met" if ok else "missed") + (" (stretch)" if s.get("stretch") else "")
        print(f"| {s['name']} | {s['figure']} | {lim} {s.get('unit', '')} | {worst[0]:g} {worst[2]} "
              f"| {worst[1]} | {status} |")


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
"""dffsh bench windows"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

WHO = "dffsh_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")
REGISTERS = ("data", "addr")
FIGURES = ("tcq_rise_ns", "tcq_fall_ns", "setup_rise_ns", "setup_fall_ns", "hold_rise_ns",
           "hold_fall_ns")
NAMES = tuple(f"{reg}_{fig}" for reg in REGISTERS for fig in FIGURES)


def main():
    log = os.path.join(RUN, "run.log")
    if not os.path.exists(log):
        bw.fail(WHO, f"{log} is missing")
    bw.operating_point(RUN, WHO)
    bw.progress(WHO, f"reading {log}")
    text = open(log, errors="replace").read()
    if "bracket not found" in text:
        bw.fail(WHO, "a bisection did not bracket its boundary (see run.log)")

    # Read every figure exactly once
    got = {}
    for name in NAMES:
        hits = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            bw.fail(WHO, f"{name}: {len(hits)} lines in run.log, expected 1")
        try:
            got[name] = float(hits[0])
        except ValueError:
            bw.fail(WHO, f"{name}: unparsed value {hits[0]!r}")
        # max() below would pass over a nan silently
        if not math.isfinite(got[name]):
            bw.fail(WHO, f"{name}: value {hits[0]!r} is not finite")

    # Take each register's window, then the pins' window from the worse register
    window = {}
    for reg in REGISTERS:
        for side in ("setup", "hold"):
            window[reg, side] = max(got[f"{reg}_{side}_rise_ns"], got[f"{reg}_{side}_fall_ns"])
            print(f"{reg}_{side}_ns = {window[reg, side]:.3f}")
    for side in ("setup", "hold"):
        worse = max(REGISTERS, key=lambda reg: window[reg, side])
        print(f"{side}_ns = {window[worse, side]:.3f}")
        print(f"{side}_addr = {int(worse == 'addr')}")

    cpu = bw.cpu_seconds(RUN, WHO)
    if cpu is None:
        bw.fail(WHO, "no analysis time in run.log")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

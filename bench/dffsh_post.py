#!/usr/bin/env python3
"""Checks the dffsh bench (bench/dffsh.sp): every figure that its four bisections and its
reference run print must be in run.log once, as a number; then adds cpu_s and the window
(setup_ns, hold_ns: the larger of the two data directions). Exits non-zero when a figure is
missing, repeated or unparsed, or when the deck reports a bracket that was not found."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

WHO = "dffsh_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")
NAMES = ("tcq_rise_ns", "tcq_fall_ns", "setup_rise_ns", "setup_fall_ns", "hold_rise_ns", "hold_fall_ns")


def main():
    log = os.path.join(RUN, "run.log")
    if not os.path.exists(log):
        bw.fail(WHO, f"{log} is missing")
    text = open(log, errors="replace").read()
    if "bracket not found" in text:
        bw.fail(WHO, "a bisection did not bracket its boundary (see run.log)")
    got = {}
    for n in NAMES:
        hits = re.findall(rf"^{n} = (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            bw.fail(WHO, f"{n}: {len(hits)} lines in run.log, expected 1")
        try:
            got[n] = float(hits[0])
        except ValueError:
            bw.fail(WHO, f"{n}: unparsed value {hits[0]!r}")
        # max() below would pass over a nan silently
        if not math.isfinite(got[n]):
            bw.fail(WHO, f"{n}: value {hits[0]!r} is not finite")
    print(f"setup_ns = {max(got['setup_rise_ns'], got['setup_fall_ns']):.3f}")
    print(f"hold_ns = {max(got['hold_rise_ns'], got['hold_fall_ns']):.3f}")
    cpu = bw.cpu_seconds(RUN, WHO)
    if cpu is None:
        bw.fail(WHO, "no analysis time in run.log")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

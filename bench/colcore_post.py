#!/usr/bin/env python3
"""Post script of bench colcore: cpu_s, ngspice's analysis time of the run, from run.log.

The deck prints its own figures; this exits non-zero, printing nothing, when run.log holds no
analysis time (the deck did not run to its end) or an ngspice error.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")


def main():
    log = os.path.join(RUN, "run.log")
    if not os.path.exists(log):
        sys.exit("colcore_post: no run.log in " + RUN)
    text = open(log, errors="replace").read()
    if re.search(r"^\s*(error|fatal)\b|timestep too small", text, re.I | re.M):
        sys.exit("colcore_post: ngspice reported an error; see " + log)
    cpu = bw.cpu_seconds(RUN)
    if cpu is None:
        sys.exit("colcore_post: run.log holds no analysis time")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""colcore bench run time"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")


def main():
    log = os.path.join(RUN, "run.log")
    bw.progress("colcore_post", f"reading {log}")
    if not os.path.exists(log):
        sys.exit("colcore_post: no run.log in " + RUN)
    bw.operating_point(RUN, "colcore_post")
    text = open(log, errors="replace").read()
    # Fail on an ngspice error, since the deck prints its own figures
    if re.search(r"^\s*(error|fatal)\b|timestep too small", text, re.I | re.M):
        sys.exit("colcore_post: ngspice reported an error; see " + log)
    cpu = bw.cpu_seconds(RUN)
    if cpu is None:
        sys.exit("colcore_post: run.log holds no analysis time")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

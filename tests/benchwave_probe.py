#!/usr/bin/env python3
"""Probe of bench/benchwave.py for the post-script tests"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import benchwave as bw  # noqa: E402

WHO = "benchwave_probe"
RUN = os.environ.get("SIGNOFF_DIR", ".")
SIGNAL = "v(a)"
LEVEL = 0.5
SPAN = (10e-9, 90e-9)
AT = 31.5e-9
WINDOW = (20e-9, 60e-9)


def main():
    t, w = bw.load(WHO, os.path.join(RUN, "wave.txt"))
    if SIGNAL not in w:
        bw.fail(WHO, f"wave.txt has no {SIGNAL}")
    y = w[SIGNAL]

    # measure with every helper
    try:
        value = bw.at(t, y, AT)
        rises = bw.crossings(t, y, LEVEL, *SPAN, "rise")
        falls = bw.crossings(t, y, LEVEL, *SPAN, "fall")
        both = bw.crossings(t, y, LEVEL, *SPAN)
        samples = bw.window(t, y, *WINDOW)
        mean = bw.average(t, y, *WINDOW)
    except ValueError as e:
        bw.fail(WHO, str(e))

    # print what was found
    print(f"at_v = {value:.6f}")
    print(f"rises = {len(rises)}")
    print(f"falls = {len(falls)}")
    print(f"crossings = {len(both)}")
    for name, found in (("rise", rises), ("fall", falls)):
        if found:
            print(f"first_{name}_ns = {found[0] * 1e9:.4f}")
            print(f"last_{name}_ns = {found[-1] * 1e9:.4f}")
    print(f"window_n = {len(samples)}")
    if samples:
        print(f"window_max = {max(samples):.6f}")
        print(f"window_min = {min(samples):.6f}")
    print(f"average = {mean:.6f}")
    cpu = bw.cpu_seconds(RUN)
    print(f"cpu_found = {int(cpu is not None)}")
    if cpu is not None:
        print(f"cpu_s = {cpu:.4f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""seqpd bench figures"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

WHO = "seqpd_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")
# PD rise and the CLK rise it is measured against (ns)
EVENTS = [(647, 650), (1248, 1250), (1849, 1850), (2449.7, 2450), (3051, 3050), (3670, 3650)]


def main():
    bw.operating_point(RUN, WHO)
    bw.progress(WHO, f"reading {os.path.join(RUN, 'seqpd.txt')}")
    t, w = bw.load(WHO, os.path.join(RUN, "seqpd.txt"))
    for n in ("v(clk)", "v(pd)", "v(pclk)", "v(ready)", "v(clamp)", "v(sleep_m)", "v(q0)"):
        if n not in w:
            bw.fail(WHO, f"seqpd.txt has no {n}")
    half = max(w["v(clk)"]) / 2
    cut = accepted = 0
    offsets = []

    def pin_edge(sig, t0, edge, what):
        c = bw.crossings(t, w[sig], half, t0, t0 + 10e-9, edge)
        if not c:
            bw.fail(WHO, f"no {edge} of {what} through VDD/2 within 10 ns of {t0 * 1e9:.1f} ns")
        return c[0]

    try:
        # Judge each event at its CLK pin edges
        # An access that READY accepted must keep PCLK up and CLAMP and SLEEP_M low until the
        # CLK fall.
        for pd_rise, tk in EVENTS:
            bw.progress(WHO, f"event at {tk} ns")
            tr = pin_edge("v(clk)", (tk - 2) * 1e-9, "rise", "CLK")
            tf = pin_edge("v(clk)", tr + 45e-9, "fall", "CLK")
            if pd_rise < tk:
                offsets.append(tr - pin_edge("v(pd)", (pd_rise - 2) * 1e-9, "rise", "PD"))
            if bw.at(t, w["v(ready)"], tr) < half:
                continue
            accepted += 1
            # PCLK (a kit and2 behind CLK) is up within a few ns at the slow corner
            pclk_low = bw.crossings(t, w["v(pclk)"], half, tr + 10e-9, tf, "fall")
            clamp_up = bw.crossings(t, w["v(clamp)"], half, tr, tf, "rise")
            main_off = bw.crossings(t, w["v(sleep_m)"], half, tr, tf, "rise")
            if pclk_low or clamp_up or main_off or bw.at(t, w["v(pclk)"], tr + 10e-9) < half:
                cut += 1
        # Take Q0's hold after the sensing edge of the last event's read
        tk = EVENTS[-1][1]
        tf = pin_edge("v(clk)", (tk + 45) * 1e-9, "fall", "CLK")
        qf = bw.crossings(t, w["v(q0)"], half, tf, tf + 100e-9, "fall")
        if not qf:
            bw.fail(WHO, "Q0 did not fall after the power-down request of event 6")
        q_hold = qf[0] - tf
    except ValueError as e:
        bw.fail(WHO, str(e))
    if accepted == 0:
        bw.fail(WHO, "no event had READY = 1 at its CLK rise: the bench did not wake")
    print(f"accepted = {accepted}")
    print(f"accepted_cut = {cut}")
    print(f"q_hold_ns = {q_hold * 1e9:.2f}")
    print(f"pd_offset_min_ns = {min(offsets) * 1e9:.2f}")
    print(f"pd_offset_max_ns = {max(offsets) * 1e9:.2f}")
    cpu = bw.cpu_seconds(RUN, WHO)
    if cpu is None:
        bw.fail(WHO, "run.log holds no analysis time: no cpu_s")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

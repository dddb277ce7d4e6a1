#!/usr/bin/env python3
"""Figures of the seqpd bench (bench/seqpd.sp), from seqpd.txt.

For each event (PD rising near the CLK rise t_k): if READY was above VDD/2 at t_k, the access
was accepted and must be carried out whole: PCLK must be above VDD/2 10 ns after t_k and stay there
until the CLK fall (t_k + 50 ns), and CLAMP and SLEEP_M must stay below VDD/2 until that CLK fall.
  accepted_cut  accepted accesses cut short (must be 0)
  accepted      accepted accesses among the events (information)
  q_hold_ns     time from the CLK fall after PD rose (event 6, a read) to Q0 falling through
                VDD/2: the hold time of Q after the sensing edge when PD rises
  cpu_s         ngspice analysis time
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

WHO = "seqpd_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")
# (PD rise, the CLK rise it is measured against), ns
EVENTS = [(647, 650), (1248, 1250), (1849, 1850), (2449.7, 2450), (3051, 3050), (3670, 3650)]


def main():
    t, w = bw.load(WHO, os.path.join(RUN, "seqpd.txt"))
    for n in ("v(clk)", "v(pclk)", "v(ready)", "v(clamp)", "v(sleep_m)", "v(q0)"):
        if n not in w:
            bw.fail(WHO, f"seqpd.txt has no {n}")
    half = max(w["v(clk)"]) / 2
    cut = accepted = 0
    try:
        for pd_rise, tk in EVENTS:
            tr, tf = tk * 1e-9, (tk + 50) * 1e-9
            if bw.at(t, w["v(ready)"], tr) < half:
                continue
            accepted += 1
            # PCLK (a kit and2 behind CLK) is up within a few ns at the slow corner
            pclk_low = bw.crossings(t, w["v(pclk)"], half, tr + 10e-9, tf, "fall")
            clamp_up = bw.crossings(t, w["v(clamp)"], half, tr, tf, "rise")
            main_off = bw.crossings(t, w["v(sleep_m)"], half, tr, tf, "rise")
            if pclk_low or clamp_up or main_off or bw.at(t, w["v(pclk)"], tr + 10e-9) < half:
                cut += 1
        tk = EVENTS[-1][1]
        qf = bw.crossings(t, w["v(q0)"], half, (tk + 50) * 1e-9, (tk + 150) * 1e-9, "fall")
        if not qf:
            bw.fail(WHO, "Q0 did not fall after the power-down request of event 6")
        q_hold = qf[0] - (tk + 50) * 1e-9
    except ValueError as e:
        bw.fail(WHO, str(e))
    if accepted == 0:
        bw.fail(WHO, "no event had READY = 1 at its CLK rise: the bench did not wake")
    print(f"accepted = {accepted}")
    print(f"accepted_cut = {cut}")
    print(f"q_hold_ns = {q_hold * 1e9:.2f}")
    cpu = bw.cpu_seconds(RUN)
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""pdcur bench figures"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

WHO = "pdcur_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")
T0, T1 = 0.3e-6, 1.0e-6        # seven CLK periods, after the settling that follows the operating point


def main():
    bw.operating_point(RUN, WHO)
    bw.progress(WHO, f"reading {os.path.join(RUN, 'pd_tran.txt')}")
    t, w = bw.load(WHO, os.path.join(RUN, "pd_tran.txt"))
    for n in ("v(clk)", "v(xdut.vddp)", "i(vvdd)", "v(xdut.sleep_t)"):
        if n not in w:
            bw.fail(WHO, f"pd_tran.txt has no {n}")
    try:
        vp0 = bw.average(t, w["v(xdut.vddp)"], T0, T0 + 100e-9)
        vp1 = bw.average(t, w["v(xdut.vddp)"], T1 - 100e-9, T1)
        slope = (vp1 - vp0) / ((T1 - T0 - 100e-9) * 1e6) * 1e3   # mV/us
        i_vdd = [-i for i in w["i(vvdd)"]]
        ipd = bw.average(t, i_vdd, T0, T1)
        # Take the quiet current in the middle 30 ns of each CLK low phase, clear of the pin
        # buffer's and the sequencer's edge currents, and q_clk as the charge above it
        quiet = []
        k = int(round(T0 / 100e-9))
        while k * 100e-9 + 40e-9 <= T1:
            quiet.append(bw.average(t, i_vdd, k * 100e-9 + 10e-9, k * 100e-9 + 40e-9))
            k += 1
        iq = sorted(quiet)[len(quiet) // 2]
        q_clk = (ipd - iq) * 100e-9
        asleep = bw.at(t, w["v(xdut.sleep_t)"], T1)
    except ValueError as e:
        bw.fail(WHO, str(e))
    print(f"vddp_mv = {vp1 * 1e3:.1f}")
    print(f"vddp_slope_mv_per_us = {slope:.4f}")
    print(f"asleep_v = {asleep:.3f}")
    # Give no current unless VDDP has settled (DR-13)
    if abs(slope) >= 0.2:
        bw.fail(WHO, f"VDDP moves {slope:.3f} mV/us over {T0 * 1e6:g}-{T1 * 1e6:g} us (>= 0.2): "
                     "no settled power-down current")
    print(f"ipd_na = {ipd * 1e9:.2f}")
    print(f"q_clk_fc = {q_clk * 1e15:.3f}")
    cpu = bw.cpu_seconds(RUN)
    if cpu is None:
        bw.fail(WHO, "run.log holds no analysis time: no cpu_s")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Macro bench figures"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402
import macro_sched as ms  # noqa: E402

WHO = "macro_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")


def rise(k):
    """Nominal CLK rise of cycle k (the source's mid-edge)."""
    return (50 + 100 * k) * 1e-9


def fall(k):
    return (100 + 100 * k) * 1e-9


def pin_rise(t, clk, half, k):
    """The CLK pin's own rise through VDD/2 in cycle k (behind its kit buffer)."""
    c = bw.crossings(t, clk, half, rise(k) - 5e-9, rise(k) + 10e-9, "rise")
    if not c:
        raise ValueError(f"no CLK pin rise near {rise(k) * 1e9:.1f} ns")
    return c[0]


def phase(fname, sched, pd_fall):
    bw.progress(WHO, f"reading {os.path.join(RUN, fname)}")
    t, w = bw.load(WHO, os.path.join(RUN, fname))
    need = ["v(clk)", "v(pd)", "v(ready)", "v(xdut.vddp)", "i(vvdd)", "v(xdut.rden)", "v(xdut.wren)"]
    need += [f"v(q{b})" for b in range(16)]
    for n in need:
        if n not in w:
            bw.fail(WHO, f"{fname} has no {n}")
    vdd = max(w["v(clk)"])
    half = vdd / 2
    try:
        ready_up = bw.crossings(t, w["v(ready)"], half, pd_fall * 1e-9, t[-1], "rise")
        if not ready_up:
            bw.fail(WHO, f"{fname}: READY never rose after PD fell")
        wake = ready_up[0] - pd_fall * 1e-9
        errors, access = 0, []
        acc = [k for k, _ in sched]
        accepted = {k: bw.at(t, w["v(ready)"], rise(k)) > half for k in acc}
        if not any(accepted.values()):
            bw.fail(WHO, f"{fname}: READY was 0 at every access")
        first = min(k for k in acc if accepted[k])
        # Expect the first carried-out access right after READY rose
        order_ok = bw.at(t, w["v(ready)"], rise(first - 1)) < half
        # Count an access dropped after the first, since READY stays 1 once up
        errors += sum(1 for k in acc if k > first and not accepted[k])
        # Judge every Q pin 20 ns after the sensing edge, and take access from the CLK pin's
        # own rise to the last Q crossing
        read_ok = {}
        for k, (ce, we, row, data) in sched:
            if we or not accepted[k]:
                continue
            wrong = False
            for b in range(16):
                q = w[f"v(q{b})"]
                if (bw.at(t, q, fall(k) + 20e-9) > half) != bool((data >> b) & 1):
                    wrong = True
            errors += wrong
            read_ok[row] = read_ok.get(row, True) and not wrong
            t_clk = pin_rise(t, w["v(clk)"], half, k)
            last = [c for b in range(16)
                    for c in bw.crossings(t, w[f"v(q{b})"], half, t_clk, t_clk + 100e-9)]
            if last:
                access.append(max(last) - t_clk)
        # Count each scheduled word never read after READY
        rows_read = {row for k, (ce, we, row, data) in sched if ce and not we}
        errors += len(rows_read - set(read_ok))
        # Take the wake's current from PD falling to READY rising, since the first access's
        # edges belong to the read current
        i_vdd = [-i for i in w["i(vvdd)"]]
        wake_peak = max(bw.window(t, i_vdd, pd_fall * 1e-9, ready_up[0]))
        wake_q = bw.average(t, i_vdd, pd_fall * 1e-9, ready_up[0]) * wake
        # Take VDDP over every sample while READY is 1 after the wake, with no level filter, so
        # a collapse shows (R6)
        vp = w["v(xdut.vddp)"]
        vpw = [v for x, v, r in zip(t, vp, w["v(ready)"]) if x >= ready_up[0] and r > half]
        vddp_release = bw.at(t, vp, pd_fall * 1e-9)
    except ValueError as e:
        bw.fail(WHO, f"{fname}: {e}")
    return dict(wake=wake, errors=errors, access=access, wake_peak=wake_peak, wake_q=wake_q,
                vddp_min=min(vpw) if vpw else None, order_ok=order_ok, vddp_release=vddp_release)


def main():
    bw.operating_point(RUN, WHO)
    # Phase 2 starts VDDP at the power-down level of this corner, and -1 V means the deck has none
    t2, w2 = bw.load(WHO, os.path.join(RUN, "mac2.txt"))
    if "v(xdut.vddp)" not in w2:
        bw.fail(WHO, "mac2.txt has no v(xdut.vddp)")
    if w2["v(xdut.vddp)"][0] < 0:
        bw.fail(WHO, "phase 2 started VDDP at -1 V: the deck has no power-down level for this "
                     "temperature and supply (bench/gen_macro.py, VDDP_PD)")
    vddp_pd = w2["v(xdut.vddp)"][0]
    p1 = phase("mac1.txt", ms.PH1, ms.PD1_FALL)
    p2 = phase("mac2.txt", ms.PH2, ms.PD2_FALL)
    wake_errors = p2["errors"] + (0 if p2["order_ok"] else 1)
    late = (0 if p1["order_ok"] else 1) + (0 if p2["order_ok"] else 1)
    print(f"errors = {p1['errors'] + p2['errors'] + late}")
    print(f"wake_ns = {max(p1['wake'], p2['wake']) * 1e9:.2f}")
    print(f"wake1_ns = {p1['wake'] * 1e9:.2f}")
    print(f"wake2_ns = {p2['wake'] * 1e9:.2f}")
    print(f"wake_errors = {wake_errors}")
    acc = p1["access"] + p2["access"]
    if acc:
        print(f"access_ns = {max(acc) * 1e9:.3f}")
    print(f"inrush_ma = {max(p1['wake_peak'], p2['wake_peak']) * 1e3:.3f}")
    print(f"wake_peak_ua = {p1['wake_peak'] * 1e6:.1f}")
    print(f"wake_pc = {p1['wake_q'] * 1e12:.3f}")
    vmins = [v for v in (p1["vddp_min"], p2["vddp_min"]) if v is not None]
    if len(vmins) < 2:
        bw.fail(WHO, "READY was never 1 in a phase: no vddp_min")
    print(f"vddp_min_mv = {min(vmins) * 1e3:.1f}")

    # Compare VDDP at each PD release with the state its phase claims
    v1, v2 = p1["vddp_release"], p2["vddp_release"]
    off1 = max(0.0, -v1, v1 - vddp_pd)
    off2 = abs(v2 - vddp_pd)
    print(f"vddp_pd_mv = {vddp_pd * 1e3:.2f}")
    print(f"vddp1_release_mv = {v1 * 1e3:.2f}")
    print(f"vddp2_release_mv = {v2 * 1e3:.2f}")
    print(f"vddp_start_mv = {max(off1, off2) * 1e3:.2f}")
    cpu = bw.cpu_seconds(RUN)
    if cpu is None:
        bw.fail(WHO, "run.log holds no analysis time: no cpu_s")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

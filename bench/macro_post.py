#!/usr/bin/env python3
"""Figures of the macro bench (bench/macro.sp), from mac1.txt (phase 1) and mac2.txt (phase 2).

Prints, as 'name = number':
  errors        in both phases: reads carried out (READY = 1 at their CLK rise) with any Q pin
                on the wrong side of VDD/2 20 ns after the sensing edge; words of the schedule
                never read after READY; accesses dropped after the first carried-out one; plus
                one for each phase whose first carried-out access is not right after READY
  wake_ns       worst of the two wakes: PD falling to READY rising through VDD/2
  wake_errors   the same count for phase 2 alone (the reads after the wake that carries data)
  access_ns     worst read: CLK rise to the last crossing of VDD/2 by any Q pin in that cycle
  inrush_ma     peak current drawn from VDD during either wake (PD falling to READY + 50 ns)
  vddp_min_mv   lowest VDDP while RDEN or WREN is above half of VDDP (wordline high)
  cpu_s         ngspice analysis time of the run
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402
import macro_sched as ms  # noqa: E402

WHO = "macro_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")


def rise(k):
    return (50 + 100 * k) * 1e-9


def fall(k):
    return (100 + 100 * k) * 1e-9


def phase(fname, sched, pd_fall):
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
        # the first carried-out access is in the cycle right after READY rose
        order_ok = bw.at(t, w["v(ready)"], rise(first - 1)) < half
        # once READY is 1 it stays 1: an access dropped after the first is an error
        errors += sum(1 for k in acc if k > first and not accepted[k])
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
            last = [c for b in range(16)
                    for c in bw.crossings(t, w[f"v(q{b})"], half, rise(k), rise(k) + 100e-9)]
            if last:
                access.append(max(last) - rise(k))
        # every word that the schedule reads is read at least once after READY
        rows_read = {row for k, (ce, we, row, data) in sched if ce and not we}
        errors += len(rows_read - set(read_ok))
        i_vdd = [-i for i in w["i(vvdd)"]]
        inrush = max(bw.window(t, i_vdd, pd_fall * 1e-9, ready_up[0] + 50e-9))
        vp = w["v(xdut.vddp)"]
        vpw = [v for v, a, b in zip(vp, w["v(xdut.rden)"], w["v(xdut.wren)"])
               if max(a, b) > 0.5 * v and v > half]
    except ValueError as e:
        bw.fail(WHO, f"{fname}: {e}")
    return dict(wake=wake, errors=errors, access=access, inrush=inrush,
                vddp_min=min(vpw) if vpw else None, order_ok=order_ok)


def main():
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
    print(f"inrush_ma = {max(p1['inrush'], p2['inrush']) * 1e3:.3f}")
    vmins = [v for v in (p1["vddp_min"], p2["vddp_min"]) if v is not None]
    if vmins:
        print(f"vddp_min_mv = {min(vmins) * 1e3:.1f}")
    cpu = bw.cpu_seconds(RUN)
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

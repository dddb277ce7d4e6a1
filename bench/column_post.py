#!/usr/bin/env python3
"""Column bench figures"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

WHO = "column_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")
ROWS = 16

# Cycle, row and data of the deck's schedule
WRITES = [(0, 14, 0), (1, 15, 1), (3, 15, 0)] + [(4 + r, r, 1 - r % 2) for r in range(15)]
READS = [(2, 15, 1), (19, 15, 0)]
READ1 = 2
START_ROW = 0                  # the registers start at Q = 0: row 0 is selected before cycle 0
TRIP = 20                      # read with the clock held high: the trip ramps
INIT = [0] * 14 + [1, 0]       # .ic: rows 0..13 preset to the read-1 pattern, 14 and 15 flip
RAMP_UP = (2080e-9, 2230e-9)
RAMP_DOWN = (2230e-9, 2380e-9)


def fail(msg):
    bw.fail("column_post", msg)


def load(name):
    return bw.load("column_post", os.path.join(RUN, name))


def at(ts, ys, t):
    try:
        return bw.at(ts, ys, t)
    except ValueError as e:
        fail(str(e))


crossings = bw.crossings


def first(ts, ys, level, t0, t1, edge, what):
    c = crossings(ts, ys, level, t0, t1, edge)
    if not c:
        fail(f"{what}: no {edge} crossing of {level:.3f} V between {t0*1e9:.1f} and {t1*1e9:.1f} ns")
    return c[0]


def ramp_mean(t, vin, vout, ref):
    """Mean of ref at the vout = vin crossings of the up and down ramps (the lag cancels)."""
    diff = [o - i for i, o in zip(vin, vout)]
    up = crossings(t, diff, 0.0, RAMP_UP[0] + 5e-9, RAMP_UP[1])
    down = crossings(t, diff, 0.0, RAMP_DOWN[0], RAMP_DOWN[1])
    if not up or not down:
        return None
    return 0.5 * (at(t, ref, up[0]) + at(t, ref, down[-1]))


def select_timing(t, v, vdd, vddp, rise, fall):
    """(sel_cover, sel_gap_ns) over the cycles whose registered row differs from the one before.
    The cover is (CKd - PCLK) over (new SEL settled at 90 % - PCLK), and the gap the first enable
    at 10 % minus the old SEL's fall through 10 %, positive when the old select is gone first."""
    row = {k: r for k, r, d in WRITES + READS}
    row[TRIP] = 15
    covers, gaps = [], []
    prev = START_ROW
    for k in range(TRIP + 1):
        new, old = row[k], prev
        prev = new
        if new == old:
            continue
        t0, t1 = rise(k) - 1e-9, fall(k)
        pclk = first(t, v("pclk"), vdd / 2, t0, t1, "rise", f"PCLK, cycle {k}")
        ckd = first(t, v("xctl.ckd"), vddp / 2, pclk, t1, "rise", f"CKd, cycle {k}")
        settled = crossings(t, v(f"sel{new}"), 0.9 * vddp, pclk, t1, "rise")
        if not settled:
            fail(f"SEL{new}, cycle {k}: no rise through 90 % of VDDP before the CLK fall")
        gone = crossings(t, v(f"sel{old}"), 0.1 * vddp, pclk, t1, "fall")
        if not gone:
            fail(f"SEL{old}, cycle {k}: no fall through 10 % of VDDP before the CLK fall")
        enables = [c for n in ("wren", "rden")
                   for c in crossings(t, v(n), 0.1 * vddp, pclk, t1, "rise")[:1]]
        if not enables:
            fail(f"cycle {k}: neither WREN nor RDEN rises through 10 % of VDDP")
        covers.append((ckd - pclk) / (settled[-1] - pclk))
        gaps.append(min(enables) - gone[-1])
    return min(covers), min(gaps)


def main():
    bw.operating_point(RUN, WHO)
    bw.progress(WHO, f"reading {os.path.join(RUN, 'col_tran.txt')}")
    t, tr = load("col_tran.txt")
    v = lambda n: tr[f"v({n})"] if f"v({n})" in tr else fail(f"col_tran.txt has no v({n})")
    vdd = at(t, v("vdd"), 10e-9)
    vddp = at(t, v("vddp"), 10e-9)
    clk = v("clk")
    # Take every edge from the CLK pin, behind its buffer
    rises = crossings(t, clk, vdd / 2, 0, t[-1], "rise")
    falls = crossings(t, clk, vdd / 2, 0, t[-1], "fall")
    if len(rises) != TRIP + 1 or len(falls) != TRIP:
        fail(f"CLK pin: {len(rises)} rises and {len(falls)} falls, expected {TRIP + 1} and {TRIP}")
    rise = lambda k: rises[k]
    fall = lambda k: falls[k]

    # Check all sixteen cells 1 ns before the next CLK rise
    bw.progress(WHO, f"writes, {len(WRITES)} cycles")
    state = list(INIT)
    write_fails, write_t, write_pcb = 0, [], []
    for k, r, d in WRITES:
        flips = state[r] != d
        state[r] = d
        wl = crossings(t, v(f"wwl{r}"), vddp / 2, rise(k), rise(k + 1), "rise")
        if flips:
            qd = [a - b for a, b in zip(v(f"xcol.q{r}"), v(f"xcol.qb{r}"))]
            flip = crossings(t, qd, 0.0, rise(k), rise(k + 1), "rise" if d else "fall")
            write_t.append(flip[0] - wl[0] if wl and flip else None)
        pc = first(t, v("pcb"), vddp / 2, fall(k) - 1e-9, rise(k + 1), "fall", f"PCB, cycle {k}")
        write_pcb.append(pc - fall(k))
        tc = rise(k + 1) - 1e-9
        ok = at(t, v(f"wwl{r}"), tc) < 0.1 * vddp
        for c in range(ROWS):
            q, qb = at(t, v(f"xcol.q{c}"), tc), at(t, v(f"xcol.qb{c}"), tc)
            if (q > vdd / 2) != bool(state[c]) or (qb > vdd / 2) == bool(state[c]):
                ok = False
        if not ok:
            write_fails += 1

    # Count stray wordlines cycle by cycle, the addressed row's other line apart
    bw.progress(WHO, "stray wordlines")
    enabled = {k: ("w", r) for k, r, d in WRITES}
    enabled.update({k: ("r", r) for k, r, d in READS})
    enabled[TRIP] = ("r", 15)
    # the first nanosecond is the uic start (supplies and .ic settle), not a cycle
    edges = [1e-9] + rises + [t[-1]]
    stray, coupled = 0.0, 0.0
    for n in range(len(edges) - 1):
        k = n - 1
        worst = 0.0
        for w in "rw":
            for r in range(ROWS):
                top = max(bw.window(t, v(f"{w}wl{r}"), edges[n], edges[n + 1]))
                if k in enabled and enabled[k][1] == r:
                    if enabled[k][0] != w:
                        coupled = max(coupled, top)
                else:
                    worst = max(worst, top)
        stray = max(stray, worst)
        if worst > 0.1 * vddp:
            write_fails += 1

    # Judge Q 20 ns after LE falls, and take access to Q's last crossing in the cycle
    bw.progress(WHO, f"reads, {len(READS)} cycles")
    misreads, access, le_fall = 0, {0: [], 1: []}, {}
    for k, r, d in READS:
        le_fall[k] = first(t, v("lat_en"), vddp / 2, fall(k) - 1e-9, fall(k) + 30e-9, "fall",
                           f"LE, cycle {k}")
        q = at(t, v("q"), le_fall[k] + 20e-9)
        if (q > vdd / 2) != bool(d):
            misreads += 1
        c = crossings(t, v("q"), vdd / 2, rise(k), rise(k + 1))
        access[d].append(c[-1] - rise(k) if c else None)

    # Check the order of the CLK-fall edges in each read
    order_faults = 0
    for k, r, d in READS:
        t0, t1 = fall(k) - 1e-9, fall(k) + 30e-9
        le50 = le_fall[k]
        le10 = first(t, v("lat_en"), 0.1 * vddp, t0, t1, "fall", f"LE, cycle {k}")
        rd50 = first(t, v("rden"), vddp / 2, t0, t1, "fall", f"RDEN, cycle {k}")
        wl90 = first(t, v(f"rwl{r}"), 0.9 * vddp, t0, t1, "fall", f"RWL{r}, cycle {k}")
        pc50 = first(t, v("pcb"), vddp / 2, t0, t1, "fall", f"PCB, cycle {k}")
        wren_low = at(t, v("wren"), pc50) < vddp / 2
        if not (le50 < rd50 and le10 < wl90 and pc50 > max(le50, rd50) and wren_low):
            order_faults += 1

    # Take the read-1 margin where LE falls
    pcb_off = first(t, v("pcb"), vddp / 2, rise(READ1), fall(READ1), "rise", "PCB off, read-1")
    rbl_sense = at(t, v("rbl"), le_fall[READ1])
    droop = at(t, v("rbl"), pcb_off) - rbl_sense

    # Take the trips on the ramps of the last cycle
    bw.progress(WHO, "trip ramps")
    if at(t, clk, RAMP_DOWN[1] - 1e-9) < vdd / 2 or at(t, v("lat_en"), RAMP_UP[0]) < vddp / 2:
        fail("the clock or LE is not held high through the trip ramps")
    trip = ramp_mean(t, v("rbl"), v("so"), v("rbl"))
    if trip is None:
        fail("the sense inverter's Vin = Vout point was not found on both trip ramps")
    latch_rbl = ramp_mean(t, v("so"), v("xla.x"), v("rbl"))
    latch_so = ramp_mean(t, v("so"), v("xla.x"), v("so"))
    if latch_rbl is None or latch_so is None:
        fail("the latch input stage's Vin = Vout point was not found on both trip ramps")

    bw.progress(WHO, "select timing")
    cover, gap = select_timing(t, v, vdd, vddp, rise, fall)

    print(f"write_fails = {write_fails}")
    print(f"stray_wl_mv = {stray * 1e3:.1f}")
    print(f"coupled_wl_mv = {coupled * 1e3:.1f}")
    if all(w is not None for w in write_t):
        print(f"write_ns = {max(write_t) * 1e9:.3f}")
    else:
        print("column_post: a written cell did not flip after its WWL rose; write_ns not printed",
              file=sys.stderr)
    print(f"misreads = {misreads}")
    edge = {d: None if None in a else max(a) for d, a in access.items()}
    for d in (0, 1):
        if edge[d] is not None:
            print(f"access_read{d}_ns = {edge[d] * 1e9:.3f}")
    if None not in edge.values():
        print(f"access_ns = {max(edge.values()) * 1e9:.3f}")
    print(f"trip_mv = {trip * 1e3:.1f}")
    print(f"read1_margin_mv = {(rbl_sense - trip) * 1e3:.1f}")
    print(f"droop_mv = {droop * 1e3:.2f}")
    print(f"latch_trip_mv = {latch_rbl * 1e3:.1f}")
    print(f"latch_in_trip_mv = {latch_so * 1e3:.1f}")
    print(f"le_delay_ns = {(le_fall[READ1] - fall(READ1)) * 1e9:.3f}")
    print(f"write_pcb_ns = {max(write_pcb) * 1e9:.3f}")
    print(f"order_faults = {order_faults}")
    print(f"sel_cover = {cover:.3f}")
    print(f"sel_gap_ns = {gap * 1e9:.3f}")
    cpu = bw.cpu_seconds(RUN, "column_post")
    if cpu is None:
        fail("run.log holds no analysis time: no cpu_s")
    print(f"cpu_s = {cpu:.1f}")

    # Fail a read whose Q never crossed, once every other figure is out
    missing = [f"read of {d}" for d in (0, 1) if edge[d] is None]
    if missing:
        fail(f"Q made no crossing in the {' and the '.join(missing)}; no access_ns")


if __name__ == "__main__":
    main()

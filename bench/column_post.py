#!/usr/bin/env python3
"""Figures of the column bench (bench/column.sp), read from what the deck wrote in its run folder.

col_tran.txt: the 36-cycle transient, then slow ramps of RBL through a switch (up 3600-4100 ns,
down 4100-4600 ns) that give the trip of the same sense inverter in the same run and sample.
Cycle k: CLK rises at 50 + 100k ns (access), falls at 100 + 100k ns (sensing edge).
Prints, as 'name = number':
  write_fails     writes whose cell does not hold the written value at the end of the write phase
  misreads        reads whose Q pin (after the isolation AND) differs from the written data,
                  20 ns after the sensing edge (latch closed)
  access_ns       worst over the reads: CLK rise to the last crossing of VDD/2 by Q in that cycle
  trip_mv         the sense inverter's trip (Vin = Vout): mean of the up- and down-ramp crossings
  read1_margin_mv RBL at the sensing edge of the read-1 minus trip_mv
  droop_mv        RBL when precharge turns off minus RBL at the sensing edge, read-1
  order_faults    reads whose CLK-fall edges break the order: LE 50 % before RDEN 50 %,
                  LE below 10 % before the read wordline leaves 90 %, precharge (PCB 50 %)
                  only after LE, RDEN and WREN are below 50 %
  cpu_s           ngspice analysis time of the run, when run.log is there to read
Exits non-zero when a file is missing or unreadable, or a required crossing is not found.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
ROWS = 16
# the bench's sequence: (cycle, kind, row, data)
WRITES = [(k, r, 0) for k, r in zip(range(1, 16), range(15))] + [(16, 15, 1)] \
    + [(k, r, 1) for k, r in zip(range(18, 33), range(15))] + [(33, 15, 0)]
READS = [(17, 15, 1), (34, 15, 0)]
READ1 = 17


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


def main():
    t, tr = load("col_tran.txt")
    v = lambda n: tr[f"v({n})"] if f"v({n})" in tr else fail(f"col_tran.txt has no v({n})")
    vdd = at(t, v("vdd"), 10e-9)
    vddp = at(t, v("vddp"), 10e-9)
    rise = lambda k: (50 + 100 * k) * 1e-9
    fall = lambda k: (100 + 100 * k) * 1e-9

    write_fails = 0
    for k, r, d in WRITES:
        q = at(t, v(f"xcol.q{r}"), fall(k) - 0.1e-9)
        if (q > vdd / 2) != bool(d):
            write_fails += 1

    misreads, access = 0, []
    for k, r, d in READS:
        q = at(t, v("q"), fall(k) + 20e-9)
        if (q > vdd / 2) != bool(d):
            misreads += 1
        c = crossings(t, v("q"), vdd / 2, rise(k), rise(k) + 100e-9)
        access.append(c[-1] - rise(k) if c else None)

    order_faults = 0
    for k, r, d in READS:
        t0, t1 = fall(k) - 1e-9, fall(k) + 30e-9
        le50 = first(t, v("lat_en"), vddp / 2, t0, t1, "fall", f"LE, cycle {k}")
        le10 = first(t, v("lat_en"), 0.1 * vddp, t0, t1, "fall", f"LE, cycle {k}")
        rd50 = first(t, v("rden"), vddp / 2, t0, t1, "fall", f"RDEN, cycle {k}")
        rd10 = first(t, v("rden"), 0.1 * vddp, t0, t1, "fall", f"RDEN, cycle {k}")
        wl90 = first(t, v(f"rwl{r}"), 0.9 * vddp, t0, t1, "fall", f"RWL{r}, cycle {k}")
        pc50 = first(t, v("pcb"), vddp / 2, t0, t1, "fall", f"PCB, cycle {k}")
        wren_low = at(t, v("wren"), pc50) < vddp / 2
        if not (le50 < rd50 and le10 < wl90 and pc50 > max(le50, rd50) and wren_low):
            order_faults += 1

    # read-1: RBL at the sensing edge, droop from precharge-off
    pcb_off = first(t, v("pcb"), vddp / 2, rise(READ1), fall(READ1), "rise", "PCB off, read-1")
    rbl_sense = at(t, v("rbl"), fall(READ1))
    droop = at(t, v("rbl"), pcb_off) - rbl_sense

    # trip: SO crossing RBL on the up ramp (3600-4100 ns) and the down ramp (4100-4600 ns)
    diff = [o - i for i, o in zip(v("rbl"), v("so"))]
    up = crossings(t, diff, 0.0, 3605e-9, 4100e-9, "fall")
    down = crossings(t, diff, 0.0, 4100e-9, 4600e-9, "rise")
    if not up or not down:
        fail("the sense inverter's Vin = Vout point was not found on both trip ramps")
    trip = 0.5 * (at(t, v("rbl"), up[0]) + at(t, v("rbl"), down[-1]))

    print(f"write_fails = {write_fails}")
    print(f"misreads = {misreads}")
    if all(a is not None for a in access):
        print(f"access_ns = {max(access) * 1e9:.3f}")
    else:
        print("column_post: Q made no crossing in a read cycle; access_ns not printed", file=sys.stderr)
    print(f"trip_mv = {trip * 1e3:.1f}")
    print(f"read1_margin_mv = {(rbl_sense - trip) * 1e3:.1f}")
    print(f"droop_mv = {droop * 1e3:.2f}")
    print(f"order_faults = {order_faults}")
    cpu = bw.cpu_seconds(RUN)
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

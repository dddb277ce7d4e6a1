#!/usr/bin/env python3
"""Synthetic cases of the post-script tests"""
import math
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
BENCH = os.path.join(ROOT, "bench")
sys.path.insert(0, BENCH)

import column_post  # noqa: E402
import dffsh_post  # noqa: E402
import macro_post  # noqa: E402
import macro_sched  # noqa: E402
import model_measure  # noqa: E402
import modes_post  # noqa: E402
import pdcur_post  # noqa: E402
import seqpd_post  # noqa: E402
import snm_post  # noqa: E402

# Every figure follows by hand from the breakpoints named beside it. Windows, schedules and
# column lists are read from the scripts and decks, so that a rerun follows a change of those.
NS = 1e-9
EDGE = 0.2          # ns, every synthetic edge: a crossing of the half level lies 0.1 ns in
# Draw the clock as a triangle of 50 ns ramps, because the scripts read only its crossings and
# its peak and it needs half the rows of a square wave.
CLOCK = 50.0
VDD = 1.0


def clock_width(fall_delay):
    """Ramp of the clock's edges, square once the fall is delayed more than the rise"""
    return CLOCK if fall_delay == 0.5 else EDGE
CASES = {}


# piecewise-linear traces and the files written from them

class Trace:
    """A signal as (time in ns, level) breakpoints, held flat after the last one."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def level(self):
        return self.points[-1][1]

    def to(self, t, level):
        """A straight line from the last breakpoint to (t, level)."""
        last = self.points[-1][0]
        if t < last - 1e-6:
            raise ValueError(f"breakpoint at {t} ns before {last} ns")
        self.points.append((max(t, last), level))
        return self

    def hold(self, t):
        return self.to(t, self.level())

    def edge(self, t, level, width=EDGE):
        """Hold until t, then ramp to level over width; the midpoint is at t + width / 2."""
        if level != self.level():
            self.hold(t).to(t + width, level)
        return self

    def pulse(self, t0, t1, level, width=EDGE):
        base = self.level()
        return self.edge(t0, level, width).edge(t1, base, width)

    def at(self, t):
        pts = self.points
        if t <= pts[0][0]:
            return pts[0][1]
        for (t0, y0), (t1, y1) in zip(pts, pts[1:]):
            if t0 <= t <= t1:
                return y0 if t1 == t0 else y0 + (y1 - y0) * (t - t0) / (t1 - t0)
        return pts[-1][1]


def number(x):
    text = f"{x:.10g}"
    return "0" if text in ("0", "-0") else text


def wave_text(scale, traces, end):
    """A wrdata file (wr_singlescale, wr_vecnames): the union of the breakpoints as rows."""
    times = sorted({t for tr in traces.values() for t, _ in tr.points if t <= end} | {0.0, end})
    lines = [" ".join([scale] + list(traces))]
    for t in times:
        lines.append(" ".join([number(t * NS)] + [number(tr.at(t)) for tr in traces.values()]))
    return "\n".join(lines) + "\n"


def run_log(*seconds, extra=""):
    text = "Circuit: synthetic\n" + extra
    for s in seconds:
        text += f"\nNo. of Data Rows : 100\nTotal analysis time (seconds) = {s}\n"
    return text


def deck_columns(deck, name):
    """The vectors of a deck's wrdata line for file name (continuation lines joined)."""
    with open(os.path.join(BENCH, deck)) as f:
        text = re.sub(r"\n\+", " ", f.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == "wrdata" and words[1] == name:
            return [w.lower() for w in words[2:]]
    raise SystemExit(f"make_cases: no 'wrdata {name}' in bench/{deck}")


def ordered(deck, name, traces):
    """The traces in the deck's column order; a column without a trace of its own stays at 0."""
    columns = deck_columns(deck, name)
    unknown = set(traces) - set(columns)
    if unknown:
        raise SystemExit(f"make_cases: {name} of bench/{deck} has no {' '.join(sorted(unknown))}")
    return {c: traces.get(c, Trace()) for c in columns}


# garbled copies of a good file

def garble_field(text, row, column, word="x1.0"):
    lines = text.splitlines()
    fields = lines[row].split()
    fields[column] = word
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


def drop_field(text, row):
    lines = text.splitlines()
    lines[row] = " ".join(lines[row].split()[:-1])
    return "\n".join(lines) + "\n"


def drop_column(text, name):
    lines = text.splitlines()
    index = lines[0].split().index(name)
    out = [" ".join(w for i, w in enumerate(line.split()) if i != index) for line in lines]
    return "\n".join(out) + "\n"


def short(text):
    return "\n".join(text.splitlines()[:2]) + "\n"


def add(script, case, note, files, status=0, figures=(), absent=(), command=None):
    """One case: files {name: text}; figures (name, value, tolerance); status 0 or 'fail'."""
    CASES[(script, case)] = dict(note=note, files=files, status=status, figures=list(figures),
                                 absent=list(absent),
                                 command=command or f"bench/{script}.py")


def add_broken(script, name, good, log, row, column, extra=None, command=None, nan=True):
    """The cases that every script must fail: the file missing, short, and garbled.

    nan: a nan field too, for the scripts with a reader of their own (the others read through
    benchwave.load, whose nan case is benchwave's own)."""
    other = dict(extra or {}, **{"run.log": log})
    cases = [("missing_file", f"{name} is not there", None),
             ("short_file", f"{name} holds its header and one data line", short(good)),
             ("garbled_number", f"{name} has a field that is no number in data line {row}",
              garble_field(good, row, column)),
             ("garbled_fields", f"{name} has a field too few in data line {row}",
              drop_field(good, row))]
    if nan:
        cases.append(("garbled_nan", f"{name} has nan in data line {row}",
                      garble_field(good, row, column, "nan")))
    for case, note, text in cases:
        files = dict(other) if text is None else dict(other, **{name: text})
        add(script, case, note, files, "fail", command=command)


# bench/benchwave.py, through tests/benchwave_probe.py

def benchwave_cases():
    # the probe takes at() at 31.5 ns, crossings of 0.5 V over 10-90 ns, and window() and
    # average() over 20-60 ns
    command = "tests/benchwave_probe.py"
    log = run_log(1.25, 2.5)

    def wave(points, end=100.0):
        tr = Trace(points[0][1])
        for t, y in points[1:]:
            tr.to(t, y)
        return wave_text("time", {"v(a)": tr}, end)

    # one pulse: rise 30-32 ns (crossing 31), fall 70-74 ns (crossing 72); samples every 10 ns
    pulse = wave([(0, 0), (10, 0), (20, 0), (30, 0), (32, 1), (40, 1), (50, 1), (60, 1), (70, 1),
                  (74, 0), (80, 0), (90, 0), (100, 0)])
    # mean over 20-60 ns: 1 V ns on the ramp and 28 V ns on the top, over 40 ns
    add("benchwave", "pulse", "one pulse: rise crossing at 31 ns, fall at 72 ns; 1.25 + 2.5 s of "
        "analysis", {"wave.txt": pulse, "run.log": log}, 0, [
            ("at_v", 0.75, 1e-6), ("rises", 1, 0), ("falls", 1, 0), ("crossings", 2, 0),
            ("first_rise_ns", 31.0, 1e-3), ("first_fall_ns", 72.0, 1e-3),
            ("window_n", 6, 0), ("window_max", 1.0, 1e-6), ("window_min", 0.0, 1e-6),
            ("average", 29 / 40, 1e-6), ("cpu_found", 1, 0), ("cpu_s", 3.75, 1e-4)],
        command=command)

    # high at the start: fall 20-22 ns (21), rise 50-54 ns (52), fall 80-82 ns (81)
    dip = wave([(0, 1), (20, 1), (22, 0), (50, 0), (54, 1), (80, 1), (82, 0), (100, 0)])
    # mean over 20-60 ns: 1 V ns (20-22) + 2 V ns (50-54) + 6 V ns (54-60), over 40 ns
    add("benchwave", "dip", "fall at 21 ns, rise at 52 ns, fall at 81 ns; window edges inside "
        "ramps; no run.log", {"wave.txt": dip}, 0, [
            ("at_v", 0.0, 1e-6), ("rises", 1, 0), ("falls", 2, 0), ("crossings", 3, 0),
            ("first_rise_ns", 52.0, 1e-3), ("first_fall_ns", 21.0, 1e-3),
            ("last_fall_ns", 81.0, 1e-3), ("window_n", 4, 0),
            ("average", 9 / 40, 1e-6), ("cpu_found", 0, 0)], ["cpu_s"], command=command)

    # crossings outside the span 10-90 ns are left out, though their segments reach into it:
    # rise 6-12 ns (crossing at 9), fall 88-96 ns (crossing at 92)
    outside = wave([(0, 0), (6, 0), (12, 1), (88, 1), (96, 0), (100, 0)])
    add("benchwave", "outside_span", "rise at 9 ns and fall at 92 ns, both outside 10-90 ns but on "
        "segments that reach into it", {"wave.txt": outside, "run.log": log}, 0, [
            ("rises", 0, 0), ("falls", 0, 0), ("crossings", 0, 0), ("average", 1.0, 1e-6)],
        ["first_rise_ns", "first_fall_ns"], command=command)

    # the run ends at 28 ns, before the probe's time point and window
    add("benchwave", "run_too_short", "the run ends at 28 ns: at() and average() outside the run",
        {"wave.txt": wave([(0, 0), (10, 0), (28, 1)], end=28.0), "run.log": log}, "fail",
        command=command)

    # the time column goes back once: at() would bisect on an unsorted scale
    back = pulse.splitlines()
    back[5], back[6] = back[6], back[5]
    add("benchwave", "time_backwards", "two data lines swapped, so time goes back at 40 ns",
        {"wave.txt": "\n".join(back) + "\n", "run.log": log}, "fail", command=command)

    add("benchwave", "missing_column", "wave.txt without v(a)",
        {"wave.txt": drop_column(pulse, "v(a)"), "run.log": log}, "fail", command=command)
    add("benchwave", "header_only", "wave.txt holds its header alone",
        {"wave.txt": "time v(a)\n", "run.log": log}, "fail", command=command)
    add("benchwave", "empty_file", "wave.txt is empty",
        {"wave.txt": "", "run.log": log}, "fail", command=command)
    add("benchwave", "garbled_log", "run.log's analysis time is no number",
        {"wave.txt": pulse, "run.log": "Total analysis time (seconds) = 1.2.5\n"}, "fail",
        command=command)
    add_broken("benchwave", "wave.txt", pulse, log, 3, 1, command=command)


# bench/snm_post.py

SNM_POINTS = 200


def snm_sweep(marks):
    """Sweep points 0..1: SNM_POINTS even steps plus a pair 1e-6 either side of each mark."""
    xs = {i / SNM_POINTS for i in range(SNM_POINTS + 1)}
    for m in marks:
        xs |= {m - 1e-6, m + 1e-6}
    return sorted(xs)


def snm_text(vdd, trip_a, trip_b, flip_wbl, start_q=1, dent=False):
    """Butterfly of two ideal inverters that switch at trip_a (QB side) and trip_b (Q side),
    each across 2 uV of the sweep; the write copy flips where WBL passes flip_wbl. dent: the
    QB-side inverter's output sags to half the supply for Q between 0.2 and 0.25 V, so that
    its curve is not monotonic."""
    marks = [trip_a / vdd, trip_b / vdd]
    x_flip = None if flip_wbl is None else (1 - flip_wbl / vdd) / 1.1
    if x_flip is not None:
        marks.append(x_flip)
    xs = snm_sweep(marks)

    def inverter(v, trip):
        lo, hi = trip - 1e-6 * vdd, trip + 1e-6 * vdd
        if v <= lo:
            return vdd
        if v >= hi:
            return 0.0
        return vdd * (hi - v) / (hi - lo)

    rows = [" ".join(["v-sweep"] + snm_post.COLS)]
    for x in xs:
        q = x * vdd
        wbl = vdd * (1 - 1.1 * x)
        if x_flip is None or x <= x_flip - 1e-6:
            qw, qbw = vdd * start_q, vdd * (1 - start_q)
        elif x >= x_flip + 1e-6:
            qw, qbw = 0.0, vdd
        else:
            f = (x - x_flip + 1e-6) / 2e-6
            qw, qbw = vdd * (1 - f), vdd * f
        qba = 0.5 * vdd if dent and 0.2 < q < 0.25 else inverter(q, trip_a)
        values = [x, q, qba, inverter(q, trip_b), q, wbl, qw, qbw]
        rows.append(" ".join(number(v) for v in values))
    return "\n".join(rows) + "\n"


def snm_cases():
    log = run_log(0.42)
    vdd = 1.2
    # the lobes of two ideal inverters are rectangles: Q = 0 lobe trip_a wide and vdd - trip_b
    # high, Q = 1 lobe vdd - trip_a wide and trip_b high; the largest square is the shorter side
    good = snm_text(vdd, 0.5, 0.8, 0.15)
    add("snm_post", "lobe1_worst", "trips 0.5 and 0.8 V at 1.2 V: lobes 400 and 700 mV; flip at "
        "WBL = 150 mV", {"snm.dat": good, "run.log": log}, 0, [
            ("snm_lobe1_mv", 400.0, 0.05), ("snm_lobe2_mv", 700.0, 0.05), ("hold_mv", 400.0, 0.05),
            ("write_margin_mv", 150.0, 0.05), ("cpu_s", 0.42, 1e-6)])
    add("snm_post", "lobe2_worst", "trips 0.8 and 0.5 V: lobes 700 and 400 mV; flip at WBL = "
        "-60 mV (assist needed)", {"snm.dat": snm_text(vdd, 0.8, 0.5, -0.06), "run.log": log}, 0, [
            ("snm_lobe1_mv", 700.0, 0.05), ("snm_lobe2_mv", 400.0, 0.05), ("hold_mv", 400.0, 0.05),
            ("write_margin_mv", -60.0, 0.05)])
    add("snm_post", "tall_lobes", "trips 0.3 and 0.2 V: lobe 1 300 x 1000 mV, lobe 2 900 x 200 mV",
        {"snm.dat": snm_text(vdd, 0.3, 0.2, 0.35), "run.log": log}, 0, [
            ("snm_lobe1_mv", 300.0, 0.05), ("snm_lobe2_mv", 200.0, 0.05), ("hold_mv", 200.0, 0.05),
            ("write_margin_mv", 350.0, 0.05)])
    add("snm_post", "no_write", "the write copy never flips: no write_margin_mv, the hold figures "
        "stand", {"snm.dat": snm_text(vdd, 0.5, 0.8, None), "run.log": log}, 0, [
            ("hold_mv", 400.0, 0.05)], ["write_margin_mv"])
    add("snm_post", "write_copy_at_zero", "the write copy starts holding Q = 0",
        {"snm.dat": snm_text(vdd, 0.5, 0.8, None, start_q=0), "run.log": log}, "fail")
    add("snm_post", "curve_not_monotonic", "the QB-side inverter's output sags and recovers "
        "between Q = 0.2 and 0.25 V", {"snm.dat": snm_text(vdd, 0.5, 0.8, 0.15, dent=True),
                                       "run.log": log}, "fail")
    add("snm_post", "ngspice_error", "run.log holds 'Error: ...' from ngspice",
        {"snm.dat": good, "run.log": "Error: no such vector v(qw)\n" + log}, "fail")
    add("snm_post", "no_log", "no run.log: no cpu_s", {"snm.dat": good}, "fail")
    add("snm_post", "missing_column", "snm.dat without v(qbw)",
        {"snm.dat": drop_column(good, "v(qbw)"), "run.log": log}, "fail")
    add_broken("snm_post", "snm.dat", good, log, 50, 3)


# bench/pdcur_post.py: CLK rises at 50 + 100k ns, falls at 100k ns

def pdcur_window():
    """The script's averaging window in ns, rounded: 1e-6 / NS is a hair below 1000, and the
    period loops below would drop the last period."""
    return round(pdcur_post.T0 / NS, 6), round(pdcur_post.T1 / NS, 6)


def pdcur_wave(i_low, i_high, slope_mv_us, end_ns=None, spike=None, outside=1e-6):
    """VDD current i_low in the CLK low phase and i_high over 51-99 ns of each period (1 ns
    ramps); outside the window T0..T1 (before T0 - 50 ns and after T1) it is 'outside' amps.
    VDDP is 200 mV plus slope_mv_us from T0. spike: (period, amps) added in one quiet window."""
    t0, t1 = pdcur_window()
    end = t1 if end_ns is None else end_ns
    clk, cur, vddp, sleep = Trace(), Trace(-outside), Trace(0.2), Trace(0.8)
    k = 0
    while 100 * k < end:
        base = 100 * k
        clk.edge(base + 50 - CLOCK / 2, VDD, CLOCK).edge(base + 100 - CLOCK / 2, 0.0, CLOCK)
        k += 1
    cur.hold(t0 - 60).to(t0 - 50, -i_low)
    k = int(round(t0 / 100)) - 1
    while 100 * k + 100 <= t1:
        base = 100 * k
        if spike and spike[0] == k:
            cur.hold(base + 20).to(base + 22.5, -(i_low + spike[1])).to(base + 25, -i_low)
        cur.hold(base + 50).to(base + 51, -i_high).hold(base + 99).to(base + 100, -i_low)
        k += 1
    cur.hold(t1).to(t1 + 10, -outside)
    vddp.hold(t0).to(t1, 0.2 + slope_mv_us * 1e-3 * (t1 - t0) / 1000)
    traces = {"v(clk)": clk, "v(xdut.vddp)": vddp, "i(vvdd)": cur, "v(xdut.sleep_t)": sleep}
    return wave_text("time", ordered("pdcur.sp", "pd_tran.txt", traces), end)


def pdcur_cases():
    log = run_log(864.2)
    t0, t1 = pdcur_window()
    periods = (t1 - t0) / 100
    # per period: 5 nA throughout, 20 nA more for 48 ns plus two 1 ns ramps (49 ns in all)
    extra = 20e-9 * 49 / 100
    ipd = 5e-9 + extra
    vddp_end = 200 + 0.1 * (t1 - 50 - t0) / 1000        # mV, VDDP at T1 - 50 ns
    good = pdcur_wave(5e-9, 25e-9, 0.1)
    add("pdcur_post", "settled", f"5 nA in CLK low, 25 nA in CLK high, {periods:.0f} periods; "
        "1 uA outside the window; VDDP rises 0.1 mV/us", {"pd_tran.txt": good, "run.log": log}, 0, [
            ("ipd_na", ipd * 1e9, 0.005), ("q_clk_fc", extra * 100e-9 * 1e15, 0.0005),
            ("vddp_mv", vddp_end, 0.05), ("vddp_slope_mv_per_us", 0.1, 5e-5),
            ("asleep_v", 0.8, 5e-4), ("cpu_s", 864.2, 0.05)])
    add("pdcur_post", "falling_vddp", "VDDP falls 0.15 mV/us: the slope keeps its sign",
        {"pd_tran.txt": pdcur_wave(5e-9, 25e-9, -0.15), "run.log": log}, 0, [
            ("vddp_slope_mv_per_us", -0.15, 5e-5), ("ipd_na", ipd * 1e9, 0.005)])
    # one quiet window with a 5 ns triangle of 100 nA: the median of the quiet windows ignores
    # it, the mean current takes 0.25 fC more over the window
    spike = 0.25e-15 / ((t1 - t0) * NS)
    first = int(round(t0 / 100))
    last = int(round(t1 / 100)) - 1
    for name, k in (("spike_first", first), ("spike_last", last)):
        add("pdcur_post", name, f"a 100 nA, 5 ns spike in the quiet window of period {k}",
            {"pd_tran.txt": pdcur_wave(5e-9, 25e-9, 0.1, spike=(k, 100e-9)), "run.log": log}, 0, [
                ("ipd_na", (ipd + spike) * 1e9, 0.005),
                ("q_clk_fc", (extra + spike) * 100e-9 * 1e15, 0.0005)])
    add("pdcur_post", "moving_vddp", "VDDP rises 0.3 mV/us: no settled current",
        {"pd_tran.txt": pdcur_wave(5e-9, 25e-9, 0.3), "run.log": log}, "fail", [], ["ipd_na"])
    add("pdcur_post", "sinking_vddp", "VDDP falls 0.3 mV/us: no settled current",
        {"pd_tran.txt": pdcur_wave(5e-9, 25e-9, -0.3), "run.log": log}, "fail", [], ["ipd_na"])
    add("pdcur_post", "run_too_short", f"the run ends at {t1 - 500:.0f} ns, before T1",
        {"pd_tran.txt": pdcur_wave(5e-9, 25e-9, 0.1, end_ns=t1 - 500), "run.log": log}, "fail")
    add("pdcur_post", "no_log", "no run.log: no cpu_s", {"pd_tran.txt": good}, "fail")
    add("pdcur_post", "missing_column", "pd_tran.txt without i(vvdd)",
        {"pd_tran.txt": drop_column(good, "i(vvdd)"), "run.log": log}, "fail")
    add_broken("pdcur_post", "pd_tran.txt", good, log, 40, 3, nan=False)


# bench/seqpd_post.py: CLK rises at 50 + 100k ns, falls at 100k ns

SEQPD_END = 3850.0


def seqpd_wave(pd_delay, ready_at, q_fall=2.5, clamp_early=(), main_early=(), pclk_short=(),
               clamp_fall=(), clk_missing=None, q_stays=False, fall_delay=0.5):
    """CLK pin rises 0.5 ns and falls fall_delay after the nominal edges; the PD pin's rise
    crosses pd_delay[i] ns after event i's nominal rise; READY high at the events in ready_at;
    Q0 falls q_fall ns after the CLK fall of the last event. clamp_early, main_early,
    pclk_short: events cut short by CLAMP or SLEEP_M rising or PCLK falling mid-access;
    clamp_fall: events where CLAMP, high before, falls mid-access."""
    clk, pd, pclk, ready, clamp, sleep_m, sleep_t, q0 = (Trace() for _ in range(8))
    pd = Trace(VDD)
    width = clock_width(fall_delay)
    k = 0
    while 50 + 100 * k < SEQPD_END:
        if k != clk_missing:
            clk.edge(50 + 100 * k + 0.5 - width / 2, VDD, width)
        clk.edge(100 + 100 * k + fall_delay - width / 2, 0.0, width)
        k += 1
    pd.edge(152, 0.0)
    last = len(seqpd_post.EVENTS) - 1
    for i, (pd_rise, tk) in enumerate(seqpd_post.EVENTS):
        up = i in ready_at
        ready.edge(tk - 60, VDD if up else 0.0)
        if i in clamp_fall:
            clamp.edge(tk - 40, VDD)
        if up:
            pclk.edge(tk + 1, VDD)
            if i in pclk_short:
                pclk.edge(tk + 30, 0.0)
            else:
                pclk.edge(tk + 51, 0.0)
        if i in clamp_early:
            clamp.edge(tk + 20, VDD)
        if i in main_early:
            sleep_m.edge(tk + 25, VDD)
        if i in clamp_fall:
            clamp.edge(tk + 20, 0.0)
        pd.edge(pd_rise + pd_delay[i] - EDGE / 2, VDD)
        if i == last:
            q0.edge(tk + 10, VDD)
            if not q_stays:
                q0.edge(tk + 50 + fall_delay + q_fall - EDGE / 2, 0.0)
            break
        clamp.edge(tk + 60, VDD)
        sleep_m.edge(tk + 61, VDD)
        ready.edge(tk + 62, 0.0)
        pd.edge(tk + 90, 0.0)
        clamp.edge(tk + 130, 0.0)
        sleep_m.edge(tk + 131, 0.0)
    traces = {"v(clk)": clk, "v(pd)": pd, "v(pclk)": pclk, "v(ready)": ready, "v(clamp)": clamp,
              "v(sleep_m)": sleep_m, "v(sleep_t)": sleep_t, "v(q0)": q0}
    return wave_text("time", ordered("seqpd.sp", "seqpd.txt", traces), SEQPD_END)


def seqpd_cases():
    log = run_log(11.5)
    events = seqpd_post.EVENTS
    before = [i for i, (p, tk) in enumerate(events) if p < tk]
    # the CLK pin crosses 0.5 ns after tk, the PD pin pd_delay after its nominal rise
    def offsets(delay):
        return [tk + 0.5 - (p + delay[i]) for i, (p, tk) in enumerate(events) if i in before]

    delay = [0.3] * len(events)
    all_ready = range(len(events))
    good = seqpd_wave(delay, all_ready)
    found = offsets(delay)
    add("seqpd_post", "all_accepted", "every event accepted, none cut; PD pin 0.3 ns behind its "
        "source, CLK pin 0.5 ns; Q0 falls 2.5 ns after the last CLK fall",
        {"seqpd.txt": good, "run.log": log}, 0, [
            ("accepted", len(events), 0), ("accepted_cut", 0, 0), ("q_hold_ns", 2.5, 0.005),
            ("pd_offset_min_ns", min(found), 0.005), ("pd_offset_max_ns", max(found), 0.005),
            ("cpu_s", 11.5, 0.05)])
    # PD pin delays that turn the offsets round: the largest offset at the last event before tk
    turned = [2.5, 0.5, -0.5, -1.9] + [0.3] * (len(events) - 4)
    found = offsets(turned)
    add("seqpd_post", "offsets_reversed", "PD pin delays 2.5, 0.5, -0.5 and -1.9 ns: the least "
        "offset first, the largest last; the CLK pin falls 0.8 ns after its source, Q0 4.25 ns "
        "after that",
        {"seqpd.txt": seqpd_wave(turned, all_ready, q_fall=4.25, fall_delay=0.8),
         "run.log": log}, 0, [
            ("pd_offset_min_ns", min(found), 0.005), ("pd_offset_max_ns", max(found), 0.005),
            ("q_hold_ns", 4.25, 0.005)])
    refused = [1, 4]
    add("seqpd_post", "two_refused", "READY low at events 2 and 5: four accepted",
        {"seqpd.txt": seqpd_wave(delay, [i for i in all_ready if i not in refused]),
         "run.log": log}, 0, [("accepted", len(events) - 2, 0), ("accepted_cut", 0, 0)])
    add("seqpd_post", "cut_short", "CLAMP rises mid-access at event 1, SLEEP_M at event 2, "
        "PCLK falls early at event 4", {
            "seqpd.txt": seqpd_wave(delay, all_ready, clamp_early=[0], main_early=[1],
                                    pclk_short=[3]), "run.log": log}, 0, [
            ("accepted", len(events), 0), ("accepted_cut", 3, 0)])
    add("seqpd_post", "clamp_falls", "CLAMP high before event 3 falls mid-access: a fall, not a "
        "rise, so nothing is cut", {"seqpd.txt": seqpd_wave(delay, all_ready, clamp_fall=[2]),
                                    "run.log": log}, 0, [("accepted_cut", 0, 0)])
    add("seqpd_post", "none_accepted", "READY low at every event: the bench did not wake",
        {"seqpd.txt": seqpd_wave(delay, []), "run.log": log}, "fail")
    add("seqpd_post", "q_stays", "Q0 never falls after the last event",
        {"seqpd.txt": seqpd_wave(delay, all_ready, q_stays=True), "run.log": log}, "fail")
    missing = (events[2][1] - 50) // 100
    add("seqpd_post", "clk_edge_missing", f"no CLK rise in cycle {missing:.0f} (event 3)",
        {"seqpd.txt": seqpd_wave(delay, all_ready, clk_missing=missing), "run.log": log}, "fail")
    add("seqpd_post", "no_log", "no run.log: no cpu_s", {"seqpd.txt": good}, "fail")
    add("seqpd_post", "missing_column", "seqpd.txt without v(clamp)",
        {"seqpd.txt": drop_column(good, "v(clamp)"), "run.log": log}, "fail")
    add_broken("seqpd_post", "seqpd.txt", good, log, 30, 4, nan=False)


# bench/dffsh_post.py: run.log alone

def dffsh_log(values, seconds=(3.5, 40.25), extra=""):
    """run.log with the figures in dffsh_post.NAMES order: for the data register, then the
    address register, tcq rise and fall, setup rise and fall, hold rise and fall. A value of
    None leaves its line out."""
    lines = [f"{name} = {value}" for name, value in zip(dffsh_post.NAMES, values)
             if value is not None]
    return run_log(*seconds, extra="\n".join(lines) + "\n" + extra)


def dffsh_cases():
    # the address register's setup and the data register's hold are the worse
    base = [4.65, 4.88, 1.25, 0.75, -0.3, -0.1,
            5.05, 5.37, 1.40, 1.60, -0.5, -0.2]
    add("dffsh_post", "addr_setup_data_hold", "data register: setup 1.25 (rise) and 0.75 ns, hold "
        "-0.3 (rise) and -0.1 ns; address register: setup 1.4 and 1.6 (fall) ns, hold -0.5 and "
        "-0.2 ns", {"run.log": dffsh_log(base)}, 0, [
            ("data_setup_ns", 1.25, 5e-4), ("data_hold_ns", -0.1, 5e-4),
            ("addr_setup_ns", 1.6, 5e-4), ("addr_hold_ns", -0.2, 5e-4),
            ("setup_ns", 1.6, 5e-4), ("setup_addr", 1, 0),
            ("hold_ns", -0.1, 5e-4), ("hold_addr", 0, 0), ("cpu_s", 43.75, 0.05)])
    add("dffsh_post", "data_setup_addr_hold", "data register: setup 0.75 and 1.25 (fall) ns, hold "
        "0.4 (rise) and 0.2 ns; address register: setup 1.1 (rise) and 0.9 ns, hold 0.3 and 0.6 "
        "(fall) ns", {"run.log": dffsh_log([4.65, 4.88, 0.75, 1.25, 0.4, 0.2,
                                             5.05, 5.37, 1.1, 0.9, 0.3, 0.6])}, 0, [
            ("data_setup_ns", 1.25, 5e-4), ("data_hold_ns", 0.4, 5e-4),
            ("addr_setup_ns", 1.1, 5e-4), ("addr_hold_ns", 0.6, 5e-4),
            ("setup_ns", 1.25, 5e-4), ("setup_addr", 0, 0),
            ("hold_ns", 0.6, 5e-4), ("hold_addr", 1, 0)])
    add("dffsh_post", "missing_file", "no run.log", {}, "fail")
    add("dffsh_post", "short_file", "run.log holds one figure line",
        {"run.log": "data_tcq_rise_ns = 4.65\nTotal analysis time (seconds) = 1.0\n"}, "fail")
    add("dffsh_post", "missing_addr_figure", "addr_hold_fall_ns is not printed",
        {"run.log": dffsh_log(base[:11] + [None])}, "fail")
    add("dffsh_post", "missing_data_figure", "data_setup_rise_ns is not printed",
        {"run.log": dffsh_log(base[:2] + [None] + base[3:])}, "fail")
    add("dffsh_post", "garbled_number", "addr_hold_fall_ns is no number",
        {"run.log": dffsh_log(base[:11] + ["-0.2x"])}, "fail")
    add("dffsh_post", "garbled_nan", "data_hold_fall_ns is nan",
        {"run.log": dffsh_log(base[:5] + ["nan"] + base[6:])}, "fail")
    add("dffsh_post", "garbled_fields", "addr_setup_fall_ns has no value",
        {"run.log": dffsh_log(base[:9] + [""] + base[10:])}, "fail")
    add("dffsh_post", "repeated", "addr_setup_rise_ns printed twice",
        {"run.log": dffsh_log(base, extra="addr_setup_rise_ns = 0.5\n")}, "fail")
    add("dffsh_post", "bracket_not_found", "the deck reports a bisection without a bracket",
        {"run.log": dffsh_log(base, extra="dffsh: addr register, kind 1: bracket not found for "
                                           "direction 1\n")}, "fail")
    add("dffsh_post", "no_analysis_time", "run.log holds no analysis time",
        {"run.log": dffsh_log(base, seconds=())}, "fail")
    add("dffsh_post", "garbled_log", "the analysis time is no number",
        {"run.log": dffsh_log(base, seconds=("4.0.1",))}, "fail")


# bench/colcore_post.py: run.log alone

def colcore_cases():
    figures = "rbl_cap_ff = 31.2\nread0_ns = 2.1\n"
    add("colcore_post", "one_analysis", "one analysis of 12.3 s",
        {"run.log": run_log(12.3, extra=figures)}, 0, [("cpu_s", 12.3, 0.05)])
    add("colcore_post", "two_analyses", "two analyses, 12.3 and 4.5 s, summed",
        {"run.log": run_log(12.3, 4.5, extra=figures)}, 0, [("cpu_s", 16.8, 0.05)])
    add("colcore_post", "missing_file", "no run.log", {}, "fail")
    add("colcore_post", "short_file", "run.log holds one line and no analysis time",
        {"run.log": "Circuit: synthetic\n"}, "fail")
    add("colcore_post", "garbled_number", "the analysis time is no number",
        {"run.log": run_log("12.3s", extra=figures)}, "fail")
    add("colcore_post", "garbled_nan", "the analysis time is nan",
        {"run.log": run_log("nan", extra=figures)}, "fail")
    add("colcore_post", "ngspice_error", "run.log holds 'Error: ...'",
        {"run.log": run_log(12.3, extra="Error: singular matrix\n")}, "fail")
    add("colcore_post", "timestep_too_small", "run.log holds 'timestep too small'",
        {"run.log": run_log(12.3, extra="doAnalyses: TRAN:  Timestep too small\n")}, "fail")


# bench/modes_post.py: CLK pin rises 0.5 ns after 50 + 100k ns, falls 50 ns later

MODES_VDDP = 0.95
# PD rise against the CLK rise of its cycle (ns), inside each case's window
MODES_PD = {7: -1.2, 10: -0.4, 13: 5.0}


def modes_wave(pd_offset=None, q_hold=4.0, le_bumps=(0.003, 0.005), q_bump=0.007, pclk_refused=None,
               stray=None, write_lost=None, clk_missing=None, clk_late=None, pd_missing=None,
               q_stays=False, end=None, fall_delay=0.5):
    """The modes bench's sequence carried out as planned: every on-edge 1 ns after the CLK pin's
    rise, every off-edge 1 ns after its fall. le_bumps: LE peaks in the two cycles after the
    DR-2 read; q_bump: a Q peak in the first of them. The CLK pin rises 0.5 ns and falls
    fall_delay after the source; clk_late: a cycle whose rise comes 2.5 ns late."""
    mp = modes_post
    pd_offset = {**MODES_PD, **(pd_offset or {})}
    if set(pd_offset) != set(mp.PD_WINDOW):
        raise SystemExit(f"make_cases: modes PD cycles {sorted(mp.PD_WINDOW)}, MODES_PD has "
                         f"{sorted(pd_offset)}")
    period, first = mp.PERIOD / NS, mp.FIRST_RISE / NS
    pd_read = [k for k, step in enumerate(mp.PLAN) if step[5] == "pd_read"][0]
    tr = {name: Trace() for name in mp.COLUMNS}
    tr["vdd"], tr["vddp"], tr["pd"] = Trace(VDD), Trace(MODES_VDDP), Trace(VDD)
    cells = list(mp.INIT)
    for r in range(mp.ROWS):
        tr[f"xcol.q{r}"], tr[f"xcol.qb{r}"] = Trace(VDD * cells[r]), Trace(VDD * (1 - cells[r]))
    tr["pd"].edge(20, 0.0)
    q = 0
    for k, (ce, we, row, d, ready, case) in enumerate(mp.PLAN):
        t0 = first + k * period + (2.5 if k == clk_late else 0.5)
        tf = first + k * period + period / 2 + fall_delay
        on, off = t0 + 1, tf + 1
        width = EDGE if clk_late is not None else clock_width(fall_delay)
        if k != clk_missing:
            tr["clk"].edge(t0 - width / 2, VDD, width)
        tr["clk"].edge(tf - width / 2, 0.0, width)
        tr["ready"].edge(t0 - 45, VDD * ready)
        if k in pd_offset and k != pd_missing:
            tr["pd"].edge(t0 + pd_offset[k] - EDGE / 2, VDD).edge(tf + 30, 0.0)
            for name in ("clamp", "sleep_t", "sleep_m"):
                tr[name].pulse(tf + 3, tf + 30, VDD)
        read, write = ready and ce and not we, ready and ce and we
        if ready or k == pclk_refused:
            tr["pclk"].pulse(on, off, VDD)
        own = f"rwl{row}" if read else f"wwl{row}" if write else None
        if own:
            tr[own].pulse(on, off, MODES_VDDP)
        if k == stray:
            tr["rwl9"].pulse(on, off, MODES_VDDP)
        if read:
            tr["lat_en"].pulse(on, off, MODES_VDDP)
        if mp.DR2_READ < k < mp.DR2_END:
            tr["lat_en"].pulse(t0 + 10, t0 + 20, le_bumps[k - mp.DR2_READ - 1])
            if k == mp.DR2_READ + 1:
                tr["q"].pulse(t0 + 10, t0 + 20, q_bump)
        if read and cells[row] != q:
            q = cells[row]
            tr["q"].edge(on, VDD * q)
        if k == pd_read and not q_stays:
            tr["q"].edge(tf + q_hold - EDGE / 2, 0.0)
            q = 0
        if write and k != write_lost and cells[row] != d:
            cells[row] = d
            tr[f"xcol.q{row}"].edge(on, VDD * d)
            tr[f"xcol.qb{row}"].edge(on, VDD * (1 - d))
    final = mp.END / NS if end is None else end
    return wave_text("time", ordered("modes.sp", "modes.txt",
                                     {f"v({name})": t for name, t in tr.items()}), final)


def modes_cases():
    mp = modes_post
    log = run_log(81.3)
    refused = sum(1 for ce, we, row, d, ready, case in mp.PLAN if ce and we and not ready)
    zero = [(f"{case}_failures", 0, 0) for case in mp.CASES]
    good = modes_wave()
    add("modes_post", "as_planned", "every cycle as planned; LE peaks 3 and 5 mV after the DR-2 "
        "read, Q 7 mV; PD 1.2 and 0.4 ns before, 5 ns after its CLK rise; Q falls 4 ns after the "
        "CLK fall of the read that PD ends", {"modes.txt": good, "run.log": log}, 0, zero + [
            ("failures", 0, 0), ("dr8_writes_refused", refused, 0), ("dr2_q_max_mv", 7.0, 0.05),
            ("dr2_le_max_mv", 5.0, 0.05), ("pd_write_lead_ns", 1.2, 0.005),
            ("pd_read_lead_ns", 0.4, 0.005), ("pd_read_q_hold_ns", 4.0, 0.005),
            ("dr6_pd_lag_ns", 5.0, 0.005), ("cpu_s", 81.3, 0.05)])
    add("modes_post", "le_worst_first", "LE peaks 6 and 2 mV after the DR-2 read; the CLK pin "
        "falls 0.8 ns after its source and Q holds 2.5 ns after that",
        {"modes.txt": modes_wave(le_bumps=(0.006, 0.002), q_hold=2.5, fall_delay=0.8),
         "run.log": log}, 0, [
            ("failures", 0, 0), ("dr2_le_max_mv", 6.0, 0.05), ("pd_read_q_hold_ns", 2.5, 0.005)])
    add("modes_post", "four_faults", "PCLK pulses in the refused cycle 8, RWL9 rises in the idle "
        "cycle 6, the write of cycle 13 leaves row 0 at 0 (the read of cycle 16 then gives 0) and "
        "PD rises 1 ns before that write's CLK rise, where the case needs 3 to 10 ns after",
        {"modes.txt": modes_wave(pclk_refused=8, stray=6, write_lost=13, pd_offset={13: -1.0}),
         "run.log": log}, 0, [
            ("dr8_failures", 1, 0), ("dr2_failures", 1, 0), ("dr6_failures", 2, 0),
            ("pd_write_failures", 0, 0), ("pd_read_failures", 0, 0), ("failures", 4, 0),
            ("dr6_pd_lag_ns", -1.0, 0.005)])
    add("modes_post", "clk_edge_missing", "no CLK rise in cycle 9",
        {"modes.txt": modes_wave(clk_missing=9), "run.log": log}, "fail")
    add("modes_post", "clk_late", "the CLK pin rises 2.5 ns after the nominal edge in cycle 5",
        {"modes.txt": modes_wave(clk_late=5), "run.log": log}, "fail")
    add("modes_post", "pd_missing", "PD does not rise near the CLK rise of cycle 10",
        {"modes.txt": modes_wave(pd_missing=10), "run.log": log}, "fail")
    add("modes_post", "q_stays", "Q stays high after the read that PD ends",
        {"modes.txt": modes_wave(q_stays=True), "run.log": log}, "fail")
    add("modes_post", "run_too_short", "the run ends at 1600 ns",
        {"modes.txt": modes_wave(end=1600.0), "run.log": log}, "fail")
    add("modes_post", "no_log", "no run.log: no cpu_s", {"modes.txt": good}, "fail")
    add("modes_post", "missing_column", "modes.txt without v(xcol.qb7)",
        {"modes.txt": drop_column(good, "v(xcol.qb7)"), "run.log": log}, "fail")
    add_broken("modes_post", "modes.txt", good, log, 60, 40)


# bench/column_post.py: CLK pin rises 0.5 ns after 50 + 100k ns, falls 50 ns later

COLUMN_VDDP = 0.95
SO_UP, SO_DOWN = 0.42, 0.40          # RBL at the sense inverter's trip, up and down ramp
X_UP, X_DOWN = 0.30, 0.32            # SO at the latch input stage's trip
SO_SLOPE = 10.0                      # ns, SO's slow side between 0 and the trip


def column_trips():
    """Times of the sense and latch trips on the ramps, and RBL there (hand geometry)."""
    up0, up1 = (t / NS for t in column_post.RAMP_UP)
    down0, down1 = (t / NS for t in column_post.RAMP_DOWN)
    t_up = up0 + (up1 - up0) * SO_UP / COLUMN_VDDP
    t_down = down1 - (down1 - down0) * SO_DOWN / COLUMN_VDDP
    x_up = t_up + SO_SLOPE * (SO_UP - X_UP) / SO_UP
    x_down = t_down - SO_SLOPE * (SO_DOWN - X_DOWN) / SO_DOWN
    rbl_x_up = COLUMN_VDDP * (x_up - up0) / (up1 - up0)
    rbl_x_down = COLUMN_VDDP * (down1 - x_down) / (down1 - down0)
    return t_up, t_down, x_up, x_down, 0.5 * (rbl_x_up + rbl_x_down)


def column_wave(write_ns, access_ns, write_pcb=None, le_late=None, pcb_early=None,
                rwl_early=None, wren_read=None, stray=None, wwl_stuck=None, q_stuck=None,
                le_missing=None, clk_missing=None, so_down_missing=False, fall_delay=0.5,
                bumps=(), start_levels=None, select=None, sel_stuck=None):
    """The column bench's sequence: WWL crosses VDDP/2 3 ns after the CLK pin's rise and its
    cell flips write_ns[i] later; Q crosses access_ns[i] after the CLK rise of read i; at the
    CLK fall LE 50 % +1.0 ns (10 % +1.4), RDEN 50 % +2.0, RWL 90 % +2.3, PCB 50 % +3.5.
    PCB also rises 2 ns after the CLK rise of each write and falls through VDDP/2 write_pcb[i]
    after its CLK fall (3 ns unless given; None: it stays high into the next cycle).
    le_late: LE falls steeply at +2.05 (10 % at +2.13), after RDEN and before the RWL; pcb_early:
    PCB 50 % at +1.5, before RDEN; rwl_early: RWL 90 % at +1.1, before LE's 10 %; wren_read:
    WREN high through the read. bumps: (cycle, wordline, level), a pulse from 10 to 20 ns after
    the CLK rise of that cycle (cycle -1: 20-30 ns, before the first rise). start_levels:
    {wordline: level} at t = 0, back to 0 V at 0.8 ns, inside the script's first nanosecond.
    Select path: PCLK crosses VDD/2 0.3 ns after each CLK rise; in a cycle whose row differs from
    the one before (row 0 before cycle 0), CKd crosses VDDP/2, the new row's SEL 90 % of VDDP and
    the old row's SEL 10 % of VDDP (falling) at (ckd, sel, gone) ns after PCLK, (1.4, 0.8, 0.5)
    unless select {cycle: (ckd, sel, gone)} says otherwise. WREN then crosses 10 % of VDDP 2.92 ns
    after the CLK rise of a write and RDEN 1.92 ns after that of a read. sel_stuck: the new row's
    SEL of that cycle stays low."""
    cp = column_post
    vddp = COLUMN_VDDP
    write_pcb = write_pcb or [3.0] * len(cp.WRITES)
    columns = [c[2:-1] for c in deck_columns("column.sp", "col_tran.txt")]
    tr = {name: Trace() for name in columns}
    for name, level in (start_levels or {}).items():
        tr[name] = Trace(level).to(0.8, 0.0)
    tr["vdd"], tr["vddp"] = Trace(VDD), Trace(vddp)
    tr["rbl"], tr["xla.x"] = Trace(vddp), Trace(vddp)
    for r, bit in enumerate(cp.INIT):
        tr[f"xcol.q{r}"], tr[f"xcol.qb{r}"] = Trace(VDD * bit), Trace(VDD * (1 - bit))

    def rise(k):
        return 50 + 100 * k + 0.5

    def fall(k):
        return 100 + 100 * k + fall_delay

    width = clock_width(fall_delay)

    for k in range(cp.TRIP + 1):
        if k != clk_missing:
            tr["clk"].edge(rise(k) - width / 2, VDD, width)
        if k < cp.TRIP:
            tr["clk"].edge(fall(k) - width / 2, 0.0, width)
    events = sorted([(k, "w", i) for i, (k, r, d) in enumerate(cp.WRITES)] +
                    [(k, "r", i) for i, (k, r, d) in enumerate(cp.READS)])
    unknown = {k for k, _, _ in bumps} - {k for k, _, _ in events} - {-1}
    if unknown:
        raise SystemExit(f"make_cases: column bumps in cycles {sorted(unknown)}, not in the plan")

    # add the wordline bumps of one cycle
    def bump(cycle):
        for k, name, level in bumps:
            if k == cycle:
                start = 20.0 if k < 0 else rise(k) + 10
                tr[name].pulse(start, start + 10, level)

    bump(-1)

    # add PCLK, CKd and the rows' SEL lines
    row_of = {k: r for k, r, d in cp.WRITES + cp.READS}
    row_of[cp.TRIP] = 15
    tr[f"sel{cp.START_ROW}"] = Trace(vddp)
    prev = cp.START_ROW
    for k in range(cp.TRIP + 1):
        pclk = rise(k) + 0.3
        tr["pclk"].edge(pclk - EDGE / 2, VDD)
        ckd, sel, gone = (select or {}).get(k, (1.4, 0.8, 0.5))
        tr["xctl.ckd"].edge(pclk + ckd - EDGE / 2, vddp)
        if row_of[k] != prev:
            tr[f"sel{prev}"].edge(pclk + gone - 0.9 * EDGE, 0.0)
            if k != sel_stuck:
                tr[f"sel{row_of[k]}"].edge(pclk + sel - 0.9 * EDGE, vddp)
            prev = row_of[k]
        if k < cp.TRIP:
            tr["pclk"].edge(fall(k), 0.0)
            tr["xctl.ckd"].edge(fall(k) + 0.2, 0.0)

    q = 0
    for k, kind, i in events:
        bump(k)
        if kind == "w":
            _, r, d = cp.WRITES[i]
            tr["wren"].pulse(rise(k) + 3 - EDGE / 2, fall(k) + 2 - EDGE / 2, vddp)
            tr["pcb"].edge(rise(k) + 2 - EDGE / 2, vddp)
            if write_pcb[i] is not None:
                tr["pcb"].edge(fall(k) + write_pcb[i] - 0.5, 0.0, 1.0)
            wwl_off = rise(k + 1) + 0.5 if i == wwl_stuck else fall(k) + 2 - EDGE / 2
            tr[f"wwl{r}"].edge(rise(k) + 3 - EDGE / 2, vddp).edge(wwl_off, 0.0)
            flip = rise(k) + 3 + write_ns[i] - EDGE / 2
            rows = [r] + ([stray] if i == len(cp.WRITES) - 1 and stray is not None else [])
            for row in rows:
                bit = d if row == r else 1 - int(tr[f"xcol.q{row}"].level() > 0.5)
                tr[f"xcol.q{row}"].edge(flip, VDD * bit)
                tr[f"xcol.qb{row}"].edge(flip, VDD * (1 - bit))
            continue
        _, r, d = cp.READS[i]
        on = rise(k) + 2 - EDGE / 2
        if f"rwl{r}" in tr:
            tr[f"rwl{r}"].edge(on, vddp).edge(fall(k) + (1.0 if k == rwl_early else 2.2), 0.0, 1.0)
        if k == wren_read:
            tr["wren"].pulse(on, fall(k) + 4.5, vddp)
        tr["rden"].edge(on, vddp).edge(fall(k) + 1.5, 0.0, 1.0)
        tr["pcb"].edge(on, vddp).edge(fall(k) + (1.0 if k == pcb_early else 3.0), 0.0, 1.0)
        if k == le_late:
            tr["lat_en"].edge(on, vddp).edge(fall(k) + 1.95, 0.0)
        else:
            le_off = fall(k) + (40.0 if k == le_missing else 0.5)
            tr["lat_en"].edge(on, vddp).edge(le_off, 0.0, 1.0)
        if k != q_stuck and d != q:
            tr["q"].edge(rise(k) + access_ns[i] - EDGE / 2, VDD * d)
            q = d
        if k == cp.READ1:
            tr["rbl"].hold(rise(k) + 2).to(fall(k) + 1.0, 0.80)
        else:
            tr["rbl"].hold(on + EDGE).to(fall(k) + 0.5, 0.1)
        tr["rbl"].hold(fall(k) + 3.0).to(fall(k) + 4.0, vddp)

    # trip cycle: clock held high, precharge off, RBL pulled low, then the two ramps
    k = cp.TRIP
    up0, up1 = (t / NS for t in cp.RAMP_UP)
    down1 = cp.RAMP_DOWN[1] / NS
    t_up, t_down, x_up, x_down, _ = column_trips()
    tr["pcb"].edge(rise(k) + 2 - EDGE / 2, vddp)
    tr["lat_en"].edge(rise(k) + 2.5, vddp)
    tr["rbl"].hold(up0 - 20).to(up0 - 10, 0.0).hold(up0).to(up1, vddp).to(down1, 0.0)
    tr["so"].hold(up0 - 15).to(up0 - 14, vddp)
    tr["xla.x"].hold(up0 - 14).to(up0 - 13, 0.0)
    tr["so"].hold(t_up - 0.05).to(t_up, SO_UP).to(t_up + SO_SLOPE, 0.0)
    tr["xla.x"].hold(x_up - 0.05).to(x_up, X_UP).to(x_up + 0.05, vddp)
    tr["xla.x"].hold(x_down - 0.05).to(x_down, X_DOWN).to(x_down + 0.05, 0.0)
    if not so_down_missing:
        tr["so"].hold(t_down - SO_SLOPE).to(t_down, SO_DOWN).to(t_down + 0.05, vddp)
    return wave_text("time", {f"v({name})": t for name, t in tr.items()}, down1)


def column_cases():
    cp = column_post
    log = run_log(151.7)
    writes, reads = len(cp.WRITES), len(cp.READS)
    trip = 0.5 * (SO_UP + SO_DOWN)
    latch_rbl = column_trips()[4]
    limit = 0.1 * COLUMN_VDDP
    # the slowest write first and the slowest read last, then the other way round
    slow_first = [1.5] + [0.5] * (writes - 1)
    read_last = [6.0] * (reads - 1) + [9.0]
    pcb_first = [3.75] + [3.0] * (writes - 1)
    good = column_wave(slow_first, read_last, pcb_first)
    add("column_post", "as_planned", "every write and read as planned: the first write flips 1.5 "
        "ns after its WWL, the rest 0.5 ns; reads 6 ns, the last 9 ns; PCB falls 3.75 ns after "
        "the CLK fall of the first write, 3 ns in the others; trips RBL 420 / 400 mV, latch SO "
        "300 / 320 mV; RBL 800 mV at LE's fall in the read-1, 150 mV below its level at "
        "precharge off; no other wordline moves", {"col_tran.txt": good, "run.log": log}, 0, [
            ("write_fails", 0, 0), ("write_ns", 1.5, 5e-4), ("misreads", 0, 0),
            ("access_ns", 9.0, 5e-4), ("access_read1_ns", 6.0, 5e-4),
            ("access_read0_ns", 9.0, 5e-4), ("trip_mv", trip * 1e3, 0.06),
            ("read1_margin_mv", (0.80 - trip) * 1e3, 0.06), ("droop_mv", 150.0, 0.006),
            ("latch_trip_mv", latch_rbl * 1e3, 0.06),
            ("latch_in_trip_mv", 0.5 * (X_UP + X_DOWN) * 1e3, 0.06),
            ("le_delay_ns", 1.0, 5e-4), ("order_faults", 0, 0), ("write_pcb_ns", 3.75, 5e-4),
            ("stray_wl_mv", 0.0, 0.06), ("coupled_wl_mv", 0.0, 0.06), ("cpu_s", 151.7, 0.05),
            ("sel_cover", 1.75, 5e-4), ("sel_gap_ns", 1.12, 5e-4)])

    # the least select cover and gap in unequal cycles, first one order, then the other; the
    # gap goes through a read (RDEN at 1.92 ns) and a write (WREN at 2.92 ns after the CLK rise)
    last_read = cp.READS[-1][0]
    add("column_post", "select_least_early", "select path: in cycle 1 CKd 1.5 ns and the new SEL "
        "1.2 ns after PCLK (cover 1.25), in cycle 12 the new SEL at 0.8 ns and CKd at 1.2 ns (1.5); "
        "the old SEL at 10 % 2.62 ns after PCLK in the write of cycle 4 (gap 0), 1.0 ns in the read "
        f"of cycle {last_read} (0.62); elsewhere cover 1.75, gap 2.12 (writes)",
        {"col_tran.txt": column_wave(slow_first, read_last, select={
            1: (1.5, 1.2, 0.5), 12: (1.2, 0.8, 0.5), 4: (1.4, 0.8, 2.62),
            last_read: (1.4, 0.8, 1.0)}), "run.log": log}, 0, [
            ("sel_cover", 1.25, 5e-4), ("sel_gap_ns", 0.0, 5e-4), ("write_fails", 0, 0)])
    add("column_post", "select_least_late", "select path: cover 1.5 in cycle 1 (CKd 1.2 ns, SEL "
        f"0.8 ns) and 1.1 in the read of cycle {last_read} (CKd 2.2 ns, SEL 2.0 ns); the old SEL "
        "at 10 % 1.5 ns after PCLK in cycle 0 (gap 1.12) and 3.0 ns in the write of cycle 17, "
        "after WREN (gap -0.38)", {"col_tran.txt": column_wave(slow_first, read_last, select={
            1: (1.2, 0.8, 0.5), last_read: (2.2, 2.0, 0.5), 0: (1.4, 0.8, 1.5),
            17: (1.4, 0.8, 3.0)}), "run.log": log}, 0, [
            ("sel_cover", 1.1, 5e-4), ("sel_gap_ns", -0.38, 5e-4)])
    add("column_post", "select_missing_sel", "col_tran.txt without v(sel5)",
        {"col_tran.txt": drop_column(good, "v(sel5)"), "run.log": log}, "fail")
    add("column_post", "select_missing_ckd", "col_tran.txt without v(xctl.ckd)",
        {"col_tran.txt": drop_column(good, "v(xctl.ckd)"), "run.log": log}, "fail")
    add("column_post", "select_never_settles", "the new row's SEL stays low in cycle 9",
        {"col_tran.txt": column_wave(slow_first, read_last, sel_stuck=9), "run.log": log}, "fail")
    add("column_post", "worst_reversed", "the slowest write (2.25 ns) last, the slowest read "
        f"(9 ns) first; PCB falls 4.5 ns after the CLK fall of the last write, 3 ns in the "
        f"others; in the read-1 the RWL leaves 90 % before LE is below 10 %, in the read of "
        f"cycle {cp.READS[-1][0]} WREN is high; the CLK pin falls 0.8 ns after its source", {
            "col_tran.txt": column_wave([0.5] * (writes - 1) + [2.25], read_last[::-1],
                                        [3.0] * (writes - 1) + [4.5], rwl_early=cp.READ1,
                                        wren_read=cp.READS[-1][0], fall_delay=0.8),
            "run.log": log}, 0, [
            ("write_fails", 0, 0), ("write_ns", 2.25, 5e-4), ("access_ns", 9.0, 5e-4),
            ("access_read1_ns", 9.0, 5e-4), ("access_read0_ns", 6.0, 5e-4),
            ("misreads", 0, 0), ("order_faults", 2, 0), ("le_delay_ns", 1.0, 5e-4),
            ("droop_mv", 150.0, 0.006), ("write_pcb_ns", 4.5, 5e-4)])
    stuck = 5
    stuck_cycle, stuck_row, _ = cp.WRITES[stuck]
    # count the stuck WWL twice: in its write's check and as a stray line of the next cycle
    add("column_post", "five_faults", "the last write flips row 3 as well; the WWL of the sixth "
        f"write (row {stuck_row}, cycle {stuck_cycle}) is still high 1 ns before the next CLK "
        "rise and falls 0.5 ns after it, so it is also a stray wordline of the next cycle; in the "
        f"read of cycle {last_read} Q stays at the old data and LE falls 2.05 ns after the CLK "
        f"fall, after RDEN; in the read-1 (cycle {cp.READ1}) precharge turns on before RDEN falls; "
        "the script prints its figures, then fails on the read of 0 with no Q crossing",
        {"col_tran.txt": column_wave(slow_first, read_last, stray=3, wwl_stuck=stuck,
                                     q_stuck=last_read, le_late=last_read, pcb_early=cp.READ1),
         "run.log": log}, "fail", [
            ("write_fails", 3, 0), ("stray_wl_mv", COLUMN_VDDP * 1e3, 0.06), ("misreads", 1, 0),
            ("order_faults", 2, 0), ("le_delay_ns", 1.0, 5e-4), ("access_read1_ns", 6.0, 5e-4)],
        ["access_ns", "access_read0_ns"])
    add("column_post", "read1_missing", f"in the read-1 (cycle {cp.READ1}) Q stays at 0, so the "
        f"read of 0 in cycle {last_read} finds Q at 0 already and neither read moves Q",
        {"col_tran.txt": column_wave(slow_first, read_last, q_stuck=cp.READ1), "run.log": log},
        "fail", [("misreads", 1, 0), ("write_fails", 0, 0)],
        ["access_ns", "access_read0_ns", "access_read1_ns"])

    # place stray wordlines 1 mV either side of 10 % of VDDP, on both lines, in writes and reads
    def row_of(cycle):
        return {k: r for k, r, d in cp.WRITES + cp.READS}[cycle]

    above = [(7, "wwl9"), (10, "rwl4"), (cp.READ1, "wwl12"), (cp.READ1, "rwl13"),
             (last_read, "rwl2"), (-1, "wwl4")]
    below = [(8, "wwl11"), (13, "rwl0"), (cp.READ1, "wwl3"), (last_read, "rwl6")]
    for k, name in above + below:
        if k >= 0 and name[3:] == str(row_of(k)):
            raise SystemExit(f"make_cases: {name} is the addressed row of cycle {k}")
    add("column_post", "stray_above", f"another row's wordline at {limit * 1e3 + 1:.0f} mV, 1 mV "
        "above 10 % of VDDP: WWL9 in the write of cycle 7, RWL4 in the write of cycle 10, WWL12 "
        f"and RWL13 together in the read of cycle {cp.READ1}, RWL2 in the read of cycle "
        f"{last_read}, WWL4 before the first CLK rise: five cycles counted",
        {"col_tran.txt": column_wave(slow_first, read_last,
                                     bumps=[(k, n, limit + 1e-3) for k, n in above]),
         "run.log": log}, 0, [
            ("write_fails", 5, 0), ("stray_wl_mv", limit * 1e3 + 1, 0.06),
            ("coupled_wl_mv", 0.0, 0.06), ("misreads", 0, 0), ("order_faults", 0, 0)])
    # lift the addressed row's other line too: 150 mV in the read-1, 250 mV in a later write
    add("column_post", "stray_below", f"another row's wordline at {limit * 1e3 - 1:.0f} mV, 1 mV "
        "below 10 % of VDDP: WWL11 in the write of cycle 8, RWL0 in the write of cycle 13, WWL3 in "
        f"the read of cycle {cp.READ1}, RWL6 in the read of cycle {last_read}; RWL7 at 200 mV at "
        "t = 0, back to 0 V by 0.8 ns; the addressed row's other line at 150 mV (WWL15, read-1) "
        f"and 250 mV (RWL{row_of(16)}, write of cycle 16): none counted",
        {"col_tran.txt": column_wave(slow_first, read_last,
                                     bumps=[(k, n, limit - 1e-3) for k, n in below] +
                                     [(cp.READ1, "wwl15", 0.150), (16, f"rwl{row_of(16)}", 0.250)],
                                     start_levels={"rwl7": 0.2}),
         "run.log": log}, 0, [
            ("write_fails", 0, 0), ("stray_wl_mv", limit * 1e3 - 1, 0.06),
            ("coupled_wl_mv", 250.0, 0.06)])
    add("column_post", "coupled", f"the addressed row's other line lifted: RWL{row_of(9)} to "
        f"300 mV in the write of cycle 9, WWL15 to 200 mV in the read of cycle {last_read}; no "
        "other wordline moves", {
            "col_tran.txt": column_wave(slow_first, read_last,
                                        bumps=[(9, f"rwl{row_of(9)}", 0.300),
                                               (last_read, "wwl15", 0.200)]),
            "run.log": log}, 0, [
            ("write_fails", 0, 0), ("stray_wl_mv", 0.0, 0.06), ("coupled_wl_mv", 300.0, 0.06)])
    pcb_missing = [3.0] * writes
    pcb_missing[6] = None
    add("column_post", "write_pcb_missing", f"PCB does not fall after the write of cycle "
        f"{cp.WRITES[6][0]} and stays high into the next", {
            "col_tran.txt": column_wave(slow_first, read_last, pcb_missing), "run.log": log},
        "fail")
    add("column_post", "le_missing", f"LE does not fall within 30 ns of the CLK fall of cycle "
        f"{cp.READ1}", {"col_tran.txt": column_wave(slow_first, read_last, le_missing=cp.READ1),
                        "run.log": log}, "fail")
    add("column_post", "clk_edge_missing", "no CLK rise in cycle 7",
        {"col_tran.txt": column_wave(slow_first, read_last, clk_missing=7), "run.log": log},
        "fail")
    add("column_post", "no_down_trip", "SO does not rise on the down ramp",
        {"col_tran.txt": column_wave(slow_first, read_last, so_down_missing=True),
         "run.log": log}, "fail")
    add("column_post", "no_log", "no run.log: no cpu_s", {"col_tran.txt": good}, "fail")
    add("column_post", "missing_column", "col_tran.txt without v(xcol.q9)",
        {"col_tran.txt": drop_column(good, "v(xcol.q9)"), "run.log": log}, "fail")
    add_broken("column_post", "col_tran.txt", good, log, 80, 20, nan=False)


# bench/macro_post.py: both phases, schedule from bench/macro_sched.py

def macro_phase(sched, pd_fall, ready_up, end, access, pd_rise=None, wrong=None, dropped=None,
                clk_missing=None, wake_peak=2e-3, before_peak=0.0, after_peak=0.0,
                dip=(None, 0.95),
                vddp_start=0.0, vddp_release=None, ready_never=False, glitch=False):
    """One phase: the CLK pin crosses 0.5 ns after each nominal edge; READY rises through VDD/2
    at ready_up; each carried-out read sets the Q pins access(k) after its CLK pin rise, with
    the bits of wrong[k] inverted. VDD current: a 10 ns triangle of wake_peak from pd_fall + 10
    ns, 5 ns triangles of before_peak ending 2 ns before READY and of after_peak starting 2 ns
    after it, and one of 5 mA 600 ns after READY (outside every window). VDDP starts at vddp_start, moves to vddp_release (if given) by pd_fall - 50 ns,
    holds there through the PD release and rises to 0.95 V from pd_fall + 10 to pd_fall + 100
    ns, with a dip (time, level). glitch: READY high for the first nanosecond, while VDDP is
    still at its start."""
    wrong, vddp_high = wrong or {}, 0.95
    tr = {name: Trace() for name in ["clk", "ready", "i", "vddp"] + [f"q{b}" for b in range(16)]}
    tr["pd"], tr["vddp"] = Trace(VDD), Trace(vddp_start)
    if glitch:
        tr["ready"] = Trace(VDD).edge(1.0, 0.0)
    k = 0
    while macro_post.rise(k) / NS < end:
        if k != clk_missing:
            tr["clk"].edge(macro_post.rise(k) / NS + 0.5 - CLOCK / 2, VDD, CLOCK)
        if macro_post.fall(k) / NS < end:
            tr["clk"].edge(macro_post.fall(k) / NS + 0.5 - CLOCK / 2, 0.0, CLOCK)
        k += 1
    tr["pd"].edge(pd_fall - EDGE / 2, 0.0)
    if vddp_release is not None:
        tr["vddp"].to(pd_fall - 50, vddp_release)
    tr["vddp"].hold(pd_fall + 10).to(pd_fall + 100, vddp_high)
    tr["i"].hold(pd_fall + 10).to(pd_fall + 15, -wake_peak).to(pd_fall + 20, 0.0)
    if not ready_never:
        tr["ready"].edge(ready_up - EDGE / 2, VDD)
        tr["i"].hold(ready_up - 7).to(ready_up - 4.5, -before_peak).to(ready_up - 2, 0.0)
        tr["i"].hold(ready_up + 2).to(ready_up + 4.5, -after_peak).to(ready_up + 7, 0.0)
        tr["i"].hold(ready_up + 600).to(ready_up + 605, -5e-3).to(ready_up + 610, 0.0)
    if dip[0] is not None:
        tr["vddp"].hold(dip[0]).to(dip[0] + 5, dip[1]).to(dip[0] + 10, vddp_high)
    if dropped is not None:
        tr["ready"].pulse(macro_post.fall(dropped - 1) / NS + 5, macro_post.fall(dropped) / NS + 5,
                          0.0)
    word = 0
    for k, (ce, we, row, data) in sched:
        clk_pin = macro_post.rise(k) / NS + 0.5
        if we or not ce or tr["ready"].at(macro_post.rise(k) / NS) < VDD / 2:
            continue
        new = data ^ wrong.get(k, 0)
        for b in range(16):
            if (new ^ word) >> b & 1:
                tr[f"q{b}"].edge(clk_pin + access(k) - EDGE / 2, VDD * (new >> b & 1))
        word = new
    if pd_rise is not None:
        tr["pd"].edge(pd_rise - EDGE / 2, VDD)
        tr["ready"].edge(pd_rise + 50, 0.0)
        tr["vddp"].hold(pd_rise + 60).to(pd_rise + 90, 0.1)
    names = {"v(clk)": "clk", "v(pd)": "pd", "v(ready)": "ready", "v(xdut.vddp)": "vddp",
             "i(vvdd)": "i"}
    names.update({f"v(q{b})": f"q{b}" for b in range(16)})
    return {column: tr[name] for column, name in names.items()}, end


def macro_files(ready1, ready2, access, phase1=None, phase2=None):
    ms = macro_sched
    end2 = macro_post.fall(ms.PH2[-1][0]) / NS + 25
    one, end1 = macro_phase(ms.PH1, ms.PD1_FALL, ready1, ms.PD1_RISE + 100, access,
                            **{"pd_rise": ms.PD1_RISE, "glitch": True, **(phase1 or {})})
    two, end2 = macro_phase(ms.PH2, ms.PD2_FALL, ready2, end2, access,
                            **{"vddp_start": 0.02, **(phase2 or {})})
    return {"mac1.txt": wave_text("time", ordered("macro.sp", "mac1.txt", one), end1),
            "mac2.txt": wave_text("time", ordered("macro.sp", "mac2.txt", two), end2)}


def macro_cases():
    ms = macro_sched
    log = run_log(2610.4)
    reads1 = [k for k, (ce, we, row, data) in ms.PH1 if ce and not we]
    reads2 = [k for k, (ce, we, row, data) in ms.PH2 if ce and not we]
    first1 = macro_post.rise(reads1[0]) / NS
    # READY rises before the CLK rise of a phase's first access, by less than a period
    def ready_at(sched, before):
        return macro_post.rise(sched[0][0]) / NS - before

    # worst first: wake 1 longer, the first read the slowest, phase 2's inrush and phase 1's dip
    ready1, ready2 = ready_at(ms.PH1, 69.0), ready_at(ms.PH2, 50.0)
    wake1, wake2 = ready1 - ms.PD1_FALL, ready2 - ms.PD2_FALL
    files = macro_files(ready1, ready2, lambda k: 11.0 if k == reads1[0] else 8.0,
                        dict(after_peak=2.5e-3, dip=(first1 + 500, 0.85), vddp_release=0.012),
                        dict(wake_peak=3e-3, dip=(ready2 + 400, 0.90)))
    good = files
    add("macro_post", "worst_first", f"READY {wake1:.1f} ns after PD in phase 1, {wake2:.1f} ns in "
        "phase 2; the first read 11 ns, the others 8 ns; wake currents 2 mA (phase 1) and 3 mA "
        "(phase 2), 2.5 mA 2 ns after READY in phase 1; VDDP dips to 850 mV (phase 1) and "
        "900 mV (phase 2); VDDP at the PD releases 12 mV (phase 1, inside 0 V to the 20 mV "
        "power-down level) and 20 mV (phase 2)", dict(files, **{"run.log": log}), 0, [
            ("vddp_pd_mv", 20.0, 0.006), ("vddp1_release_mv", 12.0, 0.006),
            ("vddp2_release_mv", 20.0, 0.006), ("vddp_start_mv", 0.0, 0.006),
            ("errors", 0, 0), ("wake_errors", 0, 0), ("wake_ns", wake1, 0.005),
            ("wake1_ns", wake1, 0.005), ("wake2_ns", wake2, 0.005), ("access_ns", 11.0, 5e-4),
            ("inrush_ma", 3.0, 5e-4), ("wake_peak_ua", 2000.0, 0.05), ("wake_pc", 10.0, 5e-4),
            ("vddp_min_mv", 850.0, 0.05), ("cpu_s", 2610.4, 0.05)])

    # worst last: wake 2 longer by 1 ns, the last read of phase 2 slowest, phase 1's inrush
    ready1, ready2 = ready_at(ms.PH1, 99.5), ready_at(ms.PH2, 0.5)
    wake1, wake2 = ready1 - ms.PD1_FALL, ready2 - ms.PD2_FALL
    files = macro_files(ready1, ready2, lambda k: 12.5 if k == reads2[-1] else 8.0,
                        dict(after_peak=2.5e-3, dip=(first1 + 500, 0.90)),
                        dict(wake_peak=1.5e-3, dip=(ready2 + 400, 0.85)))
    add("macro_post", "worst_last", f"READY {wake1:.1f} ns after PD in phase 1, {wake2:.1f} ns in "
        "phase 2; the last read 12.5 ns; wake currents 2 mA and 1.5 mA, 2.5 mA 2 ns after READY "
        "in phase 1 (outside the wake); VDDP dips to 900 mV (phase 1) and 850 mV (phase 2)",
        dict(files, **{"run.log": log}), 0, [
            ("errors", 0, 0), ("wake_ns", wake2, 0.005), ("wake1_ns", wake1, 0.005),
            ("wake2_ns", wake2, 0.005), ("access_ns", 12.5, 5e-4), ("inrush_ma", 2.0, 5e-4),
            ("wake_peak_ua", 2000.0, 0.05), ("wake_pc", 10.0, 5e-4),
            ("vddp_min_mv", 850.0, 0.05)])

    # the wake window ends at READY: a spike 2 ns before it counts, one 2 ns after it does not
    ready1, ready2 = ready_at(ms.PH1, 69.0), ready_at(ms.PH2, 50.0)
    files = macro_files(ready1, ready2, lambda k: 8.0,
                        dict(before_peak=2.5e-3, after_peak=5e-3),
                        dict(before_peak=4e-3, after_peak=6e-3))
    add("macro_post", "spike_at_ready", "wake currents 2 mA in both phases; 2.5 mA (phase 1) and "
        "4 mA (phase 2) ending 2 ns before READY; 5 mA and 6 mA starting 2 ns after it",
        dict(files, **{"run.log": log}), 0, [
            ("inrush_ma", 4.0, 5e-4), ("wake_peak_ua", 2500.0, 0.05),
            ("wake_pc", 16.25, 5e-4)])

    ready1, ready2 = ready_at(ms.PH1, 69.0), ready_at(ms.PH2, 50.0)
    access = lambda k: 8.0  # noqa: E731
    drop = reads1[5]
    add("macro_post", "faults_phase1", f"bit 3 wrong in the read of cycle {reads1[2]}, READY low "
        f"at the CLK rise of the read of cycle {drop} (an access dropped and a word never read)",
        dict(macro_files(ready1, ready2, access, dict(wrong={reads1[2]: 1 << 3}, dropped=drop)),
             **{"run.log": log}), 0, [("errors", 3, 0), ("wake_errors", 0, 0)])
    early = ready_at(ms.PH2, 150.0)
    add("macro_post", "faults_phase2", f"bits 0 and 9 wrong in the read of cycle {reads2[1]}, bit "
        f"15 in that of cycle {reads2[-1]}; READY rises at {early:.0f} ns, a cycle before the "
        "first access", dict(macro_files(ready1, early, access, None,
                                         dict(wrong={reads2[1]: 1 | 1 << 9, reads2[-1]: 1 << 15})),
                             **{"run.log": log}), 0, [
            ("errors", 3, 0), ("wake_errors", 3, 0), ("wake2_ns", early - ms.PD2_FALL, 0.005)])
    # move VDDP at the PD releases: each phase's part the worse once, each side of its range
    add("macro_post", "vddp_start_phase1", "VDDP at the PD release 32 mV in phase 1, 12 mV above "
        "the 20 mV power-down level, and 25 mV in phase 2, 5 mV above it",
        dict(macro_files(ready1, ready2, access, dict(vddp_release=0.032),
                         dict(vddp_release=0.025)), **{"run.log": log}), 0, [
            ("vddp_pd_mv", 20.0, 0.006), ("vddp1_release_mv", 32.0, 0.006),
            ("vddp2_release_mv", 25.0, 0.006), ("vddp_start_mv", 12.0, 0.006),
            ("errors", 0, 0)])
    add("macro_post", "vddp_start_below_zero", "VDDP at the PD release -15 mV in phase 1, 15 mV "
        "below 0 V, and 26 mV in phase 2, 6 mV above the 20 mV power-down level",
        dict(macro_files(ready1, ready2, access, dict(vddp_release=-0.015),
                         dict(vddp_release=0.026)), **{"run.log": log}), 0, [
            ("vddp1_release_mv", -15.0, 0.006), ("vddp2_release_mv", 26.0, 0.006),
            ("vddp_start_mv", 15.0, 0.006)])
    add("macro_post", "vddp_start_phase2", "phase 2 starts VDDP at 30 mV and releases PD at 21 mV, "
        "9 mV below; phase 1 releases at -4 mV, 4 mV below 0 V",
        dict(macro_files(ready1, ready2, access, dict(vddp_release=-0.004),
                         dict(vddp_start=0.030, vddp_release=0.021)), **{"run.log": log}), 0, [
            ("vddp_pd_mv", 30.0, 0.006), ("vddp1_release_mv", -4.0, 0.006),
            ("vddp2_release_mv", 21.0, 0.006), ("vddp_start_mv", 9.0, 0.006),
            ("errors", 0, 0)])
    add("macro_post", "ready_never", "READY never rises in phase 2",
        dict(macro_files(ready1, ready2, access, None, dict(ready_never=True)),
             **{"run.log": log}), "fail")
    add("macro_post", "clk_edge_missing", f"no CLK rise in cycle {reads2[3]}, a read of phase 2",
        dict(macro_files(ready1, ready2, access, None, dict(clk_missing=reads2[3])),
             **{"run.log": log}), "fail")
    add("macro_post", "vddp_start_unknown", "phase 2 starts VDDP at -1 V (no power-down level)",
        dict(macro_files(ready1, ready2, access, None, dict(vddp_start=-1.0)),
             **{"run.log": log}), "fail")
    add("macro_post", "no_log", "no run.log: no cpu_s", dict(good), "fail")
    add("macro_post", "missing_column_mac1", "mac1.txt without v(q7)",
        dict(good, **{"mac1.txt": drop_column(good["mac1.txt"], "v(q7)"), "run.log": log}), "fail")
    add("macro_post", "missing_column_mac2", "mac2.txt without v(xdut.vddp)",
        dict(good, **{"mac2.txt": drop_column(good["mac2.txt"], "v(xdut.vddp)"),
                      "run.log": log}), "fail")
    add_broken("macro_post", "mac1.txt", good["mac1.txt"], log, 80, 10,
               extra={"mac2.txt": good["mac2.txt"]}, nan=False)


# bench/model_measure.py: the model bench's block edges, VDDP figures and agreement

MODEL_VDD = 0.7
MODEL_VDDP = MODEL_VDD - model_measure.DROP


def model_columns(traces, scale="time"):
    return wave_text(scale, traces, max(t for tr in traces.values() for t, _ in tr.points) + 5)


def model_ref_text(read1_ns, read0_ns, read1_rises=True):
    """Two reads; Q crosses VDD/2 read1_ns after the first CLK rise (50 ns) and read0_ns after
    the second (150 ns)."""
    clk = Trace().edge(49.9, MODEL_VDD).edge(99.9, 0).edge(149.9, MODEL_VDD).edge(199.9, 0)
    q = Trace()
    if read1_rises:
        q.edge(50 + read1_ns - EDGE / 2, MODEL_VDD)
        q.edge(150 + read0_ns - EDGE / 2, 0)
    return wave_text("time", {"v(vdd)": Trace(MODEL_VDD).hold(205), "v(clk)": clk, "v(q)": q}, 205)


def model_log(read1_ns, read0_ns, drop=None):
    lines = {"model_read1_ns": f"{read1_ns}", "model_access_ns": f"{read0_ns}",
             "model_wake_ns": "250.0", "model_errors": "0", "model_flags": "0 0 0 0"}
    if drop:
        del lines[drop]
    return "".join(f"{k} = {v}\n" for k, v in lines.items())


def model_blocks_text(le=17.8, qc=18.9, q=19.5, q_cell=33.1, qb_cell=33.5, qc_rises=True):
    """The read-1 latch edge and the write; each time is a crossing of the half level."""
    half = EDGE / 2
    qc_trace = Trace().edge(qc - half, MODEL_VDDP) if qc_rises else Trace()
    traces = {"v(vdd)": Trace(MODEL_VDD),
              "v(pclk1)": Trace().edge(11.2, MODEL_VDD),
              "v(le1)": Trace().edge(le - half, MODEL_VDDP),
              "v(qcr1)": qc_trace,
              "v(qr1)": Trace().edge(q - half, MODEL_VDD) if qc_rises else Trace(),
              "v(wren4)": Trace().edge(31.0 - half, MODEL_VDDP),
              "v(wwl15)": Trace().edge(32.0 - half, MODEL_VDDP),
              "v(xcol4.q15)": Trace().edge(q_cell - half, MODEL_VDD),
              "v(xcol4.qb15)": Trace(MODEL_VDD).edge(qb_cell - half, 0)}
    traces["v(vdd)"].hold(60)
    return wave_text("time", traces, 60)


def model_vddp_text(header_na=1.0):
    """VDDP steps and ramp as in the deck. The slice sinks v * 1 nA / 20 mV / 16, so a header
    of 1 nA balances at 20 mV. Over the ramp (50 to 80 ns) each slice draws 2 uA and each row
    0.5 uA: 16 * (60 + 15) fC over 586 mV. The trickle carries 40 uA up to 64 mV, then falls
    linearly to 10 uA at 650 mV."""
    vtrk = Trace()
    slice_ = Trace()
    for k, (level, end) in enumerate(model_measure.VDDP_LEVELS):
        start = end * 1e9 - 10
        if k:
            vtrk.edge(start, level)
            slice_.edge(start, -level * 1e-9 / 0.020 / 16)
    vtrk.hold(50).to(80, MODEL_VDDP).hold(90)
    slice_.edge(50, -2e-6).edge(80, -0.064 * 1e-9 / 0.020 / 16)
    row = Trace().edge(50, -0.5e-6).edge(80, 0)
    trickle = Trace(40e-6).hold(50).to(80, 10e-6)
    traces = {"v(vdd)": Trace(MODEL_VDD), "v(vtrk)": vtrk, "i(vtrk)": trickle, "i(vslice)": slice_,
              "i(vrow)": row, "i(vreg)": Trace(), "i(vrega)": Trace(), "i(vlogic)": Trace(),
              "i(vhdr)": Trace(header_na * 1e-9)}
    traces["v(vdd)"].hold(90)
    return wave_text("time", traces, 90)


def model_trickle_ua(level_pd):
    """Mean trickle current of model_vddp_text from level_pd to VDDP, by hand."""
    slope = 30e-6 / (MODEL_VDDP - 0.064)
    integral = (0.064 - level_pd) / 40e-6 + math.log(40 / 10) / slope
    return (MODEL_VDDP - level_pd) / integral * 1e6


def dffsh_record(*corners):
    """A make dffsh record with one summary line a corner: (corner, setup, hold); None leaves out"""
    lines = ["# Register setup and hold at the macro's pins (make dffsh)", "", "```"]
    for corner, setup, hold in corners:
        fields = [f"data_setup_ns={setup}", f"addr_setup_ns={setup}", f"setup_ns={setup}",
                  "setup_addr=1"]
        # a register's own hold_ns stays when the pins' one is left out
        fields += [f"data_hold_ns={2.0 if hold is None else hold}"]
        if hold is not None:
            fields += [f"hold_ns={hold}"]
        lines.append(f"dffsh {corner}: " + ", ".join(fields + ["cpu_s=120.0"]))
    return "\n".join(lines + ["```", ""])


def model_measure_cases():
    script = "model_measure"
    add(script, "read1_worse", "model 9.23 / 12.6 ns against the transistors' 11.9 / 12.5 ns: "
        "read of 1 22.44 % early, read of 0 0.80 % late",
        {"model_ref.txt": model_ref_text(11.9, 12.5), "model_read.log": model_log(9.23, 12.6)},
        figures=[("ref_access_read1_ns", 11.9, 0.01), ("ref_access_read0_ns", 12.5, 0.01),
                 ("access_err_read1_pct", 100 * 2.67 / 11.9, 0.01),
                 ("access_err_read0_pct", 100 * 0.1 / 12.5, 0.01),
                 ("access_err_pct", 100 * 2.67 / 11.9, 0.01),
                 ("access_ns", 9.23, 0.001), ("ref_access_ns", 11.9, 0.01)])
    add(script, "read0_worse", "model 11.8 / 10.0 ns against 11.9 / 12.5 ns: the read of 0 is "
        "20 % early and the worse",
        {"model_ref.txt": model_ref_text(11.9, 12.5), "model_read.log": model_log(11.8, 10.0)},
        figures=[("access_err_read1_pct", 100 * 0.1 / 11.9, 0.01),
                 ("access_err_read0_pct", 20.0, 0.01), ("access_err_pct", 20.0, 0.01),
                 ("access_ns", 10.0, 0.001), ("ref_access_ns", 12.5, 0.01)])
    add(script, "read1_edge_missing", "Q never rises: the transistors' read of 1 has no edge",
        {"model_ref.txt": model_ref_text(11.9, 12.5, read1_rises=False),
         "model_read.log": model_log(9.23, 12.6)}, "fail")
    add(script, "model_read1_missing", "the model run printed no read of 1",
        {"model_ref.txt": model_ref_text(11.9, 12.5),
         "model_read.log": model_log(9.23, 12.6, drop="model_read1_ns")}, "fail")
    add(script, "model_log_missing", "the model run left no log",
        {"model_ref.txt": model_ref_text(11.9, 12.5)}, "fail")
    add_broken(script, "model_ref.txt", model_ref_text(11.9, 12.5), "", 5, 2,
               extra={"model_read.log": model_log(9.23, 12.6)}, command="bench/model_measure.py")

    add(script, "blocks_qb_later", "LE at 17.8 ns, QC at 18.9, Q at 19.5; WWL at 32.0, cell Q "
        "at 33.1 and QB at 33.5: the later node sets the write",
        {"model_blocks.txt": model_blocks_text()},
        figures=[("t_latch1_ns", 1.1, 0.005), ("t_iso1_ns", 0.6, 0.005), ("t_write_ns", 1.5, 0.005)])
    add(script, "blocks_q_later", "the write's other order: cell Q at 34.0 ns, QB at 33.2",
        {"model_blocks.txt": model_blocks_text(q_cell=34.0, qb_cell=33.2)},
        figures=[("t_latch1_ns", 1.1, 0.005), ("t_write_ns", 2.0, 0.005)])
    add(script, "blocks_qc_missing", "QC never rises after LE opens: the read-1 edge is missing",
        {"model_blocks.txt": model_blocks_text(qc_rises=False)}, "fail")
    add(script, "blocks_qc_before_le", "QC rises at 16.0 ns, before LE opens at 17.8 ns",
        {"model_blocks.txt": model_blocks_text(qc=16.0, q=16.6)}, "fail")

    add(script, "vddp_balance", "header 1 nA against a sink of 1 nA per 20 mV: 20 mV; "
        "C = 1.2 pC / 0.586 V; trickle 40 uA to 64 mV, then 40 to 10 uA",
        {"model_vddp.txt": model_vddp_text()},
        figures=[("vddp_pd_mv", 20.0, 0.05), ("c_vddp_pf", 1.2 / (MODEL_VDDP - 0.064), 0.005),
                 ("i_trickle_ua", model_trickle_ua(0.020), 0.05)])
    add(script, "window_slow_worse", "setup -1.3 / -0.2 ns and hold 2.7 / 0.4 ns at slow_cold / "
        "fast_hot: setup from fast_hot, hold from slow_cold",
        {"dffsh.md": dffsh_record(("slow_cold", -1.3, 2.7), ("fast_hot", -0.2, 0.4))},
        figures=[("t_setup_ns", -0.2, 1e-4), ("t_hold_ns", 2.7, 1e-4)])
    add(script, "window_fast_worse", "the other order: setup 0.5 ns and hold 3.1 ns at fast_hot, "
        "listed first",
        {"dffsh.md": dffsh_record(("fast_hot", 0.5, 3.1), ("slow_cold", -1.3, 2.7))},
        figures=[("t_setup_ns", 0.5, 1e-4), ("t_hold_ns", 3.1, 1e-4)])
    add(script, "window_corner_missing", "the record holds slow_cold only",
        {"dffsh.md": dffsh_record(("slow_cold", -1.3, 2.7))}, "fail")
    add(script, "window_hold_missing", "fast_hot's line has data_hold_ns but no hold_ns",
        {"dffsh.md": dffsh_record(("slow_cold", -1.3, 2.7), ("fast_hot", -0.2, None))}, "fail")
    add(script, "window_garbled", "slow_cold's hold_ns is no number",
        {"dffsh.md": dffsh_record(("slow_cold", -1.3, "2.7x"), ("fast_hot", -0.2, 0.4))}, "fail")
    add(script, "window_nan", "fast_hot's setup_ns is nan",
        {"dffsh.md": dffsh_record(("slow_cold", -1.3, 2.7), ("fast_hot", "nan", 0.4))}, "fail")
    add(script, "vddp_no_balance", "a 10 nA header outweighs the periphery at every level: no "
        "power-down level", {"model_vddp.txt": model_vddp_text(header_na=10.0)}, "fail")


# writing

# A transient operating point in each transient bench's first passing case

def transient_op_cases():
    fallback = ("Warning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")
    for script in ("colcore_post", "column_post", "dffsh_post", "macro_post", "modes_post",
                   "pdcur_post", "seqpd_post"):
        good = next(spec for (name, _), spec in CASES.items()
                    if name == script and spec["status"] == 0 and "run.log" in spec["files"])
        first, rest = good["files"]["run.log"].split("\n", 1)
        files = dict(good["files"], **{"run.log": f"{first}\n{fallback}{rest}"})
        add(script, "transient_op", "gmin and source stepping failed, and ngspice found the "
            "operating point by a transient", files, "fail")


def expect_text(case):
    lines = ["# GENERATED by tests/cases/post/make_cases.py; do not edit by hand.",
             f"# {case['note']}",
             f"command {case['command']}",
             f"status {case['status']}"]
    for name, value, tol in case["figures"]:
        lines.append(f"{name} = {value:.10g} +- {tol:g}")
    for name in case["absent"]:
        lines.append(f"absent {name}")
    return "\n".join(lines) + "\n"


def main():
    # Build every case in memory
    for build in (benchwave_cases, snm_cases, pdcur_cases, seqpd_cases, dffsh_cases,
                  colcore_cases, modes_cases, column_cases, macro_cases, model_measure_cases,
                  transient_op_cases):
        build()

    # Clear the old folders and write the new ones
    scripts = sorted({s for s, _ in CASES})
    for script in scripts:
        folder = os.path.join(HERE, script)
        if os.path.isdir(folder):
            shutil.rmtree(folder)
    total = 0
    for (script, case), spec in sorted(CASES.items()):
        folder = os.path.join(HERE, script, case)
        os.makedirs(folder)
        for name, text in spec["files"].items():
            with open(os.path.join(folder, name), "w") as f:
                f.write(text)
            total += len(text)
        with open(os.path.join(folder, "expect.txt"), "w") as f:
            f.write(expect_text(spec))
        print(f"{script}/{case}")
    print(f"{len(CASES)} cases, {total / 1e3:.0f} kB of input files")


if __name__ == "__main__":
    main()

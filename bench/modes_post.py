#!/usr/bin/env python3
"""Modes bench figures."""
import bisect
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

WHO = "modes_post"
RUN = os.environ.get("SIGNOFF_DIR", ".")
ROWS = 16
END = 1750e-9
PERIOD = 100e-9
FIRST_RISE = 50e-9

# Schedule of the deck (CE, WE, row, D, READY at the CLK rise, case)
PLAN = [
    (1, 1, 5, 0, 0, "dr8"),
    (1, 1, 6, 1, 0, "dr8"),
    (1, 1, 3, 1, 1, "dr8"),
    (1, 0, 3, 0, 1, "dr8"),
    (1, 0, 0, 1, 1, "dr2"),
    (1, 1, 12, 1, 1, "dr2"),
    (0, 0, 9, 0, 1, "dr2"),
    (1, 1, 15, 1, 1, "pd_write"),
    (1, 1, 10, 1, 0, "dr8"),
    (1, 1, 7, 0, 0, "dr8"),
    (1, 0, 15, 0, 1, "pd_read"),
    (1, 1, 2, 1, 0, "dr8"),
    (1, 1, 13, 0, 0, "dr8"),
    (1, 1, 0, 1, 1, "dr6"),
    (1, 1, 11, 0, 0, "dr8"),
    (1, 1, 8, 1, 0, "dr8"),
    (1, 0, 0, 0, 1, "dr6"),
]
CASES = ["dr8", "dr2", "pd_write", "pd_read", "dr6"]
INIT = [r % 2 for r in range(ROWS)]
INIT[3] = INIT[15] = 0
DR2_READ, DR2_END = 4, 7

# Window of the PD rise against its cycle's CLK rise that makes the case (s)
PD_WINDOW = {7: (-3e-9, 0.0), 10: (-3e-9, 0.0), 13: (3e-9, 10e-9)}

COLUMNS = ["vdd", "clk", "pd", "ready", "clamp", "pclk", "sleep_t", "sleep_m", "q", "lat_en", "vddp"]
COLUMNS += [f"{kind}wl{r}" for kind in "rw" for r in range(ROWS)]
COLUMNS += [f"xcol.{kind}{r}" for kind in ("q", "qb") for r in range(ROWS)]


def fail(msg):
    bw.fail(WHO, msg)


def load():
    bw.progress(WHO, f"reading {os.path.join(RUN, 'modes.txt')}")
    t, w = bw.load(WHO, os.path.join(RUN, "modes.txt"))

    # Reject missing, duplicated or non-numeric columns and a cut run
    for name in COLUMNS:
        col = w.get(f"v({name})")
        if col is None:
            fail(f"modes.txt has no v({name})")
        if len(col) != len(t):
            fail(f"modes.txt: v({name}) has {len(col)} samples against {len(t)} times")
        if not all(math.isfinite(y) for y in col):
            fail(f"modes.txt: v({name}) holds a value that is not finite")
    if not all(math.isfinite(x) for x in t) or any(b < a for a, b in zip(t, t[1:])):
        fail("modes.txt: the time column is not finite and ascending")
    if t[0] > 1e-12 or t[-1] < END - 1e-9:
        fail(f"modes.txt spans {t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns, the run is 0 to {END * 1e9:.0f} ns")
    return t, {name: w[f"v({name})"] for name in COLUMNS}


def main():
    bw.operating_point(RUN, WHO)
    t, v = load()

    def at(name, x):
        return bw.at(t, v[name], x)

    def peak(name, t0, t1):
        lo, hi = bisect.bisect_left(t, t0), bisect.bisect_right(t, t1)
        return max(v[name][lo:hi] + [at(name, t0), at(name, t1)])

    def low(name, t0, t1):
        lo, hi = bisect.bisect_left(t, t0), bisect.bisect_right(t, t1)
        return min(v[name][lo:hi] + [at(name, t0), at(name, t1)])

    # Check the supplies against the corner
    vdd, vddp = at("vdd", 10e-9), at("vddp", 10e-9)
    nominal = float(os.environ.get("SIGNOFF_VDD", vdd))
    if abs(vdd - nominal) > 0.02 * nominal or vdd < 0.3:
        fail(f"VDD is {vdd * 1e3:.0f} mV, the corner's supply {nominal * 1e3:.0f} mV")
    if not vdd - 0.1 < vddp < vdd:
        fail(f"VDDP is {vddp * 1e3:.0f} mV against VDD {vdd * 1e3:.0f} mV")
    half = vdd / 2

    # Take every edge from the CLK pin
    rises = bw.crossings(t, v["clk"], half, 0, t[-1], "rise")
    falls = bw.crossings(t, v["clk"], half, 0, t[-1], "fall")
    if len(rises) != len(PLAN) or len(falls) != len(PLAN):
        fail(f"CLK pin: {len(rises)} rises and {len(falls)} falls, expected {len(PLAN)} of each")
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        nominal_rise = FIRST_RISE + k * PERIOD
        if abs(rise - nominal_rise) > 2e-9 or abs(fall - nominal_rise - PERIOD / 2) > 2e-9:
            fail(f"CLK pin edges of cycle {k} at {rise * 1e9:.2f} and {fall * 1e9:.2f} ns")

    def pd_rise(k):
        near = rises[k]
        found = bw.crossings(t, v["pd"], half, near - 20e-9, near + 20e-9, "rise")
        if len(found) != 1:
            fail(f"{len(found)} PD rises within 20 ns of the CLK rise of cycle {k}")
        return found[0] - near

    failures = {case: 0 for case in CASES}
    expected = list(INIT)
    refused = 0
    pd_offset = {}
    for k, (ce, we, row, d, ready_plan, case) in enumerate(PLAN):
        t0, tf = rises[k], falls[k]
        t1 = rises[k + 1] if k + 1 < len(PLAN) else END
        errors = []

        # READY at the CLK rise
        ready = at("ready", t0) > half
        if ready != bool(ready_plan):
            errors.append(f"READY {int(ready)} at the CLK rise, the case needs {ready_plan}")
        read = ready and ce and not we
        write = ready and ce and we
        if ce and we and not ready:
            refused += 1

        # PCLK, a whole pulse or none
        if ready and low("pclk", t0 + 5e-9, tf) < half:
            errors.append("PCLK fell before the CLK fall")
        if not ready and peak("pclk", t0, t1) > half:
            errors.append("PCLK rose while READY was low")

        # Check that the PD request lands in its window and no power-down output moves before
        # the CLK fall
        if k in PD_WINDOW:
            offset = pd_offset[k] = pd_rise(k)
            lo, hi = PD_WINDOW[k]
            if not lo <= offset <= hi:
                errors.append(f"PD rose {offset * 1e9:+.2f} ns from the CLK rise, "
                              f"the case needs {lo * 1e9:+.1f} to {hi * 1e9:+.1f} ns")
            for name in ("clamp", "sleep_t", "sleep_m"):
                if peak(name, t0, tf) > half:
                    errors.append(f"{name.upper()} rose before the CLK fall")

        # Wordlines, the access's own only
        own = f"rwl{row}" if read else f"wwl{row}" if write else None
        for name in [f"{kind}wl{r}" for kind in "rw" for r in range(ROWS)]:
            high = peak(name, t0, t1)
            if name == own and high < 0.9 * vddp:
                errors.append(f"{name.upper()} reached only {high * 1e3:.0f} mV")
            if name != own and high > 0.1 * vddp:
                errors.append(f"{name.upper()} rose to {high * 1e3:.0f} mV")

        # Latch enable and Q
        le_peak = peak("lat_en", t0, t1)
        if not read and le_peak > 0.1 * vddp:
            errors.append(f"LE rose to {le_peak * 1e3:.0f} mV outside a read")
        if read:
            q = at("q", tf) > half
            if q != bool(expected[row]):
                errors.append(f"Q {int(q)} at the CLK fall, row {row} holds {expected[row]}")
        if not ready and peak("q", t0, t1) > half:
            errors.append("Q crossed VDD/2 while READY was low")

        # Cells 1 ns before the next CLK rise
        if write:
            expected[row] = d
        tc = t1 - 1e-9
        for r in range(ROWS):
            q, qb = at(f"xcol.q{r}", tc), at(f"xcol.qb{r}", tc)
            if (q > half) != bool(expected[r]) or (qb > half) == bool(expected[r]):
                errors.append(f"row {r} holds Q {q * 1e3:.0f} mV, QB {qb * 1e3:.0f} mV, "
                              f"expected {expected[r]}")
                expected[r] = int(q > qb)

        for e in errors:
            print(f"{WHO}: cycle {k} ({case}): {e}", file=sys.stderr)
        failures[case] += len(errors)
        print(f"{WHO}: cycle {k} ({case}) READY {int(ready)} "
              f"{'read' if read else 'write' if write else 'no access'}: {len(errors)} failed",
              file=sys.stderr)

    # Check that Q stays low from the read of 0 to the access after the idle cycle (DR-2)
    dr2_q = peak("q", falls[DR2_READ], rises[DR2_END])
    if dr2_q > half:
        print(f"{WHO}: DR-2: Q rose to {dr2_q * 1e3:.0f} mV after the read of 0", file=sys.stderr)
        failures["dr2"] += 1
    dr2_le = max(peak("lat_en", rises[k], rises[k + 1]) for k in range(DR2_READ + 1, DR2_END))

    # Take Q's hold after the read that a PD request ends (case 2)
    read_q_low = bw.crossings(t, v["q"], half, falls[10], rises[11], "fall")
    if not read_q_low:
        fail("Q did not fall after the read of cycle 10")

    for case in CASES:
        print(f"{case}_failures = {failures[case]}")
    print(f"failures = {sum(failures.values())}")
    print(f"dr8_writes_refused = {refused}")
    print(f"dr2_q_max_mv = {dr2_q * 1e3:.1f}")
    print(f"dr2_le_max_mv = {dr2_le * 1e3:.1f}")
    print(f"pd_write_lead_ns = {-pd_offset[7] * 1e9:.2f}")
    print(f"pd_read_lead_ns = {-pd_offset[10] * 1e9:.2f}")
    print(f"pd_read_q_hold_ns = {(read_q_low[0] - falls[10]) * 1e9:.2f}")
    print(f"dr6_pd_lag_ns = {pd_offset[13] * 1e9:.2f}")
    cpu = bw.cpu_seconds(RUN, WHO)
    if cpu is None:
        bw.fail(WHO, "run.log holds no analysis time: no cpu_s")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as e:
        fail(str(e))

#!/usr/bin/env python3
"""snm bench figures"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave  # noqa: E402

COLS = ["v(qa)", "v(qba)", "v(qbq)", "v(qbf)", "v(wblw)", "v(qw)", "v(qbw)"]


def fail(msg):
    print("snm_post: " + msg, file=sys.stderr)
    sys.exit(1)


def check_log(folder):
    """ngspice errors that a batch run may print without a non-zero exit."""
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        return
    # Ignore gmin and source stepping notes that recover, since the data checks catch a sweep
    # cut short
    bad = re.compile(r"^\s*(error|fatal)\b|aborted|doanalyses|"
                     r"timestep too small|dc solution failed", re.I)
    with open(path, errors="replace") as f:
        for line in f:
            if bad.search(line):
                fail("ngspice reported: " + line.strip())


def read_data(path):
    if not os.path.exists(path):
        fail(path + " not found: the deck did not run or wrote nothing")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        fail(path + " is empty")
    head = [h.lower() for h in lines[0]]
    if len(head) != len(COLS) + 1 or head[1:] != COLS:
        fail("unexpected columns in %s: %s" % (path, " ".join(lines[0])))
    data = {name: [] for name in ["x"] + COLS}
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(head):
            fail("%s line %d: %d fields, expected %d" % (path, n, len(row), len(head)))
        try:
            vals = [float(v) for v in row]
        except ValueError:
            fail("%s line %d: not a number: %s" % (path, n, " ".join(row)))
        if any(v != v or abs(v) > 1e3 for v in vals):
            fail("%s line %d: nan or out of range" % (path, n))
        for name, v in zip(["x"] + COLS, vals):
            data[name].append(v)
    x = data["x"]
    if len(x) < 200:
        fail("only %d sweep points" % len(x))
    if abs(x[0]) > 1e-9 or abs(x[-1] - 1.0) > 1e-6:
        fail("sweep runs from %g to %g, expected 0 to 1" % (x[0], x[-1]))
    if any(b <= a for a, b in zip(x, x[1:])):
        fail("sweep variable is not increasing")
    return data


def interp(xs, ys, x):
    """Linear interpolation on increasing xs; x must lie within [xs[0], xs[-1]]."""
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    x0, x1 = xs[lo], xs[hi]
    t = 0.0 if x1 == x0 else (x - x0) / (x1 - x0)
    return ys[lo] + t * (ys[hi] - ys[lo])


def butterfly(qa, qba, qbq, qbf):
    """Side of the largest square in each lobe (lobe Q=0, lobe Q=1), in volts.

    Curve A is QB = fA(Q) from copy XA, curve B is Q = fB(QB) from copy XB. A square fits
    between them when its diagonal QB = Q + c runs from one curve to the other, and its side is
    d(c) = Q_A(c) - Q_B(c) (Seevinck's 45-degree rotation). The Q = 0 lobe has d > 0, the Q = 1
    lobe d < 0, and each lobe's SNM is the largest |d| of its sign.
    """
    # curve A: points (qa, qba); c = QB - Q falls strictly along it as qa rises
    ca = [qb - q for q, qb in zip(qa, qba)]
    # curve B: points (qbq, qbf); c = QB - Q rises strictly as the forced qbf rises
    cb = [qb - q for q, qb in zip(qbq, qbf)]
    if any(b >= a for a, b in zip(ca, ca[1:])):
        fail("curve A: QB - Q not strictly falling (QB-side inverter not monotonic)")
    if any(b <= a for a, b in zip(cb, cb[1:])):
        fail("curve B: QB - Q not strictly rising (Q-side inverter not monotonic)")
    ca, xa = ca[::-1], qa[::-1]          # make c increasing for interpolation
    xb = qbq
    lo, hi = max(ca[0], cb[0]), min(ca[-1], cb[-1])
    if hi - lo < 0.1:
        fail("the two curves share almost no diagonal range (%.3f V)" % (hi - lo))
    cs = sorted(set([c for c in ca + cb if lo <= c <= hi] + [lo, hi]))
    d = [interp(ca, xa, c) - interp(cb, xb, c) for c in cs]
    # Tell the lobes apart by sign alone, not by counting crossings, since d changes sign by
    # microvolts near the stable points at the rails.
    ip = max(range(len(d)), key=lambda i: d[i])
    im = min(range(len(d)), key=lambda i: d[i])
    lobe0, lobe1 = max(d[ip], 0.0), max(-d[im], 0.0)
    if lobe0 > 0.01 and lobe1 > 0.01 and not cs[im] < cs[ip]:
        fail("lobes in the wrong order along the diagonal: curves swapped?")
    if min(lobe0, lobe1) < 0.01:
        print("snm_post: a lobe under 10 mV: the cell holds at most one state",
              file=sys.stderr)
    return lobe0, lobe1


def write_margin(wbl, q, qb):
    """WBL voltage at which the cell, starting at Q = 1, flips (Q falls below QB)."""
    if not q[0] - qb[0] > 0.5 * max(q[0], qb[0]):
        fail("write copy does not start holding Q = 1 (Q %.3f V, QB %.3f V)" % (q[0], qb[0]))
    for i in range(1, len(q)):
        s0, s1 = q[i - 1] - qb[i - 1], q[i] - qb[i]
        if s1 <= 0 < s0:
            t = s0 / (s0 - s1)
            return wbl[i - 1] + t * (wbl[i] - wbl[i - 1])
    # Report a cell that is not written without failing, since the hold figures still stand
    print("snm_post: cell not written even with WBL at %.3f V: write_margin_mv is "
          "below %.1f and not printed" % (wbl[-1], 1e3 * wbl[-1]), file=sys.stderr)
    return None


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    benchwave.progress("snm_post", f"reading {os.path.join(folder, 'snm.dat')}")
    check_log(folder)
    data = read_data(os.path.join(folder, "snm.dat"))
    vdd = data["v(qa)"][-1]
    env_vdd = os.environ.get("SIGNOFF_VDD")
    if env_vdd is not None and abs(float(env_vdd) - vdd) > 1e-3:
        fail("forced node reaches %.4f V, SIGNOFF_VDD is %s" % (vdd, env_vdd))
    benchwave.progress("snm_post", "butterfly and write margin")
    lobe0, lobe1 = butterfly(data["v(qa)"], data["v(qba)"], data["v(qbq)"], data["v(qbf)"])
    wm = write_margin(data["v(wblw)"], data["v(qw)"], data["v(qbw)"])
    print("snm_lobe1_mv = %.2f" % (1e3 * lobe0))
    print("snm_lobe2_mv = %.2f" % (1e3 * lobe1))
    print("hold_mv = %.2f" % (1e3 * min(lobe0, lobe1)))
    if wm is not None:
        print("write_margin_mv = %.2f" % (1e3 * wm))
    cpu = benchwave.cpu_seconds(folder)
    if cpu is None:
        fail("no analysis time in run.log")
    print("cpu_s = %.2f" % cpu)


if __name__ == "__main__":
    main()

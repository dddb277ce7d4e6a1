"""Wrdata reading and measuring"""
import math
import os
import sys


def fail(who, msg):
    print(f"{who}: {msg}", file=sys.stderr)
    sys.exit(1)


def progress(who, message):
    """One line of progress on stderr, which leaves the figures alone on stdout."""
    print(f"{who}: {message}", file=sys.stderr, flush=True)


def load(who, path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    # fail on any missing, short or unparsed line, never print a default
    if not os.path.exists(path):
        fail(who, f"{path} is missing")
    with open(path) as f:
        head = f.readline().split()
        cols = {h: [] for h in head}
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(head):
                fail(who, f"{path}:{n}: {len(parts)} fields, expected {len(head)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                fail(who, f"{path}:{n}: unparsed line")
            if not all(math.isfinite(v) for v in vals):
                fail(who, f"{path}:{n}: a value that is not finite")
            if cols[head[0]] and vals[0] < cols[head[0]][-1]:
                fail(who, f"{path}:{n}: the scale goes back")
            for h, v in zip(head, vals):
                cols[h].append(v)
    if not head or len(cols[head[0]]) < 2:
        fail(who, f"{path} holds no data")
    return cols[head[0]], cols


def at(ts, ys, t):
    """Linear interpolation of ys(ts) at t (t inside the run)."""
    lo, hi = 0, len(ts) - 1
    if t < ts[0] or t > ts[hi]:
        raise ValueError(f"time {t:.4e} outside the run")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    if ts[hi] == ts[lo]:
        return ys[lo]
    f = (t - ts[lo]) / (ts[hi] - ts[lo])
    return ys[lo] + f * (ys[hi] - ys[lo])


def crossings(ts, ys, level, t0, t1, edge=None):
    """Times in [t0, t1] where ys crosses level; edge 'rise', 'fall' or None for both."""
    out = []
    for i in range(1, len(ts)):
        if ts[i] < t0 or ts[i - 1] > t1:
            continue
        a, b = ys[i - 1] - level, ys[i] - level
        up = a < 0 <= b
        down = a >= 0 > b
        if (up and edge in (None, "rise")) or (down and edge in (None, "fall")):
            t = ts[i - 1] + (ts[i] - ts[i - 1]) * (-a) / (b - a)
            if t0 <= t <= t1:
                out.append(t)
    return out


def window(ts, ys, t0, t1):
    """Samples of ys with t0 <= t <= t1."""
    return [y for t, y in zip(ts, ys) if t0 <= t <= t1]


def average(ts, ys, t0, t1):
    """Time average of ys over [t0, t1] (trapezoids on the simulator's own points)."""
    acc, prev_t, prev_y = 0.0, t0, at(ts, ys, t0)
    for t, y in zip(ts, ys):
        if t <= t0:
            continue
        if t >= t1:
            break
        acc += 0.5 * (y + prev_y) * (t - prev_t)
        prev_t, prev_y = t, y
    y1 = at(ts, ys, t1)
    acc += 0.5 * (y1 + prev_y) * (t1 - prev_t)
    return acc / (t1 - t0)


def operating_point(run_dir, who="benchwave"):
    """Fail a run whose operating point fell back to a transient one"""
    # ngspice starts a transient operating point when gmin and source stepping fail, and goes
    # on without an error, so latches and held nodes start wherever that transient ended.
    log = os.path.join(run_dir, "run.log")
    if not os.path.exists(log):
        fail(who, f"{log} is missing: the operating point cannot be checked")
    with open(log, errors="replace") as f:
        for n, line in enumerate(f, 1):
            if "Transient op started" in line:
                fail(who, f"{log}:{n}: the operating point fell back to a transient one")


def cpu_seconds(run_dir, who="benchwave"):
    """ngspice's analysis time from run.log, summed over its analyses, or None without the log."""
    log = os.path.join(run_dir, "run.log")
    if not os.path.exists(log):
        return None
    times = []
    with open(log, errors="replace") as f:
        for n, line in enumerate(f, 1):
            if not line.strip().startswith("Total analysis time (seconds)"):
                continue
            try:
                seconds = float(line.split("=", 1)[1])
            except (IndexError, ValueError):
                seconds = math.nan
            if not math.isfinite(seconds):
                fail(who, f"{log}:{n}: unparsed analysis time: {line.strip()}")
            times.append(seconds)
    return sum(times) if times else None

#!/usr/bin/env python3
"""Mismatch records of the column bench."""
import argparse
import datetime
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ankerbit.toml"
OUT = os.path.join(ROOT, "build", "mc")
RESULT = os.path.join(ROOT, "results", "mc.md")
POST = os.path.join(ROOT, "bench", "column_post.py")
# the locked limits of the mismatch rows (signoff/ankerbit.limits.toml) and DR-12's write time
LIMITS = ("misreads = 0, write_fails = 0, read1_margin_mv >= 30 (every sample, the locked mismatch rows); "
          "access_ns <= 30 ns at slow_cold, sel_cover >= 1.5 and sel_gap_ns >= 0.5 ns at fast_hot and slow_cold "
          "(every sample, the project's rows mc_read_access, mc_select_cover and mc_select_gap); write done <= 25 ns "
          "at sf_cold (DR-12; write_ns: WWL rise to the cell's flip)")
# per-sample columns: (figure, format)
COLUMNS = [("misreads", ".0f"), ("write_fails", ".0f"), ("stray_wl_mv", ".1f"), ("read1_margin_mv", ".1f"),
           ("access_read0_ns", ".3f"), ("access_read1_ns", ".3f"), ("access_ns", ".3f"), ("sel_cover", ".3f"),
           ("sel_gap_ns", ".3f"), ("write_ns", ".3f"), ("trip_mv", ".1f"), ("cpu_s", ".1f")]


def run_corner(corner, samples, jobs):
    out = os.path.join(OUT, corner)
    cmd = ["signoff", "sim", CONFIG, "column", "--corner", corner, "--samples", str(samples),
           "--at", "vdd=0.7", "-j", str(jobs), "--out", out]
    print("mc:", " ".join(cmd), flush=True)
    with open(os.path.join(OUT, f"{corner}.log"), "w") as log:
        subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def figures(folder):
    """Figures of one run folder from the post script, or (None, reason)."""
    log = os.path.join(folder, "run.log")
    if os.path.exists(log):
        m = re.search(r"doAnalyses:.*?trouble with node \"[^\"]*\"", open(log, errors="replace").read())
        if m:
            return None, m.group(0)
    if not os.path.exists(os.path.join(folder, "col_tran.txt")):
        log = os.path.join(folder, "run.log")
        why = "no waveform"
        if os.path.exists(log):
            txt = open(log, errors="replace").read()
            m = re.search(r"(doAnalyses:.*|.*[Tt]imestep too small.*|Error.*)", txt)
            if m:
                why = m.group(1).strip()
        return None, why
    p = subprocess.run([sys.executable, POST], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
                       capture_output=True, text=True)
    if p.returncode != 0:
        return None, (p.stderr.strip().splitlines() or ["post failed"])[-1]
    fig = {}
    for line in p.stdout.splitlines():
        m = re.match(r"(\w+) = (\S+)", line)
        if m:
            fig[m.group(1)] = float(m.group(2))
    missing = [k for k, _ in COLUMNS if k not in fig]
    if missing:
        return None, "post script printed no " + ", ".join(missing)
    return fig, None


def seed_of(folder):
    sp = os.path.join(folder, "run.sp")
    if os.path.exists(sp):
        m = re.search(r"\.option seed=(\d+)", open(sp).read())
        if m:
            return int(m.group(1))
    return None


def collect(corners, note=""):
    rows, summary = [], []
    bad = False
    for corner in corners:
        # every folder under build/mc/ that holds samples of this corner (one per signoff run)
        folders = sorted(glob.glob(os.path.join(OUT, "*", "spec", "column", f"{corner}_vdd_0.7_sample_*")),
                         key=lambda f: int(f.rsplit("_", 1)[1]))
        meas, failed = [], []
        print(f"mc: collecting {len(folders)} samples at {corner}", file=sys.stderr, flush=True)
        for f in folders:
            n = int(f.rsplit("_", 1)[1])
            fig, why = figures(f)
            if fig is None:
                failed.append((n, why))
                rows.append(f"| {corner} | {n} | {seed_of(f)} | failed: {why} |" + " |" * (len(COLUMNS) - 1))
                continue
            meas.append((n, fig))
            rows.append(f"| {corner} | {n} | {seed_of(f)} | "
                        + " | ".join(format(fig.get(k, float("nan")), spec) for k, spec in COLUMNS) + " |")
        if not folders:
            summary.append(f"| {corner} | 0 | 0 | - | - | - | - | - | - | - | - |")
            bad = True
            continue
        mis = sum(fig["misreads"] for _, fig in meas)
        wf = sum(fig["write_fails"] for _, fig in meas)
        worst = min(meas, key=lambda x: x[1]["read1_margin_mv"]) if meas else None
        acc = max(meas, key=lambda x: x[1].get("access_ns", 0)) if meas else None
        wr = max(meas, key=lambda x: x[1].get("write_ns", 0)) if meas else None
        cov = min(meas, key=lambda x: x[1]["sel_cover"]) if meas else None
        gap = min(meas, key=lambda x: x[1]["sel_gap_ns"]) if meas else None
        if failed or mis or wf or (worst and worst[1]["read1_margin_mv"] < 30) \
                or (corner == "sf_cold" and wr and wr[1].get("write_ns", 99) > 25) \
                or (corner == "slow_cold" and acc and acc[1]["access_ns"] > 30) \
                or (corner in ("fast_hot", "slow_cold") and cov
                    and (cov[1]["sel_cover"] < 1.5 or gap[1]["sel_gap_ns"] < 0.5)):
            bad = True
        summary.append(
            f"| {corner} | {len(folders)} | {len(meas)} | {len(failed)} | {mis:.0f} | {wf:.0f} | "
            + (f"{worst[1]['read1_margin_mv']:.1f} (sample {worst[0]})" if worst else "-") + " | "
            + (f"{acc[1]['access_ns']:.3f} (sample {acc[0]})" if acc else "-") + " | "
            + (f"{wr[1].get('write_ns', float('nan')):.3f} (sample {wr[0]})" if wr else "-") + " | "
            + (f"{cov[1]['sel_cover']:.3f} (sample {cov[0]})" if cov else "-") + " | "
            + (f"{gap[1]['sel_gap_ns']:.3f} (sample {gap[0]})" if gap else "-") + " |")
    os.makedirs(os.path.dirname(RESULT), exist_ok=True)
    # ask git before this file is opened: an open record counts as a change
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = git("status", "--porcelain", "--untracked-files=no")
    with open(RESULT, "w") as f:
        f.write("# Mismatch runs of the column bench (make mc)\n\n")
        f.write(f"GENERATED by scripts/mc.py on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M UTC} "
                f"from the run folders under build/mc/, commit {git('rev-parse', '--short', 'HEAD') or 'unknown'}"
                + (" with uncommitted changes" if dirty else "") + ".\n\n")
        f.write("Written by scripts/mc.py from `signoff sim signoff/ankerbit.toml column --corner C "
                "--samples N --at vdd=0.7`, one folder a corner under build/mc/; the figures of each "
                "sample are bench/column_post.py's on that sample's folder. Fixed seeds: the seed "
                "column is the one in the sample's run.sp. Limits: " + LIMITS + ".\n\n")
        if note:
            f.write(note + "\n\n")
        f.write("| corner | samples run | measured | failed runs | misreads | write failures | "
                "worst read-1 margin (mV) | worst access (ns) | worst write (ns) | least sel_cover | "
                "least sel_gap (ns) |\n|---|---|---|---|---|---|---|---|---|---|---|\n")
        f.write("\n".join(summary) + "\n\n")
        f.write("| corner | sample | seed | " + " | ".join(k for k, _ in COLUMNS) + " |\n"
                + "|---" * (3 + len(COLUMNS)) + "|\n")
        f.write("\n".join(rows) + "\n")
    print(open(RESULT).read())
    return bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", type=int, default=50)
    ap.add_argument("--corners", default="fast_hot,slow_cold,sf_cold")
    ap.add_argument("-j", type=int, default=3, help="concurrent ngspice runs")
    ap.add_argument("--collect", action="store_true", help="only read existing folders")
    ap.add_argument("--note", default="", help="a line for results/mc.md (e.g. how many samples ran)")
    a = ap.parse_args()
    corners = a.corners.split(",")
    os.makedirs(OUT, exist_ok=True)
    if not a.collect:
        for c in corners:
            run_corner(c, a.samples, a.j)
    sys.exit(1 if collect(corners, a.note) else 0)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Corner and crossing records."""
import datetime
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ankerbit.toml"
CORNERS = ["typ", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
# crossings: the corners' own transistors against the other extreme of the kit's passives
# (bench/records.toml adds these two corners), and the extremes at both ends of the supply
CROSS_CONFIG = "bench/records.toml"
CROSSINGS = [("slow_cold", "vdd=0.7"), ("slow_cold", "vdd=0.9"), ("fast_hot", "vdd=0.7"), ("fast_hot", "vdd=0.9"),
             ("slow_cold_bcs", "vdd=0.7"), ("fast_hot_wcs", "vdd=0.9")]
# crossings: the block each bench stands for; the macro is left out (its blocks have these)
CROSSING_BENCHES = [("snm", "bitcell"), ("column", "column with its periphery slice"),
                    ("dffsh", "input register"), ("seqpd", "sequencer"),
                    ("pdcur", "header, clamps and array in power-down")]


def benches():
    """[(name, no_corners reason or None)] of the configuration's benches"""
    with open(os.path.join(ROOT, CONFIG), "rb") as fh:
        found = tomllib.load(fh).get("bench", [])
    if not found:
        sys.exit("records: no [[bench]] found in " + CONFIG)
    return [(b["name"], b.get("no_corners")) for b in found]


def run(bench, corner, at, mode):
    tag = corner + (f"_{at.replace('=', '_')}" if at else "")
    out = os.path.join("build", "records", mode, bench, tag)
    config = CROSS_CONFIG if mode == "crossings" else CONFIG
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out, "-j", "1"]
    if at:
        cmd += ["--at", at]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(f"records: {bench} {tag} done (exit {p.returncode})", flush=True)
    return " ".join(cmd), p.returncode, p.stdout + p.stderr


def parse(bench, text):
    """'BENCH CORNER[ vdd=..]: a=1, b=2' lines -> {label: (figures or None, error or None)}"""
    res = {}
    pat = re.compile(rf"^{re.escape(bench)} ((\S+)(?: [^:]*)?): (.*)$")
    for line in text.splitlines():
        m = pat.match(line)
        if not m or m.group(2) not in CORNERS + [c for c, _ in CROSSINGS]:
            continue
        label, rest = m.group(1), m.group(3)
        first = rest.split(",")[0]
        if rest.startswith("ngspice:") or "=" not in first or " " in first.split("=")[0].strip():
            res[label] = (None, rest.strip())
            continue
        figs = {}
        for part in rest.split(", "):
            k, _, v = part.partition("=")
            figs[k.strip()] = v.strip()
        res[label] = (figs, None)
    return res


def table(bench, about, runs):
    """runs: [(corner, at, (cmd, rc, text))] of one bench -> markdown lines, failed count"""
    res, cmds, verdicts = {}, [], []
    failed = 0
    for corner, at, (cmd, rc, text) in runs:
        cmds.append(f"`{cmd}` (exit {rc})")
        verdicts += [ln.strip() for ln in text.splitlines() if ln.startswith("row ")]
        got = parse(bench, text)
        if not got:                                   # counted below, as a FAILED row
            tail = " / ".join(text.strip().splitlines()[-3:])
            got = {corner + (f" {at}" if at else ""): (None, "no result line; signoff said: " + tail)}
        res.update(got)
    lines = [f"## {bench}" + (f" ({about})" if about else ""), "", "Runs:", ""]
    lines += [f"- {c}" for c in cmds] + [""]
    keys = []
    for figs, _ in res.values():
        for k in (figs or {}):
            if k not in keys:
                keys.append(k)
    lines.append("| corner | " + (" | ".join(keys) if keys else "result") + " |")
    lines.append("|---" * (1 + max(1, len(keys))) + "|")
    for label, (figs, err) in res.items():
        if figs is None:
            failed += 1
            lines.append(f"| {label} | FAILED: {err} |" + " |" * max(0, len(keys) - 1))
        else:
            lines.append(f"| {label} | " + " | ".join(figs.get(k, "-") for k in keys) + " |")

    # list signoff's verdict on each row at each run
    if verdicts:
        lines += ["", "Rows, as signoff sim judged them:", ""] + [f"- {v}" for v in verdicts]
    return lines + [""], failed


def main(argv):
    # usage: records.py corners | crossings  (results/corners.md, results/crossings.md)
    if len(argv) != 1 or argv[0] not in ("corners", "crossings"):
        sys.exit("usage: records.py corners|crossings")
    mode = argv[0]
    jobs = int(os.environ.get("JOBS", os.cpu_count() or 2))
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    title = {"corners": "Every bench at every corner (make corners)",
             "crossings": "Crossings: each block's shortest bench at slow/cold and fast/hot, 0.7 and 0.9 V, and against the passives' other extreme (make crossings)"}[mode]
    out = [f"# {title}", "",
           f"GENERATED by scripts/records.py {mode} on {when}, commit {commit}"
           + (" with uncommitted changes" if dirty else "") + ".",
           "Netlists as the configuration gives them (schematic unless a block has a layout key);"
           " mismatch rows left out (make mc). The `signoff sim` runs of each table are named above it.", ""]
    failed = 0
    if mode == "corners":
        # a bench without corners runs once, at typ
        plan = [(b, f"no corners: {why}" if why else "", [(c, None) for c in (["typ"] if why else CORNERS)])
                for b, why in benches()]
    else:
        plan = [(b, about, CROSSINGS) for b, about in CROSSING_BENCHES]
    # Run one single-thread job a core: signoff's bench limit is wall time, and runs on an
    # overloaded machine missed it (design notes: records on a loaded machine).
    first = {"macro": 0, "pdcur": 1}                  # long runs first, so none is left alone at the end
    todo = sorted([(b, c, at) for b, _, cs in plan for c, at in cs], key=lambda t: first.get(t[0], 2))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(todo, pool.map(lambda t: run(t[0], t[1], t[2], mode), todo)))
    for b, about, cs in plan:                         # written in the configuration's order
        lines, f = table(b, about, [(c, at, done[(b, c, at)]) for c, at in cs])
        out += lines; failed += f
    os.makedirs(os.path.join(ROOT, "results"), exist_ok=True)
    path = os.path.join("results", f"{mode}.md")
    with open(os.path.join(ROOT, path), "w") as fh:
        fh.write("\n".join(out))
    print(f"records: {path} written; {failed} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

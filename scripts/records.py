#!/usr/bin/env python3
"""Recorded runs of the benches, outside CI: make corners and make crossings.

  records.py corners    every bench of signoff/ankerbit.toml at every locked corner, mismatch
                        rows left out (make mc records those) -> results/corners.md
  records.py crossings  each block's shortest bench at slow/cold and at fast/hot, at 0.7 V and
                        at 0.9 V (the corner's own process and temperature, the supply forced by
                        --at) -> results/crossings.md

Each bench is one `signoff sim` command with its own output folder under build/records/MODE/,
and the file writes that command above its table: a line a corner (and supply), every figure that
the bench printed there, and for a run that failed the reason signoff gave. A failed run is
written down, never left out; the script exits non-zero if any run failed, after writing the
file. The file names the commit and the date of the run that made it.

The benches run side by side, one `signoff sim` each with one job a corner (and supply), since
the long macro runs would otherwise leave the cores idle behind them; each ngspice run is still
one thread. JOBS caps the jobs of one bench (default: the number of cores).
"""
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ankerbit.toml"
CORNERS = ["typ", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
# crossings: the block each bench stands for; the macro is left out (its blocks have these)
CROSSING_BENCHES = [("snm", "bitcell"), ("column", "column with its periphery slice"),
                    ("dffsh", "input register"), ("seqpd", "sequencer"),
                    ("pdcur", "header, clamps and array in power-down")]


def benches():
    names = re.findall(r'^\[\[bench\]\]\s*\nname\s*=\s*"([^"]+)"',
                       open(os.path.join(ROOT, CONFIG)).read(), re.M)
    if not names:
        sys.exit("records: no [[bench]] found in " + CONFIG)
    return names


def run(bench, corners, at, jobs, mode):
    out = os.path.join("build", "records", mode, bench)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
           "--out", out, "-j", str(jobs)]
    if at:
        cmd += ["--at", at]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return " ".join(cmd), p.returncode, p.stdout + p.stderr


def parse(bench, text):
    """'BENCH CORNER[ vdd=..]: a=1, b=2' lines -> {label: (figures or None, error or None)}"""
    res = {}
    pat = re.compile(rf"^{re.escape(bench)} ((\S+)(?: [^:]*)?): (.*)$")
    for line in text.splitlines():
        m = pat.match(line)
        if not m or m.group(2) not in CORNERS:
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


def table(bench, about, corners, at, jobs, mode):
    cmd, rc, text = run(bench, corners, at, jobs, mode)
    res = parse(bench, text)
    lines = [f"## {bench}" + (f" ({about})" if about else ""), "",
             f"Run: `{cmd}` (exit {rc})", ""]
    keys = []
    for figs, _ in res.values():
        for k in (figs or {}):
            if k not in keys:
                keys.append(k)
    lines.append("| corner | " + (" | ".join(keys) if keys else "result") + " |")
    lines.append("|---" * (1 + max(1, len(keys))) + "|")
    failed = 0
    if not res:
        failed += 1
        tail = " / ".join(text.strip().splitlines()[-3:])
        lines.append(f"| all | FAILED: no result line; signoff said: {tail} |")
    for label, (figs, err) in res.items():
        if figs is None:
            failed += 1
            lines.append(f"| {label} | FAILED: {err} |" + " |" * max(0, len(keys) - 1))
        else:
            lines.append(f"| {label} | " + " | ".join(figs.get(k, "-") for k in keys) + " |")
    return lines + [""], failed


def main(argv):
    if len(argv) != 1 or argv[0] not in ("corners", "crossings"):
        sys.exit("usage: records.py corners|crossings")
    mode = argv[0]
    jobs = int(os.environ.get("JOBS", os.cpu_count() or 2))
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    title = {"corners": "Every bench at every corner (make corners)",
             "crossings": "Crossings: each block's shortest bench at slow/cold and fast/hot, 0.7 and 0.9 V (make crossings)"}[mode]
    out = [f"# {title}", "",
           f"GENERATED by scripts/records.py {mode} on {when}, commit {commit}"
           + (" with uncommitted changes" if dirty else "") + ".",
           "Netlists as the configuration gives them (schematic unless a block has a layout key);"
           " mismatch rows left out (make mc). Each table is one `signoff sim` run, named above it.", ""]
    failed = 0
    if mode == "corners":
        todo = [(b, "", CORNERS, None) for b in benches()]
    else:
        todo = [(b, about, ["slow_cold", "fast_hot"], "vdd=0.7,0.9") for b, about in CROSSING_BENCHES]
    with ThreadPoolExecutor(max_workers=len(todo)) as pool:
        futs = [pool.submit(table, b, about, cs, at,
                            min(jobs, len(cs) * (len(at.split("=")[1].split(",")) if at else 1)), mode)
                for b, about, cs, at in todo]
        for fu in futs:                      # in the configuration's order, whatever ends first
            lines, f = fu.result()
            out += lines; failed += f
    os.makedirs(os.path.join(ROOT, "results"), exist_ok=True)
    path = os.path.join("results", f"{mode}.md")
    with open(os.path.join(ROOT, path), "w") as fh:
        fh.write("\n".join(out))
    print(f"records: {path} written; {failed} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

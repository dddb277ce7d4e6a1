#!/usr/bin/env python3
"""Read-access length sweep"""
import argparse
import concurrent.futures as cf
import csv
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "lsweep")
CSV = os.path.join(ROOT, "results", "lsweep.csv")
PNG = os.path.join(ROOT, "doc", "lsweep.png")
LENGTHS = [0.13, 0.15, 0.18, 0.20, 0.25, 0.30, 0.50, 1.0]

# Bench, corner and the figures taken from that run, all at vdd = 0.7 V
RUNS = [("lsweep_stack", "slow_cold", ["ion_ua"]),
        ("lsweep_stack", "fast_hot", ["ioff_na"]),
        ("column", "fast_hot", ["read1_margin_mv", "droop_mv", "trip_mv", "misreads", "write_fails", "cpu_s"]),
        ("column", "slow_cold", ["access_ns", "misreads", "write_fails", "cpu_s"])]
XRA = re.compile(r"^(XRA\s+RBL\s+RWL\s+nrd\s+VSS\s+sg13_lv_nmos\s+w=\S+\s+l=)(\S+)", re.M)
XRA_LOAD = re.compile(r"^(XRA\s+VDDP\s+RWL\s+nrd\s+VSS\s+sg13_lv_nmos\s+w=\S+\s+l=)(\S+)(\s+m=15)", re.M)


def chosen():
    """L_RA of the committed bitcell (the plot's dotted line)."""
    m = XRA.search(open(os.path.join(ROOT, "spice", "ankerbit_bitcell.spice")).read())
    if not m:
        sys.exit("lsweep: no XRA line in spice/ankerbit_bitcell.spice")
    return float(m.group(2).rstrip("u"))


def scratch(length):
    """A scratch project with the bitcell's XRA at this length; returns its root.

    The committed bitcell holds no parameter, since the layout's LVS reads it, so the length is
    written into a copy. The sweep simulates the schematics, and the scratch column bench gets
    the drawn core's wiring back as capacitors.
    """
    proj = os.path.join(OUT, f"L{length:.2f}", "proj")
    if os.path.exists(proj):
        shutil.rmtree(proj)
    os.makedirs(os.path.join(proj, "build"))
    for d in ("signoff", "spice", "bench"):
        shutil.copytree(os.path.join(ROOT, d), os.path.join(proj, d))
    # Copy the sequencer's routed netlist, which the configuration names
    os.makedirs(os.path.join(proj, "build", "flow"))
    shutil.copy(os.path.join(ROOT, "build", "flow", "ankerbit_seq.spice"), os.path.join(proj, "build", "flow"))
    cell = os.path.join(proj, "spice", "ankerbit_bitcell.spice")
    text = open(cell).read()
    new, n = XRA.subn(lambda m: f"{m.group(1)}{length:.2f}u", text)
    if n != 1:
        sys.exit(f"lsweep: found {n} XRA lines in {cell}, expected one")
    open(cell, "w").write(new)
    bench = os.path.join(proj, "bench", "column.sp")
    text = open(bench).read()
    text, n = XRA_LOAD.subn(lambda m: f"{m.group(1)}{length:.2f}u{m.group(3)}", text)
    if n != 1:
        sys.exit(f"lsweep: found {n} read-access lines in the row load of {bench}, expected one")
    # Add the column's own cells' wordline metal (RWL 0.52 fF, WWL 0.65 fF) to the 1 fF wires
    text, n = re.subn(r"^(CWRWL\d+ \S+ vss) 1f$", r"\1 1.52f", text, flags=re.M)
    text, m = re.subn(r"^(CWWWL\d+ \S+ vss) 1f$", r"\1 1.65f", text, flags=re.M)
    if n + m != 32:
        sys.exit(f"lsweep: found {n + m} wordline wire capacitors in {bench}, expected 32")
    # Add the extracted column's bitline wiring and 0.63 fF between each row's two wordlines
    wires = ("* Drawn core's wiring, schematic sweep only\n"
             "CWRBL rbl vss 15.8f\nCWWBL wbl vss 19.8f\nCWWBLB wblb vss 21.0f\n"
             + "".join(f"CWRW{r} rwl{r} wwl{r} 0.63f\n" for r in range(16)))
    if "\n.control\n" not in text:
        sys.exit(f"lsweep: no .control line in {bench}")
    open(bench, "w").write(text.replace("\n.control\n", "\n" + wires + ".control\n", 1))
    with open(os.path.join(proj, "signoff", "ankerbit.toml"), "a") as f:
        f.write('\n# scratch copy for make lsweep only\n[[bench]]\nname = "lsweep_stack"\n'
                'deck = "bench/lsweep_stack.sp"\n')
    return proj


def run(length, bench, corner):
    proj = os.path.join(OUT, f"L{length:.2f}", "proj")
    out = os.path.join(OUT, f"L{length:.2f}", f"{bench}_{corner}")
    cmd = ["signoff", "sim", "signoff/ankerbit.toml", bench, "--corner", corner, "--samples", "0",
           "--at", "vdd=0.7", "-j", "1", "--schematic", "--out", out]
    print(f"lsweep: L_RA {length:.2f} um, {bench} at {corner}", file=sys.stderr, flush=True)
    p = subprocess.run(cmd, cwd=proj, capture_output=True, text=True)
    with open(out + ".log", "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    return p.stdout


def parse(text, bench, corner):
    """Figures of the line '<bench> <corner> vdd=0.7: a=1, b=2' of signoff's output."""
    m = re.search(rf"^{bench} {corner} vdd=0\.7: (.*)$", text, re.M)
    if not m:
        return {}
    return {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", m.group(1))}


def collect(lengths, note=""):
    rows, bad = [], False
    for L in lengths:
        row = {"l_ra_um": L}
        for bench, corner, names in RUNS:
            log = os.path.join(OUT, f"L{L:.2f}", f"{bench}_{corner}.log")
            fig = parse(open(log).read(), bench, corner) if os.path.exists(log) else {}
            for n in names:
                key = n if bench == "lsweep_stack" or n in ("read1_margin_mv", "access_ns") \
                    else f"{n}_{corner}"
                if n in fig:
                    row[key] = fig[n]
                else:
                    row[key] = "failed"
                    bad = True
        rows.append(row)
    keys = list(rows[0].keys())
    os.makedirs(os.path.dirname(CSV), exist_ok=True)
    with open(CSV, "w", newline="") as f:
        f.write("# make lsweep (scripts/lsweep.py): read-access length L_RA against the read stack's on\n"
                "# current (slow_cold), off current of one unselected QB = 1 row (fast_hot), the column\n"
                "# bench's read1_margin_mv (fast_hot) and access_ns (slow_cold); all at vdd = 0.7 V\n")
        if note:
            f.write(f"# {note}\n")
        w = csv.DictWriter(f, fieldnames=keys)
        w.writeheader()
        w.writerows(rows)
    print(open(CSV).read())
    try:
        plot(rows)
    except ImportError as e:
        print(f"lsweep: no plot: {e}", file=sys.stderr)
        bad = True
    return bad


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    L_RA = chosen()
    ok = lambda k: [(r["l_ra_um"], r[k]) for r in rows if not isinstance(r[k], str)]
    fig, ax = plt.subplots(2, 2, figsize=(9, 6.5), sharex=True)
    for a, key, label in ((ax[0][0], "ion_ua", "read stack on current, slow_cold (uA)"),
                          (ax[0][1], "ioff_na", "one row's RBL leakage, fast_hot (nA)"),
                          (ax[1][0], "read1_margin_mv", "read-1 margin, fast_hot (mV)"),
                          (ax[1][1], "access_ns", "read access, slow_cold (ns)")):
        pts = ok(key)
        a.plot([p[0] for p in pts], [p[1] for p in pts], "o-")
        a.set_xscale("log")
        a.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        a.axvline(L_RA, color="g", lw=0.8, ls=":")
        a.set_title(label, fontsize=10)
        a.grid(True, which="both", alpha=0.3)
    ax[1][0].axhline(100, color="r", lw=0.8, ls="--")
    ax[1][1].axhline(30, color="r", lw=0.8, ls="--")
    for a in ax[1]:
        a.set_xlabel("L_RA (um)")
        a.set_xticks([0.13, 0.2, 0.3, 0.5, 1.0])
        a.set_xticklabels(["0.13", "0.2", "0.3", "0.5", "1.0"])
    fig.suptitle(f"ankerbit: read-access length sweep, 0.7 V (make lsweep); dotted: L_RA = {L_RA:.2f} um", fontsize=11)
    fig.tight_layout()
    fig.savefig(PNG, dpi=80)
    print(f"lsweep: wrote {PNG}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=3, help="concurrent ngspice runs")
    ap.add_argument("--lengths", default=",".join(str(x) for x in LENGTHS))
    ap.add_argument("--collect", action="store_true")
    ap.add_argument("--note", default="", help="a comment line for the CSV (how the runs were made)")
    ap.add_argument("--only", default="", help="run only these BENCH_CORNER runs, e.g. column_slow_cold")
    a = ap.parse_args()
    lengths = [float(x) for x in a.lengths.split(",")]
    if not a.collect:
        print(f"lsweep: scratch projects under {OUT}", file=sys.stderr, flush=True)
        for L in lengths:
            scratch(L)
        jobs = [(L, b, c) for b, c, _ in RUNS for L in lengths
                if not a.only or f"{b}_{c}" in a.only.split(",")]
        # Start the long column runs first, so the pool ends on the short ones
        jobs.sort(key=lambda j: j[1] != "column")
        with cf.ThreadPoolExecutor(max_workers=a.j) as ex:
            for f in cf.as_completed([ex.submit(run, *j) for j in jobs]):
                f.result()
    sys.exit(1 if collect(lengths, a.note) else 0)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet tables and plots"""
import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import benchwave  # noqa: E402
import model_measure  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typ", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
CONFIGS = ["ankerbit", "bitcell", "column"]
WHO = "datasheet"

# View that each bench simulates
VIEWS = {
    "column": "extracted column and cells, schematic periphery",
    "macro": "extracted column and cells, schematic periphery, routed sequencer",
    "pdcur": "extracted column and cells, schematic periphery, routed sequencer",
    "snm": "extracted cell",
    "colcore": "extracted column",
    "seqpd": "routed sequencer (kit-cell SPICE)",
    "modes": "extracted column, schematic periphery, routed sequencer",
    "model": "model, fitted to block simulations at the corner",
    "logic": "RTL and routed netlist around the model",
    "reset": "RTL and routed netlist",
    "flow": "routed netlist, kit Liberty",
}


def fail(message):
    print(f"{WHO}: {message}", file=sys.stderr)
    sys.exit(1)


def read_rows(config):
    """Rows of a configuration and the files it includes"""
    rows = []
    path = ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def read_values(run, config):
    """Figures of one configuration's last run: {row: {corner: [values]}}"""
    path = run / config / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{path} is missing: run `make check` first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                fail(f"{path}: unparsed value {record['value']!r} of row {record['row']}")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def worst(row, values):
    return min(values) if "min" in row else max(values)


def results_table(run):
    """Every row with its limit and its figure at each corner"""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | View |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for config in CONFIGS:
        values = read_values(run, config)
        for row in read_rows(config):
            figure_bench = row["figure"].split(".")[0]
            cells = []
            for corner in CORNERS:
                found = values.get(row["name"], {}).get(corner)
                if found:
                    text = f"{worst(row, found):g}"
                    if row.get("statistic") == "3sigma":
                        # Show one figure, since values.csv holds mean - 3 sigma and mean + 3 sigma
                        side = "-" if "min" in row else "+"
                        text = (f"{worst(row, found):.1f} (mean {side} 3 sigma of "
                                f"{row['samples']} samples)")
                    elif row.get("samples"):
                        text += f" ({len(found)} samples)"
                    cells.append(text)
                else:
                    cells.append("")
            if not any(cells):
                cells[0] = "not run"
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {VIEWS.get(figure_bench, figure_bench)} |")
    return "\n".join(lines)


def timing_table(run):
    """Access, Q hold and wake figures of the run"""
    values = read_values(run, "ankerbit")
    lines = []
    for row, label, bench in (("read_access", "Access t_acc, CLK rise to Q", "column bench"),
                              ("wakeup", "Wake t_wake, PD fall to READY", "macro bench")):
        found = {c: max(v) for c, v in values.get(row, {}).items()}
        if not found:
            fail(f"row {row} has no figure in the run")
        corner = max(found, key=found.get)
        lines.append(f"| {label} | {found[corner]:.1f} ns at most ({corner}) | {bench} |")
        if row == "read_access":
            samples = values.get("mc_read_access", {}).get(corner)
            if not samples:
                fail(f"row mc_read_access has no figure at {corner} in the run")
            lines.append(f"| {label}, worst of {len(samples)} mismatch samples | "
                         f"{max(samples):.1f} ns at most ({corner}) | {bench} |")
    holds = {c: printed(run_folder(run, "seqpd", c, at_vdd=False), "q_hold_ns") for c in CORNERS}
    corner = min(holds, key=holds.get)
    lines.append(f"| Q hold t_qh after the CLK fall that clears Q | {holds[corner]:.2f} ns at least "
                 f"({corner}) | seqpd bench |")
    return "\n".join(lines)


def window_table():
    """The pins' setup and hold from make dffsh's record, rounded up to the figure a user keeps"""
    record = ROOT / "results" / "dffsh.md"
    window = model_measure.register_window(str(record))
    source = "make dffsh, results/dffsh.md (slow_cold, fast_hot)"
    rows = []
    for name, label in (("t_setup_ns", "Setup of CE, WE, A, D to the CLK rise (setup)"),
                        ("t_hold_ns", "Hold of CE, WE, A, D after the CLK rise (hold)")):
        measured = window[name]
        rows.append(f"| {label} | {max(0.0, math.ceil(measured * 10) / 10):.1f} ns "
                    f"(measured {measured:.2f} ns) | {source} |")
    return "\n".join(rows)


def pd_table():
    """Power-down current at each corner from make model's record"""
    path = ROOT / "results" / "model.csv"
    if not path.is_file():
        fail(f"{path} is missing: run `make model` first")
    lines = path.read_text().splitlines()
    stamp = re.search(r"at commit (\w+), (\S+)", lines[0]) if lines else None
    if not stamp:
        fail(f"{path}: its first line does not name the commit that made it")
    made = f"make model at commit {stamp.group(1)}, {stamp.group(2)}"
    records = {r["corner"]: r for r in csv.DictReader(l for l in lines if not l.startswith("#"))}
    rows = ["| Corner | Supply | Power-down current |", "|---|---|---|"]
    for corner in ("typ", "slow_cold", "sf_cold", "fs_hot", "fast_hot"):
        if corner not in records:
            fail(f"{path} has no row for {corner}")
        ipd = float(records[corner]["ipd_na"])
        rows.append(f"| {corner} | {float(records[corner]['vdd_v']):g} V | {ipd:.2g} nA |"
                    if ipd < 10 else
                    f"| {corner} | {float(records[corner]['vdd_v']):g} V | {ipd:.0f} nA |")
    return made, "\n".join(rows)


def run_folder(run, bench, corner, at_vdd=True):
    """Folder of one bench run at a corner, nominal sample"""
    spec = run / "ankerbit" / "spec" / bench
    names = [f"{corner}_vdd_0.7", corner] if at_vdd else [corner]
    for name in names:
        if (spec / name).is_dir():
            return spec / name
    fail(f"no run folder of bench {bench} at {corner} under {spec}")


def printed(folder, name):
    """A figure that the post script printed in the run folder"""
    for log in ("post.log", "run.log"):
        path = folder / log
        if path.is_file():
            match = re.search(rf"^{name} = (-?[0-9.eE+-]+)", path.read_text(), re.M)
            if match:
                return float(match.group(1))
    fail(f"{folder}: no '{name} = N' printed")


def plot_read1(run, out):
    """Worst-leakage read-1 at fast_hot: RBL against the sense trip"""
    folder = run_folder(run, "column", "fast_hot")
    time, wave = benchwave.load(WHO, str(folder / "col_tran.txt"))
    trip = printed(folder, "trip_mv") / 1e3
    t0, t1 = 240e-9, 310e-9
    keep = [i for i, t in enumerate(time) if t0 <= t <= t1]
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot([time[i] * 1e9 for i in keep], [wave["v(rbl)"][i] for i in keep], label="RBL")
    ax.plot([time[i] * 1e9 for i in keep], [wave["v(clk)"][i] for i in keep], label="CLK pin",
            lw=0.8, alpha=0.6)
    ax.axhline(trip, color="red", ls="--", label=f"sense trip {trip * 1e3:.0f} mV")
    ax.axvline(300, color="gray", ls=":", label="sensing edge")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("Read of a 1 under worst leakage, fast_hot, 0.7 V (column bench)")
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_butterfly(run, out):
    """Hold butterfly curves of the extracted cell at every corner"""
    fig, ax = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for corner in CORNERS:
        folder = run_folder(run, "snm", corner)
        _, wave = benchwave.load(WHO, str(folder / "snm.dat"))
        line, = ax.plot(wave["v(qa)"], wave["v(qba)"], lw=1, label=corner)
        ax.plot(wave["v(qbq)"], wave["v(qbf)"], lw=1, color=line.get_color())
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title("Hold butterfly, extracted cell, 0.7 V")
    ax.set_aspect("equal")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_wake(run, out):
    """Wake from power-down at slow_cold: CLK, PD, VDDP, CLAMP, READY and the supply current"""
    folder = run_folder(run, "macro", "slow_cold", at_vdd=False)
    time, wave = benchwave.load(WHO, str(folder / "mac2.txt"))

    # Skip the bench's start from its seeded random levels
    keep = [i for i, t in enumerate(time) if 100e-9 <= t <= 500e-9]
    ns = [time[i] * 1e9 for i in keep]
    traces = (("v(clk)", "CLK"), ("v(pd)", "PD"), ("v(xdut.vddp)", "VDDP"),
              ("v(xdut.clamp)", "CLAMP"), ("v(ready)", "READY"))
    fig, axes = plt.subplots(len(traces) + 1, 1, figsize=(6, 5.4), dpi=100, sharex=True,
                             gridspec_kw={"height_ratios": [1] * len(traces) + [2]})
    for ax, (name, label) in zip(axes, traces):
        ax.plot(ns, [wave[name][i] for i in keep], lw=0.9)
        ax.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        ax.set_ylim(-0.1, 0.8)
        ax.set_yticks([0, 0.7])
        ax.tick_params(labelsize=7)
    axes[0].set_title("Wake from power-down, slow_cold, 0.7 V (macro bench, phase 2)", fontsize=9)
    axes[-1].plot(ns, [-wave["i(vvdd)"][i] * 1e6 for i in keep], color="black", lw=0.8)
    axes[-1].set_ylabel("I(VDD)\n(uA)", rotation=0, ha="right", va="center", fontsize=8)
    axes[-1].tick_params(labelsize=7)
    axes[-1].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff", help="folder of the signoff run")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    args = parser.parse_args()
    run = (ROOT / args.run).resolve()

    print(f"{WHO}: results table from {run}", flush=True)
    table = results_table(run)
    (ROOT / "doc" / "results_table.md").write_text(
        f"<!-- Generated by scripts/datasheet.py from {args.label}. -->\n\n{table}\n")

    for name, plot in (("read1_fast_hot.png", plot_read1), ("butterfly.png", plot_butterfly),
                       ("wake_slow_cold.png", plot_wake)):
        print(f"{WHO}: plot doc/{name}", flush=True)
        plot(run, ROOT / "doc" / name)

    # Fill the template
    print(f"{WHO}: timing, window and power-down tables", flush=True)
    template = (ROOT / "doc" / "datasheet.in.md").read_text()
    for key in ("@RESULTS@", "@RUN@", "@WINDOW@", "@TIMING@", "@PDMADE@", "@PDTABLE@", "@VDDPPD@",
                "@VDDPREL@"):
        if key not in template:
            fail(f"doc/datasheet.in.md lacks {key}")
    made, pd = pd_table()
    wake = run_folder(run, "macro", "slow_cold", at_vdd=False)
    text = template.replace("@RESULTS@", table).replace("@RUN@", args.label)
    text = text.replace("@WINDOW@", window_table())
    text = text.replace("@TIMING@", timing_table(run))
    text = text.replace("@PDMADE@", made).replace("@PDTABLE@", pd)
    text = text.replace("@VDDPPD@", f"{printed(wake, 'vddp_pd_mv'):.2f} mV")
    text = text.replace("@VDDPREL@", f"{printed(wake, 'vddp2_release_mv'):.1f} mV")
    header = ("<!-- Generated by scripts/datasheet.py (make datasheet) from doc/datasheet.in.md "
              f"and {args.label}. -->\n")
    (ROOT / "doc" / "datasheet.md").write_text(header + text)
    print(f"{WHO}: wrote doc/datasheet.md", flush=True)


if __name__ == "__main__":
    main()

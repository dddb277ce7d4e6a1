#!/usr/bin/env python3
"""Icarus runs of the sequencer's testbenches"""
import argparse
import csv
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_CELLS = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]

KIT_SPICE = KIT_VERILOG.parent / "spice" / "sg13g2_stdcell.spice"

# Testbench and design sources of each run; GATES is the netlist the benches simulate
GATES = "GATES"
RUNS = {
    "logic": [("rtl", ["tb/ankerbit_tb.sv", "model/ankerbit.sv", "rtl/ankerbit_seq.sv"]),
              ("gates", ["tb/ankerbit_tb.sv", "model/ankerbit.sv", GATES])],
    "reset": [("rtl", ["tb/ankerbit_seq_reset_tb.sv", "rtl/ankerbit_seq.sv"]),
              ("gates", ["tb/ankerbit_seq_reset_tb.sv", GATES])],
}
# The logic bench runs the model on the typical corner's fitted parameters
MODEL_RECORD = ROOT / "results" / "model.csv"
MODEL_CORNER = "typ"
SEQ_INPUTS = ["CLK", "PD", "QC"]
SEQ_OUTPUTS = ["PCLK", "SLEEP_T", "SLEEP_M", "CLAMP", "READY", "Q"]
SUPPLIES = {"VDD": "1'b1", "VSS": "1'b0"}
FIGURES = {"logic": ["failures", "checks", "early_accesses", "wake_worst_ns"],
           "reset": ["unknowns", "checks"]}


def fail(message):
    print(f"run_tb: {message}", file=sys.stderr)
    sys.exit(1)


def spice_lines(path, seen=None):
    """Lines of a SPICE file with its .include files, continuations joined"""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        fail(f"missing netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            lines += spice_lines(path.parent / target, seen)
        else:
            lines.append(line)
    return lines


def verilog_net(name):
    """Verilog name of a SPICE net of the sequencer"""
    if name in SUPPLIES:
        return SUPPLIES[name]
    bus = re.fullmatch(r"(QC|Q)(\d+)", name)
    if bus:
        return f"{bus.group(1)}[{bus.group(2)}]"
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        return name
    return "\\" + name + " "


def gates_from_spice(netlist, out):
    """Write the sequencer's kit-cell netlist from the benches' SPICE as Verilog"""
    kit_ports = {}
    for line in spice_lines(KIT_SPICE):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            kit_ports[words[1]] = words[2:]

    body, ports, inside = [], None, False
    for line in spice_lines(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "ankerbit_seq":
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            pins = [w for w in words[1:] if "=" not in w]
            cell, nets = pins[-1], pins[:-1]
            if cell not in kit_ports or len(kit_ports[cell]) != len(nets):
                fail(f"{netlist}: instance {words[0]} of {cell} does not match the kit's cell")
            connections = ", ".join(f".{port}({verilog_net(net)})"
                                    for port, net in zip(kit_ports[cell], nets)
                                    if port not in SUPPLIES)
            body.append(f"  {cell} {verilog_net(words[0])} ({connections});")
        elif inside and not words[0].startswith("*"):
            fail(f"{netlist}: line not read in ankerbit_seq: {line}")
    if ports is None:
        fail(f"{netlist}: no subcircuit ankerbit_seq")
    expected = ["CLK", "PD"] + [f"QC{i}" for i in range(16)] + SEQ_OUTPUTS[:-1] \
        + [f"Q{i}" for i in range(16)] + ["VDD", "VSS"]
    if ports != expected:
        fail(f"{netlist}: ankerbit_seq ports {ports} are not the sequencer's")

    wires = sorted({n for line in body for n in re.findall(r"\((\w+)\)", line)}
                   - set(SEQ_INPUTS + SEQ_OUTPUTS))
    text = ["// Sequencer gate netlist, written by tb/run_tb.py from the benches' SPICE",
            "`timescale 1ns/1ps", "module ankerbit_seq (",
            "  input  wire CLK, PD,", "  input  wire [15:0] QC,",
            "  output wire PCLK, SLEEP_T, SLEEP_M, CLAMP, READY,", "  output wire [15:0] Q", ");"]
    text += [f"  wire {w};" for w in wires] + body + ["endmodule", ""]
    Path(out).write_text("\n".join(text))
    print(f"run_tb: gate netlist from {netlist}: {len(body)} kit cells", flush=True)


def model_plusargs():
    """The model's parameters at MODEL_CORNER from make model's record, as plusargs"""
    if not MODEL_RECORD.is_file():
        fail(f"{MODEL_RECORD} is missing: run `make model` first")
    rows = [line for line in MODEL_RECORD.read_text().splitlines() if not line.startswith("#")]
    records = {r["corner"]: r for r in csv.DictReader(rows)}
    if MODEL_CORNER not in records:
        fail(f"{MODEL_RECORD} has no row for {MODEL_CORNER}")
    args = []
    for name, value in records[MODEL_CORNER].items():
        if name == "corner":
            continue
        try:
            float(value)
        except (TypeError, ValueError):
            fail(f"{MODEL_RECORD}: {name} = {value!r} at {MODEL_CORNER} is not a number")
        args.append(f"+{name}={value}")
    print(f"run_tb: model parameters from {MODEL_RECORD.name}, {MODEL_CORNER}: {len(args)} figures",
          flush=True)
    return args


def simulate(bench, view, sources, workdir, plusargs=()):
    """Compile and run one testbench, return its printed figures"""
    for source in [ROOT / s for s in sources] + KIT_CELLS:
        if not source.is_file():
            fail(f"{bench}/{view}: missing source {source}")
    binary = workdir / f"{bench}_{view}.vvp"
    compile_cmd = ["iverilog", "-g2012", "-gno-specify", "-o", str(binary)]
    compile_cmd += [str(ROOT / s) for s in sources] + [str(c) for c in KIT_CELLS]
    print(f"run_tb: {bench}/{view}: compiling", flush=True)
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    # The kit's cell Verilog has specify paths that Icarus reports as 'sorry' and skips
    errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
    if result.returncode != 0:
        fail(f"{bench}/{view}: iverilog failed:\n" + "\n".join(errors))
    for line in errors:
        print(f"run_tb: {bench}/{view}: {line}")

    print(f"run_tb: {bench}/{view}: running", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), capture_output=True, text=True,
                            timeout=600)
    log = workdir / f"{bench}_{view}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{bench}/{view}: vvp exited {result.returncode}, see {log}")
    if "$finish called" not in result.stdout + result.stderr:
        fail(f"{bench}/{view}: the testbench did not reach its end, see {log}")

    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith(("logic: FAIL", "reset: ")):
            print(f"run_tb: {bench}/{view}: {line}")
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in FIGURES[bench]:
        if name not in figures:
            fail(f"{bench}/{view}: the testbench printed no '{name} = N', see {log}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(RUNS))
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "tb"))
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST", str(ROOT / "build/flow/ankerbit_seq.spice"))
    gates = workdir / "ankerbit_seq_gates.v"
    gates_from_spice(netlist, gates)

    plusargs = model_plusargs() if any("model/ankerbit.sv" in s for _, v in RUNS[args.bench] for s in v) else []
    totals = {}
    for view, sources in RUNS[args.bench]:
        sources = [str(gates) if s == GATES else s for s in sources]
        figures = simulate(args.bench, view, sources, workdir, plusargs)
        for name, value in figures.items():
            if len(RUNS[args.bench]) > 1:
                print(f"{view}_{name} = {value:g}")
            if name in ("failures", "unknowns", "checks"):
                totals[name] = totals.get(name, 0) + value
            else:
                totals.setdefault(name, value)
    for name, value in totals.items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    main()

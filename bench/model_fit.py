#!/usr/bin/env python3
"""ankerbit model bench"""
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import benchwave as bw  # noqa: E402
import model_measure as mm  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK, "ihp-sg13g2")
CELL_VERILOG = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "verilog")
PERIPHERY = ["ankerbit_dff", "ankerbit_decoder", "ankerbit_wldrv", "ankerbit_ctrl",
             "ankerbit_wdrv", "ankerbit_latch", "ankerbit_header", "ankerbit_sense"]
DROP = mm.DROP


def fail(msg):
    bw.fail("model_fit", msg)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set (run as a signoff command bench)")
    return value


def read_caps(netlist, cell, net):
    """Sum of the capacitors on one net of one subcircuit of an extracted netlist."""
    total, inside, found = 0.0, False, False
    with open(netlist) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == cell
                found = found or inside
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "cC" and len(words) >= 4 and net in words[1:3]:
                total += float(words[3])
    if not found:
        fail(f"{netlist} holds no subcircuit {cell}")
    return total


def ngspice(run, name, body, analysis, saves, params, method="trap"):
    """Write and run one deck; return the columns of its wrdata file."""
    deck = os.path.join(run, f"{name}.sp")
    data = f"{name}.txt"
    lines = [f"ankerbit model bench: {name}",
             f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}",
             f".include {os.path.join(ROOT, 'bench', 'pins.sp')}",
             f".include {os.path.join(ROOT, 'bench', 'model_loads.sp')}"]
    lines += [f".include {os.path.join(ROOT, 'spice', b + '.spice')}" for b in PERIPHERY]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines += [f".include {os.path.join(ROOT, 'bench', body)}",
              f".option method={method} cshunt=1e-16",
              ".control", "save " + " ".join(saves), analysis,
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} " + " ".join(saves), "rusage time", ".endc", ".end"]
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"model_fit: running {name}", file=sys.stderr, flush=True)
    log = os.path.join(run, f"{name}.log")
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=run, stdout=out, stderr=subprocess.STDOUT)
    text = open(log).read()
    # Fail a transient operating point too, which ngspice starts without an error
    failed = r"(?i)timestep too small|simulation\(s\) aborted|error:|transient op started"
    if rc != 0 or re.search(failed, text):
        fail(f"{name}: ngspice failed (exit {rc}), see {log}")
    return bw.load("model_fit", os.path.join(run, data))


cross = mm.cross


def mean(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoids)."""
    area = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b > a:
            ya, yb = bw.at(t, y, a), bw.at(t, y, b)
            area += 0.5 * (ya + yb) * (b - a)
    return area / (t1 - t0)


def stack(run, vdd):
    """Trip, read current over the swing and one row's leakage, from the DC sweep."""
    vddp = vdd - DROP
    v, c = ngspice(run, "model_stack", "model_stack.sp",
                   f"dc VRBL 0 {vddp:.4f} 0.002", ["v(rbls)", "i(vrbl)", "v(soc)", "i(vrbll)"], {})
    rbl, so = c["v(rbls)"], c["v(soc)"]
    diff = [s - r for r, s in zip(rbl, so)]
    trips = bw.crossings(rbl, diff, 0.0, rbl[0], rbl[-1])
    if len(trips) != 1:
        fail(f"model_stack: {len(trips)} points with SO = RBL, expected one")
    trip = trips[0]
    current = [-i for i in c["i(vrbl)"]]   # into RBL from the stack's side, positive
    if min(bw.at(rbl, current, x) for x in (trip, vddp)) <= 0:
        fail("model_stack: the read stack carries no current between the trip and VDDP")
    # Take the harmonic mean over the swing, since t = C * integral(dV / I) = C * dV / i_read
    steps = 200
    integral = 0.0
    for k in range(steps):
        x = trip + (k + 0.5) * (vddp - trip) / steps
        integral += (vddp - trip) / steps / bw.at(rbl, current, x)
    i_read = (vddp - trip) / integral
    i_trip = bw.at(rbl, current, trip)
    i_leak = -c["i(vrbll)"][-1]
    return trip, i_read, i_trip, i_leak


def blocks(run, vdd, trip, i_test, c_rwl_row, c_wwl_row):
    vddp = vdd - DROP
    saves = ["v(vdd)", "v(clk1)", "v(pclk1)", "v(aq0)", "v(aq1)", "v(aq2)", "v(aq3)", "v(sel15)",
             "v(rden1)", "v(le1)", "v(rden4)", "v(rwl15)", "v(rbl6)", "v(so6)", "v(qc6)", "v(q6)",
             "v(qcr1)", "v(qr1)", "v(wren4)", "v(wwl15)", "v(xcol4.q15)", "v(xcol4.qb15)",
             "v(cke)", "v(readye)", "i(vvdda)", "i(vvddh)", "i(vcll)", "i(vvdds)"]
    t, c = ngspice(run, "model_blocks", "model_blocks.sp", "tran 0.05n 60n 0 0.25n", saves,
                   {"i_test": i_test, "c_rwl_row": c_rwl_row, "c_wwl_row": c_wwl_row})
    p = {}
    t_clk = cross(t, c["v(clk1)"], vdd / 2, 5e-9, 20e-9, "rise", "CLK")
    t_pclk = cross(t, c["v(pclk1)"], vdd / 2, t_clk, 30e-9, "rise", "PCLK")
    t_aq = max(cross(t, c[f"v(aq{i})"], vddp / 2, t_pclk, 40e-9, "rise", f"AQ{i}") for i in range(4))
    t_sel = cross(t, c["v(sel15)"], vddp / 2, t_pclk, 40e-9, "rise", "SEL15")
    p["t_pclk_ns"] = (t_pclk - t_clk) * 1e9
    p["t_cq_ns"] = (t_aq - t_pclk) * 1e9
    p["t_dec_ns"] = (t_sel - t_aq) * 1e9
    p["t_ckd_ns"] = (cross(t, c["v(rden1)"], vddp / 2, t_pclk, 50e-9, "rise", "RDEN") - t_pclk) * 1e9
    p["t_le_ns"] = (cross(t, c["v(le1)"], vddp / 2, t_pclk, 50e-9, "rise", "LE") - t_pclk) * 1e9

    t_rden = cross(t, c["v(rden4)"], vddp / 2, 5e-9, 40e-9, "rise", "RDEN, wordline driver")
    p["t_wl_ns"] = (cross(t, c["v(rwl15)"], vddp / 2, t_rden, 50e-9, "rise", "RWL15") - t_rden) * 1e9
    p.update(mm.write_edge(t, c))

    # Take C = I * t / dV from the test current's start to the trip
    t_trip = cross(t, c["v(rbl6)"], trip, 10e-9, 60e-9, "fall", "RBL at the trip")
    p["c_rbl_ff"] = i_test * (t_trip - 10e-9) / (vddp - trip) * 1e15

    # Time the read-0 edge from the RBL trip on, since a latch with a low input trip can move
    # QC before SO reaches VDDP/2
    t_so = cross(t, c["v(so6)"], vddp / 2, t_trip, 60e-9, "rise", "SO")
    t_qc = cross(t, c["v(qc6)"], vddp / 2, t_trip, 60e-9, "fall", "QC")
    t_q = cross(t, c["v(q6)"], vdd / 2, t_trip, 60e-9, "fall", "Q")
    p["t_sense_ns"] = (t_so - t_trip) * 1e9
    p["t_latch0_ns"] = (t_qc - t_so) * 1e9
    p["t_iso0_ns"] = (t_q - t_qc) * 1e9
    p.update(mm.read1_edge(t, c))

    t_cke = cross(t, c["v(cke)"], vdd / 2, 45e-9, 55e-9, "fall", "CLK fall, EN flop")
    p["t_en_ns"] = (cross(t, c["v(readye)"], vdd / 2, t_cke, 60e-9, "fall", "READY") - t_cke) * 1e9

    # Leakages of 16 columns, the header, 16 clamps and the sequencer
    p["i_array_na"] = -16 * mean(t, c["i(vvdda)"], 45e-9, 60e-9) * 1e9
    p["i_header_na"] = -mean(t, c["i(vvddh)"], 45e-9, 60e-9) * 1e9
    p["i_clamp_na"] = -mean(t, c["i(vcll)"], 45e-9, 60e-9) * 1e9
    p["i_seq_na"] = -mean(t, c["i(vvdds)"], 45e-9, 60e-9) * 1e9
    return p


def vddp_load(run):
    # Use gear, since trap rings in the sources' currents (+-0.7 nA at slow_cold), far above the
    # picoamperes of the levels
    saves = ["v(vdd)", "v(vtrk)", "i(vtrk)"] + [f"i({n})" for n in mm.VDDP_COUNTS]
    t, c = ngspice(run, "model_vddp", "model_vddp.sp", f"tran 0.05n {mm.VDDP_END * 1e9:g}n 0 0.5n",
                   saves, {}, method="gear")
    return mm.vddp_figures(t, c)


def reference(run, c_rwl_row, c_wwl_row):
    t, c = ngspice(run, "model_ref", "model_ref.sp", "tran 0.1n 205n 0 0.25n",
                   ["v(vdd)", "v(clk)", "v(q)"], {"c_rwl_row": c_rwl_row, "c_wwl_row": c_wwl_row})
    return mm.reference_edges(t, c)


def model(run, params):
    sim = os.path.join(run, "model_read.vvp")
    sources = [os.path.join(CELL_VERILOG, "sg13g2_stdcell.v"), os.path.join(CELL_VERILOG, "sg13g2_udp.v"),
               os.path.join(ROOT, "rtl", "ankerbit_seq.sv"), os.path.join(ROOT, "model", "ankerbit.sv"),
               os.path.join(ROOT, "model", "ankerbit_read_tb.sv")]
    print("model_fit: running the model in Icarus", file=sys.stderr, flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "ankerbit_read_tb", "-o", sim]
                           + sources, capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed:\n{build.stderr}")
    plusargs = [f"+{k}={v:.6g}" for k, v in params.items()]
    out = subprocess.run(["vvp", "-n", sim] + plusargs, capture_output=True, text=True, cwd=run)
    with open(os.path.join(run, "model_read.log"), "w") as f:
        f.write(out.stdout + out.stderr)
    if out.returncode != 0:
        fail("the model run did not finish, see model_read.log")
    figures = mm.read_model(os.path.join(run, "model_read.log"))
    if figures["model_errors"] != 0 or figures["model_flags"].split() != ["0"] * 4:
        fail(f"the model read wrong or raised a flag: errors {figures['model_errors']:g}, "
             f"flags {figures['model_flags']}")
    return figures


def main():
    run = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    netlist = env("SIGNOFF_NETLIST")

    # Let ngspice load the kit's compiled models
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(KIT, 'libs.tech', 'ngspice', 'osdi', name)}\n")
    os.environ["SPICE_USERINIT_DIR"] = run

    # Read the wordline and bitline metal from the extracted cells
    print("model_fit: reading the extracted wiring", file=sys.stderr, flush=True)
    c_rwl_row = 15 * read_caps(netlist, "ankerbit_bitcell", "RWL")
    c_wwl_row = 15 * read_caps(netlist, "ankerbit_bitcell", "WWL")
    c_rbl_wire = read_caps(netlist, "ankerbit_column", "RBL")

    print("model_fit: fitting the parameters", file=sys.stderr, flush=True)
    trip, i_read, i_trip, i_leak = stack(run, vdd)
    params = {"vdd_v": vdd, "vddp_drop_mv": DROP * 1e3, "v_trip_mv": trip * 1e3,
              "i_read_ua": i_read * 1e6, "i_leak_row_na": i_leak * 1e9}
    params.update(blocks(run, vdd, trip, i_trip, c_rwl_row, c_wwl_row))
    params.update(vddp_load(run))

    # Take the pins' window from make dffsh's record, as the datasheet does
    params.update(mm.register_window(os.path.join(ROOT, "results", "dffsh.md")))
    ref = reference(run, c_rwl_row, c_wwl_row)
    figures = model(run, params)

    for k, v in params.items():
        print(f"{k} = {v:.6g}")
    print(f"c_rbl_wire_ff = {c_rbl_wire * 1e15:.3f}")
    result = mm.agreement(figures["model_read1_ns"], figures["model_access_ns"], ref["read1"], ref["read0"])
    for name in ("access_read1_ns", "ref_access_read1_ns", "access_err_read1_pct",
                 "access_read0_ns", "ref_access_read0_ns", "access_err_read0_pct",
                 "access_ns", "ref_access_ns"):
        print(f"{name} = {result[name]:.3f}")
    print(f"access_err_pct = {result['access_err_pct']:.2f}")
    print(f"vddp_charge_ns = {figures['model_charge_ns']:.2f}")
    print(f"wake_ns = {figures['model_wake_ns']:.2f}")
    print(f"ipd_na = {figures['model_ipd_na']:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()

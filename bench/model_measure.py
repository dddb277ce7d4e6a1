#!/usr/bin/env python3
"""Model bench measurements"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchwave as bw  # noqa: E402

DROP = 0.05                    # VDDP below VDD in every deck, the header's drop

# VDDP blocks' counts in the macro and the VDDP deck's steps
VDDP_COUNTS = {"vslice": 16, "vrow": 16, "vreg": 18, "vrega": 4, "vlogic": 1, "vhdr": 1}
VDDP_LEVELS = [(0.0, 10e-9), (0.008, 20e-9), (0.016, 30e-9), (0.032, 40e-9), (0.064, 50e-9)]
VDDP_SETTLE = 4e-9             # average over the last 4 ns of each level
VDDP_RAMP = (50e-9, 80e-9)     # 64 mV to VDD - 50 mV
VDDP_END = 90e-9


def fail(msg):
    bw.fail("model_fit", msg)


def cross(t, y, level, t0, t1, edge, what):
    found = bw.crossings(t, y, level, t0, t1, edge)
    if not found:
        fail(f"{what}: no {edge} crossing of {level:.3f} V between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return found[0]


def supply(c, what):
    if "v(vdd)" not in c:
        fail(f"{what}: no v(vdd) column")
    return c["v(vdd)"][0]


def block_columns(c, names):
    """The block deck's supplies, once every named column is there."""
    vdd = supply(c, "model_blocks")
    for name in names:
        if name not in c:
            fail(f"model_blocks: no {name} column")
    return vdd, vdd - DROP


def read1_edge(t, c):
    """The latch's read-1 edge: LE opening onto SO = 0 from QC = 0, to QC and Q rising.
    Windows start at the PCLK rise that causes LE and run to the end of the run."""
    vdd, vddp = block_columns(c, ("v(pclk1)", "v(le1)", "v(qcr1)", "v(qr1)"))
    t_pclk = cross(t, c["v(pclk1)"], vdd / 2, t[0], t[-1], "rise", "PCLK")
    if bw.at(t, c["v(qcr1)"], t_pclk) > vddp / 2:
        fail("model_blocks: the read-1 latch did not start from QC = 0")
    t_le = cross(t, c["v(le1)"], vddp / 2, t_pclk, t[-1], "rise", "LE")
    t_qc = cross(t, c["v(qcr1)"], vddp / 2, t_pclk, t[-1], "rise", "QC, read 1")
    t_q = cross(t, c["v(qr1)"], vdd / 2, t_pclk, t[-1], "rise", "Q, read 1")
    if t_qc < t_le:
        fail("model_blocks: QC rose before LE opened")
    return {"t_latch1_ns": (t_qc - t_le) * 1e9, "t_iso1_ns": (t_q - t_qc) * 1e9}


def write_edge(t, c):
    """WWL rising to the cell flipped: the later of its two nodes through VDD/2."""
    vdd, vddp = block_columns(c, ("v(wren4)", "v(wwl15)", "v(xcol4.q15)", "v(xcol4.qb15)"))
    t_wren = cross(t, c["v(wren4)"], vddp / 2, t[0], t[-1], "rise", "WREN")
    t_wwl = cross(t, c["v(wwl15)"], vddp / 2, t_wren, t[-1], "rise", "WWL15")
    t_q = cross(t, c["v(xcol4.q15)"], vdd / 2, t_wren, t[-1], "rise", "cell Q, write")
    t_qb = cross(t, c["v(xcol4.qb15)"], vdd / 2, t_wren, t[-1], "fall", "cell QB, write")
    return {"t_write_ns": (max(t_q, t_qb) - t_wwl) * 1e9}


def vddp_figures(t, c):
    """Periphery capacitance on VDDP, the trickle finger's mean current over the swing and
    VDDP's power-down level, where the header's off current meets the periphery's."""
    vdd = supply(c, "model_vddp")
    vfull = vdd - DROP
    for name in ["v(vtrk)", "i(vtrk)"] + [f"i({n})" for n in VDDP_COUNTS]:
        if name not in c:
            fail(f"model_vddp: no {name} column")
    if t[-1] < VDDP_END * 0.999:
        fail(f"model_vddp: the run ends at {t[-1] * 1e9:.1f} ns, before {VDDP_END * 1e9:.0f} ns")

    # Balance the header's source current against the periphery's sink at each level
    levels, balance = [], []
    for level, end in VDDP_LEVELS:
        measured = bw.average(t, c["v(vtrk)"], end - VDDP_SETTLE, end)
        if abs(measured - level) > 1e-3:
            fail(f"model_vddp: VDDP at {measured * 1e3:.2f} mV where the deck holds {level * 1e3:.0f} mV")
        sink = sum(n * -bw.average(t, c[f"i({name})"], end - VDDP_SETTLE, end)
                   for name, n in VDDP_COUNTS.items() if name != "vhdr")
        header = bw.average(t, c["i(vhdr)"], end - VDDP_SETTLE, end)
        levels.append(level)
        balance.append(header - sink)
    level_pd = None
    for k in range(1, len(levels)):
        if balance[k - 1] > 0 >= balance[k]:
            a, b = balance[k - 1], balance[k]
            level_pd = levels[k - 1] + (levels[k] - levels[k - 1]) * a / (a - b)
            break
    if level_pd is None:
        fail("model_vddp: the header's off current does not meet the periphery's between "
             f"{levels[0] * 1e3:.0f} and {levels[-1] * 1e3:.0f} mV "
             f"(balance {', '.join(f'{x * 1e9:.3g}' for x in balance)} nA)")

    # Take C = Q / dV from the charge drawn over the ramp and its settling
    t0, t1 = VDDP_RAMP
    v0 = VDDP_LEVELS[-1][0]
    if abs(bw.at(t, c["v(vtrk)"], t1) - vfull) > 2e-3:
        fail("model_vddp: VDDP did not reach VDD - 50 mV at the end of the ramp")
    charge = 0.0
    for name, n in VDDP_COUNTS.items():
        charge += n * -bw.average(t, c[f"i({name})"], t0, VDDP_END) * (VDDP_END - t0)
    c_vddp = charge / (vfull - v0)
    if c_vddp <= 0:
        fail(f"model_vddp: the periphery drew {charge * 1e15:.3g} fC over the ramp")

    # Take the trickle current from the power-down level to VDD - 50 mV as dV / integral(dV / I)
    points = [(lv, bw.average(t, c["i(vtrk)"], end - VDDP_SETTLE, end)) for lv, end in VDDP_LEVELS]
    for k in range(len(t)):
        if t0 < t[k] <= t1 and c["v(vtrk)"][k] > v0:
            points.append((c["v(vtrk)"][k], c["i(vtrk)"][k]))
    points.sort()
    volts = [p[0] for p in points]
    amps = [p[1] for p in points]
    if min(amps) <= 0:
        fail("model_vddp: the trickle finger carries no current somewhere on the swing")
    steps = 200
    integral = 0.0
    for k in range(steps):
        x = level_pd + (k + 0.5) * (vfull - level_pd) / steps
        integral += (vfull - level_pd) / steps / bw.at(volts, amps, min(x, volts[-1]))
    return {"c_vddp_pf": c_vddp * 1e12, "vddp_pd_mv": level_pd * 1e3,
            "i_trickle_ua": (vfull - level_pd) / integral * 1e6}


def reference_edges(t, c):
    """Both reads of the transistor read path, CLK rise to the last Q crossing of VDD/2 in
    each cycle: cycle 0 reads a 1 into the cleared latch, cycle 1 a 0."""
    vdd = supply(c, "model_ref")
    for name in ("v(clk)", "v(q)"):
        if name not in c:
            fail(f"model_ref: no {name} column")
    q = c["v(q)"]
    rises = bw.crossings(t, c["v(clk)"], vdd / 2, t[0], t[-1], "rise")
    if len(rises) != 2:
        fail(f"model_ref: {len(rises)} CLK rises, expected 2")
    if bw.at(t, q, rises[0]) > vdd / 2:
        fail("model_ref: Q was not 0 before the read of row 0")
    edges = {}
    for name, start, end, level in (("read1", rises[0], rises[1], 1), ("read0", rises[1], t[-1], 0)):
        up = bw.crossings(t, q, vdd / 2, start, end, "rise")
        down = bw.crossings(t, q, vdd / 2, start, end, "fall")
        if (bw.at(t, q, end) > vdd / 2) != bool(level):
            fail(f"model_ref: the {name} cycle did not end with Q = {level}")
        moved = up if level else down
        if not moved:
            fail(f"model_ref: Q did not {'rise' if level else 'fall'} in the {name} cycle")
        edges[name] = (max(up + down) - start) * 1e9
    return edges


def read_model(path):
    """The model run's printed figures."""
    if not os.path.exists(path):
        fail(f"{path} is missing")
    figures = dict(re.findall(r"^(model_\w+) = (.*)$", open(path).read(), re.M))
    if "model_errors" not in figures:
        fail(f"{path}: the model run did not finish")
    for name in ("model_read1_ns", "model_access_ns"):
        if name not in figures:
            fail(f"{path}: no {name}")
    out = {}
    for name, value in figures.items():
        if name == "model_flags":
            continue
        try:
            out[name] = float(value)
        except ValueError:
            fail(f"{path}: {name} = {value} is not a number")
    out["model_flags"] = figures.get("model_flags", "")
    return out


def agreement(model_read1, model_read0, ref_read1, ref_read0):
    """Error of each edge against the transistors, and the worse of the two."""
    out = {"access_read1_ns": model_read1, "access_read0_ns": model_read0,
           "ref_access_read1_ns": ref_read1, "ref_access_read0_ns": ref_read0}
    for name, mine, ref in (("read1", model_read1, ref_read1), ("read0", model_read0, ref_read0)):
        if ref <= 0:
            fail(f"the reference's {name} access is {ref:.3f} ns")
        out[f"access_err_{name}_pct"] = abs(mine - ref) / ref * 100
    worse = "read1" if out["access_err_read1_pct"] >= out["access_err_read0_pct"] else "read0"
    out["access_err_pct"] = out[f"access_err_{worse}_pct"]
    out["access_ns"] = out[f"access_{worse}_ns"]
    out["ref_access_ns"] = out[f"ref_access_{worse}_ns"]
    return out


def register_window(path):
    """The pins' setup and hold from make dffsh's record: the larger figure of its corners."""
    if not os.path.exists(path):
        fail(f"{path} is missing: run `make dffsh` first")
    window = {}
    for corner, figures in re.findall(r"^dffsh (\w+): (.*)$", open(path).read(), re.M):
        for side in ("setup", "hold"):
            found = re.search(rf"(?:^|, ){side}_ns=([^,\s]+)", figures)
            if not found:
                fail(f"{path}: no {side}_ns at {corner}")
            try:
                value = float(found.group(1))
            except ValueError:
                fail(f"{path}: {side}_ns = {found.group(1)!r} at {corner} is not a number")
            if value != value:
                fail(f"{path}: {side}_ns at {corner} is not a number")
            window.setdefault(side, {})[corner] = value
    corners = set(window.get("setup", {}))
    if corners != {"slow_cold", "fast_hot"}:
        fail(f"{path}: the record holds corners {sorted(corners)}, not slow_cold and fast_hot")
    return {f"t_{side}_ns": max(window[side].values()) for side in ("setup", "hold")}


def main():
    """Measure what a run folder holds (the tests' entry point)."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("SIGNOFF_DIR is not set")
    done = False
    if os.path.exists(os.path.join(run, "model_blocks.txt")):
        t, c = bw.load("model_fit", os.path.join(run, "model_blocks.txt"))
        for name, value in {**read1_edge(t, c), **write_edge(t, c)}.items():
            print(f"{name} = {value:.4f}")
        done = True
    if os.path.exists(os.path.join(run, "model_vddp.txt")):
        t, c = bw.load("model_fit", os.path.join(run, "model_vddp.txt"))
        for name, value in vddp_figures(t, c).items():
            print(f"{name} = {value:.4f}")
        done = True
    if os.path.exists(os.path.join(run, "model_ref.txt")) or os.path.exists(os.path.join(run, "model_read.log")):
        t, c = bw.load("model_fit", os.path.join(run, "model_ref.txt"))
        ref = reference_edges(t, c)
        model = read_model(os.path.join(run, "model_read.log"))
        result = agreement(model["model_read1_ns"], model["model_access_ns"], ref["read1"], ref["read0"])
        for name, value in result.items():
            print(f"{name} = {value:.4f}")
        done = True
    if os.path.exists(os.path.join(run, "dffsh.md")):
        for name, value in register_window(os.path.join(run, "dffsh.md")).items():
            print(f"{name} = {value:.4f}")
        done = True
    if not done:
        fail(f"{run} holds no model bench output")


if __name__ == "__main__":
    main()

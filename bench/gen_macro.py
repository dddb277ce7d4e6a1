#!/usr/bin/env python3
"""Whole-macro deck generator."""
import os
import random
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED = 20261223
T = 100     # ns; CLK rises at 50 + 100k ns and falls at 100k ns, inputs change at the fall
EDGE = 1.0  # ns, ideal source edge into each pin buffer
ROWS, BITS = 16, 16


def checker(r):
    return 0x5555 if r % 2 == 0 else 0xAAAA


def carried(r):
    """Data-dependent words for the wake that carries data (DR-1): a lone low bit, a lone
    high bit, then 0x1234 xor a row-dependent mask, so inverted or swapped bits show."""
    if r == 0:
        return 0x0001
    if r == 1:
        return 0x8000
    return (0x1234 ^ (r * 0x0F1D)) & 0xFFFF


# phase 1: power-up, wake, checkerboard, worst leakage, power-down
PD1_FALL = 151.0      # 1 ns after the CLK rise at 150 ns: the slow wake phase
PD1_RISE = 5360.0     # 10 ns into the high phase of idle cycle 53
P1_END = 5460.0
ph1 = {}              # cycle -> (ce, we, row, data)
k = 4                 # READY expected at the CLK fall at 400 ns (+ t_cq)
for r in range(ROWS):
    ph1[k] = (1, 1, r, checker(r)); k += 1
for r in range(ROWS):
    ph1[k] = (1, 0, r, checker(r)); k += 1
for r in range(15):
    ph1[k] = (1, 1, r, 0x0000); k += 1
ph1[k] = (1, 1, 15, 0xFFFF); k += 1
ph1[k] = (1, 0, 15, 0xFFFF); k += 1      # read-1 of every column under worst leakage
assert k == 53
P1_CYCLES = 55

# phase 2: wake from power-down just before a CLK rise, read every word
PD2_FALL = 149.0      # 1 ns before the CLK rise at 150 ns
P2_END = 2025.0
ph2 = {}
# PD falls inside the synchroniser's window, so READY rises at the CLK fall at 300 ns or at
# 400 ns (+ t_cq) depending on the corner. Reads run from cycle 3 (right after the early
# READY); a read before READY is not carried out (READY = 0 at its edge), and row 0 is read
# again last, so every word is read once after READY whichever edge it took.
k = 3
for r in list(range(ROWS)) + [0]:
    ph2[k] = (1, 0, r, carried(r)); k += 1
P2_CYCLES = 21
assert (P1_END + P2_END) / T <= 75, "the architecture's run table caps the macro bench at 75 cycles"


def inputs(sched, ncyc):
    """Per pin, the level in each cycle (inputs set at the fall before the rise)."""
    pins = {"CE": [], "WE": []}
    pins.update({f"A{b}": [] for b in range(4)})
    pins.update({f"D{b}": [] for b in range(BITS)})
    d_prev = 0
    for c in range(ncyc):
        ce, we, row, data = sched.get(c, (0, 0, 0, d_prev))
        if not ce:
            data = d_prev
        # in reads the D pins take the complement of the last data: they toggle (DR-5)
        if ce and not we:
            data = (~d_prev) & 0xFFFF
        d_prev = data
        pins["CE"].append(ce); pins["WE"].append(we)
        for b in range(4):
            pins[f"A{b}"].append((row >> b) & 1)
        for b in range(BITS):
            pins[f"D{b}"].append((data >> b) & 1)
    return pins


def pwl(levels, scale, delay=0.0):
    """Levels per cycle, changing at the CLK fall (T*c) plus delay, with EDGE ns edges centred on it."""
    pts = [(0, levels[0])]
    for c in range(1, len(levels)):
        if levels[c] != levels[c - 1]:
            t = T * c + delay
            pts += [(t - EDGE / 2, levels[c - 1]), (t + EDGE / 2, levels[c])]
    return " ".join(f"{t:g}n {{vdd*{scale}}}" if v else f"{t:g}n 0" for t, v in pts)


def wrap(line, width=100):
    out, cur = [], ""
    for w in line.split(" "):
        if cur and len(cur) + 1 + len(w) > width:
            out.append(cur); cur = "+ " + w
        else:
            cur = w if not cur else cur + " " + w
    out.append(cur)
    return "\n".join(out)


# periphery nets for the random power-down state
def subckts():
    subs = {}
    for fn in sorted(os.listdir(os.path.join(ROOT, "spice"))):
        if not fn.endswith(".spice"):
            continue
        cur = None
        lines = []
        for raw in open(os.path.join(ROOT, "spice", fn)):
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for ln in lines:
            ln = ln.split("$")[0].strip()
            if not ln or ln.startswith("*"):
                continue
            tok = ln.split()
            if tok[0].lower() == ".subckt":
                cur = tok[1].lower()
                subs[cur] = {"ports": [p.lower() for p in tok[2:] if "=" not in p], "inst": []}
            elif tok[0].lower().startswith(".ends"):
                cur = None
            elif cur and tok[0][0].lower() == "x":
                nets = [t for t in tok[1:] if "=" not in t]
                subs[cur]["inst"].append((tok[0].lower(), nets[-1].lower(), [n.lower() for n in nets[:-1]]))
    return subs


def internal_nets(subs, name, path, skip):
    """Hierarchical names of the nets inside subckt `name` that are not its ports."""
    out = []
    s = subs[name]
    local = set()
    for inst, model, nets in s["inst"]:
        local.update(nets)
    for n in sorted(local - set(s["ports"]) - {"0"}):
        out.append(f"{path}.{n}")
    for inst, model, nets in s["inst"]:
        if model in subs and model not in skip:
            out += internal_nets(subs, model, f"{path}.{inst}", skip)
    return out


def periphery_nets(subs):
    top = subs["ankerbit"]
    skip = {"ankerbit_bitcell", "ankerbit_seq", "ankerbit_header"}
    nets = []
    local = set()
    for inst, model, ns in top["inst"]:
        local.update(ns)
    held = {"vddp"}                                   # set apart
    for n in sorted(local - set(top["ports"]) - held):
        nets.append(f"xdut.{n}")
    for inst, model, ns in top["inst"]:
        if model in subs and model not in skip:
            nets += internal_nets(subs, model, f"xdut.{inst}", skip)
    # outputs of the always-on sequencer and the wordlines (clamped in power-down) stay real
    aon = re.compile(r"^xdut\.(pclk|sleep_t|sleep_m|clamp|ready|rwl\d+|wwl\d+)$")
    cells = re.compile(r"^xdut\.xcol\d+\.(q|qb)\d+$")
    return [n for n in nets if not aon.match(n) and not cells.match(n)]


TOPPINS = ("CLK CE WE A3 A2 A1 A0 " + " ".join(f"D{i}" for i in reversed(range(16))) + " PD "
           + " ".join(f"Q{i}" for i in reversed(range(16))) + " READY VDD VSS").lower()

HEAD_INCLUDES = """.include $ROOT/spice/ankerbit.spice
.include $ROOT/spice/ankerbit_column.spice
.include $ROOT/spice/ankerbit_dff.spice
.include $ROOT/spice/ankerbit_decoder.spice
.include $ROOT/spice/ankerbit_wldrv.spice
.include $ROOT/spice/ankerbit_ctrl.spice
.include $ROOT/spice/ankerbit_wdrv.spice
.include $ROOT/spice/ankerbit_latch.spice
.include $ROOT/spice/ankerbit_header.spice
"""


# step bound and tolerance
RELTOL = "1e-4"
TMAX1 = "5n"
TMAX2 = "5n"
# Power-down level of VDDP, in V, by process and supply
# Each level is where the pdcur deck settles (slope under 0.001 mV/us). The cold levels come from
# CLK-low brackets of 1 to 4 ms on copies of the pdcur deck of commit c5bdbf0 (design notes: the
# cold power-down level of VDDP).
# ngspice has no temper in .param, so the decks find the process by sg13g2_lv_nmos_ctl.
VDDP_PD = {
    "tt": (1.2080, {("typ", 0.7): 0.0175, ("typ", 0.8): 0.0192373}),
    # fast_hot 0.7 V: pdcur held at 18.5 mV rose to 18.677 mV at 1 us, geometric end 18.677 mV
    "ff": (1.4310, {("fast_hot", 0.7): 0.0187, ("fast_hot", 0.8): 0.0202, ("fast_hot", 0.9): 0.0217}),
    "fs": (1.3195, {("fs_hot", 0.7): 0.0108, ("fs_hot", 0.8): 0.0117}),
    # slow_cold 0.7 V: from 15 and 35 mV, 4 ms, ends 27.10 and 27.46 mV (+0.00024, -0.00014 mV/us).
    # slow_cold 0.8 V: from 31 mV, 4 ms, ends 34.26 mV (+0.00005 mV/us); a start at 39 mV found
    # no operating point, so the level is the exponential extrapolation of the last 2 ms.
    # slow_cold 0.9 V: from 20 mV, and from 46 mV with the periphery held (it fell to 34 mV on
    # release), 4 ms, ends 42.36 and 42.35 mV (+0.00033, +0.00036 mV/us); the level is the
    # exponential extrapolation of their last 2 ms (time constant about 1 ms)
    "ss": (0.4939, {("slow_cold", 0.7): 0.0273, ("slow_cold", 0.8): 0.0343,
                    ("slow_cold", 0.9): 0.0426}),
    # sf_cold 0.7 V: from 38 and 43 mV, 1 ms, ends 40.424 and 40.430 mV (+0.00002, -0.00002 mV/us).
    # sf_cold 0.8 V: from 45 and 55 mV, 1 ms, ends 47.588 and 47.599 mV (+0.00003, -0.00007 mV/us)
    "sf": (0.8509, {("sf_cold", 0.7): 0.0404, ("sf_cold", 0.8): 0.0476}),
}
VDDP_PD_COMMENT = """* power-down level of VDDP for phase 2
* The level is where pdcur settles at this process and supply. A missing entry gives -1 V,
* and macro_post.py then fails the run."""
STEP_COMMENT = """* solver
* Start from an operating point that holds the .ic nodes, not from uic. Under uic the PSP gate
* nodes start at 0 V and pull SLEEP_M to 0.25 V, so VDDP leaves its level (design notes: the
* macro's starting state). reltol 1e-4 and a 5 ns largest step are the loosest that ran every
* corner (design notes: macro step bound, macro bench convergence)."""
PDCUR_LEVEL_COMMENT = """* power-down level of VDDP
* A missing entry gives -1 V, and the deck stops before the transient."""
PDCUR_NODESET_COMMENT = """* sequencer and periphery steered
* Steer the periphery by .nodeset, not .ic, because a held periphery jumps at its release and
* drags VDDP. Without the steering the operating point fails at ss, 0 C."""
# pdcur run length and averaging window, ns (design notes: run time, fourth round)
PD_END, PD_T0, PD_TMAX = 1000.0, 300.0, "5n"


# sequencer nodes at a rail in power-down, for .nodeset
# Read from a phase-2 copy of the macro deck at slow_cold; floating nodes are left out.
SEQ_PD_HIGH = """cks_n net set_s x0.clkpos x0.db x0.net1 x0.net2 x0.net6 x0.net7 x19.clkneg x19.db x19.net1
x19.net2 x19.net6 x19.net7 x20.net2 x21.clkneg x21.db x21.net1 x21.net2 x21.net6 x21.net7 x22.net4
x24.net1 x25.net1 x26.net4 x29.net1""".split() + [f"x{i}.net4" for i in range(3, 19)]
SEQ_PD_LOW = """cks pd_n rst_r s1 s2 x0.clkneg x0.net10 x0.net11 x0.net12 x0.net4 x0.net5 x0.net8 x19.clkpos
x19.net11 x19.net12 x19.net4 x19.net5 x19.net8 x19.net9 x20.net3 x21.clkpos x21.net10 x21.net11
x21.net12 x21.net4 x21.net5 x21.net8 x21.net9""".split()


def pin_drivers(L, names, cell="ankerbit_pin"):
    """One kit buffer (bench/pins.sp) between each ideal source node NAME_s and the pin NAME."""
    for n in names:
        L.append(f"XP{n.upper()} {n}_s {n} vpin vss {cell}")


def pin_ics(names, level):
    """.ic of the pin nets and of their buffers' inner nodes at t = 0: level(n) in V."""
    out = []
    for n in names:
        out.append(f"v({n})={{{level(n)}}} v(xp{n}.ain)={{{level(n)}}} v(xp{n}.net1)={{vdd-({level(n)})}}")
    return out


def vddp_pd_expr():
    terms = []
    for proc, (ctl, rows) in sorted(VDDP_PD.items()):
        for (corner, v), lvl in sorted(rows.items()):
            terms.append(f"(abs(sg13g2_lv_nmos_ctl-{ctl})<1e-3 && abs(vdd-{v})<0.01) ? {lvl}")
    return "{" + " : ".join(terms) + " : -1}"


def macro_deck(delay=0.0):
    rnd = random.Random(SEED)
    subs = subckts()
    pnets = periphery_nets(subs)
    L = []
    L.append("ankerbit macro bench")
    L.append("* GENERATED by bench/gen_macro.py (edit that, then run it); do not edit by hand.")
    if delay:
        L.append(f"* Late inputs: CE, WE, A and D change {delay:g} ns after each CLK fall (DR-4).")
    L.append("""* Phase 1 (ph = 1) powers up with VDDP at 0 V, wakes, writes and reads a checkerboard and
* the worst-leakage pattern, and powers down. Phase 2 (ph = 2) starts from VDDP at its
* power-down level with a seeded random periphery and reads back the carried words.""")
    L.append(HEAD_INCLUDES.rstrip())
    L.append(".include $ROOT/bench/pins.sp")
    L.append(".param ph=1")
    L.append(".param p1={ph==1} p2={ph==2}")
    L.append(VDDP_PD_COMMENT)
    L.append(f".param vddp_pd={vddp_pd_expr()}")
    L.append("VVDD vdd 0 {vdd}")
    L.append("VVSS vss 0 0")
    L.append("VPIN vpin 0 {vdd}  $ the pin drivers' own always-on supply")
    h = EDGE / 2
    L.append(f"VCLK clk_s 0 pulse(0 {{vdd}} {50 - h:g}n {EDGE:g}n {EDGE:g}n {50 - EDGE:g}n 100n)")
    L.append(f"VPD1 pd_s1 0 pwl(0 {{vdd*p1}} {PD1_FALL - h:g}n {{vdd*p1}} {PD1_FALL + h:g}n 0 "
             f"{PD1_RISE - h:g}n 0 {PD1_RISE + h:g}n {{vdd*p1}})")
    L.append(f"VPD2 pd_s pd_s1 pwl(0 {{vdd*p2}} {PD2_FALL - h:g}n {{vdd*p2}} {PD2_FALL + h:g}n 0)")
    i1, i2 = inputs(ph1, P1_CYCLES), inputs(ph2, P2_CYCLES)
    for pin in i1:
        n = pin.lower()
        L.append(wrap(f"V{pin}_1 {n}_s1 0 pwl({pwl(i1[pin], 'p1', delay)})"))
        L.append(wrap(f"V{pin}_2 {n}_s {n}_s1 pwl({pwl(i2[pin], 'p2', delay)})"))
    names = ["clk", "pd"] + [p.lower() for p in i1]
    L.append("* pin drivers")
    pin_drivers(L, names)
    L.append("XDUT " + TOPPINS + " ankerbit")
    L.append("* output pins: 5 fF each")
    for b in range(16):
        L.append(f"CQ{b} q{b} vss 5f")
    # initial state
    ic = []
    start = {"clk": "0", "pd": "vdd"}
    for pin in i1:
        start[pin.lower()] = f"vdd*(p1*{i1[pin][0]}+p2*{i2[pin][0]})"
    ic += pin_ics(names, lambda n: start[n])
    for c in range(BITS):
        for r in range(ROWS):
            d1 = rnd.randint(0, 1)
            d2 = (carried(r) >> c) & 1
            ic.append(f"v(xdut.xcol{c}.q{r})={{vdd*(p1*{d1}+p2*{d2})}}")
            ic.append(f"v(xdut.xcol{c}.qb{r})={{vdd*(p1*{1-d1}+p2*{1-d2})}}")
    ic.append("v(xdut.vddp)={p2*vddp_pd}")
    for n in pnets:
        ic.append(f"v({n})={{p2*vddp_pd*{rnd.random():.3f}}}")
    for r in range(ROWS):
        ic.append(f"v(xdut.rwl{r})=0 v(xdut.wwl{r})=0")
    # the sequencer in its power-down state in both phases: header off, clamps on
    ic.append("v(xdut.sleep_t)={vdd} v(xdut.sleep_m)={vdd} v(xdut.clamp)={vdd} v(xdut.xseq.asleep_n)=0")
    L.append("* initial state of pins, cells, VDDP and periphery")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    seq = [f"v(xdut.xseq.{n})={{vdd}}" for n in SEQ_PD_HIGH] + [f"v(xdut.xseq.{n})=0" for n in SEQ_PD_LOW]
    L.append("* sequencer in power-down")
    for i in range(0, len(seq), 4):
        L.append(".nodeset " + " ".join(seq[i:i + 4]))
    qs = " ".join(f"v(q{b})" for b in range(16))
    sig = (f"v(clk) v(pd) v(ready) v(xdut.vddp) i(vvdd) v(xdut.rden) v(xdut.wren) v(xdut.clamp) {qs}"
           " v(xdut.pclk) v(xdut.sleep_t) v(xdut.sleep_m) v(xdut.rwl15) v(xdut.wwl15) v(xdut.rwl0)"
           " v(xdut.wwl0) v(xdut.rbl0) v(xdut.rbl15)")
    L.append(STEP_COMMENT)
    L.append(f".option method=gear reltol={RELTOL} cshunt=1e-16 klu")
    L.append(f""".control
set wr_singlescale
set wr_vecnames
tran 1n {P1_END:g}n 0 {TMAX1}
wrdata mac1.txt {sig}
rusage time
alterparam ph=2
reset
tran 1n {P2_END:g}n 0 {TMAX2}
wrdata mac2.txt {sig}
rusage time
.endc
.end""")
    return "\n".join(L) + "\n"


def schedule_py():
    """The schedule, for the post script (written beside the deck as bench/macro_sched.py)."""
    return (
        "# GENERATED by bench/gen_macro.py; do not edit by hand.\n"
        f"T = {T}\nPD1_FALL = {PD1_FALL}\nPD1_RISE = {PD1_RISE}\nPD2_FALL = {PD2_FALL}\n"
        f"PH1 = {sorted(ph1.items())!r}\nPH2 = {sorted(ph2.items())!r}\n")


def pdcur_deck():
    rnd = random.Random(SEED + 1)
    L = []
    L.append("ankerbit pdcur bench")
    L.append("* GENERATED by bench/gen_macro.py (edit that, then run it); do not edit by hand.")
    L.append(f"""* PD = 1 and CLK at 10 MHz for {PD_END / 1000:g} us; the current is averaged over the last {(PD_END - PD_T0) / 1000:g} us.""")
    L.append(HEAD_INCLUDES.rstrip())
    L.append(".include $ROOT/bench/pins.sp")
    L.append("VVDD vdd 0 {vdd}")
    L.append("VVSS vss 0 0")
    L.append("VPIN vpin 0 {vdd}  $ the pin drivers' own always-on supply")
    h = EDGE / 2
    L.append(f"VCLK clk_s 0 pulse(0 {{vdd}} {50 - h:g}n {EDGE:g}n {EDGE:g}n {50 - EDGE:g}n 100n)")
    L.append("VPD pd_s 0 {vdd}")
    L.append(PDCUR_LEVEL_COMMENT)
    L.append(f".param vddp_pd={vddp_pd_expr()}")
    L.append("VLEVEL level 0 {vddp_pd}")
    L.append("* inputs held low (a driven input lands on gates only)")
    names = ["clk", "pd", "ce", "we"] + [f"a{b}" for b in range(4)] + [f"d{b}" for b in range(16)]
    for n in names[2:]:
        L.append(f"V{n.upper()} {n}_s 0 0")
    L.append("* pin drivers, bare: the rounding RC's node stopped this deck")
    pin_drivers(L, names, "ankerbit_pin_bare")
    L.append("XDUT " + TOPPINS + " ankerbit")
    ns = []
    for c in range(BITS):
        for r in range(ROWS):
            d = rnd.randint(0, 1)
            ns.append(f"v(xdut.xcol{c}.q{r})={{vdd*{d}}} v(xdut.xcol{c}.qb{r})={{vdd*{1-d}}}")
    L.append("* cells held at seeded data")
    L.append("* Hold the cells by .ic, because a .nodeset let gmin stepping end with every cell")
    L.append("* metastable (design notes: metastable array in pdcur).")
    for i in range(0, len(ns), 2):
        L.append(".ic " + " ".join(ns[i:i + 2]))

    # pins, sequencer and VDDP held, periphery steered only
    start = {n: "0" for n in names}
    start["pd"] = "vdd"
    ic = [f"v({n})={{{start[n]}}} v(xp{n}.net1)={{vdd-({start[n]})}}" for n in names]
    ic += [f"v(xdut.rwl{r})=0 v(xdut.wwl{r})=0" for r in range(ROWS)]
    ic.append("v(xdut.sleep_t)={vdd} v(xdut.sleep_m)={vdd} v(xdut.clamp)={vdd} v(xdut.xseq.asleep_n)=0")
    ic.append("v(xdut.vddp)={vddp_pd}")
    L.append("* pins at their levels, sequencer in power-down, VDDP at its power-down level")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    seq = [f"v(xdut.xseq.{n})={{vdd}}" for n in SEQ_PD_HIGH] + [f"v(xdut.xseq.{n})=0" for n in SEQ_PD_LOW]
    seq += [f"v({n})={{vddp_pd/2}}" for n in periphery_nets(subckts())]
    L.append(PDCUR_NODESET_COMMENT)
    for i in range(0, len(seq), 4):
        L.append(".nodeset " + " ".join(seq[i:i + 4]))
    L.append(f"""* reltol 1e-5, because 1e-4 read the sequencer 25 % high (design notes: power-down current accuracy)
.option method=gear reltol=1e-5
.control
let level = @vlevel[dc]
if level < 0
  echo pdcur: no power-down level of VDDP in the table for this process and supply
  quit
end
tran 1n {PD_END:g}n 0 {PD_TMAX}
set wr_singlescale
set wr_vecnames
wrdata pd_tran.txt v(clk) v(xdut.vddp) i(vvdd) v(xdut.sleep_t) v(ready)
rusage time
.endc
.end""")
    return "\n".join(L) + "\n"


def main(argv):
    # a late-input copy of the macro deck, for make late (never committed)
    if argv[:1] == ["--late"]:
        if len(argv) != 3:
            sys.exit("usage: gen_macro.py --late NS OUT.sp")
        open(argv[2], "w").write(macro_deck(float(argv[1])))
        print(f"gen_macro: {argv[2]} written, inputs {float(argv[1]):g} ns after the CLK fall")
        return 0
    files = {"macro.sp": macro_deck(), "macro_sched.py": schedule_py(), "pdcur.sp": pdcur_deck()}
    if "--check" in argv:
        stale = [n for n, text in files.items()
                 if not os.path.exists(os.path.join(ROOT, "bench", n))
                 or open(os.path.join(ROOT, "bench", n)).read() != text]
        if stale:
            print("gen_macro: out of date, run make decks: " + " ".join(stale), file=sys.stderr)
            return 1
        print("gen_macro: generated decks up to date")
        return 0
    for n, text in files.items():
        open(os.path.join(ROOT, "bench", n), "w").write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

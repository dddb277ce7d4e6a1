#!/usr/bin/env python3
"""Writes bench/macro.sp and bench/pdcur.sp, the whole-macro decks, from the schedule below.

The decks are generated (their first comment says so) because their stimulus and initial
conditions run to hundreds of lines; this script is their source. Run: python3 bench/gen_macro.py (make decks); --check only compares (make check).
The periphery's random power-down state (macro phase 2) comes from a fixed seed, so the
written deck is the same on every run.
"""
import os
import random
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED = 20261223
T = 100  # ns, 10 MHz; CLK rises at 50 + 100k ns, falls at 100k ns; inputs change at the fall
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


# ---- phase 1: power-up, wake, checkerboard, worst-leakage pattern, power-down ----------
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

# ---- phase 2: from the power-down state, wake just before a CLK rise, read every word ---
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


def pwl(levels, scale):
    pts = [(0, levels[0])]
    for c in range(1, len(levels)):
        if levels[c] != levels[c - 1]:
            pts += [(T * c, levels[c - 1]), (T * c + 0.5, levels[c])]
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


# ---- netlist walk: internal nets of the periphery, for the random power-down state -----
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


def macro_deck():
    rnd = random.Random(SEED)
    subs = subckts()
    pnets = periphery_nets(subs)
    L = []
    L.append("ankerbit macro bench: power-up, wake, checkerboard, worst-leakage pattern, power-down, wake with data")
    L.append("* GENERATED by bench/gen_macro.py (edit that, then run it); do not edit by hand.")
    L.append("""* The whole macro, transistors throughout: array, periphery, header, and the sequencer as
* its kit-cell gate netlist (ankerbit_seq). VDD = {vdd}, the corner's own supply. Clock 10 MHz:
* rises at 50 + 100k ns, falls at 100k ns; inputs change at the fall (DR-4).
* Two transients in one run (same sample), chosen by the parameter ph:
*  ph = 1: power-up state: VDD up with PD = 1, the sequencer in its power-down state (header
*          off, clamps on), VDDP and every periphery node at 0 V, cells holding seeded random
*          data. PD falls 1 ns after the CLK rise at 150 ns (slow wake phase, DR-7,
*          DR-15); from cycle 4 a checkerboard (0x5555 / 0xAAAA by row) is written and read;
*          rows 0..14 are written 0x0000 and row 15 0xFFFF, and row 15 is read (worst leakage
*          for a read-1 in every column); PD rises in idle cycle 53.
*  ph = 2: the power-down state before the wake that carries data (DR-13): the array holds
*          data-dependent words (0x0001, 0x8000, 0x1234 ^ r*0x0F1D), VDDP sits at its
*          power-down level vddp_pd, and every periphery net starts at a seeded random level
*          between 0 and vddp_pd; wordlines start at 0 (clamped). PD falls 1 ns before the CLK
*          rise at 150 ns, inside the synchroniser's window (READY at 300 or 400 ns); reads
*          run from cycle 3, rows 0..15 and row 0 again, so every word is read after READY.
* Each input pin is two PWL sources in series, one for each phase, scaled by p1 or p2.
* The D pins take the complement of the last data during reads, so they toggle (DR-5).
* bench/macro_post.py reads mac1.txt and mac2.txt and prints the figures.""")
    L.append(HEAD_INCLUDES.rstrip())
    L.append(".param ph=1")
    L.append(".param p1={ph==1} p2={ph==2}")
    L.append("* power-down level of VDDP for phase 2: 0.1 x VDD, above the equilibrium that the pdcur bench\n* measures (tens of mV), so the periphery starts partly powered in a random state")
    L.append(".param vddp_pd={0.1*vdd}")
    L.append("VVDD vdd 0 {vdd}")
    L.append("VVSS vss 0 0")
    L.append("VCLK clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)")
    # PD
    L.append(f"VPD1 pd_1 0 pwl(0 {{vdd*p1}} {PD1_FALL}n {{vdd*p1}} {PD1_FALL+0.5}n 0 {PD1_RISE}n 0 {PD1_RISE+0.5}n {{vdd*p1}})")
    L.append(f"VPD2 pd pd_1 pwl(0 {{vdd*p2}} {PD2_FALL}n {{vdd*p2}} {PD2_FALL+0.5}n 0)")
    i1, i2 = inputs(ph1, P1_CYCLES), inputs(ph2, P2_CYCLES)
    for pin in i1:
        n = pin.lower()
        L.append(wrap(f"V{pin}_1 {n}_1 0 pwl({pwl(i1[pin], 'p1')})"))
        L.append(wrap(f"V{pin}_2 {n} {n}_1 pwl({pwl(i2[pin], 'p2')})"))
    L.append("XDUT " + TOPPINS.replace("vdd vss", "vdd vss") + " ankerbit")
    L.append("* output pins: 5 fF each")
    for b in range(16):
        L.append(f"CQ{b} q{b} vss 5f")
    # initial conditions
    ic = []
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
    L.append("* initial state: cells (phase 1 random, phase 2 the carried words), VDDP and periphery")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    qs = " ".join(f"v(q{b})" for b in range(16))
    sig = (f"v(clk) v(pd) v(ready) v(xdut.vddp) i(vvdd) v(xdut.rden) v(xdut.wren) v(xdut.clamp) {qs}"
           " v(xdut.pclk) v(xdut.sleep_t) v(xdut.sleep_m) v(xdut.rwl15) v(xdut.wwl15) v(xdut.rwl0)"
           " v(xdut.wwl0) v(xdut.rbl0) v(xdut.rbl15)")
    L.append(f"""* uic: the state is the .ic above (every other node at 0 V), no operating point.
* gear with reltol 1e-4, as the kit's notes advise for IHP MOS, and 0.1 fF on every node
* (design notes: convergence)
.option method=gear reltol=1e-4 cshunt=1e-16
.control
set wr_singlescale
set wr_vecnames
tran 1n {P1_END:g}n 0 5n uic
wrdata mac1.txt {sig}
rusage time
alterparam ph=2
reset
tran 1n {P2_END:g}n 0 5n uic
wrdata mac2.txt {sig}
rusage time
.endc
.end""")
    return "\n".join(L) + "\n"


def schedule_py():
    """The schedule, for the post script (written beside the deck as bench/macro_sched.py)."""
    return (
        "# GENERATED by bench/gen_macro.py; do not edit by hand.\n"
        f"PD1_FALL = {PD1_FALL}\nPD1_RISE = {PD1_RISE}\nPD2_FALL = {PD2_FALL}\n"
        f"PH1 = {sorted(ph1.items())!r}\nPH2 = {sorted(ph2.items())!r}\n")


def pdcur_deck():
    rnd = random.Random(SEED + 1)
    L = []
    L.append("ankerbit pdcur bench: power-down current with data retained, CLK running")
    L.append("* GENERATED by bench/gen_macro.py (edit that, then run it); do not edit by hand.")
    L.append("""* The whole macro with PD = 1 from the operating point: every cell set by .nodeset to seeded
* random data (never its metastable point), the sequencer's asleep latch set. The operating
* point puts VDDP at the equilibrium of header and periphery leakage. CLK runs at 10 MHz for
* 6 us; bench/pdcur_post.py averages the VDD current over the last 5 us, only if VDDP moves
* less than 0.2 mV/us there, and prints ipd_na, vddp_mv, the slope and the charge per CLK
* period above the quiet current.""")
    L.append(HEAD_INCLUDES.rstrip())
    L.append("VVDD vdd 0 {vdd}")
    L.append("VVSS vss 0 0")
    L.append("VCLK clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)")
    L.append("VPD pd 0 {vdd}")
    L.append("* inputs held low (a driven input lands on gates only)")
    L.append("VCE ce 0 0\nVWE we 0 0")
    for b in range(4):
        L.append(f"VA{b} a{b} 0 0")
    for b in range(16):
        L.append(f"VD{b} d{b} 0 0")
    L.append("XDUT " + TOPPINS + " ankerbit")
    ns = []
    for c in range(BITS):
        for r in range(ROWS):
            d = rnd.randint(0, 1)
            ns.append(f"v(xdut.xcol{c}.q{r})={{vdd*{d}}} v(xdut.xcol{c}.qb{r})={{vdd*{1-d}}}")
    ns.append("v(xdut.sleep_t)={vdd} v(xdut.xseq.asleep_n)=0")
    for i in range(0, len(ns), 2):
        L.append(".nodeset " + " ".join(ns[i:i + 2]))
    L.append("""* reltol 1e-5: at 1e-4 the sequencer alone read 2.44 nA against 1.95 nA at 1e-5 and 1e-6, with
* a false current into the CLK source (design notes: power-down current accuracy)
.option method=gear reltol=1e-5
.control
tran 1n 6000n 0 5n
set wr_singlescale
set wr_vecnames
wrdata pd_tran.txt v(clk) v(xdut.vddp) i(vvdd) v(xdut.sleep_t) v(ready)
rusage time
.endc
.end""")
    return "\n".join(L) + "\n"


def main(argv):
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

#!/usr/bin/env python3
"""Drawn bitcell and column"""
import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def schematic_size(block, device, key):
    """w or l (um) of one device in spice/BLOCK.spice"""
    text = open(os.path.join(ROOT, "spice", block + ".spice")).read()
    found = re.findall(rf"^{device}\s.*?\b{key}=([0-9.]+)u", text, re.M | re.I)
    if len(found) != 1:
        sys.exit(f"ankerbit_layout: no single '{device} ... {key}=...u' in spice/{block}.spice")
    return float(found[0])


# Read the sizes that the schematics own, so that a change there is the one edit
L_RA = schematic_size("ankerbit_bitcell", "XRA", "l")   # read access length: the sweep sets it there
W_PG = schematic_size("ankerbit_bitcell", "XPG1", "w")  # write pass gate: the write margin sets it there
W_SP = schematic_size("ankerbit_sense", "XMP", "w")     # sense pmos
W_SN = schematic_size("ankerbit_sense", "XMN", "w")     # sense nmos
W_PRE = schematic_size("ankerbit_precharge", "XMP", "w")  # RBL precharge pmos

# devices (um), as in the schematics
L_N = 0.13                   # PD, PG, RD, sense nmos, precharge and sense pmos
L_PU = 0.20                  # pull-up length
W_N = 0.30                   # PD, RD, RA width = the contacted Activ width (0.16 + 2 x 0.07)
W_PU = 0.15                  # pull-up width: narrow neck of a dog-bone P strip
# Check the drawn bitcell sizes against the schematic
for _dev, _w, _l in (("XPU1", W_PU, L_PU), ("XPU2", W_PU, L_PU), ("XPD1", W_N, L_N), ("XPD2", W_N, L_N),
                     ("XPG1", W_PG, L_N), ("XPG2", W_PG, L_N), ("XRD", W_N, L_N), ("XRA", W_N, L_RA)):
    if (schematic_size("ankerbit_bitcell", _dev, "w"), schematic_size("ankerbit_bitcell", _dev, "l")) != (_w, _l):
        sys.exit(f"ankerbit_layout: {_dev} in spice/ankerbit_bitcell.spice is not {_w}/{_l} um as drawn here")
for _block in ("ankerbit_sense", "ankerbit_precharge"):
    for _dev in ("XMP", "XMN") if _block == "ankerbit_sense" else ("XMP",):
        if schematic_size(_block, _dev, "l") != L_N:
            sys.exit(f"ankerbit_layout: {_dev} of spice/{_block}.spice is not L = {L_N} um as drawn here")

# rules (um)
CNT = 0.16                   # Cnt.a
CNT_ACT = 0.07               # Cnt.c  Activ enclosure of Cont
CNT_GATE = 0.11              # Cnt.f  Cont on Activ to GatPoly
CNT_POLY_ACT = 0.14          # Cnt.e  Cont on GatPoly to Activ
POLY_CNT = 0.07              # Cnt.d  GatPoly enclosure of Cont
ENDCAP = 0.18                # Gat.c  GatPoly extension over Activ
POLY_SP = 0.18               # Gat.b
POLY_ACT = 0.07              # Gat.d  GatPoly to Activ
M1_SP = 0.18                 # M1.b
M1_END = 0.05                # M1.c1  endcap enclosure of Cont
V1 = 0.19                    # V1.a
V1_ENC = 0.01                # V1.c
V1_END = 0.05                # V1.c1
M2_W = 0.20                  # Mn.a
PSD_GATE = 0.30              # pSD.i / pSD.j
NW_P = 0.31                  # NW.c   NWell enclosure of P+Activ
NW_N = 0.31                  # NW.d   NWell to N+Activ
NW_TIE = 0.24                # NW.e   NWell enclosure of its tie
PSD_P = 0.18                 # pSD.c  pSD enclosure of P+Activ in NWell

# layers (layer, datatype)
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, M1PIN, M1TXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, M2PIN, M2TXT = (19, 0), (10, 0), (10, 2), (10, 25)
VIA2, METAL3, M3PIN, M3TXT = (29, 0), (30, 0), (30, 2), (30, 25)
NWELL, BOUNDARY = (31, 0), (189, 0)

# bitcell geometry (um)
XG = 0.32            # gate centres of the two inverters: the P strip's neck ends POLY_ACT from the
                     # 0.20 gate, and its contact sits CNT_ACT inside the wide part
XQ = XG + L_PU / 2 + POLY_ACT + CNT_ACT + CNT / 2          # Q / QB contacts (0.64)
XPG = XQ + CNT / 2 + CNT_GATE + L_N / 2                    # PG gate centres (0.895)
XBL = XPG + L_N / 2 + CNT_GATE + CNT / 2                   # WBL / WBLB contacts (1.15)
XN_END = XBL + CNT / 2 + CNT_ACT                           # N strip ends (1.30)
HALF_W = 1.415       # half the cell pitch in x: Metal2 tracks at the edges (below), N strips 0.23 apart
RAIL = 0.21          # supply rails: a Via1 with V1.c's 0.01 on its sides, far below M1.e's 0.3 um
Y_R = 0.42           # read strip centre: its polys' end caps 0.18 from the mirrored cell's (Gat.b)
Y_RWL = Y_R + W_N / 2 + CNT_POLY_ACT + CNT / 2             # 0.79
Y_WWL = Y_RWL + CNT + M1_SP                                # 1.13
Y_N = Y_WWL + CNT / 2 + M1_SP + M1_END + CNT / 2           # 1.52: contacts' end caps M1.b from WWL
Y_QB = Y_N + W_N / 2 + CNT_POLY_ACT + CNT / 2              # 1.89 poly contact of the QB gate line
Y_Q = Y_QB + CNT + M1_SP                                   # 2.23 poly contact of the Q gate line
Y_P = Y_Q + CNT / 2 + CNT_POLY_ACT + W_N / 2               # 2.60
H = math.ceil((Y_P + CNT / 2 + M1_SP + RAIL / 2) * 100 - 1e-6) / 100   # 2.97 cell pitch in y, on a 10 nm grid
                                                           # (P contacts' end caps in x, so the rail is near)
XPC = XQ - CNT / 2 - M1_SP - M1_END - CNT / 2              # 0.25 gate-line poly contacts, M1.b from the Q/QB wires
# Metal2 tracks
# RBL rises to Metal3 at the read strip and runs there between a VSS and a VDD line, because in
# Metal2 beside the other bitlines it took the column over its RBL capacitance budget (design
# notes, drawn core). T_RBL holds only that via stack in Metal2.
T_VDD_L, T_WBL, T_VSS_C, T_RBL, T_WBLB, T_VDD_R = -1.415, -1.005, -0.235, 0.59, 1.005, 1.415
X_SENSE_C = 0.175    # the sense gate's poly contact in the foot (RBL's Metal2 reaches it)


class Drawer:
    """Boxes in um into one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, w, h):
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def cont(self, x, y, m1=True, m1_dir="y"):
        """A contact; with its Metal1, end caps along m1_dir."""
        self.centred(CONT, x, y, CNT, CNT)
        if m1:
            ex, ey = (0, M1_END) if m1_dir == "y" else (M1_END, 0)
            self.centred(METAL1, x, y, CNT + 2 * ex, CNT + 2 * ey)

    def poly_cont(self, x, y, m1_dir="x"):
        self.cont(x, y, m1_dir=m1_dir)
        self.centred(GATPOLY, x, y, CNT + 2 * POLY_CNT, CNT + 2 * POLY_CNT)

    def via1(self, x, y, m1=True):
        """A Via1 with Metal2 end caps in y (tracks are vertical) and its own Metal1 landing."""
        self.centred(VIA1, x, y, V1, V1)
        self.centred(METAL2, x, y, M2_W, V1 + 2 * V1_END)
        if m1:
            self.centred(METAL1, x, y, V1 + 2 * V1_ENC, V1 + 2 * V1_ENC)

    def label(self, text, layer, x, y, w=0.16, h=0.16):
        pin, txt = {METAL1: (M1PIN, M1TXT), METAL2: (M2PIN, M2TXT), METAL3: (M3PIN, M3TXT)}[layer]
        self.centred(pin, x, y, w, h)
        self.cell.shapes(self.layout.layer(*txt)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# Bitcell from the bottom up: VSS rail, read strip, RWL and WWL, N strip, the Q and QB tracks,
# P strip, VDD rail. The halves mirror about x = 0, all but the cross-coupling, so that both
# storage halves have the same current direction and surroundings.
def draw_bitcell(layout):
    cell = layout.create_cell("ankerbit_bitcell")
    d = Drawer(layout, cell)
    wn2 = W_N / 2

    # N strip: WBL PG1 Q PD1 VSS PD2 QB PG2 WBLB
    # Grow the pass gates' part upward only, because the PG poly contacts on the WWL line below
    # leave no room (Cnt.e).
    wide = CNT / 2 + CNT_ACT                            # half width of a contact's Activ
    d.box(ACTIV, -XN_END, Y_N - wn2, XN_END, Y_N + wn2)
    for s in (-1, 1):
        d.box(ACTIV, s * (XQ - wide), Y_N - wn2, s * XN_END, Y_N - wn2 + W_PG)
    for s in (-1, 1):
        d.cont(s * XBL, Y_N, m1_dir="x")               # WBL / WBLB
        d.cont(s * XQ, Y_N)                            # Q / QB
    d.cont(0, Y_N, m1_dir="x")                         # shared PD source (VSS)
    # PG gates (WWL): from their poly contact on the WWL line up through the strip
    for s in (-1, 1):
        d.box(GATPOLY, s * XPG - L_N / 2, Y_WWL, s * XPG + L_N / 2, Y_N - wn2 + W_PG + ENDCAP)
        d.poly_cont(s * XPG, Y_WWL)

    # P strip, a dog bone: Q PU1 VDD PU2 QB
    d.box(ACTIV, -wide, Y_P - wn2, wide, Y_P + wn2)     # VDD source
    for s in (-1, 1):
        d.box(ACTIV, s * (XQ - wide), Y_P - wn2, s * (XQ + wide), Y_P + wn2)
        d.box(ACTIV, s * wide, Y_P - W_PU / 2, s * (XQ - wide), Y_P + W_PU / 2)
        d.cont(s * XQ, Y_P, m1_dir="x")                # end caps in x: the rail is M1.b above
    d.cont(0, Y_P, m1=False)
    d.box(METAL1, -CNT / 2 - M1_END, Y_P - CNT / 2, CNT / 2 + M1_END, H)   # PU source up to the VDD rail

    # gate lines, QB on the left and Q on the right
    # Step the line to L_PU off Activ, between the poly contact rows and the P strip.
    y_step = Y_P - W_PU / 2 - ENDCAP                     # Gat.c for the wider gate
    y_top = Y_P + W_PU / 2 + ENDCAP
    for s in (-1, 1):
        y_bot = (Y_R - wn2 - ENDCAP) if s < 0 else (Y_N - wn2 - ENDCAP)
        d.box(GATPOLY, s * XG - L_N / 2, y_bot, s * XG + L_N / 2, y_step)
        d.box(GATPOLY, s * XG - L_PU / 2, y_step, s * XG + L_PU / 2, y_top)
    for s, y in ((-1, Y_QB), (1, Y_Q)):                # QB line's contact on the QB track, Q's on Q's
        d.poly_cont(s * XPC, y)
        d.box(GATPOLY, s * XG, y - CNT / 2 - POLY_CNT, s * XPC, y + CNT / 2 + POLY_CNT)

    # cross-coupling in Metal1
    for s, y_track, x_end in ((-1, Y_Q, XPC), (1, Y_QB, -XPC)):
        x = s * XQ
        d.box(METAL1, x - CNT / 2, Y_N - CNT / 2 - M1_END, x + CNT / 2, Y_P + CNT / 2)
        d.box(METAL1, min(x, x_end) - CNT / 2, y_track - CNT / 2, max(x, x_end) + CNT / 2, y_track + CNT / 2)

    # read strip: VSS RD RA RBL
    x_rd = -XG
    x_vss_r = x_rd - L_N / 2 - CNT_GATE - CNT / 2
    x_ra0 = x_rd + L_N / 2 + POLY_SP                   # RA's left edge: Gat.b from RD
    x_ra1 = x_ra0 + L_RA
    x_rbl = x_ra1 + CNT_GATE + CNT / 2
    x_r_end = x_rbl + CNT / 2 + CNT_ACT
    d.box(ACTIV, x_vss_r - CNT / 2 - CNT_ACT, Y_R - wn2, x_r_end, Y_R + wn2)
    d.cont(x_vss_r, Y_R, m1_dir="x")
    d.box(METAL1, x_vss_r - CNT / 2, 0, x_vss_r + CNT / 2, Y_R)           # to the VSS rail
    d.cont(x_rbl, Y_R, m1_dir="x")
    d.box(GATPOLY, x_ra0, Y_R - wn2 - ENDCAP, x_ra1, Y_RWL)
    x_rac = max((x_ra0 + x_ra1) / 2, x_ra0 + CNT / 2 + POLY_CNT)        # keep the pad clear of the QB line
    d.poly_cont(x_rac, Y_RWL)
    d.box(GATPOLY, x_ra0, Y_RWL - CNT / 2 - POLY_CNT, x_ra1, Y_RWL + CNT / 2 + POLY_CNT)

    # wordlines and rails in Metal1
    d.box(METAL1, -HALF_W, Y_RWL - CNT / 2, HALF_W, Y_RWL + CNT / 2)
    d.box(METAL1, -HALF_W, Y_WWL - CNT / 2, HALF_W, Y_WWL + CNT / 2)
    rx = HALF_W + V1 / 2 + V1_END                                          # rails reach past the edge vias
    d.box(METAL1, -rx, -RAIL / 2, rx, RAIL / 2)                            # VSS
    d.box(METAL1, -rx, H - RAIL / 2, rx, H + RAIL / 2)                     # VDD

    # Metal2 tracks and vias
    for x in (T_VDD_L, T_WBL, T_VSS_C, T_WBLB, T_VDD_R):
        d.box(METAL2, x - M2_W / 2, -V1 / 2 - V1_END, x + M2_W / 2, H + V1 / 2 + V1_END)
    # Metal3 RBL between VSS and VDD lines
    for x in (T_VSS_C, T_RBL, T_VDD_R):
        d.box(METAL3, x - M2_W / 2, -V1 / 2 - V1_END, x + M2_W / 2, H + V1 / 2 + V1_END)
    for x in (T_VSS_C, T_VDD_R):
        d.centred(VIA2, x, H / 2, V1, V1)
    for x in (T_VDD_L, T_VDD_R):
        d.via1(x, H, m1=False)
    d.via1(T_VSS_C, 0, m1=False)
    # Metal1 landings for the N strip and RBL
    # shared PD source: landing end caps in x (V1.c1), M1.b from the Q wire
    d.via1(T_VSS_C, Y_N, m1=False)
    d.box(METAL1, T_VSS_C - V1 / 2 - V1_END, Y_N - V1 / 2 - V1_ENC, CNT / 2 + M1_END, Y_N + V1 / 2 + V1_ENC)
    # WBL / WBLB: up from the strip's end beside the Q/QB wires, landing end caps in y
    for s, x_v in ((-1, T_WBL), (1, T_WBLB)):
        y_v = Y_QB
        d.via1(x_v, y_v, m1=False)
        d.box(METAL1, x_v - V1 / 2 - V1_ENC, y_v - V1 / 2 - V1_END, x_v + V1 / 2 + V1_ENC, y_v + V1 / 2 + V1_END)
        d.box(METAL1, s * (XBL + CNT / 2), Y_N, x_v - s * (V1 / 2 + V1_ENC), y_v)   # contact up to the landing
    d.via1(T_RBL, Y_R)
    y_v2 = Y_R + 0.40                                   # Via2 beside, not on, the Via1
    d.box(METAL2, T_RBL - M2_W / 2, Y_R - V1 / 2 - V1_END, T_RBL + M2_W / 2, y_v2 + V1 / 2 + V1_END + 0.04)  # M2.d
    d.centred(VIA2, T_RBL, y_v2, V1, V1)
    lo = min(x_rbl - CNT / 2 - M1_END, T_RBL - V1 / 2 - V1_END)          # contact to Via1, end caps in x
    hi = max(x_rbl + CNT / 2 + M1_END, T_RBL + V1 / 2 + V1_END)
    d.box(METAL1, min(lo, hi - 0.43), Y_R - V1 / 2 - V1_ENC, hi, Y_R + V1 / 2 + V1_ENC)   # M1.d: >= 0.09 um2

    # substrate tie on the VSS rail
    tie_w, tie_h = 0.44, 0.30                                              # Act.d: >= 0.122 um2
    psd_half = 0.25                                                        # pSD.k: >= 0.25 um2
    x_st = max(0.95, x_r_end + 0.18 + psd_half)                            # pSD.d from the read strip
    if x_st + psd_half > HALF_W + 0.1:        # L_RA above 0.57 um: redraw the read strip or widen the cell
        sys.exit(f"ankerbit_layout: with L_RA = {L_RA} um the read strip leaves no room for the substrate tie")
    d.centred(ACTIV, x_st, 0, tie_w, tie_h)
    d.centred(PSD, x_st, 0, 2 * psd_half, 2 * psd_half)
    d.cont(x_st, 0, m1=False)

    # NWell tie on the VDD rail
    xp_end = XQ + wide
    x_nt = -(xp_end + PSD_P + 0.03 + 0.15)                                 # pSD.d1 from pSD
    d.centred(ACTIV, x_nt, H, 0.30, 0.46)
    d.cont(x_nt, H, m1=False)
    # pSD and NWell over the P strip
    psd_y0 = min(Y_P - wn2 - PSD_P, Y_P - W_PU / 2 - PSD_GATE)
    y_n_top = Y_N - wn2 + max(W_N, W_PG)
    assert psd_y0 >= y_n_top + PSD_GATE - 1e-9, "pSD meets the NFET gates (pSD.j)"
    d.box(PSD, -(xp_end + PSD_P), psd_y0, xp_end + PSD_P, max(H, Y_P + W_PU / 2 + PSD_GATE))   # pSD.i alone too
    nw_x = -x_nt + 0.15 + NW_TIE
    nw_y0 = Y_P - wn2 - NW_P
    if nw_y0 < y_n_top + NW_N - 1e-9:         # W_PG above 0.46 um: raise the P strip
        sys.exit(f"ankerbit_layout: with W_PG = {W_PG} um the N strip comes within NW.d of the NWell")
    d.box(NWELL, -nw_x, nw_y0, nw_x, H + 0.23 + NW_TIE)
    d.box(BOUNDARY, -HALF_W, 0, HALF_W, H)
    return cell


def label_bitcell(cell):
    d = Drawer(cell.layout(), cell)
    d.label("WWL", METAL1, -HALF_W + 0.1, Y_WWL)
    d.label("RWL", METAL1, -HALF_W + 0.1, Y_RWL)
    d.label("WBL", METAL2, T_WBL, H / 2)
    d.label("WBLB", METAL2, T_WBLB, H / 2)
    d.label("RBL", METAL3, T_RBL, H / 2)
    d.label("Q", METAL1, -XQ, (Y_N + Y_P) / 2)
    d.label("QB", METAL1, XQ, (Y_N + Y_P) / 2 - 0.1)
    d.label("VDD", METAL1, 0, H)
    d.label("VSS", METAL1, 0, 0)


def draw_column(layout, bitcell):
    col = layout.create_cell("ankerbit_column")
    d = Drawer(layout, col)
    for r in range(16):
        if r % 2 == 0:
            t = db.DCplxTrans(1, 0, False, 0, r * H)
        else:
            t = db.DCplxTrans(1, 0, True, 0, (r + 1) * H)     # mirrored in y: rails and ties shared
        col.insert(db.DCellInstArray(bitcell.cell_index(), t))

    # foot: sense inverter and precharge in their own NWell on VDDP
    wn2 = W_SN / 2
    x_so = -0.235                                  # SO contacts (N and P strips)
    x_g = x_so + CNT / 2 + CNT_ACT + POLY_ACT + L_N / 2     # sense gate (RBL line), 0.05
    y_n = -0.27 - wn2                              # N strip: its gate's end cap Gat.b from the cells' polys
    x_vss = x_g + L_N / 2 + CNT_GATE + CNT / 2
    d.box(ACTIV, x_so - CNT / 2 - CNT_ACT, y_n - wn2, x_vss + CNT / 2 + CNT_ACT, y_n + wn2)
    d.cont(x_so, y_n)
    d.cont(x_vss, y_n)
    d.box(METAL1, x_vss - CNT / 2, y_n, x_vss + CNT / 2, 0)                # to the VSS rail of row 0
    # P strip: SO, sense pmos, VDDP, precharge, RBL
    assert W_PRE >= 2 * (CNT / 2 + CNT_ACT), "a precharge narrower than a contact needs a dog bone here"
    p_top = y_n - wn2 - max(PSD_GATE + PSD_P, NW_N + NW_P)                # pSD.j + pSD.c, NW.d + NW.c
    wide = CNT / 2 + CNT_ACT
    h_so = max(2 * wide, W_SP)                    # SO drain: a contact's Activ, or the sense width
    y_pc = p_top - h_so / 2
    x_vddp = x_g + L_N / 2 + POLY_ACT + wide      # VDDP contact (the neck case sets the spacing)
    x_pcb = x_vddp + CNT / 2 + CNT_GATE + L_N / 2
    x_rblc = x_pcb + L_N / 2 + CNT_GATE + CNT / 2
    x_step = x_vddp + 0.10                        # height step of the shared source: Gat.d from both gates
    h_v = max(2 * wide, W_SP)
    d.box(ACTIV, x_so - wide, p_top - h_so, x_so + wide, p_top)            # SO drain
    d.box(ACTIV, x_so + wide, p_top - W_SP, x_g + L_N / 2 + POLY_ACT, p_top)   # sense pmos channel
    d.box(ACTIV, x_g + L_N / 2 + POLY_ACT, p_top - h_v, x_step, p_top)     # VDDP source, sense side
    d.box(ACTIV, x_step, p_top - W_PRE, x_rblc + wide, p_top)              # precharge
    y_pre = p_top - min(h_v, W_PRE) / 2
    d.cont(x_so, y_pc)
    d.cont(x_vddp, y_pre)
    d.cont(x_rblc, y_pre)
    d.box(METAL1, x_so - CNT / 2, y_pc, x_so + CNT / 2, y_n)               # SO
    p_bot = p_top - max(h_so, h_v, W_PRE)
    # sense gate line
    y_rc = y_n - wn2 - CNT_POLY_ACT - CNT / 2
    d.box(GATPOLY, x_g - L_N / 2, p_top - W_SP - ENDCAP, x_g + L_N / 2, y_n + wn2 + ENDCAP)
    x_rc = X_SENSE_C                               # Via1 on the contact
    d.box(GATPOLY, x_g - L_N / 2, y_rc - CNT / 2 - POLY_CNT, x_rc + CNT / 2 + POLY_CNT, y_rc + CNT / 2 + POLY_CNT)
    d.poly_cont(x_rc, y_rc, m1_dir="y")
    # precharge gate, contact clear of the VDDP wire
    y_pcb = p_top - W_PRE - CNT_POLY_ACT - CNT / 2
    x_pcbc = x_pcb + 0.15                         # its M1 0.18 from the VDDP wire
    d.box(GATPOLY, x_pcb - L_N / 2, y_pcb, x_pcb + L_N / 2, p_top + ENDCAP)
    d.poly_cont(x_pcbc, y_pcb)
    d.box(GATPOLY, x_pcb - L_N / 2, y_pcb - CNT / 2 - POLY_CNT, x_pcbc, y_pcb + CNT / 2 + POLY_CNT)
    d.box(METAL1, x_pcbc - CNT / 2 - M1_END, y_pcb - CNT / 2, HALF_W, y_pcb + CNT / 2)
    # RBL down to the sense gate and the precharge drain
    y_v2 = -0.60                                   # Via2: its Metal2 Mn.b below the cells' track ends
    d.box(METAL2, T_RBL - M2_W / 2, y_rc, T_RBL + M2_W / 2, y_v2 + V1 / 2 + V1_END)
    d.box(METAL3, T_RBL - M2_W / 2, y_v2 - V1 / 2 - V1_END, T_RBL + M2_W / 2, 0)
    d.centred(VIA2, T_RBL, y_v2, V1, V1)
    for x in (x_rc, x_rblc):                       # Via1 cuts under one Metal2 bar (end caps all round)
        d.centred(VIA1, x, y_rc, V1, V1)
    d.box(METAL1, x_rc - V1 / 2 - V1_ENC, y_rc - 0.32, x_rc + V1 / 2 + V1_ENC, y_rc + V1 / 2 + V1_END)  # V1.c1, M1.d
    d.centred(METAL1, x_rblc, y_rc, V1 + 2 * V1_ENC, V1 + 2 * V1_ENC)
    d.box(METAL2, x_rc - V1 / 2 - V1_END, y_rc - V1 / 2 - V1_END, x_rblc + V1 / 2 + V1_END, y_rc + V1 / 2 + V1_END)
    d.box(METAL1, x_rblc - V1 / 2 - V1_ENC, y_pre, x_rblc + V1 / 2 + V1_ENC, y_rc + V1 / 2 + V1_END)
    # VDDP rail with the NWell tie
    y_vddp = y_pcb - CNT / 2 - M1_SP - RAIL / 2
    rx = HALF_W + V1 / 2 + V1_END
    d.box(METAL1, -rx, y_vddp - RAIL / 2, rx, y_vddp + RAIL / 2)
    d.box(METAL1, x_vddp - CNT / 2, y_vddp, x_vddp + CNT / 2, y_pre)
    x_ntf = -0.30
    d.centred(ACTIV, x_ntf, y_vddp, 0.46, 0.30)
    d.cont(x_ntf, y_vddp, m1=False)
    p_x0, p_x1 = x_so - wide, x_rblc + wide
    d.box(PSD, p_x0 - PSD_P, p_bot - PSD_GATE, p_x1 + PSD_P, p_top + PSD_GATE)   # pSD.c, pSD.i
    d.box(NWELL, min(p_x0 - NW_P, x_ntf - 0.23 - NW_TIE), y_vddp - 0.15 - NW_TIE, p_x1 + NW_P, p_top + NW_P)

    # ports
    top = 16 * H
    for r in range(16):
        base = r * H
        yw = base + (Y_WWL if r % 2 == 0 else H - Y_WWL)
        yr = base + (Y_RWL if r % 2 == 0 else H - Y_RWL)
        d.label(f"WWL{r}", METAL1, -HALF_W + 0.1, yw)
        d.label(f"RWL{r}", METAL1, -HALF_W + 0.1, yr)
    for name, x in (("WBL", T_WBL), ("WBLB", T_WBLB)):
        d.label(name, METAL2, x, top - 0.5)
    d.label("RBL", METAL3, T_RBL, top - 0.5)
    d.label("VDD", METAL2, T_VDD_R, top - 0.5)
    d.label("VSS", METAL1, 0, top)
    d.label("VDDP", METAL1, 0.3, y_vddp)
    d.label("SO", METAL1, x_so, (y_pc + y_n) / 2)
    d.label("PCB", METAL1, HALF_W - 0.15, y_pcb)
    return col


def write(cell, path):
    opts = db.SaveLayoutOptions()
    opts.add_cell(cell.cell_index())
    cell.layout().write(path, opts)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ankerbit_layout.py OUTDIR")
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    # Draw the labelled bitcell alone for its LVS and the snm bench
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_bitcell(layout)
    label_bitcell(cell)
    write(cell, os.path.join(out, "ankerbit_bitcell.gds"))
    print(f"ankerbit_layout: wrote {os.path.join(out, 'ankerbit_bitcell.gds')}", flush=True)

    # Draw the column on the same bitcell, whose labels are not ports there
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_bitcell(layout)
    label_bitcell(cell)
    col = draw_column(layout, cell)
    write(col, os.path.join(out, "ankerbit_column.gds"))
    print(f"ankerbit_layout: wrote {os.path.join(out, 'ankerbit_column.gds')}", flush=True)
    print(f"L_RA = {L_RA:.3f} um; bitcell pitch {2 * HALF_W:.3f} x {H:.3f} um = {2 * HALF_W * H:.3f} um2")


if __name__ == "__main__":
    main()

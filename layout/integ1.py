# layout/integ1.py: draws the first integrator's leaf cells, caps1, cmfb1 and ota1, with the kit's
# PCells (klayout.db), straight wires at coordinates written here (um) or, in ota1, computed from
# its row plan written here (devices side by side, one track a net). No router, no generator.
# Run (one cell a run; `make layout` runs all three):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integ1.py \
#       -rd cell=caps1 -rd out=build/layout/caps1.gds
# `-rd cell=png -rd out=docs/layout-integ1.png` draws all three and writes the datasheet's picture
# (docs/layout-integ1.png is made so). Ports are labelled on metal in the top cell, named as in
# ip/<cell>.spice; caps1's dummies are on a net labelled VSS, caps1's VSS port.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403 (LY, box, vias, stack, label, pcell, place, run)

# ---------------------------------------------------------------------------------------------
# caps1: 40 unit cap_cmim (w = l = 25.77 um, 1.000 pF) in a 10 x 4 array, a ring of 32 dummy units.
# Placement (column 0-9, row 0-3; S Cs, R Cr, I Ci):
#     row 3:  I+ I+ I+ I+ I+ I+ I+ I+ I+ I+        Side P (Cs+, Cr+ and Ci+ tops meet at the OTA's
#     row 2:  I+ I+ I+ S+ R+ R+ S+ I+ I+ I+        INN input in phase 2) in the upper half, side N
#     row 1:  I- I- I- S- R- R- S- I- I- I-        in the lower half, the array point-symmetric
#     row 0:  I- I- I- I- I- I- I- I- I- I-        with P and N exchanged.
# Cs and Cr in the centre: each side's Cs and Cr share one centroid (the full-scale ratio Cr/Cs is
# common-centroid); each side's Ci is around them, its centroid half a row (14 um) from its Cs's;
# + and - sit one row apart. Each unit has the same neighbours' edges (dummies outside), so the
# perimeter term matches as well as the area term.
# Wiring: over each column, TopMetal2 tracks (TopVia2 onto a net's top plates) run from side P's
# units up, and from side N's down, to TopMetal1 buses over and under the array; under each
# column, Metal4 tracks (Via4 up to the bottom plates) run the same ways to Metal3 buses between
# them. So no track crosses the other side's plates, and each net is one bus on one side of the
# array, no longer than its tracks need. Dummy plates go to VSS (buses on both sides, joined
# through the dummy columns). Ports are labelled on the buses.
# (A first cut had every capacitor point-symmetric, Ci+ and Ci- interleaved; its buses ran on both
# sides of the array, joined around it, and the summing nodes carried more wiring:
# docs/notes/caps1-summing-parasitics.md.)
UNIT = 25.77
PITCH = 28.0          # 25.77 MIM + 2 x 0.6 Metal5 enclosure + 1.03 Metal5 space (>= 0.6, wide metal)
NCOL, NROW = 10, 4
SLOT = [5.0, 12.7, 20.4]              # track centres across a unit: 2 um tracks, 5.7 um apart
SLOTOF = {"CIP": 0, "CIN": 0, "CSP": 1, "CSN": 1, "CRP": 1, "CRN": 1, "VSS": 2}
UP = ["CIPT", "CSPT", "CRPT", "VSS"]  # top-plate buses above, nearest first; below: the N ones
DOWN = ["CINT", "CSNT", "CRNT", "VSS"]
BUS_W, BUS_P = 2.0, 4.0


def caps1_plan():
    """Net of each unit: {(col, row): 'CSP' ...}; dummies are the ring at col -1, NCOL and row -1, NROW."""
    centre = {(3, 2): "CSP", (4, 2): "CRP", (5, 2): "CRP", (6, 2): "CSP",
              (3, 1): "CSN", (4, 1): "CRN", (5, 1): "CRN", (6, 1): "CSN"}
    plan = {}
    for c in range(-1, NCOL + 1):
        for r in range(-1, NROW + 1):
            if c in (-1, NCOL) or r in (-1, NROW):
                plan[(c, r)] = "DUM"
            else:
                plan[(c, r)] = centre.get((c, r), "CIP" if r >= 2 else "CIN")
    for (c, r), n in plan.items():                         # P and N exchanged by point symmetry
        m = plan[(NCOL - 1 - c, NROW - 1 - r)]
        assert m == n.replace("P", "#").replace("N", "P").replace("#", "N"), (c, r)
    return plan


def caps1():
    top = LY.create_cell("caps1")
    unit = pcell("cmim", w="25.77u", l="25.77u")
    plan = caps1_plan()
    for n, v in {"CSP": 2, "CSN": 2, "CRP": 2, "CRN": 2, "CIP": 16, "CIN": 16, "DUM": 32}.items():
        assert list(plan.values()).count(n) == v, n
    ux = lambda c: (c + 1) * PITCH
    uy = lambda r: (r + 1) * PITCH
    ybot_arr, ytop_arr = -0.6, uy(NROW) + UNIT + 0.6
    xl, xr = ux(-1) - 0.6, ux(NCOL) + UNIT + 0.6
    # bus centres (TopMetal1 for top plates, Metal3 for bottom plates between them), by side
    tbus, bbus, span = {}, {}, {}
    for k, (tn, sign, y0) in enumerate([(n, 1, ytop_arr) for n in UP] + [(n, -1, ybot_arr) for n in DOWN]):
        i = k % 4
        tbus[(tn, sign)] = y0 + sign * (8.0 + i * BUS_P)
        bbus[(tn, sign)] = y0 + sign * (8.0 + i * BUS_P + BUS_P / 2)
    for (c, r), n in plan.items():
        place(top, unit, ux(c), uy(r))
    for c in range(-1, NCOL + 1):
        for sign in (1, -1):
            units = {}
            for r in range(-1, NROW + 1):
                n = plan[(c, r)]
                if n == "DUM":                    # dummy columns: one VSS track, both ways
                    if c in (-1, NCOL) or (r == NROW) == (sign == 1):
                        units.setdefault("VSS", []).append(r)
                elif (n[-1] == "P") == (sign == 1):
                    units.setdefault(n + "T", []).append(r)
            for tn, rows in units.items():
                xs = ux(c) + SLOT[SLOTOF[tn.rstrip("T")]]
                span.setdefault((tn, sign), []).append(xs)
                yt, yb = tbus[(tn, sign)], bbus[(tn, sign)]
                yfar = uy(min(rows)) + 0.5 if sign == 1 else uy(max(rows)) + UNIT - 0.5
                # top plates: TopMetal2 from the far plate to the TopMetal1 bus
                box(top, "TopMetal2", xs - 1.0, yt + sign, xs + 1.0, yfar)
                vias(top, "TopVia2", xs - 1.0, yt - 1.0, xs + 1.0, yt + 1.0)
                # bottom plates: Metal4 under the same slot to the Metal3 bus
                box(top, "Metal4", xs - 1.0, yb + sign, xs + 1.0, yfar)
                vias(top, "Via3", xs - 1.0, yb - 1.0, xs + 1.0, yb + 1.0)
                for r in rows:
                    vias(top, "TopVia2", xs - 1.0, uy(r) + 1.0, xs + 1.0, uy(r) + UNIT - 1.0)
                    vias(top, "Via4", xs - 1.0, uy(r) + 0.5, xs + 1.0, uy(r) + UNIT - 0.5)
    # buses, each as long as its tracks need (at least 8 um, for the label), labelled at its left end
    for (tn, sign), xs in span.items():
        x0, x1 = min(xs) - 1.0, max(max(xs) + 1.0, min(xs) + 7.0)
        yt, yb = tbus[(tn, sign)], bbus[(tn, sign)]
        box(top, "TopMetal1", x0, yt - BUS_W / 2, x1, yt + BUS_W / 2)
        box(top, "Metal3", x0, yb - BUS_W / 2, x1, yb + BUS_W / 2)
        if tn != "VSS":
            label(top, "TopMetal1", x0, yt - BUS_W / 2, x0 + 4.0, yt + BUS_W / 2, tn)
            label(top, "Metal3", x0, yb - BUS_W / 2, x0 + 4.0, yb + BUS_W / 2, tn[:-1] + "B")
        elif sign == -1:
            label(top, "TopMetal1", x0, yt - BUS_W / 2, x0 + 4.0, yt + BUS_W / 2, "VSS")
        # VSS: the left dummy column's Metal4 track meets the TopMetal1 VSS bus in a via stack
        if tn == "VSS":
            stack(top, ux(-1) + SLOT[SLOTOF["VSS"]], yt, "Metal4", "TopMetal1")
    return top


# ---------------------------------------------------------------------------------------------
# cmfb1: 8 minimum transmission gates in one row (nMOS below, pMOS above in one NWell), a ptap1
# strip (VSS) under them and an ntap1 strip (VDD) over them; Metal3 buses above the row carry the
# nine signal nets to the four cap_cmim above: CSP, CRP, CRN, CSN from left to right, + and -
# sides mirrored. Switch columns (2 um pitch): S1-S4 (phase 1) left, S5-S8 (phase 2) right, so each
# phase's gates join on one Metal1 line. Each switch's A and B go up on Metal2 to their buses.
SW = [("BP", "VOCM"), ("TP", "VBCM"), ("BN", "VOCM"), ("TN", "VBCM"),
      ("BP", "OUTP"), ("TP", "CMC"), ("BN", "OUTN"), ("TN", "CMC")]
SWP = 2.0
CBUS = ["VBCM", "VOCM", "OUTP", "BP", "TP", "CMC", "TN", "BN", "OUTN"]   # + and - mirrored about CMC


def cmfb1():
    top = LY.create_cell("cmfb1")
    nm = pcell("nmos", w="1u", l="0.13u", ng="1")
    pm = pcell("pmos", w="2u", l="0.13u", ng="1")
    x_end = 7 * SWP + 0.81
    # taps: one strip each, the kit's PCells
    ptap = pcell("ptap1", w="%gu" % (x_end + 1.0), l="1u")
    ntap = pcell("ntap1", w="%gu" % (x_end + 1.0), l="1u")
    place(top, ptap, -0.5, -2.2)
    place(top, ntap, -0.5, 5.3)
    box(top, "NWell", -0.9, 1.69, x_end + 0.9, 6.54)
    label(top, "Metal1", -0.42, -2.17, 0.58, -1.23, "VSS")
    label(top, "Metal1", -0.42, 5.33, 0.58, 6.27, "VDD")
    ybus = {n: 7.6 + i * 1.0 for i, n in enumerate(CBUS)}   # Metal3, 0.4 um wide
    for i, (a, b) in enumerate(SW):
        x = i * SWP
        place(top, nm, x, 0.0)
        place(top, pm, x, 2.0)
        for xs in (x + 0.07, x + 0.58):
            box(top, "Metal1", xs, 0.0, xs + 0.16, 4.0)            # n and p drains/sources joined
        for xc, net in ((x + 0.15, a), (x + 0.66, b)):
            box(top, "Metal1", xc - 0.145, 1.3, xc + 0.145, 1.7)
            box(top, "Via1", xc - 0.095, 1.405, xc + 0.095, 1.595)
            box(top, "Metal2", xc - 0.1, 1.3, xc + 0.1, ybus[net] + 0.2)
            box(top, "Via2", xc - 0.095, ybus[net] - 0.095, xc + 0.095, ybus[net] + 0.095)
        # gate contacts: nMOS below its active, pMOS above its active
        for y0, y1, yc in ((-0.45, 0.0, -0.6), (4.0, 4.45, 4.6)):
            box(top, "GatPoly", x + 0.34, y0, x + 0.47, y1)
            box(top, "GatPoly", x + 0.255, yc - 0.15, x + 0.555, yc + 0.15)
            box(top, "Cont", x + 0.325, yc - 0.08, x + 0.485, yc + 0.08)
    # gate lines (Metal1): P1 and P1B over S1-S4, P2 and P2B over S5-S8
    for k, (en, enb) in enumerate((("P1", "P1B"), ("P2", "P2B"))):
        xa, xb = k * 4 * SWP + 0.2, k * 4 * SWP + 3 * SWP + 0.61
        box(top, "Metal1", xa, -0.73, xb, -0.47)
        box(top, "Metal1", xa, 4.47, xb, 4.73)
        label(top, "Metal1", xa, -0.73, xa + 0.4, -0.47, en)
        label(top, "Metal1", xa, 4.47, xa + 0.4, 4.73, enb)
    # signal buses (Metal3), wide enough to reach the caps' stacks on both sides
    cx = [-34.8, -7.0, 8.9, 23.8]                    # left edges of CSP, CRP, CRN, CSN: mirrored
    cw = [25.8, 12.9, 12.9, 25.8]
    cnet = [("CMC", "OUTP"), ("TP", "BP"), ("TN", "BN"), ("CMC", "OUTN")]
    xl, xr = cx[0] - 3.0, cx[3] + cw[3] + 3.0
    for n, y in ybus.items():
        box(top, "Metal3", xl, y - 0.2, xr, y + 0.2)
        if n in ("VOCM", "VBCM", "OUTP", "OUTN", "CMC"):
            label(top, "Metal3", xl, y - 0.2, xl + 1.0, y + 0.2, n)
    ycap = ybus[CBUS[-1]] + 4.0                      # bottom edge of the MIMs
    for (x, w, (tn, bn)) in zip(cx, cw, cnet):
        cap = pcell("cmim", w="%gu" % w, l="%gu" % w)
        place(top, cap, x, ycap)
        # bottom plate: Metal4 strap from under the plate down to its bus
        xb = x + 2.0
        box(top, "Metal4", xb - 0.5, ybus[bn] - 0.3, xb + 0.5, ycap + 2.0)
        vias(top, "Via4", xb - 0.5, ycap + 0.2, xb + 0.5, ycap + 2.0)
        box(top, "Via3", xb - 0.095, ybus[bn] - 0.095, xb + 0.095, ybus[bn] + 0.095)
        # top plate: TopMetal2 from the plate out past the MIM's lower edge, down a stack to Metal4
        xt = x + w - 3.0
        yst = ycap - 2.8
        box(top, "TopMetal2", xt - 1.0, yst - 1.0, xt + 1.0, ycap + 4.0)
        vias(top, "TopVia2", xt - 1.0, ycap + 1.2, xt + 1.0, ycap + 3.8)
        stack(top, xt, yst, "Metal4", "TopMetal2")
        box(top, "Metal4", xt - 0.25, ybus[tn] - 0.3, xt + 0.25, yst)
        box(top, "Via3", xt - 0.095, ybus[tn] - 0.095, xt + 0.095, ybus[tn] + 0.095)
    return top


# ---------------------------------------------------------------------------------------------
# ota1: the first integrator's folded-cascode OTA (ip/ota1.spice), 28 devices drawn as 36 kit
# PCells in eight rows, pMOS rows 1-5 in one NWell, nMOS rows 6-8 below it. Matching:
#   - input pair (rows 4, 5): each side is two units of 24 fingers (9.8 um x 2.35 um),
#     cross-coupled (A B over B A, A = XM1 on INP, B = XM2 on
#     INN), a dummy of 2 fingers at each row end (gate, drain and source on VDD);
#   - loads (rows 1, 2: two units of 15 fingers, 9.43 um x 10 um) and sinks (rows 7, 8: two units
#     of 8 fingers, 9.38 um x 10 um, the VBCM replica's finger) interdigitated the same way;
#   - the cascodes, boosters and the two halves of every other pair mirror each other about a
#     central spine.
# Wiring, hand-placed straight lines: each device's gates join on a poly bar over its fingers
# (contacted Metal1), each source/drain strip goes down on a Metal2 stub; stubs end on Metal3
# tracks in the channel under the row (one track a net: sources and drains of the row above,
# then gates of the row below), and every net's tracks meet its Metal4 vertical in the spine at
# x = 0, where the ports are labelled. A tap strip (ntap1 in the NWell, ptap1 outside) runs under
# every row, within the kit's 20 um latch-up distance (LU.a, LU.b) of every device, and joins
# VDD or VSS in the spine through a via stack.
OTA_ROWS = [
    # (row, [left half, outward from the spine], [right half]); a device: (name, type, w_finger, l,
    # ng, drain, gate, source); sources take the even strips (the outer ones), drains the odd.
    ("r1", [("LA1", "p", 9.43, 10, 15, "DLN", "IB", "VDD"), ("XMB", "p", 9.43, 10, 9, "IB", "IB", "VDD"),
            ("XMQ1", "p", 7.5, 10, 3, "VBN", "IB", "VDD")],
           [("LB1", "p", 9.43, 10, 15, "DLP", "IB", "VDD"), ("XMR2", "p", 8.85, 10, 4, "RL", "IB", "VDD"),
            ("XMR9", "p", 7.5, 10, 3, "GR", "IB", "VDD")]),
    ("r2", [("LB2", "p", 9.43, 10, 15, "DLP", "IB", "VDD"), ("XMA3", "p", 7.5, 10, 3, "GCN", "IB", "VDD")],
           [("LA2", "p", 9.43, 10, 15, "DLN", "IB", "VDD"), ("XMA4", "p", 7.5, 10, 3, "GCP", "IB", "VDD"),
            ("XMR1", "p", 5.75, 5, 2, "RT", "IB", "VDD"), ("XMP1", "p", 10, 10, 1, "VPC", "VPC", "VDD")]),
    ("r3", [("XM7", "p", 10, 1, 10, "OUTN", "VPC", "DLN"), ("XMR3", "p", 6.25, 1, 2, "VBCM", "VPC", "RT"),
            ("XMT", "p", 9.68, 5, 19, "TAIL", "IB", "VDD")],
           [("XM8", "p", 10, 1, 10, "OUTP", "VPC", "DLP"), ("XMR4", "p", 6.25, 1, 2, "VBCM", "VPC", "RL")]),
    ("r4", [("A1", "p", 9.8, 2.35, 24, "FN", "INP", "TAIL"), ("DA1", "p", 9.8, 2.35, 2, "VDD", "VDD", "VDD")],
           [("B1", "p", 9.8, 2.35, 24, "FP", "INN", "TAIL"), ("DB1", "p", 9.8, 2.35, 2, "VDD", "VDD", "VDD")]),
    ("r5", [("B2", "p", 9.8, 2.35, 24, "FP", "INN", "TAIL"), ("DB2", "p", 9.8, 2.35, 2, "VDD", "VDD", "VDD")],
           [("A2", "p", 9.8, 2.35, 24, "FN", "INP", "TAIL"), ("DA2", "p", 9.8, 2.35, 2, "VDD", "VDD", "VDD")]),
    ("r6", [("XM5", "n", 10, 1, 8, "OUTN", "GCN", "FN"), ("XMA1", "n", 5, 5, 1, "GCN", "FN", "VSS"),
            ("XMR7", "n", 10, 1, 1, "VBCM", "GR", "RF"), ("XMR8", "n", 5, 5, 1, "GR", "RF", "VSS")],
           [("XM6", "n", 10, 1, 8, "OUTP", "GCP", "FP"), ("XMA2", "n", 5, 5, 1, "GCP", "FP", "VSS"),
            ("XMQ2", "n", 10, 10, 1, "VBN", "VBN", "VSS")]),
    ("r7", [("SA1", "n", 9.38, 10, 8, "FN", "CMC", "VSS"), ("XMR6", "n", 9.38, 10, 2, "RF", "VBCM", "VSS")],
           [("SB1", "n", 9.38, 10, 8, "FP", "CMC", "VSS"), ("XMN1", "n", 10, 10, 2, "VPC", "VBN", "VSS")]),
    ("r8", [("SB2", "n", 9.38, 10, 8, "FP", "CMC", "VSS")],
           [("SA2", "n", 9.38, 10, 8, "FN", "CMC", "VSS")]),
]
# Spine: Metal4 verticals, 0.9 um apart; each side's nets outward from x = 0, the two halves' nets
# mirrored (FN at -0.45 um, FP at +0.45 um, ...).
SPINE_L = ["FN", "OUTN", "DLN", "GCN", "INP", "TAIL", "IB", "VPC", "VDD", "RT", "RL"]
SPINE_R = ["FP", "OUTP", "DLP", "GCP", "INN", "CMC", "VBCM", "VSS", "RF", "GR", "VBN"]
OTA_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "IB", "VBCM"]
TRK = 0.9                      # Metal3 track and Metal4 spine pitch; wires 0.4 um wide
GAP = 2.0                      # between devices' active areas in a row


def ota1():
    top = LY.create_cell("ota1")
    sx = {n: -(0.45 + i * TRK) for i, n in enumerate(SPINE_L)}
    sx.update({n: 0.45 + i * TRK for i, n in enumerate(SPINE_R)})
    x_spine = 0.45 + len(SPINE_L) * TRK + GAP               # first device's active edge, each side
    # place the rows, top down; remember every stub's (x, net) for the channels
    pcells = {}
    rows = []
    y = 0.0
    xmin, xmax = 0.0, 0.0
    for rname, left, right in OTA_ROWS:
        devs = []
        for side, items in ((-1, left), (1, right)):
            x = x_spine
            for (dn, typ, wf, l, ng, d, g, s) in items:
                width = round(ng * (l + 0.38) + 0.3, 3)    # the PCell's active: finger pitch l + 0.38
                x0 = x if side == 1 else -x - width
                devs.append((dn, typ, wf, l, ng, d, g, s, x0, width))
                x += width + GAP
        hmax = max(dv[2] for dv in devs)
        rows.append((rname, devs, hmax))
    # vertical plan: each row's active bottom at yb; under it a tap strip, its source/drain tracks,
    # then the next row's gate tracks
    plan = []
    ychan_top = 0.0
    gate_tracks0 = sorted({dv[6] for dv in rows[0][1]})
    y = -(1.0 + len(gate_tracks0) * TRK + 1.0)            # top channel: row 1's gate tracks
    gate_y = {n: -(1.0 + i * TRK) for i, n in enumerate(gate_tracks0)}
    tracks = []                                           # (net, y, [x of stubs])
    tap_rows = []
    for k, (rname, devs, hmax) in enumerate(rows):
        yb = y - 0.6 - hmax                               # active bottom; gate bar up to +0.54
        gstubs = {}
        sstubs = {}
        for (dn, typ, wf, l, ng, d, g, s, x0, width) in devs:
            c = pcells.get((typ, wf, l, ng))
            if c is None:
                c = pcell("pmos" if typ == "p" else "nmos", w="%gu" % round(wf * ng, 3), l="%gu" % l,
                          ng="%d" % ng)
                pcells[(typ, wf, l, ng)] = c
            place(top, c, x0, yb)
            # gates: poly bar over the fingers' top ends, contacts on each finger, Metal1 over them
            yt = yb + wf
            gx0, gx1 = x0 + 0.34, x0 + 0.34 + (ng - 1) * (l + 0.38) + l
            box(top, "GatPoly", gx0, yt + 0.1, gx1, yt + 0.54)
            for f in range(ng):
                xc = x0 + 0.34 + f * (l + 0.38) + l / 2
                box(top, "Cont", xc - 0.08, yt + 0.28, xc + 0.08, yt + 0.44)
            xg = round((gx0 + gx1) / 2 / 0.005) * 0.005
            xa = x0 + 0.34 + l / 2 - 0.13 if ng > 1 else xg - 0.2
            xb = x0 + 0.34 + (ng - 1) * (l + 0.38) + l / 2 + 0.13 if ng > 1 else xg + 0.2
            box(top, "Metal1", min(xa, xg - 0.2), yt + 0.23, max(xb, xg + 0.2), yt + 0.49)
            box(top, "Via1", xg - 0.095, yt + 0.265, xg + 0.095, yt + 0.455)
            gstubs.setdefault(g, []).append((xg, yt + 0.2))
            # sources and drains: a Via1 pad at the bottom of each strip, a Metal2 stub down
            for j in range(ng + 1):
                xs = x0 + 0.15 + j * (l + 0.38)
                net = s if j % 2 == 0 else d
                box(top, "Metal1", xs - 0.145, yb + 0.1, xs + 0.145, yb + 0.5)
                box(top, "Via1", xs - 0.095, yb + 0.205, xs + 0.095, yb + 0.395)
                sstubs.setdefault(net, []).append((xs, yb + 0.5))
            xmin, xmax = min(xmin, x0), max(xmax, x0 + width)
        # gate stubs up to this row's gate tracks (in the channel above)
        for net, pts in gstubs.items():
            for (xg, yfrom) in pts:
                box(top, "Metal2", xg - 0.15, yfrom, xg + 0.15, gate_y[net] + 0.2)
                box(top, "Via2", xg - 0.095, gate_y[net] - 0.095, xg + 0.095, gate_y[net] + 0.095)
            tracks.append((net, gate_y[net], [p[0] for p in pts]))
        # the channel under this row: tap strip, this row's source/drain tracks, next row's gates
        ytap = yb - 1.2 - 1.0
        tap_rows.append(("ntap1" if rows[k][1][0][1] == "p" else "ptap1", ytap))
        sd = sorted(sstubs)
        sd_y = {n: ytap - 0.8 - 0.2 - i * TRK for i, n in enumerate(sd)}
        for net, pts in sstubs.items():
            for (xs, yfrom) in pts:
                box(top, "Metal2", xs - 0.15, sd_y[net] - 0.2, xs + 0.15, yfrom)
                box(top, "Via2", xs - 0.095, sd_y[net] - 0.095, xs + 0.095, sd_y[net] + 0.095)
            tracks.append((net, sd_y[net], [p[0] for p in pts]))
        ylow = ytap - 0.8 - len(sd) * TRK
        nxt = sorted({dv[6] for dv in rows[k + 1][1]}) if k + 1 < len(rows) else []
        gate_y = {n: ylow - 0.2 - i * TRK for i, n in enumerate(nxt)}
        y = ylow - len(nxt) * TRK - 1.0
        plan.append((rname, yb))
    # tap strips across the whole width; each joins its supply's spine vertical by a via stack
    xl, xr = xmin - 1.0, xmax + 1.0
    for kind, ytap in tap_rows:
        t = pcell(kind, w="%gu" % round(xr - xl, 2), l="1u")
        place(top, t, xl, ytap)
        net = "VDD" if kind == "ntap1" else "VSS"
        stack(top, sx[net], ytap + 0.5, "Metal1", "Metal4")
        tracks.append((net, ytap + 0.5, []))
    # NWell over rows 1-5 and their taps (row 5's tap is the last ntap1)
    ytop = max(t[1] for t in tracks) + 1.5
    ynw = [ytap for kind, ytap in tap_rows if kind == "ntap1"][-1] - 0.5
    box(top, "NWell", xl - 0.5, ynw, xr + 0.5, ytop)
    # Metal3 tracks to the spine, Via3 at the spine; Metal4 verticals over each net's span
    span = {}
    for net, yt, xs in tracks:
        if xs:
            x0, x1 = min(xs + [sx[net]]) - 0.3, max(xs + [sx[net]]) + 0.3
            box(top, "Metal3", x0, yt - 0.2, x1, yt + 0.2)
            box(top, "Via3", sx[net] - 0.095, yt - 0.095, sx[net] + 0.095, yt + 0.095)
        span.setdefault(net, []).append(yt)
    for net, ys in span.items():
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        if net in OTA_PORTS:
            y1 = max(y1, y0 + 2.0)
        box(top, "Metal4", sx[net] - 0.2, y0, sx[net] + 0.2, y1)
        if net in OTA_PORTS:
            label(top, "Metal4", sx[net] - 0.2, y1 - 1.0, sx[net] + 0.2, y1, net)
    return top


CELLS = {"caps1": caps1, "cmfb1": cmfb1, "ota1": ota1}


def group():
    """The datasheet's picture: caps1 and cmfb1 side by side, ota1 under them."""
    view = LY.create_cell("integ1_cells")
    c1, c2, c3 = caps1(), cmfb1(), ota1()
    place(view, c1, 0.0, 0.0)
    place(view, c2, c1.dbbox().right + 20.0 - c2.dbbox().left, c1.dbbox().bottom - c2.dbbox().bottom)
    place(view, c3, -c3.dbbox().left, c1.dbbox().bottom - 20.0 - c3.dbbox().top)
    return view


name = globals().get("cell", "caps1")
run(CELLS, group, name, globals().get("out", "build/layout/%s.gds" % name))

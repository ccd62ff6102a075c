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
from draw import *  # noqa: F401,F403 (LY, cap_array, sc_cmfb, mos_rows, place, run)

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
    plan = caps1_plan()
    for n, v in {"CSP": 2, "CSN": 2, "CRP": 2, "CRN": 2, "CIP": 16, "CIN": 16, "DUM": 32}.items():
        assert list(plan.values()).count(n) == v, n
    return cap_array("caps1", UNIT, PITCH, NCOL, NROW, plan, SLOT, SLOTOF, UP, DOWN, BUS_W, BUS_P)


# ---------------------------------------------------------------------------------------------
# cmfb1: the CMFB drawer of layout/draw.py (sc_cmfb: eight minimum transmission gates in a row,
# Metal3 buses over them to the four cap_cmim), sense caps 25.8 um and refresh caps 12.9 um square.
def cmfb1():
    return sc_cmfb("cmfb1", 25.8, 12.9)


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


def ota1():
    return mos_rows("ota1", OTA_ROWS, SPINE_L, SPINE_R, OTA_PORTS)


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

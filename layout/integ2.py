# layout/integ2.py: draws the second integrator's leaf cells, caps2, cmfb2 and ota2, with the kit's
# PCells (klayout.db) and the drawers of layout/draw.py (the ones that draw caps1, cmfb1 and ota1),
# each given this file's plan: unit placement, cap sizes, device rows. No router, no generator.
# Run (one cell a run; `make layout` runs all three):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integ2.py \
#       -rd cell=caps2 -rd out=build/layout/caps2.gds
# `-rd cell=png -rd out=docs/layout-integ2.png` draws all three and writes the datasheet's picture
# (docs/layout-integ2.png is made so). Ports are labelled on metal in the top cell, named as in
# ip/<cell>.spice; caps2's dummies are on a net labelled VSS, caps2's VSS port.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403 (LY, cap_array, sc_cmfb, mos_rows, place, run)

# ---------------------------------------------------------------------------------------------
# caps2: 30 unit cap_cmim (w = l = 11.49 um, 0.2 pF) in a 5 x 6 array, a ring of 26 dummy units.
# Placement (column 0-4, row 0-5; S Cs2, R Cr2, I Ci2):
#     row 5:  I+ I+ I+ I+ I+        Side P (the tops that meet OTA2's INN input in phase 2) in
#     row 4:  S+ S+ R+ S+ S+        the upper half, side N in the lower half, the array
#     row 3:  I+ I+ I+ I+ I+        point-symmetric with P and N exchanged.
#     row 2:  I- I- I- I- I-
#     row 1:  S- S- R- S- S-
#     row 0:  I- I- I- I- I-
# Each side's Cs2, Cr2 and Ci2 share one centroid (its R unit): the ratios Cr2/Cs2 (the DAC's
# weight) and Cs2/Ci2 (a2) are common-centroid. A column holds at most two nets a side (Ci2 and one
# of Cs2 or Cr2), so caps1's three track slots serve. Each unit has the same neighbours' edges
# (dummies outside), so the perimeter term matches as well as the area term.
# Wiring as caps1's (layout/draw.py, cap_array): side P's tracks up to buses over the array, side
# N's down to buses under it; dummies to VSS. Unlike caps1, a ptap1 strip under the lower VSS bus
# ties the substrate to VSS, so the extraction puts the wiring's substrate capacitance on VSS and
# not on a floating node (docs/notes/caps2-substrate-tap.md).
UNIT2 = 11.49
PITCH2 = 13.72        # 11.49 MIM + 2 x 0.6 Metal5 enclosure + 1.03 Metal5 space, as caps1's
NCOL2, NROW2 = 5, 6
# Track centres across a unit: 2 um TopMetal2 tracks 2 um apart (TM2.a, TM2.b), each TopVia2 0.5 um
# inside the unit's TopMetal1 (0.075-11.415 um).
SLOT2 = [1.5, 5.5, 9.5]
SLOTOF2 = {"CIP": 0, "CIN": 0, "CSP": 1, "CSN": 1, "CRP": 1, "CRN": 1, "VSS": 2}
UP2 = ["CIPT", "CSPT", "CRPT", "VSS"]  # top-plate buses above, nearest first; below: the N ones
DOWN2 = ["CINT", "CSNT", "CRNT", "VSS"]


def caps2_plan():
    """Net of each unit: {(col, row): 'CSP' ...}; dummies are the ring at col -1, NCOL2 and row -1, NROW2."""
    mid = {4: "P", 1: "N"}
    plan = {}
    for c in range(-1, NCOL2 + 1):
        for r in range(-1, NROW2 + 1):
            if c in (-1, NCOL2) or r in (-1, NROW2):
                plan[(c, r)] = "DUM"
            elif r in mid:
                plan[(c, r)] = ("CR" if c == 2 else "CS") + mid[r]
            else:
                plan[(c, r)] = "CIP" if r >= 3 else "CIN"
    for (c, r), n in plan.items():                         # P and N exchanged by point symmetry
        m = plan[(NCOL2 - 1 - c, NROW2 - 1 - r)]
        assert m == n.replace("P", "#").replace("N", "P").replace("#", "N"), (c, r)
    for side in "PN":                                      # one centroid a side for Cs, Cr and Ci
        cen = set()
        for kind in ("CS", "CR", "CI"):
            pts = [k for k, n in plan.items() if n == kind + side]
            cen.add((sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)))
        assert len(cen) == 1, (side, cen)
    return plan


def caps2():
    plan = caps2_plan()
    for n, v in {"CSP": 4, "CSN": 4, "CRP": 1, "CRN": 1, "CIP": 10, "CIN": 10, "DUM": 26}.items():
        assert list(plan.values()).count(n) == v, n
    return cap_array("caps2", UNIT2, PITCH2, NCOL2, NROW2, plan, SLOT2, SLOTOF2, UP2, DOWN2, tap=True)


# ---------------------------------------------------------------------------------------------
# cmfb2: cmfb1's drawing (layout/draw.py, sc_cmfb) with ip/cmfb2.spice's caps: sense caps 16.2 um
# square (0.40 pF), refresh caps 8.1 um square (0.10 pF); the same eight minimum switches.
def cmfb2():
    return sc_cmfb("cmfb2", 16.2, 8.1)


# ---------------------------------------------------------------------------------------------
# ota2: the second integrator's folded-cascode OTA (ip/ota2.spice, ota1's topology at 46 uA), 23
# devices drawn as 25 kit PCells and 4 dummies in six rows (layout/draw.py, mos_rows, ota1's
# drawer), pMOS rows 1-4 in one NWell, nMOS rows 5-6 below it. Finger widths are the schematic's
# (w / ng, rounded to 10 nm where it does not divide: XMT 9.43, XM9/XM10 9.29, XMR2 8.125 um).
# Matching:
#   - input pair (rows 3, 4): each side is two units of 2 fingers (10 um x 2 um), cross-coupled
#     (A B over B A, A = XM1 on INP, B = XM2 on INN), so both sides share the spine's centroid; a
#     dummy of 2 fingers at each row end (gate, drain and source on VDD);
#   - loads (XM9, XM10; 7 fingers), sinks (XM3, XM4; 6 fingers of 7.5 um, the VBCM replica XMR6's
#     finger: docs/notes/ota2-sink-fingers.md), cascodes, boosters and their sources: the two
#     halves mirror each other about the spine, side by side in one row (the loads' 7 fingers make
#     no two equal units to interleave; the sinks could be split 3 + 3 and interleaved as ota1's,
#     not done in this first cut).
OTA2_ROWS = [
    ("r1", [("XM9", "p", 9.29, 10, 7, "DLN", "IB", "VDD"), ("XMB", "p", 9.0, 10, 5, "IB", "IB", "VDD"),
            ("XMA3", "p", 10, 10, 1, "GCN", "IB", "VDD")],
           [("XM10", "p", 9.29, 10, 7, "DLP", "IB", "VDD"), ("XMA4", "p", 10, 10, 1, "GCP", "IB", "VDD"),
            ("XMR2", "p", 8.125, 10, 4, "RL", "IB", "VDD"), ("XMP1", "p", 5, 10, 1, "VPC", "VPC", "VDD")]),
    ("r2", [("XM7", "p", 10, 1, 2, "OUTN", "VPC", "DLN"), ("XMR3", "p", 5, 1, 1, "VBCM", "VPC", "RT"),
            ("XMT", "p", 9.43, 5, 7, "TAIL", "IB", "VDD")],
           [("XM8", "p", 10, 1, 2, "OUTP", "VPC", "DLP"), ("XMR4", "p", 5, 1, 1, "VBCM", "VPC", "RL"),
            ("XMR1", "p", 8.25, 5, 2, "RT", "IB", "VDD")]),
    ("r3", [("A1", "p", 10, 2, 2, "FN", "INP", "TAIL"), ("DA1", "p", 10, 2, 2, "VDD", "VDD", "VDD")],
           [("B1", "p", 10, 2, 2, "FP", "INN", "TAIL"), ("DB1", "p", 10, 2, 2, "VDD", "VDD", "VDD")]),
    ("r4", [("B2", "p", 10, 2, 2, "FP", "INN", "TAIL"), ("DB2", "p", 10, 2, 2, "VDD", "VDD", "VDD")],
           [("A2", "p", 10, 2, 2, "FN", "INP", "TAIL"), ("DA2", "p", 10, 2, 2, "VDD", "VDD", "VDD")]),
    ("r5", [("XM5", "n", 10, 2, 2, "OUTN", "GCN", "FN"), ("XMA1", "n", 2.5, 5, 1, "GCN", "FN", "VSS")],
           [("XM6", "n", 10, 2, 2, "OUTP", "GCP", "FP"), ("XMA2", "n", 2.5, 5, 1, "GCP", "FP", "VSS")]),
    ("r6", [("XM3", "n", 7.5, 7.5, 6, "FN", "CMC", "VSS"), ("XMR6", "n", 7.5, 7.5, 3, "VBCM", "VBCM", "VSS")],
           [("XM4", "n", 7.5, 7.5, 6, "FP", "CMC", "VSS"), ("XMN1", "n", 7.5, 7.5, 1, "VPC", "VBCM", "VSS")]),
]
# Spine: Metal4 verticals, 0.9 um apart; each side's nets outward from x = 0, the two halves' nets
# mirrored (FN at -0.45 um, FP at +0.45 um, ...).
SPINE2_L = ["FN", "OUTN", "DLN", "GCN", "INP", "TAIL", "IB", "VPC", "VDD", "RT"]
SPINE2_R = ["FP", "OUTP", "DLP", "GCP", "INN", "CMC", "VBCM", "VSS", "RL"]
OTA2_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "IB", "VBCM"]


def ota2():
    return mos_rows("ota2", OTA2_ROWS, SPINE2_L, SPINE2_R, OTA2_PORTS)


CELLS = {"caps2": caps2, "cmfb2": cmfb2, "ota2": ota2}


def group():
    """The datasheet's picture: caps2 and cmfb2 side by side, ota2 under them."""
    view = LY.create_cell("integ2_cells")
    c1, c2, c3 = caps2(), cmfb2(), ota2()
    place(view, c1, 0.0, 0.0)
    place(view, c2, c1.dbbox().right + 20.0 - c2.dbbox().left, c1.dbbox().bottom - c2.dbbox().bottom)
    place(view, c3, c1.dbbox().left - c3.dbbox().left, c1.dbbox().bottom - 20.0 - c3.dbbox().top)
    return view


name = globals().get("cell", "caps2")
run(CELLS, group, name, globals().get("out", "build/layout/%s.gds" % name))

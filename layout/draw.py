# layout/draw.py: the drawing primitives that the layout scripts share (layout/integ1.py,
# layout/integ2.py and the scripts of the other cell groups): the one layout object, the kit's GDS
# layers, via arrays and stacks, ports, PCells, placement and the datasheet picture; and the three
# drawers that both integrators' cells use, each given its cell's plan by the calling script: a
# unit-capacitor array (caps1, caps2), the switched-capacitor CMFB (cmfb1, cmfb2) and MOS rows on a
# central spine (ota1, ota2). Imported by a script that klayout -r runs; importing draws nothing.
import pya

LY = pya.Layout()
LY.dbu = 0.001
LIB = "SG13_dev"

# GDS layers of SG13G2: (drawing, pin); text goes on the pin layer too (Magic reads it as a port).
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
     "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
     "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
     "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
# Via size, space and the least enclosure by the metal below and above (kit rules Vn, TV1, TV2).
VIA = {"Via1": (0.19, 0.29, "Metal1", "Metal2", 0.05), "Via2": (0.19, 0.29, "Metal2", "Metal3", 0.05),
       "Via3": (0.19, 0.29, "Metal3", "Metal4", 0.05), "Via4": (0.19, 0.29, "Metal4", "Metal5", 0.05),
       "TopVia1": (0.42, 0.42, "Metal5", "TopMetal1", 0.42), "TopVia2": (0.9, 1.06, "TopMetal1", "TopMetal2", 0.5)}


def li(name, table=L):
    return LY.layer(*table[name])


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(li(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, via, x1, y1, x2, y2):
    """Fill the box with an array of `via` (at least one), metal above and below covering it."""
    size, space, _, _, enc = VIA[via]
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * enc - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y2 - y1 - 2 * enc - size) / pitch + 1e-9) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = round((x0 + i * pitch) / 0.005) * 0.005, round((y0 + j * pitch) / 0.005) * 0.005
            box(cell, via, x, y, x + size, y + size)


def stack(cell, x, y, lo, hi):
    """Via stack centred at (x, y) from metal `lo` up to metal `hi`, with pads on each level."""
    order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    pad = {"Metal1": 0.5, "Metal2": 0.5, "Metal3": 0.5, "Metal4": 0.5, "Metal5": 1.3,
           "TopMetal1": 1.9, "TopMetal2": 2.0}
    seq = order[order.index(lo):order.index(hi) + 1]
    for name in seq:
        if name in pad:
            h = pad[name] / 2
            if name == "Metal5" and "TopVia1" not in seq:
                h = 0.25
            if name == "TopMetal1" and "TopVia1" in seq:
                h = max(h, 0.63)
            box(cell, name, x - h, y - h, x + h, y + h)
        else:
            s = VIA[name][0] / 2
            box(cell, name, x - s, y - s, x + s, y + s)


def label(cell, layer, x1, y1, x2, y2, name):
    """A port: pin shape and text on the metal's pin layer, over drawn metal."""
    box(cell, layer, x1, y1, x2, y2)
    cell.shapes(li(layer, PIN)).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(li(layer, PIN)).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def pcell(name, **params):
    c = LY.create_cell(name, LIB, {k: v for k, v in params.items()})
    if c is None:
        raise SystemExit("error: the kit's PCell library has no %s" % name)
    return c


def place(top, c, x, y):
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))


def picture(view, out, size=(900, 760)):
    """The datasheet's picture of the cell `view` (its GDS written beside `out`, never committed):
    the kit's layer colours, metals, MIM, poly, active and well only, on white."""
    gds = out.rsplit(".", 1)[0] + ".gds"
    LY.write(gds)
    lv = pya.LayoutView()
    lv.load_layout(gds, "sg13g2")
    lv.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    shown = {L[n] for n in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "Metal1",
                            "Metal2", "GatPoly", "Activ", "NWell")} | {(36, 0)}
    it = lv.begin_layers()
    while not it.at_end():
        lp = it.current().dup()
        lp.visible = (lp.source_layer, lp.source_datatype) in shown
        lv.set_layer_properties(it, lp)
        it.next()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    # the view cell by name: the GDS read back numbers its cells in its own order
    lv.select_cell(lv.cellview(0).layout().cell(view.name).cell_index(), 0)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(out, *size)
    print("wrote %s" % out)


def run(cells, group, name, out):
    """A layout script's command line (-rd cell=NAME -rd out=PATH): writes that cell's GDS to out;
    cell=png writes the picture of group()'s top cell to out instead."""
    if name == "png":
        picture(group(), out)
        raise SystemExit(0)
    if name not in cells:
        raise SystemExit("error: cell '%s' is not drawn here; the choices are %s, png" % (name, ", ".join(cells)))
    topcell = cells[name]()
    LY.write(out)
    print("wrote %s: %s, %.1f x %.1f um" % (out, name, topcell.dbbox().width(), topcell.dbbox().height()))


# ---------------------------------------------------------------------------------------------
# Unit-capacitor arrays (caps1, caps2): unit cap_cmim of side `unit` um at `pitch`, ncol x nrow of
# them and a ring of dummies, each unit's net given by `plan` ({(col, row): net}, the ring at
# col -1, ncol and row -1, nrow is "DUM"; nets as "CSP", the side the last letter). Wiring: over
# each column, TopMetal2 tracks (TopVia2 onto a net's top plates) run from side P's units up, and
# from side N's down, to TopMetal1 buses over and under the array; under each column, Metal4
# tracks (Via4 up to the bottom plates) run the same ways to Metal3 buses between them. A net's
# track sits at slot[slotof[net]] across its column. up / down: the top-plate buses above and
# below, nearest first ("VSS" the dummies'). Ports are labelled on the buses: NETT on TopMetal1,
# NETB on Metal3, VSS on the lower TopMetal1 VSS bus.
def cap_array(name, unit, pitch, ncol, nrow, plan, slot, slotof, up, down, bus_w=2.0, bus_p=4.0, tap=False):
    top = LY.create_cell(name)
    cell = pcell("cmim", w="%gu" % unit, l="%gu" % unit)
    ux = lambda c: (c + 1) * pitch
    uy = lambda r: (r + 1) * pitch
    ybot_arr, ytop_arr = -0.6, uy(nrow) + unit + 0.6
    # bus centres (TopMetal1 for top plates, Metal3 for bottom plates between them), by side
    tbus, bbus, span = {}, {}, {}
    for names, sign, y0 in ((up, 1, ytop_arr), (down, -1, ybot_arr)):
        for i, tn in enumerate(names):
            tbus[(tn, sign)] = y0 + sign * (8.0 + i * bus_p)
            bbus[(tn, sign)] = y0 + sign * (8.0 + i * bus_p + bus_p / 2)
    for (c, r), n in plan.items():
        place(top, cell, ux(c), uy(r))
    for c in range(-1, ncol + 1):
        for sign in (1, -1):
            units = {}
            for r in range(-1, nrow + 1):
                n = plan[(c, r)]
                if n == "DUM":                    # dummy columns: one VSS track, both ways
                    if c in (-1, ncol) or (r == nrow) == (sign == 1):
                        units.setdefault("VSS", []).append(r)
                elif (n[-1] == "P") == (sign == 1):
                    units.setdefault(n + "T", []).append(r)
            for tn, rows in units.items():
                xs = ux(c) + slot[slotof[tn.rstrip("T")]]
                span.setdefault((tn, sign), []).append(xs)
                yt, yb = tbus[(tn, sign)], bbus[(tn, sign)]
                yfar = uy(min(rows)) + 0.5 if sign == 1 else uy(max(rows)) + unit - 0.5
                # top plates: TopMetal2 from the far plate to the TopMetal1 bus
                box(top, "TopMetal2", xs - 1.0, yt + sign, xs + 1.0, yfar)
                vias(top, "TopVia2", xs - 1.0, yt - 1.0, xs + 1.0, yt + 1.0)
                # bottom plates: Metal4 under the same slot to the Metal3 bus
                box(top, "Metal4", xs - 1.0, yb + sign, xs + 1.0, yfar)
                vias(top, "Via3", xs - 1.0, yb - 1.0, xs + 1.0, yb + 1.0)
                for r in rows:
                    vias(top, "TopVia2", xs - 1.0, uy(r) + 1.0, xs + 1.0, uy(r) + unit - 1.0)
                    vias(top, "Via4", xs - 1.0, uy(r) + 0.5, xs + 1.0, uy(r) + unit - 0.5)
    # buses, each as long as its tracks need (at least 8 um, for the label), labelled at its left end
    for (tn, sign), xs in span.items():
        x0, x1 = min(xs) - 1.0, max(max(xs) + 1.0, min(xs) + 7.0)
        yt, yb = tbus[(tn, sign)], bbus[(tn, sign)]
        box(top, "TopMetal1", x0, yt - bus_w / 2, x1, yt + bus_w / 2)
        box(top, "Metal3", x0, yb - bus_w / 2, x1, yb + bus_w / 2)
        if tn != "VSS":
            label(top, "TopMetal1", x0, yt - bus_w / 2, x0 + 4.0, yt + bus_w / 2, tn)
            label(top, "Metal3", x0, yb - bus_w / 2, x0 + 4.0, yb + bus_w / 2, tn[:-1] + "B")
        elif sign == -1:
            label(top, "TopMetal1", x0, yt - bus_w / 2, x0 + 4.0, yt + bus_w / 2, "VSS")
        # VSS: the left dummy column's Metal4 track meets the TopMetal1 VSS bus in a via stack
        if tn == "VSS":
            stack(top, ux(-1) + slot[slotof["VSS"]], yt, "Metal4", "TopMetal1")
    # tap: a ptap1 strip under the lower Metal3 VSS bus, joined to it by Metal1-Metal3 stacks at
    # most 20 um apart, so that the extraction puts the wiring's substrate capacitance on VSS (with
    # no tap Magic leaves the substrate a floating node of its own, untied_substrate)
    if tap:
        xs = span[("VSS", -1)]
        x0, x1 = min(xs) - 1.0, max(max(xs) + 1.0, min(xs) + 7.0)
        yb = bbus[("VSS", -1)]
        place(top, pcell("ptap1", w="%gu" % round(x1 - x0, 2), l="1u"), x0, yb - 0.5)
        n = int((x1 - x0 - 2.0) / 20.0) + 2
        for i in range(n):
            stack(top, round((x0 + 1.0 + i * (x1 - x0 - 2.0) / (n - 1)) / 0.005) * 0.005, yb, "Metal1", "Metal3")
    return top


# ---------------------------------------------------------------------------------------------
# Switched-capacitor CMFB (cmfb1, cmfb2): 8 minimum transmission gates in one row (nMOS below,
# pMOS above in one NWell), a ptap1 strip (VSS) under them and an ntap1 strip (VDD) over them;
# Metal3 buses above the row carry the nine signal nets to the four cap_cmim above: CSP, CRP, CRN,
# CSN from left to right, + and - sides mirrored about x = 7.4 um (the row's middle), 3 um between
# the refresh caps and 2 um from each to its sense cap. Switch columns (2 um pitch): S1-S4 (phase
# 1) left, S5-S8 (phase 2) right, so each phase's gates join on one Metal1 line. Each switch's A
# and B go up on Metal2 to their buses. cs, cr: the sense and refresh caps' sides, um.
CMFB_SW = [("BP", "VOCM"), ("TP", "VBCM"), ("BN", "VOCM"), ("TN", "VBCM"),
           ("BP", "OUTP"), ("TP", "CMC"), ("BN", "OUTN"), ("TN", "CMC")]
CMFB_SWP = 2.0
CMFB_BUS = ["VBCM", "VOCM", "OUTP", "BP", "TP", "CMC", "TN", "BN", "OUTN"]   # mirrored about CMC


def sc_cmfb(name, cs, cr):
    top = LY.create_cell(name)
    SW, SWP, CBUS = CMFB_SW, CMFB_SWP, CMFB_BUS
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
    xm = 7.4
    cx = [xm - 1.5 - cr - 2.0 - cs, xm - 1.5 - cr, xm + 1.5, xm + 1.5 + cr + 2.0]   # left edges
    cw = [cs, cr, cr, cs]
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
# MOS rows with a central spine (ota1, ota2): devices as kit PCells in rows, pMOS rows first (one
# NWell), nMOS rows below. rows_plan: [(row, [left half, outward from the spine], [right half])],
# a device (name, type "p"/"n", w_finger, l, ng, drain, gate, source); sources take the even
# strips (the outer ones), drains the odd. Wiring, hand-placed straight lines: each device's gates
# join on a poly bar over its fingers (contacted Metal1), each source/drain strip goes down on a
# Metal2 stub; stubs end on Metal3 tracks in the channel under the row (one track a net: sources
# and drains of the row above, then gates of the row below), and every net's tracks meet its Metal4
# vertical in the spine at x = 0 (spine_l: the left side's nets outward from x = 0, spine_r the
# right's), where the ports are labelled. A tap strip (ntap1 in the NWell, ptap1 outside) runs
# under every row, within the kit's 20 um latch-up distance (LU.a, LU.b) of every device, and joins
# VDD or VSS in the spine through a via stack.
TRK = 0.9                      # Metal3 track and Metal4 spine pitch; wires 0.4 um wide
GAP = 2.0                      # between devices' active areas in a row


def mos_rows(name, rows_plan, spine_l, spine_r, ports):
    top = LY.create_cell(name)
    sx = {n: -(0.45 + i * TRK) for i, n in enumerate(spine_l)}
    sx.update({n: 0.45 + i * TRK for i, n in enumerate(spine_r)})
    x_spine = 0.45 + len(spine_l) * TRK + GAP               # first device's active edge, each side
    # place the rows, top down; remember every stub's (x, net) for the channels
    pcells = {}
    rows = []
    y = 0.0
    xmin, xmax = 0.0, 0.0
    for rname, left, right in rows_plan:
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
        if net in ports:
            y1 = max(y1, y0 + 2.0)
        box(top, "Metal4", sx[net] - 0.2, y0, sx[net] + 0.2, y1)
        if net in ports:
            label(top, "Metal4", sx[net] - 0.2, y1 - 1.0, sx[net] + 0.2, y1, net)
    return top

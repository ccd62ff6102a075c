# layout/switches.py: draws the integrators' switch networks, sw1 and sw2 (ip/sw1.spice,
# ip/sw2.spice), with the kit's PCells (klayout.db) and straight wires computed from the row plans
# written here: devices side by side in four rows, one Metal3 track a net in the channel under each
# row, and a central spine of Metal4 verticals where the tracks of a net meet and the ports are
# labelled. No router, no generator.
# Run (one cell a run; `make layout` runs both):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/switches.py \
#       -rd cell=sw1 -rd out=build/layout/sw1.gds
# `-rd cell=png -rd out=docs/layout-switches.png` draws both and writes the datasheet's picture
# (docs/layout-switches.png is made so). Ports are labelled on Metal4 in the top cell, named as in
# the netlists.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403 (LY, box, stack, label, pcell, place, run)

# Plan of each cell: rows top down, pMOS rows (1, 2) in one NWell over nMOS rows (3, 4). Each
# transmission gate's nMOS and pMOS sit one over the other in the pMOS and nMOS rows of the same
# kind, so every switch is a column of the plan. Matching: the P side's switches (the Cs+, Cr+ and
# Ci+ side: SP, CSPB, CRPB, OUTP, GN) are left of the spine, the N side's mirror them on the
# right, so the two summing nodes see the same wiring; the switches on the summing nodes (T) sit
# next to the spine, which keeps SP and SN's tracks short (their wiring is the summing nodes'
# parasitic, which moves the noise referral and the charge injection). The unpaired switches (the
# Cr short RSH, the output short ZOO, the CMC pin ZCM) go at the row ends. The reset input ties
# are swapped between the halves (ZGN on the P side, where GN is, ZGP on the N side). Mirror images
# down to the wires: each device's strips are counted from the spine (source nearest it), and a P
# net and its N mirror share one track height in a channel, each in its own half. (A first cut
# ordered the tracks by name and the strips left to right: SP carried 11.8 fF to GN and SN 15.2 fF
# to GP in Magic's extraction; now 9.97 fF each, SP 21.0 fF in all and SN 20.9 fF.)
# A device: (name, type, finger width um, ng, drain, gate, source); L = 0.13 um for all. The
# fingers are those of ip/sw1.spice (at most 4 um, docs/notes/tg-fingers.md); sources take the
# even strips, drains the odd ones (a switch's two terminals are alike; drain = the tg's A).


def sw_rows(t, sw):
    """Row plan from a table of switches: name -> (nMOS width um, A, EN, B, ENB) and the four
    rows' switch names (left half, right half), each outward from the spine."""
    def dev(name, typ):
        w, a, en, b, enb = sw[name]
        w = w if typ == "n" else 2 * w
        ng = max(1, -(-int(round(w * 1000)) // 4000))
        return (name + "_" + typ.upper(), typ, round(w / ng, 3), ng, a, en if typ == "n" else enb, b)
    rows = []
    for rname, typ, left, right in t:
        rows.append((rname, [dev(n, typ) for n in left], [dev(n, typ) for n in right]))
    return rows


# sw1 (ip/sw1.spice): nMOS W, A, EN, B, ENB of each tg of ip/integ1.spice
SW1 = {"XS1P": (16, "CSPB", "P1D", "AP", "P1DB"), "XS2P": (16, "CSPB", "P2D", "AN", "P2DB"),
       "XS1N": (16, "CSNB", "P1D", "AN", "P1DB"), "XS2N": (16, "CSNB", "P2D", "AP", "P2DB"),
       "XRPP": (4, "CRPB", "DP", "VREFP", "DPB"), "XRPN": (4, "CRPB", "DN", "VREFN", "DNB"),
       "XRNN": (4, "CRNB", "DP", "VREFN", "DPB"), "XRNP": (4, "CRNB", "DN", "VREFP", "DNB"),
       "XRSH": (8, "CRPB", "SH", "CRNB", "SHB"),
       "XT1P": (4, "SP", "P1", "VCMI", "P1B"), "XT1N": (4, "SN", "P1", "VCMI", "P1B"),
       "XT2P": (4, "SP", "P2", "GN", "P2B"), "XT2N": (4, "SN", "P2", "GP", "P2B"),
       "XZGP": (1, "GP", "RST", "VCMI", "RSTB"), "XZGN": (1, "GN", "RST", "VCMI", "RSTB"),
       "XZOP": (96, "OUTP", "RST", "VOCM", "RSTB"), "XZON": (96, "OUTN", "RST", "VOCM", "RSTB"),
       "XZOO": (1, "OUTP", "RST", "OUTN", "RSTB"), "XZCM": (1, "CMC", "RST", "VBCM", "RSTB")}
# sw2 (ip/sw2.spice): the same structure, the sizes of ip/integ2.spice, phase 2 bottoms on VOCM
SW2 = {"XS1P": (8, "CSPB", "P1D", "INP", "P1DB"), "XS2P": (8, "CSPB", "P2D", "VOCM", "P2DB"),
       "XS1N": (8, "CSNB", "P1D", "INN", "P1DB"), "XS2N": (8, "CSNB", "P2D", "VOCM", "P2DB"),
       "XRPP": (1, "CRPB", "DP", "VREFP", "DPB"), "XRPN": (1, "CRPB", "DN", "VREFN", "DNB"),
       "XRNN": (1, "CRNB", "DP", "VREFN", "DPB"), "XRNP": (1, "CRNB", "DN", "VREFP", "DNB"),
       "XRSH": (1, "CRPB", "SH", "CRNB", "SHB"),
       "XT1P": (2, "SP", "P1", "VCMI", "P1B"), "XT1N": (2, "SN", "P1", "VCMI", "P1B"),
       "XT2P": (2, "SP", "P2", "GN", "P2B"), "XT2N": (2, "SN", "P2", "GP", "P2B"),
       "XZGP": (1, "GP", "RST", "VCMI", "RSTB"), "XZGN": (1, "GN", "RST", "VCMI", "RSTB"),
       "XZOP": (24, "OUTP", "RST", "VOCM", "RSTB"), "XZON": (24, "OUTN", "RST", "VOCM", "RSTB"),
       "XZOO": (1, "OUTP", "RST", "OUTN", "RSTB"), "XZCM": (1, "CMC", "RST", "VBCM", "RSTB")}
# Rows, top down: the reset output ties and the DAC in rows 1 and 4, the summing-node and sampling
# switches in rows 2 and 3 (next to each other across the NWell edge).
PLAN = [("r1", "p", ["XRPP", "XRPN", "XZOP", "XZOO"], ["XRNN", "XRNP", "XZON"]),
        ("r2", "p", ["XT2P", "XT1P", "XZGN", "XS1P", "XS2P", "XRSH"],
                    ["XT2N", "XT1N", "XZGP", "XS1N", "XS2N", "XZCM"]),
        ("r3", "n", ["XT2P", "XT1P", "XZGN", "XS1P", "XS2P", "XRSH"],
                    ["XT2N", "XT1N", "XZGP", "XS1N", "XS2N", "XZCM"]),
        ("r4", "n", ["XRPP", "XRPN", "XZOP", "XZOO"], ["XRNN", "XRNP", "XZON"])]
# Spine: Metal4 verticals 0.9 um apart, the P side's nets left of x = 0 and the N side's right,
# mirrored (SP at -0.45 um, SN at +0.45 um, ...); the shared nets split between the halves.
SPINE = {"sw1": (["SP", "GN", "CSPB", "CRPB", "OUTP", "AP", "VREFP", "P1", "P2", "P1D", "P2D",
                  "RST", "SH", "DP", "DN", "VCMI", "VOCM", "VDD"],
                 ["SN", "GP", "CSNB", "CRNB", "OUTN", "AN", "VREFN", "P1B", "P2B", "P1DB", "P2DB",
                  "RSTB", "SHB", "DPB", "DNB", "CMC", "VBCM", "VSS"]),
         "sw2": (["SP", "GN", "CSPB", "CRPB", "OUTP", "INP", "VREFP", "P1", "P2", "P1D", "P2D",
                  "RST", "SH", "DP", "DN", "VCMI", "VOCM", "VDD"],
                 ["SN", "GP", "CSNB", "CRNB", "OUTN", "INN", "VREFN", "P1B", "P2B", "P1DB", "P2DB",
                  "RSTB", "SHB", "DPB", "DNB", "CMC", "VBCM", "VSS"])}
L_GATE = 0.13                  # every switch: minimum length
PITCH = L_GATE + 0.38          # the PCell's finger pitch (a contacted strip is 0.38 um)
TRK = 0.9                      # Metal3 track and Metal4 spine pitch; wires 0.4 um wide
GAP = 2.0                      # between devices' active areas in a row


def gate_x(x0, ng):
    """x of a device's gate contact (Via1 and Metal2 stub): the middle of its poly bar."""
    xc0 = x0 + 0.34 + L_GATE / 2
    return round((2 * xc0 + (ng - 1) * PITCH) / 2 / 0.005) * 0.005


def slots(stubs, sx):
    """Track of each net in a channel, {net: slot}, and the count of slots. A net of the P side
    and its mirror on the N side (spine x of opposite sign) share a slot when their tracks lie in
    opposite halves, so the two halves' tracks are mirror images; the slots go outward from the
    spine's nearest nets (the summing nodes first)."""
    ext = {n: (min(xs + [sx[n]]) - 0.3, max(xs + [sx[n]]) + 0.3) for n, xs in stubs.items()}
    groups, done = [], set()
    for n in sorted(stubs, key=lambda n: (abs(sx[n]), sx[n])):
        if n in done:
            continue
        m = [k for k in stubs if k not in done and k != n and abs(sx[k] + sx[n]) < 1e-6]
        if m and (ext[n][1] + 0.3 < ext[m[0]][0] or ext[m[0]][1] + 0.3 < ext[n][0]):
            groups.append((n, m[0]))
        else:
            groups.append((n,))
        done.update(groups[-1])
    return {n: i for i, g in enumerate(groups) for n in g}, len(groups)


def switches(name, table):
    """One switch network: rows of PCells, tracks under each row, the spine, taps, NWell."""
    top = LY.create_cell(name)
    spine_l, spine_r = SPINE[name]
    sx = {n: -(0.45 + i * TRK) for i, n in enumerate(spine_l)}
    sx.update({n: 0.45 + i * TRK for i, n in enumerate(spine_r)})
    x_spine = 0.45 + max(len(spine_l), len(spine_r)) * TRK + GAP
    pcells = {}
    rows = []
    xmin, xmax = 0.0, 0.0
    for rname, left, right in sw_rows(PLAN, table):
        devs = []
        for side, items in ((-1, left), (1, right)):
            x = x_spine
            for (dn, typ, wf, ng, d, g, s) in items:
                width = round(ng * PITCH + 0.3, 3)
                x0 = x if side == 1 else -x - width
                devs.append((dn, typ, wf, ng, d, g, s, x0, width, side))
                x += width + GAP
        rows.append((rname, devs, max(dv[2] for dv in devs)))
    def gate_stubs(devs):
        out = {}
        for dv in devs:
            out.setdefault(dv[5], []).append(gate_x(dv[7], dv[3]))
        return out
    slot, nslot = slots(gate_stubs(rows[0][1]), sx)
    y = -(1.0 + nslot * TRK + 1.0)                        # top channel: row 1's gate tracks
    gate_y = {n: -(1.0 + i * TRK) for n, i in slot.items()}
    tracks = []                                           # (net, y, [x of stubs])
    tap_rows = []
    for k, (rname, devs, hmax) in enumerate(rows):
        yb = y - 0.6 - hmax                               # active bottom; gate bar up to +0.54
        gstubs, sstubs = {}, {}
        for (dn, typ, wf, ng, d, g, s, x0, width, side) in devs:
            c = pcells.get((typ, wf, ng))
            if c is None:
                c = pcell("pmos" if typ == "p" else "nmos", w="%gu" % round(wf * ng, 3),
                          l="%gu" % L_GATE, ng="%d" % ng)
                pcells[(typ, wf, ng)] = c
            place(top, c, x0, yb)
            # gates: a poly bar over the fingers' top ends, a contact over each finger; the bar
            # reaches 0.15 um past the outer contacts' centres (poly encloses a contact by 0.07)
            yt = yb + wf
            xc0 = x0 + 0.34 + L_GATE / 2
            xc1 = xc0 + (ng - 1) * PITCH
            box(top, "GatPoly", xc0 - 0.15, yt + 0.1, xc1 + 0.15, yt + 0.54)
            for f in range(ng):
                xc = xc0 + f * PITCH
                box(top, "Cont", xc - 0.08, yt + 0.28, xc + 0.08, yt + 0.44)
            xg = gate_x(x0, ng)
            box(top, "Metal1", min(xc0 - 0.13, xg - 0.2), yt + 0.23, max(xc1 + 0.13, xg + 0.2), yt + 0.49)
            box(top, "Via1", xg - 0.095, yt + 0.265, xg + 0.095, yt + 0.455)
            gstubs.setdefault(g, []).append((xg, yt + 0.2))
            # sources and drains: a Via1 pad at the bottom of each strip, a Metal2 stub down;
            # strips counted from the spine, so a device and its mirror have the same net order
            for j in range(ng + 1):
                xs = x0 + 0.15 + j * PITCH
                net = s if (j if side == 1 else ng - j) % 2 == 0 else d
                box(top, "Metal1", xs - 0.145, yb + 0.1, xs + 0.145, yb + 0.5)
                box(top, "Via1", xs - 0.095, yb + 0.205, xs + 0.095, yb + 0.395)
                sstubs.setdefault(net, []).append((xs, yb + 0.5))
            xmin, xmax = min(xmin, x0), max(xmax, x0 + width)
        for net, pts in gstubs.items():                   # gate stubs up to this row's gate tracks
            for (xg, yfrom) in pts:
                box(top, "Metal2", xg - 0.15, yfrom, xg + 0.15, gate_y[net] + 0.2)
                box(top, "Via2", xg - 0.095, gate_y[net] - 0.095, xg + 0.095, gate_y[net] + 0.095)
            tracks.append((net, gate_y[net], [p[0] for p in pts]))
        # the channel under this row: tap strip, this row's source/drain tracks, next row's gates
        ytap = yb - 1.2 - 1.0
        tap_rows.append(("ntap1" if devs[0][1] == "p" else "ptap1", ytap))
        slot, nsd = slots({n: [p[0] for p in pts] for n, pts in sstubs.items()}, sx)
        sd_y = {n: ytap - 0.8 - 0.2 - i * TRK for n, i in slot.items()}
        for net, pts in sstubs.items():
            for (xs, yfrom) in pts:
                box(top, "Metal2", xs - 0.15, sd_y[net] - 0.2, xs + 0.15, yfrom)
                box(top, "Via2", xs - 0.095, sd_y[net] - 0.095, xs + 0.095, sd_y[net] + 0.095)
            tracks.append((net, sd_y[net], [p[0] for p in pts]))
        ylow = ytap - 0.8 - nsd * TRK
        slot, nslot = slots(gate_stubs(rows[k + 1][1]), sx) if k + 1 < len(rows) else ({}, 0)
        gate_y = {n: ylow - 0.2 - i * TRK for n, i in slot.items()}
        y = ylow - nslot * TRK - 1.0
    # tap strips across the whole width; each joins its supply's spine vertical by a via stack
    xl, xr = xmin - 1.0, xmax + 1.0
    for kind, ytap in tap_rows:
        t = pcell(kind, w="%gu" % round(xr - xl, 2), l="1u")
        place(top, t, xl, ytap)
        net = "VDD" if kind == "ntap1" else "VSS"
        stack(top, sx[net], ytap + 0.5, "Metal1", "Metal4")
        tracks.append((net, ytap + 0.5, []))
    # NWell over rows 1-2 and their taps (row 2's tap is the last ntap1)
    ytop = max(t[1] for t in tracks) + 1.5
    ynw = [ytap for kind, ytap in tap_rows if kind == "ntap1"][-1] - 0.5
    box(top, "NWell", xl - 0.5, ynw, xr + 0.5, ytop)
    # Metal3 tracks to the spine, Via3 at the spine; Metal4 verticals over each net's span, each
    # labelled at its top end (every net of a switch network is a port)
    span = {}
    for net, yt, xs in tracks:
        if xs:
            x0, x1 = min(xs + [sx[net]]) - 0.3, max(xs + [sx[net]]) + 0.3
            box(top, "Metal3", x0, yt - 0.2, x1, yt + 0.2)
            box(top, "Via3", sx[net] - 0.095, yt - 0.095, sx[net] + 0.095, yt + 0.095)
        span.setdefault(net, []).append(yt)
    for net, ys in span.items():
        y0, y1 = min(ys) - 0.3, max(max(ys) + 0.3, min(ys) + 1.7)
        box(top, "Metal4", sx[net] - 0.2, y0, sx[net] + 0.2, y1)
        label(top, "Metal4", sx[net] - 0.2, y1 - 1.0, sx[net] + 0.2, y1, net)
    missing = set(sx) - set(span)
    if missing:
        raise SystemExit("error: %s: spine nets with no device: %s" % (name, ", ".join(sorted(missing))))
    return top


def sw1():
    return switches("sw1", SW1)


def sw2():
    return switches("sw2", SW2)


CELLS = {"sw1": sw1, "sw2": sw2}


def group():
    """The datasheet's picture: sw1 and sw2 side by side."""
    view = LY.create_cell("switches")
    c1, c2 = sw1(), sw2()
    place(view, c1, 0.0, 0.0)
    place(view, c2, c1.dbbox().right + 20.0 - c2.dbbox().left, c1.dbbox().top - c2.dbbox().top)
    return view


name = globals().get("cell", "sw1")
run(CELLS, group, name, globals().get("out", "build/layout/%s.gds" % name))

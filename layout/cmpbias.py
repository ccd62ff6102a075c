# layout/cmpbias.py: draws the comparator (cmp, ip/cmp.spice) and the bias cell (bias,
# ip/bias.spice) with the kit's PCells (klayout.db) and straight wires whose coordinates follow
# from the row plans written here, as layout/integ1.py draws ota1: devices side by side in rows,
# a tap strip under every row, one Metal3 track a net in the channel under a row, and one Metal4
# vertical a net in a spine where the ports are labelled. No router, no generator.
# Run (one cell a run; `make layout` runs both):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cmpbias.py \
#       -rd cell=cmp -rd out=build/layout/cmp.gds
# `-rd cell=png -rd out=docs/layout-cmpbias.png` draws both and writes the datasheet's picture
# (docs/layout-cmpbias.png is made so).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: F401,F403 (LY, box, vias, stack, label, pcell, place, run)

TRK = 0.9      # Metal3 track and Metal4 spine pitch; wires 0.4 um wide
GAP = 2.0      # between devices' active areas in a row


# ---------------------------------------------------------------------------------------------
# The row drawing that both cells use. A row is (type, left, right): "p" or "n", the devices left
# of the spine (left to right, ending at the spine) and right of it (left to right, from the
# spine). A device is (name, w_finger, l, ng, gate, strips): one PCell whose fingers share the
# gate net, and the net of each source/drain strip from left to right (ng + 1 of them), so two
# devices that share a strip are drawn as one PCell (their fingers side by side).
# Each device's gates join on a poly bar over its fingers (a contact on each, Metal1 over them)
# and go up on a Metal2 stub to the row's gate track in the channel above; each strip goes down on
# a Metal2 stub to its net's track in the channel below (under the row's tap strip). A net seen in
# more than one channel, or a port, has a Metal4 vertical in the spine and every one of its tracks
# runs to it; a net seen in one channel only is a track between its stubs.

def finger_geometry(c):
    """The PCell's strips (x centres of its Metal1 source/drain strips), its gate fingers (x0, x1)
    and its active area's width and height, read from the drawn PCell."""
    act = c.dbbox_per_layer(li("Activ"))
    strips = sorted({round((s.dbox.left + s.dbox.right) / 2, 3) for s in c.shapes(li("Metal1")).each()})
    gates = sorted({(round(s.dbox.left, 3), round(s.dbox.right, 3)) for s in c.shapes(li("GatPoly")).each()})
    return strips, gates, act.width(), act.height()


def draw_rows(name, rows, spine_l, spine_r, ports, order, pitch=TRK, centre=None, mirror=None):
    """Draw `rows` into a new cell `name`; spine_l / spine_r: the nets of the Metal4 verticals left
    and right of x = 0, outward, `pitch` apart, and `centre` a net whose vertical is on x = 0;
    order: the nets from the top track of a channel down. mirror: {net: its partner} (cmp): a
    pair's tracks in a channel share one y where they do not overlap (the left one's and the right
    one's, mirror images), and where both cross the spine they take turns above, channel by
    channel."""
    top = LY.create_cell(name)
    o = pitch if centre else pitch / 2
    sx = {n: -(o + i * pitch) for i, n in enumerate(spine_l)}
    twin = {}            # a net in both lists: its second vertical, on the right
    for i, n in enumerate(spine_r):
        (twin if n in sx else sx)[n] = o + i * pitch
    if centre:
        sx[centre] = 0.0
    xs_l = -(o + len(spine_l) * pitch + GAP) if spine_l else -GAP / 2
    xs_r = o + len(spine_r) * pitch + GAP if spine_r else GAP / 2
    if spine_l and spine_r:                        # both sides' devices equally far from the axis
        xs_r = max(xs_r, -xs_l)
        xs_l = -xs_r
    cache = {}
    placed = []
    for typ, left, right in rows:
        devs = []
        for side, items in ((-1, left), (1, right)):
            geo = []
            for (dn, wf, l, ng, g, strips) in items:
                key = (typ, wf, l, ng)
                if key not in cache:
                    c = pcell("pmos" if typ == "p" else "nmos", w="%gu" % round(wf * ng, 3),
                              l="%gu" % l, ng="%d" % ng)
                    cache[key] = (c, finger_geometry(c))
                c, (st, gt, aw, ah) = cache[key]
                assert len(st) == ng + 1 == len(strips), dn
                geo.append((dn, c, st, gt, aw, ah, g, strips))
            width = sum(gg[4] for gg in geo) + GAP * max(0, len(geo) - 1)
            x = xs_r if side == 1 else xs_l - width
            for gg in geo:
                devs.append((x,) + gg)
                x += gg[4] + GAP
        placed.append((typ, devs))
    # the channels: gate tracks of row 1 over it; under each row its tap, its strips' tracks and
    # the next row's gate tracks
    rank = {n: i for i, n in enumerate(order)}
    tracks = []          # (net, y, [x of stubs])
    taps = []
    turn = {}            # a crossing pair: which of the two went above last

    def slots(stubs):
        """{net: slot} for a channel's tracks, {net: [x of stubs]} given: the order's rank, but a
        mirror pair shares a slot where the two tracks do not overlap."""
        ext = {n: (min(xs + [sx[n]] if n in sx else xs), max(xs + [sx[n]] if n in sx else xs))
               for n, xs in stubs.items()}
        nets = sorted(stubs, key=rank.get)
        crossing = set()
        if mirror:
            for a in list(nets):
                b = mirror.get(a)
                if b in ext and rank[a] < rank[b] and not (ext[a][1] + 0.9 < ext[b][0] or ext[b][1] + 0.9 < ext[a][0]):
                    if turn.get(a):
                        i, j = nets.index(a), nets.index(b)
                        nets[i], nets[j] = b, a
                    turn[a] = not turn.get(a)
                    crossing |= {a, b}
        slot, k, shields = {}, 0, []
        for n in nets:
            b = (mirror or {}).get(n)
            if b in slot and n not in crossing and (ext[n][1] + 0.9 < ext[b][0] or ext[b][1] + 0.9 < ext[n][0]):
                slot[n] = slot[b]
            elif n in crossing:
                # a crossing pair: a VSS shield track above and below it, over both, so that the
                # two have the same neighbours (each other and VSS), whichever is above
                x0, x1 = min(ext[n][0], ext[b][0]), max(ext[n][1], ext[b][1])
                if b not in slot:
                    shields.append((k, x0, x1))
                    k += 1
                slot[n], k = k, k + 1
                if b in slot:
                    shields.append((k, x0, x1))
                    k += 1
            else:
                slot[n], k = k, k + 1
        return slot, k, shields

    def gate_stubs(devs):
        out = {}
        for (x0, dn, c, st, gt, aw, ah, g, strips) in devs:
            xc = [x0 + (a + b) / 2 for (a, b) in gt]
            out.setdefault(g, []).append(round((xc[0] + xc[-1]) / 2 / 0.005) * 0.005)
        return out

    gs, ng_, sh = slots(gate_stubs(placed[0][1]))
    gate_y = {n: -(1.0 + i * TRK) for n, i in gs.items()}
    tracks += [("VSS", -(1.0 + i * TRK), [x0, x1]) for i, x0, x1 in sh]
    y = -(1.0 + ng_ * TRK + 1.0)
    xmin, xmax = min(sx.values()), max(sx.values())
    for k, (typ, devs) in enumerate(placed):
        hmax = max(d[6] for d in devs)
        yb = y - 0.6 - hmax
        gstubs, sstubs = {}, {}
        for (x0, dn, c, st, gt, aw, ah, g, strips) in devs:
            place(top, c, x0, yb)
            yt = yb + ah
            # gate: poly bar over the fingers' ends, a contact on each finger, Metal1 over them
            xc = [x0 + (a + b) / 2 for (a, b) in gt]
            gx0 = min(x0 + gt[0][0], xc[0] - 0.15)
            gx1 = max(x0 + gt[-1][1], xc[-1] + 0.15)
            box(top, "GatPoly", gx0, yt + 0.1, gx1, yt + 0.54)
            for x in xc:
                box(top, "Cont", x - 0.08, yt + 0.28, x + 0.08, yt + 0.44)
            xg = round((xc[0] + xc[-1]) / 2 / 0.005) * 0.005
            box(top, "Metal1", min(xc[0] - 0.13, xg - 0.2), yt + 0.23, max(xc[-1] + 0.13, xg + 0.2), yt + 0.49)
            box(top, "Via1", xg - 0.095, yt + 0.265, xg + 0.095, yt + 0.455)
            gstubs.setdefault(g, []).append((xg, yt + 0.215))
            # strips: a Via1 pad at the bottom of each, a Metal2 stub down
            for xs_, net in zip(st, strips):
                xs = x0 + xs_
                box(top, "Metal1", xs - 0.145, yb + 0.1, xs + 0.145, yb + 0.5)
                box(top, "Via1", xs - 0.095, yb + 0.205, xs + 0.095, yb + 0.395)
                sstubs.setdefault(net, []).append((xs, yb + 0.5))
            xmin, xmax = min(xmin, x0), max(xmax, x0 + aw)
        for net, pts in gstubs.items():
            for (xg, yfrom) in pts:
                box(top, "Metal2", xg - 0.15, yfrom, xg + 0.15, gate_y[net] + 0.2)
                box(top, "Via2", xg - 0.095, gate_y[net] - 0.095, xg + 0.095, gate_y[net] + 0.095)
            tracks.append((net, gate_y[net], [p[0] for p in pts]))
        ytap = yb - 2.2
        taps.append(("ntap1" if typ == "p" else "ptap1", ytap))
        ss_, nsd, sh = slots({n: [p[0] for p in pts] for n, pts in sstubs.items()})
        sd_y = {n: ytap - 1.0 - i * TRK for n, i in ss_.items()}
        tracks += [("VSS", ytap - 1.0 - i * TRK, [x0, x1]) for i, x0, x1 in sh]
        for net, pts in sstubs.items():
            for (xs, yfrom) in pts:
                box(top, "Metal2", xs - 0.15, sd_y[net] - 0.2, xs + 0.15, yfrom)
                box(top, "Via2", xs - 0.095, sd_y[net] - 0.095, xs + 0.095, sd_y[net] + 0.095)
            tracks.append((net, sd_y[net], [p[0] for p in pts]))
        ylow = ytap - 0.8 - nsd * TRK
        gs, ng_, sh = slots(gate_stubs(placed[k + 1][1])) if k + 1 < len(placed) else ({}, 0, [])
        gate_y = {n: ylow - 0.2 - i * TRK for n, i in gs.items()}
        tracks += [("VSS", ylow - 0.2 - i * TRK, [x0, x1]) for i, x0, x1 in sh]
        y = ylow - ng_ * TRK - 1.0
    return top, dict(sx=sx, tracks=tracks, taps=taps, xmin=xmin, xmax=xmax, ybottom=y, ports=ports,
                     twin=twin)


def finish(top, st, extra_taps=(), full=()):
    """Tap strips across the width (each joined to its supply's vertical), the NWell over the pMOS
    rows, the Metal3 tracks and the Metal4 spine, and the port labels."""
    sx, tracks = st["sx"], st["tracks"]
    xl, xr = st["xmin"] - 1.0, st["xmax"] + 1.0
    for kind, ytap in list(st["taps"]) + list(extra_taps):
        t = pcell(kind, w="%gu" % round(xr - xl, 2), l="1u")
        place(top, t, xl, ytap)
        net = "VDD" if kind == "ntap1" else "VSS"
        stack(top, sx[net], ytap + 0.5, "Metal1", "Metal4")
        tracks.append((net, ytap + 0.5, []))
    ytop = max(t[1] for t in tracks) + 1.5
    ynw = [ytap for kind, ytap in st["taps"] if kind == "ntap1"][-1] - 0.5
    box(top, "NWell", xl - 0.5, ynw, xr + 0.5, ytop)
    seen = {}
    for net, yt, xs in tracks:
        seen.setdefault(net, set()).add(yt)
    span = {}
    for net, yt, xs in tracks:
        if net in sx:
            if xs:
                vx = [sx[net]] + ([st["twin"][net]] if net in st["twin"] else [])
                x0, x1 = min(xs + vx) - 0.3, max(xs + vx) + 0.3
                box(top, "Metal3", x0, yt - 0.2, x1, yt + 0.2)
                for v in vx:
                    box(top, "Via3", v - 0.095, yt - 0.095, v + 0.095, yt + 0.095)
            span.setdefault(net, []).append(yt)
        else:
            if len(seen[net]) != 1 or len(xs) < 2:
                raise SystemExit("error: net %s needs a spine vertical (it is in %d channels, %d stubs)"
                                 % (net, len(seen[net]), len(xs)))
            box(top, "Metal3", min(xs) - 0.3, yt - 0.2, max(xs) + 0.3, yt + 0.2)
    yall = [y for ys in span.values() for y in ys]
    for net, ys in span.items():
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        if net in full:                            # the whole spine's height
            y0, y1 = min(yall) - 0.3, max(yall) + 0.3
        if net in st["ports"]:
            y1 = max(y1, y0 + 2.0)
        box(top, "Metal4", sx[net] - 0.2, y0, sx[net] + 0.2, y1)
        if net in st["twin"]:
            box(top, "Metal4", st["twin"][net] - 0.2, y0, st["twin"][net] + 0.2, y1)
        if net in st["ports"]:
            label(top, "Metal4", sx[net] - 0.2, y1 - 1.0, sx[net] + 0.2, y1, net)
    for p in st["ports"]:
        if p not in span:
            raise SystemExit("error: port %s has no spine vertical" % p)
    return top


# ---------------------------------------------------------------------------------------------
# cmp: the StrongARM latch and its SR latch (ip/cmp.spice), 34 devices in three pMOS rows (one
# NWell) over six nMOS rows. The StrongARM is mirror-symmetric about x = 0: the INP side (XM1,
# XM3, XM5, XMP1, XMP3, the OUTA inverter and load) left, the INN side right, each device's strips
# mirrored, both sides' devices equally far from the axis, and each latch net's vertical at the
# mirror place of its partner's (OUTA at -2.8 um, OUTB at +2.8, DI1 and DI2 next, ...), so the
# pairs OUTA-OUTB, DI1-DI2, INP-INN and S-R have mirrored tracks and equal loads: the inverters
# (XMBA, XMBB) and the 2/2 um load gates (XCLA, XCLB) mirror each other. The self-mirrored nets
# sit so that both sides see them alike: TS's vertical on the axis, CLK's twice (at -9.8 and
# +9.8 um), VDD's and VSS's innermost (-1.4 and +1.4 um) over the spine's whole height; a pair
# whose tracks cross the axis in one channel (the cross-coupled gates, the pair's drains in its
# second row) has a VSS shield track over and under it (docs/notes/cmp-layout-offset.md: fF of
# CLK, TS and supply coupling on one side only made more than 1 mV of systematic offset).
# Input pair: each device is two fingers of 1.5 um drawn as two units, cross-coupled over two rows
# (XM1 XM2 over XM2 XM1), a dummy at each row end (all terminals on VSS). The tail switch XMT is
# two 1 um halves, one each side of TS's vertical. The SR latch (NANDs and the QB gate) takes the
# rows at the top (pMOS) and the bottom (nMOS), the S side left and the R side right. The spine's
# verticals are 1.4 um apart (1 um of space): they run most of the cell's height.
CMP_MIRROR = {"OUTA": "OUTB", "DI1": "DI2", "INP": "INN", "S": "R", "VDD": "VDD", "VSS": "VSS",
              "CLK": "CLK", "TS": "TS"}
P013 = 0.13
CMP_ROWS = [
    # SR latch, pMOS: SN = NAND(S, RSTN), Q = NAND(SN, QB) left; RN = NAND(R, VDD), QB = NAND(RN, Q, RSTN) right
    ("p", [("XMSPa", 1.0, P013, 1, "S", ["VDD", "SN"]), ("XMSPb", 1.0, P013, 1, "RSTN", ["SN", "VDD"]),
           ("XMQpa", 1.0, P013, 1, "SN", ["VDD", "Q"]), ("XMQpb", 1.0, P013, 1, "QB", ["Q", "VDD"])],
          [("XMBpa", 1.0, P013, 1, "RN", ["VDD", "QB"]), ("XMBpb", 1.0, P013, 1, "Q", ["QB", "VDD"]),
           ("XMBpc", 1.0, P013, 1, "RSTN", ["VDD", "QB"]), ("XMRPa", 1.0, P013, 1, "R", ["RN", "VDD"])]),
    # precharge: XMP3 (DI1) and XMP1 (OUTA) share the VDD strip; mirrored XMP2, XMP4
    ("p", [("XMP3+XMP1", 0.5, P013, 2, "CLK", ["DI1", "VDD", "OUTA"])],
          [("XMP2+XMP4", 0.5, P013, 2, "CLK", ["OUTB", "VDD", "DI2"])]),
    # cross-coupled pMOS and the output inverters' pMOS
    ("p", [("XMBAp", 1.0, P013, 1, "OUTA", ["S", "VDD"]), ("XM5", 1.0, P013, 1, "OUTB", ["VDD", "OUTA"])],
          [("XM6", 1.0, P013, 1, "OUTA", ["OUTB", "VDD"]), ("XMBBp", 1.0, P013, 1, "OUTB", ["VDD", "R"])]),
    # cross-coupled nMOS and the inverters' nMOS
    ("n", [("XMBAn", 0.5, P013, 1, "OUTA", ["S", "VSS"]), ("XM3", 1.0, P013, 1, "OUTB", ["DI1", "OUTA"])],
          [("XM4", 1.0, P013, 1, "OUTA", ["OUTB", "DI2"]), ("XMBBn", 0.5, P013, 1, "OUTB", ["VSS", "R"])]),
    # input pair, cross-coupled: XM1 XM2 over XM2 XM1, dummies at the ends
    ("n", [("DUM1", 1.5, 0.2, 1, "VSS", ["VSS", "VSS"]), ("XM1a", 1.5, 0.2, 1, "INP", ["TS", "DI1"])],
          [("XM2a", 1.5, 0.2, 1, "INN", ["DI2", "TS"]), ("DUM2", 1.5, 0.2, 1, "VSS", ["VSS", "VSS"])]),
    ("n", [("DUM3", 1.5, 0.2, 1, "VSS", ["VSS", "VSS"]), ("XM2b", 1.5, 0.2, 1, "INN", ["TS", "DI2"])],
          [("XM1b", 1.5, 0.2, 1, "INP", ["DI1", "TS"]), ("DUM4", 1.5, 0.2, 1, "VSS", ["VSS", "VSS"])]),
    # tail switch: two 1 um halves, one each side, TS's vertical on the axis between them
    ("n", [("XMTa", 1.0, P013, 1, "CLK", ["VSS", "TS"])],
          [("XMTb", 1.0, P013, 1, "CLK", ["TS", "VSS"])]),
    # the latch nodes' load gates (2/2 um, drain and source on VSS)
    ("n", [("XCLA", 2.0, 2.0, 1, "OUTA", ["VSS", "VSS"])],
          [("XCLB", 2.0, 2.0, 1, "OUTB", ["VSS", "VSS"])]),
    # SR latch, nMOS stacks
    ("n", [("XMSNb", 1.0, P013, 1, "RSTN", ["VSS", "SNX"]), ("XMSNa", 1.0, P013, 1, "S", ["SNX", "SN"]),
           ("XMQna", 1.0, P013, 1, "SN", ["Q", "QX"]), ("XMQnb", 1.0, P013, 1, "QB", ["QX", "VSS"])],
          [("XMBna", 1.5, P013, 1, "RN", ["QB", "QBX"]), ("XMBnb", 1.5, P013, 1, "Q", ["QBX", "QBY"]),
           ("XMBnc", 1.5, P013, 1, "RSTN", ["QBY", "VSS"]), ("XMRNa", 1.0, P013, 1, "R", ["RN", "RNX"]),
           ("XMRNb", 1.0, P013, 1, "VDD", ["RNX", "VSS"])]),
]
CMP_SPINE_L = ["VDD", "OUTA", "DI1", "INP", "S", "SN", "CLK", "Q", "RSTN"]
CMP_SPINE_R = ["VSS", "OUTB", "DI2", "INN", "R", "RN", "CLK", "QB"]
CMP_CENTRE = "TS"
CMP_PAIRS = {"OUTA": "OUTB", "DI1": "DI2", "INP": "INN", "S": "R"}
CMP_PAIRS.update({b: a for a, b in list(CMP_PAIRS.items())})
CMP_PITCH = 1.4       # spine pitch: 1 um between verticals that run the cell's height
CMP_PORTS = ["VDD", "VSS", "INP", "INN", "CLK", "RSTN", "Q", "QB"]
CMP_ORDER = ["VDD", "VSS", "CLK", "TS", "OUTA", "OUTB", "DI1", "DI2", "INP", "INN", "S", "R",
             "SN", "RN", "Q", "QB", "RSTN", "SNX", "RNX", "QX", "QBX", "QBY"]


def cmp_check():
    """The StrongARM rows (2-8) mirror each other: the right half is the left reversed, each
    device's strips reversed and its nets exchanged (OUTA-OUTB, DI1-DI2, INP-INN, S-R); a dummy
    stands for its mirror where the other side has a device (the pair's cross-coupling, XMT)."""
    m = lambda n: CMP_MIRROR.get(n, {v: k for k, v in CMP_MIRROR.items()}.get(n, n))
    for k, (typ, left, right) in enumerate(CMP_ROWS[1:8], 2):
        assert len(left) == len(right), k
        for a, b in zip(left, reversed(right)):
            assert a[1:4] == b[1:4], (k, a[0], b[0])
            if a[0].startswith("DUM") or b[0].startswith("DUM") or k in (5, 6):
                continue
            assert (m(a[4]), [m(n) for n in reversed(a[5])]) == (b[4], b[5]), (k, a[0], b[0])
    for i, n in enumerate(CMP_SPINE_L):
        if n in CMP_MIRROR and CMP_MIRROR[n] != n:
            assert CMP_SPINE_R[i] == CMP_MIRROR[n], n
    # the pair: XM1 and XM2 each a unit in each row, on opposite sides
    assert [d[0][:3] for d in CMP_ROWS[4][1] + CMP_ROWS[4][2]] == ["DUM", "XM1", "XM2", "DUM"]
    assert [d[0][:3] for d in CMP_ROWS[5][1] + CMP_ROWS[5][2]] == ["DUM", "XM2", "XM1", "DUM"]


def cmp():
    cmp_check()
    top, st = draw_rows("cmp", CMP_ROWS, CMP_SPINE_L, CMP_SPINE_R, CMP_PORTS, CMP_ORDER, CMP_PITCH, CMP_CENTRE,
                        CMP_PAIRS)
    return finish(top, st, full=["VDD", "VSS"])


# ---------------------------------------------------------------------------------------------
# bias: the beta multiplier (ip/bias.spice). Spine on the left (x < 0), the rows to its right:
#   row 1 (pMOS): the 1:1 mirror as one PCell of 8 fingers of 4/4 um, gates on VP, drains
#     interdigitated and common-centroid (XMP1 XMP1 XMP2 XMP2 XMP2 XMP2 XMP1 XMP1: strips VN, VP,
#     VP, VN between VDD strips), a dummy finger (all on VDD) at each end;
#   row 2 (pMOS): the start-up's long pMOS MS3 (0.15/40 um);
#   row 3 (nMOS): MN1 and MN2's four units common-centroid: dummy, MN2A+MN2B, MN1, MN2C+MN2D,
#     dummy (each pair of MN2 units one PCell of two fingers sharing their VP drain);
#   row 4 (nMOS): the outputs, IB1's two units about IB2's one (dummy, MO1A, MO2, MO1B, dummy),
#     all copies of MN1's unit, then the start-up's MS2 and MS1;
#   under them the rppd (w = 1 um, l = 98 um), straight, with a dummy of its size on each side
#     (both ends on VSS), and a ptap strip under it.
BIAS_ROWS = [
    ("p", [], [("DP1", 4.0, 4.0, 1, "VDD", ["VDD", "VDD"]),
               ("XMP1+XMP2", 4.0, 4.0, 8, "VP", ["VDD", "VN", "VDD", "VP", "VDD", "VP", "VDD", "VN", "VDD"]),
               ("DP2", 4.0, 4.0, 1, "VDD", ["VDD", "VDD"])]),
    ("p", [], [("XMS3", 0.15, 40.0, 1, "VSS", ["SU", "VDD"])]),
    ("n", [], [("DN1", 2.0, 4.0, 1, "VSS", ["VSS", "VSS"]),
               ("XMN2A+XMN2B", 2.0, 4.0, 2, "VN", ["VS", "VP", "VS"]),
               ("XMN1", 2.0, 4.0, 1, "VN", ["VSS", "VN"]),
               ("XMN2C+XMN2D", 2.0, 4.0, 2, "VN", ["VS", "VP", "VS"]),
               ("DN2", 2.0, 4.0, 1, "VSS", ["VSS", "VSS"])]),
    ("n", [], [("DN3", 2.0, 4.0, 1, "VSS", ["VSS", "VSS"]),
               ("XMO1A", 2.0, 4.0, 1, "VN", ["VSS", "IB1"]),
               ("XMO2", 2.0, 4.0, 1, "VN", ["IB2", "VSS"]),
               ("XMO1B", 2.0, 4.0, 1, "VN", ["IB1", "VSS"]),
               ("DN4", 2.0, 4.0, 1, "VSS", ["VSS", "VSS"]),
               ("XMS2", 1.0, 1.0, 1, "VN", ["SU", "VSS"]),
               ("XMS1", 1.0, 0.5, 1, "SU", ["VP", "VSS"])]),
]
BIAS_SPINE = ["VDD", "VSS", "VP", "VN", "VS", "SU", "IB1", "IB2"]
BIAS_PORTS = ["VDD", "VSS", "IB1", "IB2"]
RPPD_L = 98.0
RPITCH = 2.0          # the resistor and its dummies: 1 um bodies, 1 um apart


def bias():
    top, st = draw_rows("bias", BIAS_ROWS, BIAS_SPINE, [], BIAS_PORTS, BIAS_SPINE)
    sx = st["sx"]
    # the resistor and its dummies, horizontal (R270: the PCell's bottom head on the left), under
    # the rows; the middle one is XR1, VS on its left head, VSS on its right
    res = pcell("rppd", w="1u", l="%gu" % RPPD_L, b="0")
    dx = -GAP / 2
    ymid = st["ybottom"] - 2.5                     # top edge of the middle body
    for k in (1, 0, -1):
        top.insert(pya.DCellInstArray(res.cell_index(), pya.DTrans(pya.DTrans.R270, dx, ymid + k * RPITCH)))
    head = lambda k: (ymid + k * RPITCH - 0.98, ymid + k * RPITCH - 0.02)    # a head's y range
    hxl = (dx - 0.43, dx - 0.13)                   # left heads' x range; right heads + 98.56
    hxr = (dx + RPPD_L + 0.13, dx + RPPD_L + 0.43)
    ytap = head(-1)[0] - 0.9 - 1.0                 # ptap strip under the group
    # right heads: all three on VSS, one Metal1 bar down to the ptap
    box(top, "Metal1", hxr[0], ytap + 0.5, hxr[1], head(1)[1])
    # left heads: the dummies' joined by Metal2 over XR1's head, the lower one down to the ptap
    xm = (hxl[0] + hxl[1]) / 2
    for k in (1, -1):
        yc = sum(head(k)) / 2
        box(top, "Via1", xm - 0.095, yc - 0.095, xm + 0.095, yc + 0.095)
    box(top, "Metal2", xm - 0.15, sum(head(-1)) / 2 - 0.2, xm + 0.15, sum(head(1)) / 2 + 0.2)
    box(top, "Metal1", hxl[0], ytap + 0.5, hxl[1], head(-1)[1])
    # XR1's left head (VS): Metal1 out to the left, a stack up to its Metal3 track to the spine
    yv = sum(head(0)) / 2
    xv = dx - 2.6
    box(top, "Metal1", xv - 0.25, yv - 0.25, hxl[1], yv + 0.25)
    stack(top, xv, yv, "Metal1", "Metal3")
    st["tracks"].append(("VS", yv, [xv]))
    st["xmax"] = max(st["xmax"], hxr[1])
    return finish(top, st, extra_taps=[("ptap1", ytap)])


CELLS = {"cmp": cmp, "bias": bias}


def group():
    """The datasheet's picture: cmp left, bias right."""
    view = LY.create_cell("cmpbias_cells")
    c1, c2 = cmp(), bias()
    place(view, c1, -c1.dbbox().left, -c1.dbbox().top)
    place(view, c2, c1.dbbox().width() + 10.0 - c2.dbbox().left, -c2.dbbox().top)
    return view


name = globals().get("cell", "cmp")
run(CELLS, group, name, globals().get("out", "build/layout/%s.gds" % name))

# Density fill of the sinc3 block's GDS, run by benches/flow.py after the flow's finish and
# before its KLayout DRC:
#   klayout -zz -r flow/fill.py -rd in_gds=<results>/6_1_merged.gds -rd out_gds=<results>/6_final.gds
# The platform deck (sg13g2_minimal.lydrc) judges global densities over the top cell's outline,
# the 283 um block: Activ 35-55 %, GatPoly at least 15 %, Metal1-Metal5 35-60 %. The flow's own
# fill (USE_FILL, the platform's fill.json) fills Metal1-TopMetal2 inside the core only and places
# no Activ or GatPoly filler (docs/notes/sinc3-drc-density.md). This script adds filler boxes on
# the kit's filler datatype 22 where the kit's filler rules (libs.tech/klayout/tech/drc/docs)
# allow them, with the exclusions of the kit's own fill macros (sg13g2_filler_ActGatP.lym,
# sg13g2_filler_Metal.lym), whose fill area is a chip's seal-ring hole, which a block does not have.
# The core's rows are full (cells and the fill cells' own Activ and GatPoly), so Activ and GatPoly
# filler lands in the ring between the core and the outline (CORE_MARGIN); metal filler also lands
# between the flow's fill and the routing.
# The flow's timing and router figures are those of the layout before this fill: the filler is
# floating, 0.42 um or more from any wire (the kit's MnFil.c), and is not in the flow's extraction.
import math

import pya

FILLER = 22            # the kit's filler datatype: Activ 1/22, GatPoly 5/22, Metal<n> <layer>/22
GRID = 0.005           # the kit's grid: fillers are checked for it (OffGrid.*_filler)
SIZES = (5.0, 2.45, 1.0)   # box sides of the passes: 5 um is the widest filler (AFil.a, GFil.a,
# MnFil.a2), 1 um the narrowest Activ and metal filler (AFil.a1, MnFil.a1); 2.45 um fits the 2.5 um
# of Metal1 left between the rails' 0.42 um keep-outs over the fill cells
# Targets: the deck's floor plus a margin. Activ: the ring holds about 14 points of filler, under
# the 40 %, so every pass runs. GatPoly needs little and takes Activ's room, so it gets 1.5 points.
ACTIV_TARGET, GATPOLY_TARGET, METAL_TARGET = 0.40, 0.165, 0.40
METALS = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67))

ly = pya.Layout()
ly.read(in_gds)  # noqa: F821 (set by -rd)
top = ly.top_cell()
outline = top.bbox()


def dbu(um):
    return int(round(um / ly.dbu))


def shapes(layer, datatype=0):
    li = ly.find_layer(layer, datatype)
    return pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li)).merged()


def grown(region, um):
    return region.sized(dbu(um))


def edge_band(region, um):
    # both sides of an edge: the kit's fill keeps filler this far outside and inside a well
    return region.sized(dbu(um)) - region.sized(-dbu(um))


def inside(um):
    # Filler stays the layer's largest filler spacing inside the outline, so a shape of an abutting
    # block cannot come closer than the rule.
    return pya.Region(outline.enlarged(-dbu(um), -dbu(um)))


def density(layer):
    return (shapes(layer) + shapes(layer, FILLER)).merged().area() / outline.area()


def fill_pass(region, layer, size, space, name):
    """size x size um boxes on layer/22, space um apart, wherever a box fits whole in region.
    Returns the boxes' instances and what region leaves to a next pass (space um from them)."""
    cell = ly.create_cell(f"{top.name}_FILL_{name}_{size:g}".replace(".", "p"))
    box = pya.Box(0, 0, dbu(size), dbu(size))
    cell.shapes(ly.layer(layer, FILLER)).insert(box)
    g, step, rest = dbu(GRID), dbu(size + space), pya.Region()
    # Origin None: KLayout picks each polygon's origin for the most boxes; each box is then moved
    # onto the grid (up to half a step in x and y), so the region shrinks and the margin grows by
    # one step first.
    top.fill_region(region.sized(-g), cell.cell_index(), box, pya.Vector(step, 0),
                    pya.Vector(0, step), None, rest, pya.Vector(dbu(space) + g, dbu(space) + g),
                    None)
    for inst in [p.child_inst() for p in cell.each_parent_inst()]:
        if inst.is_regular_array():
            inst.explode()
    insts = [p.child_inst() for p in cell.each_parent_inst()]
    for inst in insts:
        d = inst.trans.disp
        inst.trans = pya.Trans(round(d.x / g) * g, round(d.y / g) * g)
    if not insts:
        cell.delete()
    return insts, rest


def fill_to(region, layer, space, target, name):
    """Passes of falling box size until the layer's density reaches target."""
    for size in SIZES:
        if density(layer) >= target:
            break
        _, region = fill_pass(region, layer, size, space, name)


before = {n: density(l) for n, l in (("Activ", 1), ("GatPoly", 5)) + METALS}
Activ, GatPoly, Cont, TRANS = shapes(1), shapes(5), shapes(6), shapes(26)
wells = shapes(31) + shapes(32)                      # NWell, nBuLay

# GatPoly filler first, as few boxes as its target needs, nearest the block's corners (they stay
# together: each box costs Activ filler its 1.1 um keep-out all round).
gp_room = (inside(1.1)
           - grown(Activ + GatPoly + Cont + shapes(14) + shapes(7, 21) + shapes(28), 1.1)  # GFil.d
           - edge_band(wells, 1.1)                                      # GFil.e
           - grown(TRANS, 1.1)                                          # GFil.f
           - grown(shapes(5, FILLER), 0.8) - shapes(5, 23))             # GFil.c; GatPoly:nofill
need = GATPOLY_TARGET - density(5)
if need > 0:
    boxes, _ = fill_pass(gp_room, 5, 5.0, 0.8, "GatPoly")                # GFil.c: 0.8 apart
    corners = (outline.p1, outline.p2, pya.Point(outline.left, outline.top),
               pya.Point(outline.right, outline.bottom))
    boxes.sort(key=lambda i: (min(i.bbox().center().distance(c) for c in corners),
                              i.trans.disp.y, i.trans.disp.x))
    for inst in boxes[math.ceil(need * outline.area() / dbu(5.0) ** 2):]:
        inst.delete()

# Activ filler: no rule spaces it from GatPoly filler; it keeps GFil.d's 1.1 um all the same.
act_room = (inside(1.1)
            - grown(Activ + shapes(1, FILLER), 0.42)                    # AFil.c1, AFil.b
            - grown(GatPoly + Cont + shapes(5, FILLER), 1.1)            # AFil.c
            - edge_band(wells, 1.0)                                     # AFil.d
            - grown(TRANS, 1.0)                                         # AFil.e
            - edge_band(shapes(46, 21), 1.5) - shapes(1, 23))           # AFil.i; Activ:nofill
fill_to(act_room, 1, 0.42, ACTIV_TARGET, "Activ")                       # AFil.b: 0.42 apart

for name, l in METALS:
    room = (inside(0.42)
            - grown(shapes(l) + shapes(l, FILLER), 0.42)                # MnFil.c, MnFil.b
            - grown(TRANS, 1.0)                                         # MnFil.d
            - shapes(l, 23) - shapes(l, 24) - shapes(160))              # nofill, slit, NoMetFiller
    fill_to(room, l, 0.42, METAL_TARGET, name)                          # MnFil.b: 0.42 apart

ly.write(out_gds)  # noqa: F821 (set by -rd)
for n, l in (("Activ", 1), ("GatPoly", 5)) + METALS:
    print(f"fill: {n} density {100 * before[n]:.2f} % -> {100 * density(l):.2f} %")

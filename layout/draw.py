# layout/draw.py: the drawing primitives that the layout scripts share (layout/integ1.py and the
# scripts of the other cell groups): the one layout object, the kit's GDS layers, via arrays and
# stacks, ports, PCells, placement and the datasheet picture. Imported by a script that klayout -r
# runs; it draws nothing itself.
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
    # the cell by its name: the file read back may number its cells otherwise than LY does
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

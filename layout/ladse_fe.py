#!/usr/bin/env python3
"""Ladse front end drawn: ladse_comp and ladse_bootsw from IHP SG13G2's PCells (library SG13_dev).

    $PYTHON_EXE layout/ladse_fe.py [--out build/layout] [--png DIR]

writes OUT/ladse_comp.gds and OUT/ladse_bootsw.gds (build output, never committed) and, with --png,
a picture of each cell into DIR. Each device is one PCell, placed one at a time; this script places
and wires these two cells and nothing else. Coordinates are in um; the database unit is 1 nm.
The schematics that LVS compares against are circuits/ladse_comp.sp and circuits/ladse_bootsw.sp.
"""
import argparse
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT, "python"))
sys.path.insert(0, os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import pya  # noqa: E402  (the klayout module of $PYTHON_EXE)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

UM = 1000  # database units a um

# drawing layers (GDS layer, datatype) and the text layer of each metal, where ports are labelled
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "nSD": (7, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}


def dbu(x):
    """um to database units, on the 5 nm grid"""
    return int(round(x * UM / 5.0)) * 5


class Drawer:
    """One cell being drawn: boxes, PCell devices, via stacks and port labels, all in um."""

    def __init__(self, ly, name):
        self.ly = ly
        self.cell = ly.create_cell(name)
        self.lib = pya.Library.library_by_name("SG13_dev")

    def layer(self, name):
        return self.ly.layer(*LAYER[name])

    def box(self, layer, x1, y1, x2, y2):
        """a rectangle on a drawing layer"""
        self.cell.shapes(self.layer(layer)).insert(
            pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def pcell(self, name, **params):
        """the cell of one PCell variant; parameters as the PCell takes them (strings such as '2u')"""
        pid = self.lib.layout().pcell_id(name)
        return self.ly.add_pcell_variant(self.lib, pid, {k: str(v) for k, v in params.items()})

    def dev(self, name, x, y, rot=0, mirror=False, **params):
        """one PCell device placed with its origin at (x, y), rotated by rot x 90 degrees"""
        t = pya.Trans(rot, mirror, dbu(x), dbu(y))
        return self.cell.insert(pya.CellInstArray(self.pcell(name, **params), t))

    def shapes_of(self, inst, layer):
        """boxes (um, x1 y1 x2 y2) of one layer inside a placed instance, left to right"""
        li = self.layer(layer)
        out = []
        it = self.ly.cell(inst.cell_index).begin_shapes_rec(li)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans()).transformed(inst.trans)
            out.append((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM))
            it.next()
        return sorted(set(out), key=lambda b: (b[0], b[1]))

    def via(self, x, y, bottom, top, cols=1, rows=1):
        """the kit's via_stack PCell centred at (x, y), from metal 'bottom' up to metal 'top'"""
        cid = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows)
        bb = self.ly.cell(cid).bbox()
        cx, cy = (bb.left + bb.right) // 2, (bb.bottom + bb.top) // 2
        return self.cell.insert(pya.CellInstArray(cid, pya.Trans(dbu(x) - cx, dbu(y) - cy)))

    def label(self, metal, text, x, y):
        """a port label on a metal's text layer, at a point on drawn metal of that layer"""
        self.cell.shapes(self.ly.layer(*TEXT[metal])).insert(pya.Text(text, dbu(x), dbu(y)))


# ---- ladse_comp ---------------------------------------------------------------------------------
def draw_comp(ly):
    """ladse_comp: ports INP INN CLK OUTP OUTN VDD VSS (circuits/ladse_comp.sp)"""
    d = Drawer(ly, "ladse_comp")
    return d.cell


# ---- ladse_bootsw -------------------------------------------------------------------------------
def draw_bootsw(ly):
    """ladse_bootsw: ports VIN VOUT VG TRK VDD VSS (circuits/ladse_bootsw.sp)"""
    d = Drawer(ly, "ladse_bootsw")
    return d.cell


# ---- output -------------------------------------------------------------------------------------
def write_png(gds, png):
    """a picture of a drawn cell with the kit's layer colours"""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/layout", help="folder of the GDS files")
    ap.add_argument("--png", default="", help="folder for a picture of each cell")
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for draw in (draw_comp, draw_bootsw):
        ly = pya.Layout()
        ly.dbu = 1.0 / UM
        ly.technology_name = "sg13g2"
        top = draw(ly)
        gds = os.path.join(args.out, top.name + ".gds")
        # the top cell alone, with the PCell variants as static subcells
        opt = pya.SaveLayoutOptions()
        opt.write_context_info = False
        opt.select_cell(top.cell_index())
        ly.write(gds, opt)
        print("wrote", gds)
        if args.png:
            os.makedirs(args.png, exist_ok=True)
            write_png(gds, os.path.join(args.png, top.name + ".png"))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Ladse front end drawn: ladse_comp and ladse_bootsw from the kit's PCells.

    $PYTHON_EXE layout/ladse_fe.py [--out build/layout] [--png DIR]

writes OUT/ladse_comp.gds and OUT/ladse_bootsw.gds (never committed) and, with --png, a picture of
each cell into DIR. Coordinates in um, database unit 1 nm; LVS compares against circuits/.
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
        """the cell of one PCell variant; parameters as the PCell takes them (sizes as strings such
        as '2u', counts as whole numbers)"""
        pid = self.lib.layout().pcell_id(name)
        return self.ly.add_pcell_variant(
            self.lib, pid, {k: v if isinstance(v, int) else str(v) for k, v in params.items()})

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
# Floor plan, mirrored about x = 0 (left DN/XP/OUTP, right DP/XN/OUTN), bottom to top: VSS rail;
# tail MT; the pair quad (row 2, gap, row 1); the precharge islands; stage-2 NMOS row; XP/XN
# crossing; PMOS row; MT2; VDD rail. The clock inverters sit at the right end, outside the matched
# part.
# Pair, 0.5u/6u fingers: row 1 = S | A | DN | DP | B | S, row 2 = S | B | DP | DN | A | S
# (A = XM1 on INP, B = XM2 on INN), common centroid; drains apart in the middle, sources and dummies
# at the ends, where their capacitance lands on S.
COMP_DY = 0.2  # stage 2 and above raised (sixth cut) to make room for the precharge islands
COMP_Y = dict(r2=2.9, r1=4.4, nbot=7.6, ya=8.1, yb=8.6, pbot=9.1, vdd=12.4)
COMP_BRK = 0.5  # added half-break between the pair's drain strips (first cut 0)
COMP_LD = 1.0  # XMDP's length in circuits/ladse_comp.sp (LVS compares it)


def comp_via(d, x, y, bottom, top, patch="v"):
    """a 1x1 via stack; each metal strictly between bottom and top gets a 0.3 x 0.5 patch (Mn min
    area 0.144 um2), upright ('v') or lying ('h')"""
    d.via(x, y, bottom, top)
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    hw, hh = (0.15, 0.25) if patch == "v" else (0.25, 0.15)
    for m in metals[metals.index(bottom) + 1:metals.index(top)]:
        d.box(m, x - hw, y - hh, x + hw, y + hh)


def comp_m1pad(d, x, y, vertical=True):
    """Metal1 around a lone via stack, up to the 0.09 um2 minimum area"""
    if vertical:
        d.box("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    else:
        d.box("Metal1", x - 0.16, y - 0.105, x + 0.16, y + 0.105)


def comp_polycont(d, x, y, m1=True):
    """a gate contact: 0.3 um poly square, one Cont, Metal1 0.16 x 0.26 (end caps above and below)"""
    d.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    d.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if m1:
        d.box("Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def comp_path(d, layer, pts, w=0.2):
    """a Manhattan wire through the points, w wide, ends extended by w/2"""
    h = w / 2
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        d.box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def comp_dev(d, kind, x0, y0, mirror=False, **p):
    """a PCell whose bounding box starts at x0 (or, mirrored about the axis, ends at -x0); the
    devices are symmetric, so the mirrored copy is the same cell placed at -(x0 + width)"""
    inst = d.dev(kind, 0, 0, **p)
    bb = d.ly.cell(inst.cell_index).bbox()
    ax = d.shapes_of(inst, "Activ")
    ax0 = min(b[0] for b in ax)
    wid = max(b[2] for b in ax) - ax0
    x = -(x0 + wid) if mirror else x0
    inst.transform(pya.Trans(dbu(x - ax0), dbu(y0)))
    return inst


def draw_comp(ly):
    """ladse_comp: ports INP INN CLK OUTP OUTN VDD VSS (circuits/ladse_comp.sp)"""
    d = Drawer(ly, "ladse_comp")
    Y = COMP_Y
    B = COMP_BRK
    XR = 9.0  # half width of the tap rails

    # ---- tap rails: VSS at the bottom and between pair and stage 2, VDD on top (the NWell tap)
    Z = COMP_DY
    yrt = 6.29  # top of the VSS rail between pair and stage 2
    d.box("Metal1", -XR, 0.09, XR, 0.69)
    # between pair and stage 2 the rail leaves room for the precharge islands (|x| 1.17..3.12):
    # a middle piece (axis tap, latch source), the outer pieces, and a 0.2 um bar under the islands
    d.box("Metal1", -0.9, 5.69, 0.9, yrt)
    for s in (-1, 1):
        d.box("Metal1", 3.45 * s, 5.69, XR * s, yrt)
    d.box("Metal1", -3.6, 5.56, 3.6, 5.76)
    for yr in (0.0, 5.6):
        for xt in (-7.9 - B, -4.4, -0.39, 3.62, 7.12 + B):
            d.dev("ptap1", xt, yr)
    d.box("Metal1", -XR, Y["vdd"] + 0.09, XR, Y["vdd"] + 0.69)
    for xt in (-8.32 - B, -4.5, -0.5, 3.5, 7.32 + B):  # 1 um wide, mirror images about the axis
        d.dev("ntap1", xt, Y["vdd"], w="1u", l="1u")  # 1 um: NBL.a
    d.box("NWell", -9.0 - B, 8.15 + Z, 9.0 + B, Y["vdd"] + 1.24)
    d.box("pSD", -8.8 - B, Y["pbot"] - 0.3, 8.8 + B, 11.9 + Z)  # one pSD over the PMOS (pSD.b)

    # ---- input pair quad: 0.5u/6u fingers, drains next to the axis; 0.5u/0.3u end dummies give the
    # outer gate edges the same neighbours, every terminal on S
    for yr in (Y["r2"], Y["r1"]):
        for m in (False, True):
            comp_dev(d, "nmos", 0.105 + B, yr, m, w="0.5u", l="6u", ng="1")
            comp_dev(d, "nmos", 6.485 + B, yr, m, w="0.5u", l="0.3u", ng="1")
    for s in (-1, 1):
        # source strip, dummy gate, dummy outer strip
        xs, xg, xo = (6.635 + B) * s, (6.975 + B) * s, (7.315 + B) * s
        for yr in (Y["r2"], Y["r1"]):  # dummy outer strip to S
            d.box("Metal1", xs - 0.08 * s, yr, xo + 0.08 * s, yr + 0.5)
        d.box("Metal1", xs - 0.08, Y["r2"] - 0.95, xs + 0.08, Y["r1"] + 0.5)  # S of both rows
        comp_via(d, xs, 2.1, "Metal1", "Metal2")
        # both dummy gates joined through the gap and contacted; Metal1 ties the contact to S
        d.box("GatPoly", xg - 0.15, Y["r2"] + 0.5, xg + 0.15, Y["r1"])
        comp_polycont(d, xg, 3.85)
        d.box("Metal1", xs, 3.75, xg + 0.08 * s, 3.95)  # dummy gate to S: all terminals on S
        d.dev("ptap1", 7.75 + B if s > 0 else -8.53 - B, 3.46)
        d.box("Metal1", (7.89 + B) * s, 0.09, (8.39 + B) * s, 6.29)
    comp_path(d, "Metal2", [(-6.635 - B, 2.1), (6.635 + B, 2.1)])  # S
    # tail MT (0.3u/0.5u) turned, centred on the axis: VSS strip below, S strip above, gate across
    # with its contact right of the axis (CLK)
    d.dev("nmos", 0.15, 1.05, rot=1, w="0.3u", l="0.5u", ng="1")
    d.box("Metal1", -0.08, 0.5, 0.08, 1.35)
    d.box("Metal1", -0.08, 1.85, 0.08, 2.25)
    comp_via(d, 0.0, 2.1, "Metal1", "Metal2")
    d.box("GatPoly", 0.15, 1.45, 0.7, 1.75)
    comp_polycont(d, 0.55, 1.6)
    comp_via(d, 0.55, 1.6, "Metal1", "Metal3", "h")
    comp_m1pad(d, 0.55, 1.6)
    # gates: row 1 contacted above (INP left, INN right), row 2 below (INN left, INP right)
    yt, yb = Y["r1"] + 0.82, Y["r2"] - 0.32
    for x, top in ((-2.5, "Metal4"), (2.5, "Metal5")):
        d.box("GatPoly", x - 0.15, Y["r1"] + 0.5, x + 0.15, yt + 0.15)
        comp_polycont(d, x, yt)
        comp_via(d, x, yt, "Metal1", top)
        comp_m1pad(d, x, yt)
    for x, top in ((3.5, "Metal4"), (-3.5, "Metal5")):
        d.box("GatPoly", x - 0.15, yb - 0.15, x + 0.15, Y["r2"])
        comp_polycont(d, x, yb)
        comp_via(d, x, yb, "Metal1", top, "h")
        comp_m1pad(d, x, yb)
    comp_path(d, "Metal4", [(-2.5, yt), (-2.5, yb), (3.5, yb)])  # INP
    comp_path(d, "Metal5", [(2.5, yt), (2.5, yb), (-3.5, yb)])  # INN
    # cross DN and DP in the gap: each Metal1 from its row-1 strip, Metal2 from its row-2 strip,
    # Via1 on the axis; the two crossings are each other's image turned 180 degrees about the gap's
    # centre, so every third net sees DN as it sees DP
    xd = 0.255 + B
    xv = 0.0  # the Via1 of each net, on the axis, the two 0.48 um apart (M2 space 0.22)
    y1c, y2c, ym = Y["r1"] + 0.25, Y["r2"] + 0.25, (Y["r2"] + 0.5 + Y["r1"]) / 2
    yu, yl = ym + 0.30, ym - 0.18  # DN's track, DP's track (DN's Metal2 0.23 under DP's row-1 via)
    for s, y in ((-1, yu), (1, yl)):  # s = -1: DN (row 1 left), s = +1: DP
        comp_path(d, "Metal1", [(xd * s, Y["r1"] + 0.1), (xd * s, yl), (xd * s, y), (xv * s, y)],
                  0.16)
        comp_via(d, xv * s, y, "Metal1", "Metal2")
        # Metal2 from the upper track down 0.35 um outside the other net's Metal1 (not over it), in
        # to the row-2 strip's via
        comp_path(d, "Metal2", [(xv * s, y), (-(xd + 0.35) * s, y), (-(xd + 0.35) * s, yu),
                                (-(xd + 0.35) * s, y2c), (-xd * s, y2c)])
        comp_via(d, -xd * s, y2c, "Metal1", "Metal2")
    comp_via(d, xd, y1c, "Metal1", "Metal2")
    comp_via(d, -xd, y1c, "Metal1", "Metal2")  # DN up
    yj = 5.1  # both leave on Metal2: up, out to x = -/+1.63, up to MR1/MR2's drain in its island
    yi = 5.95  # bottom of the precharge islands' active
    for s in (-1, 1):  # s = -1: DN (left), s = +1: DP (right)
        comp_path(d, "Metal2", [(xd * s, y1c), (xd * s, yj), (1.63 * s, yj), (1.63 * s, yi + 0.13)])
        comp_via(d, 1.63 * s, yi + 0.13, "Metal1", "Metal2")
    # ---- precharge MR1 (left) / MR2 (right), each in its own NWell island just above the pair: the
    # drain under MR4/MR3's gate contact (0.8 um of Metal1 on D), VDD from the top rail on Metal4
    for m, s in ((False, 1), (True, -1)):
        comp_dev(d, "pmos", 1.48, yi, m, w="0.15u", l="0.13u", ng="1")
        d.box("NWell", 1.17 * s, yi - 0.5, 3.12 * s, yi + 0.8)
        d.box("Activ", 2.35 * s, yi, 2.88 * s, yi + 0.3)  # N+ tie beyond the device's pSD (2.53)
        d.box("Cont", 2.64 * s, yi + 0.07, 2.80 * s, yi + 0.23)
        d.box("Metal1", 2.12 * s, yi + 0.015, 3.16 * s, yi + 0.285)
        comp_via(d, 3.0 * s, yi + 0.13, "Metal1", "Metal4", "h")
        comp_path(d, "Metal4", [(3.0 * s, yi + 0.13), (3.0 * s, Y["vdd"] + 0.39)])
        comp_via(d, 3.0 * s, Y["vdd"] + 0.39, "Metal1", "Metal4", "h")
        # gate: up 0.28 um and out over the source strip's end to its contact (CLKD, Metal2)
        d.box("GatPoly", 1.85 * s, yi + 0.3, 1.98 * s, yi + 0.58)
        d.box("GatPoly", 1.85 * s, yi + 0.38, 2.35 * s, yi + 0.58)
        comp_polycont(d, 2.2 * s, yi + 0.61)
        comp_via(d, 2.2 * s, yi + 0.61, "Metal1", "Metal3", "h")
        d.box("Metal1", 1.98 * s, yi + 0.505, 2.42 * s, yi + 0.715)  # M1.d
        d.box("Metal1", 1.55 * s, yi + 0.05, 1.71 * s, Y["nbot"] - 0.72)  # D up to MR4/MR3's gate
    # VSS over the islands: MR3/MR4's and the first buffers' sources, to the second buffers'
    for s in (-1, 1):
        d.box("Metal1", 1.99 * s, 6.9, 3.89 * s, 7.1)

    # ---- stage 2, buffers, precharge: NMOS row (tops at nbot), PMOS row (bottoms at pbot)
    nt, pb = Y["nbot"], Y["pbot"]
    yh = (Y["ya"] + Y["yb"]) / 2  # XP / XN / YP / YN lines and buffer gate contacts, both sides
    comp_dev(d, "nmos", -0.83, nt - 0.5, w="1u", l="0.3u", ng="2")  # MN4 | MN3, VSS shared
    comp_dev(d, "pmos", -0.83, pb, w="1.2u", l="0.3u", ng="2")  # MP4 | MP3, T2 shared
    for xg in (-0.34, 0.34):  # latch gates joined N to P
        d.box("GatPoly", xg - 0.15, nt, xg + 0.15, pb)
    comp_polycont(d, 0.34, Y["ya"], m1=False)  # g2 = XP
    comp_polycont(d, -0.34, Y["yb"], m1=False)  # g1 = XN
    d.box("Metal1", -0.08, yrt - 0.1, 0.08, nt - 0.5)  # latch N source to VSS
    for s in (-1, 1):
        d.box("Metal1", 0.6 * s, nt - 0.4, 0.76 * s, pb + 0.6)  # latch drains N to P (XP, XN)
    # MR3 (right) / MR4 (left): 0.4u/0.5u, drain strip beside the latch drain, gate from below
    for m, s in ((False, 1), (True, -1)):
        comp_dev(d, "nmos", 1.04, nt - 0.4, m, w="0.4u", l="0.5u", ng="1")
        d.box("Metal1", 0.6 * s, nt - 0.35, 1.27 * s, nt - 0.05)
        d.box("Metal1", 1.99 * s, 6.9, 2.15 * s, nt - 0.4)
        d.box("GatPoly", (1.63 - 0.15) * s, nt - 0.87, (1.63 + 0.15) * s, nt - 0.4)
        comp_polycont(d, 1.63 * s, nt - 0.72)
        # first buffer inverter (gate XN right / XP left) and second (gate YN / YP)
        for xn0, xp0, pn, pp, ygate in ((2.565, 2.595, "0.15u", "0.3u", "first"),
                                        (3.66, 3.66, "0.3u", "0.6u", "second")):
            comp_dev(d, "nmos", xn0, nt - 0.3, m, w=pn, l="0.13u", ng="1")
            comp_dev(d, "pmos", xp0, pb, m, w=pp, l="0.13u", ng="1")
        # inverter 1 (gate centre 3.0): gate joined N to P, contact 0.09 inside, drains joined
        for xg, xcon, ycon, xdr in ((3.0, 2.91, yh, (3.175, 3.365)), (4.065, 3.975, yh, (4.24, 4.40))):
            d.box("GatPoly", (xg - 0.065) * s, nt, (xg + 0.065) * s, pb)
            d.box("GatPoly", (xcon - 0.15) * s, ycon - 0.15, (xg + 0.065) * s, ycon + 0.15)
            comp_polycont(d, xcon * s, ycon)
            d.box("Metal1", xdr[0] * s, nt - 0.3, xdr[1] * s, pb + 0.3)
        # sources: N to the VSS rail, P to the VDD rail
        for xn, ys in ((2.635, 6.9), (3.73, yrt - 0.1)):
            d.box("Metal1", xn * s, ys, (xn + 0.16) * s, nt - 0.15)
        d.box("Metal1", 2.665 * s, pb, 2.825 * s, Y["vdd"] + 0.2)
        d.box("Metal1", 3.73 * s, pb, 3.89 * s, Y["vdd"] + 0.2)
        # XP / XN lines: from the latch drain to the far latch gate and the first buffer
        # (the crossing between the latch drains at ya / yb, each the other's image turned about
        # the latch's centre; outside the drains both lines at yh, mirror images)
        ylat = Y["ya"] if s < 0 else Y["yb"]
        d.box("Metal1", (-0.42 if s > 0 else 0.42), ylat - 0.13, 0.76 * s, ylat + 0.13)
        d.box("Metal1", 0.6 * s, yh - 0.13, 2.99 * s, yh + 0.13)
        # YN / YP to the second inverter's gate
        d.box("Metal1", 3.175 * s, yh - 0.13, 4.055 * s, yh + 0.13)
    # T2: latch P source strip up to MT2 (0.3u/1u, turned: drain strip below, gate across)
    d.box("Metal1", -0.08, pb + 0.6, 0.08, 10.15 + Z)
    d.dev("pmos", 0.15, 10.0 + Z, rot=1, w="0.3u", l="1u", ng="1")
    d.box("Metal1", -0.08, 11.45 + Z, 0.08, Y["vdd"] + 0.2)
    d.box("GatPoly", 0.15, 10.69 + Z, 0.7, 10.99 + Z)
    comp_polycont(d, 0.55, 10.84 + Z)
    comp_via(d, 0.55, 10.84 + Z, "Metal1", "Metal3")
    comp_m1pad(d, 0.55, 10.84 + Z)

    # ---- clock inverters at the right end: MD (CLKB -> CLKD) next to the second buffer, its
    # drains on the left strips (CLKD a short Metal1 line down to 6.9, then a Metal3 line at the
    # islands' gate contacts, 7.1 um), then MC (CLK -> CLKB)
    xm = 4.72
    comp_dev(d, "nmos", xm, nt - 0.3, w="0.15u", l="0.13u", ng="1")  # MDN
    comp_dev(d, "pmos", xm, pb, w="0.15u", l="%gu" % COMP_LD, ng="1")  # MDP
    yk = 6.9  # CLKD's via down at MD's drain, over the VSS rail
    d.box("Metal1", xm + 0.07, yk, xm + 0.23, pb + 0.3)  # CLKD
    comp_via(d, xm + 0.15, yk, "Metal1", "Metal3")
    comp_m1pad(d, xm + 0.15, yk)
    # CLKD to MR1/MR2's gate contacts, 0.5 um above the islands' D vias, the same for both
    ycl = yi + 0.61
    comp_path(d, "Metal3", [(-2.2, ycl), (4.3, ycl), (4.3, yk), (xm + 0.15, yk)])
    d.box("Metal1", xm + 0.64, yrt - 0.1, xm + 0.80, nt - 0.15)  # MDN source
    xps = xm + 0.64 + COMP_LD - 0.13  # MDP source strip
    d.box("Metal1", xps, pb, xps + 0.16, Y["vdd"] + 0.2)
    d.box("GatPoly", xm + 0.37, nt, xm + 0.5, pb)
    d.box("GatPoly", xm + 0.37, Y["yb"] - 0.15, xm + 0.83, Y["yb"] + 0.15)
    comp_polycont(d, xm + 0.68, Y["yb"])
    xc = xm + 0.87 + COMP_LD - 0.13 + 0.34  # MC
    comp_dev(d, "nmos", xc, nt - 0.3, w="0.3u", l="0.13u", ng="1")
    comp_dev(d, "pmos", xc, pb, w="0.5u", l="0.13u", ng="1")
    d.box("Metal1", xc + 0.07, nt - 0.3, xc + 0.23, 10.84 + Z)  # CLKB
    d.box("Metal1", xm + 0.6, Y["yb"] - 0.13, xc + 0.23, Y["yb"] + 0.13)  # CLKB to MD's gate
    comp_via(d, xc + 0.15, 10.84 + Z, "Metal1", "Metal3")
    comp_m1pad(d, xc + 0.15, 10.84 + Z)
    d.box("GatPoly", xc + 0.34, nt, xc + 0.47, pb)  # (0.3 um and wider: strips 0.03 closer)
    d.box("GatPoly", xc + 0.34, Y["ya"] - 0.15, xc + 0.83, Y["ya"] + 0.15)
    comp_polycont(d, xc + 0.68, Y["ya"])
    comp_via(d, xc + 0.68, Y["ya"], "Metal1", "Metal3")
    comp_m1pad(d, xc + 0.68, Y["ya"])
    d.box("Metal1", xc + 0.58, yrt - 0.1, xc + 0.74, nt - 0.15)  # MCN source
    d.box("Metal1", xc + 0.58, pb, xc + 0.74, Y["vdd"] + 0.2)  # MCP source
    comp_path(d, "Metal3", [(xc + 0.15, 10.84 + Z), (0.55, 10.84 + Z)])  # CLKB to MT2
    comp_path(d, "Metal3", [(xc + 0.68, Y["ya"]), (xc + 0.68, 1.6), (0.55, 1.6)])  # CLK to MT

    # ---- ports
    d.label("Metal4", "INP", -2.5, 3.85)
    d.label("Metal5", "INN", 2.5, 3.85)
    d.label("Metal3", "CLK", 2.5, 1.6)
    d.label("Metal1", "OUTP", -4.32, 8.15 + Z)
    d.label("Metal1", "OUTN", 4.32, 8.15 + Z)
    d.label("Metal1", "VDD", 0.0, Y["vdd"] + 0.39)
    d.label("Metal1", "VSS", 0.0, 0.39)
    return d.cell


# ---- ladse_bootsw -------------------------------------------------------------------------------
# Floor plan (x to the right, y up), one row of devices over a routing channel, the caps above:
#   caps    : CTN (TN-VSS) low, over TN's track between MN_DB and MP_DB; the four boot units in a
#             row above (CB the merged Metal5 plate, CT their merged TopMetal1 plates), CT taken
#             down at the right end
#   row     : NMOS logic | VDD-well PMOS + tap | bootstrap NMOS and the main switch | CT-well PMOS
#   channel : one Metal2 track a net (nets share a track where their spans do not overlap);
#             sources and drains come down on Metal1, gates from a pad above the device on Metal3
#   rails   : VDD on Metal2, VSS on Metal1 over a substrate tap strip, both across the cell, so
#             copies abut in a row; VIN leaves at the left end, VOUT at the right end, both on Metal2
# Every device's active area starts at y = 0; the channel lies below, the caps above.
BS_ROW = [  # name, kind, w, l, ng, nets of the Metal1 strips left to right, gate net, gap before
    ("MN_DS", "nmos", "0.15u", "4u", 1, ("VSS", "NS"), "VDD", 0.0),
    ("MN_NA", "nmos", "0.3u", "0.13u", 1, ("VSS", "TRKD"), "TD", 0.6),
    ("MN_INV", "nmos", "0.3u", "0.13u", 1, ("VSS", "TRKB"), "TRK", 0.6),
    ("MN_DA", "nmos", "0.15u", "0.13u", 1, ("NS", "TN"), "TRK", 0.6),
    ("MN_DB", "nmos", "0.15u", "0.13u", 1, ("VSS", "TD"), "TN", 0.6),
    ("MP_DB", "pmos", "0.3u", "0.13u", 1, ("TD", "VDD"), "TN", 1.05),    # TN and VSS of CTN go down
    ("MP_DA", "pmos", "0.15u", "0.13u", 1, ("TN", "VDD"), "TRK", 0.6),   # in the gap before MP_DB
    ("MP_NA", "pmos", "0.15u", "0.5u", 1, ("TRKD", "VDD"), "TD", 0.6),
    ("MP_INV", "pmos", "0.6u", "0.13u", 1, ("TRKB", "VDD"), "TRK", 0.6),
    ("MP_PD", "pmos", "0.3u", "0.13u", 1, ("VDD", "PD"), "TRKB", 0.6),
    ("MP_G3", "pmos", "0.5u", "0.13u", 1, ("VDD", "G3"), "TRK", 0.6),
    ("TAP_VDD", "ntap1", "1u", "1u", 0, ("VDD",), None, 0.6),
    ("MN_KICK", "nmos", "0.15u", "0.5u", 1, ("G3", "CB"), "TRK", 0.95),
    ("MN_G3", "nmos", "0.5u", "0.13u", 1, ("G3", "CB"), "VG", 0.9),     # CB goes up in this gap
    ("MN_CB", "nmos", "2u", "0.13u", 1, ("VSS", "CB"), "TRKD", 0.6),
    ("MN_BIN", "nmos", "1u", "0.13u", 1, ("CB", "VIN"), "VG", 0.6),
    ("MN_SW", "nmos", "4u", "0.13u", 2, ("VIN", "VOUT", "VIN"), "VG", 0.6),
    ("MN_PROT", "nmos", "4u", "0.13u", 2, ("PD", "VG", "PD"), "VDD", 0.6),
    ("MN_PD", "nmos", "1u", "0.13u", 1, ("PD", "VSS"), "TRKB", 0.6),
    ("MP_TOP", "pmos", "2u", "0.13u", 1, ("VG", "CT"), "G3", 0.95),
    ("MP_CT", "pmos", "0.5u", "0.13u", 1, ("CT", "VDD"), "VG", 0.6),
    ("TAP_CT", "ntap1", "1u", "1u", 0, ("CT",), None, 0.6),
]
BS_WELLS = {"VDD": ("MP_DB", "TAP_VDD"), "CT": ("MP_TOP", "TAP_CT")}  # NWell from .. to
BS_WIDE = {"VIN": 0.8, "VOUT": 0.8, "VG": 0.4}  # Metal2 track widths; others 0.3
BS_PITCH = 0.25  # Metal2 space between tracks (0.24 beside a wide one)


def _bs_via(d, x, y, lo, hi, pad=0.4):
    """one cut a level from metal lo up to metal hi at (x, y), square pads between (Metal1..5)"""
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
    i, j = names.index(lo), names.index(hi)
    for k in range(i, j):
        d.box(cuts[names[k]], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for k in range(i + 1, j):  # inner pads: 0.4 x 0.4 meets every metal's minimum area
        d.box(names[k], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def draw_bootsw(ly):
    """ladse_bootsw: ports VIN VOUT VG TRK VDD VSS (circuits/ladse_bootsw.sp)"""
    d = Drawer(ly, "ladse_bootsw")
    x = 0.6                      # first device
    # -- the row ---------------------------------------------------------------------------------
    terms = []                   # (net, x, 'm1' or 'm3', top y): a drop to the channel
    insts, gate_x, top = {}, {}, 0.0
    for name, kind, w, l, ng, nets, gnet, gap in BS_ROW:
        x += gap
        if kind == "ntap1":
            inst = d.dev("ntap1", x, 0, w=w, l=l)
        else:
            inst = d.dev(kind, x, 0, w=w, l=l, ng=str(ng))
        insts[name] = inst
        act = d.shapes_of(inst, "Activ")
        m1 = d.shapes_of(inst, "Metal1")
        x = max(b[2] for b in act)
        if kind == "ntap1":
            b = m1[0]
            terms.append((nets[0], (b[0] + b[2]) / 2, "m1", b[1]))
            continue
        strips = sorted({(round(b[0], 3), round(b[2], 3)): b for b in m1}.values())
        assert len(strips) == len(nets), name
        for (sx1, sy1, sx2, sy2), net in zip(strips, nets):
            terms.append((net, (sx1 + sx2) / 2, "m1", sy1))
        # gate fingers joined in a poly pad above the device, contacted, and up to Metal2
        t = max([b[3] for b in act] + [b[3] for b in m1])
        gates = d.shapes_of(inst, "GatPoly")
        gx = (gates[0][0] + gates[-1][2]) / 2
        yc = t + 0.345           # Metal1 pad 0.19 above the strips (M1.b 0.18)
        for g in gates:
            d.box("GatPoly", g[0], g[3] - 0.01, g[2], yc)
        d.box("GatPoly", min(gates[0][0], gx - 0.15), yc - 0.15, max(gates[-1][2], gx + 0.15),
              yc + 0.15)
        d.box("Cont", gx - 0.08, yc - 0.08, gx + 0.08, yc + 0.08)
        d.box("Metal1", gx - 0.155, yc - 0.155, gx + 0.155, yc + 0.155)
        _bs_via(d, gx, yc, "Metal1", "Metal3")
        gate_x[name] = gx
        terms.append((gnet, gx, "m3", yc))
        top = max(top, yc + 0.2)
    x_row_end = x
    # CTN lies over the row (Metal5/TopMetal1 only), its TN and VSS drops in the gap before MP_DB
    x_tn = gate_x["MN_DB"] + 0.45
    x_vss_c = x_tn + 0.9
    xs = x_vss_c + 0.3           # CTN's MIM lower left x
    assert x_vss_c + 0.41 <= gate_x["MP_DB"]
    # -- NWells: one for the VDD PMOS, one tied to CT (MP_TOP, MP_CT rise to VIN+VDD) -------------
    for net, (a, b) in BS_WELLS.items():
        names = [r[0] for r in BS_ROW]
        boxes = []
        for r in BS_ROW[names.index(a):names.index(b) + 1]:
            boxes += d.shapes_of(insts[r[0]], "NWell")
        boxes = [bx for bx in boxes if bx[2] - bx[0] > 0.1]
        d.box("NWell", min(bx[0] for bx in boxes), min(bx[1] for bx in boxes),
              max(bx[2] for bx in boxes), max(bx[3] for bx in boxes))
        # one pSD over the group's PMOS: the PCells' own pSD come 0.24 apart (pSD.b 0.31)
        sd = [bx for r in BS_ROW[names.index(a):names.index(b)] for bx in
              d.shapes_of(insts[r[0]], "pSD")]
        d.box("pSD", min(bx[0] for bx in sd), min(bx[1] for bx in sd),
              max(bx[2] for bx in sd), max(bx[3] for bx in sd))
    # -- cap row geometry (x), so that the drops from the caps are known before the channel ------
    cx0 = 1.0                               # boot units from the left end
    plate_r = cx0 + 3 * 8.6 + 8.0 + 0.6     # right edge of the Metal5 plate (CB)
    x_ct = max(plate_r + 0.24 + 0.31, x_row_end + 0.6)   # CT island and drop, right of the row
    g = [r[0] for r in BS_ROW].index("MN_G3")
    kick = d.shapes_of(insts["MN_KICK"], "Activ")
    x_cb = max(b[2] for b in kick) + BS_ROW[g][7] / 2    # CB drop in the gap before MN_G3
    terms += [("TN", x_tn, "m3", None), ("VSS", x_vss_c, "m3", None),
              ("CB", x_cb, "m3", None), ("CT", x_ct, "m3", None)]
    # -- channel: pack the nets on Metal2 tracks below the row -----------------------------------
    span = {}
    for net, tx, kind, _ in terms:
        if net in ("VDD", "VSS"):
            continue
        lo, hi = span.get(net, (tx, tx))
        span[net] = (min(lo, tx), max(hi, tx))
    x_cell = x_ct + 0.31 + 0.42 + 0.85      # TopMetal1 0.85 from the next copy's (TM1.b 1.64)
    span["VIN"] = (0.4, span["VIN"][1])      # ports: VIN at the left end, VOUT at the right end
    span["VOUT"] = (span["VOUT"][0], x_cell - 0.4)
    # TN and CT first, next to the row (TN on a deep track had 8 fF against CTN's 2 fF), then VG
    first = ["TN", "CT", "VG"]
    order = first + sorted((n for n in span if n not in first),
                           key=lambda n: (n not in BS_WIDE, span[n][0]))
    # the rest stay off TN's and CT's track (PD there ran 8 um beside VG: 2.3 fF)
    tracks = []                              # [ [width, [nets]] ]
    for net in order:
        lo, hi = span[net]
        wid = BS_WIDE.get(net, 0.3)
        for tr in tracks:
            local = {"TN", "CT"}
            if (net not in BS_WIDE and not set(tr[1]) & set(BS_WIDE)
                    and (net in local) == bool(set(tr[1]) & local)
                    and all(hi + 0.8 < span[n][0] or span[n][1] + 0.8 < lo for n in tr[1])):
                tr[1].append(net)
                break
        else:
            tracks.append([wid, [net]])
    ty, y = {}, -0.35
    for wid, nets in tracks:
        y -= BS_PITCH + wid / 2
        for net in nets:
            ty[net] = (y, BS_WIDE.get(net, 0.3))
        y -= wid / 2
    y_vdd = y - BS_PITCH - 0.4               # VDD rail, Metal2 0.8
    y_vss = y_vdd - 0.145 - 0.25 - 0.45      # VSS rail, Metal1 0.9 over the tap strip
    for net, (yt, wid) in ty.items():
        lo, hi = span[net]
        d.box("Metal2", lo - 0.15, yt - wid / 2, hi + 0.15, yt + wid / 2)
    d.box("Metal2", 0, y_vdd - 0.4, x_cell, y_vdd + 0.4)
    d.box("Metal1", 0, y_vss - 0.45, x_cell, y_vss + 0.45)
    d.dev("ptap1", 0.4, y_vss - 0.39, w="%.2fu" % (x_cell - 0.8), l="0.78u")
    # -- drops from the row to the channel -------------------------------------------------------
    for net, tx, kind, ytop in terms:
        if ytop is None:
            continue
        yt = {"VDD": y_vdd, "VSS": y_vss}.get(net, ty.get(net, (0, 0))[0])
        if kind == "m1":
            d.box("Metal1", tx - 0.105, yt - 0.145, tx + 0.105, ytop + 0.1)
            if net != "VSS":
                _bs_via(d, tx, yt, "Metal1", "Metal2")
        else:
            d.box("Metal3", tx - 0.1, yt - 0.145, tx + 0.1, ytop + 0.145)
            _bs_via(d, tx, yt, "Metal1" if net == "VSS" else "Metal2", "Metal3")
    # -- boot capacitor: four 8u x 8u units, merged plates ---------------------------------------
    ym = top + 0.5 + 0.6                    # MIM bottom; its Metal5 plate 0.5 above the gate pads
    for i in range(4):
        d.dev("cmim", cx0 + 8.6 * i, ym, w="8u", l="8u")
    d.box("TopMetal1", cx0 + 0.22, ym + 0.22, cx0 + 3 * 8.6 + 7.78, ym + 7.78)
    # CB: from the plate's lower margin down in the gap before MN_G3
    _bs_via(d, x_cb, ym - 0.3, "Metal3", "Metal5")
    d.box("Metal3", x_cb - 0.1, ty["CB"][0] - 0.145, x_cb + 0.1, ym - 0.3 + 0.145)
    _bs_via(d, x_cb, ty["CB"][0], "Metal2", "Metal3")
    # CT: the top plate stretched right over an island of Metal5 beyond the plate, down to Metal3
    yi = ym + 1.0                # low on the plate: a short drop
    d.box("Metal5", x_ct - 0.31, yi - 0.31, x_ct + 0.31, yi + 0.31)
    d.box("TopVia1", x_ct - 0.21, yi - 0.21, x_ct + 0.21, yi + 0.21)
    d.box("TopMetal1", cx0 + 3 * 8.6 + 7.0, yi - 0.82, x_ct + 0.63, yi + 0.82)
    _bs_via(d, x_ct, yi, "Metal3", "Metal5")
    d.box("Metal3", x_ct - 0.1, ty["CT"][0] - 0.145, x_ct + 0.1, yi + 0.145)
    _bs_via(d, x_ct, ty["CT"][0], "Metal2", "Metal3")
    # -- CTN (TN on TopMetal1, VSS on its Metal5 plate), at TN's track beside MN_DB/MP_DB -------
    # TN up from its track to TopMetal1 at one point: no drop through the channel
    yn = ty["TN"][0]
    ys = yn - 0.57               # MIM lower left y; its TopMetal1 inside the 1.64 um pad
    # 1.145u, not the schematic's 1.14u: 1.14u x 1.14u is 1.2996 um2, under MIM.f's 1.30 um2 (LVS
    # takes the 0.4% in w and l)
    d.dev("cmim", xs, ys, w="1.145u", l="1.145u")
    d.box("Metal5", x_tn - 0.31, yn - 0.31, x_tn + 0.31, yn + 0.31)
    d.box("TopVia1", x_tn - 0.21, yn - 0.21, x_tn + 0.21, yn + 0.21)
    d.box("TopMetal1", x_tn - 0.63, yn - 0.82, xs + 1.2, yn + 0.82)
    _bs_via(d, x_tn, yn, "Metal2", "Metal3")
    d.box("Metal3", x_tn - 0.1, yn - 0.145, x_tn + 0.1, yn + 0.575)   # 0.2 x 0.72: M3 area
    _bs_via(d, x_tn, yn, "Metal3", "Metal5")
    _bs_via(d, x_vss_c, ys, "Metal3", "Metal5")
    d.box("Metal3", x_vss_c - 0.1, y_vss - 0.145, x_vss_c + 0.1, ys + 0.145)
    _bs_via(d, x_vss_c, y_vss, "Metal1", "Metal3")
    # -- ports -----------------------------------------------------------------------------------
    d.label("Metal2", "VIN", 0.6, ty["VIN"][0])
    d.label("Metal2", "VOUT", x_cell - 0.6, ty["VOUT"][0])
    d.label("Metal2", "VG", span["VG"][0], ty["VG"][0])
    d.label("Metal2", "TRK", span["TRK"][0], ty["TRK"][0])
    d.label("Metal2", "VDD", 0.5, y_vdd)
    d.label("Metal1", "VSS", 0.5, y_vss)
    d.cell.transform(pya.Trans(0, dbu(-(y_vss - 0.45))))   # lower left corner at (0, 0)
    print("ladse_bootsw: %.2f x %.2f um, %d tracks" % (x_cell, ym + 8.6 - (y_vss - 0.45),
                                                       len(tracks)))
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

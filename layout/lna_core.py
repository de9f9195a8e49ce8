#!/usr/bin/env python3
"""Layout of lna_core (circuits/lna_core.spice)."""

import argparse
import math
import os

import gdstk

import kit

THICK_OXIDE = (44, 0)

PORTS = ["in", "emit", "coll", "out", "iref", "pd", "bypass", "bypass_b", "vdda", "vss"]

# metal stack bottom up, and the via above each metal as (layer, size, space, enclosure below,
# enclosure above). Via1 to Via4 are spaced 0.29 um, the rule for arrays above 3 by 3, so that
# one spacing serves every array.
METALS = [kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5, kit.TOPMETAL1, kit.TOPMETAL2]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
VIAS = [
    (kit.VIA1, 0.19, 0.29, 0.05, 0.05),
    (kit.VIA2, 0.19, 0.29, 0.05, 0.05),
    (kit.VIA3, 0.19, 0.29, 0.05, 0.05),
    (kit.VIA4, 0.19, 0.29, 0.05, 0.05),
    (kit.TOPVIA1, 0.42, 0.42, 0.10, 0.42),
    (kit.TOPVIA2, 0.90, 1.06, 0.50, 0.50),
]

# Sheet resistances in ohm per square, typical, from the kit's typical interconnect
# description (libs.tech/parasitics/itf/sg13g2_typ.itf).
SHEET = {M1: 0.110, M2: 0.088, M3: 0.088, M4: 0.088, M5: 0.088, TM1: 0.018, TM2: 0.011}

# resistance of one via above each metal, typical, from the same file
VIA_OHMS = {M1: 9.0, M2: 9.0, M3: 9.0, M4: 9.0, M5: 2.2, TM1: 1.1}

# inductance estimate of a line over the ground plane
PH_PER_UM = 1.0

# off-core inductors before any trim for the routes
LG_PH = 308.0
LS_PH = 115.0
LD_PH = 498.0

# mirror ratio
RATIO = 8

# rppd from the kit's model, R = rsh l / (w + 6 nm) + 2 * 35 ohm um / w
RPPD_SHEET = 260.0
RPPD_END = 35.0

# centre lines of the second and third levels of the emitter tree
LEVEL2_Y = -13.6
LEVEL3_Y = -18.5

# sizes as in circuits/lna_core.spice, MIM sides and Rout's width and length in um, and each
# MOS as (PCell, width, fingers)
CIN, CEX, COUT, CREF, CCAS = 18.4, 2.0, 5.15, 22.4, 36.5
ROUT = (1.3, 1.0)
GATE_LENGTH = "0.45u"
MOS = {
    "XMisoN": ("nmosHV", "10u", 2),
    "XMrepN": ("nmosHV", "1.25u", 1),
    "XMisoP": ("pmosHV", "12u", 3),
    "XMrepP": ("pmosHV", "1.5u", 1),
    "XMgnd1": ("nmosHV", "1u", 1),
    "XMiref": ("pmosHV", "300u", 30),
    "XMhead": ("pmosHV", "100u", 10),
    "XMgnd2": ("nmosHV", "2u", 1),
}

# rows, in um
PITCH = 10.0
Q1_Y = 0.0
Q2_Y = 11.0
ROW = ["dummy", "Q1", "Q1", "Q1", "Q1", "QR", "Q1", "Q1", "Q1", "Q1", "dummy"]
Q2_X = [35.0, 45.0, 55.0, 65.0]

# core outline, with room for Cin on the left and Ccas at the top
LEFT = -15.0 - CIN
BOTTOM = -30.0
TOP = 10.5 + CCAS + 2.5
RING = 1.0


def box(cell, level, x0, y0, x1, y1):
    layer = METALS[level] if isinstance(level, int) else level
    kit.rectangle(cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def vias(cell, level, x0, y0, x1, y1):
    """Fill a box with the via array between metal LEVEL and the one above."""
    layer, size, space, _, _ = VIAS[level]
    columns = int((x1 - x0 - size + 1e-6) // (size + space)) + 1
    rows = int((y1 - y0 - size + 1e-6) // (size + space)) + 1
    if columns < 1 or rows < 1:
        raise kit.LayoutError(f"no room for a via on level {level} in ({x0}, {y0}, {x1}, {y1})")
    left = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
    bottom = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * (size + space))
            y = snap(bottom + row * (size + space))
            kit.rectangle(cell, layer, x, y, snap(x + size), snap(y + size))
    return columns * rows


def snap(value):
    return round(value / 0.005) * 0.005


def stack(cell, x0, y0, x1, y1, low, high):
    """Pads on every metal from LOW to HIGH over one box, and the vias between them.

    A TopVia1 is inset for its Metal5 pad only: the TopMetal1 above it is always a
    wider bus or bar drawn by the caller.
    """
    for level in range(low, high + 1):
        box(cell, level, x0, y0, x1, y1)
    counts = {}
    for level in range(low, high):
        inset = VIAS[level][3] if level == M5 else max(VIAS[level][3], VIAS[level][4])
        counts[level] = vias(cell, level, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    return counts


def clean(device):
    """Drop the ntap's net label. Every other PCell keeps its texts and pin shapes,
    since the DRC deck finds an npn13G2 by its emitter pin and its texts."""
    device.remove(*[label for label in device.labels if label.text == "well"])
    return device


def boxes(cell, layer):
    found = {tuple(round(v, 4) for v in (*shape.bounding_box()[0], *shape.bounding_box()[1]))
             for shape in cell.polygons if (shape.layer, shape.datatype) == layer}
    return sorted(found)


class Core:
    def __init__(self, library):
        self.library = library
        self.cell = gdstk.Cell("lna_core")
        self.devices = {}

    def device(self, name, pcell, **parameters):
        if name not in self.devices:
            self.devices[name] = clean(kit.pcell(self.library, name, pcell, **parameters))
        return self.devices[name]

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (x, y)))

    # npn13G2 with three emitters, collector strip on top and base strip below
    def npn(self, x, y):
        self.place(self.device("npn13g2_nx3", "npn13G2", Nx=3), x, y)

    def rppd(self, name, x, y, w, l):
        """An rppd unit with its body from (x, y); returns its bottom and top contact boxes."""
        device = self.device(name, "rppd", w=f"{w}u", l=f"{l}u", b="0")
        self.place(device, x, y)
        bottom, top = boxes(device, kit.METAL1)
        return ((x + bottom[0], y + bottom[1], x + bottom[2], y + bottom[3]),
                (x + top[0], y + top[1], x + top[2], y + top[3]))

    def tie(self, x0, y0, x1, y1, kind="ptap1"):
        name = f"{kind}_{x1 - x0:.2f}x{y1 - y0:.2f}"
        device = self.device(name, kind, w=f"{x1 - x0:.2f}u", l=f"{y1 - y0:.2f}u")
        self.place(device, x0, y0)
        box(self.cell, M1, x0, y0, x1, y1)

    def cmim(self, name, x, y, side):
        """A square cap_cmim with its MIM from (x, y); top plate on TopMetal1, bottom plate on Metal5."""
        self.place(self.device(name, "cmim", w=f"{side}u", l=f"{side}u"), x, y)

    def mos(self, name, x, y):
        """A MOS with its gates strapped below the active area, even strips up to a
        Metal1 bar above it and odd strips down to a Metal2 bar under the gate strap.

        Returns the gate, upper and lower bars.
        """
        pcell, w, ng = MOS[name]
        device = self.device(f"mos_{name.lower()}", pcell, w=w, l=GATE_LENGTH, ng=str(ng))
        self.place(device, x, y)
        stripes = boxes(device, kit.METAL1)
        gates = boxes(device, kit.GATPOLY)
        width = max(b[2] for b in boxes(device, kit.ACTIV))
        height = max(b[3] for b in boxes(device, kit.ACTIV))
        if len(stripes) != ng + 1 or len(gates) != ng or abs(width - mos_width(name)) > 1e-3:
            raise kit.LayoutError(f"{name}: {len(stripes)} strips, {len(gates)} gates and {width} um "
                                  f"of active for ng={ng}")
        c = self.cell

        # gate strap
        for gx0, gy0, gx1, _ in gates:
            kit.rectangle(c, kit.GATPOLY, x + gx0, y - 0.55, x + gx1, y + gy0)
            centre = x + (gx0 + gx1) / 2
            kit.rectangle(c, kit.CONT, centre - 0.08, y - 0.48, centre + 0.08, y - 0.32)
        kit.rectangle(c, kit.GATPOLY, x, y - 0.55, x + width, y - 0.25)
        gate = (x - 1.4, y - 0.55, x + width, y - 0.25)
        box(c, M1, *gate)

        # even strips up, odd strips down
        for index, (sx0, _, sx1, _) in enumerate(stripes):
            if index % 2 == 0:
                box(c, M1, x + sx0, y + height, x + sx1, y + height + 0.9)
            else:
                centre = x + (sx0 + sx1) / 2
                box(c, M1, centre - 0.15, y, centre + 0.15, y + height)
                box(c, M2, centre - 0.15, y - 1.7, centre + 0.15, y + height)
                vias(c, M1, centre - 0.1, y + 0.05, centre + 0.1, y + height - 0.05)
        upper = (x, y + height + 0.6, x + width, y + height + 0.9)
        lower = (x, y - 1.7, x + width, y - 1.2)
        box(c, M1, *upper)
        box(c, M2, *lower)
        return {"gate": gate, "upper": upper, "lower": lower, "width": width, "height": height}

    def gate_drop(self, mos, track_y0, track_y1):
        """Gate strap up to Metal4 at its left end and down to a Metal3 track."""
        x0, y0, _, y1 = mos["gate"]
        stack(self.cell, x0, y0, x0 + 0.8, y1 + 0.5, M1, M4)
        box(self.cell, M4, x0, track_y0, x0 + 0.8, y1 + 0.5)
        vias(self.cell, M3, x0 + 0.05, track_y0 + 0.05, x0 + 0.75, track_y1 - 0.05)


def mos_width(name):
    """Active width of a MOS PCell with 0.45 um gates."""
    return 0.3 + 0.83 * MOS[name][2]


def supply_row():
    """x of XMiref, XMhead, Rtop, Rbot and XMgnd2, and the right edge that clears them."""
    iref = 112.0
    head = iref + mos_width("XMiref") + 5.1
    rtop = head + mos_width("XMhead") + 4.1
    rbot = rtop + 4.0
    gnd2 = rbot + 3.0
    return {"XMiref": iref, "XMhead": head, "Rtop": rtop, "Rbot": rbot, "XMgnd2": gnd2,
            "right": gnd2 + mos_width("XMgnd2") + 4.4}


def squares(length, width):
    return length / width


def emitter_inductance(band, pair_mid, quad_mid, centre, bottom):
    """Inductance from one device to the emit port, each stretch of the tree divided by
    the number of branches that carry the current in parallel, and the length of one path."""
    band_y = (band[0] + band[1]) / 2
    stretches = [
        (8, -0.785 - band_y + PITCH / 2),
        (4, band_y - LEVEL2_Y + quad_mid[0] - pair_mid[0]),
        (2, LEVEL2_Y - LEVEL3_Y + centre - quad_mid[0]),
        (1, LEVEL3_Y - bottom),
    ]
    inductance = PH_PER_UM * sum(length / branches for branches, length in stretches)
    return inductance, sum(length for _, length in stretches)


def rppd_length(resistance, width):
    return (resistance - 2 * RPPD_END / width) * (width + 0.006) / RPPD_SHEET


def build(library):
    core = Core(library)
    c = core.cell
    row = supply_row()
    right = row["right"]
    x_of = [index * PITCH for index in range(len(ROW))]
    q1 = [x for x, role in zip(x_of, ROW) if role == "Q1"]
    qr = x_of[ROW.index("QR")]
    dummies = [x for x, role in zip(x_of, ROW) if role == "dummy"]

    # Q1, QR and the dummies in one row, Q2 above
    for x in x_of:
        core.npn(x, Q1_Y)
    for x in Q2_X:
        core.npn(x, Q2_Y)

    # substrate ring and rails
    core.tie(LEFT, BOTTOM, right, BOTTOM + RING)
    core.tie(LEFT, TOP - RING, right, TOP)
    core.tie(LEFT, BOTTOM + RING + 0.4, LEFT + RING, TOP - RING - 0.4)
    core.tie(right - RING, BOTTOM + RING + 0.4, right, TOP - RING - 0.4)
    box(c, M1, LEFT, BOTTOM, LEFT + RING, TOP)
    box(c, M1, right - RING, BOTTOM, right, TOP)

    # Metal2 over the ring, open on the right where iref and vdda leave
    for x0, y0, x1, y1 in ((LEFT, BOTTOM, right, BOTTOM + RING), (LEFT, TOP - RING, right, TOP),
                           (LEFT, BOTTOM + RING, LEFT + RING, TOP - RING),
                           (right - RING, BOTTOM + RING, right, -9.6),
                           (right - RING, -6.0, right, TOP - RING)):
        box(c, M2, x0, y0, x1, y1)
        vias(c, M1, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    rail_a = (LEFT + RING + 0.4, 4.6, 107.0, 5.6)
    rail_b = (LEFT + RING + 0.4, -4.8, 107.0, -3.8)
    rail_c = (31.0, 15.2, 73.0, 16.2)
    for rail in (rail_a, rail_b, rail_c):
        core.tie(*rail)
        box(c, M1, LEFT, rail[1], rail[2], rail[3])
    box(c, M1, 31.0, rail_a[3], 31.6, rail_c[1])

    # dummies shorted to vss
    for x in dummies:
        box(c, M1, x - 0.925, 1.02, x - 0.125, rail_a[1])
        box(c, M1, x - 0.975, rail_b[3], x - 0.175, -1.02)
        box(c, M2, x + 0.55, rail_b[1], x + 3.15, -0.785)
        vias(c, M1, x + 0.6, rail_b[1] + 0.05, x + 3.1, rail_b[3] - 0.05)

    # mid strap, Q1 collectors on Metal1 and Metal2 with Q2's emitters dropped onto it
    for x in q1:
        box(c, M1, x - 0.925, 1.02, x + 4.625, 2.6)
        vias(c, M1, x - 0.8, 2.05, x + 4.5, 2.55)
    box(c, M1, q1[0] - 0.925, 2.0, q1[3] + 4.625, 2.6)
    box(c, M1, q1[4] - 0.925, 2.0, q1[7] + 4.625, 2.6)
    box(c, M2, q1[0] - 0.925, 2.0, q1[7] + 4.625, 2.6)
    for x in Q2_X:
        box(c, M2, x + 0.55, 2.0, x + 3.15, Q2_Y - 0.785)

    # Q1 bases up to the TopMetal1 base bus
    base_bus = (-6.4, -2.6, 95.0, -0.9)
    box(c, TM1, *base_bus)
    for x in q1:
        for left in (x - 0.975, x + 3.875):
            box(c, M1, left, -2.3, left + 0.8, -1.02)
            stack(c, left, -2.3, left + 0.8, -1.5, M1, TM1)

    # Q1 emitters in an H-tree on TopMetal1, so every device sees the same path to the port
    band = (-8.8, -5.8)
    stub_vias = {}
    for x in q1:
        box(c, M2, x + 1.25, band[0], x + 2.45, -0.785)
        stub_vias = stack(c, x - 0.5, band[0], x + 4.2, band[1], M2, M5)
        stub_vias[M5] = vias(c, M5, x - 0.08, band[0] + 0.42, x + 3.78, band[1] - 0.42)
    pairs = [(q1[i], q1[i + 1]) for i in range(0, 8, 2)]
    pair_mid = [(a + b) / 2 + 1.85 for a, b in pairs]
    quad_mid = [(pair_mid[0] + pair_mid[1]) / 2, (pair_mid[2] + pair_mid[3]) / 2]
    centre = (quad_mid[0] + quad_mid[1]) / 2
    level1 = [(a - 0.5, band[0], b + 4.2, band[1]) for a, b in pairs]
    drop1 = [(m - 1.2, -12.4, m + 1.2, band[0]) for m in pair_mid]
    level2 = [(pair_mid[2 * i] - 1.2, -14.8, pair_mid[2 * i + 1] + 1.2, -12.4) for i in (0, 1)]
    drop2 = [(m - 1.2, -17.0, m + 1.2, -14.8) for m in quad_mid]
    level3 = (quad_mid[0] - 1.2, -20.0, quad_mid[1] + 1.2, -17.0)
    landing = (centre - 4.0, BOTTOM + 3.0, centre + 4.0, -17.0)
    for shape in level1 + drop1 + level2 + drop2 + [level3, landing]:
        box(c, TM1, *shape)
    trunk = (centre - 4.0, BOTTOM, centre + 4.0, -17.0)
    box(c, TM2, *trunk)
    trunk_vias = vias(c, TM1, landing[0] + 0.5, landing[1] + 0.5, landing[2] - 0.5, landing[3] - 0.5)
    kit.port(c, kit.TOPMETAL2, "emit", trunk[0], BOTTOM, trunk[2], BOTTOM + 3.0)

    # shared emitter resistance, each piece weighted by the devices whose current it carries
    pieces = [
        ("device stub, Metal2", 1, SHEET[M2] * squares(-0.785 - band[1], 1.2)),
        ("stub vias, Via2 to TopVia1", 1, sum(VIA_OHMS[level] / count for level, count in stub_vias.items())),
        ("first level", 1, SHEET[TM1] * squares(PITCH / 2, band[1] - band[0])),
        ("first drop", 2, SHEET[TM1] * squares(band[0] - LEVEL2_Y, 2.4)),
        ("second level", 2, SHEET[TM1] * squares(PITCH, 2.4)),
        ("second drop", 4, SHEET[TM1] * squares(-14.8 - LEVEL3_Y, 2.4)),
        ("third level", 4, SHEET[TM1] * squares(centre - quad_mid[0], 3.0)),
        ("TopVia2 to the trunk", 8, VIA_OHMS[TM1] / trunk_vias),
        ("trunk, TopMetal2", 8, SHEET[TM2] * squares((landing[1] + landing[3]) / 2 - BOTTOM - 1.5, 8.0)),
    ]
    shared = sum(weight * ohms for _, weight, ohms in pieces) / RATIO

    # Cex beside QR under the base bus, its bottom plate on the nearest first-level pad
    core.cmim("cmim_cex", 46.0, -0.9 - CEX, CEX)
    box(c, M5, 44.0, -7.0, 45.6, -0.9 - CEX)

    # Cin from the in port to the base bus
    cin_x = -8.0 - CIN
    core.cmim("cmim_cin", cin_x, -7.0 - CIN / 2, CIN)
    box(c, M5, -7.4, -3.1, -3.9, -0.7)
    vias(c, M5, -5.9, -2.5, -4.1, -1.3)
    box(c, TM1, LEFT, -9.0, cin_x + 0.5, -3.0)
    box(c, TM2, LEFT, -9.0, cin_x, -3.0)
    vias(c, TM1, LEFT + 0.5, -8.5, cin_x - 0.5, -3.5)
    kit.port(c, kit.TOPMETAL2, "in", LEFT, -9.0, LEFT + 3.0, -3.0)

    # Q2 bases to the vcas line on Metal3, collectors up to the TopMetal1 coll bar
    vcas_line = (27.4, 9.0, row["XMgnd2"] + 1.2, 9.8)
    box(c, M3, *vcas_line)
    coll_bar = (Q2_X[0] - 1.0, 12.0, 75.5, 14.0)
    box(c, TM1, *coll_bar)
    for x in Q2_X:
        for left in (x - 0.975, x + 3.875):
            box(c, M1, left, 9.0, left + 0.8, Q2_Y - 1.02)
            stack(c, left, 9.0, left + 0.8, 9.8, M1, M3)
        box(c, M1, x - 0.925, Q2_Y + 1.02, x + 4.625, 13.4)
        stack(c, x - 0.9, 12.6, x + 4.6, 13.4, M1, TM1)

    # coll up to its port
    coll = (centre - 1.5, 12.0, centre + 1.5, TOP)
    box(c, TM2, *coll)
    vias(c, TM1, coll[0] + 0.5, 12.5, coll[2] - 0.5, 13.5)
    kit.port(c, kit.TOPMETAL2, "coll", coll[0], TOP - 3.0, coll[2], TOP)

    # Ccas, vcas from its top plate down to the line
    ccas_x = 31.5 - CCAS
    core.cmim("cmim_ccas", ccas_x, 10.5, CCAS)
    box(c, TM1, 27.0, 6.8, 31.0, 12.0)
    box(c, M5, 27.4, 7.6, 30.6, 8.9)
    vias(c, M5, 27.5, 7.7, 30.5, 8.8)
    stack(c, 27.4, 7.6, 30.6, 8.9, M3, M5)
    box(c, M3, 27.4, 7.6, 30.6, 9.8)
    box(c, M5, ccas_x + 2.0, 10.0 + CCAS, ccas_x + 5.0, TOP)
    stack(c, ccas_x + 2.0, TOP - RING, ccas_x + 5.0, TOP, M2, M5)

    # Cout and Rout, out up to its port
    core.cmim("cmim_cout", 75.0, 10.2, COUT)
    out = (76.7 + COUT, 11.0, 81.0 + COUT, TOP)
    box(c, M5, 75.6 + COUT, 11.0, out[0] + 2.5, 14.5)
    vias(c, M5, out[0] + 0.5, 11.5, out[0] + 2.3, 14.0)
    box(c, TM2, *out)
    vias(c, TM1, out[0] + 0.5, 11.5, out[2] - 0.5, 14.5)
    box(c, TM1, out[0], 11.0, out[2], 15.0)
    kit.port(c, kit.TOPMETAL2, "out", out[0], TOP - 3.0, out[2], TOP)
    bottom, top = core.rppd("rppd_rout", out[0] + 5.5, 9.5, *ROUT)
    stack(c, top[0], top[1], top[2], top[3] + 0.5, M1, M5)
    box(c, M5, out[0] + 2.5, 13.0, top[2], top[3] + 0.5)
    box(c, M1, bottom[0], rail_a[3] - 0.1, bottom[2], bottom[3])

    # QR's base and collector on Metal3 down to the bias array, its emitter on Metal2 to the ballast
    box(c, M1, qr - 0.975, -2.3, qr - 0.175, -1.02)
    stack(c, qr - 0.975, -2.3, qr - 0.175, -1.5, M1, M3)
    rbase_x = (qr - 0.975, qr - 0.175)
    box(c, M3, rbase_x[0], -19.4, rbase_x[1], -1.5)
    stack(c, qr + 3.6, 1.17, qr + 4.6, 1.46, M1, M3)
    box(c, M3, qr + 3.7, -10.4, qr + 4.5, 1.46)
    box(c, M3, qr + 3.7, -10.4, 67.0, -9.8)
    jog = (29.0, -12.35, qr + 3.15, -10.4)
    box(c, M2, qr + 0.55, jog[1], qr + 3.15, -0.785)
    box(c, M2, *jog)

    # ballast, N times LS's series R and the shared route less QR's own route
    route_ph, route_um = emitter_inductance(band, pair_mid, quad_mid, centre, BOTTOM)
    ls_ph = LS_PH - route_ph if route_ph > 0.1 * LS_PH else LS_PH
    ls_ohms = 2 * math.pi * 25e9 * ls_ph * 1e-12 / 10
    ballast_width = 20.0
    rbal_top = -12.0
    # The jog feeds the ballast along its whole width, which counts as a third of its length.
    ballast_x = 29.0
    ballast_vias = int((ballast_width - 0.24 - 0.19) // 0.48) + 1
    qr_route = (SHEET[M2] * squares(-0.785 - jog[3], 2.6)
                + SHEET[M2] * squares(qr + 0.55 - ballast_x - ballast_width + ballast_width / 3,
                                      jog[3] - jog[1])
                + VIA_OHMS[M1] / ballast_vias)
    ballast = RATIO * (ls_ohms + shared) - qr_route
    length = snap(rppd_length(ballast, ballast_width))
    bottom, top = core.rppd("rppd_ballast", ballast_x, rbal_top - 0.43 - length, ballast_width, length)
    if vias(c, M1, top[0] + 0.1, top[1] + 0.055, top[2] - 0.1, top[3] - 0.055) != ballast_vias:
        raise kit.LayoutError("ballast contact vias differ from the count in its estimate")
    box(c, M1, 30.0, BOTTOM, 31.0, bottom[3])
    mirror = {"route_um": route_um, "route_ph": route_ph, "ls_ph": ls_ph, "ls_ohms": ls_ohms,
              "shared": shared, "qr_route": qr_route, "ballast": ballast, "length": length,
              "pieces": pieces}

    # Riso and Rrep in one array with Riso in the centre, the chain running from ref to rbase
    array_x = 48.75
    order = ["Rrep8", "Rrep7", "Rrep6", "Rrep5", "Riso", "Rrep1", "Rrep2", "Rrep3", "Rrep4"]
    contacts = {}
    for position, name in enumerate(order, start=1):
        contacts[name] = core.rppd("rppd_unit", array_x + 1.5 * position, -17.6, 0.5, 3.6)
    for first, second, end in (("Riso", "Rrep1", 0), ("Rrep1", "Rrep2", 1), ("Rrep2", "Rrep3", 0),
                               ("Rrep3", "Rrep4", 1), ("Rrep5", "Rrep6", 1), ("Rrep6", "Rrep7", 0),
                               ("Rrep7", "Rrep8", 1)):
        a, b = contacts[first][end], contacts[second][end]
        box(c, M1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    for name in ("Rrep4", "Rrep5"):
        a = contacts[name][0]
        box(c, M1, a[0], -19.2, a[2], a[3])
        vias(c, M1, a[0] + 0.05, -19.15, a[2] - 0.05, -18.75)
    box(c, M2, contacts["Rrep5"][0][0], -19.2, contacts["Rrep4"][0][2], -18.7)

    # rbase from QR to the chain's end and on to the bypass gates
    a = contacts["Rrep8"][0]
    box(c, M1, a[0], -19.4, a[2], a[3])
    stack(c, rbase_x[0], -19.4, a[2], -18.6, M1, M3)
    rbase_line = [rbase_x[0], -19.4, rbase_x[1], -18.8]

    # base from Riso up to the bus, and across to the bypass gates and the ground switch
    a = contacts["Riso"][1]
    base_column = (56.0, a[1], 57.0, -1.3)
    box(c, M2, *base_column)
    vias(c, M1, a[0] + 0.05, a[1] + 0.055, a[2] - 0.05, a[3] - 0.055)
    stack(c, 56.0, -2.3, 57.0, -1.3, M2, M5)
    vias(c, M5, 56.1, -2.2, 56.9, -1.4)
    base_line = (56.0, -11.9, 70.0 + sum(mos_width(n) + 2.4 for n in list(MOS)[:4]) + 0.6, -11.3)
    box(c, M2, *base_line)

    # Rcoll beside the array, rcoll on top and ref below
    bottom, top = core.rppd("rppd_rcoll", 66.0, -15.28, 1.0, 1.28)
    box(c, M1, top[0], top[1], top[2], -13.1)
    stack(c, 66.1, -13.85, 66.9, -13.1, M1, M3)
    box(c, M3, 66.1, -13.85, 67.0, -9.8)
    ref_track = (56.9, -22.2, row["XMiref"] + mos_width("XMiref"), -21.7)
    box(c, M2, *ref_track)
    vias(c, M1, bottom[0] + 0.1, bottom[1] + 0.055, bottom[2] - 0.1, bottom[3] - 0.055)
    box(c, M2, bottom[0], ref_track[1], bottom[2], bottom[3])
    a = contacts["Riso"][0]
    box(c, M1, 57.0, ref_track[1], 57.6, a[3])
    vias(c, M1, 57.05, ref_track[1] + 0.05, 57.55, ref_track[3] - 0.05)

    # bypass gates, the nMOS first and then the pMOS in their own n-well on ref
    tracks = {"bypass": (-24.6, -24.0), "bypass_b": (-25.6, -25.0), "pd": (-26.6, -26.0)}
    gates = {"XMisoN": ("bypass", "base"), "XMrepN": ("bypass", "rbase"),
             "XMisoP": ("bypass_b", "base"), "XMrepP": ("bypass_b", "rbase")}
    x = 70.0
    placed = {}
    span = {}
    for name, (gate, source) in gates.items():
        if name == "XMisoP":
            well = x - 1.0
        mos = core.mos(name, x, -20.5)
        core.gate_drop(mos, *tracks[gate])
        span.setdefault(gate, [x - 1.4, x])[1] = x
        placed[name] = x
        x += mos_width(name) + 2.4
        x0, y0, x1, y1 = mos["upper"]
        if source == "base":
            box(c, M1, x0 + 1.5, y1, x0 + 2.1, base_line[3])
            vias(c, M1, x0 + 1.55, base_line[1] + 0.05, x0 + 2.05, base_line[3] - 0.05)
        else:
            stack(c, x0, y0 - 0.05, x0 + 0.5, y1 + 0.05, M1, M3)
            box(c, M3, x0, rbase_line[1], x0 + 0.5, y1 + 0.05)
            rbase_line[2] = x0 + 0.5
    box(c, M3, *rbase_line)
    tap = x - 1.5
    core.tie(tap, -20.0, tap + 1.0, -17.0, "ntap1")
    vias(c, M1, tap + 0.1, -19.9, tap + 0.9, -17.1)
    box(c, M2, tap + 0.1, ref_track[1], tap + 0.9, -17.1)
    kit.rectangle(c, kit.NWELL, well, -21.2, tap + 1.7, -14.0)
    kit.rectangle(c, THICK_OXIDE, 68.0, -23.0, tap + 2.5, -13.2)
    for gate, (x0, x1) in span.items():
        box(c, M3, x0, tracks[gate][0], x1 - 0.6, tracks[gate][1])

    # base ground switch, its drain on the base line
    gnd1 = tap + 1.0
    mos = core.mos("XMgnd1", gnd1, base_line[1] + 1.7)
    core.gate_drop(mos, *tracks["pd"])
    x0, y0, x1, y1 = mos["upper"]
    box(c, M1, x0 + 0.2, y0, x0 + 0.8, rail_b[3])
    kit.rectangle(c, THICK_OXIDE, gnd1 - 1.7, base_line[1] - 0.2, gnd1 + 2.8, y1 + 0.6)

    # Cref, ref from its top plate down to the track
    cref_x = row["XMiref"]
    core.cmim("cmim_cref", cref_x, -7.0, CREF)
    box(c, TM1, 107.0, -12.0, 116.0, -4.0)
    stack(c, 107.5, -11.5, 110.0, -9.5, M2, M5)
    vias(c, M5, 107.6, -11.4, 109.9, -9.6)
    box(c, M2, 107.5, ref_track[1], 108.5, -9.5)
    box(c, M5, cref_x + CREF - 3.6, CREF - 7.6, cref_x + CREF - 0.6, TOP)
    stack(c, cref_x + CREF - 3.6, TOP - RING, cref_x + CREF - 0.6, TOP, M2, M5)

    # IREF switch and the header, each in its own n-well with the tie on its source
    supply = {}
    for name in ("XMiref", "XMhead"):
        x = row[name]
        mos = core.mos(name, x, -20.5)
        core.gate_drop(mos, *tracks["pd"])
        x0, y0, x1, y1 = mos["upper"]
        tie_x = x1 + 0.8
        ties = [tie_x] if name == "XMhead" else [x - 3.0, tie_x]
        for tie in ties:
            core.tie(tie, -20.0, tie + 1.0, -11.0, "ntap1")
            box(c, M1, tie, -11.0, tie + 1.0, y1)
        box(c, M1, min(ties[0], x0), y0, tie_x + 1.0, y1)
        kit.rectangle(c, kit.NWELL, min(ties[0] - 0.7, x - 0.7), -21.3, tie_x + 1.7, y1 + 0.1)
        supply[name] = mos
    kit.rectangle(c, THICK_OXIDE, row["XMiref"] - 2.5, -23.0, supply["XMhead"]["upper"][2] + 3.3, -8.6)
    box(c, M3, gnd1 - 1.4, tracks["pd"][0], row["XMgnd2"] - 0.6, tracks["pd"][1])

    # iref and vdda out to the right edge
    x0, y0, x1, y1 = supply["XMiref"]["upper"]
    box(c, M1, x0 + 2.0, y1, x0 + 2.6, -8.2)
    vias(c, M1, x0 + 2.05, -8.75, x0 + 2.55, -8.25)
    box(c, M2, x0 + 2.0, -8.8, right, -8.2)
    kit.port(c, kit.METAL2, "iref", right - 1.0, -8.8, right, -8.2)
    x0, y0, x1, y1 = supply["XMhead"]["upper"]
    box(c, M1, x0 + 2.0, y1, x0 + 2.6, -6.8)
    vias(c, M1, x0 + 2.05, -7.35, x0 + 2.55, -6.85)
    box(c, M2, x0 + 2.0, -7.4, right, -6.8)
    kit.port(c, kit.METAL2, "vdda", right - 1.0, -7.4, right, -6.8)

    # divider from the header's drain through Rtop and Rbot, and the vcas ground switch
    x0, y0, x1, y1 = supply["XMhead"]["lower"]
    box(c, M2, x1, y0, row["Rtop"] + 2.0, y1)
    bottom, top = core.rppd("rppd_rtop", row["Rtop"], -18.0, 2.0, 2.2)
    box(c, M1, bottom[0], y0, bottom[2], bottom[3])
    vias(c, M1, bottom[0] + 0.1, y0 + 0.05, bottom[2] - 0.1, y1 - 0.05)
    stack(c, top[0], top[1], top[0] + 0.8, top[3] + 0.5, M1, M3)
    box(c, M3, top[0], top[1], top[0] + 0.8, vcas_line[3])
    bottom, top = core.rppd("rppd_rbot", row["Rbot"], -15.0, 0.5, 18.5)
    stack(c, top[0], top[1], top[2], top[3] + 0.5, M1, M3)
    box(c, M3, top[0], top[1], top[2], vcas_line[3])
    box(c, M1, bottom[0], bottom[1], right, bottom[3])
    mos = core.mos("XMgnd2", row["XMgnd2"], -20.5)
    core.gate_drop(mos, *tracks["pd"])
    x0, y0, x1, y1 = mos["lower"]
    stack(c, x0, y0, x1, y1, M2, M3)
    box(c, M3, x0, y0, x1, vcas_line[3])
    x0, y0, x1, y1 = mos["upper"]
    box(c, M1, x0, y0, right, y1)
    kit.rectangle(c, THICK_OXIDE, row["XMgnd2"] - 1.7, -23.0, row["XMgnd2"] + 2.0, -16.0)

    # control ports at the bottom edge, each under a device clear of the gate drops
    for name, x in (("bypass", placed["XMisoN"] + 1.0), ("bypass_b", placed["XMisoP"] + 1.0),
                    ("pd", gnd1 + 3.0)):
        box(c, M4, x, BOTTOM, x + 0.8, tracks[name][1])
        vias(c, M3, x + 0.05, tracks[name][0] + 0.05, x + 0.75, tracks[name][1] - 0.05)
        kit.port(c, kit.METAL4, name, x, BOTTOM, x + 0.8, BOTTOM + 0.8)
    kit.port(c, kit.METAL1, "vss", LEFT, BOTTOM, LEFT + RING, BOTTOM + RING)

    # RF routes: length to the farthest device and the inductance seen at the port, where a
    # bus feeding devices along its length counts as its feed plus a third of its span
    span = q1[-1] - q1[0]
    to_cin = -7.6 - CIN - LEFT
    feed = q1[0] + 1.85 + 5.0
    half = (Q2_X[-1] - Q2_X[0]) / 2
    riser = TOP - 13.0
    mirror["routes"] = [
        ("in", to_cin + feed + span, to_cin + feed + span / 3, "LG", LG_PH),
        ("emit", route_um, route_ph, "LS", LS_PH),
        ("coll", half + riser, half / 6 + riser, "LD", LD_PH),
        ("out", 75.0 - centre + riser, 75.0 - centre + riser, None, None),
    ]
    return core, mirror


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("gds", help="GDS file to write")
    options = arguments.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core, mirror = build(library)
    library.add(core.cell)
    kit.check_ports(core.cell, PORTS)

    for name, length, inductance, inductor, value in mirror["routes"]:
        share = f", {100 * inductance / value:.0f}% of {inductor} {value:.0f} pH" if inductor else ""
        print(f"route {name}: {length:.1f} um, {inductance:.1f} pH{share}")
    print(f"LS taken as {mirror['ls_ph']:.1f} pH ({mirror['ls_ohms']:.3f} ohm)")
    for name, weight, ohms in mirror["pieces"]:
        print(f"  {name}: {ohms * 1e3:.1f} mohm, carries {weight} of {RATIO} devices")
    print(f"shared emitter route: {mirror['shared'] * 1e3:.0f} mohm")
    print(f"QR's own emitter route: {mirror['qr_route'] * 1e3:.0f} mohm")
    print(f"ballast: {RATIO} x ({mirror['ls_ohms']:.3f} + {mirror['shared']:.3f}) ohm "
          f"less QR's route = {mirror['ballast']:.2f} ohm, rppd w=20u l={mirror['length']:.3f}u")
    os.makedirs(os.path.dirname(os.path.abspath(options.gds)), exist_ok=True)
    library.write_gds(options.gds)
    print(f"wrote {options.gds}")


if __name__ == "__main__":
    main()

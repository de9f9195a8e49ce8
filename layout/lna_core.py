#!/usr/bin/env python3
"""Layout of lna_core (circuits/lna_core.spice)."""

import argparse
import math
import os
import re

import gdstk

import kit

THICK_OXIDE = (44, 0)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROUTES = os.path.join(ROOT, "circuits", "lna_routes.spice")

PORTS = ["in", "emit", "coll", "out", "iref", "pd", "bypass", "bypass_b", "vtank", "vdda", "vss"]

# metal stack bottom up, and the via above each metal as (layer, size, space, enclosure below,
# enclosure above). Via1 to Via4 are spaced 0.29 um, the rule for arrays above 3 by 3, so that
# one spacing serves every array.
METALS = [kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5, kit.TOPMETAL1, kit.TOPMETAL2]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_NAMES = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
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

# The VSS plane is a Metal4 sheet with a hole round every Metal4 shape of another net. Lines
# above it are microstrips over it, lines below it see it from above.
PLANE = M4
PLANE_CLEARANCE = 0.8

# The kit asks for a slit wherever a metal is wider than 30 um (Slt.c), so the plane carries
# a grid of square holes.
SLIT = 3.0
SLIT_PITCH = 18.0

# mirror ratio, and the DC current of each Q1 device (0.2 mA an emitter) with 15% added for
# the mirror's spread, for the current density check
RATIO = 8
DEVICE_MA = 0.6
CURRENT_MARGIN = 1.15
DENSITY_LIMIT = 0.8

# A return above either bound needs a port of its own with its R and L beside the coils,
# since the benches tie vss to one node.
RETURN_OHMS = 0.2
RETURN_PH = 5.0

# kit layer stack, read from its technology LEF when the core is built
LAYERS = {}

# free-space impedance in ohm, and the speed of light in um per ps
ETA0 = 376.73
LIGHT = 299.792458

# rppd from the kit's model, R = rsh l / (w + 6 nm) + 2 * 35 ohm um / w
RPPD_SHEET = 260.0
RPPD_END = 35.0

# sizes as in circuits/lna_core.spice, MIM sides and Rout's width and length in um, and each
# MOS as (PCell, width, fingers)
CIN, CEX, COUT, CREF, CCAS = 18.4, 2.0, 5.45, 22.4, 36.5
CTANK = (70.0, 28.3)
CDEC = (28.3, 70.0)
CDAMP = (42.0, 66.0)
ROUT = (1.3, 1.4)
RDAMP = (20.0, 1.1)
RBAL_LENGTH = 0.5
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


def stack(cell, x0, y0, x1, y1, low, high, plane=None):
    """Pads on every metal from LOW to HIGH over one box, and the vias between them.

    A TopVia1 is inset for its Metal5 pad only: the TopMetal1 above it is always a
    wider bus or bar drawn by the caller. With PLANE given, the pad on the plane's
    metal goes into that list instead, as part of the VSS plane.
    """
    for level in range(low, high + 1):
        if plane is not None and level == PLANE:
            plane.append((x0, y0, x1, y1))
        else:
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

    def cmim(self, name, x, y, width, length=None):
        """A cap_cmim with its MIM from (x, y), WIDTH along x; top plate on TopMetal1, bottom plate on Metal5."""
        length = width if length is None else length
        self.place(self.device(name, "cmim", w=f"{width}u", l=f"{length}u"), x, y)
        return (x, y, x + width, y + length)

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


def rppd_ohms(width, length):
    return RPPD_SHEET * length / (width + 0.006) + 2 * RPPD_END / width


def middle(shape, axis=0):
    return (shape[axis] + shape[axis + 2]) / 2


def width(shape):
    return shape[2] - shape[0]


def height(shape):
    return shape[3] - shape[1]


def grow(shape, margin):
    return (shape[0] - margin, shape[1] - margin, shape[2] + margin, shape[3] + margin)


def via_count(level, x0, y0, x1, y1):
    """Cuts that vias() puts in a box."""
    _, size, space, _, _ = VIAS[level]
    columns = int((x1 - x0 - size + 1e-6) // (size + space)) + 1
    rows = int((y1 - y0 - size + 1e-6) // (size + space)) + 1
    return max(columns, 0) * max(rows, 0)


def contact_vias(contact):
    """Box of the Via1 row on an rppd contact."""
    return (contact[0] + 0.1, contact[1] + 0.055, contact[2] - 0.1, contact[3] - 0.055)


def clear(cell, shape, levels, margin):
    """True when no shape of the top cell on LEVELS comes within MARGIN of SHAPE."""
    x0, y0, x1, y1 = grow(shape, margin)
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) not in [METALS[level] for level in levels]:
            continue
        (a0, b0), (a1, b1) = polygon.bounding_box()
        if a0 < x1 and a1 > x0 and b0 < y1 and b1 > y0:
            return False
    return True


def landing_frame(cell, mim, sides, reach=None):
    """Metal5 strips beyond a capacitor's bottom plate on SIDES, each with a Via4 array down to
    the plane. Returns the via boxes."""
    reach = reach or {}
    plate = grow(mim, 0.6)
    found = []
    for side in sides:
        extent = reach.get(side, 1.5)
        strip = {"left": (plate[0] - extent, plate[1], plate[0], plate[3]),
                 "right": (plate[2], plate[1], plate[2] + extent, plate[3]),
                 "bottom": (plate[0], plate[1] - extent, plate[2], plate[1]),
                 "top": (plate[0], plate[3], plate[2], plate[3] + extent)}[side]
        box(cell, M5, *strip)
        inner = grow(strip, -0.1)
        vias(cell, M4, *inner)
        found.append(inner)
    return found


def frame_vias(landings):
    return sum(via_count(M4, *inner) for inner in landings)


def draw_plane(cell, outline, keep_off, pads, landings):
    """The VSS plane: the outline less a clearance round every Metal4 shape already drawn, less
    the keep-off boxes and the slits, opened so that no sliver is left, joined with the plane's
    own pads. Pieces that hold no pad are dropped, and slits are added until no part is wider
    than the kit allows without one."""
    layer, datatype = METALS[PLANE]
    foreign = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    rectangles = lambda shapes: [gdstk.rectangle(shape[:2], shape[2:]) for shape in shapes]
    cleared = gdstk.offset(foreign, PLANE_CLEARANCE, use_union=True)
    own = rectangles(pads)
    if gdstk.boolean(own, gdstk.offset(foreign, 0.6, use_union=True), "and"):
        raise kit.LayoutError("a plane pad comes within 0.6 um of another net's Metal4")
    taken = pads + landings
    slits = []
    for column in range(int((outline[2] - outline[0]) // SLIT_PITCH) + 1):
        for row in range(int((outline[3] - outline[1]) // SLIT_PITCH) + 1):
            slit_at(slits, taken, outline[0] + SLIT_PITCH / 2 + column * SLIT_PITCH,
                    outline[1] + SLIT_PITCH / 2 + row * SLIT_PITCH)

    for _ in range(40):
        sheet = gdstk.boolean(rectangles([outline]), cleared + rectangles(keep_off + slits), "not")
        sheet = gdstk.offset(sheet, -0.3, use_union=True)
        sheet = gdstk.offset(sheet, 0.3, use_union=True)
        merged = gdstk.boolean(sheet, own, "or", layer=layer, datatype=datatype)
        kept = [piece for piece in merged if any(gdstk.boolean(piece, pad, "and") for pad in own)]
        wide = too_wide(kept)
        if not wide:
            break
        added = [slit_at(slits, taken, *centre) for centre in wide]
        if not any(added):
            raise kit.LayoutError(f"plane without a slit round {wide[0]}")
    else:
        raise kit.LayoutError("plane still needs slits after 40 rounds")
    for landing in rectangles(landings):
        if gdstk.boolean(landing, kept, "not"):
            raise kit.LayoutError(f"Via4 landing at {landing.bounding_box()} is off the plane")
    cell.add(*kept)
    return kept


def slit_at(slits, taken, x, y):
    """Add a slit at (x, y), or at the nearest of a few places round it clear of TAKEN."""
    for dx, dy in ((0, 0), (4, 0), (-4, 0), (0, 4), (0, -4), (4, 4), (-4, -4), (4, -4), (-4, 4),
                   (8, 0), (-8, 0), (0, 8), (0, -8)):
        slit = (snap(x + dx - SLIT / 2), snap(y + dy - SLIT / 2), snap(x + dx + SLIT / 2), snap(y + dy + SLIT / 2))
        if all(not overlap(grow(slit, 1.0), shape) for shape in taken):
            slits.append(slit)
            return True
    return False


def too_wide(polygons):
    """Centres of the parts of a metal that the kit's Slt.c check finds without a slit."""
    import klayout.db as db

    region = db.Region()
    for polygon in polygons:
        region.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    region.merge()
    # the deck's own sizing steps, with acute corners limited as it limits them
    found = region.sized(-3000, 3).sized(-12000, 3).sized(15000, 3)
    return [((shape.bbox().left + shape.bbox().right) / 2000, (shape.bbox().bottom + shape.bbox().top) / 2000)
            for shape in found.each()]


def overlap(a, b):
    return a[0] < b[2] and a[2] > b[0] and a[1] < b[3] and a[3] > b[1]


def microstrip_inductance(width, height, thickness):
    """Inductance in pH per um of a line over its plane, from the impedance of the same
    microstrip in air (Hammerstad and Jensen), L = Z0 / c."""
    u = width / height
    t = thickness / height
    coth = 1 / math.tanh(math.sqrt(6.517 * u))
    u += t / math.pi * math.log(1 + 4 * math.e / (t * coth ** 2))
    shape = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    impedance = ETA0 / (2 * math.pi) * math.log(shape / u + math.sqrt(1 + 4 / u ** 2))
    return impedance / LIGHT


class Line:
    """One stretch of an RF route on LEVELS (lowest and highest metal), LENGTH long and WIDTH
    wide, that counts SHARE of its inductance at the port. A stack of two metals is taken as
    its lower metal alone."""

    def __init__(self, piece, levels, length, width, share):
        if length <= 0 or width <= 0:
            raise kit.LayoutError(f"route stretch '{piece}' is {length:.2f} by {width:.2f} um")
        self.piece, self.levels, self.length, self.width, self.share = piece, levels, length, width, share

    def height(self):
        metal = LAYERS[NAMES[self.levels[0]]]
        plane = LAYERS[NAMES[PLANE]]
        if self.levels[0] > PLANE:
            return metal.height - plane.top
        return plane.height - metal.top

    def per_um(self):
        return microstrip_inductance(self.width, self.height(), LAYERS[NAMES[self.levels[0]]].thickness)

    def inductance(self):
        return self.share * self.length * self.per_um()


def tapered_sheet(sheet, length, wide, narrow):
    """Resistance of a sheet that narrows evenly from WIDE to NARROW over LENGTH."""
    if abs(wide - narrow) < 1e-9:
        return sheet * length / wide
    return sheet * length * math.log(wide / narrow) / (wide - narrow)


def qr_side(qr, width, right_end, jog_y, stub, pad, pad_vias, rbal_top):
    """QR's emitter route and return, each piece as (name, ohms), the ballast left out."""
    left = right_end - width
    height = jog_y[1] - jog_y[0]
    parallel = SHEET[M2] * SHEET[M3] / (SHEET[M2] + SHEET[M3])
    landing_top = rbal_top - 0.86 - RBAL_LENGTH
    landing = (left + 0.12, landing_top - 2.0, right_end - 0.12, landing_top)
    return [
        ("QR's emitter stub, Metal2", SHEET[M2] * squares(stub[3] - jog_y[1], stub[2] - stub[0])),
        ("jog from the stub to the ballast, Metal2", SHEET[M2] * squares(middle(stub) - right_end, height)),
        ("jog along the ballast, Metal2 and Metal3, a third", parallel * squares(width / 3, height)),
        ("Via1 onto the ballast", VIA_OHMS[M1] / via_count(M1, left + 0.12, 0.055, right_end - 0.12, 0.245)),
        ("Via1 to Via3 under the ballast",
         sum(VIA_OHMS[level] / via_count(level, *grow(landing, -0.05)) for level in (M1, M2, M3))),
        ("plane from the ballast to the vss pad, Metal4",
         tapered_sheet(SHEET[M4], landing[1] - pad[3], landing[2] - landing[0], pad[2] - pad[0])),
        ("vss pad, Via4 to TopVia2", sum(VIA_OHMS[level] / count for level, count in pad_vias.items())),
    ]


def rppd_width(resistance, length):
    low, high = 0.5, 2000.0
    if resistance <= rppd_ohms(high, length):
        raise kit.LayoutError(f"no rppd of length {length} um gives {resistance:.3f} ohm")
    for _ in range(100):
        width = (low + high) / 2
        low, high = (width, high) if rppd_ohms(width, length) > resistance else (low, width)
    return (low + high) / 2


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise kit.LayoutError(f"'{text}' is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def coil_dc_resistance(name):
    """DC resistance of one coil of lna_offcore, from its l in circuits/lna.spice and the
    rdc expression of circuits/inductor.spice."""
    with open(os.path.join(ROOT, "circuits", "lna.spice")) as handle:
        found = re.findall(rf"^{name}\s.*\bl=(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise kit.LayoutError(f"circuits/lna.spice: {len(found)} lines for {name}")
    names = {"l": spice_number(found[0])}
    with open(os.path.join(ROOT, "circuits", "inductor.spice")) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+(\w+)\s*=\s*\{([-+*/(). 0-9eEa-z_]+)\}\s*$", line, re.IGNORECASE)
            if match:
                names[match.group(1).lower()] = eval(match.group(2), {"__builtins__": {}}, names)
    if "rdc" not in names:
        raise kit.LayoutError("circuits/inductor.spice: no rdc parameter")
    return names["rdc"]


def check_schematic(name, width, length):
    """Stop unless an rppd of circuits/lna_core.spice has the drawn size."""
    with open(os.path.join(ROOT, "circuits", "lna_core.spice")) as handle:
        found = re.findall(rf"^{name}\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", handle.read(), re.MULTILINE)
    if len(found) != 1 or abs(float(found[0][0]) - width) > 1e-3 or abs(float(found[0][1]) - length) > 1e-3:
        raise kit.LayoutError(f"circuits/lna_core.spice: {name} must be rppd w={width:g}u l={length:g}u")


def mid_strap_current(q1, q2, device_ma):
    """Largest current along the mid strap, from Q1's collectors to Q2's emitters."""
    events = sorted([(x + 1.85, device_ma) for x in q1] + [(x + 1.85, -2 * device_ma) for x in q2])
    running, worst = 0.0, 0.0
    for _, current in events:
        running += current
        worst = max(worst, abs(running))
    return worst


def build(library):
    LAYERS.update(kit.tech_layers())
    core = Core(library)
    c = core.cell
    row = supply_row()
    cdec_x = row["right"] + 3.0
    cdamp_x = cdec_x + CDEC[0] + 2.2
    right = cdamp_x + CDAMP[0] + 3.0
    plane = []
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
    mid = (q1[0] - 0.925, 2.0, q1[7] + 4.625, 3.6)
    for x in q1:
        box(c, M1, x - 0.925, 1.02, x + 4.625, mid[3])
        vias(c, M1, x - 0.8, 2.05, x + 4.5, mid[3] - 0.05)
    box(c, M1, mid[0], mid[1], q1[3] + 4.625, mid[3])
    box(c, M1, q1[4] - 0.925, mid[1], mid[2], mid[3])
    box(c, M2, *mid)
    for x in Q2_X:
        q2_drop = (x + 0.55, mid[1], x + 3.15, Q2_Y - 0.785)
        box(c, M2, *q2_drop)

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
        stub = (x + 1.25, band[0], x + 2.45, -0.785)
        box(c, M2, *stub)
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

    # vss pads either side of emit, down to the plane; the outside ground lands here
    vss_pads = [(trunk[0] - 10.5, BOTTOM, trunk[0] - 2.5, BOTTOM + 8.0),
                (trunk[2] + 2.5, BOTTOM, trunk[2] + 10.5, BOTTOM + 8.0)]
    for pad in vss_pads:
        pad_vias = stack(c, *pad, M4, TM2, plane)
    kit.port(c, kit.TOPMETAL2, "vss", vss_pads[0][0], BOTTOM, vss_pads[0][2], BOTTOM + 3.0)

    # shared emitter resistance, each piece weighted by the devices whose current it carries
    pieces = [
        ("device stub, Metal2", 1, SHEET[M2] * squares(stub[3] - band[1], width(stub))),
        ("stub vias, Via2 to TopVia1", 1, sum(VIA_OHMS[level] / count for level, count in stub_vias.items())),
        ("first level", 1, SHEET[TM1] * squares(pair_mid[0] - pairs[0][0] - 1.85, band[1] - band[0])),
        ("first drop", 2, SHEET[TM1] * squares((band[0] + band[1]) / 2 - middle(level2[0], 1), width(drop1[0]))),
        ("second level", 2, SHEET[TM1] * squares(quad_mid[0] - pair_mid[0], height(level2[0]))),
        ("second drop", 4, SHEET[TM1] * squares(middle(level2[0], 1) - middle(level3, 1), width(drop2[0]))),
        ("third level", 4, SHEET[TM1] * squares(centre - quad_mid[0], height(level3))),
        ("TopVia2 to the trunk", 8, VIA_OHMS[TM1] / trunk_vias),
        ("trunk, TopMetal2", 8, SHEET[TM2] * squares(middle(landing, 1) - BOTTOM - 1.5, width(trunk))),
    ]
    shared = sum(weight * ohms for _, weight, ohms in pieces) / RATIO

    # Cex beside QR under the base bus, its bottom plate on the nearest first-level pad
    core.cmim("cmim_cex", 46.0, -0.9 - CEX, CEX)
    box(c, M5, 44.0, -7.0, 45.6, -0.9 - CEX)

    # Cin from the in port to the base bus
    cin_x = -8.0 - CIN
    cin = core.cmim("cmim_cin", cin_x, -7.0 - CIN / 2, CIN)
    cin_tap = (-7.4, -3.1, -3.9, -0.7)
    box(c, M5, *cin_tap)
    vias(c, M5, -5.9, -2.5, -4.1, -1.3)
    in_line = (LEFT, -9.0, cin_x, -3.0)
    box(c, TM1, LEFT, -9.0, cin_x + 0.5, -3.0)
    box(c, TM2, *in_line)
    vias(c, TM1, LEFT + 0.5, -8.5, cin_x - 0.5, -3.5)
    kit.port(c, kit.TOPMETAL2, "in", LEFT, -9.0, LEFT + 3.0, -3.0)

    # the input's ground pad below in, down to the plane
    in_ground = (LEFT, BOTTOM + 2.0, LEFT + 8.0, BOTTOM + 10.0)
    ground_vias = {"in": stack(c, *in_ground, M4, TM2, plane)}

    # Q2 bases to the vcas line on Metal3, widened along the row, collectors up to the
    # TopMetal1 coll bar
    vcas_line = (Q2_X[0] - 1.0, 9.0, row["XMgnd2"] + 1.2, 9.8)
    vcas_row = (Q2_X[0] - 1.0, 7.4, Q2_X[-1] + 5.5, 9.8)
    box(c, M3, *vcas_line)
    box(c, M3, *vcas_row)
    coll_bar = (Q2_X[0] - 1.0, 12.0, 75.5, 14.0)
    box(c, TM1, *coll_bar)
    for x in Q2_X:
        for left in (x - 0.975, x + 3.875):
            box(c, M1, left, 9.0, left + 0.8, Q2_Y - 1.02)
            stack(c, left, 9.0, left + 0.8, 9.8, M1, M3)
        collector_strip = (x - 0.925, Q2_Y + 1.02, x + 4.625, 13.4)
        box(c, M1, *collector_strip)
        collector_vias = stack(c, x - 0.9, 12.6, x + 4.6, 13.4, M1, TM1)

    # coll up to its port
    coll = (centre - 1.5, 12.0, centre + 1.5, TOP)
    box(c, TM2, *coll)
    coll_foot = (centre - 2.5, 12.0, centre + 2.5, 17.0)
    box(c, TM1, *coll_foot)
    box(c, TM2, *coll_foot)
    coll_riser_vias = vias(c, TM1, *grow(coll_foot, -0.5))
    kit.port(c, kit.TOPMETAL2, "coll", coll[0], TOP - 3.0, coll[2], TOP)

    # Ccas, its bottom plate stitched to the plane round three sides and its top plate on a
    # wide TopMetal1 strap that feeds the vcas line at the centre of the Q2 row
    ccas = core.cmim("cmim_ccas", 31.5 - CCAS, 10.5, CCAS)
    ccas_landings = landing_frame(c, ccas, ("left", "bottom", "top"))
    box(c, TM1, 27.0, 6.8, 31.0, 12.0)
    # Three stacks between the Q2 bases, the centre one counted in the estimate
    feeds = [(Q2_X[index] + 4.9, 4.4, Q2_X[index + 1] - 1.2, 8.3) for index in range(3)]
    vcas_feed = feeds[1]
    vcas_strap = (27.0, 0.8, feeds[-1][2] + 0.5, 8.8)
    box(c, TM1, *vcas_strap)
    for feed in feeds:
        vcas_vias = stack(c, *feed, M3, TM1)

    # Cout and Rout, out up to its port
    cout = core.cmim("cmim_cout", 75.0, 10.2, COUT)
    out = (76.7 + COUT, 11.0, 81.0 + COUT, TOP)
    box(c, M5, 75.6 + COUT, 11.0, out[0] + 2.5, 14.5)
    vias(c, M5, out[0] + 0.5, 11.5, out[0] + 2.3, 14.0)
    box(c, TM2, *out)
    vias(c, TM1, out[0] + 0.5, 11.5, out[2] - 0.5, 14.5)
    box(c, TM1, out[0], 11.0, out[2], 15.0)
    kit.port(c, kit.TOPMETAL2, "out", out[0], TOP - 3.0, out[2], TOP)

    # the output's ground pad left of out, where the next stage's ground lands
    out_ground = (out[0] - 12.0, TOP - 8.0, out[0] - 4.0, TOP)
    ground_vias["out"] = stack(c, *out_ground, M4, TM2, plane)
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
    qr_stub = (qr + 0.55, -12.35, qr + 3.15, -0.785)
    box(c, M2, *qr_stub)

    # ballast, N times the DC resistance in a Q1 device's emitter path less QR's own route
    # and return. The rppd contacts alone give 2 x 35 ohm um / w, so the ballast is one wide
    # unit of the shortest body the kit allows, fed along its width by a Metal2 and Metal3 jog.
    ls_dc = coil_dc_resistance("XLS")
    target = RATIO * (ls_dc + shared)
    ballast_right = qr - 1.3
    jog_y = (-12.35, -9.2)
    rbal_top = -12.0
    ballast_width = 40.0
    for _ in range(30):
        qr_pieces = qr_side(qr, ballast_width, ballast_right, jog_y, qr_stub, vss_pads[0], pad_vias, rbal_top)
        ballast_width = rppd_width(target - sum(ohms for _, ohms in qr_pieces), RBAL_LENGTH)
    ballast_width = snap(ballast_width)
    qr_pieces = qr_side(qr, ballast_width, ballast_right, jog_y, qr_stub, vss_pads[0], pad_vias, rbal_top)
    ballast = rppd_ohms(ballast_width, RBAL_LENGTH)
    check_schematic("XRbal", ballast_width, RBAL_LENGTH)
    ballast_x = ballast_right - ballast_width
    box(c, M2, ballast_x, jog_y[0], qr_stub[2], jog_y[1])
    box(c, M3, ballast_x, jog_y[0], ballast_right - 0.1, jog_y[1])
    vias(c, M2, ballast_x + 0.05, jog_y[0] + 0.05, ballast_right - 0.15, jog_y[1] - 0.05)
    bottom, top = core.rppd("rppd_ballast", ballast_x, rbal_top - 0.43 - RBAL_LENGTH, ballast_width, RBAL_LENGTH)
    if vias(c, M1, *contact_vias(top)) != via_count(M1, *contact_vias(top)):
        raise kit.LayoutError("ballast contact vias differ from the count in its estimate")
    ballast_landing = (bottom[0] + 0.1, bottom[1] - 2.0, bottom[2] - 0.1, bottom[1])
    box(c, M1, bottom[0], ballast_landing[1], bottom[2], bottom[3])
    stack(c, *ballast_landing, M1, M4, plane)
    qr_pieces.insert(4, ("ballast, rppd w = %.3f um, l = %.2f um" % (ballast_width, RBAL_LENGTH), ballast))
    mirror = {"ls_dc": ls_dc, "shared": shared, "target": target, "pieces": pieces,
              "qr_pieces": qr_pieces, "ballast": ballast, "ballast_width": ballast_width}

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

    # Cref, ref from its top plate down to the track, its bottom plate stitched to the plane
    cref = core.cmim("cmim_cref", row["XMiref"], -7.0, CREF)
    box(c, TM1, 107.0, -12.0, 116.0, -4.0)
    stack(c, 107.5, -11.5, 110.0, -9.5, M2, M5)
    vias(c, M5, 107.6, -11.4, 109.9, -9.6)
    box(c, M2, 107.5, ref_track[1], 108.5, -9.5)
    cref_landings = landing_frame(c, cref, ("right", "top"), reach={"top": 1.95})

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
    vdda_drop = (row["right"] - 4.0, -7.9, row["right"] - 1.0, 20.0)
    box(c, M2, x0 + 2.0, -7.4, vdda_drop[2], -6.8)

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

    # tank supply decoupling. LD's cold end lands on the vtank pad over Ctank, which closes
    # the tank's RF loop on the plane beside the coll port.
    ctank = core.cmim("cmim_ctank", 91.0, 18.5, *CTANK)
    ctank_landings = landing_frame(c, ctank, ("left", "right", "top"))
    vtank_pad = (ctank[0] + 0.5, 30.0, ctank[0] + 5.3, TOP)
    box(c, TM2, *vtank_pad)
    vtank_pad_vias = vias(c, TM1, vtank_pad[0] + 0.5, vtank_pad[1] + 0.5, vtank_pad[2] - 0.5, ctank[3] - 0.65)
    kit.port(c, kit.TOPMETAL2, "vtank", vtank_pad[0], TOP - 3.0, vtank_pad[2], TOP)

    # VDDA decoupling on the pin side, Cdec beside the header's drop with the vdda pad over
    # its upper end. Cdamp and Rdamp damp the resonance of Cdec with a long supply feed.
    cdec = core.cmim("cmim_cdec", cdec_x, BOTTOM + 3.5, *CDEC)
    cdec_landings = landing_frame(c, cdec, ("left", "bottom", "top"))
    vdda_pad = (cdec[0] + 0.5, cdec[3] - 16.8, cdec[0] + 5.3, TOP)
    box(c, TM2, *vdda_pad)
    vdda_pad_vias = vias(c, TM1, vdda_pad[0] + 0.5, vdda_pad[1] + 0.5, vdda_pad[2] - 0.5, cdec[3] - 0.65)
    kit.port(c, kit.TOPMETAL2, "vdda", vdda_pad[0], TOP - 3.0, vdda_pad[2], TOP)
    cdamp = core.cmim("cmim_cdamp", cdamp_x, BOTTOM + 3.5, *CDAMP)
    box(c, TM1, vdda_drop[2], 0.0, cdec[0] + 1.0, vdda_drop[3])
    box(c, TM1, cdec[2] - 1.0, 20.0, cdamp[0] + 1.0, 40.0)
    box(c, TM1, *grow(vdda_drop, 0.5))
    stack(c, vdda_drop[0], -7.6, vdda_drop[2], -6.3, M2, TM1)
    bottom, top = core.rppd("rppd_rdamp", cdamp_x + 11.0, cdamp[3] + 2.0, *RDAMP)
    box(c, M5, bottom[0], cdamp[3], bottom[2], bottom[3])
    stack(c, bottom[0], cdamp[3] + 0.8, bottom[2], bottom[3], M1, M5)
    rdamp_landing = (top[0] + 0.1, top[1], top[2] - 0.1, top[3] + 1.6)
    box(c, M1, top[0], top[1], top[2], rdamp_landing[3])
    stack(c, *rdamp_landing, M1, M4, plane)

    # ring stitched to the plane wherever Metal3 and Metal4 are free
    stitches = 0
    for x in range(int(LEFT) + 2, int(right) - 4, 6):
        for y0, y1 in ((BOTTOM, BOTTOM + RING), (TOP - RING, TOP)):
            if clear(c, (x, y0, x + 3.0, y1), (M3, M4), 0.9):
                stack(c, x, y0, x + 3.0, y1, M2, M4, plane)
                stitches += 1
    for y in range(int(BOTTOM) + 4, int(TOP) - 4, 6):
        for x0, x1 in ((LEFT, LEFT + RING), (right - RING, right)):
            # the right-hand ring is open on Metal2 where iref leaves
            if x0 > 0 and y < -4.5 and y + 3.0 > -11.0:
                continue
            if clear(c, (x0, y, x1, y + 3.0), (M3, M4), 0.9):
                stack(c, x0, y, x1, y + 3.0, M2, M4, plane)
                stitches += 1

    # VSS plane, kept off the plates of Cin, Cex and Cout, whose nets would gain capacitance
    keep_off = [grow(cin, 1.4), (cin_tap[0] - 0.8, cin_tap[1] - 0.8, cin_tap[2] + 0.8, cin_tap[3] + 0.8),
                (43.2, -7.8, 49.4, 0.5), grow(cout, 1.4)]
    draw_plane(c, (LEFT, BOTTOM, right, TOP), keep_off, plane,
               ccas_landings + cref_landings + ctank_landings + cdec_landings)

    # RF routes from each port to its devices, every stretch from the drawn shapes. A bus that
    # feeds devices along its length counts a third of that length, and parallel branches
    # divide their stretch by their number.
    q1_base = q1[0] - 0.975 + 0.4
    routes = {
        "in": [
            Line("in port to Cin, TopMetal2 on TopMetal1", (TM1, TM2), width(in_line), height(in_line), 1),
            Line("Cin's tap, Metal5", (M5, M5), middle(cin_tap) - cin_tap[0], height(cin_tap), 1),
            Line("base bus to the first device, TopMetal1", (TM1, TM1), q1_base - middle(cin_tap),
                 base_bus[3] - base_bus[1], 1),
            Line("base bus along the row, a third", (TM1, TM1), q1[-1] - q1[0], base_bus[3] - base_bus[1], 1 / 3),
        ],
        "emit": [
            Line("device stub, Metal2 under the plane", (M2, M2), stub[3] - (band[0] + band[1]) / 2, width(stub), 1 / 8),
            Line("first level, TopMetal1", (TM1, TM1), pair_mid[0] - pairs[0][0] - 1.85, band[1] - band[0], 1 / 8),
            Line("first drop", (TM1, TM1), (band[0] + band[1]) / 2 - middle(level2[0], 1), width(drop1[0]), 1 / 4),
            Line("second level", (TM1, TM1), quad_mid[0] - pair_mid[0], height(level2[0]), 1 / 4),
            Line("second drop", (TM1, TM1), middle(level2[0], 1) - middle(level3, 1), width(drop2[0]), 1 / 2),
            Line("third level", (TM1, TM1), centre - quad_mid[0], level3[3] - level3[1], 1 / 2),
            Line("trunk, TopMetal2 on TopMetal1", (TM1, TM2), middle(level3, 1) - BOTTOM, width(trunk), 1),
        ],
        "coll": [
            Line("coll bar, each half a third, halves in parallel", (TM1, TM1), centre - Q2_X[0] - 1.85,
                 coll_bar[3] - coll_bar[1], 1 / 6),
            Line("riser, TopMetal2", (TM2, TM2), TOP - middle(coll_bar, 1), coll[2] - coll[0], 1),
        ],
        "out": [
            Line("coll bar to Cout, TopMetal1", (TM1, TM1), cout[0] - centre, coll_bar[3] - coll_bar[1], 1),
            Line("riser, TopMetal2", (TM2, TM2), TOP - middle(coll_bar, 1), out[2] - out[0], 1),
        ],
    }
    vcas_lines = [
        Line("strap from Ccas, TopMetal1", (TM1, TM1), middle(vcas_feed) - ccas[2], vcas_strap[3] - vcas_strap[1], 1),
        Line("vcas line, each half a third, halves in parallel", (M3, M3), middle(vcas_feed) - Q2_X[0] + 0.575,
             vcas_row[3] - vcas_row[1], 1 / 6),
    ]

    # RF returns and feeds, each as (name, resistance, inductance)
    def array_ohms(counts):
        return sum(VIA_OHMS[level] / count for level, count in counts.items())

    returns = [
        ("Ccas's bottom plate, Via4 to the plane", VIA_OHMS[M4] / frame_vias(ccas_landings), 0.0),
        ("Ccas's top plate to Q2's bases (vcas feed)",
         SHEET[TM1] * squares(middle(vcas_feed) - ccas[2], vcas_strap[3] - vcas_strap[1])
         + array_ohms(vcas_vias) / len(feeds),
         sum(line.inductance() for line in vcas_lines)),
        ("Ctank's bottom plate, Via4 to the plane", VIA_OHMS[M4] / frame_vias(ctank_landings), 0.0),
        ("vtank pad to Ctank's top plate, TopVia2", VIA_OHMS[TM1] / vtank_pad_vias, 0.0),
        ("Cdec's bottom plate, Via4 to the plane", VIA_OHMS[M4] / frame_vias(cdec_landings), 0.0),
        ("vdda pad to Cdec's top plate, TopVia2", VIA_OHMS[TM1] / vdda_pad_vias, 0.0),
        ("Cref's bottom plate, Via4 to the plane", VIA_OHMS[M4] / frame_vias(cref_landings), 0.0),
        ("vss pad, Via4 to TopVia2 (each of two)", array_ohms(pad_vias), 0.0),
        ("in's ground pad, Via4 to TopVia2", array_ohms(ground_vias["in"]), 0.0),
        ("out's ground pad, Via4 to TopVia2", array_ohms(ground_vias["out"]), 0.0),
    ]

    # DC paths above 1 mA, each as (path, layer, current in mA, width in um or cut count)
    device_ma = DEVICE_MA * CURRENT_MARGIN
    strap = mid_strap_current(q1, Q2_X, device_ma)
    conductance = {level: (mid[3] - mid[1]) / SHEET[level] for level in (M1, M2)}
    paths = [(f"mid strap, {NAMES[level]} share", NAMES[level], strap * share / sum(conductance.values()),
              mid[3] - mid[1]) for level, share in conductance.items()]
    paths += [
        ("Q2 emitter drop", "Metal2", 2 * device_ma, width(q2_drop)),
        ("Q2 collector strip", "Metal1", 2 * device_ma, width(collector_strip)),
    ]
    paths += [(f"Q2 collector stack, {VIA_NAMES[level]}", VIA_NAMES[level], 2 * device_ma, count)
              for level, count in collector_vias.items()]
    paths += [
        ("coll bar, each half", "TopMetal1", 4 * device_ma, coll_bar[3] - coll_bar[1]),
        ("coll bar to riser", "TopVia2", 8 * device_ma, coll_riser_vias),
        ("coll riser", "TopMetal2", 8 * device_ma, coll[2] - coll[0]),
        ("emitter tree, first drop", "TopMetal1", 2 * device_ma, width(drop1[0])),
        ("emitter tree, second level", "TopMetal1", 2 * device_ma, height(level2[0])),
        ("emitter tree, second drop", "TopMetal1", 4 * device_ma, width(drop2[0])),
        ("emitter tree, third level", "TopMetal1", 4 * device_ma, level3[3] - level3[1]),
        ("emitter tree to trunk", "TopVia2", 8 * device_ma, trunk_vias),
        ("emitter trunk", "TopMetal2", 8 * device_ma, trunk[2] - trunk[0]),
    ]
    mirror.update(routes=routes, vcas=vcas_lines, returns=returns, paths=paths, stitches=stitches)
    return core, mirror


def routes_text(routes, shared):
    inductance = {name: sum(line.inductance() for line in lines) for name, lines in routes.items()}
    return "\n".join([
        "* generated by layout/lna_core.py, do not edit",
        "* drawn routes between the core's RF ports and their coils, estimated in doc/layout.md",
        f"Lroute_in in_coil in {{route_scale*{inductance['in']:.1f}p}}",
        f"Lroute_emit emit emit_route {{route_scale*{inductance['emit']:.1f}p}}",
        f"Rroute_emit emit_route emit_coil {{route_scale*{shared:.3f}}}",
        f"Lroute_coll coll_coil coll {{route_scale*{inductance['coll']:.1f}p}}",
        f"Lroute_out out rfout {{route_scale*{inductance['out']:.1f}p}}",
    ]) + "\n"


def report(mirror):
    """Print the estimates and the current densities; returns the paths over the limit."""
    for name, lines in list(mirror["routes"].items()) + [("vcas feed", mirror["vcas"])]:
        total = sum(line.inductance() for line in lines)
        print(f"route {name}: {total:.1f} pH")
        for line in lines:
            print(f"  {line.piece}: {line.length:.1f} um long, {line.width:.2f} um wide, "
                  f"{line.height():.2f} um from the plane, {line.per_um():.3f} pH/um, "
                  f"counted x {line.share:.3f}: {line.inductance():.1f} pH")
    for name, ohms, inductance in mirror["returns"]:
        print(f"return {name}: {ohms * 1e3:.0f} mohm, {inductance:.1f} pH")
    print(f"plane stitched to the ring at {mirror['stitches']} places")

    print(f"LS DC resistance (coil model): {mirror['ls_dc'] * 1e3:.1f} mohm, carries {RATIO} of {RATIO} devices")
    for name, weight, ohms in mirror["pieces"]:
        print(f"  {name}: {ohms * 1e3:.1f} mohm, carries {weight} of {RATIO} devices")
    print(f"shared emitter route: {mirror['shared'] * 1e3:.0f} mohm")
    print(f"Q1 side: {RATIO} x ({mirror['ls_dc']:.3f} + {mirror['shared']:.3f}) = {mirror['target']:.3f} ohm")
    for name, ohms in mirror["qr_pieces"]:
        print(f"  {name}: {ohms * 1e3:.1f} mohm")
    print(f"QR side: {sum(ohms for _, ohms in mirror['qr_pieces']):.3f} ohm, "
          f"ballast {mirror['ballast']:.3f} ohm, rppd w={mirror['ballast_width']:.3f}u l={RBAL_LENGTH}u")

    over = []
    for path, layer, current, size in mirror["paths"]:
        cut = layer.startswith(("Via", "TopVia"))
        density = current / size
        limit = LAYERS[layer].current
        unit = "mA per cut" if cut else "mA/um"
        print(f"density {path}: {current:.2f} mA on {size:g} {'cuts' if cut else 'um'} of {layer}, "
              f"{density:.3f} {unit} against {limit:g}, {100 * density / limit:.0f}%")
        if density > DENSITY_LIMIT * limit:
            over.append(path)
    return over


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("gds", help="GDS file to write")
    arguments.add_argument("--routes", default=ROUTES, help="route models to write (default: %(default)s)")
    options = arguments.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core, mirror = build(library)
    library.add(core.cell)
    kit.check_ports(core.cell, PORTS)
    over = report(mirror)
    if over:
        raise SystemExit(f"current density above {DENSITY_LIMIT:.0%} of the kit's limit in: {', '.join(over)}")
    long_returns = [name for name, ohms, inductance in mirror["returns"]
                    if ohms > RETURN_OHMS or inductance > RETURN_PH]
    if long_returns:
        raise SystemExit(f"RF return above {RETURN_OHMS} ohm or {RETURN_PH} pH in: {', '.join(long_returns)}")

    os.makedirs(os.path.dirname(os.path.abspath(options.gds)), exist_ok=True)
    library.write_gds(options.gds)
    with open(options.routes, "w") as handle:
        handle.write(routes_text(mirror["routes"], mirror["shared"]))
    print(f"wrote {options.gds} and {options.routes}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing margin of a built GDS."""

import argparse
import math
import os
import sys

import numpy as np
from scipy import ndimage

import klayout.db as db

# Layers as the kit's KLayout DRC deck defines them.
# An N+ area is Activ without pSD or nSD:block, in p-well (outside NWell and
# PWell:block); this is the deck's nact_fet, so it takes in MOS channels and
# npn collector contacts alike. A substrate tie is Activ under pSD in p-well,
# the deck's ptap.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layer, width it exceeds, parallel run it exceeds, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Neighbours are searched this far beyond each rule's space, so a margin above
# it prints as this value, a lower bound.
MARGIN_WINDOW = 10.0

# Distance grid. Every point of a shape at least one pixel wide lies within
# sqrt(2) pixels of a pixel centre inside it, so the tie distance is within
# sqrt(2) * GRID of the true one (0.071 um at 0.05 um).
GRID = 0.05
MAX_PIXELS = 40_000_000


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: file not found")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def required(layout, top, layer, name, path):
    shapes = region(layout, top, layer)
    if shapes.is_empty():
        raise RuleError(f"{path}: no {name} ({layer[0]}/{layer[1]}) in {top.name}")
    return shapes


def rasterize(shapes, origin, pitch, shape):
    """Pixels whose centre lies in a shape; a shape that covers no centre marks the pixel at its centre."""
    mask = np.zeros(shape, dtype=bool)
    x0, y0 = origin
    for polygon in shapes.each():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            left = math.ceil((box.left - x0) / pitch - 0.5)
            right = math.floor((box.right - x0) / pitch - 0.5)
            bottom = math.ceil((box.bottom - y0) / pitch - 0.5)
            top = math.floor((box.top - y0) / pitch - 0.5)
            if right < left or top < bottom:
                centre = box.center()
                mask[int((centre.y - y0) / pitch), int((centre.x - x0) / pitch)] = True
                continue
            if part.is_box():
                mask[bottom:top + 1, left:right + 1] = True
                continue
            columns = np.arange(left, right + 1)
            rows = np.arange(bottom, top + 1)
            for row in rows:
                y = y0 + (row + 0.5) * pitch
                for column in columns:
                    if part.inside(db.Point(round(x0 + (column + 0.5) * pitch), round(y))):
                        mask[row, column] = True
    return mask


def tie_distance(layout, top, path):
    """Largest distance in um from any point of an N+ area outside a well to a substrate tie."""
    activ = required(layout, top, ACTIV, "Activ", path)
    psd = required(layout, top, PSD, "pSD", path)
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        raise RuleError(f"{path}: no N+ area outside an n-well, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError(f"{path}: no substrate tie (Activ under pSD outside an n-well)")

    dbu = layout.dbu
    window = (nplus + ties).bbox()
    pitch = round(GRID / dbu)
    while (window.width() / pitch + 2) * (window.height() / pitch + 2) > MAX_PIXELS:
        pitch *= 2
    origin = (window.left // pitch * pitch - pitch, window.bottom // pitch * pitch - pitch)
    shape = (int((window.top - origin[1]) / pitch) + 2, int((window.right - origin[0]) / pitch) + 2)

    tie_mask = rasterize(ties, origin, pitch, shape)
    nplus_mask = rasterize(nplus, origin, pitch, shape)
    distance = ndimage.distance_transform_edt(~tie_mask, sampling=pitch * dbu)
    worst = np.unravel_index(np.argmax(np.where(nplus_mask, distance, -1.0)), shape)
    print(f"tie distance: grid {pitch * dbu:g} um, error at most {math.sqrt(2) * pitch * dbu:.3f} um, "
          f"worst at ({(origin[0] + (worst[1] + 0.5) * pitch) * dbu:.2f}, "
          f"{(origin[1] + (worst[0] + 0.5) * pitch) * dbu:.2f})", file=sys.stderr)
    return float(distance[worst])


def wide_spacing_margin(layout, top, path):
    """Smallest space minus rule over the wide-metal rules, in um, capped at MARGIN_WINDOW."""
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    if all(shapes.is_empty() for shapes in metals.values()):
        raise RuleError(f"{path}: no shapes on Metal1 to Metal5 or TopMetal2")

    dbu = layout.dbu
    margin = MARGIN_WINDOW
    worst = None
    for rule, name, width, run, space in WIDE_RULES:
        metal = metals[name]
        if metal.is_empty():
            continue
        wide = metal - region(layout, top, INDUCTOR) if name == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = wide.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Shielding is off, because a wide line's own edge in `metal` would
        # otherwise shield it from its neighbour.
        pairs = metal.separation_check(wide, round((space + MARGIN_WINDOW) / dbu), False,
                                       db.Metrics.Projection, None, round((run + 0.001) / dbu), None, False)
        for pair in pairs.each():
            found = pair.distance() * dbu - space
            if found < margin:
                margin, worst = found, (rule, pair.bbox().center())
    if worst:
        rule, centre = worst
        print(f"wide spacing: worst is {rule} at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f})", file=sys.stderr)
    else:
        print(f"wide spacing: no wide line has a neighbour within {MARGIN_WINDOW:g} um of its rule, "
              f"so the margin is at least that", file=sys.stderr)
    return margin


def check_netlist(path, layout, top):
    """Stop unless the netlist defines the GDS's top cell and every one of its ports is labelled there."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: netlist not found")
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    ports = None
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == top.name:
            ports = [field for field in fields[2:] if "=" not in field]
    if ports is None:
        raise RuleError(f"{path}: no .subckt {top.name}, so the GDS is not the cell simulated")
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RuleError(f"{top.name}: ports {', '.join(missing)} of the netlist have no label in the GDS")


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("gds", nargs="?", default="build/gds/lna_core.gds")
    arguments.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                           help="netlist whose subcircuit the GDS must match (default $SIGNOFF_NETLIST)")
    options = arguments.parse_args()
    try:
        layout, top = load(options.gds, options.cell)
        if options.netlist:
            check_netlist(options.netlist, layout, top)
        distance = tie_distance(layout, top, options.gds)
        margin = wide_spacing_margin(layout, top, options.gds)
    except RuleError as error:
        sys.exit(f"layout_rules: {error}")
    print(f"tie_distance_max_um = {distance:.3f}")
    print(f"wide_spacing_margin_um = {margin:.3f}")


if __name__ == "__main__":
    main()

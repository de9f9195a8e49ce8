#!/usr/bin/env python3
"""Layout of lna_shifter (circuits/lna_shifter.spice)."""

import argparse
import os
import sys

import gdstk

import kit

PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}

# wiring rules in um
CONT = 0.16
VIA = 0.19
BAR = 0.26
STUB = 0.26
TRACK = 0.3
TRACK_PITCH = 0.6

# heights above the active area of the drain bar, the gate strap and its bar
DRAIN_BAR = 0.26
GATE_STRAP = 0.84
GATE_BAR = 0.86

# ThickGateOx, which kit.py does not name
THICK_OXIDE = (44, 0)

# rails
RAIL_GAP = 0.9
RAIL = 1.0


def device_cell(library, name, model, w, l, ng):
    """One kit MOS PCell with its fingers wired: sources down to RAIL_GAP below
    the active area, drains to a bar above it, gates to a contacted strap above that.

    Returns the cell and its extents (active height, width, drain and gate bar y).
    """
    if model not in PCELLS:
        raise kit.LayoutError(f"{name}: no PCell for {model}")
    device = kit.pcell(library, f"{name}_device", PCELLS[model], w=w, l=l, ng=str(ng))

    # Take the labels and pin shapes out of the PCell, so that only the block's
    # own ports name nets.
    device.remove(*device.labels)
    device.remove(*[shape for shape in device.polygons if shape.datatype == kit.PIN_DATATYPE])

    def boxes(layer):
        found = {tuple(round(v, 4) for v in shape.bounding_box()[0] + shape.bounding_box()[1])
                 for shape in device.polygons if (shape.layer, shape.datatype) == layer}
        return sorted(found)

    active = boxes(kit.ACTIV)
    stripes = boxes(kit.METAL1)
    gates = boxes(kit.GATPOLY)
    if not active or len(stripes) != ng + 1 or len(gates) != ng:
        raise kit.LayoutError(f"{name}: {model} PCell has {len(stripes)} metal stripes and "
                              f"{len(gates)} gates for ng={ng}")
    width = max(box[2] for box in active)
    height = max(box[3] for box in active)

    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))

    # sources down to the rail, drains up to their bar
    for index, (x0, _, x1, _) in enumerate(stripes):
        if index % 2 == 0:
            kit.rectangle(cell, kit.METAL1, x0, -RAIL_GAP, x1, 0.0)
        else:
            kit.rectangle(cell, kit.METAL1, x0, height, x1, height + DRAIN_BAR + BAR)
    kit.rectangle(cell, kit.METAL1, 0.0, height + DRAIN_BAR, width, height + DRAIN_BAR + BAR)

    # gate strap, one contact a finger
    strap_low = height + GATE_STRAP
    strap_high = strap_low + CONT + 2 * 0.07
    for x0, _, x1, y1 in gates:
        kit.rectangle(cell, kit.GATPOLY, x0, y1, x1, strap_low)
        centre = (x0 + x1) / 2
        kit.rectangle(cell, kit.CONT, centre - CONT / 2, strap_low + 0.07,
                      centre + CONT / 2, strap_low + 0.07 + CONT)
    kit.rectangle(cell, kit.GATPOLY, 0.0, strap_low, width, strap_high)
    kit.rectangle(cell, kit.METAL1, 0.0, height + GATE_BAR, width, height + GATE_BAR + BAR)

    library.add(cell)
    extents = {
        "height": height,
        "width": width,
        "drain": height + DRAIN_BAR + BAR / 2,
        "gate": height + GATE_BAR + BAR / 2,
    }
    return cell, extents


# name: model, w, l, ng, drain net, gate net
DEVICES = {
    "XNI": ("sg13_lv_nmos", "2u", "0.13u", 2, "in_b", "in"),
    "XPI": ("sg13_lv_pmos", "4u", "0.13u", 2, "in_b", "in"),
    "XNB": ("sg13_lv_nmos", "4u", "0.13u", 4, "in_buf", "in_b"),
    "XPB": ("sg13_lv_pmos", "8u", "0.13u", 4, "in_buf", "in_b"),
    "XN1": ("sg13_hv_nmos", "16u", "0.45u", 4, "latch_b", "in_buf"),
    "XN2": ("sg13_hv_nmos", "8u", "0.45u", 2, "latch", "in_b"),
    "XP1": ("sg13_hv_pmos", "2u", "0.4u", 1, "latch_b", "latch"),
    "XP2": ("sg13_hv_pmos", "2u", "0.4u", 1, "latch", "latch_b"),
    "XN3": ("sg13_hv_nmos", "16u", "0.45u", 4, "out", "in_b"),
    "XP3": ("sg13_hv_pmos", "24u", "0.4u", 8, "out", "latch_b"),
    "XN4": ("sg13_hv_nmos", "48u", "0.45u", 12, "out_b", "in_buf"),
    "XP4": ("sg13_hv_pmos", "16u", "0.4u", 4, "out_b", "latch"),
}

# nMOS under pMOS, inverters on VDDD first; the drains in a column share a net
COLUMNS = [("XNI", "XPI"), ("XNB", "XPB"), ("XN2", "XP2"), ("XN1", "XP1"), ("XN3", "XP3"), ("XN4", "XP4")]
LV_COLUMNS = 2

# channel tracks on Metal3, bottom up
TRACKS = ["in", "in_b", "in_buf", "latch", "latch_b", "out", "out_b"]

PORTS = ["in", "out", "out_b", "vddd", "vdda", "vss"]

EDGE = 1.5
COLUMN_GAP = 1.2
COLUMN_MIN = 2.0
# The VDDD and VDDA n-wells and the thick-oxide edge sit in this gap.
WELL_GAP = 4.0
STUB_OFFSETS = (0.35, 1.0, 1.65)
# NW.e1 asks 0.62 um of n-well around a tie under thick oxide
WELL_TIE_MARGIN = 0.7
CHANNEL_MARGIN = 0.55


def via(cell, layer, x, y):
    kit.rectangle(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stub(cell, x, y_from, y_to, bars, track):
    """Metal2 line at x between two heights, with Via1 onto each M1 bar and Via2 onto the track."""
    low, high = min(y_from, y_to), max(y_from, y_to)
    kit.rectangle(cell, kit.METAL2, x - STUB / 2, low - 0.15, x + STUB / 2, high + 0.15)
    for y in bars:
        via(cell, kit.VIA1, x, y)
    via(cell, kit.VIA2, x, track)


def bar_reach(cell, left, right, y, x):
    """Extend an M1 bar sideways so that it covers a via at x."""
    if x + 0.2 > right:
        kit.rectangle(cell, kit.METAL1, right - 0.1, y - BAR / 2, x + 0.2, y + BAR / 2)
    if x - 0.2 < left:
        kit.rectangle(cell, kit.METAL1, x - 0.2, y - BAR / 2, left + 0.1, y + BAR / 2)


def build(library):
    top = gdstk.Cell("lna_shifter")
    devices = {name: device_cell(library, name, *DEVICES[name][:4]) for name in DEVICES}

    # channel heights
    n_bar_top = max(devices[n][1]["gate"] + BAR / 2 for n, _ in COLUMNS)
    track_y = {net: n_bar_top + CHANNEL_MARGIN + TRACK / 2 + index * TRACK_PITCH
               for index, net in enumerate(TRACKS)}
    channel_top = max(track_y.values()) + TRACK / 2 + CHANNEL_MARGIN
    p_base = channel_top + max(devices[p][1]["gate"] + BAR / 2 for _, p in COLUMNS)

    # columns
    x = EDGE
    track_x = {net: [] for net in TRACKS}
    spans = []
    for index, (n_name, p_name) in enumerate(COLUMNS):
        if index == LV_COLUMNS:
            x += WELL_GAP - COLUMN_GAP
        n_cell, n_size = devices[n_name]
        p_cell, p_size = devices[p_name]
        top.add(gdstk.Reference(n_cell, (x, 0.0)))
        top.add(gdstk.Reference(p_cell, (x, p_base), x_reflection=True))
        n_drain, n_gate = n_size["drain"], n_size["gate"]
        p_drain, p_gate = p_base - p_size["drain"], p_base - p_size["gate"]
        drain_net, n_gate_net = DEVICES[n_name][4:]
        p_gate_net = DEVICES[p_name][5]
        if DEVICES[p_name][4] != drain_net:
            raise kit.LayoutError(f"{n_name} and {p_name} do not share a drain net")

        x_drain, x_n_gate, x_p_gate = (x + offset for offset in STUB_OFFSETS)
        stub(top, x_drain, n_drain, p_drain, (n_drain, p_drain), track_y[drain_net])
        track_x[drain_net].append(x_drain)
        if n_gate_net == p_gate_net:
            stub(top, x_n_gate, n_gate, p_gate, (n_gate, p_gate), track_y[n_gate_net])
            track_x[n_gate_net].append(x_n_gate)
            reach = x_n_gate
        else:
            stub(top, x_n_gate, n_gate, track_y[n_gate_net], (n_gate,), track_y[n_gate_net])
            stub(top, x_p_gate, p_gate, track_y[p_gate_net], (p_gate,), track_y[p_gate_net])
            track_x[n_gate_net].append(x_n_gate)
            track_x[p_gate_net].append(x_p_gate)
            reach = x_p_gate
        for size, bars in ((n_size, (n_drain, n_gate)), (p_size, (p_drain, p_gate))):
            for y in bars:
                bar_reach(top, x, x + size["width"], y, reach)

        width = max(n_size["width"], p_size["width"], COLUMN_MIN)
        spans.append((x, x + width))
        x += width + COLUMN_GAP
    right = x - COLUMN_GAP + EDGE
    lv_right = spans[LV_COLUMNS - 1][1]
    hv_left = spans[LV_COLUMNS][0]
    oxide_left = hv_left - 1.2

    # channel tracks, with in at the left edge and the outputs at the right
    track_x["in"].append(0.0)
    track_x["out"].append(right)
    track_x["out_b"].append(right)
    for net, xs in track_x.items():
        y = track_y[net]
        kit.rectangle(top, kit.METAL3, max(min(xs) - 0.15, 0.0), y - TRACK / 2,
                      min(max(xs) + 0.15, right), y + TRACK / 2)

    # substrate ties, split at the thick-oxide edge
    rail_low, rail_high = -RAIL_GAP - RAIL, -RAIL_GAP
    for name, x0, x1 in (("vss_tie_lv", 0.5, oxide_left - 0.5), ("vss_tie_hv", oxide_left + 0.5, right - 0.5)):
        tie = kit.pcell(library, name, "ptap1", w=f"{x1 - x0:.2f}u", l=f"{RAIL:.2f}u")
        tie.remove(*tie.labels)
        top.add(gdstk.Reference(tie, (x0, rail_low)))
    kit.rectangle(top, kit.METAL1, 0.0, rail_low, right, rail_high)

    # n-wells and their ties, VDDD on the left and VDDA on the right
    well_low = p_base - max(size["height"] for _, size in (devices[p] for _, p in COLUMNS)) - 1.0
    tie_low, tie_high = p_base + RAIL_GAP, p_base + RAIL_GAP + RAIL
    wells = (("vddd", spans[0][0] - 0.6, lv_right + 0.6, 0.0, lv_right + 0.6),
             ("vdda", hv_left - 0.9, spans[-1][1] + 0.9, hv_left - 0.9, right))
    for net, x0, x1, rail_x0, rail_x1 in wells:
        kit.rectangle(top, kit.NWELL, x0, well_low, x1, tie_high + WELL_TIE_MARGIN)
        tie = kit.pcell(library, f"{net}_tie", "ntap1", w=f"{x1 - x0 - 2 * WELL_TIE_MARGIN:.2f}u", l=f"{RAIL:.2f}u")
        tie.remove(*tie.labels)
        top.add(gdstk.Reference(tie, (x0 + WELL_TIE_MARGIN, tie_low)))
        kit.rectangle(top, kit.METAL1, rail_x0, tie_low, rail_x1, tie_high)

    # thick oxide over the whole VDDA side
    kit.rectangle(top, THICK_OXIDE, oxide_left, rail_low - 0.5, right, tie_high + WELL_TIE_MARGIN + 0.6)

    # ports at the edges
    kit.port(top, kit.METAL3, "in", 0.0, track_y["in"] - TRACK / 2, 0.6, track_y["in"] + TRACK / 2)
    for net in ("out", "out_b"):
        kit.port(top, kit.METAL3, net, right - 0.6, track_y[net] - TRACK / 2, right, track_y[net] + TRACK / 2)
    kit.port(top, kit.METAL1, "vss", 0.0, rail_low, 1.0, rail_high)
    kit.port(top, kit.METAL1, "vddd", 0.0, tie_low, 1.0, tie_high)
    kit.port(top, kit.METAL1, "vdda", right - 1.0, tie_low, right, tie_high)

    top.flatten()
    kit.check_ports(top, PORTS)
    library.add(top)
    return top


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("gds", help="GDS file to write")
    options = arguments.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    try:
        top = build(library)
    except kit.LayoutError as error:
        sys.exit(f"lna_shifter: {error}")
    output = gdstk.Library(unit=1e-6, precision=1e-9)
    output.add(top)
    folder = os.path.dirname(options.gds)
    if folder:
        os.makedirs(folder, exist_ok=True)
    output.write_gds(options.gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {options.gds}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Device probe: each kit device view in a cell of its own, for the kit's DRC deck and signoff extract."""

import argparse
import os

import gdstk

import kit
from lna_shifter import RAIL, RAIL_GAP, THICK_OXIDE, WELL_TIE_MARGIN, device_cell


def npn_cell(library, name, device):
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(device))

    # device terminals, on the device's own metal
    kit.port(top, kit.METAL1, "c", -0.9, 1.02, -0.5, 1.24)
    kit.port(top, kit.METAL1, "b", -0.9, -1.25, -0.5, -1.03)
    kit.port(top, kit.METAL2, "e", -0.3, -0.5, 0.3, 0.5)

    # substrate tie beside the device
    tie = library["probe_ptap"] if "probe_ptap" in [cell.name for cell in library.cells] \
        else kit.pcell(library, "probe_ptap", "ptap1", w="2u", l="2u")
    top.add(gdstk.Reference(tie, (9.0, -1.0)))
    kit.port(top, kit.METAL1, "vss", 9.5, -0.5, 10.5, 0.5)
    library.add(top)
    kit.check_ports(top, ["c", "b", "e", "vss"])
    return top


def rppd_cell(library, name):
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(kit.pcell(library, "rppd_2k", "rppd", w="0.5u", l="3.6u", b="0")))
    kit.port(top, kit.METAL1, "a", 0.02, -0.43, 0.48, -0.13)
    kit.port(top, kit.METAL1, "b", 0.02, 3.73, 0.48, 4.03)
    top.add(gdstk.Reference(kit.pcell(library, "probe_ptap", "ptap1", w="2u", l="2u"), (3.0, 1.0)))
    kit.port(top, kit.METAL1, "vss", 3.5, 1.5, 4.5, 2.5)
    library.add(top)
    kit.check_ports(top, ["a", "b", "vss"])
    return top


def cmim_cell(library, name):
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(kit.pcell(library, "cmim_30f", "cmim", w="4.4u", l="4.4u")))
    kit.port(top, kit.TOPMETAL1, "plus", 1.0, 1.0, 3.4, 3.4)
    kit.port(top, kit.METAL5, "minus", -0.6, -0.6, 0.2, 0.2)
    library.add(top)
    kit.check_ports(top, ["plus", "minus"])
    return top


def mos_cell(library, name, model, w, l, ng):
    """One MOS device wired as in the shifter, on its tie: a substrate tie for the nMOS,
    an n-well and its tie for the pMOS."""
    top = gdstk.Cell(name)
    device, size = device_cell(library, f"{name}_wired", model, w, l, ng)
    top.add(gdstk.Reference(device))
    width = size["width"]
    low, high = -RAIL_GAP - RAIL, -RAIL_GAP

    if model.endswith("pmos"):
        margin = WELL_TIE_MARGIN
        kit.rectangle(top, kit.NWELL, -margin - 0.3, low - margin, width + margin + 0.3,
                      size["height"] + margin)
        tie = kit.pcell(library, f"{name}_tie", "ntap1", w=f"{width + 0.6:.2f}u", l=f"{RAIL:.2f}u")
        tie.remove(*tie.labels)
    else:
        tie = kit.pcell(library, f"{name}_tie", "ptap1", w=f"{width + 0.6:.2f}u", l=f"{RAIL:.2f}u")
    top.add(gdstk.Reference(tie, (-0.3, low)))
    if "_hv_" in model:
        kit.rectangle(top, THICK_OXIDE, -2.0, low - 1.5, width + 2.0, size["gate"] + 1.0)
    kit.rectangle(top, kit.METAL1, -0.3, low, width + 0.3, high)

    kit.port(top, kit.METAL1, "s", -0.3, low, 0.3, high)
    kit.port(top, kit.METAL1, "d", 0.0, size["drain"] - 0.13, 0.3, size["drain"] + 0.13)
    kit.port(top, kit.METAL1, "g", 0.0, size["gate"] - 0.13, 0.3, size["gate"] + 0.13)
    library.add(top)
    kit.check_ports(top, ["d", "g", "s"])
    return top


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("folder", help="where each probe_CELL.gds is written")
    options = arguments.parse_args()
    os.makedirs(options.folder, exist_ok=True)

    views = {
        "probe_npn_pcell_nx3": lambda library: kit.pcell(library, "npn_pcell_nx3", "npn13G2", Nx=3),
        "probe_npn_pcell_nx1": lambda library: kit.pcell(library, "npn_pcell_nx1", "npn13G2", Nx=1),
        "probe_npn_pr_nx1": lambda library: kit.primitive(library, "npn_pr_nx1", "npn13G2"),
    }
    for name, make in views.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = npn_cell(library, name, make(library))
        library.write_gds(os.path.join(options.folder, f"{name}.gds"))
        print(f"wrote {name}.gds ({top.bounding_box()})")

    mos = {
        "probe_lv_nmos": ("sg13_lv_nmos", "2u", "0.13u", 2),
        "probe_lv_pmos": ("sg13_lv_pmos", "4u", "0.13u", 2),
        "probe_hv_nmos": ("sg13_hv_nmos", "8u", "0.45u", 2),
        "probe_hv_pmos": ("sg13_hv_pmos", "2u", "0.4u", 1),
    }
    for name, device in mos.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = mos_cell(library, name, *device)
        top.flatten()
        output = gdstk.Library(unit=1e-6, precision=1e-9)
        output.add(top)
        output.write_gds(os.path.join(options.folder, f"{name}.gds"))
        print(f"wrote {name}.gds")

    for name, make in (("probe_rppd", rppd_cell), ("probe_cmim", cmim_cell)):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        make(library, name)
        library.write_gds(os.path.join(options.folder, f"{name}.gds"))
        print(f"wrote {name}.gds")


if __name__ == "__main__":
    main()

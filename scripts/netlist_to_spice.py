#!/usr/bin/env python3
"""Turn a yosys JSON netlist of kit standard cells into a SPICE subcircuit."""

import argparse
import json
import re
import sys
from pathlib import Path


def read_pin_orders(cell_library):
    orders = {}
    for line in Path(cell_library).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def read_outputs(liberty):
    """Output pins of each Liberty cell, so that an unused output may float."""
    outputs = {}
    cell = pin = None
    for line in Path(liberty).read_text().splitlines():
        match = re.match(r'\s*(cell|pin)\s*\(\s*"?([^")]+)"?\s*\)', line)
        if match:
            if match.group(1) == "cell":
                cell, pin = match.group(2), None
                outputs.setdefault(cell, set())
            else:
                pin = match.group(2)
            continue
        if cell and pin and re.match(r'\s*direction\s*:\s*"?output"?\s*;', line):
            outputs[cell].add(pin)
    return outputs


def spice_name(name):
    # A node such as 00 would read as ground, so names never start with a digit.
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    return name if name[:1].isalpha() else f"n{name}"


def read_spef_caps(path):
    """Total capacitance of each net in farads, by its name without escapes."""
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
    scale = None
    names = {}
    caps = {}
    section = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            scale = float(fields[1]) * units[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            section = "names"
        elif fields[0].startswith("*") and fields[0][1:].isdigit() and section == "names":
            names[fields[0]] = fields[1]
        elif fields[0] == "*D_NET":
            section = None
            if scale is None:
                sys.exit(f"netlist_to_spice: {path} gives no *C_UNIT ahead of its nets")
            name = names.get(fields[1], fields[1]).replace("\\", "")
            caps[name] = float(fields[2]) * scale
        elif fields[0].startswith("*") and section == "names":
            section = None
    if not caps:
        sys.exit(f"netlist_to_spice: {path} holds no nets")
    return caps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("cell_library", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--ports", help="port order by name, comma separated (default: the netlist's)")
    parser.add_argument("--liberty", help="kit Liberty, which lets unused cell outputs float")
    parser.add_argument("--spef", help="routed parasitics, added as one capacitor to ground per net")
    args = parser.parse_args()

    orders = read_pin_orders(args.cell_library)
    outputs = read_outputs(args.liberty) if args.liberty else {}
    module = json.loads(Path(args.netlist).read_text())["modules"][args.top]

    # net names, ports first so they keep their own names
    names = {}
    ports = []
    port_items = list(module["ports"].items())
    if args.ports:
        order = args.ports.split(",")
        if sorted(order) != sorted(module["ports"]):
            sys.exit(f"netlist_to_spice: --ports {args.ports} does not list the netlist's ports "
                     f"{', '.join(module['ports'])}")
        port_items = [(port, module["ports"][port]) for port in order]
    for port, info in port_items:
        bits = info["bits"]
        for index, bit in reversed(list(enumerate(bits))):
            name = spice_name(f"{port}_{index}") if len(bits) > 1 else spice_name(port)
            if not isinstance(bit, int) or bit in names:
                sys.exit(f"netlist_to_spice: port {name} is tied or shorted to another port")
            ports.append(name)
            names[bit] = name
    for netname, info in sorted(module["netnames"].items()):
        if netname.startswith("$"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = spice_name(netname + suffix)

    # names as the SPEF writes them, bus bits by their index
    bit_by_name = {}
    for netname, info in module["netnames"].items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if len(bits) == 1:
                bit_by_name[netname] = bit
            else:
                position = offset + (len(bits) - 1 - index if info.get("upto") else index)
                bit_by_name[f"{netname}[{position}]"] = bit

    def net(bit):
        if bit == "0":
            return args.ground
        if bit == "1":
            return args.power
        return names.setdefault(bit, f"net{bit}")

    lines = [
        f"* generated by scripts/netlist_to_spice.py from the yosys netlist of {args.top}, do not edit",
        f".subckt {args.top} {' '.join(ports)} {args.power} {args.ground}",
    ]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        label = spice_name(instance) if not instance.startswith("$") else f"u{number}"
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"netlist_to_spice: {kind} is not a kit cell")
        nodes = []
        for pin in orders[kind]:
            if pin == "VDD":
                nodes.append(args.power)
            elif pin == "VSS":
                nodes.append(args.ground)
            elif cell["connections"].get(pin):
                nodes.append(net(cell["connections"][pin][0]))
            elif pin in outputs.get(kind, ()):
                nodes.append(f"{label}_{pin}_open")
            else:
                sys.exit(f"netlist_to_spice: {instance} ({kind}) leaves pin {pin} open")
        lines.append(f"X{label} {' '.join(nodes)} {kind}")

    # wiring
    # Coupling capacitance is lumped to ground with the rest of each net.
    if args.spef:
        wiring = {}
        for name, farads in read_spef_caps(args.spef).items():
            if name in (args.power.upper(), args.ground.upper()):
                continue
            if name not in bit_by_name:
                sys.exit(f"netlist_to_spice: SPEF net {name} is not in the netlist")
            node = net(bit_by_name[name])
            if node not in (args.power, args.ground):
                wiring[node] = wiring.get(node, 0.0) + farads
        for node, farads in sorted(wiring.items()):
            lines.append(f"Cwire_{node} {node} {args.ground} {farads:.4e}")
    lines.append(".ends")

    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

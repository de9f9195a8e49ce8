"""Drawn sizes from the extracted core and coil values from circuits/lna.spice."""

import os
import re

from measure.common import MeasureError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# core devices the model takes at their drawn size: name, kit device, terminal nets
PASSIVES = {
    "cin": ("cap_cmim", ("in", "base")),
    "cex": ("cap_cmim", ("base", "emit")),
    "cout": ("cap_cmim", ("coll", "out")),
    "rout": ("rppd", ("out", "vss")),
    "riso": ("rppd", ("base", "ref")),
    "ccas": ("cap_cmim", ("vcas", "vss")),
    "cref": ("cap_cmim", ("ref", "vss")),
}

# transistor groups: collector, base and emitter nets
TRANSISTORS = {
    "q1": ("mid", "base", "emit"),
    "q2": ("coll", "vcas", "mid"),
    "qr": ("rcoll", "rbase", "rem"),
}


def number(text):
    """A SPICE number such as 18.4u, 295p or 0.305."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name, source):
    """Element lines of subcircuit NAME."""
    body, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, True
            continue
        if inside and words[0] == ".ends":
            inside = False
            continue
        if inside:
            body.append(line)
    if not found:
        raise MeasureError(f"{source}: no subcircuit {name}")
    if inside:
        raise MeasureError(f"{source}: subcircuit {name} has no .ends (file cut short?)")
    return body


def instances(lines):
    """(name, nets, model, parameters) of every X line."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        if len(positional) < 2:
            raise MeasureError(f"instance line '{line}' has no model")
        found.append((words[0], [net.lower() for net in positional[:-1]], positional[-1].lower(),
                      parameters))
    return found


class Core:
    """Drawn devices of lna_core as the extracted netlist gives them."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: extracted netlist not found")
        with open(path) as handle:
            self.devices = instances(subcircuit(handle.read(), "lna_core", path))
        self.path = path

    def wiring(self, nets):
        return wiring(self.path, nets)

    def passive(self, name):
        """Model, nets in netlist order and (w, l) in metres of one named passive."""
        model, nets = PASSIVES[name]
        matches = [device for device in self.devices
                   if device[2] == model and set(device[1][:2]) == set(nets)]
        if len(matches) != 1:
            raise MeasureError(f"{self.path}: {len(matches)} {model} devices between {nets[0]} and "
                               f"{nets[1]} where {name} should be exactly one")
        _, device_nets, _, parameters = matches[0]
        for key in ("w", "l"):
            if key not in parameters:
                raise MeasureError(f"{self.path}: {name} ({model}) has no {key}")
        if model == "rppd" and number(parameters.get("b", "0")) != 0:
            raise MeasureError(f"{self.path}: {name} has b={parameters['b']}, the model expects b=0")
        return model, device_nets[:2], number(parameters["w"]), number(parameters["l"])

    def transistors(self, name):
        """Number of devices and their emitter count (Nx) in one group."""
        nets = TRANSISTORS[name]
        matches = [device for device in self.devices
                   if device[2] == "npn13g2" and tuple(device[1][:3]) == nets]
        if not matches:
            raise MeasureError(f"{self.path}: no npn13G2 with collector, base and emitter on "
                               f"{', '.join(nets)} for {name}")
        sizes = {int(number(device[3].get("nx", "1"))) for device in matches}
        if len(sizes) != 1:
            raise MeasureError(f"{self.path}: {name} mixes Nx {sorted(sizes)}")
        return len(matches), sizes.pop()


def wiring(path, nets):
    """Extracted wiring capacitance that reaches `nets`, summed for each pair of nets.

    A capacitor from one of `nets` to any other net counts as one to ground.
    """
    with open(path) as handle:
        body = subcircuit(handle.read(), "lna_core", path)
    total = {}
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"{path}: capacitor line '{line}' is incomplete")
        ends = [net.lower() if net.lower() in nets else "ground" for net in words[1:3]]
        if ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends))
        total[key] = total.get(key, 0.0) + number(words[3])
    return total


class Coil:
    def __init__(self, name, nodes, inductance, capacitance):
        self.name = name
        self.nodes = nodes
        self.inductance = inductance
        self.capacitance = capacitance


class Offcore:
    """Coils and route models of lna_offcore in circuits/lna.spice."""

    def __init__(self, root):
        lna = os.path.join(root, "circuits", "lna.spice")
        inductor = os.path.join(root, "circuits", "inductor.spice")
        for path in (lna, inductor):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: not found")
        with open(inductor) as handle:
            text = handle.read()
        header = [line for line in logical_lines(text) if line.lower().startswith(".subckt inductor")]
        if len(header) != 1:
            raise MeasureError(f"{inductor}: no single .subckt inductor line")
        defaults = dict(word.lower().split("=", 1) for word in header[0].split() if "=" in word)
        if "c" not in defaults:
            raise MeasureError(f"{inductor}: no default terminal capacitance c")

        with open(lna) as handle:
            body = subcircuit(handle.read(), "lna_offcore", lna)
        self.coils, self.elements = [], []
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                (name, nets, model, parameters), = instances([line])
                if model != "inductor":
                    raise MeasureError(f"{lna}: unexpected instance '{line}' in lna_offcore")
                if "l" not in parameters:
                    raise MeasureError(f"{lna}: coil {name} has no l")
                capacitance = number(parameters.get("c", defaults["c"]))
                self.coils.append(Coil(name, nets[:2], number(parameters["l"]), capacitance))
            elif kind in "lrc":
                if len(words) < 4:
                    raise MeasureError(f"{lna}: element line '{line}' is incomplete")
                self.elements.append((words[0], kind, [words[1].lower(), words[2].lower()],
                                      number(words[3])))
            else:
                raise MeasureError(f"{lna}: unexpected line '{line}' in lna_offcore")
        names = sorted(coil.name.lower() for coil in self.coils)
        if names != ["xld", "xlg", "xls"]:
            raise MeasureError(f"{lna}: coils {names}, expected XLG, XLS and XLD")


def reference_current(root):
    """IREF as the bench reference gives it (iref_nominal in benches/reference.spice)."""
    path = os.path.join(root, "benches", "reference.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: not found")
    with open(path) as handle:
        found = re.findall(r"^\s*\.param\s+iref_nominal\s*=\s*(\S+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} iref_nominal parameters, expected one")
    return number(found[0])

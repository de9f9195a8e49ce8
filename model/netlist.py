"""Drawn sizes from the extracted core and coil values from circuits/lna.spice."""

import ast
import operator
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
    "ctank": ("cap_cmim", ("vtank", "vss")),
}

# kit devices that the off-core subcircuits may hold beside their coils, taken at their drawn size
KIT_PASSIVES = ("cap_cmim", "rppd")

# ports of lna_core that the model knows; any other one is a return brought out on its own,
# and a device that the model expects on vss may land on it instead
PORTS = ("in", "emit", "coll", "out", "iref", "pd", "bypass", "bypass_b", "vtank", "vdda", "vss")

# transistor groups: collector, base and emitter nets
TRANSISTORS = {
    "q1": ("mid", "base", "emit"),
    "q2": ("coll", "vcas", "mid"),
    "qr": ("rcoll", "rbase", "rem"),
}

# MOS switches that the model keeps: kit device, drain, gate and source nets
SWITCHES = {
    "miso_n": ("sg13_hv_nmos", ("ref", "bypass", "base")),
    "miso_p": ("sg13_hv_pmos", ("base", "bypass_b", "ref")),
    "mgnd1": ("sg13_hv_nmos", ("base", "pd", "vss")),
}

# the same for lna_stage2
STAGE2_PASSIVES = {
    "cc2": ("cap_cmim", ("in", "base2")),
    "cout2": ("cap_cmim", ("coll2", "out2")),
    "rtank2": ("rppd", ("coll2", "vtank2")),
    "rout2": ("rppd", ("out2", "vss")),
    "csw": ("cap_cmim", ("tap2", "sw")),
    "rsw": ("rppd", ("sw", "vss")),
    "riso2": ("rppd", ("base2", "ref2")),
    "cref2": ("cap_cmim", ("ref2", "vss")),
    "ccas2": ("cap_cmim", ("vcas2", "vss")),
    "ctank2": ("cap_cmim", ("vtank2", "vss")),
    "cdamp_tank2": ("cap_cmim", ("vtank2", "damp_tank2")),
    "rdamp_tank2": ("rppd", ("damp_tank2", "vss")),
}
STAGE2_PORTS = ("in", "coll2", "out2", "emit2", "tap2", "iref2", "pd", "bypass", "bypass_b", "hg", "vtank2", "vdda",
                "vss")
STAGE2_TRANSISTORS = {
    "q3": ("mid2", "base2", "emit2"),
    "q4": ("coll2", "vcas2", "mid2"),
    "qr2": ("rcoll2", "rbase2", "rem2"),
}

STAGE2_SWITCHES = {
    "msw": ("sg13_hv_nmos", ("sw", "hg", "vss")),
    "miso2_n": ("sg13_hv_nmos", ("ref2", "bypass", "base2")),
    "miso2_p": ("sg13_hv_pmos", ("base2", "bypass_b", "ref2")),
    "mgnd3": ("sg13_hv_nmos", ("base2", "pd", "vss")),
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
        fields = words(line)
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                parameters[key.lower()] = value
        if len(positional) < 2:
            raise MeasureError(f"instance line '{line}' has no model")
        found.append((fields[0], [net.lower() for net in positional[:-1]], positional[-1].lower(),
                      parameters))
    return found


class Cell:
    """Devices of one leaf cell as $SIGNOFF_NETLIST gives it, extracted or as its schematic."""

    NAME = ""
    PORTS = ()
    PASSIVES = {}
    TRANSISTORS = {}
    SWITCHES = {}

    def __init__(self, path):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: netlist not found")
        with open(path) as handle:
            text = handle.read()
        self.devices = instances(subcircuit(text, self.NAME, path))
        self.path = path
        headers = [words(line) for line in logical_lines(text) if words(line)[0].lower() == ".subckt"
                   and words(line)[1].lower() == self.NAME]
        self.ports = [field.lower() for field in headers[0][2:] if "=" not in field]
        self.returns = [port for port in self.ports if port not in self.PORTS]

    def nets(self, joined):
        """Each port mapped to the net of the lna subcircuit that `joined` lists in port order."""
        if len(joined) != len(self.ports):
            raise MeasureError(f"{self.path}: {self.NAME} has {len(self.ports)} ports, its instance in lna "
                               f"joins {len(joined)}")
        return dict(zip(self.ports, joined))

    def wiring(self, nets):
        return wiring(self.path, nets, self.NAME)

    def passive(self, name):
        """Model, nets in netlist order and (w, l) in metres of one named passive."""
        model, nets = self.PASSIVES[name]
        choices = [set(nets)]
        if nets[1] == "vss":
            choices += [{nets[0], port} for port in self.returns]
        matches = [device for device in self.devices
                   if device[2] == model and set(device[1][:2]) in choices]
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
        nets = self.TRANSISTORS[name]
        matches = [device for device in self.devices
                   if device[2] == "npn13g2" and tuple(device[1][:3]) == nets]
        if not matches:
            raise MeasureError(f"{self.path}: no npn13G2 with collector, base and emitter on "
                               f"{', '.join(nets)} for {name}")
        sizes = {int(number(device[3].get("nx", "1"))) for device in matches}
        if len(sizes) != 1:
            raise MeasureError(f"{self.path}: {name} mixes Nx {sorted(sizes)}")
        return len(matches), sizes.pop()

    def switch(self, name):
        """Model and the devices, each its nets (drain, gate, source, bulk) and parameters, of one MOS switch.

        An extraction splits a switch into its fingers and may give drain and
        source either way round, so every device on the gate and the pair of
        nets belongs to the switch.
        """
        model, (drain, gate, source) = self.SWITCHES[name]
        matches = [(nets, parameters) for _, nets, device_model, parameters in self.devices
                   if device_model == model and len(nets) == 4 and nets[1] == gate
                   and {nets[0], nets[2]} == {drain, source}]
        if not matches:
            raise MeasureError(f"{self.path}: no {model} from {drain} to {source} gated by {gate} for {name}")
        for _, parameters in matches:
            for key in ("w", "l"):
                if key not in parameters:
                    raise MeasureError(f"{self.path}: {name} ({model}) has no {key}")
        return model, matches


class Core(Cell):
    """Drawn devices of lna_core as the extracted netlist gives them."""

    NAME = "lna_core"
    PORTS = PORTS
    PASSIVES = PASSIVES
    TRANSISTORS = TRANSISTORS
    SWITCHES = SWITCHES


class Shifter(Cell):
    """The level shifter, whose output drives the gain switch's gate."""

    NAME = "lna_shifter"
    PORTS = ("in", "out", "out_b", "vddd", "vdda", "vss")

    def __init__(self, path):
        super().__init__(path)
        if self.returns or len(self.ports) != len(self.PORTS):
            raise MeasureError(f"{path}: lna_shifter has ports {self.ports}, the model knows {list(self.PORTS)}")


class Stage2(Cell):
    """Devices of lna_stage2, its schematic with estimated wire loads until it is drawn."""

    NAME = "lna_stage2"
    PORTS = STAGE2_PORTS
    PASSIVES = STAGE2_PASSIVES
    TRANSISTORS = STAGE2_TRANSISTORS
    SWITCHES = STAGE2_SWITCHES


def wiring(path, nets, name="lna_core"):
    """Wiring capacitance of subcircuit NAME that reaches `nets`, summed for each pair of nets.

    A capacitor from one of `nets` to any other net counts as one to ground.
    """
    with open(path) as handle:
        body = subcircuit(handle.read(), name, path)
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


# operators an element value may use inside braces
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*)|(?P<name>[a-zA-Z_]\w*)"
                   r"|(?P<operator>\*\*|[-+*/()]))")


def evaluate(text, parameters):
    """A value as SPICE writes it: a number, a parameter or an expression in braces."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    python, position = [], 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise MeasureError(f"'{text}' is not an expression the model reads")
        if match.group("number"):
            python.append(repr(number(match.group("number"))))
        elif match.group("name"):
            name = match.group("name").lower()
            if name not in parameters:
                raise MeasureError(f"'{text}' uses {name}, which no .param defines")
            python.append(f"({parameters[name]!r})")
        else:
            python.append(match.group("operator"))
        position = match.end()

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise MeasureError(f"'{text}' is not an expression the model reads")

    try:
        return value(ast.parse(" ".join(python), mode="eval"))
    except SyntaxError:
        raise MeasureError(f"'{text}' is not an expression the model reads")


def words(line):
    """Fields of a netlist line, with each brace expression and each key=value kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    fields, depth, current = [], 0, ""
    for character in line:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += character
    if current:
        fields.append(current)
    if depth:
        raise MeasureError(f"unbalanced braces in '{line}'")
    return fields


def expanded(path, root, seen=()):
    """Logical lines of a netlist with every .include replaced by the lines of its file."""
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: not found")
    with open(path) as handle:
        text = handle.read()
    lines = []
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() != ".include":
            lines.append(line)
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: '{line}' names no single file")
        name = fields[1].strip("\"'")
        candidates = [name if os.path.isabs(name) else os.path.join(root, name),
                      os.path.join(os.path.dirname(path), name)]
        found = [candidate for candidate in candidates if os.path.isfile(candidate)]
        if not found:
            raise MeasureError(f"{path}: included file {name} not found")
        lines += expanded(os.path.abspath(found[0]), root, seen + (path,))
    return lines


def split_subcircuits(lines, source):
    """Top-level lines and the header and body of each subcircuit."""
    top, subcircuits, current = [], {}, None
    for line in lines:
        fields = words(line)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current:
                raise MeasureError(f"{source}: subcircuit {fields[1]} opens inside {current}")
            current = fields[1].lower()
            subcircuits[current] = (fields, [])
        elif keyword == ".ends":
            if not current:
                raise MeasureError(f"{source}: .ends without .subckt")
            current = None
        elif current:
            subcircuits[current][1].append(line)
        else:
            top.append(line)
    if current:
        raise MeasureError(f"{source}: subcircuit {current} has no .ends (file cut short?)")
    return top, subcircuits


def read_parameters(lines, parameters, source):
    """Add the .param definitions among `lines` to `parameters`, in order."""
    for line in lines:
        fields = words(line)
        if fields[0].lower() != ".param":
            continue
        for field in fields[1:]:
            if "=" not in field:
                raise MeasureError(f"{source}: '{line}' is not a .param the model reads")
            key, value = field.split("=", 1)
            parameters[key.lower()] = evaluate(value, parameters)
    return parameters


def overridden(parameters, environment):
    """Parameters that the corner sets (SIGNOFF_ROUTE_SCALE for route_scale) take the corner's value."""
    result = dict(parameters)
    for name in parameters:
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value:
            result[name] = evaluate(value, {})
    return result


class Inductor:
    """The inductor subcircuit of circuits/inductor.spice, its elements evaluated for given l and c."""

    def __init__(self, header, body, source):
        self.source = source
        self.ports = [field.lower() for field in header[2:] if "=" not in field]
        if len(self.ports) != 2:
            raise MeasureError(f"{source}: the inductor subcircuit has {len(self.ports)} terminals, expected 2")
        self.defaults = {}
        for field in header[2:]:
            if "=" in field:
                key, value = field.split("=", 1)
                self.defaults[key.lower()] = value
        if "c" not in self.defaults or "l" not in self.defaults:
            raise MeasureError(f"{source}: the inductor subcircuit has no default l and c")
        self.body = body

    def elements(self, values):
        """(kind, node, node, value) of each element, the terminals named p and n."""
        parameters = {}
        for key, default in self.defaults.items():
            parameters[key] = evaluate(values.get(key, default), parameters)
        rename = dict(zip(self.ports, ("p", "n")))
        found = []
        for line in self.body:
            fields = words(line)
            if fields[0].lower() == ".param":
                read_parameters([line], parameters, self.source)
                continue
            kind = fields[0][0].lower()
            if kind not in "lrc" or len(fields) < 4:
                raise MeasureError(f"{self.source}: '{line}' is not an L, R or C the model reads")
            nodes = [rename.get(node.lower(), node.lower()) for node in fields[1:3]]
            found.append((kind, nodes[0], nodes[1], evaluate(fields[3], parameters)))
        return found


class Coil:
    def __init__(self, name, nodes, elements, inductance, capacitance):
        self.name = name
        self.nodes = nodes
        self.elements = elements
        self.inductance = inductance
        self.capacitance = capacitance


class Offcore:
    """Coils, kit passives, routes and returns of one off-core subcircuit in circuits/lna.spice.

    Nodes are named as the lna subcircuit names them, so the cells' ports and the
    off-core nodes meet by name. A node inside the subcircuit alone gets its name as
    a prefix (offcore.in_coil, offcore2.damp).
    """

    # coils that each off-core subcircuit must hold once
    COILS = {"lna_offcore": ("xlg", "xls", "xld", "xlfeed"),
             "lna_offcore2": ("xli", "xls2a", "xls2b", "xld2", "xlfeed2")}

    def __init__(self, root, name="lna_offcore", environment=os.environ):
        lna = os.path.join(root, "circuits", "lna.spice")
        top, subcircuits = split_subcircuits(expanded(lna, root), lna)
        self.name, self.source, self.subcircuits = name, lna, subcircuits

        # route_scale's default comes through the benches' own include, never lna.spice,
        # where a .param would override the value that a crossing corner sets
        parameters = {}
        defaults = os.path.join(root, "circuits", "route_scale.spice")
        if os.path.isfile(defaults):
            parameters = read_parameters(expanded(defaults, root), parameters, defaults)
        parameters = overridden(read_parameters(top, parameters, lna), environment)
        for needed in ("lna", name, "inductor"):
            if needed not in subcircuits:
                raise MeasureError(f"{lna}: no subcircuit {needed}")
        inductor = self.inductor = Inductor(*subcircuits["inductor"], lna)

        header, body = subcircuits[name]
        ports = [field.lower() for field in header[2:] if "=" not in field]
        nets = self.joined(name)
        if len(ports) != len(nets):
            raise MeasureError(f"{lna}: {name} has {len(ports)} ports, its instance in lna joins {len(nets)}")
        offcore_ports = dict(zip(ports, nets))
        parameters = read_parameters(body, parameters, lna)
        parameters = overridden(parameters, environment)
        self.parameters = parameters
        prefix = name[len("lna_"):] if name.startswith("lna_") else name

        def node(net):
            net = net.lower()
            return offcore_ports.get(net, f"{prefix}.{net}")

        self.coils, self.elements, self.passives = [], [], []
        for line in body:
            fields = words(line)
            kind = fields[0][0].lower()
            if fields[0].lower() == ".param":
                continue
            if kind == "x":
                (device, nets, model, values), = instances([line])
                if model in KIT_PASSIVES:
                    for key in ("w", "l"):
                        if key not in values:
                            raise MeasureError(f"{lna}: {device} ({model}) has no {key}")
                    size = [float(evaluate(values[key], parameters)) for key in ("w", "l")]
                    self.passives.append((device.lower(), model, [node(net) for net in nets[:2]], *size))
                    continue
                if model != "inductor":
                    raise MeasureError(f"{lna}: unexpected instance '{line}' in {name}")
                if len(nets) != 2:
                    raise MeasureError(f"{lna}: coil {device} has {len(nets)} terminals")
                values = {key: str(evaluate(value, parameters)) for key, value in values.items()}
                if "l" not in values:
                    raise MeasureError(f"{lna}: coil {device} has no l")
                elements = inductor.elements(values)
                capacitance = evaluate(values.get("c", inductor.defaults["c"]), {})
                self.coils.append(Coil(device, [node(net) for net in nets], elements, float(values["l"]),
                                       capacitance))
            elif kind in "lrc":
                if len(fields) < 4:
                    raise MeasureError(f"{lna}: element line '{line}' is incomplete")
                value = fields[3].split("=", 1)[1] if "=" in fields[3] else fields[3]
                self.elements.append((fields[0], kind, [node(fields[1]), node(fields[2])],
                                      evaluate(value, parameters)))
            else:
                raise MeasureError(f"{lna}: unexpected line '{line}' in {name}")

        names = sorted(coil.name.lower() for coil in self.coils)
        expected = self.COILS.get(name, ())
        missing = [coil for coil in expected if coil not in names]
        if missing or len(set(names)) != len(names):
            raise MeasureError(f"{lna}: coils {names} in {name}, expected {', '.join(expected)} once each")

    def joined(self, name):
        """Nets of the lna subcircuit that the one instance of NAME is joined to, in port order."""
        calls = self.calls(name)
        if len(calls) != 1:
            raise MeasureError(f"{self.source}: {len(calls)} instances of {name} in lna, expected one")
        return calls[0][1]

    def calls(self, name):
        """Instance name and nets of every instance of NAME in the lna subcircuit."""
        return [(found[0].lower(), found[1]) for found in instances(self.subcircuits["lna"][1]) if found[2] == name]


def reference_currents(root, bench="benches/sparam.sp"):
    """Nominal reference current into each lna pin that a bench_reference feeds in the sparam bench.

    Each bench_reference gives iref_nominal, its own or the default of
    benches/reference.spice. A pin may reach it through 0 V sources (ammeters).
    """
    path = os.path.join(root, "benches", "reference.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: not found")
    with open(path) as handle:
        found = re.findall(r"^\s*\.param\s+iref_nominal\s*=\s*(\S+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} iref_nominal parameters, expected one")
    default = number(found[0])

    deck = os.path.join(root, bench)
    lna = os.path.join(root, "circuits", "lna.spice")
    for needed in (deck, lna):
        if not os.path.isfile(needed):
            raise MeasureError(f"{needed}: not found")
    _, subcircuits = split_subcircuits(expanded(lna, root), lna)
    if "lna" not in subcircuits:
        raise MeasureError(f"{lna}: no subcircuit lna")
    pins = [field.lower() for field in subcircuits["lna"][0][2:] if "=" not in field]
    with open(deck) as handle:
        lines = [line for line in logical_lines(handle.read()) if not line.startswith(".")]

    # nets joined by ammeters count as one
    group = {}

    def root_of(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for line in lines:
        fields = words(line)
        value = [field.lower() for field in fields[3:]]
        if fields[0][0].lower() == "v" and value in (["0"], ["dc", "0"]):
            group[root_of(fields[1].lower())] = root_of(fields[2].lower())

    sources, amplifier = {}, []
    for name, nets, model, parameters in instances(lines):
        if model == "bench_reference":
            current = number(parameters["iref_nominal"]) if "iref_nominal" in parameters else default
            sources[root_of(nets[0])] = current
        elif model == "lna":
            amplifier.append(dict(zip(pins, nets)))
    if len(amplifier) != 1:
        raise MeasureError(f"{deck}: {len(amplifier)} instances of lna, expected one")
    currents = {}
    for pin, net in amplifier[0].items():
        if root_of(net) in sources:
            currents[pin] = sources[root_of(net)]
    return currents

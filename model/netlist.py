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
}

# kit devices that lna_offcore may hold beside its coils, taken at their drawn size
KIT_PASSIVES = ("cap_cmim", "rppd")

# ports of lna_core that the model knows; any other one is a return brought out on its own,
# and a device that the model expects on vss may land on it instead
PORTS = ("in", "emit", "coll", "out", "iref", "pd", "bypass", "bypass_b", "vdda", "vss")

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


class Core:
    """Drawn devices of lna_core as the extracted netlist gives them."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: extracted netlist not found")
        with open(path) as handle:
            text = handle.read()
        self.devices = instances(subcircuit(text, "lna_core", path))
        self.path = path
        headers = [words(line) for line in logical_lines(text) if words(line)[0].lower() == ".subckt"
                   and words(line)[1].lower() == "lna_core"]
        self.ports = [field.lower() for field in headers[0][2:] if "=" not in field]
        self.returns = [port for port in self.ports if port not in PORTS]

    def nets(self, joined):
        """Each port mapped to the net of the lna subcircuit that `joined` lists in port order."""
        if len(joined) != len(self.ports):
            raise MeasureError(f"{self.path}: lna_core has {len(self.ports)} ports, its instance in lna "
                               f"joins {len(joined)}")
        return dict(zip(self.ports, joined))

    def wiring(self, nets):
        return wiring(self.path, nets)

    def passive(self, name):
        """Model, nets in netlist order and (w, l) in metres of one named passive."""
        model, nets = PASSIVES[name]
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
    """Coils, routes and returns of lna_offcore in circuits/lna.spice, its includes expanded.

    Nodes are named as the lna subcircuit names them, so the core's ports and the
    off-core nodes meet by name; a node inside lna_offcore alone gets an offcore. prefix.
    """

    COILS = ("xlg", "xls", "xld")

    def __init__(self, root, environment=os.environ):
        lna = os.path.join(root, "circuits", "lna.spice")
        top, subcircuits = split_subcircuits(expanded(lna, root), lna)

        # route_scale's default comes through the benches' own include, never lna.spice,
        # where a .param would override the value that a crossing corner sets
        parameters = {}
        defaults = os.path.join(root, "circuits", "route_scale.spice")
        if os.path.isfile(defaults):
            parameters = read_parameters(expanded(defaults, root), parameters, defaults)
        parameters = overridden(read_parameters(top, parameters, lna), environment)
        for name in ("lna", "lna_offcore", "inductor"):
            if name not in subcircuits:
                raise MeasureError(f"{lna}: no subcircuit {name}")
        inductor = self.inductor = Inductor(*subcircuits["inductor"], lna)

        # nets of the lna subcircuit that the core's and the off-core network's ports meet
        self.core_nets = self.joined(subcircuits, "lna_core", lna)
        header, body = subcircuits["lna_offcore"]
        ports = [field.lower() for field in header[2:] if "=" not in field]
        nets = self.joined(subcircuits, "lna_offcore", lna)
        if len(ports) != len(nets):
            raise MeasureError(f"{lna}: lna_offcore has {len(ports)} ports, its instance in lna joins {len(nets)}")
        offcore_ports = dict(zip(ports, nets))
        parameters = read_parameters(body, parameters, lna)
        parameters = overridden(parameters, environment)
        self.parameters = parameters

        def node(name):
            name = name.lower()
            return offcore_ports.get(name, f"offcore.{name}")

        self.coils, self.elements, self.passives = [], [], []
        self.kit_blocks = []
        for line in body:
            fields = words(line)
            kind = fields[0][0].lower()
            if fields[0].lower() == ".param":
                continue
            if kind == "x":
                (name, nets, model, values), = instances([line])
                if model in KIT_PASSIVES:
                    for key in ("w", "l"):
                        if key not in values:
                            raise MeasureError(f"{lna}: {name} ({model}) has no {key}")
                    size = [float(evaluate(values[key], parameters)) for key in ("w", "l")]
                    self.passives.append((name.lower(), model, [node(net) for net in nets[:2]], *size))
                    continue
                if model != "inductor":
                    raise MeasureError(f"{lna}: unexpected instance '{line}' in lna_offcore")
                if len(nets) != 2:
                    raise MeasureError(f"{lna}: coil {name} has {len(nets)} terminals")
                values = {key: str(evaluate(value, parameters)) for key, value in values.items()}
                if "l" not in values:
                    raise MeasureError(f"{lna}: coil {name} has no l")
                elements = inductor.elements(values)
                capacitance = evaluate(values.get("c", inductor.defaults["c"]), {})
                self.coils.append(Coil(name, [node(net) for net in nets], elements, float(values["l"]),
                                       capacitance))
            elif kind in "lrc":
                if len(fields) < 4:
                    raise MeasureError(f"{lna}: element line '{line}' is incomplete")
                value = fields[3].split("=", 1)[1] if "=" in fields[3] else fields[3]
                self.elements.append((fields[0], kind, [node(fields[1]), node(fields[2])],
                                      evaluate(value, parameters)))
            else:
                raise MeasureError(f"{lna}: unexpected line '{line}' in lna_offcore")
        names = sorted(coil.name.lower() for coil in self.coils)
        missing = [name for name in self.COILS if name not in names]
        if missing or len(set(names)) != len(names):
            raise MeasureError(f"{lna}: coils {names}, expected XLG, XLS and XLD once each")

    @staticmethod
    def joined(subcircuits, name, source):
        """Nets of the lna subcircuit that the one instance of NAME is joined to, in port order."""
        calls = [found for found in instances(subcircuits["lna"][1]) if found[2] == name]
        if len(calls) != 1:
            raise MeasureError(f"{source}: {len(calls)} instances of {name} in lna, expected one")
        return calls[0][1]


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

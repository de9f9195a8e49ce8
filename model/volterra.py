"""IIP3 from the third-order Volterra kernels of the transistor groups inside the model's own network.

The method of nonlinear currents (Wambacq and Sansen, Distortion Analysis of Analog
Integrated Circuits, the chapters on Volterra kernels, the bipolar transistor and
feedback): each junction's second- and third-order currents are injected into the
linear network, so the impedances at the tone spacing and near twice the carrier
shape IM3 as they do in the circuit.
"""

import itertools

import numpy as np

from measure.common import MeasureError, read_table

Z0 = 50.0

# total degree of the fits of the junction's DC sweep
CURRENT_FIT = 5
CAPACITANCE_FIT = 3

# Terminals 0, 1 and 2 are base, collector and emitter, each reached through a series
# resistance of the junction. Controlling voltages, each from one inner node to another:
# internal base-emitter, internal base-collector, and the extrinsic base-collector
# junction between the external base and collector regions.
VOLTAGES = {"be": ((0, "rb"), (2, "re")), "bc": ((0, "rb"), (1, "rc")), "bcx": ((0, "rbx"), (1, "rcx"))}

# nonlinear currents inside the device, from one inner node to another: collector to
# emitter, base to emitter, and across each base-collector junction
BRANCHES = {"c": ((1, "rc"), (2, "re")), "b": ((0, "rb"), (2, "re")), "bc": ((0, "rb"), (1, "rc")),
            "bcx": ((0, "rbx"), (1, "rcx"))}


class Junction:
    """Power series of a transistor group in its internal base-emitter and base-collector voltages.

    `currents` and `charges` map each branch to {monomial: coefficient}, a
    monomial being a sorted tuple of voltage names ("bc", "be", "be") for
    vbe^2 vbc. `resistances` gives rb, rbx, re, rc and rcx, the series
    resistances between the terminals and the inner nodes.
    """

    def __init__(self, currents, charges, resistances):
        self.currents, self.charges = currents, charges
        self.resistances = dict({"rb": 0.0, "rbx": 0.0, "re": 0.0, "rc": 0.0, "rcx": 0.0}, **resistances)

    def coefficients(self, branch, hertz):
        """Coefficients of a branch's current at `hertz`, its charge's taken as j omega q."""
        omega = 2j * np.pi * hertz
        currents, charges = self.currents.get(branch, {}), self.charges.get(branch, {})
        return {monomial: currents.get(monomial, 0.0) + omega * charges.get(monomial, 0.0)
                for monomial in set(currents) | set(charges)}


def monomials(degree):
    """Exponent pairs (of vbe, of vbc) up to a total degree."""
    found = []
    for total in range(degree + 1):
        for power in range(total + 1):
            found.append((power, total - power))
    return found


def fit(x, y, values, degree):
    """Least-squares power series in x and y, as {(i, j): coefficient of x^i y^j}."""
    x_scale, y_scale = np.ptp(x) / 2, np.ptp(y) / 2
    terms = monomials(degree)
    matrix = np.stack([(x / x_scale) ** i * (y / y_scale) ** j for i, j in terms], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return {(i, j): value / x_scale ** i / y_scale ** j for (i, j), value in zip(terms, solution)}


def named(powers):
    be, bc = powers
    return tuple(sorted(("be",) * be + ("bc",) * bc))


def read_junction(path, figures, count, temp_c):
    """A transistor group from a DC sweep of one of its devices around the operating point."""
    table = read_table(path, ["vbe", "vbc", "ic", "ib", "cbe", "cbc", "cbep"])
    x, y = table["vbe"] - figures["vbe"], table["vbc"] - figures["vbc"]
    for name, offset in (("vbe", x), ("vbc", y)):
        if offset.min() >= 0 or offset.max() <= 0:
            raise MeasureError(f"{path}: the sweep does not span the operating point's {name}")

    collector = fit(x, y, table["ic"], CURRENT_FIT)
    base = fit(x, y, table["ib"], CURRENT_FIT)
    if abs(collector[1, 0] / figures["gm"] - 1) > 0.01:
        raise MeasureError(f"{path}: fitted gm {collector[1, 0]:.5g} S differs from the device's "
                           f"{figures['gm']:.5g} S")
    emitter_side = fit(x, y, table["cbe"], CAPACITANCE_FIT)
    collector_side = fit(x, y, table["cbc"], CAPACITANCE_FIT)
    # VBIC's cbep is the extrinsic base-collector junction, between the extrinsic base
    # and collector, whose voltage moves with vbc
    extrinsic_side = fit(x, y, table["cbep"], CAPACITANCE_FIT)

    # second and third order only; the charge of each side from its own capacitance,
    # q_k = c_(k-1) / k along its own voltage
    currents = {"c": {}, "b": {}}
    for powers in monomials(3):
        if sum(powers) >= 2:
            currents["c"][named(powers)] = count * collector[powers]
            currents["b"][named(powers)] = count * base[powers]
    charges = {"b": {}, "bc": {}, "bcx": {}}
    for order in (2, 3):
        charges["b"][("be",) * order] = count * emitter_side[order - 1, 0] / order
        charges["bc"][("bc",) * order] = count * collector_side[0, order - 1] / order
        charges["bcx"][("bcx",) * order] = count * extrinsic_side[0, order - 1] / order

    # VBIC's series resistances at the device's temperature, rbi lowered by the base charge
    ratio = (temp_c + 273.15 + figures["rise"]) / (figures["tnom"] + 273.15)
    charge = (1 + np.sqrt(1 + 4 * figures["ic"] / figures["ikf"])) / 2
    resistances = {"re": figures["re"] * ratio ** figures["xre"],
                   "rb": (figures["rbx"] + figures["rbi"] / charge) * ratio ** figures["xrb"],
                   "rbx": figures["rbx"] * ratio ** figures["xrb"],
                   "rc": (figures["rcx"] + figures["rci"]) * ratio ** figures["xrc"],
                   "rcx": figures["rcx"] * ratio ** figures["xrc"]}
    return Junction(currents, charges, {name: value / count for name, value in resistances.items()})


class Nodal:
    """Node voltages of the model's blocks, driven from 50 ohm at one node and loaded by 50 ohm at another."""

    def __init__(self, hertz, blocks, source, load, ground):
        self.hertz = np.asarray(hertz, dtype=float)
        names = []
        for network, nodes in blocks:
            names += [node for node in nodes if node not in ground and node not in names]
        self.index = {name: position for position, name in enumerate(names)}
        self.blocks = blocks
        self.ground = ground
        admittance = np.zeros((self.hertz.size, len(names), len(names)), dtype=complex)
        for network, nodes in blocks:
            y = network.y
            for row, first in enumerate(nodes):
                for column, second in enumerate(nodes):
                    if first not in ground and second not in ground:
                        admittance[:, self.index[first], self.index[second]] += y[:, row, column]
        for node in (source, load):
            admittance[:, self.index[node], self.index[node]] += 1 / Z0
        self.admittance = admittance
        self.source = source
        self.load = load

    def solve(self, currents):
        """Node voltages for currents {node: amplitude} flowing into the nodes."""
        vector = np.zeros(self.admittance.shape[:2], dtype=complex)
        for node, amplitude in currents.items():
            if node not in self.ground:
                vector[:, self.index[node]] += amplitude
        return np.linalg.solve(self.admittance, vector[..., None])[..., 0]

    def voltage(self, solution, node):
        if node in self.ground:
            return np.zeros(solution.shape[0], dtype=complex)
        return solution[:, self.index[node]]


class Stage:
    """Transfers of the model's network around its nonlinear junctions, at every frequency of its axis.

    `devices` lists (three-port block, its base, collector and emitter nodes,
    Junction). `gain` runs from the source EMF to the output and `drive[k, v]`
    from the EMF to junction k's internal voltage v. `feedback[k, v][j, branch]`
    gives the voltage v of junction k that a unit current of junction j's
    branch causes, and `output[j, branch]` the output voltage.
    """

    def __init__(self, nodal, devices):
        self.hertz = nodal.hertz
        self.junctions = [junction for _, _, junction in devices]
        self.feedback = {(index, voltage): {} for index in range(len(devices)) for voltage in VOLTAGES}
        self.output = {}
        self.memory = {}
        cases = [("emf", None)]
        cases += [((index, branch), None) for index in range(len(devices)) for branch in BRANCHES]

        for name, _ in cases:
            currents = {nodal.source: np.full(self.hertz.size, 1 / Z0, dtype=complex)}
            shift = None
            if name != "emf":
                block, nodes, junction = devices[name[0]]
                (source, into), (sink, out_of) = BRANCHES[name[1]]
                # The nonlinear current flows inside the device, through its series
                # resistances, where the block cannot take it. It is injected at the
                # terminals, and its drop across those resistances moves the block's
                # terminals by `shift` per ampere, which the block answers with
                # currents of its own.
                shift = np.zeros(3)
                shift[source] -= junction.resistances[into]
                shift[sink] += junction.resistances[out_of]
                moved = -np.einsum("fij,j->fi", block.y, shift)
                currents = {}
                for port, node in enumerate(nodes):
                    currents[node] = currents.get(node, 0) + moved[:, port]
                currents[nodes[source]] = currents.get(nodes[source], 0) - 1.0
                currents[nodes[sink]] = currents.get(nodes[sink], 0) + 1.0
            solution = nodal.solve(currents)

            internal = {}
            for index, (block, nodes, junction) in enumerate(devices):
                terminals = np.stack([nodal.voltage(solution, node) for node in nodes], axis=1)
                if shift is not None and name[0] == index:
                    terminals = terminals + shift
                flowing = np.einsum("fij,fj->fi", block.y, terminals)
                for voltage, ((first, first_resistance), (second, second_resistance)) in VOLTAGES.items():
                    internal[index, voltage] = (
                        terminals[:, first] - junction.resistances[first_resistance] * flowing[:, first]
                        - terminals[:, second] + junction.resistances[second_resistance] * flowing[:, second])
            out = nodal.voltage(solution, nodal.load)
            if name == "emf":
                self.drive, self.gain = internal, out
            else:
                for key, voltage in internal.items():
                    self.feedback[key][name] = voltage
                self.output[name] = out

    def at(self, values, hertz):
        """A transfer at a frequency of the axis, or its conjugate at the negative frequency."""
        position = int(np.argmin(np.abs(self.hertz - abs(hertz))))
        if abs(self.hertz[position] - abs(hertz)) > 1e3:
            raise MeasureError(f"no model frequency at {abs(hertz) / 1e9:g} GHz")
        value = values[position]
        return value if hertz >= 0 else np.conj(value)

    def first(self, index, voltage, hertz):
        return self.at(self.drive[index, voltage], hertz)

    def current(self, index, branch, frequencies, mixing=True):
        """Kernel of a branch's nonlinear current of order 2 or 3 at `frequencies`."""
        total = sum(frequencies)
        order = len(frequencies)
        result = 0
        for monomial, coefficient in self.junctions[index].coefficients(branch, total).items():
            if len(monomial) == order:
                terms = [np.prod([self.first(index, voltage, hertz) for voltage, hertz in zip(monomial, arrangement)])
                         for arrangement in itertools.permutations(frequencies)]
                result = result + coefficient * np.mean(terms)
            elif order == 3 and len(monomial) == 2 and mixing:
                first, second = monomial
                terms = []
                for position in range(3):
                    others = [hertz for other, hertz in enumerate(frequencies) if other != position]
                    alone = frequencies[position]
                    terms.append(self.first(index, first, alone) * self.second(index, second, *others)
                                 + self.second(index, first, *others) * self.first(index, second, alone))
                result = result + coefficient * sum(terms) / 3
        return result

    def second(self, index, voltage, first, second):
        """Second-order kernel of junction `index`'s voltage."""
        key = (index, voltage, first, second)
        if key not in self.memory:
            total = first + second
            self.memory[key] = sum(self.at(self.feedback[index, voltage][source, branch], total)
                                   * self.current(source, branch, (first, second))
                                   for source in range(len(self.junctions)) for branch in BRANCHES)
        return self.memory[key]

    def third(self, frequencies, mixing=True):
        """Third-order kernel from the EMF to the output, without the second-order products if not `mixing`."""
        total = sum(frequencies)
        return sum(self.at(self.output[index, branch], total) * self.current(index, branch, frequencies, mixing)
                   for index in range(len(self.junctions)) for branch in BRANCHES)

    def iip3_dbm(self, tone, other, mixing=True):
        """Available input power per tone at the intercept of the IM3 line beside `tone`."""
        im3 = self.third((tone, tone, -other), mixing)
        gain = self.at(self.gain, tone)
        amplitude_squared = 4 / 3 * abs(gain) / abs(im3)
        return float(10 * np.log10(amplitude_squared / (8 * Z0) / 1e-3))

    def iip3_worse_dbm(self, low, spacing, mixing=True):
        """IIP3 of the worse IM3 line for tones at `low` and `low + spacing`, as the twotone bench takes it."""
        return min(self.iip3_dbm(low, low + spacing, mixing), self.iip3_dbm(low + spacing, low, mixing))

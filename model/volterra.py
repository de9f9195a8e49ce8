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

# Terminals 0, 1 and 2 are base, collector and emitter. Inner voltages of a group:
# internal base-emitter, internal base-collector, and the extrinsic base-collector
# junction between the extrinsic base and collector regions.
VOLTAGES = ("be", "bc", "bcx")

# nonlinear currents inside the device, from one inner node to another, each end with
# the series resistances between it and its terminal: collector to emitter, base to
# emitter, and across each base-collector junction
BRANCHES = {"c": ((1, ("rcx", "rci")), (2, ("re",))), "b": ((0, ("rbx", "rbi")), (2, ("re",))),
            "bc": ((0, ("rbx", "rbi")), (1, ("rcx", "rci"))), "bcx": ((0, ("rbx",)), (1, ("rcx",)))}


class Junction:
    """Power series of a transistor group in its inner voltages, and the parts around them.

    `currents` and `charges` map each branch to {monomial: coefficient}, a
    monomial being a sorted tuple of voltage names ("bc", "be", "be") for
    vbe^2 vbc. `resistances` gives rbx, rbi, re, rcx and rci, and
    `capacitances` the overlap capacitances cbeo and cbco and the extrinsic
    junction's cbep at the operating point.
    """

    def __init__(self, currents, charges, resistances, capacitances=None):
        self.currents, self.charges = currents, charges
        self.resistances = dict(dict.fromkeys(("rbx", "rbi", "re", "rcx", "rci"), 0.0), **resistances)
        self.capacitances = dict(dict.fromkeys(("cbeo", "cbco", "cbep"), 0.0), **(capacitances or {}))

    def coefficients(self, branch, hertz):
        """Coefficients of a branch's current at `hertz`, its charge's taken as j omega q."""
        omega = 2j * np.pi * hertz
        currents, charges = self.currents.get(branch, {}), self.charges.get(branch, {})
        return {monomial: currents.get(monomial, 0.0) + omega * charges.get(monomial, 0.0)
                for monomial in set(currents) | set(charges)}

    def path(self, names):
        return sum(self.resistances[name] for name in names)

    def overlap(self, hertz):
        """Admittance of the overlap capacitances between the outer terminals."""
        cbeo, cbco = self.capacitances["cbeo"], self.capacitances["cbco"]
        matrix = np.array([[cbeo + cbco, -cbco, -cbeo], [-cbco, cbco, 0.0], [-cbeo, 0.0, cbeo]])
        return 2j * np.pi * np.asarray(hertz)[:, None, None] * matrix

    def inner(self, hertz, voltages, currents, branch=None):
        """Inner voltages from the terminal voltages and the currents into the terminals.

        The base current splits as VBIC carries it. The overlap capacitances sit at
        the outer terminals and the extrinsic junction behind rbx and rcx, so only
        the remainder crosses rbi and rci. `branch` names a unit nonlinear current
        flowing inside the device, if any.
        """
        omega = 2j * np.pi * np.asarray(hertz)
        base, collector, emitter = voltages[:, 0], voltages[:, 1], voltages[:, 2]
        resistance, capacitance = self.resistances, self.capacitances

        # overlap capacitances at the outer terminals
        overlap_emitter = omega * capacitance["cbeo"] * (base - emitter)
        overlap_collector = omega * capacitance["cbco"] * (base - collector)
        base_current = currents[:, 0] - overlap_emitter - overlap_collector
        collector_current = currents[:, 1] + overlap_collector
        emitter_current = currents[:, 2] + overlap_emitter

        # extrinsic junction behind rbx and rcx
        base_extrinsic = base - resistance["rbx"] * base_current
        collector_extrinsic = collector - resistance["rcx"] * collector_current
        extrinsic_current = omega * capacitance["cbep"] * (base_extrinsic - collector_extrinsic)
        if branch == "bcx":
            extrinsic_current = extrinsic_current + 1.0

        # The substrate current, which leaves the three-port at ground, comes from the
        # collector region behind rcx, so it never crosses rci.
        substrate_current = currents.sum(axis=1)

        # intrinsic remainder
        base_intrinsic = base_extrinsic - resistance["rbi"] * (base_current - extrinsic_current)
        collector_intrinsic = collector_extrinsic - resistance["rci"] * (
            collector_current + extrinsic_current - substrate_current)
        emitter_intrinsic = emitter - resistance["re"] * emitter_current
        return {"be": base_intrinsic - emitter_intrinsic, "bc": base_intrinsic - collector_intrinsic,
                "bcx": base_extrinsic - collector_extrinsic}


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
                   "rbx": figures["rbx"] * ratio ** figures["xrb"],
                   "rbi": figures["rbi"] / charge * ratio ** figures["xrb"],
                   "rcx": figures["rcx"] * ratio ** figures["xrc"],
                   "rci": figures["rci"] * ratio ** figures["xrc"]}

    # overlap capacitances from the kit's card at the device's size, cbep at the operating point
    capacitances = {"cbeo": figures["cbeo"], "cbco": figures["cbco"], "cbep": extrinsic_side[0, 0]}
    return Junction(currents, charges, {name: value / count for name, value in resistances.items()},
                    {name: value * count for name, value in capacitances.items()})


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
            if name != "emf":
                block, nodes, junction = devices[name[0]]
                (source, into), (sink, out_of) = BRANCHES[name[1]]
                # The nonlinear current flows inside the device, through its series
                # resistances, where the block cannot take it. It is injected at the
                # terminals, and its drop across those resistances moves the terminals
                # of the block less its overlap capacitances by `shift` per ampere. That
                # part answers with currents of its own, and `answer` is what the device
                # draws from each terminal beyond the block's own current.
                shift = np.zeros(3)
                shift[source] -= junction.path(into)
                shift[sink] += junction.path(out_of)
                answer = np.einsum("fij,j->fi", block.y - junction.overlap(self.hertz), shift)
                answer[:, source] += 1.0
                answer[:, sink] -= 1.0
                currents = {}
                for port, node in enumerate(nodes):
                    currents[node] = currents.get(node, 0) - answer[:, port]
            solution = nodal.solve(currents)

            internal = {}
            for index, (block, nodes, junction) in enumerate(devices):
                terminals = np.stack([nodal.voltage(solution, node) for node in nodes], axis=1)
                flowing = np.einsum("fij,fj->fi", block.y, terminals)
                branch = None
                if name != "emf" and name[0] == index:
                    flowing, branch = flowing + answer, name[1]
                for voltage, value in junction.inner(self.hertz, terminals, flowing, branch).items():
                    internal[index, voltage] = value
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

"""IIP3 from the third-order Volterra kernels of Q1's junction inside the model's small-signal network.

The method of nonlinear currents (Wambacq and Sansen, Distortion Analysis of Analog
Integrated Circuits, the chapters on the bipolar transistor and on feedback): the
junction's second- and third-order currents are injected into the linear network,
so the emitter and base impedances at the tone spacing and near twice the carrier
shape IM3 as they do in the circuit.
"""

import numpy as np

from measure.common import MeasureError, read_table

Z0 = 50.0

# fits of the junction's DC sweep around its operating point
CURRENT_FIT = 6
CAPACITANCE_FIT = 4


class Junction:
    """Power-series coefficients of Q1's group in its internal base-emitter voltage.

    Collector current g1 v + g2 v^2 + g3 v^3, base current gb and base-emitter
    charge q the same way (index k holds the k-th order), and the series base and
    emitter resistance between the terminals and the junction.
    """

    def __init__(self, g, gb, q, rb, re):
        self.g, self.gb, self.q = (np.asarray(values, dtype=float) for values in (g, gb, q))
        self.rb, self.re = rb, re

    def nonlinear(self, hertz):
        """Second- and third-order coefficients of the collector-emitter and base-emitter currents at `hertz`."""
        omega = 2j * np.pi * hertz
        return {"c": (self.g[2], self.g[3]),
                "b": (self.gb[2] + omega * self.q[2], self.gb[3] + omega * self.q[3])}


def read_junction(path, figures, count, temp_c):
    """Q1's group from a DC sweep of one of its devices around the operating point."""
    table = read_table(path, ["vbe", "ic", "ib", "cbe"])
    offset = table["vbe"] - figures["vbe"]
    if offset.min() >= 0 or offset.max() <= 0:
        raise MeasureError(f"{path}: the sweep does not span the operating point")
    scale = np.ptp(offset)

    def series(values, degree):
        fit = np.polynomial.polynomial.polyfit(offset / scale, values, degree)
        return count * fit / scale ** np.arange(degree + 1)

    current = series(table["ic"], CURRENT_FIT)
    base = series(table["ib"], CURRENT_FIT)
    capacitance = series(table["cbe"], CAPACITANCE_FIT)
    if abs(current[1] / (count * figures["gm"]) - 1) > 0.01:
        raise MeasureError(f"{path}: fitted gm {current[1] / count:.5g} S differs from the device's "
                           f"{figures['gm']:.5g} S")

    # VBIC's series resistances at the device's temperature, rbi lowered by the base charge
    ratio = (temp_c + 273.15 + figures["rise"]) / (figures["tnom"] + 273.15)
    charge = (1 + np.sqrt(1 + 4 * figures["ic"] / figures["ikf"])) / 2
    re = figures["re"] * ratio ** figures["xre"] / count
    rb = (figures["rbx"] + figures["rbi"] / charge) * ratio ** figures["xrb"] / count

    # charge from the capacitance, q_k = c_(k-1) / k
    q = [0.0, capacitance[0], capacitance[1] / 2, capacitance[2] / 3]
    return Junction(current[:4], base[:4], q, rb, re)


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
    Junction). `gain` runs from the source EMF to the output and `drive[k]` from
    the EMF to junction k's internal voltage. Each junction carries two nonlinear
    currents inside its device, c from collector to emitter and b from base to
    emitter; `feedback[k][j, branch]` gives the voltage of junction k that a unit
    current of junction j's branch causes, and `output[j, branch]` the output
    voltage.
    """

    BRANCHES = ("c", "b")

    def __init__(self, nodal, devices):
        self.hertz = nodal.hertz
        self.junctions = [junction for _, _, junction in devices]
        self.feedback = [{} for _ in devices]
        self.output = {}
        cases = [("emf", {nodal.source: 1 / Z0}, None)]
        for index, (_, (base, collector, emitter), junction) in enumerate(devices):
            cases.append(((index, "c"), {collector: -1.0, emitter: 1.0}, np.array([0.0, 0.0, junction.re])))
            cases.append(((index, "b"), {base: -1.0, emitter: 1.0}, np.array([-junction.rb, 0.0, junction.re])))

        for name, currents, shift in cases:
            # The nonlinear current flows inside the device, through its series base and
            # emitter resistance, where the block cannot take it. It is injected at the
            # terminals, and its drop across those resistances moves the block's terminals
            # by `shift` per ampere, which the block turns into currents of its own.
            extra = {}
            if shift is not None:
                block, nodes, _ = devices[name[0]]
                moved = -np.einsum("fij,j->fi", block.y, shift)
                for port, node in enumerate(nodes):
                    extra[node] = extra.get(node, 0) + moved[:, port]
            for node, amplitude in currents.items():
                extra[node] = extra.get(node, 0) + amplitude
            solution = nodal.solve(extra)

            internal = []
            for index, (block, nodes, junction) in enumerate(devices):
                terminals = np.stack([nodal.voltage(solution, node) for node in nodes], axis=1)
                if shift is not None and name[0] == index:
                    terminals = terminals + shift
                flowing = np.einsum("fij,fj->fi", block.y, terminals)
                internal.append((terminals[:, 0] - junction.rb * flowing[:, 0])
                                - (terminals[:, 2] - junction.re * flowing[:, 2]))
            out = nodal.voltage(solution, nodal.load)
            if name == "emf":
                self.drive, self.gain = internal, out
            else:
                for index, voltage in enumerate(internal):
                    self.feedback[index][name] = voltage
                self.output[name] = out

    def at(self, values, hertz):
        """A transfer at a frequency of the axis, or its conjugate at the negative frequency."""
        position = int(np.argmin(np.abs(self.hertz - abs(hertz))))
        if abs(self.hertz[position] - abs(hertz)) > 1e3:
            raise MeasureError(f"no model frequency at {abs(hertz) / 1e9:g} GHz")
        value = values[position]
        return value if hertz >= 0 else np.conj(value)

    def second(self, index, first, second):
        """Second-order kernel of junction `index`'s voltage."""
        total = first + second
        result = 0
        for source, junction in enumerate(self.junctions):
            coefficients = junction.nonlinear(total)
            drive = self.at(self.drive[source], first) * self.at(self.drive[source], second)
            for branch in self.BRANCHES:
                result = result + (self.at(self.feedback[index][source, branch], total)
                                   * coefficients[branch][0] * drive)
        return result

    def third(self, frequencies, mixing=True):
        """Third-order kernel from the EMF to the output, without the second-order products if not `mixing`."""
        total = sum(frequencies)
        result = 0
        for index, junction in enumerate(self.junctions):
            drive = [self.at(self.drive[index], hertz) for hertz in frequencies]
            mixed = 0
            if mixing:
                for position in range(3):
                    others = [hertz for other, hertz in enumerate(frequencies) if other != position]
                    mixed = mixed + drive[position] * self.second(index, *others)
            coefficients = junction.nonlinear(total)
            for branch in self.BRANCHES:
                current = coefficients[branch][1] * np.prod(drive) + 2 / 3 * coefficients[branch][0] * mixed
                result = result + self.at(self.output[index, branch], total) * current
        return result

    def iip3_dbm(self, tone, other, mixing=True):
        """Available input power per tone at the intercept of the IM3 line beside `tone`."""
        im3 = self.third((tone, tone, -other), mixing)
        gain = self.at(self.gain, tone)
        amplitude_squared = 4 / 3 * abs(gain) / abs(im3)
        return float(10 * np.log10(amplitude_squared / (8 * Z0) / 1e-3))

    def iip3_worse_dbm(self, low, spacing, mixing=True):
        """IIP3 of the worse IM3 line for tones at `low` and `low + spacing`, as the twotone bench takes it."""
        return min(self.iip3_dbm(low, low + spacing, mixing), self.iip3_dbm(low + spacing, low, mixing))

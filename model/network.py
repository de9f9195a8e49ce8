"""scikit-rf networks of the model's blocks and the circuit that joins them."""

import warnings

import numpy as np
import skrf
from skrf.circuit import Circuit

from measure.common import MeasureError

Z0 = 50.0
BAND = (23.5e9, 26.5e9)

# nodes that are ac ground in the model
GROUND = "ground"


def frequency_axis(hertz):
    return skrf.Frequency.from_f(np.asarray(hertz, dtype=float), unit="hz")


def block(name, hertz, s):
    """Network of a simulated block, failing on anything but finite S data."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] != len(hertz):
        raise MeasureError(f"{name}: S data of shape {s.shape} for {len(hertz)} frequencies")
    if not np.all(np.isfinite(s)):
        raise MeasureError(f"{name}: NaN or infinite S-parameter")
    return skrf.Network(frequency=frequency_axis(hertz), s=s, z0=Z0, name=name)


def series(name, hertz, impedance):
    """Two-port of an impedance between its ports."""
    z = np.asarray(impedance, dtype=complex) * np.ones(len(hertz))
    s = np.empty((len(hertz), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 2 * Z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * Z0 / (z + 2 * Z0)
    return block(name, hertz, s)


def coil_impedance(hertz, elements):
    """Impedance from p to n of a coil given as its (kind, node, node, value) L, R and C elements."""
    omega = 2 * np.pi * np.asarray(hertz, dtype=float)
    inner = sorted({node for _, first, second, _ in elements for node in (first, second)} - {"p", "n"})
    nodes = ["p"] + inner
    if not any("n" in (first, second) for _, first, second, _ in elements):
        raise MeasureError("the coil has no element on its n terminal")
    admittance = np.zeros((omega.size, len(nodes), len(nodes)), dtype=complex)
    for kind, first, second, value in elements:
        branch = 1j * omega * value if kind == "c" else 1 / element_impedance(omega / (2 * np.pi), kind, value)
        ends = [nodes.index(node) if node != "n" else None for node in (first, second)]
        for this, other in (ends, ends[::-1]):
            if this is not None:
                admittance[:, this, this] += branch
                if other is not None:
                    admittance[:, this, other] -= branch
    current = np.zeros((omega.size, len(nodes)), dtype=complex)
    current[:, 0] = 1
    return np.linalg.solve(admittance, current[..., None])[:, 0, 0]


def element_impedance(hertz, kind, value):
    omega = 2 * np.pi * np.asarray(hertz, dtype=float)
    if kind == "l":
        return 1j * omega * value
    if kind == "r":
        return value * np.ones_like(omega)
    if kind == "c":
        return 1 / (1j * omega * value)
    raise MeasureError(f"element kind '{kind}' is not modelled")


def assemble(hertz, blocks, input_node, output_node, ground=(GROUND,)):
    """Two-port between two nodes of a set of blocks, each (network, node of each port).

    Every node must join at least two ports, so that a misspelt node fails
    here instead of leaving a port open.
    """
    frequency = frequency_axis(hertz)
    nodes = {}
    for network, network_nodes in blocks:
        if network.nports != len(network_nodes):
            raise MeasureError(f"{network.name}: {network.nports} ports, {len(network_nodes)} nodes given")
        for port, node in enumerate(network_nodes):
            node = GROUND if node in ground else node
            nodes.setdefault(node, []).append((network, port))

    for node in (input_node, output_node):
        if node not in nodes:
            raise MeasureError(f"no block reaches the port node {node}")
    connections = [[(Circuit.Port(frequency, "port1", z0=Z0), 0)] + nodes.pop(input_node),
                   [(Circuit.Port(frequency, "port2", z0=Z0), 0)] + nodes.pop(output_node)]
    if GROUND in nodes:
        connections.append([(Circuit.Ground(frequency, "ground", z0=Z0), 0)] + nodes.pop(GROUND))
    for node, ports in sorted(nodes.items()):
        if len(ports) < 2:
            raise MeasureError(f"node {node} reaches only {ports[0][0].name}")
        connections.append(ports)

    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        result = Circuit(connections).network
    if result.nports != 2 or not np.all(np.isfinite(result.s)):
        raise MeasureError("the model's circuit did not give a finite two-port")
    return result


def in_band(hertz):
    hertz = np.asarray(hertz)
    mask = (hertz >= BAND[0] - 1e3) & (hertz <= BAND[1] + 1e3)
    if mask.sum() < 2:
        raise MeasureError("the grid has fewer than two points in the band")
    return mask


def s21_error_db(hertz, model, amplifier):
    """Largest in-band difference of |S21| in dB between two S arrays (N x 2 x 2)."""
    mask = in_band(hertz)
    model_db = 20 * np.log10(np.abs(model[mask, 1, 0]))
    amplifier_db = 20 * np.log10(np.abs(amplifier[mask, 1, 0]))
    return float(np.max(np.abs(model_db - amplifier_db)))

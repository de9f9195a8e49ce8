"""scikit-rf model of the amplifier from separately simulated blocks, at the corner signoff runs."""

import csv
import os

import numpy as np

from measure.common import MeasureError, dbm, read_table, report
from measure.twotone import TONES
from model import linearity, network, spice, volterra
from model.netlist import Core, Offcore, Shifter, Stage2, reference_currents
from model.noise import NoiseParameters

GRID = (591, 1e9, 60e9)
# the blocks are also simulated at the tone spacing and up to twice the highest IM3 tone
LOW_GRID = (3, 0.2e9, 0.4e9)
HIGH_GRID = (10, 60.1e9, 61e9)
SPACING = TONES[1] - TONES[0]

# junction sweeps around the operating point, in base and collector voltage
BASE_SPAN = 9e-3
COLLECTOR_SPAN = 0.12
NOISE_GRID = (101, 20e9, 30e9)
NOISE_TEMPS = (-20, 27, 85)
AC_GRID = (101, 20e9, 30e9)
CENTRE = 25e9

# power sweep at 25 GHz, available power per level
LEVELS = tuple(range(-40, -9, 2))
HOLD = 0.8e-9
PERIODS = 10
STEP = 1e-12

NF_STEPS = (0.25, 0.5, 1.0, 2.0)
GROUND_NODES = ("0", "vss", "vdda", "ground")

# nets of each cell that the model keeps, whose wiring capacitance it takes from $SIGNOFF_NETLIST
CORE_NETS = ("in", "base", "emit", "mid", "coll", "out", "vcas", "ref", "vtank")
STAGE2_NETS = ("in", "base2", "emit2", "tap2", "mid2", "coll2", "out2", "vcas2", "ref2", "sw", "vtank2", "damp_tank2")
CELL_NETS = {"core": CORE_NETS, "stage2": STAGE2_NETS}
PASSIVE_NAMES = {"core": ("cin", "cex", "cout", "rout", "riso", "ccas", "cref", "ctank"),
                 "stage2": ("cc2", "cout2", "rout2", "rtank2", "csw", "rsw", "riso2", "cref2", "ccas2", "ctank2",
                            "cdamp_tank2", "rdamp_tank2")}

# transistor groups: cell, base, collector and emitter nets, and the operating point's VCE and base voltage
GROUPS = {"q1": ("core", ("base", "mid", "emit"), "vce1", "base1"),
          "q2": ("core", ("vcas", "coll", "mid"), "vce2", "base2"),
          "q3": ("stage2", ("base2", "mid2", "emit2"), "vce3", "base3"),
          "q4": ("stage2", ("vcas2", "coll2", "mid2"), "vce4", "base4")}

# each stage's input group and cascode carry N times its reference, N the input group over its replica
MIRRORS = {"core": ("q1", "qr", "iref"), "stage2": ("q3", "qr2", "iref2")}

# gain modes by hg, the gain switch's gate at 0 or at VDDA
MODES = {"default": 0, "high_gain": 1}

# lna pins that every deck holds, on high and bypass low, as the sequencer leaves them
HELD_PINS = {"on": 1, "bypass": 0}

# switch gates whose shifter output the model keeps; every other gate is held at its DC level
DRIVEN_GATES = {"stage2": ("hg",)}

# operating point of the nets that the switches' drains and sources reach, as the amplifier deck echoes it
DC_NETS = {("core", "base"): "base1", ("core", "ref"): "ref1", ("stage2", "base2"): "base3",
           ("stage2", "ref2"): "ref3", ("stage2", "sw"): "sw"}

# The swing on stage 2's collector sets compression in the default mode (at tt coll2 has
# lost 1 dB where coll has lost 0.3 dB), so P1dB is scaled over frequency by the
# transfer to the collector of stage 2's cascode.
COMPRESSION_GROUP = "q4"
COMPRESSION_NODE = GROUPS[COMPRESSION_GROUP][1][1]


def grid(points):
    count, start, stop = points
    return np.linspace(start, stop, count)


def sweep_values(points, prefix=""):
    count, start, stop = points
    return {f"{prefix}POINTS": count, f"{prefix}START": f"{start:g}", f"{prefix}STOP": f"{stop:g}"}


def block_sweeps():
    return dict(**sweep_values(GRID), **sweep_values(LOW_GRID, "LOW_"), **sweep_values(HIGH_GRID, "HIGH_"))


def extended_grid():
    return np.concatenate([grid(LOW_GRID), grid(GRID), grid(HIGH_GRID)])


def on_grid():
    """Positions of the sparam bench's grid within the extended axis."""
    return slice(LOW_GRID[0], LOW_GRID[0] + GRID[0])


def read_block(corner, name, ports):
    """S data of a block over the extended axis, from its three sweeps."""
    parts = []
    for suffix, points in (("_low", LOW_GRID), ("", GRID), ("_high", HIGH_GRID)):
        path = os.path.join(corner.folder, f"{name}_s{suffix}.txt")
        hertz, s = spice.read_sparameters(path, ports)
        spice.check_grid(path, hertz, grid(points))
        parts.append(s)
    return network.block(name, extended_grid(), np.concatenate(parts))


def common(corner):
    return {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": spice.ROOT,
            "FOLDER": corner.folder}


def amplifier_values(corner, references, hg):
    """Deck values of the whole amplifier: its reference currents and its gain mode."""
    return dict(common(corner), IREF=f"{references['iref']:.6g}", IREF2=f"{references['iref2']:.6g}", HG=hg)


OPERATING = ["vce1", "vce2", "base1", "base2", "ref1", "ic1", "vce3", "vce4", "base3", "base4", "ref3", "sw",
             "ic3"]


def simulate_amplifier(corner, references, mode):
    """Operating point and S-parameters of the amplifier in one mode, and in the default mode its noise."""
    split, vectors = spice.sparameter_vectors(2)
    name = "amplifier" if mode == "default" else f"amplifier_{mode}"
    noise_run = mode == "default"
    values = dict(amplifier_values(corner, references, MODES[mode]), NAME=name, SPLIT=split, VECTORS=vectors,
                  NOISE=int(noise_run), TEMPS=" ".join(str(temp) for temp in NOISE_TEMPS), **sweep_values(GRID))
    count, start, stop = NOISE_GRID
    values.update(NOISE_POINTS=count, NOISE_START=f"{start:g}", NOISE_STOP=f"{stop:g}")
    echoed = spice.run(corner.folder, name, spice.fill("amplifier.sp", values))
    operating = dict(zip(OPERATING, spice.require(echoed, OPERATING, f"{name}.log")))

    path = os.path.join(corner.folder, f"{name}_s.txt")
    hertz, s = spice.read_sparameters(path, 2)
    spice.check_grid(path, hertz, grid(GRID))

    noise = {}
    for temp in (NOISE_TEMPS if noise_run else ()):
        path = os.path.join(corner.folder, f"{name}_noise_{temp}.txt")
        table = read_table(path, ["frequency", "nf", "nfmin", "rn", "gopt_re", "gopt_im"])
        spice.check_grid(path, table["frequency"], grid(NOISE_GRID))
        noise[temp] = NoiseParameters(table["frequency"], table["nf"], table["nfmin"], table["rn"],
                                      table["gopt_re"] + 1j * table["gopt_im"], temp, path)
    return operating, hertz, s, noise


def simulate_transistors(corner, cell, group, current, vce, base):
    count, emitters = cell.transistors(group)
    devices = "\n".join(f"XQ{index} coll base emit 0 npn13G2 Nx={emitters}" for index in range(count))
    split, vectors = spice.sparameter_vectors(3)
    values = dict(common(corner), GROUP=group, CURRENT=f"{current:.6g}", VCE=f"{vce:.6g}",
                  BASE=f"{base:.6g}", DEVICES=devices, SPLIT=split, VECTORS=vectors, **block_sweeps())
    echoed = spice.run(corner.folder, group, spice.fill("transistors.sp", values))
    simulated_vce, = spice.require(echoed, ["vce"], f"{group}.log")
    if abs(simulated_vce - vce) > 1e-3:
        raise MeasureError(f"{group}: bias gave VCE {simulated_vce:.4f} V for {vce:.4f} V")
    return read_block(corner, group, 3)


def simulate_junction(corner, cell, group, current, vce, base):
    """Power series of a group's junction, from a DC sweep of one device around its operating point."""
    count, emitters = cell.transistors(group)
    device = current / count
    values = dict(common(corner), EMITTERS=emitters, CURRENT=f"{device:.6g}", VCE=f"{vce:.6g}",
                  BASE=f"{base:.6g}", BASE_SPAN=f"{BASE_SPAN:g}", COLLECTOR_SPAN=f"{COLLECTOR_SPAN:g}")
    values["NAME"] = f"{group}_junction"
    echoed = spice.run(corner.folder, f"{group}_junction", spice.fill("junction.sp", values))
    names = ["rise", "re", "rbx", "rbi", "rcx", "rci", "ikf", "xre", "xrb", "xrc", "tnom", "cbeo", "cbco", "ic", "vbe",
             "vbc", "gm"]
    figures = dict(zip(names, spice.require(echoed, names, f"{group}_junction.log")))
    return volterra.read_junction(os.path.join(corner.folder, f"{group}_junction.txt"), figures, count, corner.temp)


class KitDevices:
    """Blocks of kit devices at their drawn sizes and bias, each simulated once per corner."""

    def __init__(self, corner):
        self.corner = corner
        self.blocks = {}

    def passive(self, name, model, width, length):
        key = (model, f"{width:.6e}", f"{length:.6e}")
        if key not in self.blocks:
            self.blocks[key] = simulate_kit_device(self.corner, name, model, width, length)
        return self.named(key, name)

    def named(self, key, name):
        # skrf's Circuit tells blocks apart by name, so each use gets its own copy
        block = self.blocks[key].copy()
        block.name = name
        return block

    def mos(self, name, model, devices, levels, ports):
        """A MOS switch at its DC bias between the nets `ports`, its other terminals held at their DC level.

        `devices` lists each device's drain, gate, source and bulk, named as the
        model names them, and its parameters. `levels` gives each net's DC
        voltage. Terminals on one net share a node.
        """
        instances = [(nets, " ".join(f"{key}={value}" for key, value in sorted(parameters.items())))
                     for nets, parameters in devices]
        key = (model, tuple((tuple(nets), size) for nets, size in instances),
               tuple(sorted((net, f"{level:.4g}") for net, level in levels.items())), tuple(ports))
        if key not in self.blocks:
            nodes, lines = {}, []
            for index, net in enumerate(ports, start=1):
                nodes[net] = f"port{index}"
                lines.append(f"V{index} port{index} 0 dc {levels[net]:.6g} ac {int(index == 1)} portnum {index} z0 50")
            # ngspice's .sp wants two ports, so a lone one gets an open second port that is dropped
            if len(ports) == 1:
                lines.append("V2 port2 0 dc 0 ac 0 portnum 2 z0 50")
            held = []
            for net in levels:
                if net in nodes:
                    continue
                if net in GROUND_NODES:
                    nodes[net] = "0"
                else:
                    nodes[net] = f"held{len(held)}"
                    held.append(f"Vheld{len(held)} {nodes[net]} 0 dc {levels[net]:.6g}")
            held += [f"Xdevice{index} {' '.join(nodes[net] for net in nets)} {model} {size}"
                     for index, (nets, size) in enumerate(instances)]
            described = ", ".join(f"{net} at {level:.3g} V" for net, level in levels.items())
            block = simulate_ports(self.corner, name, f"{len(instances)} {model}, {described}", "\n".join(lines),
                                   "\n".join(held), max(len(ports), 2))
            if len(ports) == 1:
                block = network.block(name, block.f, block.s[:, :1, :1])
            self.blocks[key] = block
        return self.named(key, name)

    def shifter(self, name, ports, terminal, level):
        """Output admittance of the lna_shifter at one of its outputs, its input held at `level` volts."""
        key = ("lna_shifter", terminal, f"{level:.6g}")
        if key not in self.blocks:
            nets = ["0" if port == "vss" else port for port in ports]
            instance = (f"Vdda vdda 0 dc {{vdd}}\nVddd vddd 0 dc {{vddd}}\nVinput {ports[0]} 0 dc {level:.6g}\n"
                        f"Xshifter {' '.join(nets)} lna_shifter\n"
                        f"* the output keeps its own DC level behind the blocking capacitor\n"
                        f"Cblock port1 {terminal} 1")
            # ngspice's .sp wants two ports, so the second one is left open and dropped
            ports = ("V1 port1 0 dc 0 ac 1 portnum 1 z0 50\n"
                     "V2 port2 0 dc 0 ac 0 portnum 2 z0 50")
            both = simulate_ports(self.corner, name, f"lna_shifter at {terminal}, input at {level:.6g} V", ports,
                                  instance, 2, f".include {self.corner.netlist}")
            self.blocks[key] = network.block(name, both.f, both.s[:, :1, :1])
        return self.named(key, name)


def simulate_kit_device(corner, name, model, width, length):
    size = f"w={width * 1e6:.6g}u l={length * 1e6:.6g}u"
    if model == "cap_cmim":
        instance = f"Xdevice port1 port2 {model} {size}"
    else:
        instance = f"Xdevice port1 port2 0 {model} {size} b=0"
    ports = ("V1 port1 0 dc 0 ac 1 portnum 1 z0 50\n"
             "V2 port2 0 dc 0 ac 0 portnum 2 z0 50")
    return simulate_ports(corner, name, f"{model} {size}", ports, instance, 2)


def simulate_ports(corner, name, device, ports, instance, count, includes=""):
    split, vectors = spice.sparameter_vectors(count)
    values = dict(common(corner), NAME=name, DEVICE=device, PORTS=ports, INSTANCE=instance, INCLUDES=includes,
                  SPLIT=split, VECTORS=vectors, **block_sweeps())
    spice.run(corner.folder, name, spice.fill("passive.sp", values))
    return read_block(corner, name, count)


def offcore_blocks(hertz, offcore, kit):
    blocks = []
    for coil in offcore.coils:
        impedance = network.coil_impedance(hertz, coil.elements)
        blocks.append((network.series(coil.name, hertz, impedance), coil.nodes))
    for name, kind, nodes, value in offcore.elements:
        blocks.append((network.series(name, hertz, network.element_impedance(hertz, kind, value)), nodes))
    for name, model, nodes, width, length in offcore.passives:
        blocks.append((kit.passive(name, model, width, length), nodes))
    return blocks


def wiring_blocks(hertz, wiring, prefix):
    return [(network.series(f"{prefix}_wiring_{first}_{second}", hertz,
                            network.element_impedance(hertz, "c", capacitance)), [first, second])
            for (first, second), capacitance in sorted(wiring.items())]


class Parts:
    """The model's simulated and computed blocks, each with its nodes named as in the lna subcircuit."""

    def __init__(self, hertz):
        self.hertz = hertz
        self.groups = {}
        self.junctions = {}
        self.fixed = []
        self.switches = {mode: [] for mode in MODES}
        self.wiring = []

    def blocks(self, mode, wired=True):
        groups = [(block, nodes) for block, nodes in self.groups.values()]
        return groups + self.fixed + self.switches[mode] + (self.wiring if wired else [])

    def two_port(self, mode, wired=True):
        """The model's two-port from rfin to rfout."""
        return network.assemble(self.hertz, self.blocks(mode, wired), "rfin", "rfout", ground=GROUND_NODES)

    def volterra_stage(self, mode="default"):
        """The junctions inside the wired model, for their Volterra kernels."""
        nodal = volterra.Nodal(self.hertz, self.blocks(mode), "rfin", "rfout", GROUND_NODES)
        devices = [(block, nodes, self.junctions[group]) for group, (block, nodes) in self.groups.items()]
        return volterra.Stage(nodal, devices)


def switch_blocks(corner, kit, cell, name, switch, node, shifter, calls, operating):
    """Blocks of one MOS switch of a cell in each mode, each with its nodes.

    The gain switch's gate hangs on a shifter's output, which is no AC ground: at
    25 GHz the gate follows the drain by about 40% of its swing. So that gate is a
    port and the shifter's output admittance joins it. Every other switch has its
    gate held at its DC level.
    """
    model, found = cell.switch(switch)
    devices = [([node(net) for net in nets], parameters) for nets, parameters in found]
    local = {node(net): net for nets, _ in found for net in nets}
    gate_net = cell.SWITCHES[switch][1][1]
    gate = node(gate_net)
    driven = gate_net in DRIVEN_GATES.get(name, ())
    terminal, pin = shifter_terminal(shifter, calls, gate)
    for net, own in local.items():
        if net != gate and net not in GROUND_NODES and (name, own) not in DC_NETS:
            raise MeasureError(f"{switch} reaches {own}, whose operating point the amplifier deck does not echo")

    blocks = {}
    for mode, hg in MODES.items():
        pins = dict(HELD_PINS, hg=hg)
        if pin not in pins:
            raise MeasureError(f"the shifter that drives {gate} takes the lna pin {pin}, which the decks do not hold")
        # the shifter's out follows its input, out_b is the inverse
        high = bool(pins[pin]) == (terminal == "out")
        levels = {net: 0.0 if net in GROUND_NODES else operating[DC_NETS[name, own]]
                  for net, own in local.items() if net != gate}
        levels[gate] = corner.vdd if high else 0.0
        ports = [net for net in levels if net != gate and net not in GROUND_NODES]
        if driven:
            ports.append(gate)
        blocks[mode] = [(kit.mos(f"{name}_{switch}_{mode}", model, devices, levels, ports), ports)]
        if driven:
            level = corner.vddd if pins[pin] else 0.0
            blocks[mode].append((kit.shifter(f"shifter_{switch}_{mode}", shifter.ports, terminal, level), [gate]))
    return blocks


def shifter_terminal(shifter, calls, net):
    """The output of the one lna_shifter that drives `net`, and the lna pin at its input."""
    found = []
    for name, nets in calls:
        joined = shifter.nets(nets)
        outputs = [port for port in ("out", "out_b") if joined.get(port) == net]
        if outputs:
            found.append((outputs[0], joined["in"]))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} shifters drive {net}, the model expects one")
    return found[0]


def cell_naming(cell, joined, prefix):
    """Cell nets named as the lna subcircuit names them, the inner ones with the cell's prefix."""
    ports = cell.nets(joined)

    def node(net):
        if net == "ground":
            return net
        return ports.get(net, f"{prefix}.{net}")

    return node


def simulate_large_signal(corner, references):
    count, start, stop = AC_GRID
    end = len(LEVELS) * HOLD
    values = dict(amplifier_values(corner, references, MODES["default"]),
                  ENVELOPE=linearity.envelope_points(LEVELS, HOLD), FREQUENCY=f"{CENTRE:g}",
                  AC_POINTS=count, AC_START=f"{start:g}", AC_STOP=f"{stop:g}", HOLD=f"{HOLD:g}",
                  WINDOW=f"{PERIODS / CENTRE:g}", STEP=f"{STEP:g}", STOP=f"{end:g}")
    spice.run(corner.folder, "large_signal", spice.fill("large_signal.sp", values))
    transfers = read_transfers(os.path.join(corner.folder, "transfer.txt"))

    path = os.path.join(corner.folder, "sweep.txt")
    table = read_table(path, ["time", "v(rfout)"])
    output = sweep_output(table, CENTRE, LEVELS, path)
    return grid(AC_GRID), transfers, output


def read_transfers(path):
    """Transfers from the EMF to each collector of the .ac run."""
    table = read_table(path, ["frequency", "coll_re", "coll_im", "coll2_re", "coll2_im"])
    spice.check_grid(path, table["frequency"], grid(AC_GRID))
    return {net: table[f"{net}_re"] + 1j * table[f"{net}_im"] for net in ("coll", "coll2")}


def sweep_output(table, hertz, levels, path):
    """Output power in dBm of each level, over the last PERIODS periods of its hold."""
    output = []
    for index in range(len(levels)):
        stop = (index + 1) * HOLD
        amplitude = linearity.tone_amplitude(table["time"], table["v(rfout)"], hertz, stop - PERIODS / hertz,
                                             stop, STEP, path)
        output.append(float(dbm(amplitude)))
    return np.array(output)


def write_csv(folder, name, corner, what, columns, rows):
    path = os.path.join(folder, name)
    with open(path, "w", newline="") as handle:
        handle.write(f"# moonrise-lna model, {what}, {corner.describe()}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def db20(values):
    return 20 * np.log10(np.abs(values))


def wiring_at(wiring, net):
    """Extracted capacitance from one net to every other net."""
    return sum(capacitance for pair, capacitance in wiring.items() if net in pair)


def write_sparameters(corner, hertz, networks, groups):
    pairs = ((0, 0), (1, 0), (0, 1), (1, 1))
    rows = [[frequency / 1e9] + [float(db20(network_s[index, i, j])) for network_s in networks.values()
                                 for i, j in pairs] for index, frequency in enumerate(hertz)]
    columns = ["frequency_ghz"] + [f"{name}_s{i + 1}{j + 1}_db" for name in networks for i, j in pairs]
    write_csv(corner.folder, "model_sparam.csv", corner, "S-parameters of the model, of the model without the "
              "wiring capacitance, and of the transistor-level amplifier, in the default and high-gain modes",
              columns, rows)

    pairs = [(i, j) for i in range(3) for j in range(3)]
    columns = ["frequency_ghz"] + [f"s{i + 1}{j + 1}_{part}" for i, j in pairs for part in ("db", "deg")]
    for name, s in groups.items():
        rows = []
        for index, frequency in enumerate(hertz):
            values = s[index]
            rows.append([frequency / 1e9] + [float(number) for i, j in pairs
                                             for number in (db20(values[i, j]), np.degrees(np.angle(values[i, j])))])
        write_csv(corner.folder, f"model_{name}.csv", corner, f"{name.upper()} three-port "
                  "(1 base, 2 collector, 3 emitter, 50 ohm)", columns, rows)


def write_noise(corner, noise):
    here = noise[corner.temp]
    write_csv(corner.folder, "model_nf_frequency.csv", corner, "noise against 50 ohm and noise parameters, "
              "referred to 290 K", ["frequency_ghz", "nf_db", "nfmin_db", "rn_ohm", "gamma_opt_mag",
                                    "gamma_opt_deg"],
              [[hertz / 1e9, float(nf), float(10 * np.log10(fmin)), float(rn), float(abs(gamma)),
                float(np.degrees(np.angle(gamma)))]
               for hertz, nf, fmin, rn, gamma in zip(here.frequency, here.nf50_db, here.fmin, here.rn,
                                                      here.gamma_opt)])
    write_csv(corner.folder, "model_nf_temperature.csv", corner, "NF at 25 GHz against 50 ohm over "
              "temperature at the corner's process and supply, referred to 290 K", ["temp_c", "nf_db", "nfmin_db"],
              [[float(temp), noise[temp].nf50_at(CENTRE), noise[temp].at(CENTRE, 10 * np.log10(noise[temp].fmin))]
               for temp in NOISE_TEMPS])
    write_csv(corner.folder, "model_nf_circles.csv", corner, "NF circles at 25 GHz on the source's Smith "
              "chart, referred to 290 K", ["nf_db", "centre_re", "centre_im", "radius"],
              [[float(level), float(centre.real), float(centre.imag), float(radius)]
               for level, centre, radius in here.circles(CENTRE, NF_STEPS)])


def linearity_figures(corner, references, stage):
    """P1dB and IIP3 at 25 GHz and over the .ac grid, written for the datasheet."""
    ac_hertz, transfers, output = simulate_large_signal(corner, references)
    p1db, small_gain = linearity.compression(LEVELS, output)
    write_csv(corner.folder, "model_compression.csv", corner, "single-tone sweep at 25 GHz of the "
              "transistor-level amplifier", ["pin_dbm", "pout_dbm", "gain_db"],
              [[float(level), float(out), float(out - level)] for level, out in zip(LEVELS, output)])

    anchor = int(np.argmin(np.abs(ac_hertz - CENTRE)))
    if abs(ac_hertz[anchor] - CENTRE) > 1e3:
        raise MeasureError("no .ac point at 25 GHz")
    p1db_over = linearity.scaled(p1db, transfers[COMPRESSION_NODE], anchor)
    iip3_over = np.array([stage.iip3_worse_dbm(hertz, SPACING) for hertz in ac_hertz])
    write_csv(corner.folder, "model_linearity.csv", corner, f"input P1dB scaled by the transfer to "
              f"{COMPRESSION_NODE} and IIP3 from the Volterra kernels of Q1 to Q4, tones {SPACING / 1e9:g} GHz apart",
              ["frequency_ghz", "p1db_dbm", "iip3_dbm"],
              [[hertz / 1e9, float(p1db_at), float(iip3_at)]
               for hertz, p1db_at, iip3_at in zip(ac_hertz, p1db_over, iip3_over)])

    band = network.in_band(ac_hertz)
    return {
        "gain_sweep_25ghz_db": small_gain,
        "p1db_25ghz_dbm": p1db,
        "p1db_band_min_dbm": float(p1db_over[band].min()),
        "iip3_25ghz_dbm": float(iip3_over[anchor]),
        "iip3_band_min_dbm": float(iip3_over[band].min()),
    }


def simulate_model(corner):
    """The amplifier in both modes, the model's blocks, and the model's networks and Volterra stage."""
    cells = {"core": Core(corner.netlist), "stage2": Stage2(corner.netlist)}
    shifter = Shifter(corner.netlist)
    offcores = [Offcore(spice.ROOT, "lna_offcore"), Offcore(spice.ROOT, "lna_offcore2")]
    references = reference_currents(spice.ROOT)
    for pin in ("iref", "iref2"):
        if pin not in references:
            raise MeasureError(f"benches/sparam.sp: no bench_reference feeds the lna pin {pin}")
    naming = {name: cell_naming(cell, offcores[0].joined(cell.NAME), name) for name, cell in cells.items()}

    amplifier = {}
    operating, hertz, amplifier["default"], noise = simulate_amplifier(corner, references, "default")
    if corner.temp not in noise:
        raise MeasureError(f"corner temperature {corner.temp:g} C is not among the noise runs {NOISE_TEMPS}")
    _, _, amplifier["high_gain"], _ = simulate_amplifier(corner, references, "high_gain")

    # Each group at its stage's nominal current, N times its reference, and at the amplifier's VCE.
    # The cascode carries the input group's current.
    currents = {}
    for name, (group, replica, pin) in MIRRORS.items():
        count, _ = cells[name].transistors(group)
        replica_count, _ = cells[name].transistors(replica)
        currents[name] = count / replica_count * references[pin]
    extended = extended_grid()
    parts = Parts(extended)
    for group, (name, nets, vce, base) in GROUPS.items():
        cell, node = cells[name], naming[name]
        block = simulate_transistors(corner, cell, group, currents[name], operating[vce], operating[base])
        parts.groups[group] = (block, [node(net) for net in nets])
        parts.junctions[group] = simulate_junction(corner, cell, group, currents[name], operating[vce],
                                                   operating[base])

    # kit devices at their drawn sizes, the coils and routes by their equations
    kit = KitDevices(corner)
    for name, cell in cells.items():
        for passive in PASSIVE_NAMES[name]:
            model, nets, width, length = cell.passive(passive)
            parts.fixed.append((kit.passive(f"{name}_{passive}", model, width, length),
                                [naming[name](net) for net in nets]))
    for offcore in offcores:
        parts.fixed += offcore_blocks(extended, offcore, kit)

    # MOS switches at their DC bias in each mode
    calls = offcores[0].calls("lna_shifter")
    for name, cell in cells.items():
        for switch in cell.SWITCHES:
            for mode, blocks in switch_blocks(corner, kit, cell, name, switch, naming[name], shifter, calls,
                                              operating).items():
                parts.switches[mode] += blocks

    # The wiring capacitance at the model's nodes is part of each cell, like a drawn size:
    # extracted for the core, estimated loads for stage 2 until it is drawn. The model
    # without it is printed as the wiring's cost and judges nothing.
    wiring = {}
    for name, cell in cells.items():
        wiring[name] = cell.wiring(CELL_NETS[name] + tuple(cell.returns))
        named = {tuple(naming[name](net) for net in pair): value for pair, value in wiring[name].items()}
        parts.wiring += wiring_blocks(extended, named, name)

    inside = on_grid()
    networks = {"model": parts.two_port("default").s[inside],
                "unwired": parts.two_port("default", wired=False).s[inside],
                "amplifier": amplifier["default"],
                "model_high_gain": parts.two_port("high_gain").s[inside],
                "amplifier_high_gain": amplifier["high_gain"]}
    return {"operating": operating, "hertz": hertz, "networks": networks, "noise": noise, "currents": currents,
            "references": references, "groups": {group: block.s[inside] for group, (block, _) in
                                                 parts.groups.items()},
            "wiring": wiring, "stage": parts.volterra_stage("default")}


def compute(corner):
    parts = simulate_model(corner)
    hertz, networks = parts["hertz"], parts["networks"]
    model, unwired, amplifier = networks["model"], networks["unwired"], networks["amplifier"]
    noise, wiring, operating = parts["noise"], parts["wiring"]["core"], parts["operating"]
    write_sparameters(corner, hertz, networks, parts["groups"])
    write_noise(corner, noise)

    centre = int(np.argmin(np.abs(hertz - CENTRE)))
    here = noise[corner.temp]
    figures = {
        "s21_error_db": network.s21_error_db(hertz, model, amplifier),
        "s21_error_high_gain_db": network.s21_error_db(hertz, networks["model_high_gain"],
                                                       networks["amplifier_high_gain"]),
        "s21_error_unwired_db": network.s21_error_db(hertz, unwired, amplifier),
        "wiring_cost_db": network.s21_error_db(hertz, unwired, model),
        "s21_model_25ghz_db": float(db20(model[centre, 1, 0])),
        "s21_unwired_25ghz_db": float(db20(unwired[centre, 1, 0])),
        "s21_amplifier_25ghz_db": float(db20(amplifier[centre, 1, 0])),
        "s21_model_high_gain_25ghz_db": float(db20(networks["model_high_gain"][centre, 1, 0])),
        "s21_amplifier_high_gain_25ghz_db": float(db20(networks["amplifier_high_gain"][centre, 1, 0])),
        "s11_model_max_db": float(db20(model[network.in_band(hertz), 0, 0]).max()),
        "wiring_base_ff": wiring_at(wiring, "base") * 1e15,
        "wiring_emit_ff": wiring_at(wiring, "emit") * 1e15,
        "wiring_coll_ff": wiring_at(wiring, "coll") * 1e15,
        "nf_25ghz_db": here.nf50_at(CENTRE),
        "nfmin_25ghz_db": here.at(CENTRE, 10 * np.log10(here.fmin)),
        "nf_25ghz_m20c_db": noise[-20].nf50_at(CENTRE),
        "nf_25ghz_27c_db": noise[27].nf50_at(CENTRE),
        "nf_25ghz_85c_db": noise[85].nf50_at(CENTRE),
    }
    figures.update(linearity_figures(corner, parts["references"], parts["stage"]))
    figures.update({
        "q_current_ma": parts["currents"]["core"] * 1e3,
        "q3_current_ma": parts["currents"]["stage2"] * 1e3,
        "ic1_ma": operating["ic1"] * 1e3,
        "ic3_ma": operating["ic3"] * 1e3,
        "vce1_v": operating["vce1"],
        "vce2_v": operating["vce2"],
        "vce3_v": operating["vce3"],
        "vce4_v": operating["vce4"],
    })
    return figures


def main():
    report(lambda: compute(spice.Corner()))


if __name__ == "__main__":
    main()

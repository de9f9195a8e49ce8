"""scikit-rf model of the amplifier from separately simulated blocks, at the corner signoff runs."""

import csv
import os

import numpy as np

from measure.common import MeasureError, dbm, read_table, report
from measure.twotone import TONES
from model import linearity, network, spice, volterra
from model.netlist import Core, Offcore, reference_current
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
LEVELS = tuple(range(-30, -7, 2))
HOLD = 0.8e-9
PERIODS = 10
STEP = 1e-12

NF_STEPS = (0.25, 0.5, 1.0, 2.0)
GROUND_NODES = ("0", "vss", "vdda", "ground")

# nets of the core that the model keeps, whose wiring capacitance it takes from the extraction
MODEL_NETS = ("in", "base", "emit", "mid", "coll", "out", "vcas", "ref")
PASSIVE_NAMES = ("cin", "cex", "cout", "rout", "riso", "ccas", "cref")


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


def simulate_amplifier(corner):
    split, vectors = spice.sparameter_vectors(2)
    values = dict(common(corner), SPLIT=split, VECTORS=vectors, **sweep_values(GRID),
                  TEMPS=" ".join(str(temp) for temp in NOISE_TEMPS))
    count, start, stop = NOISE_GRID
    values.update(NOISE_POINTS=count, NOISE_START=f"{start:g}", NOISE_STOP=f"{stop:g}")
    echoed = spice.run(corner.folder, "amplifier", spice.fill("amplifier.sp", values))
    names = ["vce1", "vce2", "ic1", "base1", "base2"]
    operating = dict(zip(names, spice.require(echoed, names, "amplifier.log")))

    path = os.path.join(corner.folder, "amplifier_s.txt")
    hertz, s = spice.read_sparameters(path, 2)
    spice.check_grid(path, hertz, grid(GRID))

    noise = {}
    for temp in NOISE_TEMPS:
        path = os.path.join(corner.folder, f"noise_{temp}.txt")
        table = read_table(path, ["frequency", "nf", "nfmin", "rn", "gopt_re", "gopt_im"])
        spice.check_grid(path, table["frequency"], grid(NOISE_GRID))
        noise[temp] = NoiseParameters(table["frequency"], table["nf"], table["nfmin"], table["rn"],
                                      table["gopt_re"] + 1j * table["gopt_im"], temp, path)
    return operating, hertz, s, noise


def simulate_transistors(corner, core, group, current, vce, base):
    count, emitters = core.transistors(group)
    devices = "\n".join(f"XQ{index} coll base emit 0 npn13G2 Nx={emitters}" for index in range(count))
    split, vectors = spice.sparameter_vectors(3)
    values = dict(common(corner), GROUP=group, CURRENT=f"{current:.6g}", VCE=f"{vce:.6g}",
                  BASE=f"{base:.6g}", DEVICES=devices, SPLIT=split, VECTORS=vectors, **block_sweeps())
    echoed = spice.run(corner.folder, group, spice.fill("transistors.sp", values))
    simulated_vce, = spice.require(echoed, ["vce"], f"{group}.log")
    if abs(simulated_vce - vce) > 1e-3:
        raise MeasureError(f"{group}: bias gave VCE {simulated_vce:.4f} V for {vce:.4f} V")
    return read_block(corner, group, 3)


def simulate_junction(corner, core, group, current, vce, base):
    """Power series of a group's junction, from a DC sweep of one device around its operating point."""
    count, emitters = core.transistors(group)
    device = current / count
    values = dict(common(corner), EMITTERS=emitters, CURRENT=f"{device:.6g}", VCE=f"{vce:.6g}",
                  BASE=f"{base:.6g}", BASE_SPAN=f"{BASE_SPAN:g}", COLLECTOR_SPAN=f"{COLLECTOR_SPAN:g}")
    values["NAME"] = f"{group}_junction"
    echoed = spice.run(corner.folder, f"{group}_junction", spice.fill("junction.sp", values))
    names = ["rise", "re", "rbx", "rbi", "rcx", "rci", "ikf", "xre", "xrb", "xrc", "tnom", "cbeo", "cbco", "ic", "vbe",
             "vbc", "gm"]
    figures = dict(zip(names, spice.require(echoed, names, f"{group}_junction.log")))
    return volterra.read_junction(os.path.join(corner.folder, f"{group}_junction.txt"), figures, count, corner.temp)


def simulate_passive(corner, core, name):
    model, nets, width, length = core.passive(name)
    return simulate_kit_device(corner, name, model, width, length), nets, (model, width, length)


def simulate_kit_device(corner, name, model, width, length):
    size = f"w={width * 1e6:.6g}u l={length * 1e6:.6g}u"
    ports = ("V1 port1 0 dc 0 ac 1 portnum 1 z0 50\n"
             "V2 port2 0 dc 0 ac 0 portnum 2 z0 50")
    if model == "cap_cmim":
        instance = f"Xdevice port1 port2 {model} {size}"
    else:
        instance = f"Xdevice port1 port2 0 {model} {size} b=0"
    count = 2
    split, vectors = spice.sparameter_vectors(count)
    values = dict(common(corner), NAME=name, DEVICE=f"{model} {size}", PORTS=ports, INSTANCE=instance,
                  SPLIT=split, VECTORS=vectors, **block_sweeps())
    spice.run(corner.folder, name, spice.fill("passive.sp", values))
    return read_block(corner, name, count)


def offcore_blocks(hertz, offcore):
    blocks = []
    for coil in offcore.coils:
        impedance = network.coil_impedance(hertz, coil.elements)
        blocks.append((network.series(coil.name, hertz, impedance), coil.nodes))
    for name, kind, nodes, value in offcore.elements:
        blocks.append((network.series(name, hertz, network.element_impedance(hertz, kind, value)), nodes))
    return blocks + list(offcore.kit_blocks)


def wiring_blocks(hertz, wiring):
    return [(network.series(f"wiring_{first}_{second}", hertz,
                            network.element_impedance(hertz, "c", capacitance)), [first, second])
            for (first, second), capacitance in sorted(wiring.items())]


Q1_NETS = ("base", "mid", "emit")
Q2_NETS = ("vcas", "coll", "mid")


def model_blocks(hertz, transistors, passives, offcore, wiring, node):
    """Every block of the model with its nodes, the core's nets named by `node`."""
    q1, q2 = transistors
    blocks = [(q1, list(Q1_NETS)), (q2, list(Q2_NETS))]
    blocks += [(block, nodes) for block, nodes, _ in passives]
    blocks += wiring_blocks(hertz, wiring)
    blocks = [(block, [node(net) for net in nodes]) for block, nodes in blocks]
    return blocks + offcore_blocks(hertz, offcore)


def build_model(hertz, transistors, passives, offcore, wiring, node):
    """The model's two-port from rfin to rfout."""
    blocks = model_blocks(hertz, transistors, passives, offcore, wiring, node)
    return network.assemble(hertz, blocks, "rfin", "rfout", ground=GROUND_NODES)


def input_stage(hertz, transistors, passives, offcore, wiring, node, junctions):
    """The junctions inside the wired model, for their Volterra kernels."""
    blocks = model_blocks(hertz, transistors, passives, offcore, wiring, node)
    nodal = volterra.Nodal(hertz, blocks, "rfin", "rfout", GROUND_NODES)
    devices = [(block, [node(net) for net in nets], junction)
               for block, nets, junction in zip(transistors, (Q1_NETS, Q2_NETS), junctions)]
    return volterra.Stage(nodal, devices)


def core_naming(core, offcore):
    """Core nets named as the lna subcircuit names them, the inner ones with a core. prefix."""
    ports = core.nets(offcore.core_nets)

    def node(net):
        if net == "ground":
            return net
        return ports.get(net, f"core.{net}")

    return node


def simulate_large_signal(corner):
    count, start, stop = AC_GRID
    end = len(LEVELS) * HOLD
    values = dict(common(corner), ENVELOPE=linearity.envelope_points(LEVELS, HOLD), FREQUENCY=f"{CENTRE:g}",
                  AC_POINTS=count, AC_START=f"{start:g}", AC_STOP=f"{stop:g}", HOLD=f"{HOLD:g}",
                  WINDOW=f"{PERIODS / CENTRE:g}", STEP=f"{STEP:g}", STOP=f"{end:g}")
    spice.run(corner.folder, "large_signal", spice.fill("large_signal.sp", values))

    path = os.path.join(corner.folder, "transfer.txt")
    table = read_table(path, ["frequency", "coll_re", "coll_im"])
    spice.check_grid(path, table["frequency"], grid(AC_GRID))
    transfer_coll = table["coll_re"] + 1j * table["coll_im"]

    path = os.path.join(corner.folder, "sweep.txt")
    table = read_table(path, ["time", "v(rfout)"])
    output = sweep_output(table, CENTRE, LEVELS, path)
    return grid(AC_GRID), transfer_coll, output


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


def write_sparameters(corner, hertz, model, unwired, amplifier, transistors):
    pairs = ((0, 0), (1, 0), (0, 1), (1, 1))
    rows = [[frequency / 1e9] + [float(db20(network_s[index, i, j])) for network_s in (model, unwired, amplifier)
                                 for i, j in pairs] for index, frequency in enumerate(hertz)]
    columns = ["frequency_ghz"] + [f"{name}_s{i + 1}{j + 1}_db" for name in ("model", "unwired", "amplifier")
                                   for i, j in pairs]
    write_csv(corner.folder, "model_sparam.csv", corner, "S-parameters of the model, of the model without the "
              "extracted wiring capacitance, and of the transistor-level amplifier", columns, rows)

    pairs = [(i, j) for i in range(3) for j in range(3)]
    columns = ["frequency_ghz"] + [f"s{i + 1}{j + 1}_{part}" for i, j in pairs for part in ("db", "deg")]
    for name, block in zip(("q1", "q2"), transistors):
        rows = []
        for index, frequency in enumerate(hertz):
            values = block[index]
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


def linearity_figures(corner, stage):
    """P1dB and IIP3 at 25 GHz and over the .ac grid, written for the datasheet."""
    ac_hertz, transfer_coll, output = simulate_large_signal(corner)
    p1db, small_gain = linearity.compression(LEVELS, output)
    write_csv(corner.folder, "model_compression.csv", corner, "single-tone sweep at 25 GHz of the "
              "transistor-level amplifier", ["pin_dbm", "pout_dbm", "gain_db"],
              [[float(level), float(out), float(out - level)] for level, out in zip(LEVELS, output)])

    anchor = int(np.argmin(np.abs(ac_hertz - CENTRE)))
    if abs(ac_hertz[anchor] - CENTRE) > 1e3:
        raise MeasureError("no .ac point at 25 GHz")
    p1db_over = linearity.scaled(p1db, transfer_coll, anchor)
    iip3_over = np.array([stage.iip3_worse_dbm(hertz, SPACING) for hertz in ac_hertz])
    write_csv(corner.folder, "model_linearity.csv", corner, "input P1dB scaled by the transfer to coll and "
              f"IIP3 from the Volterra kernels of Q1 and Q2, tones {SPACING / 1e9:g} GHz apart",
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
    """The amplifier, the model's blocks, the model with and without its wiring, and Q1's input stage."""
    core = Core(corner.netlist)
    offcore = Offcore(spice.ROOT)
    iref = reference_current(spice.ROOT)

    operating, hertz, amplifier, noise = simulate_amplifier(corner)
    if corner.temp not in noise:
        raise MeasureError(f"corner temperature {corner.temp:g} C is not among the noise runs {NOISE_TEMPS}")

    # Q1 and Q2 at the design's nominal current, N times IREF, and at the amplifier's VCE
    q1_count, _ = core.transistors("q1")
    replica_count, _ = core.transistors("qr")
    current = q1_count / replica_count * iref
    q1 = simulate_transistors(corner, core, "q1", current, operating["vce1"], operating["base1"])
    q2 = simulate_transistors(corner, core, "q2", current, operating["vce2"], operating["base2"])
    junctions = [simulate_junction(corner, core, "q1", current, operating["vce1"], operating["base1"]),
                 simulate_junction(corner, core, "q2", current, operating["vce2"], operating["base2"])]
    passives = [simulate_passive(corner, core, name) for name in PASSIVE_NAMES]
    offcore.kit_blocks = [(simulate_kit_device(corner, name, model, width, length), nodes)
                          for name, model, nodes, width, length in offcore.passives]

    # The extracted capacitance at the model's nodes is part of the drawn core, like a
    # drawn size. The model without it is printed as the wiring's cost and judges nothing.
    node = core_naming(core, offcore)
    wiring = core.wiring(MODEL_NETS + tuple(core.returns))
    extended = extended_grid()
    inside = on_grid()
    model = build_model(extended, (q1, q2), passives, offcore, wiring, node).s[inside]
    unwired = build_model(extended, (q1, q2), passives, offcore, {}, node).s[inside]
    stage = input_stage(extended, (q1, q2), passives, offcore, wiring, node, junctions)
    return {"operating": operating, "hertz": hertz, "amplifier": amplifier, "noise": noise, "current": current,
            "transistors": (q1, q2), "model": model, "unwired": unwired, "wiring": wiring, "stage": stage}


def compute(corner):
    parts = simulate_model(corner)
    hertz, model, unwired, amplifier = parts["hertz"], parts["model"], parts["unwired"], parts["amplifier"]
    noise, wiring, operating = parts["noise"], parts["wiring"], parts["operating"]
    write_sparameters(corner, hertz, model, unwired, amplifier, [block.s[on_grid()] for block in parts["transistors"]])
    write_noise(corner, noise)

    centre = int(np.argmin(np.abs(hertz - CENTRE)))
    here = noise[corner.temp]
    figures = {
        "s21_error_db": network.s21_error_db(hertz, model, amplifier),
        "s21_error_unwired_db": network.s21_error_db(hertz, unwired, amplifier),
        "wiring_cost_db": network.s21_error_db(hertz, unwired, model),
        "s21_model_25ghz_db": float(db20(model[centre, 1, 0])),
        "s21_unwired_25ghz_db": float(db20(unwired[centre, 1, 0])),
        "s21_amplifier_25ghz_db": float(db20(amplifier[centre, 1, 0])),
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
    figures.update(linearity_figures(corner, parts["stage"]))
    figures.update({
        "q_current_ma": parts["current"] * 1e3,
        "ic1_ma": operating["ic1"] * 1e3,
        "vce1_v": operating["vce1"],
        "vce2_v": operating["vce2"],
    })
    return figures


def main():
    report(lambda: compute(spice.Corner()))


if __name__ == "__main__":
    main()

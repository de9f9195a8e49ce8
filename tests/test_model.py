import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT
from measure.common import MeasureError
from model import linearity, network, spice, volterra
from model.__main__ import PASSIVE_NAMES, shifter_terminal
from model.netlist import Core, Offcore, Shifter, Stage2, evaluate, reference_currents
from model.noise import NoiseParameters, to_290


def attenuator(folder):
    hertz, s = spice.read_sparameters(str(folder / "attenuator_s.txt"), 2)
    return hertz, network.block("attenuator", hertz, s)


# blocks with a closed-form answer

def test_matched_attenuators_in_series(ngspice_case):
    hertz, first = attenuator(ngspice_case("model_attenuator.sp"))
    second = network.block("second", hertz, first.s)
    result = network.assemble(hertz, [(first, ["rfin", "middle"]), (second, ["middle", "rfout"])],
                              "rfin", "rfout")
    assert np.allclose(20 * np.log10(np.abs(result.s[:, 1, 0])), -12.0, atol=1e-3)
    assert np.all(np.abs(result.s[:, 0, 0]) < 1e-4)


def test_transconductor_into_known_load(ngspice_case):
    folder = ngspice_case("model_transconductor.sp")
    hertz, s = spice.read_sparameters(str(folder / "transconductor_s.txt"), 3)
    device = network.block("gm", hertz, s)
    load = network.series("load", hertz, 100.0)
    result = network.assemble(hertz, [(device, ["rfin", "rfout", "vss"]), (load, ["rfout", "vss"])],
                              "rfin", "rfout", ground=("vss",))

    # open input, so the base sees twice the incident wave: S21 = -2 gm (RL || Z0)
    assert np.allclose(result.s[:, 1, 0], -2 * 20e-3 * (100 * 50 / 150), atol=1e-5)
    assert np.allclose(result.s[:, 0, 0], 1.0, atol=1e-6)


def project_coil(inductance, capacitance):
    return Offcore(ROOT).inductor.elements({"l": f"{inductance:g}", "c": f"{capacitance:g}"})


def test_coil_equation():
    # the ladder has Q = 10 and exactly L at 25 GHz, and its DC resistance alone at DC
    elements = project_coil(400e-12, 0.0)
    impedance = network.coil_impedance(np.array([25e9]), elements)
    assert impedance[0].imag / impedance[0].real == pytest.approx(10.0)
    assert impedance[0].imag == pytest.approx(2 * np.pi * 25e9 * 400e-12)
    dc = network.coil_impedance(np.array([1.0]), elements)[0].real
    assert dc == pytest.approx(0.02 * 2 * np.pi * 25e9 * 400e-12, rel=1e-3)
    resonance = 1 / (2 * np.pi * np.sqrt(400e-12 * 3e-15))
    around = network.coil_impedance(np.array([resonance / 2, resonance * 2]), project_coil(400e-12, 3e-15))
    assert around[0].imag > 0 > around[1].imag


def test_coil_against_ngspice(tmp_path):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    deck = tmp_path / "coil.sp"
    deck.write_text(f"""* inductor subcircuit driven by 1 A
.include {os.path.join(ROOT, "circuits", "inductor.spice")}
Xcoil p 0 inductor l=295p c=3f
Idrive 0 p dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac lin 12 5e9 60e9
let z_re = real(v(p))
let z_im = imag(v(p))
wrdata {tmp_path / "coil.txt"} z_re z_im
.endc
.end
""")
    result = subprocess.run([executable, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(tmp_path / "coil.txt", skiprows=1)
    expected = table[:, 1] + 1j * table[:, 2]
    impedance = network.coil_impedance(table[:, 0], project_coil(295e-12, 3e-15))
    assert np.allclose(impedance, expected, rtol=1e-6)


def test_s21_error_is_the_largest_in_band_difference():
    hertz = np.linspace(20e9, 30e9, 101)
    model = np.zeros((101, 2, 2), dtype=complex)
    amplifier = np.zeros((101, 2, 2), dtype=complex)
    model[:, 1, 0] = 10 ** (14 / 20)
    amplifier[:, 1, 0] = 10 ** (14 / 20)
    amplifier[hertz == 24e9, 1, 0] = 10 ** (13.2 / 20)
    amplifier[hertz == 29e9, 1, 0] = 10 ** (10 / 20)
    assert network.s21_error_db(hertz, model, amplifier) == pytest.approx(0.8)


def test_unconnected_node_fails(ngspice_case):
    hertz, block = attenuator(ngspice_case("model_attenuator.sp"))
    with pytest.raises(MeasureError, match="reaches only"):
        network.assemble(hertz, [(block, ["rfin", "rfout"]), (network.series("stub", hertz, 10.0),
                                                              ["rfout", "nowhere"])], "rfin", "rfout")


# bad block files

def test_truncated_block_file_fails(ngspice_case, tmp_path):
    folder = ngspice_case("model_attenuator.sp")
    text = (folder / "attenuator_s.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:len(text) - 30])
    with pytest.raises(MeasureError):
        spice.read_sparameters(str(cut), 2)

    # cut inside a number but at a line end
    lines = text.splitlines()
    lines[-1] = lines[-1].rstrip()[:-4]
    cut.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        spice.read_sparameters(str(cut), 2)


def test_garbled_block_file_fails(ngspice_case, tmp_path):
    folder = ngspice_case("model_attenuator.sp")
    lines = (folder / "attenuator_s.txt").read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "5.0118x659e-01"
    lines[5] = " ".join(fields)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="malformed"):
        spice.read_sparameters(str(garbled), 2)


def test_block_with_too_few_ports_fails(ngspice_case):
    folder = ngspice_case("model_attenuator.sp")
    with pytest.raises(MeasureError, match="no column"):
        spice.read_sparameters(str(folder / "attenuator_s.txt"), 3)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        spice.read_sparameters(str(tmp_path / "q1_s.txt"), 3)


def test_block_on_another_grid_fails(ngspice_case):
    hertz, _ = attenuator(ngspice_case("model_attenuator.sp"))
    with pytest.raises(MeasureError):
        spice.check_grid("attenuator_s.txt", hertz, np.linspace(1e9, 60e9, 591))


# noise

def test_noise_referred_to_290_k():
    # a series 50 ohm resistor reads 3.0103 dB in ngspice at any temperature
    assert to_290(2.0, 16.85) == pytest.approx(2.0)
    assert 10 * np.log10(to_290(2.0, 85.0)) == pytest.approx(10 * np.log10(1 + 358.15 / 290))


def noise_set(fmin_db=2.0, rn=12.0, gamma=0.2 - 0.1j, temp=27.0, nf_offset=0.0):
    frequency = np.array([24e9, 25e9, 26e9])
    fmin = 10 ** (fmin_db / 10)
    nf50 = fmin + 4 * rn / 50 * abs(gamma) ** 2 / abs(1 + gamma) ** 2
    return NoiseParameters(frequency, np.full(3, 10 * np.log10(nf50) + nf_offset), np.full(3, fmin_db),
                           np.full(3, rn), np.full(3, gamma), temp)


def test_noise_parameters_rebuild_nf():
    parameters = noise_set(temp=16.85)
    assert parameters.at(25e9, 10 * np.log10(parameters.fmin)) == pytest.approx(2.0)
    (level, centre, radius), = parameters.circles(25e9, [1.0])
    assert level == pytest.approx(3.0)
    on_circle = centre + radius
    assert 10 * np.log10(parameters.factor(on_circle)[1]) == pytest.approx(3.0)


def test_inconsistent_noise_parameters_fail():
    with pytest.raises(MeasureError, match="garbled"):
        noise_set(nf_offset=0.3)


# linearity

def test_tone_amplitude():
    time = np.linspace(0, 2e-9, 2001)
    voltage = 0.3 * np.sin(2 * np.pi * 25e9 * time + 0.4) + 0.05
    assert linearity.tone_amplitude(time, voltage, 25e9, 1.6e-9, 2.0e-9, 1e-12) == pytest.approx(0.3, rel=1e-5)
    with pytest.raises(MeasureError, match="time step"):
        linearity.tone_amplitude(time[::4], voltage[::4], 25e9, 1.6e-9, 2.0e-9, 1e-12)


def test_compression_point():
    levels = np.arange(-30.0, -7.0, 2.0)
    # a limiter whose gain falls 1 dB at -15 dBm
    gain = 14.0 - np.where(levels > -19, (levels + 19) / 4, 0.0)
    p1db, small = linearity.compression(levels, levels + gain)
    assert small == pytest.approx(14.0)
    assert p1db == pytest.approx(-15.0)


def test_sweep_without_compression_fails():
    levels = np.arange(-30.0, -7.0, 2.0)
    with pytest.raises(MeasureError, match="does not reach"):
        linearity.compression(levels, levels + 14.0)


# netlists

CORE = """* extracted
.subckt lna_core in emit coll out iref pd bypass bypass_b vtank vdda vss
X1 in base cap_cmim l=18.4u w=18.4u
X2 base emit cap_cmim l=2u w=2u
X3 mid base emit vss npn13g2 nx=3
X4 mid base emit vss npn13g2 nx=3
X5 coll vcas mid vss npn13g2 nx=3
Cw0 base emit 1.161e-14
Cw1 base pd 3.0e-16
.ends lna_core
"""


def test_drawn_sizes_from_the_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    core = Core(str(path))
    assert core.passive("cin")[2:] == pytest.approx((18.4e-6, 18.4e-6))
    assert core.transistors("q1") == (2, 3)
    wiring = core.wiring(("base", "emit"))
    assert wiring[("base", "emit")] == pytest.approx(11.61e-15)
    assert wiring[("base", "ground")] == pytest.approx(0.3e-15)


def test_missing_device_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    with pytest.raises(MeasureError, match="cout should be exactly one"):
        Core(str(path)).passive("cout")
    path.write_text(CORE.replace("X1 in base", "X1 in base cap_cmim l=1u w=1u\nX9 in base"))
    with pytest.raises(MeasureError, match="2 cap_cmim"):
        Core(str(path)).passive("cin")


def test_cut_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE.replace(".ends lna_core\n", ""))
    with pytest.raises(MeasureError, match="no .ends"):
        Core(str(path))


def test_coils_from_the_project():
    offcore = Offcore(ROOT)
    values = {coil.name.lower(): coil.inductance for coil in offcore.coils}
    assert {"xlg", "xls", "xld"} <= set(values)
    assert all(10e-12 < value < 2e-9 for value in values.values())
    assert all(coil.capacitance > 0 for coil in offcore.coils)


OFFCORE = os.path.join(ROOT, "tests", "cases", "offcore")


def test_offcore_routes_in_an_included_file():
    offcore = Offcore(OFFCORE, environment={})
    elements = {name.lower(): (kind, nodes, value) for name, kind, nodes, value in offcore.elements}
    assert elements["lroute_in"] == ("l", ["offcore.in_coil", "in"], pytest.approx(51.2e-12))
    assert elements["lroute_out"][2] == pytest.approx(60e-12)
    assert elements["rroute_emit"][2] == pytest.approx(0.305)

    # the offcore's own ground port name meets the lna subcircuit's vss, the return its own net
    assert elements["rret_cas"] == ("r", ["offcore.ret_mid", "vss"], pytest.approx(0.5))
    assert elements["lret_cas"][1] == ["ret_cas", "offcore.ret_mid"]
    assert offcore.joined("lna_core")[-1] == "ret_cas"
    assert elements["lroute_out"][1] == ["out", "link"]

    coils = {coil.name.lower(): coil for coil in offcore.coils}
    assert coils["xls"].nodes == ["offcore.emit_coil", "vss"]
    assert coils["xls"].capacitance == pytest.approx(2e-15)
    assert coils["xld"].inductance == pytest.approx(400e-12)
    # the case's own ladder, a series R of 0.1 ohm per nH
    assert ("r", "a", "n", pytest.approx(0.04)) in coils["xld"].elements


def test_route_scale_from_the_corner():
    offcore = Offcore(OFFCORE, environment={"SIGNOFF_ROUTE_SCALE": "0.7"})
    elements = {name.lower(): value for name, _, _, value in offcore.elements}
    assert elements["lroute_in"] == pytest.approx(0.7 * 51.2e-12)
    assert elements["lroute_emit"] == pytest.approx(0.7 * 32e-12)
    assert elements["lret_cas"] == pytest.approx(20e-12)


def test_offcore_errors(tmp_path):
    shutil.copytree(OFFCORE, tmp_path / "case")
    routes = tmp_path / "case" / "circuits" / "lna_routes.spice"
    text = routes.read_text()
    routes.write_text(text.replace("route_scale*51.2p", "scale*51.2p"))
    with pytest.raises(MeasureError, match="no .param defines"):
        Offcore(str(tmp_path / "case"), environment={})
    routes.unlink()
    with pytest.raises(MeasureError, match="lna_routes.spice not found"):
        Offcore(str(tmp_path / "case"), environment={})


def test_expressions():
    assert evaluate("{route_scale*51.2p}", {"route_scale": 1.3}) == pytest.approx(66.56e-12)
    assert evaluate("{2 * (1n + 500p) / 4}", {}) == pytest.approx(0.75e-9)
    assert evaluate("-1.5meg", {}) == pytest.approx(-1.5e6)
    with pytest.raises(MeasureError):
        evaluate("{__import__('os')}", {})


def test_return_port_on_the_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE.replace("vdda vss\n", "vdda vss ret_cas\n").replace(
        "Cw0", "X6 vcas ret_cas cap_cmim l=36.5u w=36.5u\nCw0"))
    core = Core(str(path))
    assert core.returns == ["ret_cas"]
    assert core.passive("ccas")[1] == ["vcas", "ret_cas"]
    assert core.nets(["in", "emit", "coll", "out", "iref", "pd", "b", "b_b", "t", "vdda", "vss", "r"])["ret_cas"] == "r"


def test_model_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr
    assert " = " not in result.stdout


def test_ngspice_error_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(MeasureError):
        spice.run(str(tmp_path), "broken", "* broken deck\nX1 a 0 nokit_cell\nR1 a 0 1k\n"
                  ".control\nop\n.endc\n.end\n")


def test_singular_matrix_stands_only_when_gmin_stepping_completes():
    warning = "Warning: singular matrix:  check node n.x1.nr1#i1\n"
    stepping = "Note: Starting dynamic gmin stepping\n"
    assert spice.problems(warning + stepping + "Note: Dynamic gmin stepping completed\n") is None
    assert spice.problems(warning + stepping).startswith("Warning: singular matrix")
    assert "failed" in spice.problems(warning + stepping + "Warning: Dynamic gmin stepping failed\n")
    assert spice.problems("Note: Dynamic gmin stepping completed\n" + warning) is not None


def test_stale_output_is_removed(tmp_path):
    stale = tmp_path / "block_s.txt"
    stale.write_text("frequency s11_re\n")
    deck = f"* writes nothing\nR1 a 0 1k\n.control\nop\nif 0\nwrdata {stale} v(a)\nend\n.endc\n.end\n"
    spice.run(str(tmp_path), "stale", deck)
    assert not stale.exists()
    with pytest.raises(MeasureError, match="not found"):
        spice.read_sparameters(str(stale), 1)


# Volterra kernels

def transconductor(hertz, gm):
    """Three-port (base, collector, emitter) of an ideal transconductor with no base current."""
    y = np.zeros((len(hertz), 3, 3), dtype=complex)
    y[:, 1, 0], y[:, 1, 2] = gm, -gm
    y[:, 2, 0], y[:, 2, 2] = -gm, gm
    return skrf.Network(frequency=network.frequency_axis(hertz), y=y, z0=50, name="q1")


def junction_of(g, emitter_resistance):
    currents = {"c": {("be", "be"): g[2], ("be", "be", "be"): g[3]}}
    return volterra.Junction(currents, {}, {"re": emitter_resistance})


def test_volterra_of_a_degenerated_stage():
    # emitter resistor RE with loop gain T = gm RE: a3 = (g3 (1 + T) - 2 g2^2 RE) / (1 + T)^5
    hertz = np.array([0.4e9, 24.6e9, 25e9, 25.4e9, 25.8e9, 50e9, 50.8e9])
    gm, resistance, vt = 0.18, 5.0, 0.026
    g = [0, gm, gm / (2 * vt), gm / (6 * vt ** 2)]
    junction = junction_of(g, 0.0)
    q1 = transconductor(hertz, gm)
    blocks = [(q1, ["rfin", "rfout", "emit"]), (network.series("re", hertz, resistance), ["emit", "ground"])]
    nodal = volterra.Nodal(hertz, blocks, "rfin", "rfout", ("ground",))
    stage = volterra.Stage(nodal, [(q1, ["rfin", "rfout", "emit"], junction)])

    loop = gm * resistance
    a1 = gm / (1 + loop)
    a3 = (g[3] * (1 + loop) - 2 * g[2] ** 2 * resistance) / (1 + loop) ** 5
    expected = 10 * np.log10(4 / 3 * a1 / abs(a3) / 400 / 1e-3)
    assert stage.iip3_dbm(25e9, 25.4e9) == pytest.approx(expected, abs=1e-6)
    assert stage.iip3_worse_dbm(25e9, 0.4e9) == pytest.approx(expected, abs=1e-6)

    # the base current's own path through a source resistance changes nothing here
    assert abs(stage.at(stage.drive[0, "be"], 25e9)) == pytest.approx(1 / (1 + loop))


def test_volterra_with_the_device_own_emitter_resistance():
    # the same stage with RE inside the device, where the block holds it and the junction names it
    hertz = np.array([0.4e9, 24.6e9, 25e9, 25.4e9, 25.8e9, 50e9, 50.8e9])
    gm, resistance, vt = 0.18, 5.0, 0.026
    g = [0, gm, gm / (2 * vt), gm / (6 * vt ** 2)]
    outside = junction_of(g, 0.0)
    q1 = transconductor(hertz, gm)
    blocks = [(q1, ["rfin", "rfout", "emit"]), (network.series("re", hertz, resistance), ["emit", "ground"])]
    nodal = volterra.Nodal(hertz, blocks, "rfin", "rfout", ("ground",))
    expected = volterra.Stage(nodal, [(q1, ["rfin", "rfout", "emit"], outside)]).iip3_dbm(25e9, 25.4e9)

    inside = junction_of(g, resistance)
    degenerated = transconductor(hertz, gm / (1 + gm * resistance))
    nodal = volterra.Nodal(hertz, [(degenerated, ["rfin", "rfout", "ground"])], "rfin", "rfout", ("ground",))
    stage = volterra.Stage(nodal, [(degenerated, ["rfin", "rfout", "ground"], inside)])
    assert stage.iip3_dbm(25e9, 25.4e9) == pytest.approx(expected, abs=1e-6)


# outer terminals, then the inner nodes of VBIC's topology
DEVICE_NODES = ("base", "collector", "emitter", "base_x", "base_i", "collector_x", "collector_i", "emitter_i")


def drawn_device(hertz, parts):
    """Admittance of a small-signal device with its inner nodes drawn out, one matrix per frequency."""
    omega = 2j * np.pi * hertz
    index = {name: position for position, name in enumerate(DEVICE_NODES)}
    y = np.zeros((hertz.size, len(DEVICE_NODES), len(DEVICE_NODES)), dtype=complex)

    def branch(first, second, admittance):
        for one, other, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if one is not None and other is not None:
                y[:, index[one], index[other]] += sign * admittance

    branch("base", "emitter", omega * parts["cbeo"])
    branch("base", "collector", omega * parts["cbco"])
    branch("base", "base_x", 1 / parts["rbx"])
    branch("base_x", "base_i", 1 / parts["rbi"])
    branch("collector", "collector_x", 1 / parts["rcx"])
    branch("collector_x", "collector_i", 1 / parts["rci"])
    branch("emitter", "emitter_i", 1 / parts["re"])
    branch("base_x", "collector_x", omega * parts["cbep"])
    branch("collector_x", None, omega * parts["substrate"])
    branch("base_i", "emitter_i", parts["gpi"] + omega * parts["cpi"])
    branch("base_i", "collector_i", omega * parts["cmu"])
    for row, sign in (("collector_i", 1), ("emitter_i", -1)):
        y[:, index[row], index["base_i"]] += sign * parts["gm"]
        y[:, index[row], index["emitter_i"]] -= sign * parts["gm"]
    return y


def outer_block(hertz, y):
    """Three-port (base, collector, emitter) of the drawn device, its inner nodes eliminated."""
    outer, inner = slice(0, 3), slice(3, None)
    reduced = y[:, outer, outer] - y[:, outer, inner] @ np.linalg.solve(y[:, inner, inner], y[:, inner, outer])
    return skrf.Network(frequency=network.frequency_axis(hertz), y=reduced, z0=50, name="q1")


def drawn_solution(hertz, y, drive):
    """Node voltages of the drawn device between 50 ohm at base and collector and 5 ohm at the emitter."""
    y = y.copy()
    for node, resistance in ((0, 50.0), (1, 50.0), (2, 5.0)):
        y[:, node, node] += 1 / resistance
    return np.linalg.solve(y, np.broadcast_to(drive, (hertz.size, len(DEVICE_NODES)))[..., None])[..., 0]


def drawn_voltages(solution):
    node = {name: solution[:, position] for position, name in enumerate(DEVICE_NODES)}
    return {"be": node["base_i"] - node["emitter_i"], "bc": node["base_i"] - node["collector_i"],
            "bcx": node["base_x"] - node["collector_x"]}


def drawn_stage(hertz, parts):
    y = drawn_device(hertz, parts)
    block = outer_block(hertz, y)
    blocks = [(block, ["rfin", "rfout", "emit"]), (network.series("re", hertz, 5.0), ["emit", "ground"])]
    nodal = volterra.Nodal(hertz, blocks, "rfin", "rfout", ("ground",))
    resistances = {name: parts[name] for name in ("rbx", "rbi", "re", "rcx", "rci")}
    capacitances = {name: parts[name] for name in ("cbeo", "cbco", "cbep")}
    junction = volterra.Junction({}, {}, resistances, capacitances)
    return y, block, volterra.Stage(nodal, [(block, ["rfin", "rfout", "emit"], junction)])


# a group with a large overlap and extrinsic junction, where the Miller current dwarfs
# the intrinsic base current
DRAWN = {"cbeo": 5e-15, "cbco": 40e-15, "cbep": 30e-15, "substrate": 20e-15, "rbx": 3.0, "rbi": 12.0,
         "rcx": 4.0, "rci": 4.0, "re": 1.0, "gpi": 1e-3, "cpi": 200e-15, "cmu": 10e-15, "gm": 0.18}


def test_inner_voltages_follow_the_base_current_split():
    # overlap currents at the outer terminals, cbep's behind rbx and rcx, the rest through rbi
    hertz = np.array([0.4e9, 23.5e9, 25e9, 26.5e9])
    y, block, stage = drawn_stage(hertz, DRAWN)
    drive = np.zeros(len(DEVICE_NODES), dtype=complex)
    drive[0] = 1 / 50
    expected = drawn_voltages(drawn_solution(hertz, y, drive))
    for voltage in volterra.VOLTAGES:
        assert np.allclose(stage.drive[0, voltage], expected[voltage], rtol=1e-9, atol=0)

    # the whole base current across rbx + rbi would miss the inner vbe by far
    terminals = drawn_solution(hertz, y, drive)[:, :3]
    currents = np.einsum("fij,fj->fi", block.y, terminals)
    resistance = DRAWN["rbx"] + DRAWN["rbi"]
    whole = terminals[:, 0] - resistance * currents[:, 0] - terminals[:, 2] + DRAWN["re"] * currents[:, 2]
    assert np.all(np.abs(whole[1:] / expected["be"][1:] - 1) > 0.1)


def test_injected_current_behind_the_overlap_capacitances():
    # without cbep and the substrate the shifted block is exact for every branch
    hertz = np.array([0.4e9, 25e9, 50e9])
    parts = dict(DRAWN, cbep=0.0, substrate=0.0)
    y, _, stage = drawn_stage(hertz, parts)
    ends = {"c": ("collector_i", "emitter_i"), "b": ("base_i", "emitter_i"), "bc": ("base_i", "collector_i"),
            "bcx": ("base_x", "collector_x")}
    for branch, (source, sink) in ends.items():
        drive = np.zeros(len(DEVICE_NODES), dtype=complex)
        drive[DEVICE_NODES.index(source)] -= 1.0
        drive[DEVICE_NODES.index(sink)] += 1.0
        expected = drawn_voltages(drawn_solution(hertz, y, drive))
        for voltage in volterra.VOLTAGES:
            assert np.allclose(stage.feedback[0, voltage][0, branch], expected[voltage], rtol=1e-9, atol=0), \
                (branch, voltage)


def test_nodal_solution_matches_the_circuit(ngspice_case):
    hertz, first = attenuator(ngspice_case("model_attenuator.sp"))
    shunt = network.series("shunt", hertz, 30.0 + 1j * 2 * np.pi * hertz * 1e-10)
    blocks = [(first, ["rfin", "middle"]), (shunt, ["middle", "ground"]), (network.block("second", hertz, first.s),
                                                                         ["middle", "rfout"])]
    circuit = network.assemble(hertz, blocks, "rfin", "rfout")
    nodal = volterra.Nodal(hertz, blocks, "rfin", "rfout", ("ground",))
    solution = nodal.solve({"rfin": 1 / 50})
    assert np.allclose(2 * nodal.voltage(solution, "rfout"), circuit.s[:, 1, 0], atol=1e-9)


def test_offcore_kit_capacitor_at_its_drawn_size():
    offcore = Offcore(ROOT)
    found = {name: (model, nodes, width, length) for name, model, nodes, width, length in offcore.passives}
    assert "xcpad" in found
    model, nodes, width, length = found["xcpad"]
    assert model == "cap_cmim"
    assert nodes == ["rfin", "vss"]
    with open(os.path.join(ROOT, "circuits", "lna.spice")) as handle:
        side = re.search(r"^XCpad rfin vss cap_cmim w=([\d.]+)u l=\1u", handle.read(), re.M).group(1)
    assert width == pytest.approx(float(side) * 1e-6) and length == pytest.approx(float(side) * 1e-6)


# the second stage

def test_second_offcore_subcircuit():
    offcore = Offcore(OFFCORE, "lna_offcore2", environment={})
    coils = {coil.name.lower(): coil for coil in offcore.coils}
    assert coils["xli"].nodes == ["link", "in2"]
    assert coils["xls2b"].nodes == ["tap2", "vss"]
    assert coils["xld2"].inductance == pytest.approx(552e-12)

    # a node inside the subcircuit alone is its own, apart from the first one's
    found = {name: (model, nodes, width, length) for name, model, nodes, width, length in offcore.passives}
    assert found["xcdamp"] == ("cap_cmim", ["vtank2", "offcore2.damp"], pytest.approx(70e-6), pytest.approx(57e-6))
    assert found["xrdamp"][:2] == ("rppd", ["offcore2.damp", "vss"])
    (name, kind, nodes, value), = offcore.elements
    assert (kind, nodes, value) == ("l", ["out2", "rfout"], pytest.approx(20e-12))
    assert offcore.joined("lna_stage2")[9] == "hg_hv"


def test_both_offcore_subcircuits_of_the_project():
    first, second = Offcore(ROOT, "lna_offcore"), Offcore(ROOT, "lna_offcore2")
    assert {"xlg", "xls", "xld", "xlfeed"} <= {coil.name.lower() for coil in first.coils}
    assert {"xli", "xls2a", "xls2b", "xld2", "xlfeed2"} <= {coil.name.lower() for coil in second.coils}
    # stage 1's output port and stage 2's input port meet on one net
    assert first.joined("lna_offcore")[1] == second.joined("lna_offcore2")[0]


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(MeasureError, match="no subcircuit lna_offcore3"):
        Offcore(OFFCORE, "lna_offcore3", environment={})
    shutil.copytree(OFFCORE, tmp_path / "case")
    lna = tmp_path / "case" / "circuits" / "lna.spice"
    text = lna.read_text()
    lna.write_text(text.replace("XLS2a emit2 tap2 inductor l=29p\n", ""))
    with pytest.raises(MeasureError, match="expected xli, xls2a"):
        Offcore(str(tmp_path / "case"), "lna_offcore2", environment={})
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    with pytest.raises(MeasureError, match="no subcircuit lna_stage2"):
        Stage2(str(path))


STAGE2 = """* stage 2 as drawn by hand
.subckt lna_stage2 in coll2 out2 emit2 tap2 iref2 pd bypass bypass_b hg vtank2 vdda vss
XCc2 in base2 cap_cmim w=12u l=12u
XQ3a mid2 base2 emit2 vss npn13G2 Nx=1
XQ3b mid2 base2 emit2 vss npn13G2 Nx=1
XQ4a coll2 vcas2 mid2 vss npn13G2 Nx=1
XQR2 rcoll2 rbase2 rem2 vss npn13G2 Nx=1
XCsw tap2 sw cap_cmim w=50u l=50u
XMsw sw hg vss vss sg13_hv_nmos w=400u l=0.45u ng=80
XRsw sw vss vss rppd w=0.5u l=3.6u b=0
X7 ref2 bypass base2 vss sg13_hv_nmos w=2u l=0.45u
X8 base2 bypass ref2 vss sg13_hv_nmos w=2u l=0.45u
Cwire_base base2 vss 10f
Cwire_emit emit2 vss 8f
C3 base2 emit2 2f
.ends lna_stage2
"""


def test_stage2_devices_from_the_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE + STAGE2)
    stage = Stage2(str(path))
    assert stage.passive("csw") == ("cap_cmim", ["tap2", "sw"], pytest.approx(50e-6), pytest.approx(50e-6))
    assert stage.passive("rsw")[2:] == pytest.approx((0.5e-6, 3.6e-6))
    assert stage.transistors("q3") == (2, 1)
    assert stage.transistors("q4") == (1, 1)
    model, devices = stage.switch("msw")
    assert model == "sg13_hv_nmos"
    assert devices == [(["sw", "hg", "vss", "vss"], {"w": "400u", "l": "0.45u", "ng": "80"})]

    # two fingers of one switch, drawn with drain and source either way round
    _, fingers = stage.switch("miso2_n")
    assert [nets for nets, _ in fingers] == [["ref2", "bypass", "base2", "vss"], ["base2", "bypass", "ref2", "vss"]]

    # the estimated loads are the stage's wiring, as the extraction is the core's
    wiring = stage.wiring(("base2", "emit2"))
    assert wiring[("base2", "ground")] == pytest.approx(10e-15)
    assert wiring[("base2", "emit2")] == pytest.approx(2e-15)
    with pytest.raises(MeasureError, match="ctank2 should be exactly one"):
        stage.passive("ctank2")
    with pytest.raises(MeasureError, match="no sg13_hv_nmos from base2 to vss"):
        stage.switch("mgnd3")


def test_tables_meet_the_schematics(tmp_path):
    # every device that the model takes is in the project's own schematics, the passives once
    path = tmp_path / "cells.spice"
    text = "".join(open(os.path.join(ROOT, "circuits", f"{name}.spice")).read() + "\n"
                   for name in ("lna_core", "lna_stage2"))
    path.write_text(text)
    for cell, name in ((Core(str(path)), "core"), (Stage2(str(path)), "stage2")):
        for passive in PASSIVE_NAMES[name]:
            cell.passive(passive)
        for group in cell.TRANSISTORS:
            assert cell.transistors(group)[0] >= 1
        for switch in cell.SWITCHES:
            assert cell.switch(switch)[1]
        assert cell.returns == []


def test_gain_switch_gate_and_its_shifter(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_shifter in out out_b vddd vdda vss\nR1 in out 1k\n.ends lna_shifter\n")
    calls = Offcore(OFFCORE, environment={}).calls("lna_shifter")
    assert shifter_terminal(Shifter(str(path)), calls, "hg_hv") == ("out", "hg")
    assert shifter_terminal(Shifter(str(path)), calls, "hg_hv_b") == ("out_b", "hg")
    with pytest.raises(MeasureError, match="0 shifters drive pd"):
        shifter_terminal(Shifter(str(path)), calls, "pd")


def test_reference_currents_through_ammeters(tmp_path):
    shutil.copytree(OFFCORE, tmp_path / "case")
    benches = tmp_path / "case" / "benches"
    benches.mkdir()
    (benches / "reference.spice").write_text(".subckt bench_reference iref vdda vss\n.param iref_nominal = 0.6m\n"
                                             "Isink iref vss dc {iref_nominal}\n.ends bench_reference\n")
    (benches / "sparam.sp").write_text("""* bench
Xref one vdda 0 bench_reference
Vsense one iref 0
Xref2 two vdda 0 bench_reference iref_nominal=0.25m
Vsense2 two middle dc 0
Vsense3 middle iref2 0
Xlna rfin rfout vdda vddd 0 iref iref2 on bypass hg lna
.end
""")
    currents = reference_currents(str(tmp_path / "case"))
    assert currents == {"iref": pytest.approx(0.6e-3), "iref2": pytest.approx(0.25e-3)}
    assert set(reference_currents(ROOT)) == {"iref", "iref2"}

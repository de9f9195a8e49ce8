#!/usr/bin/env python3
"""Sweep one npn13G2 at 25 GHz to pick Q1's operating point and to record Q3's unit. Run from the project root as python3 -m scripts.device_sweep."""

import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from measure.common import MeasureError, read_table
from measure.twotone import FUNDAMENTAL_SLOPE, IM3_SLOPE, TONES, line_powers

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

FREQUENCY = 25e9
VCE = 0.6
TEMPERATURE = 27
SOURCE_OHMS = 50.0
EMITTER_COUNTS = range(1, 11)
CURRENT_PER_EMITTER_MA = [0.1, 0.15, 0.175, 0.2, 0.225, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0]
GROUPS = 8
GROUP_EMITTERS = range(1, 5)
CEX_FF = [0.0, 30.0, 60.0, 90.0, 120.0]
BUDGET_MA = (4.0, 6.0)
IIP3_TARGET_DBM = -9.0
LS_FEEDBACK_DB = 1.6
NF_WINDOW_DB = 0.1
DENSITY_WINDOW = 0.25
# at most two ngspice runs at once on the shared cores
WORKERS = 2

# Q3 unit
UNIT_VCE = 0.5
UNIT_TEMPERATURES = (27, 85, -20)
UNIT_EMITTER_COUNTS = (1, 2)
UNIT_CURRENT_MA = [0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5]
Q3_UNIT = (1, 0.25)
GROUP_CURRENT_MA = 2.0
DEGENERATION_OHMS = (80.0, 20.0)
TONE_LEVELS_DBM = (-40.0, -35.0, -30.0)

DECK = """npn13G2 at one bias point
.lib {models}/cornerHBT.lib hbt_typ
.temp {temperature}
{devices}
Cex b e {cex}

* emitter current forced, emitter at ac ground
Ie e vneg dc {ic}
Vneg vneg 0 -3
Ce e 0 1

* collector held at vce above the emitter
Ecol cb 0 e 0 1
Vce cc cb {vce}
Lc cc c 1
Lb b 0 1
Cb b p1 1
Cc c p2 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
let icq = -i(vce)
let vbe = v(b)-v(e)
echo "ic = $&icq"
echo "vbe = $&vbe"
sp lin 3 24e9 26e9 1
set wr_singlescale
set wr_vecnames
wrdata sp.txt NFmin SOpt Rn Y_1_1 Y_2_1
.endc
.end
"""


UNIT_DECK = """npn13G2 unit of Q3 at one bias point
.lib {models}/cornerHBT.lib hbt_typ
.temp {temperature}
XQ c b e 0 npn13G2 Nx={nx}

* emitter current forced, emitter at ac ground
Ie e vneg dc {ic}
Vneg vneg 0 -3
Ce e 0 1

* collector held at vce above the emitter
Ecol cb 0 e 0 1
Vce cc cb {vce}
Lc cc c 1
Lb b 0 1
Cb b p1 1
Cc c p2 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
let icq = -i(vce)
let vbe = v(b)-v(e)
echo "ic = $&icq"
echo "vbe = $&vbe"
sp lin 3 1e9 25e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt Y_1_1 Y_2_1 Y_2_2
.endc
.end
"""

TWOTONE_DECK = """npn13G2 unit of Q3 with reactive emitter degeneration, two tones
.lib {models}/cornerHBT.lib hbt_typ
.temp {temperature}
.options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-14
XQ c b e 0 npn13G2 Nx={nx}

* emitter current forced through the degeneration, its far end at ac ground
Le e n 1n
Ie n vneg dc {ic}
Vneg vneg 0 -3
Cn n 0 1

* collector held at vce above the far end, so at ac ground
Ecol cb 0 n 0 1
Vce c cb {vce}

* tones in series behind the source impedance, which also carries the base current
Vlow source middle dc 0 ac 1 sin(0 1m {low})
Vhigh middle 0 dc 0 sin(0 1m {high})
Rs source s1 1m
Ls s1 b 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vce) i(vlow)
{runs}
.endc
.end
"""

# The source is a short here, so -i(vlow) is the unit's input admittance.
INPUT_RUN = """
alter le = {inductance}
ac lin 1 {frequency} {frequency}
let yin = -i(vlow)
let gin = real(yin)
let bin = imag(yin)
echo "gin{label} = $&gin"
echo "bin{label} = $&bin"
destroy
"""

MATCH_RUN = """
alter le = {inductance}
alter rs = {resistance}
alter ls = {source_inductance}
"""

# Same step, lead-in and 10 ns window as the twotone bench, so its DFT applies.
TWOTONE_LEVEL = """
alter @vlow[sin] = [ 0 {amplitude} {low} ]
alter @vhigh[sin] = [ 0 {amplitude} {high} ]
tran 0.25p 13.1n 3n 0.25p
wrdata {path} i(vce)
destroy
"""

def iip3_estimate_dbm(cpi):
    """Input power at which the base-emitter swing reaches 2 sqrt(2) n VT, matched input."""
    thermal_voltage = 1.380649e-23 * (TEMPERATURE + 273.15) / 1.602176634e-19
    swing = 2 * math.sqrt(2) * 1.018 * thermal_voltage * 2 * SOURCE_OHMS * 2 * math.pi * FREQUENCY * cpi
    return 10 * math.log10(swing ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def ngspice(folder, name, deck):
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / name).write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    return subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)


def simulate(point):
    devices, nx, ic_per_emitter_ma, cex_ff = point
    folder = Path(tempfile.mkdtemp(prefix="sweep_"))
    try:
        instances = "\n".join(f"XQ{i} c b e 0 npn13G2 Nx={nx}" for i in range(devices))
        deck = DECK.format(models=MODELS, temperature=TEMPERATURE, devices=instances, cex=f"{cex_ff}f",
                           ic=f"{ic_per_emitter_ma * nx * devices}m", vce=VCE)
        run = ngspice(folder, "sweep.sp", deck)
        figures = {}
        for line in run.stdout.splitlines():
            name, _, value = line.partition(" = ")
            if name in ("ic", "vbe"):
                figures[name] = float(value)
        result = folder / "sp.txt"
        if run.returncode != 0 or len(figures) != 2 or not result.exists():
            raise RuntimeError(f"ngspice failed at Nx={nx}, {ic_per_emitter_ma} mA per emitter")
        table = np.loadtxt(result, skiprows=1, ndmin=2)
        if table.shape != (3, 11):
            raise RuntimeError(f"sp.txt at Nx={nx}, {ic_per_emitter_ma} mA per emitter has shape {table.shape}")
    finally:
        shutil.rmtree(folder)

    row = table[1]
    nfmin_db = row[1]
    sopt = complex(row[3], row[4])
    zopt = SOURCE_OHMS * (1 + sopt) / (1 - sopt)
    y11 = complex(row[7], row[8])
    y21 = complex(row[9], row[10])
    omega = 2 * math.pi * FREQUENCY
    cpi = y11.imag / omega
    ys = 1 / complex(SOURCE_OHMS, zopt.imag)
    fmin = 10 ** (nfmin_db / 10)
    f50 = fmin + row[5] / ys.real * abs(ys - 1 / zopt) ** 2
    return {
        "devices": devices,
        "nx": nx,
        "cex_ff": cex_ff,
        "ic_ma": figures["ic"] * 1e3,
        "ic_per_emitter_ma": figures["ic"] * 1e3 / (nx * devices),
        "vbe_v": figures["vbe"],
        "ft_ghz": abs(y21 / y11) * FREQUENCY / 1e9,
        "nfmin_db": nfmin_db,
        "ropt_ohm": zopt.real,
        "xopt_ohm": zopt.imag,
        "rn_ohm": row[5],
        "nf50_db": 10 * math.log10(f50),
        "cin_ff": cpi * 1e15,
        "iip3_estimate_dbm": iip3_estimate_dbm(cpi),
    }


def echoed(output, names, label):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if name in names:
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"ngspice gave no {', '.join(missing)} at {label}")
    return figures


def intercept_from_ladder(levels, label):
    """IIP3 on the worse side from the highest pair of adjacent levels on which its IM3 still rises as a cube.

    The highest pair sits farthest above the solver's floor, but a dense unit
    leaves the cubic range there. Only the worse side is checked, because near
    an IM3 null the other side sinks to the floor and its slope means nothing.
    """
    ladder = sorted(levels)
    for low, high in reversed(list(zip(ladder, ladder[1:]))):
        tones, im3 = levels[low]
        side = int(np.argmax(im3 - tones))
        im3_slope = (levels[high][1][side] - im3[side]) / (high - low)
        tone_slope = (levels[high][0][side] - tones[side]) / (high - low)
        if IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1] and FUNDAMENTAL_SLOPE[0] <= tone_slope <= FUNDAMENTAL_SLOPE[1]:
            iip3 = low + (tones[side] - im3[side]) / 2
            return {"iip3_dbm": iip3, "gain_db": tones[side] - low, "im3_slope": im3_slope}, low
    raise MeasureError(f"no pair of levels gives a cubic IM3 with {label}")

def simulate_unit(point):
    nx, temperature, ic_ma = point
    label = f"Nx={nx}, {ic_ma} mA, {temperature} C"
    units = GROUP_CURRENT_MA / ic_ma
    omega = 2 * math.pi * FREQUENCY
    tags = {reactance: f"{reactance:g}ohm" for reactance in DEGENERATION_OHMS}
    folder = Path(tempfile.mkdtemp(prefix="unit_"))
    try:
        # bias and small signal, emitter grounded
        deck = UNIT_DECK.format(models=MODELS, temperature=temperature, nx=nx, ic=f"{ic_ma}m", vce=UNIT_VCE)
        run = ngspice(folder, "unit.sp", deck)
        if run.returncode != 0 or not (folder / "sp.txt").exists():
            raise RuntimeError(f"ngspice failed on the small-signal deck at {label}")
        bias = echoed(run.stdout, ("ic", "vbe"), label)
        table = np.loadtxt(folder / "sp.txt", skiprows=1, ndmin=2)
        if table.shape != (3, 7):
            raise RuntimeError(f"sp.txt at {label} has shape {table.shape}")

        # input impedance with each mode's degeneration
        inductances = {reactance: units * reactance / omega for reactance in DEGENERATION_OHMS}
        runs = [INPUT_RUN.format(inductance=inductances[reactance], frequency=FREQUENCY, label=tag)
                for reactance, tag in tags.items()]
        deck = TWOTONE_DECK.format(models=MODELS, temperature=temperature, nx=nx, ic=f"{ic_ma}m", vce=UNIT_VCE,
                                   low=TONES[0], high=TONES[1], runs="".join(runs))
        run = ngspice(folder, "input.sp", deck)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed on the input deck at {label}")
        admittance = echoed(run.stdout, [f"{part}{tag}" for tag in tags.values() for part in ("gin", "bin")], label)
        impedances = {reactance: 1 / complex(admittance[f"gin{tag}"], admittance[f"bin{tag}"])
                      for reactance, tag in tags.items()}

        # two tones from the conjugate source, levels given as the group's available power per tone
        runs = []
        records = {}
        for reactance, tag in tags.items():
            impedance = impedances[reactance]
            if impedance.real <= 0:
                raise RuntimeError(f"input resistance {impedance.real:.4g} ohm with {tag} at {label}")
            if impedance.imag >= 0:
                raise RuntimeError(f"inductive input with {tag} at {label}, the deck matches only a capacitive one")
            runs.append(MATCH_RUN.format(inductance=inductances[reactance], resistance=impedance.real,
                                         source_inductance=-impedance.imag / omega))
            for level in TONE_LEVELS_DBM:
                amplitude = math.sqrt(8 * impedance.real * 1e-3 * 10 ** (level / 10) / units)
                path = f"tone_{tag}_{level:g}.txt"
                records[(reactance, level)] = path
                runs.append(TWOTONE_LEVEL.format(amplitude=amplitude, low=TONES[0], high=TONES[1], path=path))
        deck = TWOTONE_DECK.format(models=MODELS, temperature=temperature, nx=nx, ic=f"{ic_ma}m", vce=UNIT_VCE,
                                   low=TONES[0], high=TONES[1], runs="".join(runs))
        run = ngspice(folder, "twotone.sp", deck)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed on the two-tone deck at {label}")
        levels = {reactance: {} for reactance in DEGENERATION_OHMS}
        for (reactance, level), path in records.items():
            waveform = read_table(folder / path, ["time", "i(vce)"])
            levels[reactance][level] = line_powers(waveform["time"], waveform["i(vce)"], f"{path} at {label}")
    finally:
        shutil.rmtree(folder)

    low, high = table[0], table[2]
    y11 = complex(high[1], high[2])
    y21 = complex(high[3], high[4])
    y22 = complex(high[5], high[6])
    cin = y11.imag / omega
    cout = y22.imag / omega
    row = {
        "nx": nx,
        "temperature_c": temperature,
        "ic_ma": bias["ic"] * 1e3,
        "units": units,
        "vbe_v": bias["vbe"],
        "gm_ms": low[3] * 1e3,
        "ft_ghz": abs(y21 / y11) * FREQUENCY / 1e9,
        "cin_ff": cin * 1e15,
        "cout_ff": cout * 1e15,
        "group_cin_ff": units * cin * 1e15,
        "group_cout_ff": units * cout * 1e15,
    }

    # group figures, gain as the group's collector current into 50 ohm
    for reactance, tag in tags.items():
        figures, level = intercept_from_ladder(levels[reactance], f"{tag} at {label}")
        row[f"group_rin_{tag}"] = impedances[reactance].real / units
        row[f"iip3_{tag}_dbm"] = figures["iip3_dbm"]
        row[f"gain_{tag}_db"] = figures["gain_db"] + 10 * math.log10(units ** 2 * 50 * 50)
        row[f"im3_slope_{tag}"] = figures["im3_slope"]
        row[f"level_{tag}_dbm"] = level
    return row


def noise_optimal_density(rows):
    """Current per emitter with the lowest NFmin, averaged over the single-device emitter counts."""
    singles = [r for r in rows if r["devices"] == 1 and r["cex_ff"] == 0]
    by_density = {}
    for r in singles:
        by_density.setdefault(r["target_ma"], []).append(r["nfmin_db"])
    return min(by_density, key=lambda j: np.mean(by_density[j]))


def choose(rows, j_opt):
    """Near J_opt, least current within NF_WINDOW_DB of the lowest NF from a 50 ohm source, inside the budget and the IIP3 floor."""
    candidates = [r for r in rows if r["devices"] == GROUPS and r["cex_ff"] > 0
                  and abs(r["target_ma"] / j_opt - 1) <= DENSITY_WINDOW
                  and BUDGET_MA[0] <= r["ic_ma"] <= BUDGET_MA[1]
                  and r["iip3_estimate_dbm"] >= IIP3_TARGET_DBM - LS_FEEDBACK_DB]
    if not candidates:
        raise RuntimeError("no swept point lies inside the current budget and the IIP3 floor")
    best = min(r["nf50_db"] for r in candidates)
    return min((r for r in candidates if r["nf50_db"] <= best + NF_WINDOW_DB), key=lambda r: r["ic_ma"])


def plot(rows, j_opt, chosen, units, path):
    # matplotlib needs a writable config folder, which an empty HOME does not give
    os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="matplotlib_"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right, third) = plt.subplots(1, 3, figsize=(12, 3.2), dpi=80)
    for nx, colour in ((2, "tab:blue"), (5, "tab:green"), (10, "tab:red")):
        curve = sorted((r for r in rows if r["devices"] == 1 and r["nx"] == nx and r["cex_ff"] == 0),
                       key=lambda r: r["ic_per_emitter_ma"])
        j = [r["ic_per_emitter_ma"] for r in curve]
        left.plot(j, [r["nfmin_db"] for r in curve], color=colour, label=f"NFmin, Nx = {nx}")
        right.plot(j, [r["ft_ghz"] for r in curve], color=colour, label=f"fT, Nx = {nx}")
    for axis in (left, right):
        axis.axvline(j_opt, color="gray", lw=0.8)
        axis.axvline(chosen["ic_per_emitter_ma"], color="black", lw=0.8, ls="--")
        axis.set_xlabel("Ic per emitter (mA)")

    # Q3 unit
    for nx, style in ((1, "-"), (2, "--")):
        curve = sorted((r for r in units if r["nx"] == nx and r["temperature_c"] == TEMPERATURE),
                       key=lambda r: r["ic_ma"])
        current = [r["ic_ma"] for r in curve]
        for reactance, colour in zip(DEGENERATION_OHMS, ("tab:purple", "tab:orange")):
            tag = f"{reactance:g}ohm"
            third.plot(current, [r[f"iip3_{tag}_dbm"] for r in curve], color=colour, ls=style,
                       label=f"{reactance:g} ohm, Nx = {nx}")
    third.axvline(Q3_UNIT[1], color="black", lw=0.8, ls="--")
    third.set_xlabel("Ic per device (mA)")
    third.set_ylabel("IIP3 of the 2 mA group (dBm)")
    third.set_title(f"Q3 unit, VCE = {UNIT_VCE} V, {TEMPERATURE} C, jwL in the emitter", fontsize=9)

    for axis in (left, right, third):
        axis.set_xscale("log")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    left.set_ylabel("NFmin at 25 GHz (dB)")
    right.set_ylabel("fT from h21 at 25 GHz (GHz)")
    left.set_title(f"one npn13G2, VCE = {VCE} V, {TEMPERATURE} C", fontsize=9)
    right.set_title(f"chosen: {GROUPS} x Nx = {chosen['nx']}, {chosen['ic_ma']:.2f} mA", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def write_table(rows, fields, path):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by scripts/device_sweep.py\n")
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for r in rows:
            writer.writerow({k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in r.items()})


def main():
    points = [(1, nx, j, 0.0) for nx in EMITTER_COUNTS for j in CURRENT_PER_EMITTER_MA]
    points += [(GROUPS, nx, j, cex) for cex in CEX_FF for nx in GROUP_EMITTERS for j in CURRENT_PER_EMITTER_MA]
    unit_points = [(nx, temperature, j) for temperature in UNIT_TEMPERATURES for nx in UNIT_EMITTER_COUNTS
                   for j in UNIT_CURRENT_MA]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(simulate, points))
        units = list(pool.map(simulate_unit, unit_points))
    for point, row in zip(points, rows):
        row["target_ma"] = point[2]

    fields = [k for k in rows[0] if k != "target_ma"]
    write_table(rows, fields, DOC / "device_sweep.csv")
    write_table(units, list(units[0]), DOC / "device_sweep_q3.csv")

    j_opt = noise_optimal_density(rows)
    chosen = choose(rows, j_opt)
    q3 = units[unit_points.index((Q3_UNIT[0], TEMPERATURE, Q3_UNIT[1]))]
    plot(rows, j_opt, chosen, units, DOC / "device_sweep.png")
    print(f"j_opt_ma_per_emitter = {j_opt:.4g}")
    for key, value in chosen.items():
        if key in fields:
            print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    for key, value in q3.items():
        print(f"q3_{key} = {value:.4g}" if isinstance(value, float) else f"q3_{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

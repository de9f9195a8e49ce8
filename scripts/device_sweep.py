#!/usr/bin/env python3
"""Sweep one npn13G2 over emitter count and current density at 25 GHz and pick Q1's operating point."""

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
WORKERS = 3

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


def iip3_estimate_dbm(cpi):
    """Input power at which the base-emitter swing reaches 2 sqrt(2) n VT, matched input."""
    thermal_voltage = 1.380649e-23 * (TEMPERATURE + 273.15) / 1.602176634e-19
    swing = 2 * math.sqrt(2) * 1.018 * thermal_voltage * 2 * SOURCE_OHMS * 2 * math.pi * FREQUENCY * cpi
    return 10 * math.log10(swing ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def simulate(point):
    devices, nx, ic_per_emitter_ma, cex_ff = point
    folder = Path(tempfile.mkdtemp(prefix="sweep_"))
    try:
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        instances = "\n".join(f"XQ{i} c b e 0 npn13G2 Nx={nx}" for i in range(devices))
        deck = DECK.format(models=MODELS, temperature=TEMPERATURE, devices=instances, cex=f"{cex_ff}f",
                           ic=f"{ic_per_emitter_ma * nx * devices}m", vce=VCE)
        (folder / "sweep.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                             capture_output=True, text=True)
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


def plot(rows, j_opt, chosen, path):
    # matplotlib needs a writable config folder, which an empty HOME does not give
    os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="matplotlib_"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for nx, colour in ((2, "tab:blue"), (5, "tab:green"), (10, "tab:red")):
        curve = sorted((r for r in rows if r["devices"] == 1 and r["nx"] == nx and r["cex_ff"] == 0),
                       key=lambda r: r["ic_per_emitter_ma"])
        j = [r["ic_per_emitter_ma"] for r in curve]
        left.plot(j, [r["nfmin_db"] for r in curve], color=colour, label=f"NFmin, Nx = {nx}")
        right.plot(j, [r["ft_ghz"] for r in curve], color=colour, label=f"fT, Nx = {nx}")
    for axis in (left, right):
        axis.axvline(j_opt, color="gray", lw=0.8)
        axis.axvline(chosen["ic_per_emitter_ma"], color="black", lw=0.8, ls="--")
        axis.set_xscale("log")
        axis.set_xlabel("Ic per emitter (mA)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    left.set_ylabel("NFmin at 25 GHz (dB)")
    right.set_ylabel("fT from h21 at 25 GHz (GHz)")
    left.set_title(f"one npn13G2, VCE = {VCE} V, {TEMPERATURE} C", fontsize=9)
    right.set_title(f"chosen: {GROUPS} x Nx = {chosen['nx']}, {chosen['ic_ma']:.2f} mA", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    points = [(1, nx, j, 0.0) for nx in EMITTER_COUNTS for j in CURRENT_PER_EMITTER_MA]
    points += [(GROUPS, nx, j, cex) for cex in CEX_FF for nx in GROUP_EMITTERS for j in CURRENT_PER_EMITTER_MA]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(simulate, points))
    for point, row in zip(points, rows):
        row["target_ma"] = point[2]

    fields = [k for k in rows[0] if k != "target_ma"]
    with open(DOC / "device_sweep.csv", "w", newline="") as handle:
        handle.write("# generated by scripts/device_sweep.py\n")
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for r in rows:
            writer.writerow({k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in r.items()})

    j_opt = noise_optimal_density(rows)
    chosen = choose(rows, j_opt)
    plot(rows, j_opt, chosen, DOC / "device_sweep.png")
    print(f"j_opt_ma_per_emitter = {j_opt:.4g}")
    for key, value in chosen.items():
        if key in fields:
            print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots from the output folder of `signoff run signoff/lna.toml`. Run from the project root as python3 -m scripts.plot_datasheet."""

import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.common import MeasureError, read_table
from measure.sparam import BAND, load
from measure.wakeup import envelope

CORNERS = ("tt", "slow_hot", "fast_cold")
PROCESS = {"tt": "typical, 1.500 V", "slow_hot": "slow, 1.425 V", "fast_cold": "fast, 1.575 V"}
SIZE = (6.4, 3.2)
DPI = 100


def bench_dir(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: no {bench} run at {corner} in this output folder")
    return path


def finish(figure, axes, path, source):
    for each in np.atleast_1d(axes):
        each.grid(True, alpha=0.4)
    figure.text(0.99, 0.01, source, fontsize=6, ha="right", va="bottom", color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def sparam(run, output, label):
    figure, (gain, match) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        folder = bench_dir(run, "sparam", corner)
        network = load(os.path.join(folder, "sparam.s2p"))
        high = load(os.path.join(folder, "sparam_high.s2p"))
        frequency = network.f / 1e9
        shown = (frequency >= 15) & (frequency <= 35)
        line, = gain.plot(frequency[shown], network.s_db[shown, 1, 0], label=corner)
        gain.plot(high.f[shown] / 1e9, high.s_db[shown, 1, 0], color=line.get_color(), linestyle="--")
        match.plot(frequency[shown], network.s_db[shown, 0, 0], color=line.get_color(), label=f"S11 {corner}")
        match.plot(frequency[shown], network.s_db[shown, 1, 1], color=line.get_color(), linestyle="--",
                   label=f"S22 {corner}")
    for axes, title in ((gain, "|S21|, default (solid) and high-gain mode (dashed)"),
                        (match, "S11 (solid), S22 (dashed), default mode")):
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("dB")
        axes.set_title(title, fontsize=9)
    gain.legend(fontsize=7)
    finish(figure, (gain, match), os.path.join(output, "datasheet_sparam.png"),
           f"sparam bench, extracted core and stage 2 schematic, {label}")


def read_model(run, corner, name):
    """Columns of one of the model bench's CSV files, which start with a comment line."""
    path = os.path.join(bench_dir(run, "model", corner), name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: not found")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: no comment line, header and data")
    header = lines[1].split(",")
    try:
        rows = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    return dict(zip(header, rows.T))


def noise(run, output, label):
    figure, (frequency, temperature) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        table = read_model(run, corner, "model_nf_frequency.csv")
        line, = frequency.plot(table["frequency_ghz"], table["nf_db"], label=corner)
        frequency.plot(table["frequency_ghz"], table["nfmin_db"], color=line.get_color(), linestyle="--")
        table = read_model(run, corner, "model_nf_temperature.csv")
        temperature.plot(table["temp_c"], table["nf_db"], marker="o", color=line.get_color(),
                         label=PROCESS[corner])
    frequency.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    frequency.set_xlabel("frequency (GHz)")
    frequency.set_ylabel("dB")
    frequency.set_title("NF against 50 ohm (solid), NFmin (dashed)", fontsize=9)
    frequency.legend(fontsize=7)
    temperature.set_xlabel("temperature (C)")
    temperature.set_ylabel("NF at 25 GHz (dB)")
    temperature.set_title("NF over temperature", fontsize=9)
    temperature.legend(fontsize=7)
    finish(figure, (frequency, temperature), os.path.join(output, "datasheet_noise.png"),
           f"model bench, .sp noise parameters referred to 290 K, extracted core and stage 2 schematic, {label}")


def compression(run, output, label):
    figure, (sweep, band) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        table = read_model(run, corner, "model_compression.csv")
        line, = sweep.plot(table["pin_dbm"], table["gain_db"], marker=".", label=corner)
        table = read_model(run, corner, "model_linearity.csv")
        band.plot(table["frequency_ghz"], table["p1db_dbm"], color=line.get_color(), label=f"P1dB {corner}")
        band.plot(table["frequency_ghz"], table["iip3_dbm"], color=line.get_color(), linestyle="--",
                  label=f"IIP3 {corner}")
    sweep.set_xlabel("available input power (dBm)")
    sweep.set_ylabel("gain at 25 GHz (dB)")
    sweep.set_title("1 dB compression sweep at 25 GHz", fontsize=9)
    sweep.legend(fontsize=7)
    band.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    band.set_xlabel("frequency (GHz)")
    band.set_ylabel("dBm")
    band.set_title("P1dB (solid), IIP3 (dashed)", fontsize=9)
    finish(figure, (sweep, band), os.path.join(output, "datasheet_compression.png"),
           f"model bench, transient sweep and .ac transfers, extracted core and stage 2 schematic, {label}")


def wakeup(run, output, label):
    folder = bench_dir(run, "wakeup", "tt")
    records = sorted(glob.glob(os.path.join(folder, "wakeup_*.txt")))
    if not records:
        raise MeasureError(f"{folder}: no wake-up records")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for path in records:
        table = read_table(path, ["time", "v(rfout)", "v(en)", "v(ready)"])
        time = table["time"]
        level = (table["v(en)"].min() + table["v(en)"].max()) / 2
        enable = time[np.argmax(table["v(en)"] >= level)]
        centre, amplitude = envelope(time, table["v(rfout)"], path)
        phase = os.path.basename(path)[len("wakeup_phase"):-len(".txt")].replace("p", ".")
        line, = axes.plot((centre - enable) * 1e9, amplitude * 1e3, label=f"EN {phase} ns after CLK")
        ready = time[np.argmax(table["v(ready)"] >= level)]
        axes.axvline((ready - enable) * 1e9, color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("time after EN (ns)")
    axes.set_ylabel("25 GHz output amplitude (mV)")
    axes.set_title("wake-up at tt, -40 dBm in; dotted lines mark READY", fontsize=9)
    axes.legend(fontsize=7)
    finish(figure, axes, os.path.join(output, "datasheet_wakeup.png"),
           f"wakeup bench, extracted core and shifters, stage 2 schematic, sequencer in Icarus, {label}")


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("run", help="output folder of signoff run, e.g. build/signoff/lna")
    arguments.add_argument("output", help="folder for the PNG files, e.g. doc")
    arguments.add_argument("--label", required=True, help="the run that made the figures, printed on each plot")
    options = arguments.parse_args()
    try:
        sparam(options.run, options.output, options.label)
        noise(options.run, options.output, options.label)
        compression(options.run, options.output, options.label)
        wakeup(options.run, options.output, options.label)
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()

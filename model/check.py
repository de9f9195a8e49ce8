"""The model's IIP3 and P1dB over frequency against two-tones and power sweeps of the amplifier, outside CI."""

import argparse
import csv
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import twotone
from measure.common import read_table, report
from model import linearity, spice
from model.__main__ import (AC_GRID, COMPRESSION_GROUP, COMPRESSION_NODE, GROUPS, HOLD, MODES, PERIODS, SPACING, STEP,
                            amplifier_values, grid, read_transfers, simulate_model, sweep_output)
from model.netlist import reference_currents

FREQUENCIES = (23.5e9, 25.0e9, 26.5e9)
ANCHOR = 25.0e9
LEVELS = tuple(range(-40, -7, 2))
TWO_TONE_LEVELS = (-45.0, -40.0)
CORNERS = ("tt", "slow_cold", "fast_hot")

# at most two simulators of this run at once
WORKERS = 2

CONFIG = "model/check.toml"
OUT = "build/signoff/model_check"
RECORD = "doc/model.md"
BEGIN = "<!-- model-check record -->"
END = "<!-- end of model-check record -->"


def label(hertz):
    return f"{hertz / 1e9:.1f}".replace(".", "p")


def power_sweep(corner, hertz):
    name = f"sweep_{label(hertz)}ghz"
    count, start, stop = AC_GRID
    values = dict(amplifier_values(corner, reference_currents(spice.ROOT), MODES["default"]),
                  ENVELOPE=linearity.envelope_points(LEVELS, HOLD), FREQUENCY=f"{hertz:g}",
                  AC_POINTS=count, AC_START=f"{start:g}", AC_STOP=f"{stop:g}", HOLD=f"{HOLD:g}",
                  WINDOW=f"{PERIODS / hertz:g}", STEP=f"{STEP:g}", STOP=f"{len(LEVELS) * HOLD:g}")
    text = spice.fill("large_signal.sp", values)
    text = text.replace(f"{corner.folder}/transfer.txt", f"{corner.folder}/{name}_transfer.txt")
    text = text.replace(f"{corner.folder}/sweep.txt", f"{corner.folder}/{name}.txt")
    spice.run(corner.folder, name, text)

    transfer = read_transfers(os.path.join(corner.folder, f"{name}_transfer.txt"))[COMPRESSION_NODE]

    path = os.path.join(corner.folder, f"{name}.txt")
    table = read_table(path, ["time", "v(rfout)"])
    p1db, _ = linearity.compression(LEVELS, sweep_output(table, hertz, LEVELS, path))
    return p1db, transfer


def two_tone(corner, hertz, level):
    name = f"twotone_{label(hertz)}ghz_{-level:g}dbm"
    values = dict(amplifier_values(corner, reference_currents(spice.ROOT), MODES["default"]), NAME=name,
                  LOW=f"{hertz:g}", HIGH=f"{hertz + SPACING:g}", LEVEL=f"{level:g}",
                  AMPLITUDE=f"{float(linearity.emf(level)):.6e}")
    spice.run(corner.folder, name, spice.fill("twotone.sp", values))
    path = os.path.join(corner.folder, f"{name}.txt")
    table = read_table(path, ["time", "v(rfout)"])
    return twotone.line_powers(table["time"], table["v(rfout)"], path, tones=(hertz, hertz + SPACING))


def intercept(hertz, levels):
    """IIP3 and the IM3 slope of the worse side, by the twotone bench's own measure."""
    figures = twotone.intercept(levels, tones=(hertz, hertz + SPACING))
    return float(figures["iip3_dbm"]), float(figures["im3_slope"])


def bench():
    corner = spice.Corner()
    with ThreadPoolExecutor(WORKERS) as pool:
        model = pool.submit(simulate_model, corner)
        sweeps = {hertz: pool.submit(power_sweep, corner, hertz) for hertz in FREQUENCIES}
        tones = {(hertz, level): pool.submit(two_tone, corner, hertz, level)
                 for hertz in FREQUENCIES for level in TWO_TONE_LEVELS}
        stage = model.result()["stage"]
        sweeps = {key: job.result() for key, job in sweeps.items()}
        tones = {key: job.result() for key, job in tones.items()}

    ac_hertz = grid(AC_GRID)
    index = {hertz: int(np.argmin(np.abs(ac_hertz - hertz))) for hertz in FREQUENCIES}
    transfer_coll = sweeps[ANCHOR][1]
    p1db_anchor = sweeps[ANCHOR][0]
    # the cascode's inner base-collector voltage in the model, for comparison with its collector
    cascode = list(GROUPS).index(COMPRESSION_GROUP)
    transfer_inner = np.array([stage.at(stage.drive[cascode, "bc"], hertz) for hertz in ac_hertz])

    rows, figures = [], {}
    for hertz in FREQUENCIES:
        measured, slope = intercept(hertz, {level: tones[(hertz, level)] for level in TWO_TONE_LEVELS})
        predicted = stage.iip3_worse_dbm(hertz, SPACING)
        unmixed = stage.iip3_worse_dbm(hertz, SPACING, mixing=False)
        by_coll = float(linearity.scaled(p1db_anchor, transfer_coll, index[ANCHOR])[index[hertz]])
        by_inner = float(linearity.scaled(p1db_anchor, transfer_inner, index[ANCHOR])[index[hertz]])
        rows.append({"frequency_ghz": hertz / 1e9, "iip3_two_tone_dbm": measured, "iip3_model_dbm": predicted,
                     "iip3_unmixed_dbm": unmixed, "im3_slope": slope, "p1db_sweep_dbm": sweeps[hertz][0],
                     "p1db_by_coll_dbm": by_coll, "p1db_by_inner_dbm": by_inner})
        tag = label(hertz)
        figures[f"iip3_error_{tag}ghz_db"] = abs(predicted - measured)
        if hertz != ANCHOR:
            figures[f"p1db_law_error_{tag}ghz_db"] = abs(sweeps[hertz][0] - by_coll)

    with open(os.path.join(corner.folder, "check.csv"), "w", newline="") as handle:
        handle.write(f"# moonrise-lna model check, {corner.describe()}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" for key, value in row.items()})
    return figures


def table(folders):
    out = ["| Corner | Frequency | IIP3, two-tone | IIP3, model | IIP3, model without second-order mixing "
           f"| IM3 slope | P1dB, sweep | P1dB, 25 GHz sweep scaled by {COMPRESSION_NODE} "
           f"| P1dB, scaled by {COMPRESSION_GROUP.upper()}'s inner vbc |",
           "|---|---|---|---|---|---|---|---|---|"]
    for corner, folder in folders:
        path = os.path.join(folder, "check.csv")
        if not os.path.isfile(path):
            out.append(f"| {corner} | no result | | | | | | | |")
            continue
        with open(path) as handle:
            lines = handle.read().splitlines()[1:]
        for row in csv.DictReader(lines):
            out.append(f"| {corner} | {float(row['frequency_ghz']):.1f} GHz | {float(row['iip3_two_tone_dbm']):.2f} dBm "
                       f"| {float(row['iip3_model_dbm']):.2f} dBm | {float(row['iip3_unmixed_dbm']):.2f} dBm "
                       f"| {float(row['im3_slope']):.2f} | {float(row['p1db_sweep_dbm']):.2f} dBm "
                       f"| {float(row['p1db_by_coll_dbm']):.2f} dBm | {float(row['p1db_by_inner_dbm']):.2f} dBm |")
    return "\n".join(out)


def record(status, folders, log):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corners = ", ".join(CORNERS)
    lines = [BEGIN, "",
             f"Written by `make model-check` from `signoff sim {CONFIG} check --corner C` at {corners} in "
             f"{OUT}-C, finished {finished} at commit {commit}{' with local changes' if dirty else ''}. "
             f"Result: {status}.", "", table(folders), ""]
    if log:
        lines += ["```", log.strip(), "```", ""]
    lines.append(END)
    text = open(RECORD).read() if os.path.isfile(RECORD) else ""
    if BEGIN in text and END in text:
        text = text[:text.index(BEGIN)] + "\n".join(lines) + text[text.index(END) + len(END):]
    else:
        text = text.rstrip("\n") + "\n\n" + "\n".join(lines) + "\n"
    with open(RECORD, "w") as handle:
        handle.write(text)


def main():
    # signoff runs the bench half through model/check.toml; the plain call runs signoff and records
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--bench", action="store_true", help="the command bench that signoff runs")
    if arguments.parse_args().bench:
        report(bench)
        return

    failed, summary, folders, logs = False, [], [], []
    for corner in CORNERS:
        out = f"{OUT}-{corner}"
        result = subprocess.run(["signoff", "sim", CONFIG, "check", "--corner", corner, "--samples", "0",
                                 "--out", out], capture_output=True, text=True)
        log = result.stdout + result.stderr
        logs.append(log)
        lines = [line for line in log.splitlines() if line.startswith((f"check {corner}", "row "))]
        rows = [line for line in lines if line.startswith("row ")]
        failed |= result.returncode != 0 or not rows or any(", met" not in line for line in rows)
        summary += lines if lines else log.strip().splitlines()[-5:]
        folders.append((corner, os.path.join(out, "spec", "check", corner)))
    status = "failed" if failed else "passed"
    record(status, folders, "\n".join(summary))
    print("".join(logs), end="")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

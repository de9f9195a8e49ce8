"""The model's P1dB and IIP3 scaling laws against sweeps and two-tones at the band edges, outside CI."""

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
from model.__main__ import AC_GRID, HOLD, PERIODS, STEP, common, grid, sweep_output

FREQUENCIES = (23.5e9, 25.0e9, 26.5e9)
ANCHOR = 25.0e9
SPACING = 0.4e9
LEVELS = tuple(range(-30, -3, 2))
TWO_TONE_LEVELS = (-45.0, -40.0)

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
    values = dict(common(corner), ENVELOPE=linearity.envelope_points(LEVELS, HOLD), FREQUENCY=f"{hertz:g}",
                  AC_POINTS=count, AC_START=f"{start:g}", AC_STOP=f"{stop:g}", HOLD=f"{HOLD:g}",
                  WINDOW=f"{PERIODS / hertz:g}", STEP=f"{STEP:g}", STOP=f"{len(LEVELS) * HOLD:g}")
    text = spice.fill("large_signal.sp", values)
    text = text.replace(f"{corner.folder}/transfer.txt", f"{corner.folder}/{name}_transfer.txt")
    text = text.replace(f"{corner.folder}/sweep.txt", f"{corner.folder}/{name}.txt")
    spice.run(corner.folder, name, text)

    path = os.path.join(corner.folder, f"{name}_transfer.txt")
    table = read_table(path, ["frequency", "be_re", "be_im", "coll_re", "coll_im"])
    spice.check_grid(path, table["frequency"], grid(AC_GRID))
    transfers = (table["be_re"] + 1j * table["be_im"], table["coll_re"] + 1j * table["coll_im"])

    path = os.path.join(corner.folder, f"{name}.txt")
    table = read_table(path, ["time", "v(rfout)"])
    p1db, _ = linearity.compression(LEVELS, sweep_output(table, hertz, LEVELS, path))
    return p1db, transfers


def two_tone(corner, hertz, level):
    name = f"twotone_{label(hertz)}ghz_{-level:g}dbm"
    values = dict(common(corner), NAME=name, LOW=f"{hertz:g}", HIGH=f"{hertz + SPACING:g}", LEVEL=f"{level:g}",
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
        sweeps = {hertz: pool.submit(power_sweep, corner, hertz) for hertz in FREQUENCIES}
        tones = {(hertz, level): pool.submit(two_tone, corner, hertz, level)
                 for hertz in FREQUENCIES for level in TWO_TONE_LEVELS}
        sweeps = {key: job.result() for key, job in sweeps.items()}
        tones = {key: job.result() for key, job in tones.items()}

    ac_hertz = grid(AC_GRID)
    index = {hertz: int(np.argmin(np.abs(ac_hertz - hertz))) for hertz in FREQUENCIES}
    transfer_be, transfer_coll = sweeps[ANCHOR][1]
    p1db_anchor = sweeps[ANCHOR][0]
    iip3 = {hertz: intercept(hertz, {level: tones[(hertz, level)] for level in TWO_TONE_LEVELS})
            for hertz in FREQUENCIES}
    closed_form = linearity.junction_iip3_dbm(transfer_be, corner.temp)

    rows, figures = [], {}
    for hertz in FREQUENCIES:
        at = index[hertz]
        by_coll = float(linearity.scaled(p1db_anchor, transfer_coll, index[ANCHOR])[at])
        by_be = float(linearity.scaled(p1db_anchor, transfer_be, index[ANCHOR])[at])
        iip3_law = float(linearity.scaled(iip3[ANCHOR][0], transfer_be, index[ANCHOR])[at])
        rows.append({"frequency_ghz": hertz / 1e9, "p1db_sweep_dbm": sweeps[hertz][0],
                     "p1db_by_coll_dbm": by_coll, "p1db_by_be_dbm": by_be,
                     "iip3_two_tone_dbm": iip3[hertz][0], "iip3_by_be_dbm": iip3_law,
                     "iip3_closed_form_dbm": float(closed_form[at]), "im3_slope": iip3[hertz][1]})
        if hertz != ANCHOR:
            tag = label(hertz)
            figures[f"p1db_law_error_{tag}ghz_db"] = abs(sweeps[hertz][0] - by_coll)
            figures[f"iip3_law_error_{tag}ghz_db"] = abs(iip3[hertz][0] - iip3_law)
    figures["iip3_anchor_error_db"] = abs(float(closed_form[index[ANCHOR]]) - iip3[ANCHOR][0])

    with open(os.path.join(corner.folder, "check.csv"), "w", newline="") as handle:
        handle.write(f"# moonrise-lna model check, {corner.describe()}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" for key, value in row.items()})
    return figures


def table(folder):
    path = os.path.join(folder, "check.csv")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    rows = list(csv.DictReader(lines))
    out = ["| Frequency | P1dB, sweep | P1dB, scaled by coll | P1dB, scaled by v_be | IIP3, two-tone "
           "| IIP3, two-tone at 25 GHz scaled by v_be | IIP3, closed form | IM3 slope |",
           "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {float(row['frequency_ghz']):.1f} GHz | {float(row['p1db_sweep_dbm']):.2f} dBm "
                   f"| {float(row['p1db_by_coll_dbm']):.2f} dBm | {float(row['p1db_by_be_dbm']):.2f} dBm "
                   f"| {float(row['iip3_two_tone_dbm']):.2f} dBm | {float(row['iip3_by_be_dbm']):.2f} dBm "
                   f"| {float(row['iip3_closed_form_dbm']):.2f} dBm | {float(row['im3_slope']):.2f} |")
    return "\n".join(out)


def record(status, folder, log):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [BEGIN, "",
             f"Written by `make model-check` from `signoff sim {CONFIG} check --corner tt` in {OUT}, "
             f"finished {finished} at commit {commit}{' with local changes' if dirty else ''}. "
             f"Result: {status}.", ""]
    rows = table(folder)
    if rows:
        lines += [rows, ""]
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

    result = subprocess.run(["signoff", "sim", CONFIG, "check", "--corner", "tt", "--samples", "0", "--out", OUT],
                            capture_output=True, text=True)
    folder = os.path.join(OUT, "spec", "check", "tt")
    log = result.stdout + result.stderr
    summary = [line for line in log.splitlines() if line.startswith(("check tt", "row "))]
    failed = result.returncode != 0 or any(", met" not in line for line in summary if line.startswith("row "))
    status = "failed" if failed or not summary else "passed"
    record(status, folder, "\n".join(summary) if summary else log)
    print(log, end="")
    sys.exit(1 if status == "failed" else 0)


if __name__ == "__main__":
    main()

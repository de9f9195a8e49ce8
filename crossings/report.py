#!/usr/bin/env python3
"""Write doc/crossings.md from a signoff run of crossings/crossings.toml."""

import argparse
import csv
import datetime
import os
import subprocess
import sys
import tomllib

HEADER = """# Crossings

The locked corners pair slow transistors with the low supply and fast ones with the high supply, and move resistors, capacitors and HBTs with the transistors. The specification's ranges allow other combinations, so the shortest bench of each block is run once, outside CI, where those ranges cross. The amplifier core runs the sparam bench and the level shifter runs the shifter bench. The sequencer, routed and simulated as kit cells at transistor level, runs the supply bench with the whole amplifier (off current, power and the wake-up with the first gated edge missed). The tt corner is repeated as a reference.

This file is written by `make crossings` ({command}) from the run in {folder}, finished {finished}, at commit {commit}{dirty}. Do not edit it by hand.

## Corners

| Corner | MOS | res, cap, hbt | VDDA | VDDD | Temperature |
|---|---|---|---|---|---|
"""


def read_values(path):
    if not os.path.isfile(path):
        sys.exit(f"{path}: not found, so the run did not finish")
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            values[(entry["row"], entry["where"])] = (float(entry["value"]), entry["unit"], entry["netlist"])
    if not values:
        sys.exit(f"{path}: no values")
    return values


def read_statuses(path):
    """Status of each row in the run's spec table, by the row's description."""
    if not os.path.isfile(path):
        sys.exit(f"{path}: not found, so the run did not finish")
    statuses = {}
    with open(path) as handle:
        for line in handle.read().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
            if len(cells) != 8:
                sys.exit(f"{path}: unexpected line '{line}'")
            statuses[cells[0].replace("\\|", "|")] = cells[7]
    return statuses


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("folder", help="output folder of the signoff run")
    arguments.add_argument("output", help="Markdown file to write")
    arguments.add_argument("--config", default="crossings/crossings.toml")
    arguments.add_argument("--command", default="signoff run crossings/crossings.toml")
    options = arguments.parse_args()

    values = read_values(os.path.join(options.folder, "spec", "values.csv"))
    statuses = read_statuses(os.path.join(options.folder, "spec", "table.md"))
    with open(options.config, "rb") as handle:
        settings = tomllib.load(handle)
    rows, corners = settings["spec"], [corner["name"] for corner in settings["corner"]]

    finished = datetime.datetime.fromtimestamp(
        os.path.getmtime(os.path.join(options.folder, "spec", "values.csv")), datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()

    text = HEADER.format(command=options.command, folder=options.folder,
                         finished=finished.strftime("%Y-%m-%d %H:%M UTC"), commit=commit or "unknown",
                         dirty=" with uncommitted changes" if dirty else "")
    for corner in settings["corner"]:
        passives = ", ".join(dict.fromkeys(corner.get(kind, "typical") for kind in ("res", "cap", "hbt")))
        text += (f"| {corner['name']} | {corner['process']} | {passives} | {corner['vdd']:.3f} | "
                 f"{corner['params']['vddd']:.2f} | {corner['temp']} C |\n")

    # A configuration of kind models runs no LVS, so signoff labels its figures as the
    # schematic's even where the cells are simulated from their extracted layouts.
    drawn = settings.get("library", {}).get("layout", "")
    if drawn:
        cells = " and ".join(settings["library"]["cells"])
        text += (f"\n## Results\n\nEvery figure below comes from the extracted layouts of {cells} "
                 f"({drawn}); signoff's status column says 'schematic' because this configuration "
                 "runs no LVS of its own.\n\n")
    else:
        text += "\n## Results\n\nEvery figure below comes from the schematic.\n\n"
    if any(bench["name"] == "supply" for bench in settings.get("bench", [])):
        text += ("The supply bench's sequencer is the routed netlist of the OpenROAD flow (`make flow`), "
                 "kit cells at transistor level with each net's extracted wiring capacitance lumped to "
                 "ground.\n\n")
    text += "| Row | Limit | " + " | ".join(corners) + " | Status |\n"
    text += "|---|---|" + "---|" * len(corners) + "---|\n"
    for row in rows:
        cells = []
        for corner in corners:
            if (row["name"], corner) not in values:
                sys.exit(f"no value for row {row['name']} at {corner}")
            cells.append(f"{values[(row['name'], corner)][0]:.4g}")
        status = statuses.get(row["about"])
        if status is None:
            sys.exit(f"row {row['name']} is not in the run's spec table")
        about = row["about"].replace("|", "\\|")
        text += f"| {about} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |\n"

    missed = [f"{row['name']} ({statuses[row['about']]})" for row in rows
              if not statuses[row["about"]].startswith("met")]
    if missed:
        text += "\nRows not met at every crossing: " + ", ".join(missed) + ".\n"
    else:
        text += "\nEvery row is met at every crossing.\n"

    with open(options.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()

"""Shared file reading and command-line handling for the bench measurements."""

import argparse
import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


NUMBER = re.compile(r"[-+]?\d\.(\d+)[eE][-+]\d+$")


def check_numbers(path, rows):
    """Fail on a row cut short or a number cut inside its digits.

    ngspice writes every value in one exponent format, so a field with fewer
    mantissa digits than the rest was cut, even where it still parses.
    """
    digits = set()
    for number, fields in rows:
        for field in fields:
            match = NUMBER.match(field)
            if not match:
                raise MeasureError(f"{path}: line {number} has a malformed number '{field}'")
            digits.add(len(match.group(1)))
    if len(digits) > 1:
        raise MeasureError(f"{path}: numbers with {sorted(digits)} mantissa digits, so a row was cut")


def read_lines(path):
    """Lines of a text file, failing if it is missing, empty or does not end in a newline."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is not complete (file cut short?)")
    return text.splitlines()


def read_table(path, required):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. Every name in `required` must be
    in the header, and every data row must hold one finite number per column.
    """
    lines = [(number, line.split()) for number, line in enumerate(read_lines(path), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]

    header = lines[0][1]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names {header} (wr_singlescale not set?)")
    for name in required:
        if name not in header:
            raise MeasureError(f"{path}: no column '{name}' in header {header}")

    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    check_numbers(path, lines[1:])

    data = np.array([[float(field) for field in fields] for _, fields in lines[1:]])
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value in the data")
    return {name: data[:, column] for column, name in enumerate(header)}


def unique_times(path, time):
    """Mask that drops repeated time points, or fail if time runs backwards."""
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards at row {int(np.argmax(step < 0)) + 2}")
    return np.concatenate((step > 0, [True]))


def rising_crossing(time, value, level, start=-math.inf):
    """Time of the first rising crossing of `level` after `start`, linearly interpolated, or None."""
    above = value >= level
    for index in np.nonzero(above[1:] & ~above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        if t1 <= start:
            continue
        v0, v1 = value[index], value[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossing > start:
            return crossing
    return None


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of peak `amplitude` volts across `resistance`."""
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * resistance) / 1e-3)


def parser(description):
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                           help="run folder holding the deck's output (default $SIGNOFF_DIR)")
    return arguments


def run_dir(options):
    if not options.dir:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(options.dir):
        raise MeasureError(f"{options.dir}: run folder not found")
    return options.dir


def report(compute):
    """Run `compute`, print its figures as `name = value`, or fail with a message and exit 1.

    Figures are printed only once all of them are known, so a failure never
    leaves part of them behind.
    """
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    # full precision, so a figure just outside its limit never rounds onto it
    for name, value in figures.items():
        print(f"{name} = {np.format_float_positional(float(value), trim='-')}")

"""Wake-up time, gain and READY delay from the wakeup bench (wakeup_<tag>.txt files)."""

import glob
import os
import re

import numpy as np
from scipy.interpolate import CubicSpline

from measure.common import (MeasureError, dbm, parser, read_table, report, rising_crossing,
                            run_dir, unique_times)

CARRIER = 25e9
INPUT_DBM = -40.0
SAMPLES_PER_PERIOD = 32
AVERAGE_PERIODS = 4
FINAL = 10e-9
TOLERANCE_DB = 1.0
MAX_STEP = 1 / (8 * CARRIER)
MIN_SWING = 0.1

NAME = re.compile(r"wakeup_([A-Za-z0-9_]+)\.txt$")

# The supply bench's record, whose first gated edge must be missed
MISSED_EDGE = "missed_edge"
MISSED_EDGE_READY_NS = 11.0


def envelope(time, voltage, path="waveform"):
    """Peak amplitude of the 25 GHz line, averaged over whole carrier periods.

    Returns (centre times, amplitudes) of a sliding average of AVERAGE_PERIODS
    periods, so DC and the second harmonic drop out exactly.
    """
    step = np.diff(time).max()
    if step > MAX_STEP:
        raise MeasureError(f"{path}: time step of {step * 1e12:.2f} ps, "
                           f"at most {MAX_STEP * 1e12:.2f} ps allowed")
    dt = 1 / (CARRIER * SAMPLES_PER_PERIOD)
    grid = time[0] + dt * np.arange(int((time[-1] - time[0]) / dt) + 1)
    baseband = CubicSpline(time, voltage)(grid) * np.exp(-2j * np.pi * CARRIER * grid)

    length = SAMPLES_PER_PERIOD * AVERAGE_PERIODS
    if grid.size < length:
        raise MeasureError(f"{path}: record shorter than {AVERAGE_PERIODS} carrier periods")
    total = np.concatenate(([0], np.cumsum(baseband)))
    average = (total[length:] - total[:-length]) / length
    centre = grid[:average.size] + (length - 1) * dt / 2
    return centre, 2 * np.abs(average)


def wake(time, rfout, en, ready, path="waveform"):
    """settle_ns, gain_db and ready_ns of one wake-up record."""
    keep = unique_times(path, time)
    time, rfout, en, ready = time[keep], rfout[keep], en[keep], ready[keep]

    # EN edge
    low, high = en.min(), en.max()
    if high - low < MIN_SWING:
        raise MeasureError(f"{path}: EN never switches (swing {high - low:.3f} V)")
    level = (low + high) / 2
    if en[0] >= level:
        raise MeasureError(f"{path}: EN starts high, not a wake-up from power-down")
    enable = rising_crossing(time, en, level)
    if enable is None:
        raise MeasureError(f"{path}: EN never rises")
    if np.any(en[time > enable] < level):
        raise MeasureError(f"{path}: EN falls again after rising at {enable * 1e9:.3f} ns")

    # final level
    centre, amplitude = envelope(time, rfout, path)
    half_window = AVERAGE_PERIODS / CARRIER / 2
    final_start = centre[-1] - FINAL
    if final_start <= enable:
        raise MeasureError(f"{path}: record ends {(centre[-1] - enable) * 1e9:.3f} ns after EN, "
                           f"the final mean alone needs {FINAL * 1e9:g} ns")
    final = amplitude[centre >= final_start].mean()
    if final <= 0:
        raise MeasureError(f"{path}: no 25 GHz output at the end of the record")
    deviation = 20 * np.log10(np.maximum(amplitude, 1e-30) / final)

    # wake-up from off
    before = centre + half_window <= enable
    if not np.any(before):
        raise MeasureError(f"{path}: no envelope before EN rises")
    if np.any(deviation[before] >= -TOLERANCE_DB):
        raise MeasureError(f"{path}: output before EN is not {TOLERANCE_DB:g} dB below its final "
                           f"level, not a wake-up from off")

    # settling
    outside = np.abs(deviation) > TOLERANCE_DB
    settled = max(centre[outside].max(), enable)
    if settled > final_start:
        raise MeasureError(f"{path}: envelope settles {(settled - enable) * 1e9:.3f} ns after EN, "
                           f"less than {FINAL * 1e9:g} ns before the record ends")

    # READY, at EN's threshold since both swing on VDDD
    ready_at_enable = np.interp(enable, time, ready)
    if ready_at_enable >= level:
        raise MeasureError(f"{path}: READY is already high when EN rises")
    ready_rise = rising_crossing(time, ready, level, start=enable)
    if ready_rise is None:
        raise MeasureError(f"{path}: READY never rises after EN")

    return {
        "settle_ns": (settled - enable) * 1e9,
        "gain_db": float(dbm(final)) - INPUT_DBM,
        "ready_ns": (ready_rise - enable) * 1e9,
    }


def summary(records):
    """Worst figures over {tag: figures}: latest settle and READY, lowest gain."""
    if not records:
        raise MeasureError("no wake-up records")
    figures = {
        "settle_ns": max(record["settle_ns"] for record in records.values()),
        "gain_db": min(record["gain_db"] for record in records.values()),
        "ready_ns": max(record["ready_ns"] for record in records.values()),
    }
    if len(records) > 1:
        for tag, record in sorted(records.items()):
            figures[f"settle_{tag}_ns"] = record["settle_ns"]
    return figures


def measure(folder):
    paths = sorted(glob.glob(os.path.join(folder, "wakeup_*.txt")))
    if not paths:
        raise MeasureError(f"{folder}: no wakeup_<tag>.txt files")
    records = {}
    for path in paths:
        match = NAME.search(os.path.basename(path))
        if not match:
            raise MeasureError(f"{path}: tag must be letters, digits and underscores")
        table = read_table(path, ["time", "v(rfout)", "v(en)", "v(ready)"])
        record = wake(table["time"], table["v(rfout)"], table["v(en)"], table["v(ready)"], path)
        if match.group(1) == MISSED_EDGE and record["ready_ns"] <= MISSED_EDGE_READY_NS:
            raise MeasureError(f"{path}: READY comes {record['ready_ns']:.3f} ns after EN, so the first "
                               f"gated edge was caught and the latest wake-up went untested. It must "
                               f"come more than {MISSED_EDGE_READY_NS:g} ns after EN: move EN's offset "
                               f"against CLK.")
        records[match.group(1)] = record
    return summary(records)


def main():
    options = parser("Wake-up figures from wakeup_<tag>.txt files").parse_args()
    report(lambda: measure(run_dir(options)))


if __name__ == "__main__":
    main()

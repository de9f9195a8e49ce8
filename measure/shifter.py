"""Output swing and power-up edge of the level shifter from the shifter bench (shifter.txt)."""

import os

import numpy as np

from measure.common import MeasureError, parser, read_table, report, run_dir, unique_times

COLUMNS = ("time", "v(in)", "v(out)", "v(out_b)", "v(vdda)", "v(vddd)")
SETTLE = 5e-9
MIN_SWING = 0.1
# the bench's two input periods
MIN_EDGES = 4


def crossings(time, value, level):
    """Every crossing of `level` as (time, +1 rising or -1 falling), linearly interpolated."""
    above = value >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def first_crossing(time, value, level, direction, start):
    for when, sense in crossings(time, value, level):
        if when > start and sense == direction:
            return when
    return None


def sample(time, value, when):
    return float(np.interp(when, time, value))


def measure(record, path="shifter.txt"):
    """swing_pct and powerup_ns of one shifter record.

    The swing of an output 5 ns after an input edge is its distance from the
    rail it should have left, as a share of VDDA at that time: V / VDDA where it
    should be high, (VDDA - V) / VDDA where it should be low. out follows the
    input and out_b opposes it.
    """
    keep = unique_times(path, record["time"])
    time = record["time"][keep]
    signal = {name: record[name][keep] for name in COLUMNS[1:]}

    # input edges
    vddd = signal["v(vddd)"]
    if vddd.min() < MIN_SWING:
        raise MeasureError(f"{path}: VDDD is not up (minimum {vddd.min():.3f} V)")
    low, high = signal["v(in)"].min(), signal["v(in)"].max()
    if high - low < MIN_SWING:
        raise MeasureError(f"{path}: the input never switches (swing {high - low:.3f} V)")
    edges = crossings(time, signal["v(in)"], float(np.median(vddd)) / 2)
    if not edges:
        raise MeasureError(f"{path}: no input edge")
    if edges[0][1] != 1:
        raise MeasureError(f"{path}: the first input edge falls, the record must start with the input low")
    if any(a[1] == b[1] for a, b in zip(edges, edges[1:])):
        raise MeasureError(f"{path}: input edges do not alternate")
    if len(edges) < MIN_EDGES:
        raise MeasureError(f"{path}: {len(edges)} input edges, the bench gives {MIN_EDGES} (record cut?)")
    if edges[-1][0] + SETTLE > time[-1]:
        raise MeasureError(f"{path}: record ends {(time[-1] - edges[-1][0]) * 1e9:.3f} ns after the last "
                           f"input edge, {SETTLE * 1e9:g} ns needed")

    # swing at each edge
    swings = []
    for name, polarity in (("v(out)", 1), ("v(out_b)", -1)):
        for when, sense in edges:
            settled = when + SETTLE
            level = sample(time, signal[name], settled)
            vdda = sample(time, signal["v(vdda)"], settled)
            if vdda < MIN_SWING:
                raise MeasureError(f"{path}: VDDA is not up at {settled * 1e9:.3f} ns")
            high = polarity * sense > 0
            swings.append(100 * (level if high else vdda - level) / vdda)

    # power-up edge: out rises and out_b (pd) falls after the first rising input edge
    start = edges[0][0]
    half = sample(time, signal["v(vdda)"], start) / 2
    rise = first_crossing(time, signal["v(out)"], half, 1, start)
    fall = first_crossing(time, signal["v(out_b)"], half, -1, start)
    if rise is None or fall is None:
        missing = "out never rises" if rise is None else "out_b never falls"
        raise MeasureError(f"{path}: {missing} after the first rising input edge")

    return {"swing_pct": min(swings), "powerup_ns": (max(rise, fall) - start) * 1e9}


def main():
    options = parser(__doc__).parse_args()

    def compute():
        path = os.path.join(run_dir(options), "shifter.txt")
        return measure(read_table(path, COLUMNS), path)

    report(compute)


if __name__ == "__main__":
    main()

"""Gain, power and settling after HG changes, from the mode bench (mode.txt)."""

import os

import numpy as np

from measure.common import (MeasureError, dbm, parser, read_table, report, rising_crossing,
                            run_dir, unique_times)
from measure.wakeup import FINAL, INPUT_DBM, MIN_SWING, TOLERANCE_DB, envelope

RECORD = 30e-9
COLUMNS = ["time", "v(rfout)", "v(hg)", "power"]


def average(time, value, start, stop):
    """Trapezoidal mean of a sampled signal from `start` to `stop`."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]))
    return np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start)


def edges(time, hg, path):
    """HG's rising and falling edge, the only two in the record."""
    low, high = hg.min(), hg.max()
    if high - low < MIN_SWING:
        raise MeasureError(f"{path}: HG never switches (swing {high - low:.3f} V)")
    level = (low + high) / 2
    if hg[0] >= level:
        raise MeasureError(f"{path}: HG starts high, the record must start in the default mode")
    rise = rising_crossing(time, hg, level)
    if rise is None:
        raise MeasureError(f"{path}: HG never rises")
    fall = rising_crossing(time, -hg, -level, start=rise)
    if fall is None:
        raise MeasureError(f"{path}: HG never falls after rising at {rise * 1e9:.3f} ns")
    if rising_crossing(time, hg, level, start=fall) is not None:
        raise MeasureError(f"{path}: HG rises again after falling at {fall * 1e9:.3f} ns")
    return rise, fall


def after_edge(time, rfout, power, edge, end, path, what):
    """settle_ns, gain_db and power_mw of the record from `edge` to `end`."""
    if end - edge < RECORD:
        raise MeasureError(f"{path}: the record after HG {what} is {(end - edge) * 1e9:.3f} ns long, "
                           f"at least {RECORD * 1e9:g} ns needed")
    keep = (time >= edge) & (time <= end)
    centre, amplitude = envelope(time[keep], rfout[keep], path)

    final_start = end - FINAL
    final = amplitude[centre >= final_start].mean()
    if final <= 0:
        raise MeasureError(f"{path}: no 25 GHz output at the end of the record after HG {what}")
    deviation = 20 * np.log10(np.maximum(amplitude, 1e-30) / final)

    outside = np.abs(deviation) > TOLERANCE_DB
    settled = max(centre[outside].max(), edge) if np.any(outside) else edge
    if settled > final_start:
        raise MeasureError(f"{path}: envelope settles {(settled - edge) * 1e9:.3f} ns after HG {what}, "
                           f"less than {FINAL * 1e9:g} ns before the record ends")

    # The final window is a whole number of carrier periods.
    power_mw = average(time, power, final_start, end) * 1e3
    if power_mw <= 0:
        raise MeasureError(f"{path}: power of {power_mw:.4g} mW after HG {what}, "
                           f"not a power drawn by the macro")

    return {
        "settle_ns": (settled - edge) * 1e9,
        "gain_db": float(dbm(final)) - INPUT_DBM,
        "power_mw": power_mw,
    }


def summary(high, default):
    """Figures of the record after HG rises (high) and after it falls (default)."""
    return {
        "power_default_mw": default["power_mw"],
        "power_high_mw": high["power_mw"],
        "gain_default_db": default["gain_db"],
        "gain_high_db": high["gain_db"],
        "step_db": high["gain_db"] - default["gain_db"],
        "mode_rise_ns": high["settle_ns"],
        "mode_fall_ns": default["settle_ns"],
        "mode_settle_ns": max(high["settle_ns"], default["settle_ns"]),
    }


def change(time, rfout, hg, power, path="waveform"):
    keep = unique_times(path, time)
    time, rfout, hg, power = time[keep], rfout[keep], hg[keep], power[keep]

    rise, fall = edges(time, hg, path)
    high = after_edge(time, rfout, power, rise, fall, path, "rises")
    default = after_edge(time, rfout, power, fall, time[-1], path, "falls")
    return summary(high, default)


def measure(folder):
    path = os.path.join(folder, "mode.txt")
    table = read_table(path, COLUMNS)
    return change(*(table[name] for name in COLUMNS), path)


def main():
    options = parser("Mode-change figures from mode.txt").parse_args()
    report(lambda: measure(run_dir(options)))


if __name__ == "__main__":
    main()

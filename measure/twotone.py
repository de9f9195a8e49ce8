"""Input IP3 from the twotone bench (twotone_pin<P>.txt, one file per input level)."""

import glob
import os
import re

import numpy as np
from scipy.interpolate import CubicSpline

from measure.common import MeasureError, dbm, parser, read_table, report, run_dir, unique_times

WINDOW = 10e-9
TONES = (25.0e9, 25.4e9)
SAMPLES = 8192
IM3_SLOPE = (2.5, 3.5)
FUNDAMENTAL_SLOPE = (0.8, 1.2)


def im3_lines(tones):
    low, high = tones
    return (2 * low - high, 2 * high - low)


def max_step(tones):
    """Eight simulator points per period of the highest line keep the spline error far below IM3."""
    return 1 / (8 * max(im3_lines(tones)))


IM3 = im3_lines(TONES)
MAX_STEP = max_step(TONES)

NAME = re.compile(r"twotone_pin(-?\d+\.\d)\.txt$")


def line_powers(time, voltage, path="waveform", tones=TONES):
    """Output power in dBm into 50 ohm of the two tones and two IM3 lines over the last 10 ns.

    Returns (tone powers, IM3 powers), each ordered low side then high side.
    """
    im3_freqs = im3_lines(tones)
    step_limit = max_step(tones)
    keep = unique_times(path, time)
    time, voltage = time[keep], voltage[keep]
    end = time[-1]
    start = end - WINDOW
    if time[0] > start + 1e-15:
        raise MeasureError(f"{path}: record spans {(end - time[0]) * 1e9:.4f} ns, "
                           f"the DFT needs the last {WINDOW * 1e9:g} ns")
    window = time >= start - 2 * step_limit
    step = np.diff(time[window]).max()
    if step > step_limit:
        raise MeasureError(f"{path}: time step of {step * 1e12:.2f} ps in the window, "
                           f"at most {step_limit * 1e12:.2f} ps allowed")

    grid = start + WINDOW * np.arange(SAMPLES) / SAMPLES
    samples = CubicSpline(time[window], voltage[window])(grid)
    spectrum = np.fft.rfft(samples) / SAMPLES * 2
    amplitude = np.abs(spectrum)

    bins = {f: int(round(f * WINDOW)) for f in tuple(tones) + im3_freqs}
    if any(abs(f * WINDOW - bins[f]) > 1e-6 for f in bins):
        raise MeasureError(f"{path}: the lines do not fall on bins of the {WINDOW * 1e9:g} ns window")
    strongest = set(np.argsort(amplitude[1:])[-2:] + 1)
    if strongest != {bins[f] for f in tones}:
        raise MeasureError(f"{path}: the two strongest lines are not the tones at "
                           f"{tones[0] / 1e9:g} and {tones[1] / 1e9:g} GHz")
    tone_powers = [dbm(amplitude[bins[f]]) for f in tones]
    im3 = [dbm(amplitude[bins[f]]) for f in im3_freqs]
    return np.array(tone_powers), np.array(im3)


def intercept(levels, tones=TONES):
    """IIP3 and OIP3 figures from {input power per tone in dBm: (tones, im3)}."""
    im3_freqs = im3_lines(tones)
    if len(levels) < 2:
        raise MeasureError(f"{len(levels)} input level(s), IIP3 needs at least two")
    low, next_level = sorted(levels)[:2]
    tone_powers, im3 = levels[low]
    step = next_level - low

    im3_slope = (levels[next_level][1] - im3) / step
    tone_slope = (levels[next_level][0] - tone_powers) / step
    for side in (0, 1):
        if not IM3_SLOPE[0] <= im3_slope[side] <= IM3_SLOPE[1]:
            raise MeasureError(f"IM3 at {im3_freqs[side] / 1e9:g} GHz rises {im3_slope[side]:.2f} dB/dB "
                               f"from {low} to {next_level} dBm, not a weakly nonlinear regime")
        if not FUNDAMENTAL_SLOPE[0] <= tone_slope[side] <= FUNDAMENTAL_SLOPE[1]:
            raise MeasureError(f"tone at {tones[side] / 1e9:g} GHz rises {tone_slope[side]:.2f} dB/dB "
                               f"from {low} to {next_level} dBm, not a weakly nonlinear regime")

    # each IM3 line is paired with its adjacent tone: 24.6 GHz with 25.0, 25.8 GHz with 25.4
    iip3 = low + (tone_powers - im3) / 2
    worst = int(np.argmin(iip3))
    return {
        "iip3_dbm": iip3[worst],
        "oip3_dbm": tone_powers[worst] + (tone_powers[worst] - im3[worst]) / 2,
        "im3_slope": im3_slope[worst],
    }


def measure(folder):
    paths = sorted(glob.glob(os.path.join(folder, "twotone_pin*.txt")))
    if not paths:
        raise MeasureError(f"{folder}: no twotone_pin<P>.txt files")
    levels = {}
    for path in paths:
        match = NAME.search(os.path.basename(path))
        if not match:
            raise MeasureError(f"{path}: name does not give the input power as twotone_pin<P>.txt")
        table = read_table(path, ["time", "v(rfout)"])
        levels[float(match.group(1))] = line_powers(table["time"], table["v(rfout)"], path)
    return intercept(levels)


def main():
    options = parser("Input IP3 from twotone_pin<P>.txt files").parse_args()
    report(lambda: measure(run_dir(options)))


if __name__ == "__main__":
    main()

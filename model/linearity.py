"""Compression from a stepped single-tone sweep, scaled over frequency."""

import numpy as np
from scipy.interpolate import CubicSpline

from measure.common import MeasureError, unique_times

RS = 50.0

# a level counts as small-signal when the next one up gains within this much of it
LINEAR_DB = 0.05


def envelope_points(levels_dbm, hold):
    """PWL pairs for the tone's EMF, each level held `hold` seconds."""
    points = []
    for index, level in enumerate(levels_dbm):
        amplitude = emf(level)
        start = index * hold
        points.append((start + (1e-12 if index else 0.0), amplitude))
        points.append((start + hold, amplitude))
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def emf(available_dbm):
    """Peak EMF behind 50 ohm that makes `available_dbm` available."""
    return np.sqrt(8 * RS * 1e-3 * 10 ** (np.asarray(available_dbm) / 10))


def available_dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (8 * RS) / 1e-3)


def tone_amplitude(time, voltage, hertz, start, stop, max_step, path="waveform"):
    """Peak amplitude of the tone at `hertz` over [start, stop], a whole number of periods."""
    keep = unique_times(path, time)
    time, voltage = time[keep], voltage[keep]
    if time[0] > start or time[-1] < stop - 1e-15:
        raise MeasureError(f"{path}: record ends at {time[-1] * 1e9:.4f} ns, "
                           f"the window needs {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    periods = round((stop - start) * hertz)
    if periods < 4 or abs((stop - start) * hertz - periods) > 1e-6:
        raise MeasureError(f"window of {(stop - start) * 1e9:g} ns is not a whole number of periods")
    inside = (time >= start - 2 * max_step) & (time <= stop + 2 * max_step)
    step = np.diff(time[inside]).max()
    if step > max_step * 1.001:
        raise MeasureError(f"{path}: time step of {step * 1e12:.3f} ps in the window, "
                           f"at most {max_step * 1e12:.3f} ps allowed")
    samples = 64 * periods
    grid = start + (stop - start) * np.arange(samples) / samples
    values = CubicSpline(time[inside], voltage[inside])(grid)
    return 2 * abs(np.mean(values * np.exp(-2j * np.pi * hertz * grid)))


def compression(levels_dbm, output_dbm):
    """Input P1dB in dBm and the small-signal gain, from output power against available input power."""
    levels = np.asarray(levels_dbm, dtype=float)
    gain = np.asarray(output_dbm, dtype=float) - levels
    if levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise MeasureError("the sweep needs at least three rising levels")
    if abs(gain[1] - gain[0]) > LINEAR_DB:
        raise MeasureError(f"gain moves {gain[1] - gain[0]:+.3f} dB between the two lowest levels, "
                           f"so the sweep does not start in the small-signal range")
    small = gain[0]
    below = np.nonzero(gain <= small - 1)[0]
    if below.size == 0:
        raise MeasureError(f"gain falls only {small - gain.min():.2f} dB up to {levels[-1]:g} dBm, "
                           f"the sweep does not reach 1 dB compression")
    last = below[0]
    drop = small - 1
    fraction = (gain[last - 1] - drop) / (gain[last - 1] - gain[last])
    return float(levels[last - 1] + fraction * (levels[last] - levels[last - 1])), float(small)


def scaled(anchor_dbm, transfer, anchor_index):
    """A level anchored at one frequency, moved by the transfer of the stage that limits it."""
    magnitude = np.abs(np.asarray(transfer))
    return anchor_dbm + 20 * np.log10(magnitude[anchor_index] / magnitude)


"""S-parameter figures from the sparam bench (sparam.s2p written by ngspice wrs2p)."""

import os
import warnings

import numpy as np
import skrf

from measure.common import MeasureError, check_numbers, parser, read_lines, report, run_dir

BAND = (23.5e9, 26.5e9)
SPAN = (1e9, 60e9)
MAX_STEP = 100e6
Z0 = 50.0

# ngspice prints 7 significant digits, so grid points sit within a few Hz of their nominal value
TOLERANCE = 1e3


def load(path):
    """Read a two-port Touchstone file strictly and return an skrf Network."""
    lines = read_lines(path)

    options = [line for line in lines if line.strip().startswith("#")]
    if len(options) != 1:
        raise MeasureError(f"{path}: expected one option line, found {len(options)}")
    data = [(number, line.split("!")[0].split()) for number, line in enumerate(lines, start=1)
            if not line.strip().startswith(("#", "!")) and line.split("!")[0].strip()]
    if not data:
        raise MeasureError(f"{path}: no data rows")
    for number, fields in data:
        if len(fields) != 9:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, a two-port row has 9")
    check_numbers(path, data)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})")

    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports}-port data, expected 2")
    if not np.allclose(network.z0, Z0):
        raise MeasureError(f"{path}: reference impedance {network.z0[0]} is not {Z0:g} ohm")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: NaN or infinite S-parameter")
    if np.any(np.diff(network.f) <= 0):
        raise MeasureError(f"{path}: frequencies are not strictly increasing")
    return network


def edwards_sinsky_mu(s):
    """Edwards-Sinsky mu for an array of 2x2 S matrices (shape N x 2 x 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def check_coverage(frequency, low, high, what):
    inside = (frequency >= low - TOLERANCE) & (frequency <= high + TOLERANCE)
    points = frequency[inside]
    if points.size < 2 or points[0] > low + TOLERANCE or points[-1] < high - TOLERANCE:
        raise MeasureError(f"sweep does not cover {what} {low / 1e9:g} to {high / 1e9:g} GHz "
                           f"(data {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    step = np.diff(points).max()
    if step > MAX_STEP + TOLERANCE:
        raise MeasureError(f"frequency step of {step / 1e6:g} MHz in {what}, "
                           f"at most {MAX_STEP / 1e6:g} MHz allowed")
    return inside


def figures(network):
    frequency = network.f
    in_band = check_coverage(frequency, *BAND, "the band")
    in_span = check_coverage(frequency, *SPAN, "the stability span")
    s_db = network.s_db

    return {
        "s21_min_db": s_db[in_band, 1, 0].min(),
        "s11_max_db": s_db[in_band, 0, 0].max(),
        "s12_max_db": s_db[in_band, 0, 1].max(),
        "s22_max_db": s_db[in_band, 1, 1].max(),
        "s21_db_25ghz": float(np.interp(25e9, frequency, s_db[:, 1, 0])),
        "mu_min": edwards_sinsky_mu(network.s[in_span]).min(),
    }


def mode_figures(default, high):
    """Gain step at 25 GHz and the largest in-band S11 shift between the default and high-gain modes."""
    if default.f.shape != high.f.shape or np.any(default.f != high.f):
        raise MeasureError("the two modes were swept on different grids")
    in_band = check_coverage(default.f, *BAND, "the band")
    default_db, high_db = default.s_db, high.s_db
    return {
        "step_db": float(np.interp(25e9, high.f, high_db[:, 1, 0]) - np.interp(25e9, default.f, default_db[:, 1, 0])),
        "s11_shift_db": np.abs(high_db[in_band, 0, 0] - default_db[in_band, 0, 0]).max(),
    }


def measure(folder, modes=False):
    found = figures(load(os.path.join(folder, "sparam.s2p")))
    if modes:
        found.update(mode_figures(load(os.path.join(folder, "sparam_default.s2p")),
                                  load(os.path.join(folder, "sparam_high.s2p"))))
    return found


def main():
    arguments = parser("S-parameter figures from sparam.s2p")
    arguments.add_argument("--modes", action="store_true",
                           help="also the step and S11 shift from sparam_default.s2p and sparam_high.s2p")
    options = arguments.parse_args()
    report(lambda: measure(run_dir(options), options.modes))


if __name__ == "__main__":
    main()

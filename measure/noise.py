"""Noise figure at 25 GHz from the noise bench (noise.txt, input-referred noise density)."""

import os

import numpy as np

from measure.common import MeasureError, parser, read_table, report, run_dir

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
FREQUENCY = 25e9

# widest pair of points we interpolate across
MAX_GAP = 1e9


def noise_figure_db(frequency, inoise, temp_c, at=FREQUENCY):
    """NF in dB at `at`, referred to 290 K, from the input noise density in V/sqrt(Hz).

    The source resistor sits at the simulation temperature, so its own noise
    4 k T Rs is taken out before the excess is referred to 4 k T0 Rs.
    """
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies are not strictly increasing")
    if np.any(inoise <= 0):
        raise MeasureError("input noise density is zero or negative")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at / 1e9:g} GHz is outside the noise sweep "
                           f"({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    above = int(np.searchsorted(frequency, at))
    below = above if frequency[above] == at else above - 1
    if frequency[above] - frequency[below] > MAX_GAP:
        raise MeasureError(f"noise points around {at / 1e9:g} GHz are "
                           f"{(frequency[above] - frequency[below]) / 1e9:g} GHz apart")

    temperature = temp_c + 273.15
    if temperature <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    density = np.interp(at, frequency[below:above + 1], inoise[below:above + 1] ** 2)
    source = 4 * BOLTZMANN * temperature * RS
    factor = 1 + (density - source) / (4 * BOLTZMANN * T0 * RS)

    # ngspice prints 9 digits, so allow rounding just below the source's own noise
    if density < source * (1 - 1e-6):
        raise MeasureError(f"input noise {density:.4g} V^2/Hz is below the {RS:g} ohm source's own "
                           f"{source:.4g} V^2/Hz at {temp_c} C (wrong source or temperature?)")
    return 10 * np.log10(max(factor, 1.0))


def measure(folder, temp_c):
    path = os.path.join(folder, "noise.txt")
    table = read_table(path, ["frequency", "inoise_spectrum"])
    return {"nf_db": noise_figure_db(table["frequency"], table["inoise_spectrum"], temp_c)}


def main():
    arguments = parser("Noise figure at 25 GHz from noise.txt")
    arguments.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"),
                           help="simulation temperature in C (default $SIGNOFF_TEMP)")
    options = arguments.parse_args()

    def compute():
        if options.temp is None:
            raise MeasureError("no temperature: give --temp or set SIGNOFF_TEMP")
        return measure(run_dir(options), float(options.temp))

    report(compute)


if __name__ == "__main__":
    main()

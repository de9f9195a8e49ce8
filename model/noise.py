"""Noise parameters from ngspice's .sp, referred to 290 K."""

import numpy as np

from measure.common import MeasureError

T0 = 290.0
Z0 = 50.0
KELVIN = 273.15

# ngspice's NF against 50 ohm and the one rebuilt from NFmin, Rn and SOpt must agree this well
CONSISTENCY_DB = 0.02


def to_290(factor, temp_c):
    """Noise factor referred to 290 K from one that ngspice referred to the circuit temperature."""
    temperature = temp_c + KELVIN
    if temperature <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    return 1 + (np.asarray(factor) - 1) * temperature / T0


def db(factor):
    return 10 * np.log10(factor)


def factor(decibels):
    return 10 ** (np.asarray(decibels) / 10)


class NoiseParameters:
    """Fmin, Rn and Gamma_opt over frequency, referred to 290 K."""

    def __init__(self, frequency, nf_db, nfmin_db, rn, gamma_opt, temp_c, source="noise data"):
        self.frequency = np.asarray(frequency, dtype=float)
        self.temp_c = temp_c
        if np.any(np.asarray(rn) <= 0):
            raise MeasureError(f"{source}: Rn is zero or negative")
        if np.any(np.asarray(nfmin_db) < 0) or np.any(np.asarray(nf_db) < np.asarray(nfmin_db) - 1e-6):
            raise MeasureError(f"{source}: NF below NFmin or NFmin below 0 dB")
        if np.any(np.abs(gamma_opt) >= 1):
            raise MeasureError(f"{source}: |Gamma_opt| is 1 or more")
        self.fmin = to_290(factor(nfmin_db), temp_c)
        self.rn = np.asarray(rn) * (temp_c + KELVIN) / T0
        self.gamma_opt = np.asarray(gamma_opt, dtype=complex)
        self.nf50_db = db(to_290(factor(nf_db), temp_c))

        rebuilt = db(self.factor(0.0))
        worst = np.max(np.abs(rebuilt - self.nf50_db))
        if worst > CONSISTENCY_DB:
            raise MeasureError(f"{source}: NF against 50 ohm and NF from NFmin, Rn and SOpt differ by "
                               f"{worst:.3f} dB (garbled data?)")

    def factor(self, gamma_source):
        """Noise factor at every frequency for a source reflection coefficient."""
        gamma_source = np.asarray(gamma_source, dtype=complex)
        return self.fmin + 4 * self.rn / Z0 * np.abs(gamma_source - self.gamma_opt) ** 2 / (
            (1 - np.abs(gamma_source) ** 2) * np.abs(1 + self.gamma_opt) ** 2)

    def at(self, hertz, values):
        if not self.frequency[0] <= hertz <= self.frequency[-1]:
            raise MeasureError(f"{hertz / 1e9:g} GHz is outside the noise sweep")
        return float(np.interp(hertz, self.frequency, values))

    def nf50_at(self, hertz):
        return self.at(hertz, self.nf50_db)

    def circles(self, hertz, steps_db):
        """Centre and radius on the source's Smith chart of NF = NFmin + step."""
        index = int(np.argmin(np.abs(self.frequency - hertz)))
        if abs(self.frequency[index] - hertz) > 1e3:
            raise MeasureError(f"no noise point at {hertz / 1e9:g} GHz")
        fmin, rn, gamma = self.fmin[index], self.rn[index], self.gamma_opt[index]
        rows = []
        for step in steps_db:
            level = fmin * 10 ** (step / 10)
            n = (level - fmin) / (4 * rn / Z0) * abs(1 + gamma) ** 2
            centre = gamma / (n + 1)
            radius = np.sqrt(n * (n + 1 - abs(gamma) ** 2)) / (n + 1)
            rows.append((db(level), centre, radius))
        return rows

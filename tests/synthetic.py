"""Known signals and networks for the measurement tests, written in ngspice's output formats."""

import numpy as np

Z0 = 50.0
BOLTZMANN = 1.380649e-23


def write_table(path, columns):
    """Write columns the way `wrdata` does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in data:
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")


def write_s2p(path, frequency, s, reference=Z0):
    """Write a two-port Touchstone file the way ngspice `wrs2p` does (S11 S21 S12 S22, RI)."""
    with open(path, "w") as handle:
        handle.write("!2-port S-parameter file\n!Title: synthetic\n")
        handle.write(f"# Hz S RI R {reference:g}\n")
        handle.write("!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22\n")
        for f, matrix in zip(frequency, s):
            values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
            fields = [f"{f:e}"] + [f"{part:e}" for value in values for part in (value.real, value.imag)]
            handle.write(" " + "   ".join(fields) + "  \n")


def abcd_to_s(a, b, c, d, z0=Z0):
    """S matrices (N x 2 x 2) of a two-port given by its ABCD parameters."""
    delta = a + b / z0 + c * z0 + d
    s = np.empty((np.size(a), 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / delta
    s[:, 0, 1] = 2 * (a * d - b * c) / delta
    s[:, 1, 0] = 2 / delta
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / delta
    return s


def series_rlc_shunt_c(frequency, r=20.0, l=0.3e-9, c=0.2e-12, shunt=50e-15):
    """Series R-L-C from port 1 to port 2, then a shunt capacitor at port 2.

    The shunt capacitor makes the network asymmetric, so swapped ports show
    in S11 against S22.
    """
    w = 2 * np.pi * np.asarray(frequency)
    z = r + 1j * w * l + 1 / (1j * w * c)
    y = 1j * w * shunt
    one = np.ones_like(w)
    return abcd_to_s(one + z * y, z, y, one)


def uniform_band_grid(start=1e9, stop=60e9, points=591):
    return np.linspace(start, stop, points)


def tone_amplitude(pin_dbm, resistance=Z0):
    """Peak voltage across a matched input for an available power per tone."""
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (pin_dbm / 10))


def jittered_time(stop, step=2e-12, seed=1):
    """Non-uniform time points from 0 to `stop`, steps between 0.5 and 1.5 times `step`."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def cubic_two_tone(time, pin_dbm, a1, a3, tones=(25.0e9, 25.4e9)):
    """Output of y = a1 x + a3 x^3 driven by two equal tones of `pin_dbm` each."""
    amplitude = tone_amplitude(pin_dbm)
    x = amplitude * sum(np.cos(2 * np.pi * f * time) for f in tones)
    return a1 * x + a3 * x ** 3


def lines(time, amplitudes):
    """Sum of cosines, {frequency: peak amplitude}, with unrelated phases."""
    return sum(a * np.cos(2 * np.pi * f * time + 0.7 * n) for n, (f, a) in enumerate(amplitudes.items()))


def ramp(time, centre, low, high, edge=50e-12):
    """Logic edge from `low` to `high`, linear over `edge`, crossing half swing at `centre`."""
    position = np.clip((time - centre) / edge + 0.5, 0, 1)
    return low + (high - low) * position


def wakeup_record(time, enable=2e-9, tau=4e-9, start_ratio=0.01, final_dbm=-25.0,
                  ready_delay=12e-9, vddd=1.2):
    """One wake-up: the 25 GHz output envelope rises from `start_ratio` of its final value
    with time constant `tau` once EN rises, and READY follows `ready_delay` later."""
    final = tone_amplitude(final_dbm)
    after = np.clip(time - enable, 0, None)
    envelope = np.where(time < enable, start_ratio * final,
                        final * (1 - (1 - start_ratio) * np.exp(-after / tau)))
    rfout = envelope * np.cos(2 * np.pi * 25e9 * time + 0.3) + 0.05
    en = ramp(time, enable, 0.0, vddd)
    if ready_delay is None:
        ready = np.zeros_like(time)
    else:
        ready = ramp(time, enable + ready_delay, 0.0, vddd)
    return {"time": time, "v(rfout)": rfout, "v(en)": en, "v(ready)": ready}


def settle_time(tau=4e-9, start_ratio=0.01, tolerance_db=1.0):
    """Time after EN at which the exponential envelope enters -1 dB of its final value."""
    return tau * np.log((1 - start_ratio) / (1 - 10 ** (-tolerance_db / 20)))


def mode_record(time, rise=3e-9, fall=35e-9, default_dbm=-25.0, high_dbm=-13.0, tau_rise=1e-9,
                tau_fall=2e-9, power_default=8e-3, power_high=10e-3, vddd=1.2):
    """HG high from `rise` to `fall`: the 25 GHz output envelope moves exponentially to each
    mode's level, and the power steps between modes with a ripple at twice the carrier."""
    default, high = tone_amplitude(default_dbm), tone_amplitude(high_dbm)
    after_rise = np.clip(time - rise, 0, None)
    raised = high + (default - high) * np.exp(-after_rise / tau_rise)
    at_fall = high + (default - high) * np.exp(-(fall - rise) / tau_rise)
    lowered = default + (at_fall - default) * np.exp(-np.clip(time - fall, 0, None) / tau_fall)
    envelope = np.where(time < rise, default, np.where(time < fall, raised, lowered))

    rfout = envelope * np.cos(2 * np.pi * 25e9 * time + 0.3) + 0.05
    hg = ramp(time, rise, 0.0, vddd) - ramp(time, fall, 0.0, vddd)
    in_high = (time >= rise) & (time < fall)
    power = np.where(in_high, power_high, power_default) * (1 + 0.2 * np.sin(2 * np.pi * 50e9 * time))
    return {"time": time, "v(rfout)": rfout, "v(hg)": hg, "power": power}


def step_settle_time(tau, ratio, tolerance_db=1.0):
    """Time at which an envelope moving exponentially from `ratio` times its final value
    comes within `tolerance_db` of it, from below or above."""
    bound = 10 ** (np.sign(ratio - 1) * tolerance_db / 20)
    return tau * np.log((ratio - 1) / (bound - 1))

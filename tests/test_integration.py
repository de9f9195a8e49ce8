import numpy as np
import pytest

from conftest import figures
from measure import integration, sparam
from measure.common import MeasureError
from synthetic import series_rlc_shunt_c, write_s2p


def db(x):
    return 20 * np.log10(np.abs(x))


def grid():
    return np.linspace(0.5e9, 60e9, 596)


def amplifier(frequency, gain=4.0, reverse=0.01, s11=0.2, s22=0.3):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, reverse, gain, s22
    return s


def test_port_returned_through_inductor_matches_analytic(ngspice_case):
    # a port whose return is not node 0 must see the return inductance in series
    folder = ngspice_case("shared_return.sp")
    network = sparam.load(str(folder / "integration.s2p"))
    analytic = series_rlc_shunt_c(network.f)
    assert network.f[0] == pytest.approx(0.5e9) and network.f.size == 596
    assert np.abs(network.s - analytic).max() < 1e-5

    measured = integration.measure(str(folder))
    band = (network.f >= 23.5e9 - 1) & (network.f <= 26.5e9 + 1)
    assert measured["s21_min_db"] == pytest.approx(db(analytic[band, 1, 0]).min(), abs=1e-3)
    assert measured["s11_max_db"] == pytest.approx(db(analytic[band, 0, 0]).max(), abs=1e-3)


def test_mu_counts_down_to_half_a_gigahertz(tmp_path):
    frequency = grid()
    s = amplifier(frequency, gain=2.0, reverse=0.05)
    s[0, 0, 1] *= 8.0
    write_s2p(tmp_path / "integration.s2p", frequency, s)
    measured = integration.measure(str(tmp_path))
    assert measured["mu_min"] == pytest.approx(sparam.edwards_sinsky_mu(s[:1])[0], abs=1e-4)
    assert measured["mu_min"] < sparam.edwards_sinsky_mu(s[1:]).min() - 0.1
    assert measured["mu_min_ghz"] == pytest.approx(0.5)


def test_sweep_from_one_gigahertz_fails(tmp_path):
    frequency = np.linspace(1e9, 60e9, 591)
    write_s2p(tmp_path / "integration.s2p", frequency, amplifier(frequency))
    with pytest.raises(MeasureError, match="stability span"):
        integration.measure(str(tmp_path))


def test_cli_prints_figures(tmp_path, run_cli):
    frequency = grid()
    write_s2p(tmp_path / "integration.s2p", frequency, amplifier(frequency))
    result = run_cli("integration", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"s21_min_db", "s11_max_db", "mu_min", "mu_min_ghz"}
    assert values["s21_min_db"] == pytest.approx(db(4.0), abs=1e-4)


def test_cli_fails_without_file(tmp_path, run_cli):
    result = run_cli("integration", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "integration.s2p" in result.stderr

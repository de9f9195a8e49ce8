import numpy as np
import pytest

from conftest import figures
from measure import sparam
from measure.common import MeasureError
from synthetic import series_rlc_shunt_c, uniform_band_grid, write_s2p


def db(x):
    return 20 * np.log10(np.abs(x))


def expected_figures(frequency, s):
    band = (frequency >= 23.5e9 - 1) & (frequency <= 26.5e9 + 1)
    return {
        "s21_min_db": db(s[band, 1, 0]).min(),
        "s11_max_db": db(s[band, 0, 0]).max(),
        "s12_max_db": db(s[band, 0, 1]).max(),
        "s22_max_db": db(s[band, 1, 1]).max(),
        "mu_min": sparam.edwards_sinsky_mu(s).min(),
    }


def test_rlc_through_ngspice_matches_analytic(ngspice_case):
    folder = ngspice_case("rlc_twoport.sp")
    network = sparam.load(str(folder / "sparam.s2p"))
    analytic = series_rlc_shunt_c(network.f)
    assert network.f.size == 591
    assert np.abs(network.s - analytic).max() < 1e-5

    measured = sparam.measure(str(folder))
    for name, value in expected_figures(network.f, analytic).items():
        assert measured[name] == pytest.approx(value, abs=1e-3), name
    assert measured["s21_db_25ghz"] == pytest.approx(db(series_rlc_shunt_c([25e9])[0, 1, 0]), abs=1e-3)


@pytest.mark.xfail(strict=True, reason="this network's mu is exactly 1 in theory, and the 7 significant "
                   "digits that wrs2p writes put it about 2e-7 below 1 near 3.8 GHz")
def test_passive_network_through_ngspice_is_stable(ngspice_case):
    folder = ngspice_case("rlc_twoport.sp")
    assert sparam.measure(str(folder))["mu_min"] >= 1


def test_swapped_ports_show(tmp_path):
    frequency = uniform_band_grid()
    s = series_rlc_shunt_c(frequency)
    write_s2p(tmp_path / "sparam.s2p", frequency, s[:, ::-1, ::-1])
    swapped = sparam.measure(str(tmp_path))
    assert abs(swapped["s11_max_db"] - expected_figures(frequency, s)["s11_max_db"]) > 0.5
    assert swapped["s22_max_db"] == pytest.approx(expected_figures(frequency, s)["s11_max_db"], abs=1e-4)


def test_mu_of_known_networks():
    # matched attenuator: mu = 1 / |S21 S12|
    attenuator = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    assert sparam.edwards_sinsky_mu(attenuator)[0] == pytest.approx(4.0)

    # unilateral amplifier: mu = 1 / |S22| whatever S11 and S21
    amplifier = np.array([[[0.5j, 0], [4, 0.8]]], dtype=complex)
    assert sparam.edwards_sinsky_mu(amplifier)[0] == pytest.approx(1.25)

    # port 2 terminated in a negative resistance is unstable
    unstable = np.array([[[0.1, 0.05], [3, 1.2]]], dtype=complex)
    assert sparam.edwards_sinsky_mu(unstable)[0] < 1


def amplifier(frequency, gain=4.0, reverse=0.01, s11=0.2, s22=0.3):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, reverse, gain, s22
    return s


def with_dip(frequency, s, row, column, at, factor):
    s = s.copy()
    s[np.argmin(np.abs(frequency - at)), row, column] *= factor
    return s


@pytest.mark.parametrize("at", [23.5e9, 26.5e9])
@pytest.mark.parametrize("row, column, factor, name", [
    (1, 0, 0.5, "s21_min_db"),
    (0, 0, 2.0, "s11_max_db"),
    (0, 1, 3.0, "s12_max_db"),
    (1, 1, 2.0, "s22_max_db"),
])
def test_band_worst_at_either_edge(tmp_path, at, row, column, factor, name):
    frequency = uniform_band_grid()
    s = with_dip(frequency, amplifier(frequency), row, column, at, factor)
    # a worse value just outside the band must not count
    s = with_dip(frequency, s, row, column, at + (-0.1e9 if at < 25e9 else 0.1e9), factor ** 2)
    write_s2p(tmp_path / "sparam.s2p", frequency, s)
    measured = sparam.measure(str(tmp_path))
    base = db(amplifier(frequency)[0, row, column])
    assert measured[name] == pytest.approx(base + db(factor), abs=1e-4)


def test_non_reciprocal_columns_are_read_in_order(tmp_path):
    frequency = uniform_band_grid()
    write_s2p(tmp_path / "sparam.s2p", frequency, amplifier(frequency))
    measured = sparam.measure(str(tmp_path))
    assert measured["s21_min_db"] == pytest.approx(db(4.0), abs=1e-4)
    assert measured["s12_max_db"] == pytest.approx(db(0.01), abs=1e-4)
    assert measured["s11_max_db"] == pytest.approx(db(0.2), abs=1e-4)
    assert measured["s22_max_db"] == pytest.approx(db(0.3), abs=1e-4)


@pytest.mark.parametrize("at", [1e9, 60e9])
def test_mu_minimum_at_either_end(tmp_path, at):
    frequency = uniform_band_grid()
    s = amplifier(frequency, gain=2.0, reverse=0.05)
    s = with_dip(frequency, s, 0, 1, at, 8.0)
    write_s2p(tmp_path / "sparam.s2p", frequency, s)
    measured = sparam.measure(str(tmp_path))
    assert measured["mu_min"] == pytest.approx(sparam.edwards_sinsky_mu(s).min(), abs=1e-4)
    assert measured["mu_min"] < sparam.edwards_sinsky_mu(s[1:-1]).min() - 0.1


@pytest.mark.parametrize("start, stop, points", [
    (1e9, 26.4e9, 255),   # stops short of the upper band edge
    (23.6e9, 60e9, 365),  # starts above the lower band edge
    (2e9, 60e9, 581),     # band covered, stability span not
    (1e9, 59e9, 581),
    (1e9, 60e9, 296),     # 200 MHz steps
])
def test_truncated_or_coarse_sweep_fails(tmp_path, start, stop, points):
    frequency = np.linspace(start, stop, points)
    write_s2p(tmp_path / "sparam.s2p", frequency, amplifier(frequency))
    with pytest.raises(MeasureError):
        sparam.measure(str(tmp_path))


def test_wrong_reference_impedance_fails(tmp_path):
    frequency = uniform_band_grid()
    write_s2p(tmp_path / "sparam.s2p", frequency, amplifier(frequency), reference=75)
    with pytest.raises(MeasureError, match="reference impedance"):
        sparam.measure(str(tmp_path))


def test_cli_prints_figures(tmp_path, run_cli):
    frequency = uniform_band_grid()
    write_s2p(tmp_path / "sparam.s2p", frequency, amplifier(frequency))
    result = run_cli("sparam", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"s21_min_db", "s11_max_db", "s12_max_db",
                                           "s22_max_db", "s21_db_25ghz", "mu_min"}


def garble(path, how):
    lines = path.read_text().splitlines(True)
    if how == "cut_mid_row":
        path.write_text("".join(lines[:300]) + lines[300][:40])
    elif how == "cut_at_row":
        path.write_text("".join(lines[:300]))
    elif how == "text_row":
        path.write_text("".join(lines[:300]) + "simulation aborted\n" + "".join(lines[300:]))
    elif how == "nan":
        fields = lines[300].split()
        fields[3] = "nan"
        path.write_text("".join(lines[:300]) + " ".join(fields) + "\n" + "".join(lines[301:]))
    elif how == "empty":
        path.write_text("")
    elif how == "missing":
        path.unlink()


def bad_file(folder, how):
    frequency = uniform_band_grid()
    path = folder / "sparam.s2p"
    write_s2p(path, frequency, amplifier(frequency))
    garble(path, how)


@pytest.mark.parametrize("how", ["cut_mid_row", "cut_at_row", "text_row", "nan", "empty", "missing"])
def test_bad_file_fails(tmp_path, how):
    bad_file(tmp_path, how)
    with pytest.raises(MeasureError):
        sparam.measure(str(tmp_path))


@pytest.mark.parametrize("how", ["cut_mid_row", "missing"])
def test_cli_fails_on_bad_file(tmp_path, run_cli, how):
    bad_file(tmp_path, how)
    result = run_cli("sparam", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sparam.s2p" in result.stderr or "sweep" in result.stderr


def test_cli_fails_without_folder(run_cli):
    result = run_cli("sparam")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_modes_give_step_and_s11_shift(tmp_path, run_cli):
    frequency = uniform_band_grid()
    default = amplifier(frequency)
    high = default.copy()
    high[:, 1, 0] *= 10 ** (12.0 / 20)
    band = (frequency >= 23.5e9) & (frequency <= 26.5e9)
    # S11 of the high-gain mode 2 dB up at one in-band point only
    index = np.nonzero(band)[0][5]
    high[index, 0, 0] *= 10 ** (2.0 / 20)
    write_s2p(tmp_path / "sparam.s2p", frequency, default)
    write_s2p(tmp_path / "sparam_default.s2p", frequency, default)
    write_s2p(tmp_path / "sparam_high.s2p", frequency, high)
    result = run_cli("sparam", "--modes", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["step_db"] == pytest.approx(12.0, abs=1e-3)
    assert found["s11_shift_db"] == pytest.approx(2.0, abs=1e-3)


def test_modes_swapped_give_negative_step(tmp_path):
    frequency = uniform_band_grid()
    default = amplifier(frequency)
    high = default.copy()
    high[:, 1, 0] *= 10 ** (12.0 / 20)
    found = sparam.mode_figures(_network(tmp_path, "a", frequency, high),
                                _network(tmp_path, "b", frequency, default))
    assert found["step_db"] == pytest.approx(-12.0, abs=1e-3)


def _network(folder, name, frequency, s):
    path = folder / f"{name}.s2p"
    write_s2p(path, frequency, s)
    return sparam.load(str(path))


def test_modes_missing_file_fails(tmp_path, run_cli):
    frequency = uniform_band_grid()
    write_s2p(tmp_path / "sparam.s2p", frequency, amplifier(frequency))
    write_s2p(tmp_path / "sparam_default.s2p", frequency, amplifier(frequency))
    result = run_cli("sparam", "--modes", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert "sparam_high.s2p" in result.stderr

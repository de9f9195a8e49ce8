import numpy as np
import pytest

from conftest import figures
from measure import noise
from measure.common import MeasureError
from synthetic import BOLTZMANN, write_table

RS = 50.0


def source_noise(kelvin):
    return 4 * BOLTZMANN * kelvin * RS


def write_noise(path, density, frequency=None):
    if frequency is None:
        frequency = np.linspace(24e9, 26e9, 21)
    density = np.broadcast_to(density, frequency.shape)
    write_table(path / "noise.txt", {"frequency": frequency, "inoise_spectrum": np.sqrt(density)})


def test_noiseless_amplifier_is_0_db():
    frequency = np.linspace(24e9, 26e9, 21)
    inoise = np.full(21, np.sqrt(source_noise(290.0)))
    assert noise.noise_figure_db(frequency, inoise, 290.0 - 273.15) == pytest.approx(0.0, abs=1e-9)


def test_known_excess_at_290_k():
    # the amplifier adds as much noise as the source: F = 2
    frequency = np.linspace(24e9, 26e9, 21)
    inoise = np.full(21, np.sqrt(2 * source_noise(290.0)))
    assert noise.noise_figure_db(frequency, inoise, 16.85) == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_temperature_is_used():
    # at 300 K the source's own noise is 4 k 300 Rs and the excess is referred to 290 K
    frequency = np.linspace(24e9, 26e9, 21)
    inoise = np.full(21, np.sqrt(2 * source_noise(300.0)))
    expected = 10 * np.log10(1 + 300.0 / 290.0)
    assert noise.noise_figure_db(frequency, inoise, 300.0 - 273.15) == pytest.approx(expected, abs=1e-6)
    assert abs(noise.noise_figure_db(frequency, inoise, 16.85) - expected) > 0.05


def test_value_at_25_ghz_is_interpolated():
    # excess rises linearly with frequency, F = 2 exactly at 25 GHz, between grid points
    frequency = np.array([24.0e9, 24.95e9, 25.15e9, 26.0e9])
    excess = source_noise(290.0) * (1 + (frequency - 25e9) / 1e9)
    inoise = np.sqrt(source_noise(290.0) + excess)
    assert noise.noise_figure_db(frequency, inoise, 16.85) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_resistor_deck_through_ngspice(ngspice_case):
    # 50 ohm shunt resistor at 290 K behind a 50 ohm source: F = 2
    folder = ngspice_case("resistor_noise.sp")
    assert noise.measure(str(folder), 16.85)["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)


@pytest.mark.parametrize("frequency", [
    np.linspace(24e9, 24.9e9, 10),   # stops below 25 GHz
    np.linspace(25.1e9, 26e9, 10),   # starts above 25 GHz
    np.array([20e9, 30e9]),          # brackets 25 GHz from too far away
])
def test_25_ghz_not_covered_fails(frequency):
    inoise = np.full(frequency.size, np.sqrt(2 * source_noise(290.0)))
    with pytest.raises(MeasureError):
        noise.noise_figure_db(frequency, inoise, 16.85)


def test_noise_below_source_fails():
    frequency = np.linspace(24e9, 26e9, 21)
    inoise = np.full(21, np.sqrt(source_noise(290.0) / 2))
    with pytest.raises(MeasureError, match="below"):
        noise.noise_figure_db(frequency, inoise, 16.85)


def test_cli_uses_signoff_temp(tmp_path, run_cli):
    write_noise(tmp_path, 2 * source_noise(300.0))
    result = run_cli("noise", SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="26.85")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"nf_db": pytest.approx(10 * np.log10(1 + 300 / 290), abs=1e-4)}


def test_cli_fails_without_temperature(tmp_path, run_cli):
    write_noise(tmp_path, 2 * source_noise(290.0))
    result = run_cli("noise", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_TEMP" in result.stderr


BAD_FILES = [
    "",
    " frequency       inoise_spectrum\n",
    " frequency       onoise_spectrum\n 2.4e10 1e-9\n 2.6e10 1e-9\n",
    " frequency       inoise_spectrum\n 2.4e10 1e-9\n 2.5e10\n 2.6e10 1e-9\n",
    " frequency       inoise_spectrum\n 2.4e10 1e-9\n 2.5e10 nan\n 2.6e10 1e-9\n",
    " frequency       inoise_spectrum\n 2.4e10 1e-9\n 2.5e10 1.0e-9x\n 2.6e10 1e-9\n",
    None,
]


@pytest.mark.parametrize("content", BAD_FILES)
def test_bad_file_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "noise.txt").write_text(content)
    with pytest.raises(MeasureError, match="noise.txt"):
        noise.measure(str(tmp_path), 27.0)


@pytest.mark.parametrize("content", [BAD_FILES[3], BAD_FILES[-1]])
def test_cli_fails_on_bad_file(tmp_path, run_cli, content):
    if content is not None:
        (tmp_path / "noise.txt").write_text(content)
    result = run_cli("noise", "--dir", str(tmp_path), "--temp", "27")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise.txt" in result.stderr

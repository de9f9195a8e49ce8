import numpy as np
import pytest

from conftest import figures
from measure import mode
from measure.common import MeasureError
from synthetic import jittered_time, mode_record, step_settle_time, write_table

FIGURES = {"power_default_mw", "power_high_mw", "gain_default_db", "gain_high_db", "step_db",
           "mode_rise_ns", "mode_fall_ns", "mode_settle_ns"}


def record(stop=67e-9, **shape):
    return mode_record(jittered_time(stop), **shape)


def measure_record(stop=67e-9, **shape):
    columns = record(stop, **shape)
    return mode.change(columns["time"], columns["v(rfout)"], columns["v(hg)"], columns["power"])


def write_record(folder, stop=67e-9, **shape):
    write_table(folder / "mode.txt", record(stop, **shape))


def test_known_settling_both_ways():
    # 12 dB up with tau 1 ns, then down with tau 2 ns
    measured = measure_record()
    rise = step_settle_time(1e-9, 10 ** (-12 / 20)) * 1e9
    fall = step_settle_time(2e-9, 10 ** (12 / 20)) * 1e9
    assert measured["mode_rise_ns"] == pytest.approx(rise, abs=0.01)
    assert measured["mode_fall_ns"] == pytest.approx(fall, abs=0.01)
    assert measured["mode_settle_ns"] == pytest.approx(fall, abs=0.01)


@pytest.mark.parametrize("taus", [(2.5e-9, 1e-9), (1e-9, 2.5e-9)])
def test_worst_of_both_records_in_either_order(taus):
    tau_rise, tau_fall = taus
    measured = measure_record(tau_rise=tau_rise, tau_fall=tau_fall)
    rise = step_settle_time(tau_rise, 10 ** (-12 / 20)) * 1e9
    fall = step_settle_time(tau_fall, 10 ** (12 / 20)) * 1e9
    assert measured["mode_rise_ns"] == pytest.approx(rise, abs=0.01)
    assert measured["mode_fall_ns"] == pytest.approx(fall, abs=0.01)
    assert measured["mode_settle_ns"] == pytest.approx(max(rise, fall), abs=0.01)


@pytest.mark.parametrize("levels", [(-25.0, -13.0), (-30.0, -16.5), (-20.0, -22.0)])
def test_gains_and_step(levels):
    default_dbm, high_dbm = levels
    measured = measure_record(default_dbm=default_dbm, high_dbm=high_dbm)
    assert measured["gain_default_db"] == pytest.approx(default_dbm + 40, abs=0.01)
    assert measured["gain_high_db"] == pytest.approx(high_dbm + 40, abs=0.01)
    assert measured["step_db"] == pytest.approx(high_dbm - default_dbm, abs=0.01)


def test_power_over_whole_periods():
    measured = measure_record(power_default=7.5e-3, power_high=9.25e-3)
    assert measured["power_default_mw"] == pytest.approx(7.5, abs=1e-3)
    assert measured["power_high_mw"] == pytest.approx(9.25, abs=1e-3)


def test_rc_gain_switch_through_ngspice(ngspice_case):
    # gain 15 dB times 1 + 3 v(control) / 1.2, where control follows HG through 2 ns
    folder = ngspice_case("rc_mode.sp")
    measured = mode.measure(str(folder))
    assert measured["mode_rise_ns"] == pytest.approx(step_settle_time(2e-9, 0.25) * 1e9, abs=0.01)
    assert measured["mode_fall_ns"] == pytest.approx(step_settle_time(2e-9, 4.0) * 1e9, abs=0.01)
    assert measured["gain_default_db"] == pytest.approx(15.0, abs=0.01)
    assert measured["step_db"] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert measured["power_default_mw"] == pytest.approx(8.0, abs=1e-3)
    assert measured["power_high_mw"] == pytest.approx(10.0, abs=1e-3)


def test_cli_prints_figures(tmp_path, run_cli):
    write_record(tmp_path)
    result = run_cli("mode", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == FIGURES
    assert values["step_db"] == pytest.approx(12.0, abs=0.01)


def test_disturbance_in_final_window_fails():
    # 2.3 dB up for 0.5 ns, 25 ns after HG rises and inside the last 10 ns of its record
    columns = record()
    burst = (columns["time"] > 28e-9) & (columns["time"] < 28.5e-9)
    rfout = columns["v(rfout)"] * np.where(burst, 1.3, 1.0)
    with pytest.raises(MeasureError, match="before the record ends"):
        mode.change(columns["time"], rfout, columns["v(hg)"], columns["power"])


@pytest.mark.parametrize("stop", [60e-9, 40e-9])
def test_short_record_after_fall_fails(stop):
    with pytest.raises(MeasureError, match="after HG falls is"):
        measure_record(stop=stop)


def test_short_record_before_fall_fails():
    with pytest.raises(MeasureError, match="after HG rises is"):
        measure_record(fall=30e-9)


def test_hg_never_falling_fails():
    with pytest.raises(MeasureError, match="HG never falls"):
        measure_record(fall=80e-9)


def test_hg_stuck_fails():
    columns = record()
    with pytest.raises(MeasureError, match="HG never switches"):
        mode.change(columns["time"], columns["v(rfout)"], 0 * columns["v(hg)"], columns["power"])


def test_hg_starting_high_fails():
    columns = record()
    with pytest.raises(MeasureError, match="HG starts high"):
        mode.change(columns["time"], columns["v(rfout)"], 1.2 - columns["v(hg)"], columns["power"])


def test_negative_power_fails():
    columns = record()
    with pytest.raises(MeasureError, match="power"):
        mode.change(columns["time"], columns["v(rfout)"], columns["v(hg)"], -columns["power"])


def test_coarse_time_step_fails():
    time = np.arange(0, 67e-9, 6e-12)
    columns = mode_record(time)
    with pytest.raises(MeasureError, match="time step"):
        mode.change(time, columns["v(rfout)"], columns["v(hg)"], columns["power"])


def bad_file(tmp_path, how):
    write_record(tmp_path)
    path = tmp_path / "mode.txt"
    lines = path.read_text().splitlines(True)
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "cut_mid_row":
        path.write_text("".join(lines[:-1]) + lines[-1][:40])
    elif how == "cut_at_row":
        path.write_text("".join(lines[:len(lines) // 2]))
    elif how == "no_power":
        path.write_text(lines[0].replace("power", "energy") + "".join(lines[1:]))
    elif how == "text_row":
        path.write_text("".join(lines[:500]) + " doAnalyses: TRAN:  Timestep too small\n")
    elif how == "short_number":
        fields = lines[800].split()
        fields[1] = fields[1][:6] + fields[1][-4:]
        lines[800] = " " + "  ".join(fields) + " \n"
        path.write_text("".join(lines))


@pytest.mark.parametrize("how", ["missing", "empty", "cut_mid_row", "cut_at_row", "no_power",
                                 "text_row", "short_number"])
def test_bad_file_fails(tmp_path, how):
    bad_file(tmp_path, how)
    with pytest.raises(MeasureError, match="mode.txt"):
        mode.measure(str(tmp_path))


@pytest.mark.parametrize("how", ["missing", "cut_mid_row"])
def test_cli_fails_on_bad_file(tmp_path, run_cli, how):
    bad_file(tmp_path, how)
    result = run_cli("mode", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "mode.txt" in result.stderr

import numpy as np
import pytest

from conftest import figures
from measure import wakeup
from measure.common import MeasureError
from synthetic import jittered_time, settle_time, tone_amplitude, wakeup_record, write_table


def write_record(folder, tag, stop=42e-9, **shape):
    record = wakeup_record(jittered_time(stop), **shape)
    write_table(folder / f"wakeup_{tag}.txt", record)
    return record


def measure_record(stop=42e-9, **shape):
    record = wakeup_record(jittered_time(stop), **shape)
    return wakeup.wake(record["time"], record["v(rfout)"], record["v(en)"], record["v(ready)"])


def test_known_exponential_settling():
    measured = measure_record()
    assert measured["settle_ns"] == pytest.approx(settle_time() * 1e9, abs=0.02)
    assert measured["gain_db"] == pytest.approx(15.0, abs=0.02)
    assert measured["ready_ns"] == pytest.approx(12.0, abs=0.005)


def test_settle_scales_with_time_constant():
    measured = measure_record(tau=1.5e-9)
    assert measured["settle_ns"] == pytest.approx(settle_time(tau=1.5e-9) * 1e9, abs=0.02)


def test_cli_with_extra_columns(tmp_path, run_cli):
    record = wakeup_record(jittered_time(42e-9))
    record["v(xcore.ref)"] = np.full(record["time"].size, 0.85)
    write_table(tmp_path / "wakeup_tt.txt", record)
    result = run_cli("wakeup", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"settle_ns", "gain_db", "ready_ns"}
    assert values["settle_ns"] == pytest.approx(settle_time() * 1e9, abs=0.02)


def test_envelope_decaying_to_final_fails():
    # output starts 6 dB high and falls onto its final value
    time = jittered_time(42e-9)
    record = wakeup_record(time, start_ratio=0.01)
    final = tone_amplitude(-25.0)
    envelope = final * (1 + np.exp(-np.clip(time - 2e-9, 0, None) / 4e-9))
    rfout = envelope * np.cos(2 * np.pi * 25e9 * time)
    with pytest.raises(MeasureError, match="not a wake-up from off"):
        wakeup.wake(time, rfout, record["v(en)"], record["v(ready)"])


def test_output_already_on_before_en_fails():
    with pytest.raises(MeasureError, match="not a wake-up from off"):
        measure_record(start_ratio=0.95)


def test_en_falling_fails():
    record = wakeup_record(jittered_time(42e-9))
    with pytest.raises(MeasureError, match="EN starts high"):
        wakeup.wake(record["time"], record["v(rfout)"], 1.2 - record["v(en)"], record["v(ready)"])


def test_en_pulse_fails():
    record = wakeup_record(jittered_time(42e-9))
    en = record["v(en)"] * (record["time"] < 20e-9)
    with pytest.raises(MeasureError, match="EN falls again"):
        wakeup.wake(record["time"], record["v(rfout)"], en, record["v(ready)"])


def test_ready_never_rising_fails():
    with pytest.raises(MeasureError, match="READY never rises"):
        measure_record(ready_delay=None)


def test_record_short_after_settling_fails():
    # settles about 8.8 ns after EN, record ends 15 ns after EN
    with pytest.raises(MeasureError, match="before the record ends"):
        measure_record(stop=17e-9)


def test_record_shorter_than_final_window_fails():
    with pytest.raises(MeasureError, match="final mean"):
        measure_record(stop=10e-9)


def test_coarse_time_step_fails(tmp_path):
    time = np.arange(0, 42e-9, 6e-12)
    record = wakeup_record(time)
    with pytest.raises(MeasureError, match="time step"):
        wakeup.wake(time, record["v(rfout)"], record["v(en)"], record["v(ready)"])


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_files_in_either_order(tmp_path, order):
    # file names sort as a_ then b_, so each order puts the worst record first once
    shapes = {
        "slow": dict(tau=4e-9, final_dbm=-26.0, ready_delay=12e-9),
        "fast": dict(tau=2e-9, final_dbm=-24.0, ready_delay=8e-9),
    }
    for prefix, name in zip("ab", order):
        write_record(tmp_path, f"{prefix}_{name}", **shapes[name])
    measured = wakeup.measure(str(tmp_path))
    assert measured["settle_ns"] == pytest.approx(settle_time(tau=4e-9) * 1e9, abs=0.02)
    assert measured["gain_db"] == pytest.approx(14.0, abs=0.02)
    assert measured["ready_ns"] == pytest.approx(12.0, abs=0.005)


@pytest.mark.parametrize("order", [(3.0, 1.0), (1.0, 3.0)])
def test_summary_picks_worst_in_either_order(order):
    records = {f"r{index}": {"settle_ns": value, "gain_db": 20 - value, "ready_ns": value + 10}
               for index, value in enumerate(order)}
    summary = wakeup.summary(records)
    assert (summary["settle_ns"], summary["gain_db"], summary["ready_ns"]) == (3.0, 17.0, 13.0)


def bad_file(tmp_path, how):
    write_record(tmp_path, "tt")
    path = tmp_path / "wakeup_tt.txt"
    lines = path.read_text().splitlines(True)
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "cut_mid_row":
        path.write_text("".join(lines[:-1]) + lines[-1][:40])
    elif how == "no_ready":
        path.write_text(lines[0].replace("v(ready)", "v(done)") + "".join(lines[1:]))
    elif how == "text_row":
        path.write_text("".join(lines[:500]) + " doAnalyses: TRAN:  Timestep too small\n")
    elif how == "bad_tag":
        path.rename(tmp_path / "wakeup_tt-1.txt")


@pytest.mark.parametrize("how", ["missing", "empty", "cut_mid_row", "no_ready", "text_row", "bad_tag"])
def test_bad_file_fails(tmp_path, how):
    bad_file(tmp_path, how)
    with pytest.raises(MeasureError, match="wakeup_"):
        wakeup.measure(str(tmp_path))


@pytest.mark.parametrize("how", ["missing", "cut_mid_row"])
def test_cli_fails_on_bad_file(tmp_path, run_cli, how):
    bad_file(tmp_path, how)
    result = run_cli("wakeup", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "wakeup_" in result.stderr


def test_rc_envelope_through_ngspice(ngspice_case):
    # envelope 1 - exp(-t / RC), RC = 4 ns: within 1 dB after RC ln(1 / (1 - 10^(-1/20)))
    folder = ngspice_case("rc_wakeup.sp")
    measured = wakeup.measure(str(folder))
    assert measured["settle_ns"] == pytest.approx(settle_time(tau=4e-9, start_ratio=0.0) * 1e9, abs=0.03)
    assert measured["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert measured["ready_ns"] == pytest.approx(12.0, abs=0.005)


# supply bench: the missed-edge record

def test_missed_edge_with_late_ready_passes(tmp_path):
    write_record(tmp_path, "missed_edge", ready_delay=12.3e-9)
    measured = wakeup.measure(str(tmp_path))
    assert measured["ready_ns"] == pytest.approx(12.3, abs=0.005)


@pytest.mark.parametrize("ready_delay", [8e-9, 11e-9])
def test_missed_edge_caught_fails(tmp_path, ready_delay):
    write_record(tmp_path, "missed_edge", ready_delay=ready_delay)
    with pytest.raises(MeasureError, match="first gated edge was caught"):
        wakeup.measure(str(tmp_path))


def test_missed_edge_caught_fails_on_cli(tmp_path, run_cli):
    write_record(tmp_path, "missed_edge", ready_delay=8e-9)
    result = run_cli("wakeup", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "wakeup_missed_edge" in result.stderr and "EN's offset" in result.stderr


def test_early_ready_passes_outside_missed_edge(tmp_path):
    # the wakeup bench's own phases may catch the first edge
    write_record(tmp_path, "phase1p8", ready_delay=8e-9)
    measured = wakeup.measure(str(tmp_path))
    assert measured["ready_ns"] == pytest.approx(8.0, abs=0.005)

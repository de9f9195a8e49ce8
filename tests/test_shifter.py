import numpy as np
import pytest

from conftest import figures
from measure import shifter
from measure.common import MeasureError
from synthetic import write_table

EDGES = (10e-9, 30e-9, 50e-9, 70e-9)
RAMP = 0.2e-9


def ramp(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / RAMP, 0.0, 1.0)


def record(vdda=1.5, vddd=1.2, out_high=1.0, out_b_high=1.0, out_delay=0.3e-9, out_b_delay=0.3e-9,
           stop=80e-9, step=10e-12):
    """Input edges at EDGES and linear output ramps; out follows the input, out_b opposes it.

    out_high and out_b_high are the high levels as shares of VDDA, the low levels are 0 V.
    """
    time = np.arange(0.0, stop + step / 2, step)
    level_in = np.zeros_like(time)
    out = np.zeros_like(time)
    out_b = np.full_like(time, out_b_high * vdda)
    for index, edge in enumerate(EDGES):
        rising = index % 2 == 0
        later = time >= edge
        level_in = np.where(later, ramp(time, edge - RAMP / 2, *((0, vddd) if rising else (vddd, 0))), level_in)
        up, down = (0.0, out_high * vdda), (out_b_high * vdda, 0.0)
        if not rising:
            up, down = (out_high * vdda, 0.0), (0.0, out_b_high * vdda)
        out = np.where(later, ramp(time, edge + out_delay, *up), out)
        out_b = np.where(later, ramp(time, edge + out_b_delay, *down), out_b)
    return {"time": time, "v(in)": level_in, "v(out)": out, "v(out_b)": out_b,
            "v(vdda)": np.full_like(time, vdda), "v(vddd)": np.full_like(time, vddd)}


def test_full_swing():
    measured = shifter.measure(record())
    assert measured["swing_pct"] == pytest.approx(100.0, abs=1e-6)
    # 50 % of a full ramp comes half a ramp after it starts
    assert measured["powerup_ns"] == pytest.approx(0.4, abs=1e-3)


def test_partial_swing_against_vdda():
    measured = shifter.measure(record(vdda=1.425, out_high=0.9))
    assert measured["swing_pct"] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("out_high, out_b_high", [(0.6, 0.95), (0.95, 0.6)])
def test_smaller_output_sets_swing(out_high, out_b_high):
    measured = shifter.measure(record(out_high=out_high, out_b_high=out_b_high))
    assert measured["swing_pct"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("out_delay, out_b_delay", [(0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)])
def test_later_output_sets_powerup(out_delay, out_b_delay):
    measured = shifter.measure(record(out_delay=out_delay, out_b_delay=out_b_delay))
    assert measured["powerup_ns"] == pytest.approx(1.0, abs=1e-3)


def test_swapped_outputs_read_zero():
    swapped = record()
    swapped["v(out)"], swapped["v(out_b)"] = swapped["v(out_b)"], swapped["v(out)"]
    assert shifter.measure(swapped)["swing_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("delay, swing", [(4.9e-9, 50.0), (5.5e-9, 0.0)])
def test_output_still_moving_after_5_ns(delay, swing):
    # out_b is the late one here, so out alone cannot set the figure
    assert shifter.measure(record(out_b_delay=delay))["swing_pct"] == pytest.approx(swing, abs=1e-6)


def test_input_starting_high_fails():
    inverted = record()
    inverted["v(in)"] = 1.2 - inverted["v(in)"]
    with pytest.raises(MeasureError, match="first input edge falls"):
        shifter.measure(inverted)


def test_record_ending_early_fails():
    with pytest.raises(MeasureError, match="5 ns needed"):
        shifter.measure(record(stop=73e-9))


def test_record_with_edges_missing_fails():
    with pytest.raises(MeasureError, match="3 input edges"):
        shifter.measure(record(stop=60e-9))


def test_cli(tmp_path, run_cli):
    write_table(tmp_path / "shifter.txt", record(out_high=0.95))
    result = run_cli("shifter", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"swing_pct", "powerup_ns"}
    assert values["swing_pct"] == pytest.approx(95.0, abs=1e-6)


def test_cli_missing_file_fails(tmp_path, run_cli):
    result = run_cli("shifter", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0 and "file not found" in result.stderr
    assert result.stdout == ""


def test_cli_cut_file_fails(tmp_path, run_cli):
    path = tmp_path / "shifter.txt"
    write_table(path, record())
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    result = run_cli("shifter", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""


def test_cli_garbled_file_fails(tmp_path, run_cli):
    path = tmp_path / "shifter.txt"
    write_table(path, record())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("shifter", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0 and "malformed" in result.stderr

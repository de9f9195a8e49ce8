import numpy as np
import pytest

from conftest import figures
from measure import twotone
from measure.common import MeasureError
from synthetic import cubic_two_tone, jittered_time, lines, tone_amplitude, write_table

GAIN = 10.0
IIP3_DBM = -10.0


def cubic_a3(gain=GAIN, iip3_dbm=IIP3_DBM):
    # A_IIP3 = sqrt(4/3 |a1 / a3|), compressive
    return -4 / 3 * gain / tone_amplitude(iip3_dbm) ** 2


def write_level(folder, pin, time, voltage):
    write_table(folder / f"twotone_pin{pin:.1f}.txt", {"time": time, "v(rfout)": voltage})


def write_cubic(folder, levels=(-40.0, -35.0), stop=11e-9, step=2e-12):
    time = jittered_time(stop, step)
    for pin in levels:
        write_level(folder, pin, time, cubic_two_tone(time, pin, GAIN, cubic_a3()))


def test_cubic_gives_closed_form_iip3(tmp_path):
    write_cubic(tmp_path)
    measured = twotone.measure(str(tmp_path))
    assert measured["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)
    assert measured["im3_slope"] == pytest.approx(3.0, abs=0.05)

    # a factor of 2 in output power would move OIP3 by 3 dB
    assert measured["oip3_dbm"] == pytest.approx(IIP3_DBM + 20 * np.log10(GAIN), abs=0.2)


def test_cubic_through_cli(tmp_path, run_cli):
    write_cubic(tmp_path, levels=(-45.0, -40.0, -35.0))
    result = run_cli("twotone", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)


def line_record(time, pin, tone_gains, im3_gains):
    """Output lines of a cubic with unequal gains: tones scale with A, IM3 with A^3."""
    amplitude = tone_amplitude(pin)
    return lines(time, {
        25.0e9: tone_gains[0] * amplitude,
        25.4e9: tone_gains[1] * amplitude,
        24.6e9: im3_gains[0] * amplitude ** 3,
        25.8e9: im3_gains[1] * amplitude ** 3,
    })


def side_iip3(pin, tone_gain, im3_gain):
    amplitude = tone_amplitude(pin)
    return pin + 10 * np.log10(tone_gain * amplitude / (im3_gain * amplitude ** 3))


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_im3_side_in_either_order(tmp_path, worse):
    im3 = [1000.0, 1000.0]
    im3[worse] = 4000.0
    time = jittered_time(11e-9)
    for pin in (-40.0, -30.0):
        write_level(tmp_path, pin, time, line_record(time, pin, (GAIN, GAIN), im3))
    measured = twotone.measure(str(tmp_path))
    assert measured["iip3_dbm"] == pytest.approx(side_iip3(-40.0, GAIN, 4000.0), abs=0.01)


@pytest.mark.parametrize("tone_gains", [(10.0, 5.0), (5.0, 10.0)])
def test_im3_paired_with_adjacent_tone(tmp_path, tone_gains):
    # with equal IM3 lines, the side next to the weaker tone is worse by 3 dB
    time = jittered_time(11e-9)
    for pin in (-40.0, -30.0):
        write_level(tmp_path, pin, time, line_record(time, pin, tone_gains, (1000.0, 1000.0)))
    measured = twotone.measure(str(tmp_path))
    assert measured["iip3_dbm"] == pytest.approx(side_iip3(-40.0, 5.0, 1000.0), abs=0.01)


def test_tones_at_wrong_frequencies_fail(tmp_path):
    time = jittered_time(11e-9)
    for pin in (-40.0, -30.0):
        amplitude = tone_amplitude(pin)
        write_level(tmp_path, pin, time,
                    lines(time, {25.0e9: GAIN * amplitude, 25.2e9: GAIN * amplitude}))
    with pytest.raises(MeasureError, match="strongest"):
        twotone.measure(str(tmp_path))


def test_compressed_levels_fail(tmp_path):
    write_cubic(tmp_path, levels=(-20.0, -17.0))
    with pytest.raises(MeasureError, match="weakly nonlinear"):
        twotone.measure(str(tmp_path))


def test_im3_with_wrong_slope_fails(tmp_path):
    # IM3 rising 2 dB/dB is not third order
    time = jittered_time(11e-9)
    for pin in (-40.0, -30.0):
        amplitude = tone_amplitude(pin)
        write_level(tmp_path, pin, time, lines(time, {
            25.0e9: GAIN * amplitude, 25.4e9: GAIN * amplitude,
            24.6e9: 100 * amplitude ** 2, 25.8e9: 100 * amplitude ** 2}))
    with pytest.raises(MeasureError, match="IM3"):
        twotone.measure(str(tmp_path))


def test_window_shorter_than_10_ns_fails(tmp_path):
    time = 1e-9 + jittered_time(9.9e-9)
    for pin in (-40.0, -35.0):
        write_level(tmp_path, pin, time, cubic_two_tone(time, pin, GAIN, cubic_a3()))
    with pytest.raises(MeasureError, match="10 ns"):
        twotone.measure(str(tmp_path))


def test_single_level_fails(tmp_path):
    write_cubic(tmp_path, levels=(-40.0,))
    with pytest.raises(MeasureError, match="two"):
        twotone.measure(str(tmp_path))


def test_coarse_time_step_fails(tmp_path):
    write_cubic(tmp_path, step=8e-12)
    with pytest.raises(MeasureError, match="time step"):
        twotone.measure(str(tmp_path))


def bad_files(tmp_path, how):
    write_cubic(tmp_path)
    path = tmp_path / "twotone_pin-35.0.txt"
    lines_ = path.read_text().splitlines(True)
    if how == "missing":
        for other in tmp_path.glob("twotone_pin*.txt"):
            other.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "cut_mid_row":
        path.write_text("".join(lines_[:-1]) + lines_[-1][:20])
    elif how == "text_row":
        path.write_text("".join(lines_[:100]) + " timestep too small\n" + "".join(lines_[100:]))
    elif how == "bad_name":
        path.rename(tmp_path / "twotone_pin-35.txt")
    elif how == "no_header":
        path.write_text("".join(lines_[1:]))


@pytest.mark.parametrize("how", ["missing", "empty", "cut_mid_row", "text_row", "bad_name", "no_header"])
def test_bad_file_fails(tmp_path, how):
    bad_files(tmp_path, how)
    with pytest.raises(MeasureError, match="twotone_pin"):
        twotone.measure(str(tmp_path))


@pytest.mark.parametrize("how", ["missing", "cut_mid_row"])
def test_cli_fails_on_bad_file(tmp_path, run_cli, how):
    bad_files(tmp_path, how)
    result = run_cli("twotone", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "twotone_pin" in result.stderr


def test_cubic_through_ngspice(ngspice_case):
    folder = ngspice_case("cubic_twotone.sp")
    measured = twotone.measure(str(folder))
    assert measured["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)
    assert measured["oip3_dbm"] == pytest.approx(IIP3_DBM + 20 * np.log10(GAIN), abs=0.2)

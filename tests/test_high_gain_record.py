from scripts import high_gain_record as record

LOG = """twotone tt hg=1.0: iip3_dbm=-20.5, oip3_dbm=5.25, im3_slope=3.01
twotone slow_hot hg=1.0: iip3_dbm=-18.25, oip3_dbm=3.5, im3_slope=2.98
row iip3, missed on the schematic: -20.5 dBm (at least -12) at tt hg=1.0
"""


def test_parse_reads_each_corner():
    found = record.parse(LOG)
    assert found["tt"] == {"iip3_dbm": -20.5, "oip3_dbm": 5.25, "im3_slope": 3.01}
    assert found["slow_hot"]["iip3_dbm"] == -18.25
    assert "fast_hot" not in found


def test_default_mode_lines_are_not_taken():
    assert record.parse("twotone tt: iip3_dbm=-3.0, oip3_dbm=12.0, im3_slope=3.0\n") == {}


def test_missing_corner_is_written_as_failed():
    text = record.table(record.parse(LOG))
    assert "| tt | -20.50 dBm | 5.25 dBm | 3.01 |" in text
    assert "| fast_cold | failed, no figures | | |" in text


def test_incomplete_figures_are_failed():
    text = record.table(record.parse("twotone tt hg=1.0: iip3_dbm=-20.5\n"))
    assert "| tt | failed, no figures | | |" in text

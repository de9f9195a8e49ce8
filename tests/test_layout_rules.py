import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, figures

sys.path.insert(0, CASES)
import rule_cases  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
GRID_ERROR = 0.071


def run(path, *options):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, SCRIPT, str(path), *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name", sorted(rule_cases.CASES))
def test_case(tmp_path, name):
    _, distance, margin = rule_cases.CASES[name]
    result = run(rule_cases.write(tmp_path, name))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("tie_distance_max_um = ")
    values = figures(result.stdout)
    assert list(values) == ["tie_distance_max_um", "wide_spacing_margin_um"]
    assert values["tie_distance_max_um"] == pytest.approx(distance, abs=GRID_ERROR)
    assert values["wide_spacing_margin_um"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("name", sorted(rule_cases.BROKEN))
def test_broken_case_fails(tmp_path, name):
    words = rule_cases.BROKEN[name][1]
    result = run(rule_cases.write(tmp_path, name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0 and "file not found" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run(path)
    assert result.returncode != 0 and "empty" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode != 0 and "not a readable GDS" in result.stderr


def test_cut_file_fails(tmp_path):
    path = rule_cases.write(tmp_path, "metal2_close")
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:len(data) // 2])
    result = run(path)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("netlist, words", [
    (".subckt top vss\n.ends\n", None),
    (".subckt top vss\n+ vdd\n.ends\n", "ports vdd"),
    (".subckt other vss\n.ends\n", "no .subckt top"),
])
def test_netlist_of_the_cell(tmp_path, netlist, words):
    path = tmp_path / "cell.spice"
    path.write_text(netlist)
    result = run(rule_cases.write(tmp_path, "labelled"), "--netlist", str(path))
    if words is None:
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["tie_distance_max_um"] == pytest.approx(2.0, abs=GRID_ERROR)
    else:
        assert result.returncode != 0 and words in result.stderr


def test_route_models_are_current(tmp_path):
    """circuits/lna_routes.spice must be what the layout script writes from today's drawing."""
    written = tmp_path / "lna_routes.spice"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "lna_core.py"),
                             str(tmp_path / "lna_core.gds"), "--routes", str(written)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(os.path.join(ROOT, "circuits", "lna_routes.spice")) as handle:
        committed = handle.read()
    assert written.read_text() == committed, "circuits/lna_routes.spice is stale: run make layout"

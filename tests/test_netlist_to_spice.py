"""scripts/netlist_to_spice.py on a three-cell case."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"

# parasitics of the chain case, one net by its own name and the rest through the name map
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*C_UNIT 1 FF
*R_UNIT 1 OHM

*NAME_MAP
*1 _00_
*2 out
*3 data[0]

*D_NET *1 1.5
*END

*D_NET *2 2.25
*END

*D_NET *3 0.5
*END

*D_NET clk 3.0
*END
"""


def convert(tmp_path, *options, netlist=CASES / "chain.json"):
    output = tmp_path / "chain.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "--top", "chain", *options, str(netlist),
                             str(CASES / "cells.spice"), str(output)], capture_output=True, text=True)
    return result, output.read_text() if output.exists() else ""


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def test_ports_in_given_order(tmp_path):
    result, text = convert(tmp_path, "--ports", "clk,data,out", "--liberty", str(CASES / "cells.lib"))
    assert result.returncode == 0, result.stderr
    assert ".subckt chain clk data_1 data_0 out vdd vss" in text


def test_netlist_order_by_default(tmp_path):
    result, text = convert(tmp_path, "--liberty", str(CASES / "cells.lib"))
    assert result.returncode == 0, result.stderr
    assert ".subckt chain out data_1 data_0 clk vdd vss" in text


def test_ports_must_match(tmp_path):
    result, _ = convert(tmp_path, "--ports", "clk,data", "--liberty", str(CASES / "cells.lib"))
    assert result.returncode != 0
    assert "does not list the netlist's ports" in result.stderr


def test_node_never_starts_with_a_digit(tmp_path):
    result, text = convert(tmp_path, "--liberty", str(CASES / "cells.lib"))
    assert result.returncode == 0, result.stderr
    cells = instances(text)
    assert cells["Xbuffer"] == ["n00", "data_0", "vdd", "vss", "sg13g2_buf_1"]
    assert cells["Xinverter"] == ["out", "n00", "vdd", "vss", "sg13g2_inv_1"]


def test_unused_output_floats_only_with_liberty(tmp_path):
    result, text = convert(tmp_path, "--liberty", str(CASES / "cells.lib"))
    assert result.returncode == 0, result.stderr
    assert instances(text)["Xdummy_load"][0] == "dummy_load_Y_open"

    result, _ = convert(tmp_path)
    assert result.returncode != 0
    assert "leaves pin Y open" in result.stderr


def test_open_input_fails(tmp_path):
    netlist = json.loads((CASES / "chain.json").read_text())
    netlist["modules"]["chain"]["cells"]["inverter"]["connections"]["A"] = []
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(netlist))
    result, _ = convert(tmp_path, "--liberty", str(CASES / "cells.lib"), netlist=broken)
    assert result.returncode != 0
    assert "leaves pin A open" in result.stderr


def write_spef(tmp_path, text=SPEF):
    path = tmp_path / "chain.spef"
    path.write_text(text)
    return str(path)


def test_wiring_from_spef(tmp_path):
    result, text = convert(tmp_path, "--liberty", str(CASES / "cells.lib"), "--spef", write_spef(tmp_path))
    assert result.returncode == 0, result.stderr
    wiring = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cwire")}
    assert wiring == pytest.approx({"n00": 1.5e-15, "out": 2.25e-15, "data_0": 0.5e-15, "clk": 3.0e-15})


def test_spef_net_missing_from_netlist_fails(tmp_path):
    spef = write_spef(tmp_path, SPEF.replace("*D_NET clk 3.0", "*D_NET stray 3.0"))
    result, _ = convert(tmp_path, "--liberty", str(CASES / "cells.lib"), "--spef", spef)
    assert result.returncode != 0
    assert "SPEF net stray is not in the netlist" in result.stderr


def test_spef_without_unit_fails(tmp_path):
    spef = write_spef(tmp_path, SPEF.replace("*C_UNIT 1 FF\n", ""))
    result, _ = convert(tmp_path, "--liberty", str(CASES / "cells.lib"), "--spef", spef)
    assert result.returncode != 0
    assert "no *C_UNIT" in result.stderr

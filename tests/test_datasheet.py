import os
import re

from conftest import ROOT
from model.netlist import Offcore


def datasheet_coils():
    """Coil name and value in pH from the datasheet's coil table (section Integration notes)."""
    with open(os.path.join(ROOT, "doc", "datasheet.md")) as handle:
        rows = re.findall(r"^\| (\w+) \| ([\d.]+) pH \| [^|]+ \|$", handle.read(), re.MULTILINE)
    return {name.lower(): float(value) for name, value in rows}


def test_coil_table_gives_the_netlist_values():
    # the integrator draws every coil from this table, so it must hold the simulated values
    netlist = {}
    for name in Offcore.COILS:
        for coil in Offcore(ROOT, name, environment={}).coils:
            netlist[coil.name.lower()[1:]] = round(coil.inductance * 1e12, 3)
    assert datasheet_coils() == netlist

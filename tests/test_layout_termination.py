# ----------------------------------------------------------------------------
# test_layout_termination.py    Layout and schematic share one correction
# ----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ladder.py"
NETLIST = ROOT / "netlist" / "gilrung_ladder.spice"

# LVS compares resistor lengths to within 1 %, which is 3.6 um on the merged
# termination leg, so a stale correction would pass it unseen.


def single(pattern, path):
    found = re.findall(pattern, path.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{path.name}: {len(found)} matches of {pattern!r}"
    return float(found[0])


def test_correction_matches():
    drawn = single(r"^TERMINATION_DL\s*=\s*([-+0-9.eE]+)", SCRIPT)
    schematic = single(r"^\.param\s+termination_dl\s*=\s*([-+0-9.eE]+)", NETLIST)
    assert drawn == schematic


def test_termination_units_use_the_correction():
    text = NETLIST.read_text()
    for unit in ("xterma", "xtermb"):
        line = re.search(rf"^{unit}\s.*$", text, flags=re.MULTILINE)
        assert line, f"{unit} is missing"
        assert "l={(180+termination_dl)*1e-6}" in line.group(0)

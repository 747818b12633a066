# ----------------------------------------------------------------------------
# test_layout_bias.py    Bias layout sizes against the schematic
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import layout_sizes

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "bias.py"
NETLIST = ROOT / "netlist" / "gilrung_bias.spice"

# Every device of the schematic and the script parameters that draw it
#   instance        width            length           fingers
DRAWN = {
    "xmirror_ref":  ("MIRROR_WIDTH",  "MIRROR_LENGTH", "MIRROR_FINGERS"),
    "xmirror_out":  ("MIRROR_WIDTH",  "MIRROR_LENGTH", "MIRROR_FINGERS"),
    "xunit":        ("UNIT_WIDTH",    "UNIT_LENGTH",   None),
    "xscaled1":     ("UNIT_WIDTH",    "UNIT_LENGTH",   None),
    "xscaled2":     ("UNIT_WIDTH",    "UNIT_LENGTH",   None),
    "xscaled3":     ("UNIT_WIDTH",    "UNIT_LENGTH",   None),
    "xscaled4":     ("UNIT_WIDTH",    "UNIT_LENGTH",   None),
    "xdegen":       ("DEGEN_WIDTH",   "DEGEN_LENGTH",  None),
    "xtrickle1":    ("TRICKLE_WIDTH", "TRICKLE_LENGTH", None),
    "xtrickle2":    ("TRICKLE_WIDTH", "TRICKLE_LENGTH", None),
    "xtrickle3":    ("TRICKLE_WIDTH", "TRICKLE_LENGTH", None),
    "xtrickle4":    ("TRICKLE_WIDTH", "TRICKLE_LENGTH", None),
    "xtrickle_cut": ("CUT_WIDTH",     "CUT_LENGTH",    None),
    "xsense":       ("UNIT_WIDTH",    "UNIT_LENGTH",   None),
    "xkick":        ("KICK_WIDTH",    "KICK_LENGTH",   None),
    "xclamp_vbp":   ("CLAMP_P_WIDTH", "CLAMP_LENGTH",  None),
    "xclamp_gate":  ("CLAMP_N_WIDTH", "CLAMP_LENGTH",  None),
    "xclamp_sense": ("CLAMP_N_WIDTH", "CLAMP_LENGTH",  None),
}


def test_every_device_is_drawn():
    names = re.findall(r"^(x\w+)\s", NETLIST.read_text(), flags=re.MULTILINE)
    assert sorted(names) == sorted(DRAWN)


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_sizes_match(name):
    width, length, fingers = DRAWN[name]
    schematic = layout_sizes.instance(NETLIST, name)
    assert layout_sizes.parameter(SCRIPT, width) == pytest.approx(schematic["w"], abs=1e-9)
    assert layout_sizes.parameter(SCRIPT, length) == pytest.approx(schematic["l"], abs=1e-9)
    assert (int(layout_sizes.parameter(SCRIPT, fingers)) if fingers else 1) == schematic["ng"]


def test_resistor_is_straight():
    line = re.search(r"^xdegen\s.*$", NETLIST.read_text(), flags=re.MULTILINE).group(0)
    assert re.search(r"\bb=0\b", line)
    assert re.search(r'"rppd",\s*\{[^}]*"b":\s*"0"', SCRIPT.read_text())

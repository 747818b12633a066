# ----------------------------------------------------------------------------
# test_layout_power.py    Supply detector layout sizes against the schematic
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import layout_sizes

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "power.py"
NETLIST = ROOT / "netlist" / "gilrung_power.spice"

# Every device of the schematic and the script parameters that draw it
#   instance   width              length          fingers
DRAWN = {
    "xsense":  ("SENSE_WIDTH",    "SENSE_LENGTH", "FINGERS"),
    "xload":   ("LOAD_WIDTH",     "LOAD_LENGTH",  "FINGERS"),
    "xlift":   ("LIFT_WIDTH",     "LIFT_LENGTH",  None),
    "xdetn":   ("DETECT_N_WIDTH", "N_LENGTH",     "FINGERS"),
    "xdetp":   ("DETECT_P_WIDTH", "P_LENGTH",     "FINGERS"),
    "xlown":   ("LOW_N_WIDTH",    "N_LENGTH",     "FINGERS"),
    "xlowp":   ("LOW_P_WIDTH",    "P_LENGTH",     "FINGERS"),
    "xnorna":  ("NOR_N_WIDTH",    "N_LENGTH",     "FINGERS"),
    "xnornb":  ("NOR_N_WIDTH",    "N_LENGTH",     "FINGERS"),
    "xnornc":  ("NOR_DET_WIDTH",  "N_LENGTH",     "FINGERS"),
    "xnorpa":  ("NOR_P_WIDTH",    "P_LENGTH",     "FINGERS"),
    "xnorpb":  ("NOR_P_WIDTH",    "P_LENGTH",     "FINGERS"),
    "xsleepn": ("SLEEP_N_WIDTH",  "N_LENGTH",     "FINGERS"),
    "xsleepp": ("SLEEP_P_WIDTH",  "P_LENGTH",     "FINGERS"),
}


def test_every_device_is_drawn():
    names = re.findall(r"^(x\w+)\s", NETLIST.read_text(), flags=re.MULTILINE)
    assert sorted(names) == sorted(DRAWN)


def test_every_size_parameter_draws_a_device():
    defined = re.findall(r"^(\w+_(?:WIDTH|LENGTH))\s*=", SCRIPT.read_text(), flags=re.MULTILINE)
    used = {name for sizes in DRAWN.values() for name in sizes[:2]}
    layout_only = {"TRACK_WIDTH", "LINE_WIDTH"}
    assert sorted(set(defined) - layout_only) == sorted(used)


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_sizes_match(name):
    width, length, fingers = DRAWN[name]
    schematic = layout_sizes.instance(NETLIST, name)
    assert layout_sizes.parameter(SCRIPT, width) == pytest.approx(schematic["w"], abs=1e-9)
    assert layout_sizes.parameter(SCRIPT, length) == pytest.approx(schematic["l"], abs=1e-9)
    assert (int(layout_sizes.parameter(SCRIPT, fingers)) if fingers else 1) == schematic["ng"]


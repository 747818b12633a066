# ----------------------------------------------------------------------------
# test_layout_power.py    Supply detector layout sizes against the schematic
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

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

# SPICE suffix to um
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


def parameter(name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", SCRIPT.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{SCRIPT.name}: {len(found)} definitions of {name}"
    return float(found[0])


def micron(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([mun]?)", text, flags=re.IGNORECASE)
    assert match, f"{text} is not a plain size"
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def instance(name):
    """w and l in um and ng of one schematic line."""
    lines = re.findall(rf"^{name}\s.*$", NETLIST.read_text(), flags=re.MULTILINE)
    assert len(lines) == 1, f"{NETLIST.name}: {len(lines)} lines for {name}"
    sizes = dict(re.findall(r"\b(w|l|ng)=(\S+)", lines[0]))
    return {"w": micron(sizes["w"]), "l": micron(sizes["l"]), "ng": int(sizes.get("ng", 1))}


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
    schematic = instance(name)
    assert parameter(width) == pytest.approx(schematic["w"], abs=1e-9)
    assert parameter(length) == pytest.approx(schematic["l"], abs=1e-9)
    assert (int(parameter(fingers)) if fingers else 1) == schematic["ng"]


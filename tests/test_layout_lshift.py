# ----------------------------------------------------------------------------
# test_layout_lshift.py    Shifter layout sizes equal the schematic's
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lshift.py"
NETLIST = ROOT / "netlist" / "gilrung_lshift.spice"

MODELS = {
    "nmos":   "sg13_lv_nmos",
    "pmos":   "sg13_lv_pmos",
    "nmosHV": "sg13_hv_nmos",
    "pmosHV": "sg13_hv_pmos",
}

DRAWN_LINE = re.compile(
    r'^\s*"(x\w+)":\s*\("(\w+)",\s*([0-9.]+),\s*([0-9.]+),\s*(\d+)\),', re.MULTILINE)
SCHEMATIC_LINE = re.compile(
    r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_\w+)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)",
    re.MULTILINE)


def drawn():
    found = {}
    for name, pcell, width, length, fingers in DRAWN_LINE.findall(SCRIPT.read_text()):
        assert name not in found, f"{name} is sized twice in {SCRIPT.name}"
        found[name] = (MODELS[pcell], float(width), float(length), int(fingers))
    return found


def schematic():
    found = {}
    for name, model, width, length, fingers in SCHEMATIC_LINE.findall(NETLIST.read_text()):
        found[name] = (model, float(width), float(length), int(fingers))
    return found


def mos_lines():
    return [line for line in NETLIST.read_text().splitlines()
            if re.match(r"^x\w+\s.*\bsg13_(hv|lv)_(n|p)mos\b", line)]


def test_every_mos_line_is_read():
    assert len(schematic()) == len(mos_lines()) > 0


def test_same_instances():
    assert sorted(drawn()) == sorted(schematic())


@pytest.mark.parametrize("name", sorted(schematic()))
def test_sizes_match(name):
    assert drawn()[name] == schematic()[name]


def test_every_device_is_placed_once():
    text = SCRIPT.read_text()
    rows = re.findall(r'^\s*\("(x\w+)",\s*\(', text, flags=re.MULTILINE)
    assert sorted(rows) == sorted(schematic())

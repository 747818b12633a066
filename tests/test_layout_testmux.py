# ----------------------------------------------------------------------------
# test_layout_testmux.py    Test mux layout sizes equal the schematic's
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "testmux.py"
NETLIST = ROOT / "netlist" / "gilrung_testmux.spice"

MODELS = {
    "nmosHV": "sg13_hv_nmos",
    "pmosHV": "sg13_hv_pmos",
}

DRAWN_LINE = re.compile(
    r'^\s*"(x\w+)":\s*\("(\w+)",\s*([0-9.]+),\s*([0-9.]+),\s*(\d+)\),', re.MULTILINE)
SCHEMATIC_LINE = re.compile(
    r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_\w+)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)\s*$",
    re.MULTILINE)
RESISTOR_LINE = re.compile(
    r"^xiso\s+\S+\s+\S+\s+\S+\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+b=(\d+)\s*$", re.MULTILINE)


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


def parameter(name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", SCRIPT.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{SCRIPT.name}: {len(found)} lines set {name}"
    return float(found[0])


def mos_lines():
    return [line for line in NETLIST.read_text().splitlines()
            if re.match(r"^x\w+\s.*\bsg13_(hv|lv)_(n|p)mos\b", line)]


def test_every_mos_line_is_read():
    assert len(schematic()) == len(mos_lines()) > 0


def test_same_transistors():
    assert sorted(drawn()) == sorted(schematic())


@pytest.mark.parametrize("name", sorted(schematic()))
def test_transistor_sizes_match(name):
    assert drawn()[name] == schematic()[name]


def test_every_transistor_is_placed_once():
    rows = re.findall(r'^\s*\("(x\w+)",\s*"', SCRIPT.read_text(), flags=re.MULTILINE)
    assert sorted(rows) == sorted(schematic())


def test_resistor_size_matches():
    found = RESISTOR_LINE.findall(NETLIST.read_text())
    assert len(found) == 1, f"{NETLIST.name}: {len(found)} xiso lines"
    width, length, bends = found[0]
    assert parameter("ISO_WIDTH") == float(width)
    assert parameter("ISO_LENGTH") == float(length)
    assert parameter("ISO_BENDS") == int(bends)

# ----------------------------------------------------------------------------
# test_layout_buffer.py    Buffer layout sizes equal to the schematic
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import layout_sizes

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "buffer.py"
NETLIST = ROOT / "netlist" / "gilrung_buffer.spice"

# LVS merges parallel fingers and compares their summed width within 1 %, so
# a finger count or a finger length can change in one file and still pass.

MOS = [
    # instance        parameters
    ("xtail",         "TAIL"),
    ("xinput_n",      "INPUT"),
    ("xinput_p",      "INPUT"),
    ("xmirror_in",    "MIRROR"),
    ("xmirror_out",   "MIRROR"),
    ("xdriver",       "DRIVER"),
    ("xsource",       "SOURCE"),
    ("xclamp_first",  "CLAMP_FIRST"),
    ("xclamp_out",    "CLAMP_OUT"),
]

PASSIVES = [
    ("xnull",         "NULL"),
    ("xmiller",       "MILLER"),
]

@pytest.mark.parametrize("name, prefix", MOS)
def test_mos_size_matches(name, prefix):
    sizes = layout_sizes.instance(NETLIST, name)
    assert layout_sizes.parameter(SCRIPT, f"{prefix}_WIDTH") == pytest.approx(sizes["w"])
    assert layout_sizes.parameter(SCRIPT, f"{prefix}_LENGTH") == pytest.approx(sizes["l"])
    assert layout_sizes.parameter(SCRIPT, f"{prefix}_FINGERS") == sizes.get("ng", 1.0)


@pytest.mark.parametrize("name, prefix", PASSIVES)
def test_passive_size_matches(name, prefix):
    sizes = layout_sizes.instance(NETLIST, name)
    assert layout_sizes.parameter(SCRIPT, f"{prefix}_WIDTH") == pytest.approx(sizes["w"])
    assert layout_sizes.parameter(SCRIPT, f"{prefix}_LENGTH") == pytest.approx(sizes["l"])


def test_pattern_holds_every_finger():
    for prefix, name in (("INPUT", "PAIR_PATTERN"), ("MIRROR", "MIRROR_PATTERN")):
        pattern = re.search(rf'^{name}\s*=\s*"([ABD]+)"', SCRIPT.read_text(), flags=re.MULTILINE)
        assert pattern, f"{SCRIPT.name}: no {name}"
        letters = pattern.group(1)
        fingers = layout_sizes.parameter(SCRIPT, f"{prefix}_FINGERS")
        assert letters.count("A") == fingers
        assert letters.count("B") == fingers
# ----------------------------------------------------------------------------
# test_layout_buffer.py    Buffer layout sizes equal to the schematic
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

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

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def parameter(name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", SCRIPT.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{SCRIPT.name}: {len(found)} definitions of {name}"
    return float(found[0])


def instance(name):
    """Size parameters of one netlist instance, lengths in um."""
    found = re.findall(rf"^{name}\s.*$", NETLIST.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{NETLIST.name}: {len(found)} lines for {name}"
    sizes = {}
    for key, number, suffix in re.findall(r"\b(w|l|ng)=([0-9.]+)([unm]?)\b", found[0]):
        sizes[key] = float(number) * (SCALE[suffix] if key != "ng" else 1.0)
    return sizes


@pytest.mark.parametrize("name, prefix", MOS)
def test_mos_size_matches(name, prefix):
    sizes = instance(name)
    assert parameter(f"{prefix}_WIDTH") == pytest.approx(sizes["w"])
    assert parameter(f"{prefix}_LENGTH") == pytest.approx(sizes["l"])
    assert parameter(f"{prefix}_FINGERS") == sizes.get("ng", 1.0)


@pytest.mark.parametrize("name, prefix", PASSIVES)
def test_passive_size_matches(name, prefix):
    sizes = instance(name)
    assert parameter(f"{prefix}_WIDTH") == pytest.approx(sizes["w"])
    assert parameter(f"{prefix}_LENGTH") == pytest.approx(sizes["l"])


def test_pattern_holds_every_finger():
    for prefix, name in (("INPUT", "PAIR_PATTERN"), ("MIRROR", "MIRROR_PATTERN")):
        pattern = re.search(rf'^{name}\s*=\s*"([ABD]+)"', SCRIPT.read_text(), flags=re.MULTILINE)
        assert pattern, f"{SCRIPT.name}: no {name}"
        letters = pattern.group(1)
        fingers = parameter(f"{prefix}_FINGERS")
        assert letters.count("A") == fingers
        assert letters.count("B") == fingers
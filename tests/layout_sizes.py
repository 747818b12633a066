# ----------------------------------------------------------------------------
# layout_sizes.py    Script parameters and schematic sizes read as text
# ----------------------------------------------------------------------------

import re

# SPICE suffix to um
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


def parameter(script, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", script.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{script.name}: {len(found)} definitions of {name}"
    return float(found[0])


def micron(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([mun]?)", text, flags=re.IGNORECASE)
    assert match, f"{text} is not a plain size"
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def instance(netlist, name):
    """w and l in um and ng of one schematic line."""
    lines = re.findall(rf"^{name}\s.*$", netlist.read_text(), flags=re.MULTILINE)
    assert len(lines) == 1, f"{netlist.name}: {len(lines)} lines for {name}"
    sizes = dict(re.findall(r"\b(w|l|ng)=(\S+)", lines[0]))
    return {"w": micron(sizes["w"]), "l": micron(sizes["l"]), "ng": int(sizes.get("ng", 1))}

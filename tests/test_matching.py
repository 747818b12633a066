# ----------------------------------------------------------------------------
# test_matching.py    Known rows of fingers for the matching figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from drawn_sheet import Sheet
from gilrung import kit_rules
from gilrung import matching

ROOT = Path(__file__).resolve().parents[1]
CELL = "gilrung_buffer"
PITCH = 3.0

# finger kinds of the buffer: (gate, left, right)
FINGER = {
    "A": ("inn", "tail", "mirror"),
    "B": ("inp", "tail", "first"),
    "M": ("mirror", "mirror", "vss"),
    "O": ("mirror", "first", "vss"),
    "D": ("tail", "tail", "tail"),
    "E": ("vss", "vss", "vss"),
}


# ----------------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------------

def finger(sheet, x, y, nets):
    """One finger: 2 um by 4 um of Activ, a 0.5 um gate across it, a labelled
    Metal1 pad on either side and on the gate above."""
    gate, left, right = nets
    sheet.box("activ", x, y, x + 2, y + 4)
    sheet.box("gatpoly", x + 0.75, y - 0.5, x + 1.25, y + 5.5)
    sheet.box("cont", x + 0.9, y + 4.9, x + 1.06, y + 5.06)
    sheet.box("metal1", x + 0.7, y + 4.8, x + 1.3, y + 5.3)
    sheet.label("metal1_text", gate, x + 1, y + 5)
    for left_edge, net in ((x + 0.1, left), (x + 1.4, right)):
        sheet.box("cont", left_edge + 0.17, y + 1.9, left_edge + 0.33, y + 2.06)
        sheet.box("metal1", left_edge + 0.05, y + 1.5, left_edge + 0.45, y + 2.5)
        sheet.label("metal1_text", net, left_edge + 0.25, y + 2)


def build_rows(path, pair="DABBAABBAD", mirror="EMOOMMOOME", cell_name=CELL):
    sheet = Sheet(cell_name)
    for index, kind in enumerate(pair):
        finger(sheet, index * PITCH, 0, FINGER[kind])
    sheet.box("nwell", -1, -1, len(pair) * PITCH + 1, 7)
    for index, kind in enumerate(mirror):
        finger(sheet, index * PITCH, 20, FINGER[kind])
    return sheet.write(path)


def write_netlist(path, cell=CELL):
    path.write_text(f"* extracted {cell}\n.subckt {cell} inp inn out vbp sleep vdd vss\n"
                    f"* internal nets: tail mirror first\n.ends\n")
    return path


def run_cli(gds, netlist, cell=CELL):
    done = subprocess.run([sys.executable, "-m", "gilrung.matching", str(gds), "--cell", cell,
                           "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("note:"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done, figures


def measure(path, **rows):
    gds = build_rows(path / "rows.gds", **rows)
    figures, _ = matching.measure(gds, write_netlist(path / "rows.spice"), CELL)
    return dict(figures)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_common_centroid_rows_through_the_command(tmp_path):
    gds = build_rows(tmp_path / "rows.gds")
    done, figures = run_cli(gds, write_netlist(tmp_path / "rows.spice"))
    assert done.returncode == 0, done.stderr
    assert figures == {"pair_centroid_um": 0.0, "pair_ends_without_dummy": 0,
                       "mirror_centroid_um": 0.0, "mirror_ends_without_dummy": 0}
    assert "pair: 4 fingers of device a, 4 of device b" in done.stdout


@pytest.mark.parametrize("pair, distance", [("DAAAABBBBD", 4 * PITCH), ("DBBBBAAAAD", 4 * PITCH),
                                            ("DABABABABD", PITCH)])
def test_side_by_side_pair_moves_the_centroid(tmp_path, pair, distance):
    figures = measure(tmp_path, pair=pair)
    assert figures["pair_centroid_um"] == pytest.approx(distance, abs=1e-3)
    assert figures["mirror_centroid_um"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("pair, missing", [("ABBAABBAD", 1), ("DABBAABBA", 1), ("ABBAABBA", 2)])
def test_missing_end_dummy_counts_in_both_orders(tmp_path, pair, missing):
    assert measure(tmp_path, pair=pair)["pair_ends_without_dummy"] == missing


def test_active_finger_beyond_the_end_is_no_dummy(tmp_path):
    # a mirror finger placed where its dummy belongs
    assert measure(tmp_path, mirror="MMOOMMOOM")["mirror_ends_without_dummy"] == 2


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_unlabelled_device_fails(tmp_path):
    gds = build_rows(tmp_path / "rows.gds", mirror="EMMMME")
    with pytest.raises(kit_rules.LayoutRuleError, match="no NMOS finger with gate on mirror and first"):
        matching.measure(gds, write_netlist(tmp_path / "rows.spice"), CELL)


def test_cell_without_groups_fails(tmp_path):
    gds = build_rows(tmp_path / "rows.gds", cell_name="gilrung_testmux")
    done, _ = run_cli(gds, write_netlist(tmp_path / "rows.spice", "gilrung_testmux"), "gilrung_testmux")
    assert done.returncode != 0
    assert "no matched groups" in done.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    gds = build_rows(tmp_path / "rows.gds")
    done, _ = run_cli(gds, write_netlist(tmp_path / "rows.spice", "gilrung_bias"))
    assert done.returncode != 0
    assert ".subckt gilrung_buffer" in done.stderr


def test_missing_gds_fails(tmp_path):
    done, _ = run_cli(tmp_path / "none.gds", write_netlist(tmp_path / "rows.spice"))
    assert done.returncode != 0
    assert "no GDS" in done.stderr

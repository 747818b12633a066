# ----------------------------------------------------------------------------
# test_kit_rules.py    Known layouts for LU.b, spacing and port labels
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from drawn_sheet import Sheet
from gilrung import kit_rules as rules

ROOT = Path(__file__).resolve().parents[1]
CELL = "gilrung_buffer"
PORTS = ["inp", "inn", "out", "vbp", "sleep", "vdd", "vss"]


# ----------------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------------

def build_block(path, cell_name=CELL, drop_labels=(), extra=None):
    """A tie at the origin, an N+ area 3 um to its right, and a labelled pad
    on Metal1 for every port."""
    sheet = Sheet(cell_name)
    sheet.box("activ", 0, 0, 1, 1)
    sheet.box("psd", -0.2, -0.2, 1.2, 1.2)
    sheet.box("activ", 4, 0, 5, 1)
    for position, port in enumerate(PORTS):
        sheet.box("metal1", 3.0 * position, -10, 3.0 * position + 1, -9)
        if port not in drop_labels:
            sheet.label("metal1_text", port, 3.0 * position + 0.5, -9.5)
    if extra:
        extra(sheet)
    return sheet.write(path)


def write_netlist(path, ports=PORTS, cell=CELL):
    path.write_text(f"* extracted {cell}\n.subckt {cell} {' '.join(ports)}\nR1 inp inn 1k\n.ends\n")
    return path


def run_cli(gds, netlist, cell=CELL):
    done = subprocess.run([sys.executable, "-m", "gilrung.kit_rules", str(gds), "--cell", cell,
                           "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("note:"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done, figures


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    gds = build_block(folder / "block.gds")
    netlist = write_netlist(folder / "block.spice")
    done, figures = run_cli(gds, netlist)
    return gds, netlist, done, figures


def test_clean_block_prints_every_figure(clean):
    _, _, done, figures = clean
    assert done.returncode == 0, done.stderr
    names = ["lu_distance_um", "ports_unlabelled"] + [rule[0] for rule in rules.SPACING_RULES]
    assert sorted(figures) == sorted(names)
    assert figures["ports_unlabelled"] == 0
    # the far edge of the N+ area lies 4 um beside the tie
    assert figures["lu_distance_um"] == pytest.approx(4.0, rel=0.01)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    done, _ = run_cli(tmp_path / "none.gds", write_netlist(tmp_path / "block.spice"))
    assert done.returncode != 0
    assert "no GDS" in done.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x00\x03" + bytes(range(256)) * 4)
    done, _ = run_cli(gds, write_netlist(tmp_path / "block.spice"))
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_truncated_gds_fails(clean, tmp_path):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(clean[0].read_bytes()[:300])
    done, _ = run_cli(gds, clean[1])
    assert done.returncode != 0


def test_missing_top_cell_fails(tmp_path):
    gds = build_block(tmp_path / "other.gds", cell_name="other_block")
    done, _ = run_cli(gds, write_netlist(tmp_path / "block.spice"))
    assert done.returncode != 0
    assert f"no cell {CELL}" in done.stderr


def test_missing_cell_argument_fails(clean):
    done = subprocess.run([sys.executable, "-m", "gilrung.kit_rules", str(clean[0]), "--netlist", str(clean[1])],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "--cell" in done.stderr


def test_missing_netlist_fails(clean, tmp_path):
    done, _ = run_cli(clean[0], tmp_path / "none.spice")
    assert done.returncode != 0


def test_netlist_without_subckt_fails(clean, tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text("* no subcircuit\nR1 a b 1k\n.end\n")
    done, _ = run_cli(clean[0], netlist)
    assert done.returncode != 0
    assert ".subckt" in done.stderr


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_one_unlabelled_port_counts_one(clean, tmp_path):
    netlist = write_netlist(tmp_path / "block.spice", PORTS + ["pad"])
    done, figures = run_cli(clean[0], netlist)
    assert done.returncode == 0, done.stderr
    assert figures["ports_unlabelled"] == 1
    assert "pad" in done.stdout


def test_dropped_port_label_counts_one(tmp_path):
    gds = build_block(tmp_path / "block.gds", drop_labels=("vbp",))
    done, figures = run_cli(gds, write_netlist(tmp_path / "block.spice"))
    assert done.returncode == 0, done.stderr
    assert figures["ports_unlabelled"] == 1


# ----------------------------------------------------------------------------
# Latch-up tie distance
# ----------------------------------------------------------------------------

def lu_layout(path, nplus_at, well_at=()):
    sheet = Sheet(CELL)
    sheet.box("activ", 0, 0, 1, 1)
    sheet.box("psd", -0.2, -0.2, 1.2, 1.2)
    for x in nplus_at:
        sheet.box("activ", x, 0, x + 1, 1)
    for x in well_at:
        sheet.box("activ", x, 0, x + 1, 1)
        sheet.box("nwell", x - 1, -1, x + 2, 2)
    return rules.read_drawing(sheet.write(path), CELL)


@pytest.mark.parametrize("places", [(11.0, 26.0), (26.0, 11.0)])
def test_lu_far_area_fails_in_both_orders(tmp_path, places):
    distance, _ = rules.lu_distance(lu_layout(tmp_path / "lu.gds", places))
    assert distance == pytest.approx(26.0, rel=0.002)
    assert distance > rules.LU_TIE_DISTANCE_UM


def test_lu_near_area_passes(tmp_path):
    distance, _ = rules.lu_distance(lu_layout(tmp_path / "lu.gds", (11.0,)))
    assert distance == pytest.approx(11.0, rel=0.002)


def test_lu_ignores_n_plus_inside_a_well(tmp_path):
    distance, _ = rules.lu_distance(lu_layout(tmp_path / "lu.gds", (5.0,), well_at=(60.0,)))
    assert distance == pytest.approx(5.0, rel=0.002)


def test_lu_without_any_tie_fails(tmp_path):
    sheet = Sheet(CELL)
    sheet.box("activ", 0, 0, 1, 1)
    with pytest.raises(rules.LayoutRuleError, match="no substrate tie"):
        rules.lu_distance(rules.read_drawing(sheet.write(tmp_path / "lu.gds"), CELL))


def test_lu_through_the_command(clean, tmp_path):
    gds = build_block(tmp_path / "block.gds",
                      extra=lambda sheet: sheet.box("activ", 200, 0, 201, 1))
    done, figures = run_cli(gds, clean[1])
    assert done.returncode == 0, done.stderr
    assert figures["lu_distance_um"] > rules.LU_TIE_DISTANCE_UM


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

LAYER_OF = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4",
            "Metal5": "metal5", "TopMetal2": "topmetal2"}


def spacing_layout(path, metal, width, run, spaces):
    """One line wider than the rule's width, with a 1 um line beside it at
    each space in turn, each over a parallel run above the rule's."""
    sheet = Sheet(CELL)
    layer = LAYER_OF[metal]
    length = (run + 2) * len(spaces) + 5
    sheet.box(layer, 0, 0, length, width + 0.1)
    for k, space in enumerate(spaces):
        left = 2 + k * (run + 2)
        sheet.box(layer, left, width + 0.1 + space, left + run + 0.5, width + 0.1 + space + 1)
    return rules.read_drawing(sheet.write(path), CELL)


@pytest.mark.parametrize("rule", rules.SPACING_RULES, ids=[rule[0] for rule in rules.SPACING_RULES])
def test_spacing_rule_breaks_and_holds(tmp_path, rule):
    figure, metal, width, run, space = rule
    broken, _ = rules.spacing_margins(spacing_layout(tmp_path / "broken.gds", metal, width, run, [space - 0.02]))
    held, _ = rules.spacing_margins(spacing_layout(tmp_path / "held.gds", metal, width, run, [space + 0.05]))
    assert broken[figure] == pytest.approx(-0.02, abs=0.002)
    assert held[figure] == pytest.approx(0.05, abs=0.002)


@pytest.mark.parametrize("spaces", [[0.30, 0.25], [0.25, 0.30]])
def test_spacing_finds_the_closest_pair_in_both_orders(tmp_path, spaces):
    margins, _ = rules.spacing_margins(spacing_layout(tmp_path / "two.gds", "Metal3", 0.39, 1.0, spaces))
    assert margins["m3e_margin_um"] == pytest.approx(0.01, abs=0.002)


def test_short_run_does_not_qualify(tmp_path):
    sheet = Sheet(CELL)
    sheet.box("metal2", 0, 0, 20, 1)
    sheet.box("metal2", 5, 1.2, 5.9, 2.2)
    margins, notes = rules.spacing_margins(rules.read_drawing(sheet.write(tmp_path / "short.gds"), CELL))
    assert margins["m2e_margin_um"] == rules.SPACING_WINDOW_UM
    assert any(note.startswith("m2e_margin_um") for note in notes)


def test_no_wide_line_prints_the_window_with_a_note(tmp_path):
    sheet = Sheet(CELL)
    sheet.box("metal4", 0, 0, 20, 0.3)
    sheet.box("metal4", 0, 0.5, 20, 0.8)
    margins, notes = rules.spacing_margins(rules.read_drawing(sheet.write(tmp_path / "narrow.gds"), CELL))
    assert margins["m4e_margin_um"] == rules.SPACING_WINDOW_UM
    assert any("no Metal4 is wider than 0.39 um" in note for note in notes)


def test_spacing_break_through_the_command(clean, tmp_path):
    def wide_pair(sheet):
        sheet.box("metal5", 0, 200, 20, 201)
        sheet.box("metal5", 2, 201.2, 18, 202)
    gds = build_block(tmp_path / "block.gds", extra=wide_pair)
    done, figures = run_cli(gds, clean[1])
    assert done.returncode == 0, done.stderr
    assert figures["m5e_margin_um"] == pytest.approx(-0.04, abs=0.002)
    assert "note: m5f_margin_um" in done.stdout

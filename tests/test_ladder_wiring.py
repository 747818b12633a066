# ----------------------------------------------------------------------------
# test_ladder_wiring.py    Known layouts for the ladder wiring figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from drawn_sheet import DBU, Sheet
from gilrung import kit_rules
from gilrung import ladder_wiring as wiring

ROOT = Path(__file__).resolve().parents[1]

PORTS = (["vref", "vdac"] + [f"{line}{bit}" for line in ("u", "ub", "d") for bit in range(7, -1, -1)]
         + ["vdd", "vss"])

def rppd(sheet, left, bottom, right, top, vertical=True):
    """A unit drawn as the kit draws rppd: body on PolyRes, 1 um GatPoly heads,
    here with a 0.8 um contact block in each."""
    if vertical:
        heads = [(left, bottom - 1, right, bottom), (left, top, right, top + 1)]
        sheet.box("extblock", left - 0.2, bottom - 1.2, right + 0.2, top + 1.2)
        sheet.box("psd", left - 0.2, bottom - 1.2, right + 0.2, top + 1.2)
    else:
        heads = [(left - 1, bottom, left, top), (right, bottom, right + 1, top)]
        sheet.box("extblock", left - 1.2, bottom - 0.2, right + 1.2, top + 0.2)
        sheet.box("psd", left - 1.2, bottom - 0.2, right + 1.2, top + 0.2)
    sheet.box("polyres", left, bottom, right, top)
    sheet.box("salblock", left, bottom, right, top)
    for head in heads:
        sheet.box("gatpoly", *head)
        sheet.box("cont", head[0] + 0.1, head[1] + 0.1, head[2] - 0.1, head[3] - 0.1)
        sheet.box("metal1", *head)
    return heads


def via_array(sheet, x, y, count=2, pitch=0.41):
    """count x count Via1 cuts of 0.19 um, centred on (x, y)."""
    span = (count - 1) * pitch
    for i in range(count):
        for j in range(count):
            cx, cy = x - span / 2 + i * pitch, y - span / 2 + j * pitch
            sheet.box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def build_ladder(path, mid_extra=None, node_width=None, mid_metal2=(), drop_labels=(),
                 cell_name=wiring.CELL, extra=None):
    """A small ladder in the shape of gilrung_ladder: node k at x = 20 (7 - k),
    series units along y = 0, each leg's two units stacked above its node and
    its switch above them, the termination leg at x = 160."""
    mid_extra = mid_extra or {}
    node_width = node_width or {}
    sheet = Sheet(cell_name)
    labels = {}
    nodes = ["vdac"] + [f"n{bit}" for bit in range(6, -1, -1)]

    # series units and node strips
    for slot, node in enumerate(nodes):
        cx = 20.0 * slot
        half = node_width.get(node, 0.6) / 2
        left = cx - 3 if slot else cx - 0.3
        right = 160.3 if node == "n0" else cx + 3
        sheet.box("metal1", left, -half, right, half)
        if node != "n0":
            rppd(sheet, cx + 3, -0.5, cx + 17, 0.5, vertical=False)
        labels[node] = ("metal1_text", cx, 0)

    # legs
    legs = [(str(7 - slot), 20.0 * slot) for slot in range(8)] + [("term", 160.0)]
    for leg, cx in legs:
        suffix = leg
        extra_um = mid_extra.get(leg, 0.0)
        rppd(sheet, cx - 0.5, 3, cx + 0.5, 11)
        sheet.box("metal1", cx - 0.3, 0, cx + 0.3, 2.5)
        rppd(sheet, cx - 0.5, 14 + extra_um, cx + 0.5, 22 + extra_um)
        if leg in mid_metal2:
            via_array(sheet, cx, 11.5)
            via_array(sheet, cx, 13.5 + extra_um)
            sheet.box("metal2", cx - 0.5, 11.0, cx + 0.5, 14.0 + extra_um)
            labels[f"mid{suffix}"] = ("metal2_text", cx, 12.5)
        else:
            sheet.box("metal1", cx - 0.3, 11.5, cx + 0.3, 13.5 + extra_um)
            labels[f"mid{suffix}"] = ("metal1_text", cx, 12.5)

        # switch: source/drain bar on the sw side, vref pad beyond the gate
        s = 24 + extra_um
        sheet.box("metal1", cx - 0.3, 22.5 + extra_um, cx + 0.3, s + 1)
        sheet.box("activ", cx - 1, s, cx + 1, s + 4)
        sheet.box("nsd", cx - 1.2, s - 0.2, cx + 1.2, s + 4.2)
        sheet.box("gatpoly", cx - 1.2, s + 2, cx + 1.2, s + 2.45)
        sheet.box("cont", cx - 0.4, s + 0.6, cx + 0.4, s + 0.76)
        sheet.box("cont", cx - 0.4, s + 3.2, cx + 0.4, s + 3.36)
        sheet.box("metal1", cx - 0.5, s + 3, cx + 0.5, s + 3.6)
        sheet.box("activ", cx + 2, s, cx + 3, s + 1)
        sheet.box("psd", cx + 1.8, s - 0.2, cx + 3.2, s + 1.2)
        labels[f"sw{suffix}"] = ("metal1_text", cx, 23 + extra_um)
        if leg == "7":
            labels["vref"] = ("metal1_text", cx, s + 3.3)

    # port pads
    for position, port in enumerate(PORTS[2:]):
        sheet.box("metal1", 3.0 * position, -10, 3.0 * position + 1, -9)
        labels[port] = ("metal1_text", 3.0 * position + 0.5, -9.5)

    for name, (layer, x, y) in labels.items():
        if name not in drop_labels:
            sheet.label(layer, name, x, y)
    if extra:
        extra(sheet)
    return sheet.write(path)


def write_netlist(path):
    nets = " ".join(wiring.LADDER_NETS)
    path.write_text(f"* extracted {wiring.CELL}\n.subckt {wiring.CELL} {' '.join(PORTS)}\n"
                    f"* nets {nets}\n.ends\n")
    return path


def run_cli(gds, netlist=None):
    netlist = netlist or write_netlist(gds.parent / "ladder.spice")
    done = subprocess.run([sys.executable, "-m", "gilrung.ladder_wiring", str(gds), "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("note:"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done, figures


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    gds = build_ladder(tmp_path_factory.mktemp("clean") / "ladder.gds")
    done, figures = run_cli(gds)
    return gds, done, figures


# ----------------------------------------------------------------------------
# Resistance known answers
# ----------------------------------------------------------------------------

def terminal(left, bottom, right, top):
    return db.Region(db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU)))


def region(*boxes_um):
    out = db.Region()
    for box in boxes_um:
        out += terminal(*box)
    return out


def test_metal1_strip_between_contact_bars():
    # 100 um by 1 um, bars 0.16 um at each end: exactly 99.68 squares
    metal = {"Metal1": region((0, 0, 100, 1))}
    ohm = wiring.net_resistance(metal, {}, terminal(0, 0, 0.16, 1), terminal(99.84, 0, 100, 1), DBU)
    assert ohm == pytest.approx(0.135 * 99.68, rel=1e-6)


def test_metal2_strip_through_single_cuts():
    # one Via1 cut at each end of a 1 um wide Metal2 strip, 100 um between
    # cut centres; the pads under the cuts are whole terminals
    metal = {"Metal1": region((0, 0, 1, 1), (100, 0, 101, 1)), "Metal2": region((0, 0, 101, 1))}
    cuts = {"Via1": region((0.405, 0.405, 0.595, 0.595), (100.405, 0.405, 100.595, 0.595))}
    ohm = wiring.net_resistance(metal, cuts, terminal(0, 0, 1, 1), terminal(100, 0, 101, 1), DBU)
    assert ohm == pytest.approx(2 * 20.0 + 0.103 * 100.0, rel=0.01)


def test_metal2_strip_through_via_arrays():
    # 3 x 3 arrays (0.41 um pitch) at each end of a 2 um wide, 200 um Metal2
    # strip; uniform injection over an array of length p adds p / 3 squares
    cuts = db.Region()
    for centre in (1.0, 201.0):
        for i in range(3):
            for j in range(3):
                x, y = centre - 0.41 + 0.41 * i, 1.0 - 0.41 + 0.41 * j
                cuts += terminal(x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    metal = {"Metal1": region((0, 0, 2, 2), (200, 0, 202, 2)), "Metal2": region((0, 0, 202, 2))}
    ohm = wiring.net_resistance(metal, {"Via1": cuts}, terminal(0, 0, 2, 2), terminal(200, 0, 202, 2), DBU)
    span = 0.82 + 0.19
    expected = 2 * 20.0 / 9 + 0.103 * (200.0 - 2 * span / 2 + 2 * span / 3) / 2
    assert ohm == pytest.approx(expected, rel=0.01)


def test_cut_with_no_metal_above_is_left_out_with_a_note():
    metal = {"Metal1": region((0, 0, 100, 1))}
    cuts = {"Via1": region((50.405, 0.405, 50.595, 0.595))}
    notes = []
    ohm = wiring.net_resistance(metal, cuts, terminal(0, 0, 0.16, 1), terminal(99.84, 0, 100, 1), DBU, notes=notes)
    assert ohm == pytest.approx(0.135 * 99.68, rel=1e-6)
    assert notes == [("Via1", "Metal2", pytest.approx(50.5), pytest.approx(0.5))]


def test_open_net_fails():
    metal = {"Metal1": region((0, 0, 10, 1), (12, 0, 20, 1))}
    with pytest.raises(kit_rules.LayoutRuleError, match="not joined"):
        wiring.net_resistance(metal, {}, terminal(0, 0, 0.2, 1), terminal(19.8, 0, 20, 1), DBU)


# ----------------------------------------------------------------------------
# Ladder recognition
# ----------------------------------------------------------------------------

def test_clean_ladder_prints_every_figure(clean):
    _, done, figures = clean
    assert done.returncode == 0, done.stderr
    names = [f"leg_ohm_{leg}" for leg in wiring.LEGS] + ["leg_spread_ohm", "link_max_ohm"]
    assert sorted(figures) == sorted(names)

    # legs 6 to 1 are drawn alike, and the termination's long n0 strip is the largest
    inner = [figures[f"leg_ohm_{bit}"] for bit in range(6, 0, -1)]
    assert max(inner) - min(inner) < 1e-3
    legs = [figures[f"leg_ohm_{leg}"] for leg in wiring.LEGS]
    assert figures["leg_spread_ohm"] == pytest.approx(figures["leg_ohm_term"] - min(legs), abs=2e-4)


def test_clean_ladder_link(clean):
    _, _, figures = clean
    # contact blocks 4.2 um apart on a 0.6 um Metal1 strip, so 7 squares
    assert figures["link_max_ohm"] == pytest.approx(0.135 * 4.2 / 0.6, rel=0.02)


def test_mid_net_in_metal2_known_answer(tmp_path):
    gds = build_ladder(tmp_path / "ladder.gds", mid_extra={"3": 100.0}, mid_metal2=("3",))
    drawing = kit_rules.read_drawing(gds, wiring.CELL)
    _, parts, _ = wiring.ladder_resistances(drawing, wiring.trace_nets(drawing))
    # 2 x 2 arrays 102 um apart on a 1 um strip, each 0.6 um long
    expected = 2 * 20.0 / 4 + 0.103 * (102.0 - 0.6 + 2 * 0.6 / 3) / 1.0
    assert parts["3"][1] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("extra, longest, shortest", [({"6": 20.0, "1": 40.0}, "1", "6"),
                                                      ({"6": 40.0, "1": 20.0}, "6", "1")])
def test_leg_spread_finds_the_longest_leg_in_both_orders(tmp_path, extra, longest, shortest):
    gds = build_ladder(tmp_path / "ladder.gds", mid_extra=extra)
    done, figures = run_cli(gds)
    assert done.returncode == 0, done.stderr
    legs = {leg: figures[f"leg_ohm_{leg}"] for leg in wiring.LEGS}
    assert max(legs, key=legs.get) == longest
    assert legs[longest] - legs[shortest] == pytest.approx(0.135 * 20.0 / 0.6, rel=0.01)
    assert figures["leg_spread_ohm"] == pytest.approx(0.135 * 40.0 / 0.6, rel=0.02)


def test_link_max_finds_the_narrowest_link_in_both_orders(tmp_path):
    # a 0.2 um strip over about 4.2 um, against 0.3 um in the other link
    found = []
    for order, widths in enumerate(({"n4": 0.2, "n2": 0.3}, {"n4": 0.3, "n2": 0.2})):
        gds = build_ladder(tmp_path / f"ladder{order}.gds", node_width=widths)
        done, figures = run_cli(gds)
        assert done.returncode == 0, done.stderr
        found.append(figures["link_max_ohm"])
    assert found[0] == pytest.approx(found[1], abs=2e-4)
    assert found[0] == pytest.approx(0.135 * 4.2 / 0.2, rel=0.1)
    assert found[0] > 1.3 * 0.135 * 4.2 / 0.3


# ----------------------------------------------------------------------------
# Link limit
# ----------------------------------------------------------------------------

def test_link_limit_is_at_the_msb_unit():
    # the MSB transition moves by about 64 r / R LSB for r in the unit from vdac to n6
    limit, position = wiring.link_limit_ohm()
    assert position == 7
    assert limit == pytest.approx(0.05 * wiring.UNIT_OHM / 64, rel=0.03)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    done, _ = run_cli(tmp_path / "none.gds")
    assert done.returncode != 0
    assert "no GDS" in done.stderr


def test_missing_top_cell_fails(tmp_path):
    gds = build_ladder(tmp_path / "other.gds", cell_name="other_ladder")
    done, _ = run_cli(gds)
    assert done.returncode != 0
    assert "no cell gilrung_ladder" in done.stderr


@pytest.mark.parametrize("label", ["mid4", "swterm", "n3"])
def test_missing_label_fails(tmp_path, label):
    gds = build_ladder(tmp_path / "ladder.gds", drop_labels=(label,))
    done, _ = run_cli(gds)
    assert done.returncode != 0
    assert label in done.stderr


def test_shorted_labels_fail(tmp_path):
    gds = build_ladder(tmp_path / "ladder.gds",
                       extra=lambda sheet: sheet.box("metal1", 19.7, 11.5, 20.3, 23.0))
    done, _ = run_cli(gds)
    assert done.returncode != 0
    assert "sit on one net" in done.stderr


def test_netlist_of_another_cell_fails(clean, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text("* extracted\n.subckt gilrung_buffer inp inn out\n.ends\n")
    done, _ = run_cli(clean[0], netlist)
    assert done.returncode != 0
    assert ".subckt gilrung_ladder" in done.stderr


def test_netlist_without_a_ladder_net_fails(clean, tmp_path):
    netlist = tmp_path / "ladder.spice"
    nets = " ".join(net for net in wiring.LADDER_NETS if net != "mid5")
    netlist.write_text(f"* extracted\n.subckt gilrung_ladder {' '.join(PORTS)}\n* {nets}\n.ends\n")
    done, _ = run_cli(clean[0], netlist)
    assert done.returncode != 0
    assert "no net mid5" in done.stderr


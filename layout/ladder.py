# ----------------------------------------------------------------------------
# ladder.py    Gilrung R-2R ladder layout from kit PCells
# ----------------------------------------------------------------------------

# Run from the project root as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ladder.py
# The kit's PCell library SG13_dev is only registered inside klayout itself.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_shapes import Drawing, LAYERS, um  # noqa: E402

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

UNIT_LENGTH    = 180.0     # um
UNIT_WIDTH     = 3.0       # um
DUMMIES        = 2         # units at each end of the row
TERMINATION_DL = 0.2       # um, added to both termination units

UP_N_WIDTH     = 320.0     # um, gate u
UP_N_FINGERS   = 32
UP_P_WIDTH     = 240.0     # um, gate ub, well on vref
UP_P_FINGERS   = 24
DOWN_N_WIDTH   = 160.0     # um, gate d
DOWN_N_FINGERS = 16
N_LENGTH       = 0.45      # um
P_LENGTH       = 0.4       # um

PITCH          = 5.0       # um, unit to unit
PAD            = 5.0       # um, terminal pad beyond each unit end
TRACK_WIDTH    = 6.0       # um, TopMetal1 link over the unit bodies
TRACK_SPACE    = 1.64      # um
SPUR_MARGIN    = 0.7       # um, spur overhang beside a unit
SWITCH_GAP     = 3.0       # um, pad end to switch row

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds" / "gilrung_ladder.gds"

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Each leg holds the slots CENTRE - d and CENTRE + d, with unit a on the
# ladder node and unit b on the switch.
# The series units sit in slots 11 to 17 and are chained alternately at the
# top and bottom ends, so the ladder nodes alternate between the two ends. A
# leg takes its node and its switch at the node's end and its midpoint at the
# other end, which puts the switches of bits 7, 5, 3 and 1 above the row and
# the rest below it.

SLOTS = 2 * DUMMIES + 25
CENTRE = SLOTS // 2

LEGS = [
    # name    node     a slot        b slot        end of node and switch
    ("7",    "vdac",  CENTRE - 4,   CENTRE + 4,   "top"),
    ("6",    "n6",    CENTRE - 5,   CENTRE + 5,   "bottom"),
    ("5",    "n5",    CENTRE + 6,   CENTRE - 6,   "top"),
    ("4",    "n4",    CENTRE + 7,   CENTRE - 7,   "bottom"),
    ("3",    "n3",    CENTRE - 8,   CENTRE + 8,   "top"),
    ("2",    "n2",    CENTRE - 9,   CENTRE + 9,   "bottom"),
    ("1",    "n1",    CENTRE + 10,  CENTRE - 10,  "top"),
    ("0",    "n0",    CENTRE + 11,  CENTRE - 11,  "bottom"),
    ("term", "n0",    CENTRE - 12,  CENTRE + 12,  "bottom"),
]

# series unit k joins the two nets given, top end first
SERIES = [
    # slot         top     bottom
    (CENTRE - 3,   "vdac", "n6"),
    (CENTRE - 2,   "n5",   "n6"),
    (CENTRE - 1,   "n5",   "n4"),
    (CENTRE,       "n3",   "n4"),
    (CENTRE + 1,   "n3",   "n2"),
    (CENTRE + 2,   "n1",   "n2"),
    (CENTRE + 3,   "n1",   "n0"),
]

DUMMY_SLOTS = list(range(DUMMIES)) + list(range(SLOTS - DUMMIES, SLOTS))


def slot_x(slot):
    return slot * PITCH


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Side(Drawing):
    """Draws in a frame whose y runs outward from one end of the row."""

    def __init__(self, top, layout, transform):
        super().__init__(layout, top, transform)


# ----------------------------------------------------------------------------
# Switch devices
# ----------------------------------------------------------------------------
# Each device is drawn turned by 90 degrees, its fingers across the column.
# Its drains are tied on Metal2 in the right lane of the column and its
# sources in the left lane. A poly bar joins the gate fingers on one side.

def boxes(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


def mos(side, kind, width, length, fingers, right, bottom, gate_side):
    """Device edge at x = right, first finger at y = bottom, gate bar on gate_side."""
    transform = db.DCplxTrans(1.0, 90.0, False, right, bottom)
    cell = side.pcell(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, transform)
    finger = width / fingers
    strips = [box for box in boxes(side.layout, cell, "Metal1")
              if box.width() < 0.2 and box.height() > finger - 0.01]
    polys = [box for box in boxes(side.layout, cell, "GatPoly") if box.height() > finger]
    if len(strips) != fingers + 1 or len(polys) != fingers:
        raise RuntimeError(f"{kind} {width}u/{fingers}: {len(strips)} strips, {len(polys)} fingers")

    def put(layer, x0, y0, x1, y1):
        box = transform * db.DBox(x0, y0, x1, y1)
        return side.box(layer, box.left, box.bottom, box.right, box.top)

    def cuts(via, x0, y0, x1, y1, enclosure=None):
        box = transform * db.DBox(x0, y0, x1, y1)
        side.cuts(via, box.left, box.bottom, box.right, box.top, enclosure)

    # drains on odd strips, sources on even ones
    half = finger / 2
    drain, source = (0.3, half - 0.3), (half + 0.3, finger - 0.3)
    for index, strip in enumerate(strips):
        centre = strip.center().x
        span = drain if index % 2 else source
        put("Metal1", centre - 0.125, span[0], centre + 0.125, span[1])
        cuts("Via1", centre - 0.125, span[0], centre + 0.125, span[1], 0.03)
    first, last = strips[0].left - 0.1, strips[-1].right + 0.1
    drain_box = put("Metal2", first, drain[0], last, drain[1])
    source_box = put("Metal2", first, source[0], last, source[1])

    # gate bar
    start, end = polys[0].left, polys[-1].right
    bar = (-0.60, -0.18) if gate_side == "right" else (finger + 0.18, finger + 0.60)
    put("GatPoly", start, bar[0], end, bar[1])
    cuts("Cont", start, bar[0], end, bar[1])
    gate_box = put("Metal1", start - 0.05, bar[0] + 0.08, end + 0.05, bar[1] - 0.08)

    return {"drain": drain_box, "source": source_box, "gate": gate_box}


def device_height(layout, kind, width, length, fingers):
    probe = layout.create_cell(kind, "SG13_dev", {"w": um(width), "l": um(length), "ng": str(fingers)})
    activ = db.Region(probe.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
    layout.delete_cell(probe.cell_index())
    return activ.width()


# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------
# Bands run outward from the resistor row: up PMOS in a well on vref, up
# NMOS, down NMOS. Metal4 and Metal5 carry vref and vss across the row over
# their bands. The gate lines end at the outer edge of the band.

def bands(layout):
    start = PAD + 0.13 + SWITCH_GAP
    heights = {
        "up_p": device_height(layout, "pmosHV", UP_P_WIDTH, P_LENGTH, UP_P_FINGERS),
        "up_n": device_height(layout, "nmosHV", UP_N_WIDTH, N_LENGTH, UP_N_FINGERS),
        "down_n": device_height(layout, "nmosHV", DOWN_N_WIDTH, N_LENGTH, DOWN_N_FINGERS),
    }
    rows = {"start": start}
    rows["up_p"] = start + 1.5
    rows["up_n"] = rows["up_p"] + heights["up_p"] + 2.5
    rows["down_n"] = rows["up_n"] + heights["up_n"] + 1.5
    rows["end"] = rows["down_n"] + heights["down_n"] + 1.5
    rows["heights"] = heights
    # vref in two buses, because Metal4 and Metal5 wider than 30 um need slits
    rows["vref"] = (rows["up_p"] - 0.3, rows["up_p"] + heights["up_p"] + 0.3)
    rows["vref_n"] = (rows["up_n"] - 0.3, rows["up_n"] + heights["up_n"] + 0.3)
    rows["vss"] = (rows["down_n"] - 0.3, rows["down_n"] + heights["down_n"] + 0.3)
    rows["vref_well"] = (rows["up_p"] - 1.0, rows["up_p"] + heights["up_p"] + 1.0)
    return rows


def tap(side, kind, x, y0, y1, bus, rows):
    cell = side.pcell(kind, {"w": "1u", "l": um(y1 - y0)}, db.DCplxTrans(x, y0))
    metal = boxes(side.layout, cell, "Metal1")[0]
    low, high = max(y0 + metal.bottom, rows[bus][0] + 0.3), min(y0 + metal.top, rows[bus][1] - 0.3)
    side.box("Metal1", x + metal.left, low, x + metal.right, high)
    side.stack("Metal1", "Metal4", x + metal.left, low, x + metal.right, high)


def switch_column(side, rows, leg, x_b):
    finger = UP_N_WIDTH / UP_N_FINGERS
    for width, fingers in ((UP_P_WIDTH, UP_P_FINGERS), (DOWN_N_WIDTH, DOWN_N_FINGERS)):
        if abs(width / fingers - finger) > 1e-9:
            raise ValueError("the switch column needs one finger width for every device")

    # the switch lane lies under the unit's spur
    name = leg[0]
    right = x_b + UNIT_WIDTH + SPUR_MARGIN + 0.3
    heights = rows["heights"]
    lane = (right - finger / 2 + 0.3, right - 0.3)
    top = rows["down_n"] + heights["down_n"]

    # devices
    devices = {}
    if name != "term":
        devices["up_p"] = mos(side, "pmosHV", UP_P_WIDTH, P_LENGTH, UP_P_FINGERS, right, rows["up_p"], "left")
        devices["up_n"] = mos(side, "nmosHV", UP_N_WIDTH, N_LENGTH, UP_N_FINGERS, right, rows["up_n"], "right")
    devices["down_n"] = mos(side, "nmosHV", DOWN_N_WIDTH, N_LENGTH, DOWN_N_FINGERS, right, rows["down_n"], "left")

    # switch node lane
    side.box("Metal2", lane[0], rows["start"] - 1.0, lane[1], top)
    side.box("Metal3", lane[0], rows["start"] - 1.0, lane[1], top)
    for device in devices.values():
        drain = device["drain"]
        side.cuts("Via2", lane[0], drain.bottom, lane[1], drain.top)

    # sources to the buses
    for device in devices.values():
        source = device["source"]
        side.stack("Metal2", "Metal4", source.left, source.bottom, source.right, source.top)

    # gate lines
    # The up PMOS and the down NMOS both have their gate bars on the inner left
    # track, so the up PMOS line steps out to the outer left track in the gap
    # between the up bands and passes the down NMOS there.
    inner = (right - finger - 0.52, right - finger - 0.26)
    outer = (right - finger - 1.10, right - finger - 0.84)
    gate_right = (right + 0.26, right + 0.52)
    down_gate = devices["down_n"]["gate"]
    lines = {}
    if name != "term":
        step = rows["up_n"] - 1.5
        side.box("Metal1", inner[0], devices["up_p"]["gate"].bottom, inner[1], step + 0.3)
        side.box("Metal1", outer[0], step, inner[1], step + 0.3)
        lines["ub" + name] = side.box("Metal1", outer[0], step, outer[1], rows["end"])
        lines["u" + name] = side.box("Metal1", gate_right[0], devices["up_n"]["gate"].bottom, gate_right[1], rows["end"])
        lines["d" + name] = side.box("Metal1", inner[0], down_gate.bottom, inner[1], rows["end"])
    else:
        # the termination switch is always on, its gate on vdd
        lines["vdd"] = side.box("Metal1", inner[0], down_gate.bottom, inner[1], rows["end"])

    # substrate and well ties
    first_n = rows["up_n"] if name != "term" else rows["down_n"]
    tap(side, "ptap1", right + 1.2, first_n, rows["down_n"] + heights["down_n"], "vss", rows)
    if name != "term":
        tap(side, "ntap1", right + 1.2, rows["up_p"] + 0.5, rows["up_p"] + heights["up_p"] - 0.5, "vref", rows)
    return lines


# ----------------------------------------------------------------------------
# Row ends
# ----------------------------------------------------------------------------
# Every link is a spur of Metal2 to Metal5 from a terminal pad, over its own
# unit, to a TopMetal1 track across the unit bodies. The longest tracks sit
# nearest the row end, where their spurs are shortest.

def spur(side, slot, y0, y1):
    x = slot_x(slot)
    side.stack("Metal2", "Metal5", x - SPUR_MARGIN, y0, x + UNIT_WIDTH + SPUR_MARGIN, y1)


def pad(side, slot, offset):
    x = slot_x(slot)
    side.box("Metal1", x + 0.02, 0.13 + offset, x + UNIT_WIDTH - 0.02, PAD + 0.13)


def pad_cuts(side, slot, offset):
    x = slot_x(slot)
    side.cuts("Via1", x + 0.02, 0.13 + max(offset, 0.0), x + UNIT_WIDTH - 0.02, PAD + 0.13)


def row_end(side, end, offsets, rows):
    nets = {}
    for leg in LEGS:
        name, node, slot_a, slot_b, node_end = leg
        mid, switch = "mid" + name, "sw" + name
        if node_end == end:
            nets[slot_a], nets[slot_b] = node, switch
        else:
            nets[slot_a], nets[slot_b] = mid, mid
    for slot, top_net, bottom_net in SERIES:
        nets[slot] = top_net if end == "top" else bottom_net

    # series links on Metal1
    series = [slot for slot, *_ in SERIES]
    for slot in series[:-1]:
        if nets[slot] == nets[slot + 1]:
            side.box("Metal1", slot_x(slot) + 0.02, 0.13, slot_x(slot + 1) + UNIT_WIDTH - 0.02, PAD + 0.13)

    # terminal pads and labels
    labelled = set()
    for slot, net in sorted(nets.items()):
        pad(side, slot, offsets.get(slot, 0.0))
        if net not in labelled:
            side.label("Metal1", net, slot_x(slot) + UNIT_WIDTH / 2, PAD / 2)
            labelled.add(net)

    # tracks, one for each net that leaves this end inward
    groups = {}
    for slot, net in nets.items():
        if net.startswith("sw"):
            continue
        if slot in series and net in groups and any(abs(other - slot) == 1 for other in groups[net] if other in series):
            continue
        groups.setdefault(net, []).append(slot)
    order = sorted(groups.items(), key=lambda item: (-(max(item[1]) - min(item[1])), item[0]))
    for index, (net, slots) in enumerate(order):
        upper = -1.0 - index * (TRACK_WIDTH + TRACK_SPACE)
        lower = upper - TRACK_WIDTH
        left, right = slot_x(min(slots)) - SPUR_MARGIN, slot_x(max(slots)) + UNIT_WIDTH + SPUR_MARGIN
        side.box("TopMetal1", left, lower, right, upper)
        for slot in slots:
            spur(side, slot, lower, PAD + 0.13)
            pad_cuts(side, slot, offsets.get(slot, 0.0))
            x = slot_x(slot)
            side.cuts("TopVia1", x - SPUR_MARGIN, lower, x + UNIT_WIDTH + SPUR_MARGIN, upper)

    # switch links outward
    lines = {}
    for leg in LEGS:
        name, node, slot_a, slot_b, node_end = leg
        if node_end != end:
            continue
        spur(side, slot_b, 0.13, rows["start"] - 0.5)
        pad_cuts(side, slot_b, offsets.get(slot_b, 0.0))
        lines.update(switch_column(side, rows, leg, slot_x(slot_b)))
    for net, line in lines.items():
        side.label("Metal1", net, line.center().x, line.top - 0.5)

    # dummies tied to the vss straps
    left_strap, right_strap = strap_positions()["vss"]
    side.box("Metal1", left_strap[0], 0.13, slot_x(DUMMIES - 1) + UNIT_WIDTH - 0.02, PAD + 0.13)
    side.box("Metal1", slot_x(SLOTS - DUMMIES) + 0.02, 0.13, right_strap[1], PAD + 0.13)
    for strap in (left_strap, right_strap):
        side.cuts("Via1", strap[0], 0.13, strap[1], PAD + 0.13)
    for slot in DUMMY_SLOTS:
        pad(side, slot, 0.0)


def strap_positions():
    width = slot_x(SLOTS - 1) + UNIT_WIDTH
    return {
        "vss": ((-9.0, -3.0), (width + 3.0, width + 9.0)),
        "vref": (width + 10.0, width + 18.0),
        "extent": (-11.0, width + 20.0),
    }


# ----------------------------------------------------------------------------
# Supply buses and straps
# ----------------------------------------------------------------------------

def buses(side, rows):
    extent = strap_positions()["extent"]
    for bus in ("vref", "vref_n", "vss"):
        low, high = rows[bus]
        side.box("Metal4", extent[0], low, extent[1], high)
        side.box("Metal5", extent[0], low, extent[1], high)
        x = extent[0]
        while x + 4.0 <= extent[1]:
            side.cuts("Via4", x, low, x + 4.0, high)
            x += 20.0
    low, high = rows["vref_well"]
    side.box("NWell", extent[0] + 1.0, low, extent[1] - 1.0, high)
    side.box("ThickGateOx", extent[0] + 0.5, rows["start"], extent[1] - 0.5, rows["end"])


def straps(top_side, bottom_side, rows, layout, cell):
    positions = strap_positions()
    identity = Side(cell, layout, db.DCplxTrans())
    reach = UNIT_LENGTH + rows["end"]
    for strap in positions["vss"]:
        identity.box("Metal2", strap[0], -rows["end"], strap[1], reach)
        identity.box("Metal3", strap[0], -rows["end"], strap[1], reach)
        for side in (top_side, bottom_side):
            low, high = rows["vss"]
            side.cuts("Via2", strap[0], low, strap[1], high)
            side.cuts("Via3", strap[0], low, strap[1], high)
    strap = positions["vref"]
    for side in (top_side, bottom_side):
        for bus in ("vref", "vref_n"):
            low, high = rows[bus]
            side.stack("Metal4", "TopMetal2", strap[0], low, strap[1], high)
    high = rows["vref_n"][1]
    identity.box("TopMetal2", strap[0], -high, strap[1], UNIT_LENGTH + high)


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("gilrung_ladder")
    rows = bands(layout)

    # resistor units, the termination pair grown by the correction at both ends
    row = Side(top, layout, db.DCplxTrans())
    termination = [leg for leg in LEGS if leg[0] == "term"][0]
    offsets = {}
    for slot in range(SLOTS):
        length = UNIT_LENGTH
        if slot in termination[2:4]:
            length += TERMINATION_DL
            offsets[slot] = TERMINATION_DL / 2
        shift = -offsets.get(slot, 0.0)
        row.pcell("rppd", {"w": um(UNIT_WIDTH), "l": um(length), "b": "0"},
                  db.DCplxTrans(slot_x(slot), shift))

    # both row ends in a frame whose y runs outward
    top_side = Side(top, layout, db.DCplxTrans(1.0, 0.0, False, 0.0, UNIT_LENGTH))
    bottom_side = Side(top, layout, db.DCplxTrans(1.0, 0.0, True, 0.0, 0.0))
    for side, end in ((top_side, "top"), (bottom_side, "bottom")):
        row_end(side, end, offsets, rows)
        buses(side, rows)
    straps(top_side, bottom_side, rows, layout, top)

    # supply labels on the top buses, vdd on the termination gate line
    extent = strap_positions()["extent"]
    for net in ("vref", "vss"):
        top_side.label("Metal4", net, extent[0] + 2.0, sum(rows[net]) / 2)
    return layout, top


def main():
    layout, top = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"gilrung_ladder: {box.width():.2f} um x {box.height():.2f} um -> {OUTPUT}")


main()

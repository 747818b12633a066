# ----------------------------------------------------------------------------
# power.py    Gilrung supply detector layout from kit PCells
# ----------------------------------------------------------------------------

# Run from the project root as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/power.py
# The kit's PCell library SG13_dev is only registered inside klayout itself.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_shapes import Channels, um  # noqa: E402

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

SENSE_WIDTH     = 1.0       # um, xsense
SENSE_LENGTH    = 17.0      # um
LOAD_WIDTH      = 0.3       # um, xload
LOAD_LENGTH     = 400.0     # um
LIFT_WIDTH      = 26.0      # um, xlift
LIFT_LENGTH     = 26.0      # um
DETECT_N_WIDTH  = 2.0       # um, xdetn
DETECT_P_WIDTH  = 0.5       # um, xdetp
LOW_N_WIDTH     = 1.0       # um, xlown
LOW_P_WIDTH     = 4.0       # um, xlowp
NOR_N_WIDTH     = 1.0       # um, xnorna and xnornb
NOR_DET_WIDTH   = 4.0       # um, xnornc
NOR_P_WIDTH     = 4.0       # um, xnorpa and xnorpb
SLEEP_N_WIDTH   = 2.0       # um, xsleepn
SLEEP_P_WIDTH   = 4.0       # um, xsleepp
N_LENGTH        = 0.45      # um, every short NMOS
P_LENGTH        = 0.4       # um, every short PMOS
FINGERS         = 1         # every MOS

DEVICE_GAP      = 1.4       # um, Activ to Activ along the row
TRACK_WIDTH     = 0.4       # um, Metal2 tracks and Metal3 risers
TRACK_PITCH     = 1.0       # um
LINE_WIDTH      = 0.25      # um, Metal1 from a strip or gate to its track

LIFT_X          = 0.6       # um, MIM left edge
LIFT_Y          = 2.5       # um, MIM bottom edge
LOAD_X          = 31.0      # um, load Activ left end
LOAD_Y          = 2.0       # um, load Activ bottom
RAIL_Y          = 4.4       # um, substrate tie rail
ROW_Y           = 13.2      # um, Activ bottom of every device in the row
NMOS_X          = 36.0      # um, first NMOS

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds" / "gilrung_power.gds"

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The capacitor sits at the left. The load runs along the bottom from beside
# it in a well on vdd, with the vdd tie rail under it. Above the load lie the
# substrate tie rail, the gate channel, one row of devices (NMOS on the left,
# PMOS in a well on vdd on the right) and the drain channel. Every strip runs
# up on Metal1 to a Metal2 track in the drain channel, and every gate runs
# down to a track in the gate channel. Metal3 risers join a net's tracks.
# det is kept short and quiet. The load's drain, the capacitor's top plate
# and the det riser meet at the left end, and its gate track, which reaches
# xdetp about 47 um along, runs between the vss rail and vdd_lv.

GATE_TRACKS  = ["det", "vdd_lv", "detb", "lv_low", "asleep", "sleep_b"]                # upward from the rail
DRAIN_TRACKS = ["det", "vss", "detb", "lv_low", "sleep_b", "norp", "sleep", "vdd"]     # upward from the row
GATE_BASE    = RAIL_Y + 1.6
DRAIN_BASE   = ROW_Y + 5.8

# riser x between the capacitor and the row; vdd rises between the NMOS and the well
RISERS = {"det": 29.4, "vss": 31.4, "detb": 32.4, "lv_low": 33.4, "sleep_b": 34.4}

# NMOS row, left to right
#   name        width           length        strips (left, right)   gate
NMOS_ROW = [
    ("xsense",  SENSE_WIDTH,    SENSE_LENGTH, ("det", "vss"),        "vdd_lv"),
    ("xnornc",  NOR_DET_WIDTH,  N_LENGTH,     ("vss", "sleep_b"),    "det"),
    ("xdetn",   DETECT_N_WIDTH, N_LENGTH,     ("vss", "detb"),       "det"),
    ("xlown",   LOW_N_WIDTH,    N_LENGTH,     ("vss", "lv_low"),     "detb"),
    ("xnorna",  NOR_N_WIDTH,    N_LENGTH,     ("vss", "sleep_b"),    "asleep"),
    ("xnornb",  NOR_N_WIDTH,    N_LENGTH,     ("vss", "sleep_b"),    "lv_low"),
    ("xsleepn", SLEEP_N_WIDTH,  N_LENGTH,     ("vss", "sleep"),      "sleep_b"),
]

# PMOS row after the well tie
PMOS_ROW = [
    ("xdetp",   DETECT_P_WIDTH, P_LENGTH,     ("vdd", "detb"),       "det"),
    ("xlowp",   LOW_P_WIDTH,    P_LENGTH,     ("vdd", "lv_low"),     "detb"),
    ("xnorpa",  NOR_P_WIDTH,    P_LENGTH,     ("vdd", "norp"),       "asleep"),
    ("xnorpb",  NOR_P_WIDTH,    P_LENGTH,     ("norp", "sleep_b"),   "lv_low"),
    ("xsleepp", SLEEP_P_WIDTH,  P_LENGTH,     ("vdd", "sleep"),      "sleep_b"),
]

# port labels on their tracks, vss on the rail
LABELS = [("drain", "vdd"), ("drain", "lv_low"), ("drain", "sleep_b"), ("drain", "sleep"),
          ("gate", "vdd_lv"), ("gate", "asleep")]




# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Block(Channels):
    def __init__(self):
        super().__init__("gilrung_power", (GATE_BASE, GATE_TRACKS), (DRAIN_BASE, DRAIN_TRACKS),
                         TRACK_PITCH, TRACK_WIDTH, LINE_WIDTH)
        self.risers = dict(RISERS)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def mos(block, kind, width, length, x, strips, gate):
    """Device with its Activ from x at ROW_Y, strips and gate taken to their tracks."""
    transform = db.DCplxTrans(x, ROW_Y)
    cell = block.pcell(kind, {"w": um(width), "l": um(length), "ng": str(FINGERS)}, transform)
    metal = [box for box in block.shapes(cell, transform, "Metal1")
             if box.width() < 0.2 and box.height() > width - 0.01]
    polys = [box for box in block.shapes(cell, transform, "GatPoly") if box.height() > width]
    if len(metal) != 2 or len(polys) != 1:
        raise RuntimeError(f"{kind} {width}u: {len(metal)} strips, {len(polys)} fingers")
    block.devices += 1

    for strip, net in zip(metal, strips):
        block.line("drain", net, strip.center().x, ROW_Y)

    # gate bar under the finger
    left, right = polys[0].left, polys[0].right
    block.box("GatPoly", left, ROW_Y - 0.60, right, ROW_Y - 0.18)
    block.cuts("Cont", left, ROW_Y - 0.60, right, ROW_Y - 0.18)
    block.box("Metal1", left - 0.05, ROW_Y - 0.52, right + 0.05, ROW_Y - 0.26)
    block.line("gate", gate, (left + right) / 2, ROW_Y - 0.26)

    return block.extent(cell, transform, "Activ").right


def ntap(block, x, y, length, across=False):
    """Well tie 1 um wide, upright at x or lying along x when across."""
    if across:
        transform = db.DCplxTrans(1.0, 270.0, False, x, y + 1.0)
    else:
        transform = db.DCplxTrans(x, y)
    cell = block.pcell("ntap1", {"w": "1u", "l": um(length)}, transform)
    return block.shapes(cell, transform, "Metal1")[0]


# ----------------------------------------------------------------------------
# Load and its rails
# ----------------------------------------------------------------------------
# The load is one straight device. Its gate is contacted once, at the drain
# end, and tied up to the substrate rail.

def load(block, vdd_rail):
    transform = db.DCplxTrans(LOAD_X, LOAD_Y)
    cell = block.pcell("pmosHV", {"w": um(LOAD_WIDTH), "l": um(LOAD_LENGTH), "ng": str(FINGERS)}, transform)
    block.devices += 1
    drain, source = block.shapes(cell, transform, "Metal1")

    # drain to the det riser
    x = block.risers["det"]
    bar = (LOAD_Y - 0.05, LOAD_Y + LOAD_WIDTH + 0.05)
    block.box("Metal1", x - 0.3, bar[0], drain.right, bar[1])
    block.box("Metal2", x - 0.3, bar[0], x + 0.3, bar[1])
    block.cuts("Via1", x - 0.3, bar[0], x + 0.3, bar[1], 0.05)
    block.cuts("Via2", x - 0.3, bar[0], x + 0.3, bar[1], 0.05)

    # source down to the vdd rail
    block.box("Metal1", source.left - 0.1, vdd_rail.bottom, source.right + 0.1, source.top)

    # gate bar above the drain end
    top = LOAD_Y + LOAD_WIDTH
    left = LOAD_X + 1.0
    block.box("GatPoly", left, top + 0.18, left + 1.2, top + 0.60)
    block.cuts("Cont", left, top + 0.18, left + 1.2, top + 0.60)
    block.box("Metal1", left - 0.05, top + 0.26, left + 1.25, top + 0.52)
    block.box("Metal1", left + 0.45, top + 0.26, left + 0.75, RAIL_Y + 0.5)

    return block.extent(cell, transform, "Activ").right


def vdd_rail(block, right):
    """Tie rail under the load, from under the capacitor to the load's far end."""
    left = LIFT_X
    metal = ntap(block, left, 0.0, right - left, across=True)
    block.box("NWell", left - 0.62, -0.62, right + 0.62, LOAD_Y + LOAD_WIDTH + 1.0)
    return metal


def vss_rail(block, right):
    left = RISERS["det"] + 0.6
    transform = db.DCplxTrans(1.0, 270.0, False, left, RAIL_Y + 1.0)
    cell = block.pcell("ptap1", {"w": "1u", "l": um(right - left)}, transform)
    metal = block.shapes(cell, transform, "Metal1")[0]
    block.box("Metal2", metal.left, metal.bottom, metal.right, metal.top)
    x = metal.left
    while x + 2.0 <= metal.right:
        block.cuts("Via1", x, metal.bottom, x + 2.0, metal.top)
        x += 10.0
    return metal


# ----------------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------------
# The kit's cmim has its top plate (PLUS, TopMetal1) first and its bottom
# plate (MINUS, Metal5) second, as the schematic's det and vdd. The bottom
# plate drops onto the vdd rail, and the top plate reaches right to a Metal5
# island at the top of the det riser.

def lift(block, rail_metal, island_y):
    transform = db.DCplxTrans(LIFT_X, LIFT_Y)
    cell = block.pcell("cmim", {"w": um(LIFT_WIDTH), "l": um(LIFT_LENGTH)}, transform)
    block.devices += 1
    plate = block.shapes(cell, transform, "Metal5")[0]
    top = block.shapes(cell, transform, "TopMetal1")[0]

    # bottom plate to the vdd rail
    block.box("Metal5", plate.left + 2.0, rail_metal.bottom, plate.left + 10.0, plate.bottom)
    block.stack("Metal1", "Metal5", plate.left + 2.0, rail_metal.bottom, plate.left + 10.0, rail_metal.top)

    # top plate to the det riser
    x = block.risers["det"]
    island = (x - 0.9, island_y, x + 0.9, island_y + 1.8)
    block.box("TopMetal1", top.right - 4.0, island[1], island[2], island[3])
    block.stack("Metal3", "TopMetal1", *island)
    return island


# ----------------------------------------------------------------------------
# Tracks and risers
# ----------------------------------------------------------------------------

def tracks(block, rail_metal, vdd_metal, island):
    for net, x in block.risers.items():
        block.touch("drain", net, x)
        if net in GATE_TRACKS:
            block.touch("gate", net, x)

    for (channel, net), xs in sorted(block.reach.items()):
        low, high = block.track(channel, net)
        block.box("Metal2", min(xs) - 0.4, low, max(xs) + 0.4, high)

    half = TRACK_WIDTH / 2
    for net, x in block.risers.items():
        ends = [block.track("drain", net)]
        if net in GATE_TRACKS:
            ends.append(block.track("gate", net))
        if net == "vss":
            ends.append((rail_metal.bottom, rail_metal.top))
        if net == "vdd":
            ends.append((vdd_metal.bottom, vdd_metal.top))
            block.box("Metal2", x - 0.3, vdd_metal.bottom, x + 0.3, vdd_metal.top)
            block.cuts("Via1", x - 0.3, vdd_metal.bottom, x + 0.3, vdd_metal.top, 0.05)
        bottom = min(low for low, _ in ends)
        top = max(high for _, high in ends)
        if net == "det":
            bottom, top = LOAD_Y - 0.05, island[3]
        block.box("Metal3", x - half, bottom, x + half, top)
        for low, high in ends:
            block.cuts("Via2", x - half, low, x + half, high, 0.03)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def build():
    block = Block()

    # NMOS row
    x = NMOS_X
    for _, width, length, strips, gate in NMOS_ROW:
        x = mos(block, "nmosHV", width, length, x, strips, gate) + DEVICE_GAP
    nmos_end = x - DEVICE_GAP

    block.risers["vdd"] = nmos_end + 2.0
    well_left = nmos_end + 3.5

    # PMOS row behind its well tie
    x = well_left + 1.0
    height = max(width for _, width, *_ in PMOS_ROW)
    tie = ntap(block, x, ROW_Y, height)
    block.line("drain", "vdd", tie.center().x, tie.top)
    x += 1.0 + DEVICE_GAP
    for _, width, length, strips, gate in PMOS_ROW:
        x = mos(block, "pmosHV", width, length, x, strips, gate) + DEVICE_GAP
    pmos_end = x - DEVICE_GAP
    well_top = ROW_Y + height + 1.0
    block.box("NWell", well_left, ROW_Y - 1.2, pmos_end + 1.0, well_top)

    # load, its vdd rail and the substrate rail
    load_end = LOAD_X + LOAD_LENGTH + 0.68
    vdd_metal = vdd_rail(block, load_end)
    load(block, vdd_metal)
    rail_metal = vss_rail(block, nmos_end + 1.0)

    # capacitor, its det island above the drain channel
    island = lift(block, vdd_metal, DRAIN_BASE + len(DRAIN_TRACKS) * TRACK_PITCH + 0.4)

    # thick oxide over the load and the row
    block.box("ThickGateOx", LIFT_X - 1.5, -1.5, load_end + 1.5, well_top + 0.5)

    tracks(block, rail_metal, vdd_metal, island)

    for channel, net in LABELS:
        low, high = block.track(channel, net)
        block.label("Metal2", net, max(block.reach[(channel, net)]), (low + high) / 2)
    block.label("Metal2", "vss", rail_metal.right - 1.0, rail_metal.center().y)
    return block


def main():
    block = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    box = block.top.dbbox()
    print(f"gilrung_power: {box.width():.2f} um x {box.height():.2f} um, "
          f"{block.devices} devices -> {OUTPUT}")


main()

# ----------------------------------------------------------------------------
# bias.py    Gilrung bias reference layout from kit PCells
# ----------------------------------------------------------------------------

# Run from the project root as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py
# The kit's PCell library SG13_dev is only registered inside klayout itself.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_shapes import Channels, LAYERS, um  # noqa: E402

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

UNIT_WIDTH     = 4.0       # um, xunit, xscaled1 to xscaled4, xsense
UNIT_LENGTH    = 2.0       # um
MIRROR_WIDTH   = 12.0      # um, xmirror_ref and xmirror_out each
MIRROR_LENGTH  = 1.0       # um
MIRROR_FINGERS = 2
DEGEN_WIDTH    = 3.0       # um, xdegen
DEGEN_LENGTH   = 260.0     # um
TRICKLE_WIDTH  = 0.4       # um, xtrickle1 to xtrickle4
TRICKLE_LENGTH = 100.0     # um
CUT_WIDTH      = 1.0       # um, xtrickle_cut
CUT_LENGTH     = 0.45      # um
KICK_WIDTH     = 1.0       # um, xkick
KICK_LENGTH    = 1.0       # um
CLAMP_P_WIDTH  = 4.0       # um, xclamp_vbp
CLAMP_N_WIDTH  = 1.0       # um, xclamp_gate and xclamp_sense
CLAMP_LENGTH   = 0.45      # um

DEVICE_GAP     = 1.4       # um, Activ to Activ along the row
TRICKLE_PITCH  = 1.4       # um, row to row in the trickle stack
TRACK_WIDTH    = 0.4       # um, Metal2 tracks and Metal3 risers
TRACK_PITCH    = 1.0       # um
LINE_WIDTH     = 0.25      # um, Metal1 from a strip or gate to its track

RESISTOR_X     = 2.0       # um, left end of the resistor body
RAIL_Y         = 4.2       # um, substrate tie rail above the resistor
ROW_Y          = 13.0      # um, Activ bottom of every device in the row
NMOS_X         = 7.0       # um, first NMOS

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds" / "gilrung_bias.gds"

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# One row of devices, NMOS on the left and the n-well on vdd on the right.
# Every source and drain strip runs up on Metal1 to a Metal2 track in the
# drain channel above the row, and every gate runs down to a track in the
# gate channel below it. Metal3 risers join a net's two tracks. The resistor
# lies along the bottom under the substrate tie rail, which carries vss.

GATE_TRACKS  = ["gate", "sense", "sleep", "vbp", "vdd", "sleep_b"]   # upward from the rail
DRAIN_TRACKS = ["vss", "source", "vbp", "gate", "sense", "vdd"]      # upward from the row
GATE_BASE    = RAIL_Y + 1.6
DRAIN_BASE   = ROW_Y + 7.8

# riser x left of the NMOS row; vbp and vdd rise between the NMOS and the well
RISERS = {"source": 1.0, "vss": 3.0, "gate": 4.0, "sense": 5.0}

# NMOS row, left to right. The dummies have every terminal on vss and the
# mirror's dummies every terminal on vdd, so LVS drops them and the schematic
# has none.
#   name             width          length        strips (left, right)   gate
NMOS_ROW = [
    ("xsense",       UNIT_WIDTH,    UNIT_LENGTH,  ("vss", "sense"),      "gate"),
    ("dummy",        UNIT_WIDTH,    UNIT_LENGTH,  ("vss", "vss"),        "vss"),
    ("xscaled1",     UNIT_WIDTH,    UNIT_LENGTH,  ("source", "vbp"),     "gate"),
    ("xscaled2",     UNIT_WIDTH,    UNIT_LENGTH,  ("source", "vbp"),     "gate"),
    ("xunit",        UNIT_WIDTH,    UNIT_LENGTH,  ("vss", "gate"),       "gate"),
    ("xscaled3",     UNIT_WIDTH,    UNIT_LENGTH,  ("source", "vbp"),     "gate"),
    ("xscaled4",     UNIT_WIDTH,    UNIT_LENGTH,  ("source", "vbp"),     "gate"),
    ("dummy",        UNIT_WIDTH,    UNIT_LENGTH,  ("vss", "vss"),        "vss"),
    ("xkick",        KICK_WIDTH,    KICK_LENGTH,  ("vss", "vbp"),        "sense"),
    ("xclamp_gate",  CLAMP_N_WIDTH, CLAMP_LENGTH, ("vss", "gate"),       "sleep"),
    ("xclamp_sense", CLAMP_N_WIDTH, CLAMP_LENGTH, ("vss", "sense"),      "sleep"),
]

# The mirror pair is one PCell of four fingers, drains at the ends and in
# the middle: xmirror_ref, xmirror_out, xmirror_out, xmirror_ref.
MIRROR_STRIPS = ("vbp", "vdd", "gate", "vdd", "vbp")

# trickle stack from the bottom row up: left strip, right strip
TRICKLE_ROWS = [
    ("trickle4", "trickle3"),      # xtrickle4
    ("trickle2", "trickle3"),      # xtrickle3
    ("trickle2", "trickle1"),      # xtrickle2
    ("vdd", "trickle1"),           # xtrickle1
]




# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Block(Channels):
    def __init__(self):
        super().__init__("gilrung_bias", (GATE_BASE, GATE_TRACKS), (DRAIN_BASE, DRAIN_TRACKS),
                         TRACK_PITCH, TRACK_WIDTH, LINE_WIDTH)
        self.risers = dict(RISERS)

    # The dummy gates end on the tie rail itself.
    def line(self, channel, net, x, y):
        if channel == "gate" and net == "vss":
            half = LINE_WIDTH / 2
            self.box("Metal1", x - half, RAIL_Y + 0.5, x + half, y)
            return
        super().line(channel, net, x, y)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def mos(block, kind, width, length, fingers, x, strips, gate):
    """Device with its Activ from x at ROW_Y, strips and gate taken to their tracks."""
    transform = db.DCplxTrans(x, ROW_Y)
    cell = block.pcell(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, transform)
    finger = width / fingers
    metal = [box for box in block.shapes(cell, transform, "Metal1")
             if box.width() < 0.2 and box.height() > finger - 0.01]
    polys = [box for box in block.shapes(cell, transform, "GatPoly") if box.height() > finger]
    if len(metal) != fingers + 1 or len(polys) != fingers or len(strips) != fingers + 1:
        raise RuntimeError(f"{kind} {width}u/{fingers}: {len(metal)} strips, {len(polys)} fingers")
    block.devices += fingers

    for strip, net in zip(metal, strips):
        if net:
            block.line("drain", net, strip.center().x, ROW_Y)

    # gate bar under the fingers
    left, right = polys[0].left, polys[-1].right
    block.box("GatPoly", left, ROW_Y - 0.60, right, ROW_Y - 0.18)
    block.cuts("Cont", left, ROW_Y - 0.60, right, ROW_Y - 0.18)
    block.box("Metal1", left - 0.05, ROW_Y - 0.52, right + 0.05, ROW_Y - 0.26)
    block.line("gate", gate, (left + right) / 2, ROW_Y - 0.26)

    activ = db.Region(cell.begin_shapes_rec(block.layout.layer(*LAYERS["Activ"]))).bbox()
    return {"right": x + activ.to_dtype(block.layout.dbu).right, "strips": metal}


def trickle(block, x):
    """Four long PMOS one above another, in series, their gates joined in poly."""
    rows = []
    for index, nets in enumerate(TRICKLE_ROWS):
        transform = db.DCplxTrans(x, ROW_Y + index * TRICKLE_PITCH)
        cell = block.pcell("pmosHV", {"w": um(TRICKLE_WIDTH), "l": um(TRICKLE_LENGTH), "ng": "1"}, transform)
        metal = block.shapes(cell, transform, "Metal1")
        if len(metal) != 2:
            raise RuntimeError(f"trickle row {index}: {len(metal)} strips")
        rows.append(dict(zip(nets, [("left", metal[0]), ("right", metal[1])])))
        block.devices += 1

    # series links between rows on Metal1
    for lower, upper in zip(rows, rows[1:]):
        for net in set(lower) & set(upper):
            low, high = lower[net][1], upper[net][1]
            block.box("Metal1", low.left, low.bottom, low.right, high.top)
    top = rows[-1]["vdd"][1]
    block.line("drain", "vdd", top.center().x, top.bottom)

    # poly spine over the rows near the left end, contacted under the stack
    spine = (x + 2.0, x + 2.5)
    block.box("GatPoly", spine[0], ROW_Y - 0.60, spine[1], ROW_Y + (len(rows) - 1) * TRICKLE_PITCH + 0.4)
    block.box("GatPoly", spine[0] - 0.25, ROW_Y - 0.60, spine[1] + 0.25, ROW_Y - 0.18)
    block.cuts("Cont", spine[0] - 0.25, ROW_Y - 0.60, spine[1] + 0.25, ROW_Y - 0.18)
    block.box("Metal1", spine[0] - 0.30, ROW_Y - 0.52, spine[1] + 0.30, ROW_Y - 0.26)
    block.line("gate", "gate", sum(spine) / 2, ROW_Y - 0.26)

    activ_right = x + TRICKLE_LENGTH + 0.68
    return rows[0]["trickle4"][1], activ_right, ROW_Y + (len(rows) - 1) * TRICKLE_PITCH + TRICKLE_WIDTH


def ntap(block, x, y, length, across=False):
    """Well tie 1 um wide, upright at x or lying along x when across."""
    if across:
        transform = db.DCplxTrans(1.0, 270.0, False, x, y + 1.0)
    else:
        transform = db.DCplxTrans(x, y)
    cell = block.pcell("ntap1", {"w": "1u", "l": um(length)}, transform)
    return block.shapes(cell, transform, "Metal1")[0]


# ----------------------------------------------------------------------------
# Resistor and substrate rail
# ----------------------------------------------------------------------------
# The resistor is drawn straight, so that its PCell l is the schematic's.

def resistor(block):
    transform = db.DCplxTrans(1.0, 270.0, False, RESISTOR_X, DEGEN_WIDTH)
    cell = block.pcell("rppd", {"w": um(DEGEN_WIDTH), "l": um(DEGEN_LENGTH), "b": "0"}, transform)
    block.devices += 1
    left, right = block.shapes(cell, transform, "Metal1")

    # source end up a Metal3 riser
    x = block.risers["source"]
    block.box("Metal1", x - 0.5, left.bottom, left.right, left.top)
    block.box("Metal2", x - 0.5, left.bottom + 0.3, left.right, left.top - 0.3)
    block.cuts("Via1", x - 0.5, left.bottom + 0.3, left.right, left.top - 0.3)
    block.box("Metal3", x - 0.5, left.bottom + 0.3, x + 0.5, left.top - 0.3)
    block.cuts("Via2", x - 0.5, left.bottom + 0.3, x + 0.5, left.top - 0.3)
    low, high = block.track("drain", "source")
    block.box("Metal3", x - TRACK_WIDTH / 2, left.bottom + 0.3, x + TRACK_WIDTH / 2, high)
    block.cuts("Via2", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high, 0.03)
    block.touch("drain", "source", x)
    return right


def rail(block, right_terminal):
    length = right_terminal.right + 0.4 - (RESISTOR_X - 0.5)
    transform = db.DCplxTrans(1.0, 270.0, False, RESISTOR_X - 0.5, RAIL_Y + 1.0)
    cell = block.pcell("ptap1", {"w": "1u", "l": um(length)}, transform)
    metal = block.shapes(cell, transform, "Metal1")[0]

    # Metal2 over the tie's Metal1, the resistor's vss end joined to it
    block.box("Metal2", metal.left, metal.bottom, metal.right, metal.top)
    x = metal.left
    while x + 2.0 <= metal.right:
        block.cuts("Via1", x, metal.bottom, x + 2.0, metal.top)
        x += 10.0
    block.box("Metal1", right_terminal.left, right_terminal.bottom, metal.right, metal.bottom + 0.3)
    return metal


# ----------------------------------------------------------------------------
# Tracks and risers
# ----------------------------------------------------------------------------

def tracks(block, rail_metal):
    for net, x in block.risers.items():
        if net != "source":
            block.touch("drain", net, x)
            if net != "vss":
                block.touch("gate", net, x)

    for (channel, net), xs in sorted(block.reach.items()):
        if channel == "gate" and net == "vss":
            continue
        low, high = block.track(channel, net)
        block.box("Metal2", min(xs) - 0.4, low, max(xs) + 0.4, high)

    for net, x in block.risers.items():
        if net == "source":
            continue
        half = TRACK_WIDTH / 2
        top = block.track("drain", net)
        bottom = (rail_metal.bottom, rail_metal.top) if net == "vss" else block.track("gate", net)
        block.box("Metal3", x - half, bottom[0], x + half, top[1])
        for low, high in (bottom, top):
            block.cuts("Via2", x - half, low, x + half, high, 0.03)


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def build():
    block = Block()
    right_terminal = resistor(block)
    rail_metal = rail(block, right_terminal)

    # NMOS row, the unit in the middle of its four copies
    x = NMOS_X
    for _, width, length, strips, gate in NMOS_ROW:
        x = mos(block, "nmosHV", width, length, 1, x, strips, gate)["right"] + DEVICE_GAP
    nmos_end = x - DEVICE_GAP

    block.risers["vbp"] = nmos_end + 2.0
    block.risers["vdd"] = nmos_end + 3.0
    well_left = nmos_end + 4.5

    # PMOS row: tie, dummy, mirror, dummy, clamp and cut
    x = well_left + 1.0
    finger = MIRROR_WIDTH / MIRROR_FINGERS
    tie = ntap(block, x, ROW_Y, finger)
    block.line("drain", "vdd", tie.center().x, tie.top)
    x += 1.0 + DEVICE_GAP
    x = mos(block, "pmosHV", finger, MIRROR_LENGTH, 1, x, ("vdd", "vdd"), "vdd")["right"] + DEVICE_GAP
    x = mos(block, "pmosHV", 2 * MIRROR_WIDTH, MIRROR_LENGTH, 2 * MIRROR_FINGERS, x,
            MIRROR_STRIPS, "vbp")["right"] + DEVICE_GAP
    x = mos(block, "pmosHV", finger, MIRROR_LENGTH, 1, x, ("vdd", "vdd"), "vdd")["right"] + DEVICE_GAP
    x = mos(block, "pmosHV", CLAMP_P_WIDTH, CLAMP_LENGTH, 1, x, ("vdd", "vbp"), "sleep_b")["right"] + DEVICE_GAP
    cut_left = x
    cut = mos(block, "pmosHV", CUT_WIDTH, CUT_LENGTH, 1, x, ("sense", None), "sleep")

    # trickle stack beside the cut, its bottom row's left end on the cut's source
    stack_left = cut["right"] + 0.5
    trickle4, stack_right, stack_top = trickle(block, stack_left)
    source = cut["strips"][1]
    block.box("Metal1", source.left, trickle4.bottom, trickle4.right, trickle4.top)
    ntap(block, stack_left, stack_top + 1.2, stack_right - stack_left, across=True)

    # The cut and the stack rows sit closer than the pSD space rule allows
    # between their PCells' own pSD, so one pSD covers them all.
    block.box("pSD", cut_left - 0.18, ROW_Y - 0.40, stack_right + 0.18, stack_top + 0.40)

    # well on vdd and thick oxide over every device
    well_top = stack_top + 2.2 + 1.0
    block.box("NWell", well_left, ROW_Y - 1.2, stack_right + 1.0, well_top)
    block.box("ThickGateOx", NMOS_X - 1.0, ROW_Y - 1.7, stack_right + 1.5, well_top + 0.5)

    tracks(block, rail_metal)

    # labels on the Metal2 tracks, vss on the rail
    for channel, net in (("drain", "vbp"), ("drain", "vdd"), ("drain", "gate"), ("drain", "sense"),
                         ("drain", "source"), ("gate", "sleep"), ("gate", "sleep_b")):
        low, high = block.track(channel, net)
        block.label("Metal2", net, min(block.reach[(channel, net)]), (low + high) / 2)
    block.label("Metal2", "vss", rail_metal.left + 1.0, rail_metal.center().y)
    return block


def main():
    block = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    box = block.top.dbbox()
    print(f"gilrung_bias: {box.width():.2f} um x {box.height():.2f} um, "
          f"{block.devices} device fingers -> {OUTPUT}")


main()

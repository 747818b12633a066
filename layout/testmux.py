# ----------------------------------------------------------------------------
# testmux.py    Gilrung test mux layout from kit PCells
# ----------------------------------------------------------------------------

# Run from the project root as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/testmux.py
# The kit's PCell library SG13_dev is only registered inside klayout itself.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_shapes import Drawing, new_cell, um  # noqa: E402

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# device sizes, one line for each schematic transistor
SIZES = {
    # instance   PCell      w      l      ng
    "xtapn":   ("nmosHV",  10.0,  0.6,   2),
    "xswn":    ("nmosHV",  10.0,  0.6,   2),
    "xswp":    ("pmosHV",   5.0,  0.4,   2),
}
ISO_WIDTH      = 2.0       # um, xiso
ISO_LENGTH     = 36.0      # um
ISO_BENDS      = 0

ROW_Y          = 5.0       # um, Activ bottom of every transistor
TIE_X          = 0.0       # um, substrate tie left of the row
DEVICE_GAP     = 1.4       # um, Activ to Activ along the row
WELL_GAP       = 2.0       # um, NMOS Activ to the n-well
WELL_MARGIN    = 1.0       # um, n-well beyond its Activ
OXIDE_MARGIN   = 0.8       # um, thick oxide beyond the n-well and the gate bars
TRACK_Y        = 3.6       # um, bottom of the out and vdac tracks
TRACK_WIDTH    = 0.4       # um
MID_Y          = 2.6       # um, bottom of the mid bar
MID_WIDTH      = 0.4       # um
LINE_WIDTH     = 0.25      # um, Metal1 from a strip down to its track
RESISTOR_Y     = 0.0       # um, bottom of the resistor body

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds" / "gilrung_testmux.gds"

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# One row, left to right: substrate tie, tap NMOS, output NMOS, and the
# output PMOS with its well tie in an n-well on vdd. Each transistor has its
# two fingers round one middle drain on mid, the smaller junction, and its
# gate bar on top, which carries the gate's label. Every strip runs down on
# Metal1. The outer ones end on the Metal2 tracks of out and vdac, and the
# middle ones cross the tracks to the Metal1 bar of mid, which ends on the
# resistor's near terminal. The resistor lies along the bottom with pad at
# its far end.

ROW = [
    # instance  outer    gate
    ("xtapn",   "vdac",  "tap"),
    ("xswn",    "out",   "en"),
    ("xswp",    "out",   "enb"),
]




# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Block(Drawing):
    def __init__(self):
        super().__init__(*new_cell("gilrung_testmux"))
        self.devices = 0



# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def mos(block, name, x):
    """Transistor with its Activ from x at ROW_Y, gate bar on top, strips down."""
    kind, width, length, fingers = SIZES[name]
    transform = db.DCplxTrans(x, ROW_Y)
    cell = block.pcell(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, transform)
    finger = width / fingers
    strips = [box for box in block.shapes(cell, transform, "Metal1")
              if box.width() < 0.2 and box.height() > finger - 0.01]
    polys = [box for box in block.shapes(cell, transform, "GatPoly") if box.height() > finger]
    if len(strips) != fingers + 1 or len(polys) != fingers:
        raise RuntimeError(f"{name}: {len(strips)} strips, {len(polys)} fingers")
    block.devices += 1

    # gate bar
    left, right = polys[0].left, polys[-1].right
    top = ROW_Y + finger
    block.box("GatPoly", left, top + 0.18, right, top + 0.60)
    block.cuts("Cont", left, top + 0.18, right, top + 0.60)
    gate = block.box("Metal1", left - 0.05, top + 0.26, right + 0.05, top + 0.52)

    activ = block.extent(cell, transform, "Activ")
    return {"strips": strips, "gate": gate, "activ": activ}


def tie(block, kind, x, length):
    transform = db.DCplxTrans(x, ROW_Y)
    cell = block.pcell(kind, {"w": "1u", "l": um(length)}, transform)
    return block.shapes(cell, transform, "Metal1")[0]


def line(block, strip, bottom):
    centre = strip.center().x
    half = LINE_WIDTH / 2
    return block.box("Metal1", centre - half, bottom, centre + half, strip.bottom + 0.3)


# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# Drawn straight, so that its PCell l is the schematic's.

def resistor(block, x):
    transform = db.DCplxTrans(1.0, 270.0, False, x, RESISTOR_Y + ISO_WIDTH)
    params = {"w": um(ISO_WIDTH), "l": um(ISO_LENGTH), "b": str(ISO_BENDS)}
    cell = block.pcell("rppd", params, transform)
    block.devices += 1
    near, far = block.shapes(cell, transform, "Metal1")
    return near, far


# ----------------------------------------------------------------------------
# Test mux
# ----------------------------------------------------------------------------

def build():
    block = Block()

    # substrate tie, NMOS pair
    nmos_finger = SIZES["xtapn"][1] / SIZES["xtapn"][3]
    vss = tie(block, "ptap1", TIE_X, nmos_finger)
    x = TIE_X + 1.0 + DEVICE_GAP
    devices = {}
    for name in ("xtapn", "xswn"):
        devices[name] = mos(block, name, x)
        x = devices[name]["activ"].right + DEVICE_GAP

    # n-well on vdd with the PMOS and its tie
    well_left = devices["xswn"]["activ"].right + WELL_GAP
    devices["xswp"] = mos(block, "xswp", well_left + WELL_MARGIN)
    pmos_finger = SIZES["xswp"][1] / SIZES["xswp"][3]
    vdd = tie(block, "ntap1", devices["xswp"]["activ"].right + DEVICE_GAP, pmos_finger)
    well_right = vdd.right + 0.08 + WELL_MARGIN
    well_top = ROW_Y + pmos_finger + 0.60 + WELL_MARGIN
    block.box("NWell", well_left, ROW_Y - WELL_MARGIN, well_right, well_top)

    # thick oxide over the row
    gate_top = max(device["gate"].top for device in devices.values()) + 0.08
    block.box("ThickGateOx", TIE_X - OXIDE_MARGIN, ROW_Y - WELL_MARGIN - OXIDE_MARGIN,
              well_right + OXIDE_MARGIN, max(gate_top, well_top) + OXIDE_MARGIN)

    # out and vdac tracks
    tracks = {}
    track_top = TRACK_Y + TRACK_WIDTH
    for name, net, _ in ROW:
        outer = devices[name]["strips"][0::2]
        for strip in outer:
            line(block, strip, TRACK_Y)
            half = LINE_WIDTH / 2
            block.cuts("Via1", strip.center().x - half, TRACK_Y, strip.center().x + half, track_top, 0.03)
        left, right = outer[0].center().x - 0.4, outer[-1].center().x + 0.4
        if net in tracks:
            left = min(left, tracks[net][0])
            right = max(right, tracks[net][1])
        tracks[net] = (left, right)
    for net, (left, right) in tracks.items():
        block.box("Metal2", left, TRACK_Y, right, track_top)

    # resistor, its near end under the tap NMOS's middle strip
    middles = [devices[name]["strips"][1] for name, _, _ in ROW]
    near, far = resistor(block, middles[0].center().x)

    # mid bar from the middle strips to the resistor's near terminal
    for strip in middles:
        line(block, strip, MID_Y)
    mid = block.box("Metal1", near.left, MID_Y, middles[-1].center().x + LINE_WIDTH / 2, MID_Y + MID_WIDTH)
    block.box("Metal1", near.left, near.bottom, near.right, MID_Y + MID_WIDTH)

    # labels
    for name, net, gate in ROW:
        box = devices[name]["gate"]
        block.label("Metal1", gate, box.center().x, box.center().y)
    for net, (left, right) in tracks.items():
        block.label("Metal2", net, (left + right) / 2, TRACK_Y + TRACK_WIDTH / 2)
    block.label("Metal1", "mid", mid.center().x, mid.center().y)
    block.label("Metal1", "pad", far.center().x, far.center().y)
    block.label("Metal1", "vss", vss.center().x, vss.center().y)
    block.label("Metal1", "vdd", vdd.center().x, vdd.center().y)
    return block


def main():
    block = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    block.layout.write(str(OUTPUT))
    box = block.top.dbbox()
    print(f"gilrung_testmux: {box.width():.2f} um x {box.height():.2f} um, "
          f"{block.devices} devices -> {OUTPUT}")


main()

# ----------------------------------------------------------------------------
# lshift.py    Gilrung level shifter cell from kit PCells
# ----------------------------------------------------------------------------

# Run from the project root as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lshift.py
# The kit's PCell library SG13_dev is only registered inside klayout itself.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_shapes import CUTS, LAYERS, Drawing, new_cell, um  # noqa: E402

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# device sizes, one line for each schematic instance
SIZES = {
    # instance   PCell      w      l      ng
    "xinvn":   ("nmos",     1.0,   0.13,  1),
    "xinvp":   ("pmos",     2.0,   0.13,  1),
    "xreset":  ("nmosHV",   1.0,   0.45,  1),
    "xpullx":  ("nmosHV",  10.0,   0.45,  2),
    "xpully":  ("nmosHV",  10.0,   0.45,  2),
    "xloadx":  ("pmosHV",   1.0,   1.0,   1),
    "xloady":  ("pmosHV",   1.0,   1.0,   1),
    "xndan":   ("nmosHV",   2.0,   0.45,  1),
    "xndbn":   ("nmosHV",   2.0,   0.45,  1),
    "xndcn":   ("nmosHV",   2.0,   0.45,  1),
    "xndap":   ("pmosHV",   2.0,   0.4,   1),
    "xndbp":   ("pmosHV",   2.0,   0.4,   1),
    "xndcp":   ("pmosHV",   2.0,   0.4,   1),
    "xoutdn":  ("nmosHV",   6.0,   0.45,  2),
    "xoutdp":  ("pmosHV",   1.0,   0.4,   1),
    "xsendn":  ("nmosHV",   2.0,   0.45,  1),
    "xsendp":  ("pmosHV",   0.5,   2.0,   1),
    "xnuan":   ("nmosHV",   2.0,   0.45,  1),
    "xnubn":   ("nmosHV",   2.0,   0.45,  1),
    "xnuap":   ("pmosHV",   1.0,   0.4,   1),
    "xnubp":   ("pmosHV",   1.0,   0.4,   1),
    "xoutun":  ("nmosHV",   1.0,   0.45,  1),
    "xoutup":  ("pmosHV",   1.0,   0.4,   1),
    "xnubn2":  ("nmosHV",   1.0,   0.45,  1),
    "xnubp2":  ("pmosHV",   2.0,   0.4,   1),
    "xoutbn":  ("nmosHV",   0.5,   0.45,  1),
    "xoutbp":  ("pmosHV",   2.0,   0.4,   1),
    "xsenun":  ("nmosHV",   2.0,   0.45,  1),
    "xsenup":  ("pmosHV",   0.5,   2.0,   1),
}

N_TOP          = 6.4       # um, top of every NMOS, bottom of the channel
N_GAP          = 0.6       # um, Activ to Activ in the NMOS row
P_GAP          = 0.8       # um, Activ to Activ in the PMOS row
OXIDE_GAP      = 1.0       # um, thin NMOS to the first hv NMOS
WELL_GAP       = 3.0       # um, thin PMOS to the first hv PMOS
THIN_HEAD      = -0.55     # um, thin gate contact beside its gate
TRACK_START    = 0.9       # um, N_TOP to the first track centre
TRACK_PITCH    = 0.5       # um
TRACK_WIDTH    = 0.24      # um
JOG            = 0.12      # um, PMOS drain riser outward of its strip
RAIL_WIDTH     = 0.6       # um, vss and vdd_lv
CELL_END       = 0.8       # um, beyond the last device

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds" / "gilrung_lshift.gds"

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Rails run along the cell: vss at the bottom, vdd over the PMOS row and
# vdd_lv above it. The NMOS row hangs from N_TOP and the PMOS row stands on
# the channel, whose Metal2 tracks carry every signal. NMOS pins rise to the
# tracks on Metal1 and PMOS pins fall to them on Metal3, so the two rows
# never meet. in, reset and enable leave at the left end, u, ub and d at the
# right end.

# left to right, each device's strips and its gate
N_ROW = [
    # instance  strips                 gate
    ("xinvn",   ("vss", "inb"),        "in"),
    ("xreset",  ("vss", "y"),          "reset"),
    ("xpullx",  ("vss", "x", "vss"),   "in"),
    ("xpully",  ("vss", "y", "vss"),   "inb"),
    ("xndan",   ("nd", "nda"),         "x"),
    ("xndbn",   ("nda", "ndb"),        "ulow"),
    ("xndcn",   ("ndb", "vss"),        "enable"),
    ("xoutdn",  ("vss", "d", "vss"),   "nd"),
    ("xsendn",  ("vss", "dlow"),       "d"),
    ("xnuan",   ("nu", "nua"),         "y"),
    ("xnubn",   ("nua", "vss"),        "dlow"),
    ("xoutun",  ("vss", "u"),          "nu"),
    ("xnubn2",  ("vss", "nub"),        "nu"),
    ("xoutbn",  ("vss", "ub"),         "nub"),
    ("xsenun",  ("vss", "ulow"),       "u"),
]

P_ROW = [
    ("xinvp",   ("vdd_lv", "inb"),     "in"),
    ("xloadx",  ("vdd", "x"),          "y"),
    ("xloady",  ("vdd", "y"),          "x"),
    ("xndap",   ("vdd", "nd"),         "x"),
    ("xndbp",   ("vdd", "nd"),         "ulow"),
    ("xndcp",   ("vdd", "nd"),         "enable"),
    ("xoutdp",  ("vdd", "d"),          "nd"),
    ("xsendp",  ("vdd", "dlow"),       "d"),
    ("xnuap",   ("vdd", "nu"),         "y"),
    ("xnubp",   ("vdd", "nu"),         "dlow"),
    ("xoutup",  ("vdd", "u"),          "nu"),
    ("xnubp2",  ("vdd", "nub"),        "nu"),
    ("xoutbp",  ("vdd", "ub"),         "nub"),
    ("xsenup",  ("vdd", "ulow"),       "u"),
]

# series nodes, joined on Metal1 between neighbouring strips
LOCAL = ("nua", "nda", "ndb")

# channel tracks, 0 nearest the NMOS row
TRACKS = {
    "in":     0,  "nd":    0,  "nu":    0,
    "reset":  1,  "x":     1,  "d":     1,
    "enable": 2,  "dlow":  2,  "nub":   2,
    "inb":    3,  "ulow":  3,
    "y":      4,  "u":     4,
    "ub":     5,
}

LEFT_PORTS = ("in", "reset", "enable")
RIGHT_PORTS = ("u", "ub", "d")
INNER_LABELS = ("x", "y")


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Cell(Drawing):

    def __init__(self, name):
        super().__init__(*new_cell(name))

    def cut(self, layer, x, y):
        half = CUTS[layer][0] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def boxes(self, cell, layer, x, y):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        found = {polygon.bbox().to_dtype(self.layout.dbu).moved(x, y) for polygon in region.each()}
        return sorted(found, key=lambda box: (box.left, box.bottom))


def tall(name):
    _, width, _, fingers = SIZES[name]
    return width / fingers


def thin(name):
    return SIZES[name][0] in ("nmos", "pmos")


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# An NMOS stands with its Activ top on N_TOP, a PMOS with its Activ bottom on
# the row's floor, so that every gate contact faces the channel.

def place(cell, name, x, floor, nmos):
    kind, width, length, fingers = SIZES[name]
    finger = tall(name)
    y = floor - finger if nmos else floor
    pcell = cell.pcell(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, db.DCplxTrans(x, y))
    strips = [box for box in cell.boxes(pcell, "Metal1", x, y)
              if box.width() < 0.2 and abs(box.height() - finger) < 0.01]
    gates = [box for box in cell.boxes(pcell, "GatPoly", x, y) if box.height() > finger]
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{name}: {len(strips)} strips, {len(gates)} gates")
    activ = db.Region(pcell.begin_shapes_rec(cell.layout.layer(*LAYERS["Activ"]))).bbox()
    oxide = db.Region(pcell.begin_shapes_rec(cell.layout.layer(*LAYERS["ThickGateOx"]))).bbox()
    return {"strips": strips, "gates": gates,
            "activ": activ.to_dtype(cell.layout.dbu).moved(x, y),
            "oxide": oxide.to_dtype(cell.layout.dbu).moved(x, y) if not oxide.empty() else None}


def gate_contact(cell, device, name, floor, nmos):
    """Poly head with one contact past the Activ on the channel side; returns its x."""
    # A thin gate leaves no room for a riser between its strips' risers, so
    # its contact sits beside it, over the source side.
    gates = device["gates"]
    centre = gates[0].center().x + (THIN_HEAD if thin(name) else 0.0)
    sign = 1 if nmos else -1
    left = min(gates[0].left, centre - 0.15)
    right = max(gates[-1].right, centre + 0.15)
    cell.box("GatPoly", left, floor + sign * 0.16, right, floor + sign * 0.46)
    cell.cut("Cont", centre, floor + sign * 0.31)
    return centre


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def n_row(cell, x):
    pins, local, placed = [], {}, {}
    for index, (name, nets, gate) in enumerate(N_ROW):
        if index:
            x += OXIDE_GAP if index == 1 else N_GAP
        device = place(cell, name, x, N_TOP, True)
        placed[name] = device
        x = device["activ"].right

        for strip, net in zip(device["strips"], nets):
            if net == "vss":
                cell.box("Metal1", strip.left, RAIL_WIDTH / 2, strip.right, strip.bottom + 0.01)
            elif net in LOCAL:
                local.setdefault(net, []).append(strip)
            else:
                pins.append((net, strip.center().x, N_TOP - 0.3))

        centre = gate_contact(cell, device, name, N_TOP, True)
        pins.append((gate, centre, N_TOP + 0.18))

    # series nodes
    for net, strips in local.items():
        low = max(strip.bottom for strip in strips)
        cell.box("Metal1", strips[0].left, low, strips[-1].right, N_TOP)
    return pins, placed, x


def p_row(cell, x, floor, rail):
    pins, placed = [], {}
    for index, (name, nets, gate) in enumerate(P_ROW):
        if index:
            x += WELL_GAP if index == 1 else P_GAP
        device = place(cell, name, x, floor, False)
        placed[name] = device
        x = device["activ"].right

        # drains rise to Metal2 inside the Activ, stepped outward clear of the gate riser
        strips = device["strips"]
        for position, (strip, net) in enumerate(zip(strips, nets)):
            centre, middle = strip.center().x, strip.center().y
            if net == "vdd":
                cell.box("Metal1", strip.left, strip.top - 0.01, strip.right, sum(rail) / 2)
            elif net == "vdd_lv":
                continue
            else:
                step = JOG if position == len(strips) - 1 else -JOG
                cell.box("Metal1", centre - 0.105, strip.bottom, centre + 0.105, strip.top)
                cell.cut("Via1", centre, middle)
                cell.box("Metal2", min(centre - 0.105, centre + step - 0.105), middle - 0.25,
                         max(centre + 0.105, centre + step + 0.105), middle + 0.25)
                cell.cut("Via2", centre + step, middle)
                pins.append((net, centre + step, middle))

        # gate riser: Metal1 pad, Via1 and Via2 stacked below the contact
        centre = gate_contact(cell, device, name, floor, False)
        cell.box("Metal1", centre - 0.105, floor - 0.80, centre + 0.105, floor - 0.18)
        cell.box("Metal2", centre - 0.15, floor - 0.85, centre + 0.15, floor - 0.35)
        cell.cut("Via1", centre, floor - 0.60)
        cell.cut("Via2", centre, floor - 0.60)
        pins.append((gate, centre, floor - 0.60))
    return pins, placed, x


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def track_y(net):
    return N_TOP + TRACK_START + TRACKS[net] * TRACK_PITCH


def channel(cell, n_pins, p_pins, length):
    spans = {}
    for net, x, start in n_pins:
        y = track_y(net)
        cell.box("Metal1", x - 0.105, start, x + 0.105, y + 0.145)
        cell.cut("Via1", x, y)
        spans.setdefault(net, []).append(x)
    for net, x, start in p_pins:
        y = track_y(net)
        cell.box("Metal3", x - 0.105, y - 0.145, x + 0.105, start + 0.145)
        cell.cut("Via2", x, y)
        spans.setdefault(net, []).append(x)

    extents = {}
    for net, xs in spans.items():
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if net in LEFT_PORTS:
            left = 0.0
        if net in RIGHT_PORTS:
            right = length
        extents[net] = (left, right)
        y = track_y(net)
        cell.box("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # two nets on one track must leave a gap between them
    for net, (left, right) in extents.items():
        for other, (other_left, other_right) in extents.items():
            if net < other and TRACKS[net] == TRACKS[other]:
                if left < other_right + 0.3 and other_left < right + 0.3:
                    raise ValueError(f"tracks of {net} and {other} overlap")

    for net in LEFT_PORTS:
        cell.label("Metal2", net, 0.3, track_y(net))
    for net in RIGHT_PORTS:
        cell.label("Metal2", net, length - 0.3, track_y(net))
    for net in INNER_LABELS:
        left, right = extents[net]
        cell.label("Metal2", net, (left + right) / 2, track_y(net))


# ----------------------------------------------------------------------------
# Shifter
# ----------------------------------------------------------------------------

def build():
    cell = Cell("gilrung_lshift")
    channel_top = N_TOP + TRACK_START + max(TRACKS.values()) * TRACK_PITCH + TRACK_WIDTH / 2
    p_floor = channel_top + 0.26 + 0.85  # Metal2 space, then the gate riser pads
    p_height = max(tall(name) for name, *_ in P_ROW)
    ntap = (p_floor + p_height + 0.8, p_floor + p_height + 1.8)
    vdd_rail = (ntap[0] - 0.12, ntap[1] + 0.12)
    lv_rail = (vdd_rail[1] + 0.4, vdd_rail[1] + 0.4 + RAIL_WIDTH)

    # the thin pair sits right of the vdd_lv well tie
    tie_x = 0.3
    start = tie_x + 2.0
    p_pins, p_devices, p_end = p_row(cell, start, p_floor, vdd_rail)
    n_pins, n_devices, n_end = n_row(cell, start)
    length = max(p_end, n_end) + CELL_END

    # rails
    cell.box("Metal1", 0.0, 0.0, length, RAIL_WIDTH)
    cell.pcell("ptap1", {"w": um(length - 0.2), "l": "0.4u"}, db.DCplxTrans(0.1, 0.1))
    cell.box("Metal1", 0.0, vdd_rail[0], length, vdd_rail[1])
    cell.box("Metal2", 0.0, lv_rail[0], length, lv_rail[1])

    # vdd well and its tie under the vdd rail, the tie 0.7 um inside the well
    # at its ends because it lies in the oxide region (NW.e1)
    first = p_devices[P_ROW[1][0]]["activ"]
    cell.pcell("ntap1", {"w": um(length - 0.8 - first.left), "l": "1u"}, db.DCplxTrans(first.left, ntap[0]))
    cell.box("NWell", first.left - 0.7, p_floor - 0.62, length - 0.1, ntap[1] + 0.7)

    # vdd_lv well, its tie and the riser to the vdd_lv rail
    thin_p = p_devices[P_ROW[0][0]]
    source = thin_p["strips"][0]
    cell.pcell("ntap1", {"w": "1u", "l": um(tall("xinvp"))}, db.DCplxTrans(tie_x, p_floor))
    cell.box("NWell", tie_x - 0.24, p_floor - 0.31, thin_p["activ"].right + 0.31,
             p_floor + tall("xinvp") + 0.31)
    bar = cell.box("Metal1", tie_x + 0.08, p_floor + 0.5, source.right, p_floor + 1.5)
    riser = (tie_x + 1.1, source.left - 0.15)
    cell.box("Metal2", riser[0], bar.bottom, riser[1], lv_rail[1])
    for y in (bar.center().y - 0.25, bar.center().y + 0.25):
        for x in (riser[0] + 0.2, riser[1] - 0.2):
            cell.cut("Via1", x, y)

    # one oxide region over every hv device and the vdd tie
    oxide = db.DBox()
    for device in list(n_devices.values()) + list(p_devices.values()):
        if device["oxide"] is not None:
            oxide += device["oxide"]
    cell.box("ThickGateOx", oxide.left, oxide.bottom, length, ntap[1] + 0.3)

    channel(cell, n_pins, p_pins, length)

    cell.label("Metal1", "vss", length / 2, RAIL_WIDTH / 2)
    cell.label("Metal1", "vdd", length / 2, sum(vdd_rail) / 2)
    cell.label("Metal2", "vdd_lv", length / 2, sum(lv_rail) / 2)
    return cell


def main():
    cell = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(OUTPUT))
    box = cell.top.dbbox()
    print(f"gilrung_lshift: {box.width():.2f} um x {box.height():.2f} um -> {OUTPUT}")


main()

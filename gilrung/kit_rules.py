# ----------------------------------------------------------------------------
# kit_rules.py    LU.b, wide-metal spacing and port labels from a GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
RES = (24, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Sheet and via resistance are the tech LEF's, which equal the high-resistance
# corner of the kit's Magic extraction file (typical is about 20 % lower).
# The high corner is taken because every row on these figures is a maximum.
#
#                 name         drawn       text         ohm/sq
METALS = [
    ("Metal1",    (8, 0),     (8, 25),     0.135),
    ("Metal2",    (10, 0),    (10, 25),    0.103),
    ("Metal3",    (30, 0),    (30, 25),    0.103),
    ("Metal4",    (50, 0),    (50, 25),    0.103),
    ("Metal5",    (67, 0),    (67, 25),    0.103),
    ("TopMetal1", (126, 0),   (126, 25),   0.021),
    ("TopMetal2", (134, 0),   (134, 25),   0.0145),
]

# A cut of another size counts as its area over the kit's cut area.
#
#                 name         drawn       below        above        ohm/cut  cut um
VIAS = [
    ("Via1",      (19, 0),    "Metal1",    "Metal2",    20.0,    0.19),
    ("Via2",      (29, 0),    "Metal2",    "Metal3",    20.0,    0.19),
    ("Via3",      (49, 0),    "Metal3",    "Metal4",    20.0,    0.19),
    ("Via4",      (66, 0),    "Metal4",    "Metal5",    20.0,    0.19),
    ("TopVia1",   (125, 0),   "Metal5",    "TopMetal1", 4.0,     0.42),
    ("TopVia2",   (133, 0),   "TopMetal1", "TopMetal2", 2.2,     0.9),
]

SHEET = {name: ohm for name, _, _, ohm in METALS}


# ----------------------------------------------------------------------------
# Wide-metal spacing rules
# ----------------------------------------------------------------------------
# Conditions as the kit's rule table and DRC deck give them: a line wider than
# the width, a parallel run above the run length.
#
#                 figure            metal        width   run    space
SPACING_RULES = [
    ("m1e_margin_um",   "Metal1",    0.30,   1.0,   0.22),
    ("m1f_margin_um",   "Metal1",    10.0,   10.0,  0.60),
    ("m2e_margin_um",   "Metal2",    0.39,   1.0,   0.24),
    ("m2f_margin_um",   "Metal2",    10.0,   10.0,  0.60),
    ("m3e_margin_um",   "Metal3",    0.39,   1.0,   0.24),
    ("m3f_margin_um",   "Metal3",    10.0,   10.0,  0.60),
    ("m4e_margin_um",   "Metal4",    0.39,   1.0,   0.24),
    ("m4f_margin_um",   "Metal4",    10.0,   10.0,  0.60),
    ("m5e_margin_um",   "Metal5",    0.39,   1.0,   0.24),
    ("m5f_margin_um",   "Metal5",    10.0,   10.0,  0.60),
    ("tm2br_margin_um", "TopMetal2", 5.0,    50.0,  5.00),
]

# Spaces are searched up to this far beyond the required space. A rule with no
# qualifying pair that close prints this value as its margin, which is then a
# lower bound, and a note line says so.
SPACING_WINDOW_UM = 2.0

LU_TIE_DISTANCE_UM = 20.0


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class LayoutRuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

@dataclass
class Drawing:
    layout: db.Layout
    top: db.Cell
    dbu: float
    labels: list = field(default_factory=list)

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def um(self, value):
        return int(round(value / self.dbu))


def read_drawing(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutRuleError(f"cannot read {path} as GDS: {error}") from None
    if not layout.has_cell(cell):
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise LayoutRuleError(f"{path} has no cell {cell} (top cells: {names})")
    top = layout.cell(cell)
    drawing = Drawing(layout, top, layout.dbu)

    # labels in the top cell only
    for name, _, text_layer, _ in METALS:
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            drawing.labels.append((text.string, name, text.x, text.y))
    return drawing


# ----------------------------------------------------------------------------
# Latch-up tie distance (LU.b)
# ----------------------------------------------------------------------------

def circle(radius_dbu, points=64):
    # Vertices on the circle, so the grown ties never reach further than the
    # true distance and the figure errs high, by 0.12 % at most.
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * k / points)),
                                round(radius_dbu * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def lu_distance(drawing):
    activ = drawing.region(ACTIV)
    psd = drawing.region(PSD)
    chip = db.Region(drawing.top.bbox())
    pwell = chip - drawing.region(PWELL_BLOCK) - drawing.region(NWELL)
    nplus = (activ - (psd + drawing.region(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return 0.0, "no N+ area outside an n-well, so the tie distance is 0"
    if ties.is_empty():
        raise LayoutRuleError("N+ area outside an n-well, but no substrate tie (p+ Activ outside an n-well)")

    def covered(radius):
        if radius == 0:
            return (nplus - ties).is_empty()
        return (nplus - ties.minkowski_sum(circle(radius))).is_empty()

    low = 0
    high = max(1, int(math.ceil((nplus + ties).bbox().perimeter() / 2)))
    if covered(low):
        return 0.0, None
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * drawing.dbu, None


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def spacing_margins(drawing):
    layers = {name: drawn for name, drawn, _, _ in METALS}
    figures, notes = {}, []
    for figure, metal, width, run, space in SPACING_RULES:
        region = drawing.region(layers[metal])
        half = drawing.um(width / 2)
        wide = region.sized(-half).sized(half)
        window = space + SPACING_WINDOW_UM
        # Unshielded, because the wide lines are in both inputs and a shielded
        # check lets each copy hide its neighbour when both lines are wide.
        pairs = region.separation_check(wide, drawing.um(window), False, db.Metrics.Euclidian,
                                        None, drawing.um(run + 0.001), None, False)
        distances = [pair.distance() for pair in pairs.each()]
        if distances:
            figures[figure] = round(min(distances) * drawing.dbu - space, 4)
        else:
            figures[figure] = SPACING_WINDOW_UM
            if wide.is_empty():
                reason = f"no {metal} is wider than {width:g} um"
            else:
                reason = (f"no {metal} lies within {window:g} um of a line wider than {width:g} um "
                          f"over a run above {run:g} um")
            notes.append(f"{figure}: {reason}, so the margin printed is the search window of "
                         f"{SPACING_WINDOW_UM:g} um, a lower bound")
    return figures, notes


# ----------------------------------------------------------------------------
# Extracted netlist ports
# ----------------------------------------------------------------------------

def subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"no extracted netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutRuleError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise LayoutRuleError(f"{path} has no .subckt {cell} line")


def missing_nets(path, cell, nets):
    """Nets that the extracted netlist of cell does not name, so that figures
    measured on the drawing can be held to the circuit that the benches run."""
    subckt_ports(path, cell)
    words = set(Path(path).read_text().replace("=", " ").split())
    return [net for net in nets if net not in words]


def unlabelled_ports(ports, labels):
    named = {label[0].lower() for label in labels}
    return [port for port in ports if port.lower() not in named]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def measure(gds, netlist, cell):
    """Figures as (name, value) pairs and note lines."""
    ports = subckt_ports(netlist, cell)
    drawing = read_drawing(gds, cell)
    figures, notes = [], []

    distance, note = lu_distance(drawing)
    figures.append(("lu_distance_um", distance))
    if note:
        notes.append("lu_distance_um: " + note)

    margins, spacing_notes = spacing_margins(drawing)
    figures += list(margins.items())
    notes += spacing_notes

    missing = unlabelled_ports(ports, drawing.labels)
    figures.append(("ports_unlabelled", len(missing)))
    if missing:
        notes.append("ports with no label in the top cell: " + " ".join(missing))
    return figures, notes


def print_figures(figures, notes):
    width = max(len(name) for name, _ in figures)
    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name:<{width}} = {text}")
    for note in notes:
        print(f"note: {note}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gilrung.kit_rules",
                                     description="LU.b, wide-metal spacing and port labels of one drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="extracted netlist whose .subckt ports must carry labels")
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(args.gds, args.netlist, args.cell)
    except LayoutRuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())

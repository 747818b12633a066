# ----------------------------------------------------------------------------
# kit_shapes.py    Kit layers and drawing primitives for the layout scripts
# ----------------------------------------------------------------------------

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
TEXT = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
    "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25),
}

# cut size, cut space in arrays, enclosure by the metal on either side
CUTS = {
    "Cont":    (0.16, 0.20, 0.07),
    "Via1":    (0.19, 0.29, 0.06),
    "Via2":    (0.19, 0.29, 0.06),
    "Via3":    (0.19, 0.29, 0.06),
    "Via4":    (0.19, 0.29, 0.06),
    "TopVia1": (0.42, 0.42, 0.45),
    "TopVia2": (0.90, 1.06, 0.55),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_UP = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
          "Metal5": "TopVia1", "TopMetal1": "TopVia2"}


def um(value):
    return f"{value:g}u"


def snap(value, grid=0.005):
    return round(value / grid) * grid


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    """Shapes and kit PCells in one cell, drawn in a frame given by transform."""

    def __init__(self, layout, top, transform=None):
        self.layout = layout
        self.top = top
        self.transform = transform or db.DCplxTrans()

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape.transformed(self.transform))
        return shape

    def label(self, layer, text, x, y):
        point = self.transform * db.DPoint(x, y)
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, point.x, point.y))

    def pcell(self, name, params, transform):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found in SG13_dev")
        self.top.insert(db.DCellInstArray(cell.cell_index(), self.transform * transform))
        return cell

    def shapes(self, cell, transform, layer):
        """Boxes of a placed PCell's shapes on one layer, in this frame, left to right."""
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        found = [transform * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def extent(self, cell, transform, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return transform * region.bbox().to_dtype(self.layout.dbu)

    def cuts(self, via, x0, y0, x1, y1, enclosure=None):
        """An array of cuts centred in a rectangle less the enclosure."""
        size, space, default = CUTS[via]
        enclosure = default if enclosure is None else enclosure
        x0, x1 = min(x0, x1) + enclosure, max(x0, x1) - enclosure
        y0, y1 = min(y0, y1) + enclosure, max(y0, y1) - enclosure
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {via} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        pitch = size + space
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        start_x = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        start_y = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                left = start_x + column * pitch
                bottom = start_y + row * pitch
                self.box(via, left, bottom, left + size, bottom + size)
        return columns * rows

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal from layer low to layer high over one rectangle, with cut arrays."""
        first, last = STACK.index(low), STACK.index(high)
        for index in range(first, last + 1):
            self.box(STACK[index], x0, y0, x1, y1)
        for index in range(first, last):
            self.cuts(VIA_UP[STACK[index]], x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Track channels
# ----------------------------------------------------------------------------
# A gate channel below a device row and a drain channel above it, each a set
# of Metal2 tracks in a fixed order. Every strip or gate reaches its net's
# track by a Metal1 line and a Via1, and the channel remembers where each net
# was reached, so that the script can join a net's two tracks and label it.

class Channels(Drawing):

    def __init__(self, name, gate, drain, pitch, track_width, line_width):
        super().__init__(*new_cell(name))
        self.bases = {"gate": gate[0], "drain": drain[0]}
        self.names = {"gate": gate[1], "drain": drain[1]}
        self.pitch = pitch
        self.track_width = track_width
        self.line_width = line_width
        self.reach = {}
        self.devices = 0

    def touch(self, channel, net, x):
        self.reach.setdefault((channel, net), []).append(x)

    def track(self, channel, net):
        bottom = self.bases[channel] + self.names[channel].index(net) * self.pitch
        return bottom, bottom + self.track_width

    def line(self, channel, net, x, y):
        """A Metal1 line from y to the net's track, with its Via1 on the track."""
        half = self.line_width / 2
        low, high = self.track(channel, net)
        far = low if channel == "gate" else high
        self.box("Metal1", x - half, far, x + half, y)
        self.cuts("Via1", x - half, low, x + half, high, 0.03)
        self.touch(channel, net, x)

# ----------------------------------------------------------------------------
# drawn_sheet.py    Small layouts drawn box by box for the rule tests
# ----------------------------------------------------------------------------

import klayout.db as db

DBU = 0.001

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0),
    "salblock": (28, 0), "nwell": (31, 0), "extblock": (111, 0), "polyres": (128, 0),
    "metal1": (8, 0), "metal1_text": (8, 25), "via1": (19, 0), "metal2": (10, 0), "metal2_text": (10, 25),
    "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0),
}


class Sheet:
    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cell_name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYER[layer])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYER[layer])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path

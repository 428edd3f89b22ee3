import os

import pya

OUTPUT = "build/layout"

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(pya.DBox(left, bottom, right, top))

    def label(self, text, x, y):
        self.top.shapes(self.layers["metal3_text"]).insert(pya.DText(text, x, y))
        self.top.shapes(self.layers["metal3_pin"]).insert(pya.DText(text, x, y))

    def save(self):
        os.makedirs(OUTPUT, exist_ok=True)
        self.layout.write(os.path.join(OUTPUT, self.top.name + ".gds"))

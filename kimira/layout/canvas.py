"""Layout canvas"""

import klayout.db as db

from kimira.tech import load_layers

DBU = 0.001


def nm(value_um):
    return int(round(value_um / DBU))


class Canvas:
    """One top cell drawn in um on the 1 nm database grid."""

    def __init__(self, name, layers=None):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layers = layers or load_layers()
        self._index = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._index:
            gds_layer, datatype = self.layers.layer(name, purpose)
            self._index[key] = self.layout.layer(gds_layer, datatype)
        return self._index[key]

    def box(self, name, x1, y1, x2, y2, purpose="drawing"):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise ValueError(f"empty {name} box at ({x1}, {y1})")
        self.cell.shapes(self.layer(name, purpose)).insert(box)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name, "label")).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def merge(self):
        # Merge each layer so that GDS and LEF stay small and deterministic
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)
            for text in texts:
                shapes.insert(text)

    def region(self, name, purpose="drawing"):
        return db.Region(self.cell.shapes(self.layer(name, purpose)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)

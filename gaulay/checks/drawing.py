import os

import klayout.db as db

from gaulay.checks import CheckError
from gaulay.tech import LABELS, LAYERS

OPERATIONS = {"and": lambda first, second: first & second, "not": lambda first, second: first - second}


class Drawing:
    """The one top cell of a GDS file, flattened, with its layers as merged regions."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise CheckError(f"no layout at {path}")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"cannot read {path}: {error}") from None
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} has no top cell")
        if len(tops) > 1:
            raise CheckError(f"{path} has {len(tops)} top cells: {', '.join(sorted(cell.name for cell in tops))}")
        self.path = path
        self.layout = layout
        self.top = tops[0]
        self.top.flatten(True)
        self.name = self.top.name
        self.dbu = layout.dbu

    def index(self, name):
        return self.layout.find_layer(*LAYERS[name])

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self):
        """Text, routing layer and position of every label on the label datatypes."""
        found = []
        for layer, (number, datatype) in LABELS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text_string, layer, shape.text_pos))
        return found

    def units(self, microns):
        return round(microns / self.dbu)

    def microns(self, value):
        return value * self.dbu

    def point(self, point):
        return f"({self.microns(point.x):.3f}, {self.microns(point.y):.3f})"

    def box(self, box):
        return f"{self.point(box.p1)} to {self.point(box.p2)}"


class Nets:
    """Connectivity of the flattened top cell over the named layers.

    derived maps a new layer's name to an operation ("and" or "not") on two named
    layers, and joins lists the pairs of layers that touch electrically.
    """

    def __init__(self, drawing, layers, derived, joins):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing.layout, drawing.top, []))
        self.regions = {}
        for name in layers:
            index = drawing.index(name)
            if index is None:
                self.regions[name] = self.extractor.make_layer(name)
            else:
                self.regions[name] = self.extractor.make_layer(index, name)
        for name, (operation, first, second) in derived.items():
            self.regions[name] = OPERATIONS[operation](self.regions[first], self.regions[second])
            self.extractor.register(self.regions[name], name)
        for name in sorted({name for pair in joins for name in pair}):
            self.extractor.connect(self.regions[name])
        for first, second in joins:
            self.extractor.connect(self.regions[first], self.regions[second])
        self.extractor.extract_netlist()

    def probe(self, layer, point):
        """The net of the shape on layer at point, or None where there is no shape."""
        net = self.extractor.probe_net(self.regions[layer], point)
        return None if net is None else net.cluster_id

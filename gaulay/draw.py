import math
import os
import tempfile
from dataclasses import dataclass, field

import gdstk

from gaulay import netlist
from gaulay.errors import InputError
from gaulay.tech import GRID, LABELS, LAYERS, PINS, ROUTING, snap


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        return round(self.y1 - self.y0, 6)

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(snap(self.x0 - dx), snap(self.y0 - dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def moved(self, dx, dy):
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def mirrored(self):
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: Box

    def moved(self, dx, dy):
        return Pin(self.name, self.layer, self.box.moved(dx, dy))

    def mirrored(self):
        return Pin(self.name, self.layer, self.box.mirrored())


@dataclass
class Drawn:
    name: str
    cell: gdstk.Cell
    pins: list
    circuit: object
    extent: Box = None
    # the boxes of a block's parts by name, for its floorplan
    parts: dict = field(default_factory=dict)

    @property
    def spice(self):
        return self.circuit.text()

    def write(self, stem):
        """Write stem.gds, stem.spice and stem.pins."""
        write(self, stem)


def bounds(boxes):
    """The box around all of the given boxes."""
    return Box(min(box.x0 for box in boxes), min(box.y0 for box in boxes),
               max(box.x1 for box in boxes), max(box.y1 for box in boxes))


def rect(cell, layer, box):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(box.x0), snap(box.y0)), (snap(box.x1), snap(box.y1)),
                             layer=number, datatype=datatype))
    return box


def cuts(cell, layer, box, size, space):
    """Fill box with square cuts of the given size at the given spacing, centred."""
    pitch = size + space
    columns = max(0, math.floor((box.width + space) / pitch + 1e-9))
    rows = max(0, math.floor((box.height + space) / pitch + 1e-9))
    if columns == 0 or rows == 0:
        raise ValueError(f"no room for {layer} in {box}")
    x_start = _centred(box.x0, box.width, columns, size, pitch)
    y_start = _centred(box.y0, box.height, rows, size, pitch)
    placed = []
    for column in range(columns):
        for row in range(rows):
            x0 = snap(x_start + column * pitch)
            y0 = snap(y_start + row * pitch)
            placed.append(rect(cell, layer, Box(x0, y0, snap(x0 + size), snap(y0 + size))))
    return placed


def _centred(start, length, count, size, pitch):
    used = (count - 1) * pitch + size
    offset = (length - used) / 2
    return math.floor((start + offset) / GRID + 1e-9) * GRID


def label(cell, pin):
    number, datatype = PINS[pin.layer]
    cell.add(gdstk.rectangle((pin.box.x0, pin.box.y0), (pin.box.x1, pin.box.y1),
                             layer=number, datatype=datatype))
    number, datatype = LABELS[pin.layer]
    cell.add(gdstk.Label(pin.name, pin.box.center, layer=number, texttype=datatype))


def place(parent, child, dx, dy, mirror=False):
    """Place a child, mirrored about the x axis first if asked, and return its pins and extent there."""
    parent.add(gdstk.Reference(child.cell, (dx, dy), x_reflection=mirror))
    pins, extent = child.pins, child.extent
    if mirror:
        pins = [pin.mirrored() for pin in pins]
        extent = extent.mirrored()
    return {pin.name: pin.moved(dx, dy) for pin in pins}, extent.moved(dx, dy)


def finish(cell, pins, circuit):
    for pin in pins:
        label(cell, pin)
    (x0, y0), (x1, y1) = cell.bounding_box()
    extent = Box(snap(x0), snap(y0), snap(x1), snap(y1))
    return Drawn(cell.name, cell, list(pins), circuit, extent)


def rename(drawn, name):
    """Give a drawn cell and its subcircuit another name, unless a subcircuit inside already has it."""
    inside = {block.split()[1] for block in drawn.circuit.definitions()[:-1]}
    if name in inside:
        raise InputError("output", f"{name!r} is the name of a subcircuit inside the cell; give the cell another")
    drawn.cell.name = name
    drawn.circuit.name = name
    drawn.name = name
    return drawn


def flat_cell(drawn):
    """The top cell flattened, with only its own pins labelled."""
    flat = drawn.cell.copy(drawn.name, deep_copy=True)
    flat.flatten()
    pin_layers = {value for value in PINS.values()}
    flat.remove(*flat.labels)
    flat.remove(*[polygon for polygon in flat.polygons
                  if (polygon.layer, polygon.datatype) in pin_layers])
    for pin in drawn.pins:
        label(flat, pin)
    return flat


def _staged(folder, suffix):
    """A new file beside its final place, with the mode that open() would give it."""
    handle, path = tempfile.mkstemp(suffix=suffix, dir=folder)
    os.close(handle)
    # mkstemp leaves 0600; read the umask back by setting it, as no call only reads it
    mask = os.umask(0)
    os.umask(mask)
    os.chmod(path, 0o666 & ~mask)
    return path


def write_text(path, text):
    """Write one text file whole or not at all."""
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    staged = _staged(folder, ".part")
    try:
        with open(staged, "w") as stream:
            stream.write(text)
        os.replace(staged, path)
    finally:
        if os.path.exists(staged):
            os.remove(staged)


def write(drawn, stem):
    """Write stem.gds, stem.spice and stem.pins, all or none."""
    folder = os.path.dirname(stem) or "."
    os.makedirs(folder, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(flat_cell(drawn))
    pin_lines = [f"{pin.name} {pin.layer} {pin.box.x0:.3f} {pin.box.y0:.3f} {pin.box.x1:.3f} {pin.box.y1:.3f}"
                 for pin in drawn.pins]
    staged = []
    try:
        for suffix, content in ((".gds", None), (".spice", drawn.spice), (".pins", "\n".join(pin_lines) + "\n")):
            path = _staged(folder, suffix)
            staged.append((path, stem + suffix))
            if content is None:
                library.write_gds(path)
            else:
                with open(path, "w") as stream:
                    stream.write(content)
        for path, final in staged:
            os.replace(path, final)
    finally:
        for path, _ in staged:
            if os.path.exists(path):
                os.remove(path)


def read(stem):
    """A cell that write() left at stem, read back from its three files."""
    library = gdstk.read_gds(stem + ".gds")
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{stem}.gds holds {len(tops)} top cells, not one")
    cell = tops[0]
    pins = []
    with open(stem + ".pins") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if len(words) != 6 or words[1] not in ROUTING:
                raise ValueError(f"{stem}.pins line {number}: {line.strip()!r} is not NAME LAYER X0 Y0 X1 Y1")
            try:
                corners = [float(word) for word in words[2:]]
            except ValueError:
                raise ValueError(f"{stem}.pins line {number}: {line.strip()!r} has a corner that is not a number") from None
            pins.append(Pin(words[0], words[1], Box(*corners)))
    with open(stem + ".spice") as stream:
        circuit = netlist.read_subcircuit(stream.read(), cell.name)
    missing = sorted(set(circuit.ports) - {pin.name for pin in pins})
    if missing:
        raise ValueError(f"{stem}.pins lacks the ports {', '.join(missing)}")
    (x0, y0), (x1, y1) = cell.bounding_box()
    return Drawn(cell.name, cell, pins, circuit, Box(snap(x0), snap(y0), snap(x1), snap(y1)))

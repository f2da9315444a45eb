import os

import gdstk

from gaulay import netlist
from gaulay.devices.tap import tap, strip_width, well_inside
from gaulay.draw import Drawn, Pin, finish, place, read
from gaulay.errors import InputError
from gaulay.tech import rule, snap, snap_up

KINDS = ("ptap", "ntap")
# inner edge of the ring's tap to the outline of what it surrounds; an n-well band
# must keep nwell.2a from any well inside, on another net
CLEARANCE = {
    "ptap": 1.0,
    "ntap": snap_up(rule("nwell.2a") + well_inside() + 0.25),
}
# a ptap ring taps the substrate, which is the net that gaulay calls vss in every cell
SUBSTRATE = "vss"
GUARD = "guard"


def around_cell(target):
    """A drawn cell, or the cell that write() left at a stem."""
    if isinstance(target, Drawn):
        return target
    stem = str(target)
    if stem.endswith(".gds"):
        stem = stem[:-len(".gds")]
    missing = [stem + suffix for suffix in (".gds", ".spice", ".pins") if not os.path.exists(stem + suffix)]
    if missing:
        raise InputError("around", f"{target!r} is no cell written by gaulay: {', '.join(missing)} missing")
    try:
        return read(stem)
    except (OSError, ValueError) as error:
        raise InputError("around", f"{target!r} cannot be read: {error}") from None


def _free(name, taken):
    if name not in taken:
        return name
    count = 2
    while f"{name}{count}" in taken:
        count += 1
    return f"{name}{count}"


def ring(kind, around, name=None):
    """A guard ring of kind ptap or ntap drawn around a cell, with the cell inside.

    A ptap ring joins the substrate, so it takes the cell's vss port or adds one. An
    ntap ring sits on an n-well band of its own and adds the port guard.
    """
    if kind not in KINDS:
        raise InputError("kind", f"{kind!r} is not a ring; known are {', '.join(KINDS)}")
    inner = around_cell(around)
    ports = list(inner.circuit.ports)
    net = SUBSTRATE if kind == "ptap" else _free(GUARD, ports)
    name = name or f"{inner.name}_{kind}_ring"
    taken = {block.split()[1] for block in inner.circuit.definitions()}
    if name in taken:
        raise InputError("output", f"{name!r} is the name of a subcircuit inside the ring; give the ring another")
    cell = gdstk.Cell(name)
    pins, extent = place(cell, inner, 0.0, 0.0)
    outline = extent.grow(snap(CLEARANCE[kind] + strip_width()))
    band = tap(kind, outline.width, outline.height, ring=True, well="band")
    ring_pins, _ = place(cell, band, outline.x0, outline.y0)
    ring_pin = Pin(net, "met1", ring_pins["tap"].box)
    circuit = netlist.Subcircuit(name, ports if net in ports else ports + [net])
    circuit.instance("inner", inner.circuit, inner.circuit.ports)
    kept = [pin for name_, pin in pins.items() if name_ != net]
    return finish(cell, kept + [ring_pin], circuit)

import re

import gdstk

from gaulay import arguments, netlist
from gaulay.draw import Pin, finish
from gaulay.errors import InputError
from gaulay.prims.row import Bar, row_fingers, draw_row, dummy_device, enclose, row_device


def ratio_of(value):
    """The whole number k of a ratio given as "1:k" or as k."""
    if isinstance(value, bool):
        match = None
    elif isinstance(value, int):
        match = str(value)
    elif isinstance(value, str):
        found = re.fullmatch(r"\s*(?:1\s*:\s*)?(\d+)\s*", value)
        match = found.group(1) if found else None
    else:
        match = None
    if match is None or int(match) < 1:
        raise InputError("ratio", f"{value!r} is not a ratio 1:k with k a whole number from 1 up")
    return int(match)


def name_of(device, w, l, fingers, ratio, dummies):
    return f"mirror_{device.name}_w{w:g}_l{l:g}_f{fingers}_r{ratio}_d{dummies}".replace(".", "p")


def checked(device, w, l, fingers, ratio, dummies):
    """The device, reference width, length, fingers, finger width, ratio and dummies, checked."""
    device, l, fingers = row_fingers(device, l, fingers)
    finger = arguments.width(device, w, fingers)
    ratio = ratio_of(ratio)
    dummies = arguments.whole(dummies, "dummies", 0, arguments.MOST_DUMMY_FINGERS)
    return device, round(finger * fingers, 3), l, fingers, finger, ratio, dummies


def mirror_circuit(device, w=4, l=None, fingers=2, ratio="1:4", dummies=1, name=None):
    """The mirror's subcircuit, written from its sizes without drawing anything.

    The output has ratio times the reference's fingers, in units of two split over both
    sides of the reference, the odd unit to the right. Without dummies an end finger owns
    its outer source strip, which is the reference's on the left when the output has
    only one unit.
    """
    device, w, l, fingers, finger, ratio, dummies = checked(device, w, l, fingers, ratio, dummies)
    body = "vss" if device.polarity == "n" else "well"
    circuit = netlist.Subcircuit(name or name_of(device, w, l, fingers, ratio, dummies),
                                 ["reference", "output", "source", body])
    left = ratio * fingers // 2 // 2
    outer = {"reference": 0, "output": 0}
    if not dummies:
        outer = {"reference": 0 if left else 1, "output": 2 if left else 1}
    row_device(circuit, "reference", device, ["reference", "reference", "source", body], finger, l, fingers,
               outer["reference"])
    row_device(circuit, "output", device, ["output", "reference", "source", body], finger, l, ratio * fingers,
               outer["output"])
    dummy_device(circuit, device, "source", body, finger, l, dummies)
    return circuit


def mirror(device, w=4, l=None, fingers=2, ratio="1:4", dummies=1, name=None):
    circuit = mirror_circuit(device, w, l, fingers, ratio, dummies, name)
    device, w, l, fingers, finger, ratio, dummies = checked(device, w, l, fingers, ratio, dummies)
    cell = gdstk.Cell(circuit.name)
    outputs = ratio * fingers // 2
    units = ["output"] * (outputs // 2) + ["reference"] * (fingers // 2) + ["output"] * (outputs - outputs // 2)
    bars = [Bar(("reference", "output"), "top", "left", bus="reference")]
    row = draw_row(cell, device, finger, l, units, dummies, bars, ["reference", "output"])
    body, ring = enclose(cell, device, row)
    pins = [
        Pin("reference", "met2", row.drains["reference"]),
        Pin("output", "met2", row.drains["output"]),
        Pin("source", "met2", row.source),
        Pin(body, "met1", ring),
    ]
    return finish(cell, pins, circuit)

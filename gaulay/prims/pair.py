import gdstk

from gaulay import arguments, netlist
from gaulay.draw import Pin, finish
from gaulay.errors import InputError
from gaulay.prims.row import Bar, row_fingers, draw_row, dummy_device, enclose, row_device

STYLES = ("cc", "id")


def name_of(device, w, l, fingers, style, dummies):
    return f"pair_{device.name}_w{w:g}_l{l:g}_f{fingers}_{style}_d{dummies}".replace(".", "p")


def checked(device, w, l, fingers, style, dummies):
    """The device, total width, length, fingers, finger width, style and dummies of each side, checked."""
    device, l, fingers = row_fingers(device, l, fingers)
    if style not in STYLES:
        raise InputError("style", f"{style!r} is not a pair style; known are {', '.join(STYLES)}")
    if style == "cc" and fingers % 4:
        raise InputError("fingers", f"{fingers} is no multiple of 4; common centroid places units of two "
                                    f"fingers as ABBA, an even number of units for each device")
    finger = arguments.width(device, w, fingers)
    dummies = arguments.whole(dummies, "dummies", 0, arguments.MOST_DUMMY_FINGERS)
    return device, round(finger * fingers, 3), l, fingers, finger, style, dummies


def body_of(device):
    return "vss" if device.polarity == "n" else "well"


def pair_circuit(device, w, l, fingers, style="cc", dummies=1, name=None):
    """The pair's subcircuit, written from its sizes without drawing anything.

    Without dummies the fingers at the row's ends own a whole outer source strip: in
    style cc both ends are A, in style id the left end is A and the right end B.
    """
    device, w, l, fingers, finger, style, dummies = checked(device, w, l, fingers, style, dummies)
    body = body_of(device)
    circuit = netlist.Subcircuit(name or name_of(device, w, l, fingers, style, dummies),
                                 ["drain_a", "drain_b", "gate_a", "gate_b", "source", body])
    outer = {"a": 0, "b": 0}
    if not dummies:
        outer = {"a": 2, "b": 0} if style == "cc" else {"a": 1, "b": 1}
    for side in ("a", "b"):
        nets = [f"drain_{side}", f"gate_{side}", "source", body]
        row_device(circuit, side, device, nets, finger, l, fingers, outer[side])
    dummy_device(circuit, device, "source", body, finger, l, dummies)
    return circuit


def units_of(style, units):
    """Unit owners from left to right, units to each device."""
    if style == "cc":
        return ["a", "b", "b", "a"] * (units // 2)
    return ["a", "b"] * units


def pair(device, w, l, fingers, style="cc", dummies=1, name=None):
    circuit = pair_circuit(device, w, l, fingers, style, dummies, name)
    device, w, l, fingers, finger, style, dummies = checked(device, w, l, fingers, style, dummies)
    cell = gdstk.Cell(circuit.name)
    bars = [Bar(("a",), "top", "left"), Bar(("b",), "bottom", "right")]
    row = draw_row(cell, device, finger, l, units_of(style, fingers // 2), dummies, bars, ["b", "a"])
    body, ring = enclose(cell, device, row)
    pins = [
        Pin("drain_a", "met2", row.drains["a"]),
        Pin("drain_b", "met2", row.drains["b"]),
        Pin("gate_a", "met1", row.pads[0]),
        Pin("gate_b", "met1", row.pads[1]),
        Pin("source", "met2", row.source),
        Pin(body, "met1", ring),
    ]
    return finish(cell, pins, circuit)

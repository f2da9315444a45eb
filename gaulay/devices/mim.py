import math

import gdstk

from gaulay import arguments, netlist
from gaulay.draw import Box, Pin, cuts, finish, rect
from gaulay.errors import InputError
from gaulay.tech import rule, snap

LARGEST_SIDE = 1000.0


def side_for(device, capacitance):
    """Side of the square unit whose model capacitance is the one asked for."""
    a, p = device.area_cap, device.perimeter_cap
    # a*s^2 + 4*p*s = C, with s the side as the model sees it
    model_side = (-4 * p + math.sqrt(16 * p * p + 4 * a * capacitance)) / (2 * a)
    return snap(model_side - device.width_offset)


def model_capacitance(device, w, l):
    w, l = w + device.width_offset, l + device.width_offset
    return device.area_cap * w * l + 2 * device.perimeter_cap * (w + l)


def unit(device="cap_mim_m3_1", c=5e-12, argument="c"):
    """The checked device, its name and the side of the square unit of capacitance c."""
    device = arguments.mim_device(device)
    capacitance = arguments.capacitance(c, argument)
    side = side_for(device, capacitance)
    if side < rule("capm.1") - 1e-9:
        raise InputError(argument, f"{c!r} needs a {side:g} um side, under the kit's minimum capm width of {rule('capm.1'):g} um")
    if side > LARGEST_SIDE:
        raise InputError(argument, f"{c!r} needs a {side:g} um side; a unit is at most {LARGEST_SIDE:g} um")
    return device, f"{device.name}_{capacitance * 1e15:.0f}f", side


def unit_circuit(device="cap_mim_m3_1", c=5e-12, argument="c"):
    device, name, side = unit(device, c, argument)
    return netlist.mim_unit(name, device, side, side)


def mim(device="cap_mim_m3_1", c=5e-12):
    device, name, side = unit(device, c)
    cell = gdstk.Cell(name)
    plate = rect(cell, "capm", Box(0, 0, side, side))
    bottom = rect(cell, "met3", plate.grow(rule("capm.3")))
    # top plate contacts and met4 only in a frame along the edge; met4 across the whole
    # plate is extracted as 0.21 pF of wiring to the bottom plate, which capm shields in silicon
    via, space, enclosure = rule("via3.1"), rule("via3.2"), rule("m4.3")
    band = plate.grow(-rule("capm.4"))
    clear = snap(via + space)
    rows = [
        Box(band.x0, band.y0, band.x1, snap(band.y0 + via)),
        Box(band.x0, snap(band.y1 - via), band.x1, band.y1),
        Box(band.x0, snap(band.y0 + clear), snap(band.x0 + via), snap(band.y1 - clear)),
        Box(snap(band.x1 - via), snap(band.y0 + clear), band.x1, snap(band.y1 - clear)),
    ]
    frame = []
    for index, row in enumerate(rows):
        cuts(cell, "via3", row, via, space)
        if index >= 2:
            row = Box(row.x0, band.y0, row.x1, band.y1)
        frame.append(rect(cell, "met4", row.grow(enclosure)))
    pins = [Pin("top", "met4", frame[0]), Pin("bottom", "met3", bottom)]
    return finish(cell, pins, netlist.mim_unit(name, device, side, side))

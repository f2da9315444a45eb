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
    if side < smallest_side():
        raise InputError(argument, f"{c!r} needs a {side:g} um side, too small for the via3 frame of the top plate, "
                                   f"which needs {smallest_side():g} um")
    return device, f"{device.name}_{capacitance * 1e15:.0f}f", side


def unit_circuit(device="cap_mim_m3_1", c=5e-12, argument="c"):
    device, name, side = unit(device, c, argument)
    return netlist.mim_unit(name, device, side, side)


def smallest_side():
    """The least side whose frame holds a via3 in each of its rows and columns."""
    via, space, inset = rule("via3.1"), rule("via3.2"), rule("capm.4")
    return snap(2 * inset + 2 * (via + 2 * space) + via)


def frame(plate):
    """Via3 rows and the met4 over each, along the edge of a capm plate: bottom, top, left, right.

    Top plate contacts and met4 lie only in this frame; met4 across the whole plate is
    extracted as 0.21 pF of wiring to the bottom plate, which capm shields in silicon.
    """
    via, space, enclosure = rule("via3.1"), rule("via3.2"), rule("m4.3")
    band = plate.grow(-rule("capm.4"))
    # Magic reads each via3 on capm grown by via3.4 and merges contacts that close to
    # one another, so cuts one space apart make one contact. The side columns keep a
    # second space from the rows: a column whose first cut sat one space above a row's
    # last cut, partly beside it, merged with it into a notched contact under 0.32 um.
    clear = snap(via + 2 * space)
    rows = [
        Box(band.x0, band.y0, band.x1, snap(band.y0 + via)),
        Box(band.x0, snap(band.y1 - via), band.x1, band.y1),
        Box(band.x0, snap(band.y0 + clear), snap(band.x0 + via), snap(band.y1 - clear)),
        Box(snap(band.x1 - via), snap(band.y0 + clear), band.x1, snap(band.y1 - clear)),
    ]
    metal = []
    for index, row in enumerate(rows):
        if index >= 2:
            row = Box(row.x0, band.y0, row.x1, band.y1)
        metal.append(row.grow(enclosure))
    return rows, metal


def frame_of(bottom):
    """The met4 frame of a placed unit, found from its met3 bottom plate: bottom, top, left, right."""
    return frame(bottom.grow(-rule("capm.3")))[1]


def mim(device="cap_mim_m3_1", c=5e-12):
    device, name, side = unit(device, c)
    cell = gdstk.Cell(name)
    plate = rect(cell, "capm", Box(0, 0, side, side))
    bottom = rect(cell, "met3", plate.grow(rule("capm.3")))
    rows, metal = frame(plate)
    for row, box in zip(rows, metal):
        cuts(cell, "via3", row, rule("via3.1"), rule("via3.2"))
        rect(cell, "met4", box)
    pins = [Pin("top", "met4", metal[0]), Pin("bottom", "met3", bottom)]
    return finish(cell, pins, netlist.mim_unit(name, device, side, side))

import os

import gdstk

from gaulay.tech import LABELS, LAYERS

SIDES = ("bottom", "top", "left", "right")
STRIP = 0.41
CUT = 0.17
LICON_SPACE = 0.17
MCON_SPACE = 0.19
CUT_MARGIN = 0.12
# side rows start this far from the outer edge, a cut space clear of the corner rows
SIDE_START = 0.48
METAL = 0.23
IMPLANT_MARGIN = 0.125
WELL_MARGIN = 0.18


def write(folder, *cells, name="case"):
    """Write the cells and all they reference to folder/name.gds and return the path."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    added = []
    for cell in cells:
        for member in [cell, *cell.dependencies(True)]:
            if member not in added:
                added.append(member)
    library.add(*added)
    path = os.path.join(str(folder), f"{name}.gds")
    library.write_gds(path)
    return path


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, datatype = LABELS[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))


def row(start, stop, space, gap=None):
    """Starts of cuts along a line from start to stop, leaving a bare stretch of gap in the middle if given."""
    pitch = CUT + space
    if gap is None:
        starts, position = [], start
        while position + CUT <= stop + 1e-9:
            starts.append(round(position, 3))
            position += pitch
        return starts
    left = round((start + stop) / 2 - gap / 2, 3)
    right = round(left + gap, 3)
    starts = []
    position = left - CUT
    while position >= start - 1e-9:
        starts.append(round(position, 3))
        position -= pitch
    position = right
    while position + CUT <= stop + 1e-9:
        starts.append(round(position, 3))
        position += pitch
    return sorted(starts)


def side_boxes(x0, y0, x1, y1):
    return {
        "bottom": (x0, y0, x1, y0 + STRIP),
        "top": (x0, y1 - STRIP, x1, y1),
        "left": (x0, y0 + STRIP, x0 + STRIP, y1 - STRIP),
        "right": (x1 - STRIP, y0 + STRIP, x1, y1 - STRIP),
    }


def cut_boxes(x0, y0, x1, y1, side, space, gap=None):
    """Cuts along the middle of one side of a ring."""
    middle_low = (STRIP - CUT) / 2
    if side in ("bottom", "top"):
        y = y0 + middle_low if side == "bottom" else y1 - STRIP + middle_low
        return [(x, y, x + CUT, y + CUT) for x in row(x0 + CUT_MARGIN, x1 - CUT_MARGIN, space, gap)]
    x = x0 + middle_low if side == "left" else x1 - STRIP + middle_low
    return [(x, y, x + CUT, y + CUT) for y in row(y0 + SIDE_START, y1 - SIDE_START, space, gap)]


def guard_ring(cell, kind, x0, y0, x1, y1, sides=SIDES, licon_gaps=None, mcon_gaps=None, li_sides=SIDES,
               metal_sides=SIDES, bare_corner=None, well="whole", implant=True):
    """A tap ring drawn by hand, with each of its parts open to change.

    licon_gaps and mcon_gaps map a side to a bare stretch in its middle; bare_corner
    leaves out the licons within that distance of the lower left outer corner.
    """
    licon_gaps = licon_gaps or {}
    mcon_gaps = mcon_gaps or {}
    boxes = side_boxes(x0, y0, x1, y1)
    for side in sides:
        left, bottom, right, top = boxes[side]
        box(cell, "tap", left, bottom, right, top)
        if implant:
            box(cell, "psdm" if kind == "ptap" else "nsdm", left - IMPLANT_MARGIN, bottom - IMPLANT_MARGIN,
                right + IMPLANT_MARGIN, top + IMPLANT_MARGIN)
        if kind == "ntap" and well == "loop":
            box(cell, "nwell", left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
    if kind == "ntap" and well == "whole":
        box(cell, "nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
    for side in SIDES:
        for cut in cut_boxes(x0, y0, x1, y1, side, LICON_SPACE, licon_gaps.get(side)):
            if bare_corner is not None and cut[0] < x0 + bare_corner and cut[1] < y0 + bare_corner:
                continue
            box(cell, "licon", *cut)
        for cut in cut_boxes(x0, y0, x1, y1, side, MCON_SPACE, mcon_gaps.get(side)):
            box(cell, "mcon", *cut)
    inset = CUT_MARGIN - 0.08
    for side in li_sides:
        left, bottom, right, top = boxes[side]
        box(cell, "li", left + inset, bottom + inset, right - inset, top - inset)
    for side in metal_sides:
        left, bottom, right, top = boxes[side]
        if side in ("bottom", "top"):
            middle = (bottom + top) / 2
            box(cell, "met1", x0, middle - METAL / 2, x1, middle + METAL / 2)
        else:
            middle = (left + right) / 2
            box(cell, "met1", middle - METAL / 2, y0, middle + METAL / 2, y1)


def gate(cell, x, y, well=False):
    """A bare MOS gate: a diffusion 2 by 1 um crossed by a 0.5 um poly, in an n-well of its own if asked."""
    box(cell, "diff", x, y, x + 2.0, y + 1.0)
    box(cell, "poly", x + 0.75, y - 0.2, x + 1.25, y + 1.2)
    if well:
        box(cell, "nwell", x - 0.3, y - 0.5, x + 2.3, y + 1.5)


def mim_unit(cell, x, y, width, height, tied):
    """A capm plate on its own met3 with a met4 top contact; a tied one also reaches met3 off the plate."""
    box(cell, "capm", x, y, x + width, y + height)
    reach = 0.84 if tied else 0.14
    box(cell, "met3", x - 0.14, y - 0.14, x + width + reach, y + height + 0.14)
    box(cell, "via3", x + 0.2, y + 0.2, x + 0.4, y + 0.4)
    box(cell, "met4", x + 0.1, y + 0.1, x + (width + 0.8 if tied else 0.5), y + 0.5)
    if tied:
        box(cell, "via3", x + width + 0.5, y + 0.2, x + width + 0.7, y + 0.4)


def positions(sizes, gaps):
    starts, position = [], 0.0
    for index, size in enumerate(sizes):
        starts.append(round(position, 3))
        if index < len(gaps):
            position += size + gaps[index]
    return starts


def mim_array(cell, widths=(2.0,) * 4, heights=(2.0,) * 4, gaps_x=(2.0,) * 3, gaps_y=(2.0,) * 3,
              active=((1, 1), (1, 2), (2, 1), (2, 2)), missing=(), untied=(), x=0.0, y=0.0):
    """A grid of units, active where listed and tied dummies elsewhere, by column and row."""
    for column, (left, width) in enumerate(zip(positions(widths, gaps_x), widths)):
        for line, (bottom, height) in enumerate(zip(positions(heights, gaps_y), heights)):
            if (column, line) in missing:
                continue
            tied = (column, line) not in active and (column, line) not in untied
            mim_unit(cell, x + left, y + bottom, width, height, tied)

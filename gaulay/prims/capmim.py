import gdstk

from gaulay import arguments, netlist
from gaulay.devices.mim import mim, unit
from gaulay.devices.via import CUT_RULES
from gaulay.draw import Box, Pin, cuts, finish, place, rect
from gaulay.errors import InputError
from gaulay.tech import rule, snap, snap_up

# capm to capm of neighbouring units. KLayout's deck keeps capm.2b between capms grown by
# capm.3 even where their met3 is joined, and Magic asks 1.34 um (capm.11) from a capm to
# another plate's met3. The ring check takes at most 2.0 um between neighbours of a ring.
UNIT_SPACE = snap(max(rule("capm.2a"),
                      rule("capm.2b") + 2 * rule("capm.3"),
                      rule("m3.2") + 2 * rule("capm.3"),
                      rule("capm.11") + rule("capm.3")))
BOTTOMS = ("shared", "rows")
PIN_SIDE = 0.5


def checked(device, c, rows, columns, dummies, dummy_width, bottom, pitch=None):
    """The checked arguments, with the unit's side, the dummy width and the column pitch in um."""
    device, _, side = unit(device, c)
    rows = arguments.whole(rows, "rows", 1, arguments.MOST_UNITS)
    columns = arguments.whole(columns, "columns", 1, arguments.MOST_UNITS)
    dummies = arguments.whole(dummies, "dummies", 0, arguments.MOST_DUMMY_RINGS)
    if dummy_width is None:
        dummy_width = side
    else:
        dummy_width = arguments.extent(dummy_width, rule("capm.1"), "dummy_width", "a dummy's capm (capm.1)")
        if dummy_width > side + 1e-9:
            raise InputError("dummy_width", f"{dummy_width:g} um is over the unit's side of {side:g} um")
        if side > rule("capm.6") * dummy_width + 1e-9:
            raise InputError("dummy_width", f"{dummy_width:g} um along a {side:g} um side is longer than "
                                            f"{rule('capm.6'):g} times its width (capm.6)")
    if bottom not in BOTTOMS:
        raise InputError("bottom", f"{bottom!r} is not a bottom plate choice; known are {', '.join(BOTTOMS)}")
    close = snap(side + UNIT_SPACE)
    if pitch is None:
        pitch = close
    else:
        pitch = arguments.extent(pitch, close, "pitch", "a unit and the unit space")
        filler = snap(pitch - close - UNIT_SPACE)
        if pitch > close and (filler < rule("capm.1") - 1e-9 or side > rule("capm.6") * filler + 1e-9):
            least = snap_up(close + UNIT_SPACE + max(rule("capm.1"), side / rule("capm.6")))
            raise InputError("pitch", f"{pitch:g} um leaves a {filler:g} um filler between the columns, narrower "
                                      f"than capm.1 or capm.6 allow along a {side:g} um side; give {close:g} um "
                                      f"or at least {least:g} um")
        across = dummy_width if dummies else side
        if pitch > close and filler > rule("capm.6") * across + 1e-9:
            raise InputError("pitch", f"{pitch:g} um leaves a {filler:g} um filler, longer than {rule('capm.6'):g} "
                                      f"times the {across:g} um of the units beside it (capm.6)")
    return device, side, rows, columns, dummies, dummy_width, bottom, pitch


def name_of(device, c, rows, columns, dummies, dummy_width, bottom, side, pitch):
    femto = arguments.capacitance(c) * 1e15
    spread = "" if pitch == snap(side + UNIT_SPACE) else f"_p{pitch:g}"
    return f"capmim_{device.name}_{femto:g}f_{rows}x{columns}_d{dummies}_w{dummy_width:g}_{bottom}{spread}".replace(".", "p")


def ports(rows, columns, dummies, bottom):
    tops = [f"top{index + 1}" for index in range(rows * columns)]
    bottoms = ["bottom"] if bottom == "shared" else [f"bottom{row + 1}" for row in range(rows)]
    return tops + bottoms + (["dummy"] if dummies else [])


def capmim_circuit(device="cap_mim_m3_1", c=5e-12, rows=1, columns=1, dummies=1, dummy_width=None,
                   bottom="shared", name=None, pitch=None):
    """The array's subcircuit, written from its arguments without drawing anything.

    The dummies have only their port. Each has its top plate tied to its bottom plate,
    and LVS drops such shorted devices from the extracted netlist.
    """
    device, side, rows, columns, dummies, dummy_width, bottom, pitch = checked(
        device, c, rows, columns, dummies, dummy_width, bottom, pitch)
    if name is None:
        name = name_of(device, c, rows, columns, dummies, dummy_width, bottom, side, pitch)
    circuit = netlist.Subcircuit(name, ports(rows, columns, dummies, bottom))
    for row in range(rows):
        plate = "bottom" if bottom == "shared" else f"bottom{row + 1}"
        for column in range(columns):
            index = row * columns + column + 1
            circuit.mim(str(index), device, f"top{index}", plate, side, side)
    return circuit


def _tracks(sizes):
    """Start of each row or column of units, the first capm lying capm.3 inside the origin."""
    starts, position = [], rule("capm.3")
    for size in sizes:
        starts.append(snap(position))
        position += size + UNIT_SPACE
    return starts


def _ring_step(row, column, last_row, last_column):
    """Which neighbour of a dummy, along its own ring and counterclockwise, takes its tie."""
    ring = min(row, column, last_row - row, last_column - column)
    top, right = last_row - ring, last_column - ring
    if row == ring and column < right:
        return 1, 0
    if column == right and row < top:
        return 0, 1
    if row == top and column > ring:
        return -1, 0
    return 0, -1


def _tie(cell, plate, step):
    """Via3 on the dummy's capm and on the met3 in the gap towards step, joined by met4."""
    size, space, margin = CUT_RULES["via3"]
    inset = rule("capm.4")
    middle = UNIT_SPACE / 2
    dx, dy = step
    if dx:
        edge = plate.x1 if dx > 0 else plate.x0
        inner = snap(edge - dx * (inset + size / 2))
        outer = snap(edge + dx * middle)
        on_capm = Box(snap(inner - size / 2), snap(plate.y0 + inset), snap(inner + size / 2), snap(plate.y1 - inset))
        in_gap = Box(snap(outer - size / 2), on_capm.y0, snap(outer + size / 2), on_capm.y1)
    else:
        edge = plate.y1 if dy > 0 else plate.y0
        inner = snap(edge - dy * (inset + size / 2))
        outer = snap(edge + dy * middle)
        on_capm = Box(snap(plate.x0 + inset), snap(inner - size / 2), snap(plate.x1 - inset), snap(inner + size / 2))
        in_gap = Box(on_capm.x0, snap(outer - size / 2), on_capm.x1, snap(outer + size / 2))
    placed = cuts(cell, "via3", on_capm, size, space) + cuts(cell, "via3", in_gap, size, space)
    reach = placed[0]
    for cut in placed[1:]:
        reach = reach.union(cut)
    rect(cell, "met4", reach.grow(margin))


def capmim(device="cap_mim_m3_1", c=5e-12, rows=1, columns=1, dummies=1, dummy_width=None, bottom="shared",
           name=None, pitch=None):
    """The array drawn, with pitch between the left edges of neighbouring columns of active units.

    A pitch wider than a unit and the unit space puts a column of filler dummies between
    each two columns of units, so that every unit still has a neighbour one unit space
    away on each side. A filler lies on its row's bottom plate and is tied to it.
    """
    device, side, rows, columns, dummies, dummy_width, bottom, pitch = checked(
        device, c, rows, columns, dummies, dummy_width, bottom, pitch)
    if name is None:
        name = name_of(device, c, rows, columns, dummies, dummy_width, bottom, side, pitch)
    circuit = capmim_circuit(device.name, c, rows, columns, dummies, dummy_width, bottom, name, pitch)
    active = mim(device.name, c)
    cell = gdstk.Cell(name)

    # grid of units, dummy rings and fillers included
    filler = snap(pitch - side - 2 * UNIT_SPACE)
    inner = [side]
    for _ in range(columns - 1):
        inner += [filler, side] if filler > 0 else [side]
    heights = [dummy_width] * dummies + [side] * rows + [dummy_width] * dummies
    widths = [dummy_width] * dummies + inner + [dummy_width] * dummies
    ys, xs = _tracks(heights), _tracks(widths)
    last_row, last_column = len(heights) - 1, len(widths) - 1
    step = 2 if filler > 0 else 1
    active_columns = [dummies + step * column for column in range(columns)]

    # active units
    pins, plates = [], []
    for row in range(rows):
        for column in range(columns):
            x, y = xs[active_columns[column]], ys[dummies + row]
            placed, _ = place(cell, active, x, y)
            pins.append(Pin(f"top{row * columns + column + 1}", "met4", placed["top"].box))
            plates.append(Box(x, y, snap(x + side), snap(y + side)))

    # bottom plates, joined across the gaps
    if bottom == "shared":
        groups = [plates]
    else:
        groups = [plates[row * columns:(row + 1) * columns] for row in range(rows)]
    for index, group in enumerate(groups):
        span = group[0]
        for plate in group[1:]:
            span = span.union(plate)
        metal = rect(cell, "met3", span.grow(rule("capm.3")))
        port = "bottom" if bottom == "shared" else f"bottom{index + 1}"
        pins.append(Pin(port, "met3", Box(metal.x0, metal.y0, snap(metal.x0 + PIN_SIDE), snap(metal.y0 + PIN_SIDE))))

    # fillers, each tied in the gap to the unit on its left, over the same bottom plate
    for row in range(rows):
        for column in active_columns[:-1] if filler > 0 else []:
            x, y = xs[column + 1], ys[dummies + row]
            plate = rect(cell, "capm", Box(x, y, snap(x + filler), snap(y + side)))
            _tie(cell, plate, (-1, 0))

    if dummies:
        # One met3 plate under every dummy, with a hole that keeps capm.2b from the active
        # plates. It has a port: left floating, it would be a node with only capacitors in
        # the extracted netlist, where ngspice finds a singular matrix.
        block = plates[0].union(plates[-1])
        outer = Box(0, 0, snap(xs[-1] + widths[-1] + rule("capm.3")), snap(ys[-1] + heights[-1] + rule("capm.3")))
        hole = block.grow(snap(UNIT_SPACE - rule("capm.3")))
        for strip in (Box(outer.x0, outer.y0, outer.x1, hole.y0), Box(outer.x0, hole.y1, outer.x1, outer.y1),
                      Box(outer.x0, hole.y0, hole.x0, hole.y1), Box(hole.x1, hole.y0, outer.x1, hole.y1)):
            rect(cell, "met3", strip)
        pins.append(Pin("dummy", "met3", Box(outer.x0, outer.y0, snap(outer.x0 + PIN_SIDE), snap(outer.y0 + PIN_SIDE))))

        # dummy units, each tied top to bottom in the gap to its next neighbour on the ring
        for row in range(len(heights)):
            for column in range(len(widths)):
                if dummies <= row < dummies + rows and dummies <= column <= active_columns[-1]:
                    continue
                x, y = xs[column], ys[row]
                plate = rect(cell, "capm", Box(x, y, snap(x + widths[column]), snap(y + heights[row])))
                _tie(cell, plate, _ring_step(row, column, last_row, last_column))

    return finish(cell, pins, circuit)

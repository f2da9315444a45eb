from dataclasses import dataclass

from gaulay import arguments
from gaulay.devices.mos import NATIVE_MARKER
from gaulay.devices.tap import body_ring
from gaulay.draw import Box, cuts, rect
from gaulay.errors import InputError
from gaulay.tech import rule, snap, snap_up, source_drain_length

# A gate bar clears the end caps of the fingers that it passes over by poly.2.
GATE_GAP = snap_up(max(rule("licon.14"), rule("poly.8") + rule("poly.2") + rule("licon.8a")))
PAD_SIDE = 0.5
PAD_GAP = 0.3
BUS_WIDTH = 0.5
BUS_SPACE = 0.3
RING_CLEARANCE = 0.5


@dataclass(frozen=True)
class Bar:
    """A poly bar joining the gates of some unit owners, and where its li leaves for a met1 pad.

    With bus set, the pad reaches up to that drain bus and joins it.
    """
    owners: tuple
    level: str
    side: str
    bus: str = None


@dataclass
class Row:
    drains: dict
    source: Box
    pads: list
    extent: Box


def row_fingers(device, l, fingers):
    """The device, length and finger count of a row, checked; each drain strip serves two fingers."""
    device = arguments.mos_device(device)
    l = arguments.length(device, l)
    fingers = arguments.fingers(fingers)
    if fingers % 2:
        raise InputError("fingers", f"{fingers} is odd; each drain strip serves two fingers of one device")
    return device, l, fingers


def owners_of(units, dummies):
    """The owner of each finger from left to right; None for a dummy."""
    return [None] * dummies + [owner for owner in units for _ in range(2)] + [None] * dummies


def strips_of(units, dummies):
    """The owner of each diffusion strip from left to right: a unit owner for its drain, None for the source."""
    strips = [None] * (2 * len(units) + 2 * dummies + 1)
    for index, owner in enumerate(units):
        strips[dummies + 2 * index + 1] = owner
    return strips


def draw_row(cell, device, finger, l, units, dummies, bars, buses):
    """One diffusion of fingers in units of two around a drain, with dummies at both ends.

    Every strip carries a met1 strap, drains up over both drain buses and sources down to
    the source bus, so that each owner's wiring is alike. Buses are listed from the
    diffusion up. A dummy's gate joins the end source strip through the li of that strip.
    """
    strip = source_drain_length()
    pitch = snap(strip + l)
    contact = rule("licon.1")
    mcon = rule("ct.1")
    via = rule("via.1a")
    strap_width = snap_up(mcon + 2 * rule("m1.5"))
    fingers = owners_of(units, dummies)
    strips = strips_of(units, dummies)
    length = snap(len(fingers) * l + len(strips) * strip)
    top_contact = snap(finger + GATE_GAP)
    levels = {
        "top": Box(0, top_contact, 0, snap(top_contact + contact)),
        "bottom": Box(0, snap(-GATE_GAP - contact), 0, -GATE_GAP),
    }

    def finger_x(index):
        return snap(strip + index * pitch)

    def strip_x(index):
        return snap(index * pitch)

    def level_box(level, x0, x1, grow_y=0.0):
        band = levels[level]
        return Box(snap(x0), snap(band.y0 - grow_y), snap(x1), snap(band.y1 + grow_y))

    # diffusion
    diffusion = rect(cell, "diff", Box(0, 0, length, finger))

    # strip contacts
    columns, landings = [], []
    for index in range(len(strips)):
        centre = strip_x(index) + strip / 2
        column = Box(snap(centre - contact / 2), rule("licon.5c"), snap(centre + contact / 2),
                     snap(finger - rule("licon.5c")))
        placed = cuts(cell, "licon", column, contact, rule("licon.2"))
        li = Box(column.x0, snap(placed[0].y0 - rule("li.5")), column.x1, snap(placed[-1].y1 + rule("li.5")))
        vias = cuts(cell, "mcon", li, mcon, rule("ct.2"))
        columns.append(li)
        landings.append((snap(vias[0].y0 - rule("m1.5")), snap(vias[-1].y1 + rule("m1.5"))))

    # Dummy gates join on a short bar contacted over the end strip, on the level where
    # no gate li leaves on that side.
    level_of = {owner: bar.level for bar in bars for owner in bar.owners}
    ends = {}
    for side in ("left", "right"):
        taken = {bar.level for bar in bars if bar.side == side}
        ends[side] = "bottom" if "bottom" not in taken else "top"
    finger_levels = [level_of[owner] if owner is not None else ends["left" if index < dummies else "right"]
                     for index, owner in enumerate(fingers)]
    contacts = {"top": [], "bottom": []}
    poly = []
    if dummies:
        for side, end, inner in (("left", 0, dummies - 1), ("right", len(strips) - 1, len(fingers) - dummies)):
            level = ends[side]
            li = columns[end]
            spot = rect(cell, "licon", level_box(level, li.x0, li.x1))
            contacts[level].append(spot)
            columns[end] = li.union(level_box(level, li.x0, li.x1, rule("li.5")))
            if side == "left":
                x0, x1 = snap(spot.x0 - rule("licon.8")), snap(finger_x(inner) + l)
            else:
                x0, x1 = finger_x(inner), snap(spot.x1 + rule("licon.8"))
            poly.append(rect(cell, "poly", level_box(level, x0, x1, rule("licon.8a"))))
    for li in columns:
        rect(cell, "li", li)

    # fingers from end cap to bar
    for index, level in enumerate(finger_levels):
        band = levels[level]
        x0 = finger_x(index)
        if level == "top":
            box = Box(x0, -rule("poly.8"), snap(x0 + l), snap(band.y1 + rule("licon.8a")))
        else:
            box = Box(x0, snap(band.y0 - rule("licon.8a")), snap(x0 + l), snap(finger + rule("poly.8")))
        poly.append(rect(cell, "poly", box))

    # gate bars and their pads
    pads = []
    for bar in bars:
        members = [index for index, owner in enumerate(fingers) if owner in bar.owners]
        spots = []
        for index in members:
            centre = finger_x(index) + l / 2
            spots.append(rect(cell, "licon", level_box(bar.level, centre - contact / 2, centre + contact / 2)))
        contacts[bar.level] += spots
        x0 = min(finger_x(members[0]), snap(spots[0].x0 - rule("licon.8")))
        x1 = max(snap(finger_x(members[-1]) + l), snap(spots[-1].x1 + rule("licon.8")))
        poly.append(rect(cell, "poly", level_box(bar.level, x0, x1, rule("licon.8a"))))
        band = levels[bar.level]
        middle = (band.y0 + band.y1) / 2
        if bar.side == "left":
            pad = Box(snap(-PAD_GAP - PAD_SIDE), snap(middle - PAD_SIDE / 2), -PAD_GAP, snap(middle + PAD_SIDE / 2))
            run = level_box(bar.level, pad.x1, spots[-1].x1 + rule("li.5"))
        else:
            pad = Box(snap(length + PAD_GAP), snap(middle - PAD_SIDE / 2), snap(length + PAD_GAP + PAD_SIDE),
                      snap(middle + PAD_SIDE / 2))
            run = level_box(bar.level, spots[0].x0 - rule("li.5"), pad.x0)
        rect(cell, "li", run)
        rect(cell, "li", pad)
        cuts(cell, "mcon", pad.grow(-rule("m1.5")), mcon, rule("ct.2"))
        pads.append(pad)

    # One npc band covers every poly contact of a level, so that no two npc shapes
    # come closer than npc.2.
    for level, spots in contacts.items():
        if spots:
            x0 = min(spot.x0 for spot in spots)
            x1 = max(spot.x1 for spot in spots)
            rect(cell, "npc", level_box(level, x0, x1, rule("licon.15")).grow(rule("licon.15"), 0))

    # bus heights
    top = max(box.y1 for box in poly)
    bottom = min(box.y0 for box in poly)
    stack = {}
    y = snap(top + BUS_SPACE)
    for owner in buses:
        stack[owner] = (y, snap(y + BUS_WIDTH))
        y = snap(y + BUS_WIDTH + BUS_SPACE)
    drains_top = stack[buses[-1]][1]
    source_y = (snap(bottom - BUS_SPACE - BUS_WIDTH), snap(bottom - BUS_SPACE))

    # straps and their vias
    spans = {}
    for index, owner in enumerate(strips):
        centre = strip_x(index) + strip / 2
        x0, x1 = snap(centre - strap_width / 2), snap(centre + strap_width / 2)
        low, high = landings[index]
        if owner is None:
            strap = Box(x0, source_y[0], x1, high)
            meets = source_y
        else:
            strap = Box(x0, low, x1, drains_top)
            meets = stack[owner]
        rect(cell, "met1", strap)
        middle = (meets[0] + meets[1]) / 2
        cuts(cell, "via", Box(x0, snap(middle - via / 2), x1, snap(middle + via / 2)), via, rule("via.2"))
        left, right = spans.get(owner, (x0, x1))
        spans[owner] = (min(left, x0), max(right, x1))

    drains = {}
    for owner in buses:
        x0, x1 = spans[owner]
        drains[owner] = Box(x0, stack[owner][0], x1, stack[owner][1])
    x0, x1 = spans[None]
    source = rect(cell, "met2", Box(x0, source_y[0], x1, source_y[1]))

    # pad metal and buses
    for bar, pad in zip(bars, pads):
        metal = pad
        if bar.bus is not None:
            bus = drains[bar.bus]
            metal = Box(pad.x0, pad.y0, pad.x1, bus.y1)
            drains[bar.bus] = bus.union(Box(pad.x0, bus.y0, pad.x1, bus.y1))
            cuts(cell, "via", Box(pad.x0, bus.y0, pad.x1, bus.y1).grow(-rule("m2.5")), via, rule("via.2"))
        rect(cell, "met1", metal)
    for box in drains.values():
        rect(cell, "met2", box)

    # implants and markers
    active = Box(min(box.x0 for box in poly), bottom, max(box.x1 for box in poly), top).union(diffusion)
    rect(cell, "nsdm" if device.polarity == "n" else "psdm", diffusion.grow(rule("nsd/psd.5a")))
    if device.polarity == "n" and device.thick_oxide:
        rect(cell, "hvntm", diffusion.grow(rule("hvntm.3")))
    if device.low_threshold:
        rect(cell, "lvtn", active.grow(rule("lvtn.4b")))
    if device.native:
        rect(cell, "lvid", diffusion.grow(NATIVE_MARKER))

    (x0, y0), (x1, y1) = cell.bounding_box()
    extent = Box(snap(x0), snap(y0), snap(x1), snap(y1))
    return Row(drains, source, pads, extent)


def enclose(cell, device, row):
    """The closed tap ring of the body around a drawn row; returns the body port's name and its pin's box."""
    return ("vss" if device.polarity == "n" else "well"), body_ring(cell, device, row.extent, RING_CLEARANCE)


def row_device(circuit, name, device, nets, finger, l, fingers, outer):
    """One line for a device of the row: fingers in units of two around a drain, with the mean junction of a finger.

    Each drain strip lies between two fingers of the device and each source strip between
    two fingers of the row, except the outer strips at an end without dummies, of which
    the device owns outer.
    """
    strip = source_drain_length()
    area, perimeter = strip * finger, 2 * (strip + finger)
    drain_area = fingers / 2 * area
    drain_perimeter = fingers / 2 * perimeter
    source_area = (fingers - outer) * area / 2 + outer * area
    source_perimeter = (fingers - outer) * perimeter / 2 + outer * perimeter
    drain, gate, source, body = nets
    circuit.mos(name, device, drain, gate, source, body, finger, l, drain_area / fingers, source_area / fingers,
                drain_perimeter / fingers, source_perimeter / fingers, multiplier=fingers)


def dummy_device(circuit, device, source, body, finger, l, dummies):
    """One line for the dummies at both ends, each finger shorted to the source.

    At each end the outer strip is whole, the strips between dummies are shared among
    them and the inner strip is half theirs. Half the dummies' diffusion is written as
    drain and half as source. The kit's LVS drops these devices from both netlists, so
    the line serves simulation of the schematic only.
    """
    if not dummies:
        return
    strip = source_drain_length()
    fingers = 2 * dummies
    area = (fingers + 1) * strip * finger / 2 / fingers
    perimeter = (fingers + 1) * (strip + finger) / fingers
    circuit.mos("dummy", device, source, source, source, body, finger, l, area, area, perimeter, perimeter,
                multiplier=fingers)

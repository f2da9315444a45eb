import math

import gdstk

from gaulay import arguments, netlist
from gaulay.devices.tap import body_ring
from gaulay.devices.via import minimum_side
from gaulay.draw import Box, Pin, bounds, cuts, finish, place, rect
from gaulay.tech import rule, snap, snap_up, source_drain_length

# The gate contacts sit this far past the diffusion edge. The li of the strips
# ends 0.02 um past that edge, so li.3 and licon.14 both hold with room to spare.
GATE_CONTACT_GAP = 0.40
SOURCE_BUS_GAP = 0.60
SOURCE_BUS_HEIGHT = 0.50
# LVID has no DRC rule. LVS needs it over the gate to tell the 3.3 V native
# device from the 5 V one, and Magic draws it this far past the gate.
NATIVE_MARKER = 0.10
# the device's outline to the inner edge of its body ring when drawn alone
BODY_CLEARANCE = 0.5


def odd_column(column, size, space):
    """The column shortened by one cut pitch, centred, where it would hold an even count of cuts.

    Magic's extresist feeds a strip of an even count of contacts that serves one finger
    through a ladder of the diffusion, about 200 ohm, and every other strip directly.
    """
    pitch = size + space
    count = math.floor((column.height + space) / pitch + 1e-9)
    if count % 2:
        return column
    return Box(column.x0, snap(column.y0 + pitch / 2), column.x1, snap(column.y1 - pitch / 2))


def name_of(device, w, l, fingers):
    return f"{device.name}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")


def checked(device, w, l, fingers, names=("device", "w", "l", "fingers")):
    """The device, total width, length, finger count and finger width, each checked against the kit."""
    device = arguments.mos_device(device, names[0])
    l = arguments.length(device, l, names[2])
    fingers = arguments.fingers(fingers, names[3])
    finger = arguments.width(device, w, fingers, names[1])
    return device, round(finger * fingers, 3), l, fingers, finger


def mos_circuit(device, w, l, fingers=1, names=("device", "w", "l", "fingers")):
    device, w, l, fingers, _ = checked(device, w, l, fingers, names)
    return netlist.mos_fingers(name_of(device, w, l, fingers), device, w, l, fingers)


def mos(device, w, l, fingers=1):
    device, w, l, fingers, finger = checked(device, w, l, fingers)
    name = name_of(device, w, l, fingers)
    cell = gdstk.Cell(name)
    strip = source_drain_length()
    pitch = strip + l
    length = snap(fingers * l + (fingers + 1) * strip)
    contact = rule("licon.1")
    mcon = rule("ct.1")
    metal_strip = snap_up(mcon + 2 * rule("m1.5"))

    # diffusion, gates and gate bar
    diffusion = rect(cell, "diff", Box(0, 0, length, finger))
    bar_bottom = snap(finger + GATE_CONTACT_GAP - rule("licon.8a"))
    bar_top = snap(finger + GATE_CONTACT_GAP + contact + rule("licon.8a"))
    for index in range(fingers):
        x0 = snap(strip + index * pitch)
        rect(cell, "poly", Box(x0, -rule("poly.8"), snap(x0 + l), bar_top))

    # gate contacts, one above each finger
    gate_contacts = []
    contact_bottom = snap(finger + GATE_CONTACT_GAP)
    for index in range(fingers):
        centre = strip + index * pitch + l / 2
        x0 = snap(centre - contact / 2)
        gate_contacts.append(rect(cell, "licon", Box(x0, contact_bottom, snap(x0 + contact), snap(contact_bottom + contact))))
    gate_row = Box(gate_contacts[0].x0, contact_bottom, gate_contacts[-1].x1, snap(contact_bottom + contact))
    bar_left = min(strip, snap(gate_row.x0 - rule("licon.8a")))
    bar_right = max(snap(length - strip), snap(gate_row.x1 + rule("licon.8a")))
    rect(cell, "poly", Box(bar_left, bar_bottom, bar_right, bar_top))
    rect(cell, "npc", gate_row.grow(rule("licon.15")))
    gate_li = rect(cell, "li", gate_row.grow(rule("li.5"), 0))
    cuts(cell, "mcon", gate_li, mcon, rule("ct.2"))
    gate_metal = rect(cell, "met1", gate_li.grow(rule("m1.5"), rule("m1.4")))

    # source and drain strips
    sources, drains = [], []
    for index in range(fingers + 1):
        centre = index * pitch + strip / 2
        column = Box(snap(centre - contact / 2), rule("licon.5c"), snap(centre + contact / 2), snap(finger - rule("licon.5c")))
        column = odd_column(column, contact, rule("licon.2"))
        placed = cuts(cell, "licon", column, contact, rule("licon.2"))
        li = rect(cell, "li", Box(column.x0, snap(placed[0].y0 - rule("li.5")), column.x1, snap(placed[-1].y1 + rule("li.5"))))
        vias = cuts(cell, "mcon", li, mcon, rule("ct.2"))
        metal = Box(snap(centre - metal_strip / 2), snap(vias[0].y0 - rule("m1.5")),
                    snap(centre + metal_strip / 2), snap(vias[-1].y1 + rule("m1.5")))
        (sources if index % 2 == 0 else drains).append(metal)

    # source bus on met1 below the gates
    bus_top = -SOURCE_BUS_GAP
    source_bus = Box(sources[0].x0, snap(bus_top - SOURCE_BUS_HEIGHT), sources[-1].x1, bus_top)
    rect(cell, "met1", source_bus)
    for metal in sources:
        rect(cell, "met1", Box(metal.x0, bus_top, metal.x1, metal.y1))

    # drain bus on met2 over the diffusion
    via = rule("via.1a")
    drain_vias = []
    least = minimum_side("met1", "met2")
    for metal in drains:
        if metal.height < least:
            metal = metal.grow(0, snap_up((least - metal.height) / 2))
        rect(cell, "met1", metal)
        column = Box(snap(metal.x0 + (metal.width - via) / 2), snap(metal.y0 + rule("via.5a")),
                     snap(metal.x0 + (metal.width + via) / 2), snap(metal.y1 - rule("via.5a")))
        drain_vias += cuts(cell, "via", column, via, rule("via.2"))
    drain_bus = bounds(drain_vias).grow(rule("m2.5"), rule("m2.4"))
    rect(cell, "met2", drain_bus)

    # implants and markers
    active = Box(0, -rule("poly.8"), length, bar_top)
    rect(cell, "nsdm" if device.polarity == "n" else "psdm", diffusion.grow(rule("nsd/psd.5a")))
    if device.thick_oxide:
        rect(cell, "hvi", active.grow(rule("hvdifftap.22")))
    if device.polarity == "n" and device.thick_oxide:
        rect(cell, "hvntm", diffusion.grow(rule("hvntm.3")))
    marker = active.grow(rule("lvtn.4b"))
    if device.low_threshold:
        rect(cell, "lvtn", marker)
    if device.native:
        rect(cell, "lvid", diffusion.grow(NATIVE_MARKER))
    if device.polarity == "p":
        rect(cell, "nwell", marker.grow(rule("lvtn.10")))

    pins = [Pin("d", "met2", drain_bus), Pin("g", "met1", gate_metal), Pin("s", "met1", source_bus)]
    circuit = netlist.mos_fingers(name, device, w, l, fingers)
    return finish(cell, pins, circuit)


def mos_cell(device, w, l, fingers=1, name=None):
    """A device drawn alone, inside a closed tap ring of its body with the port b on the ring's met1."""
    bare = mos(device, w, l, fingers)
    name = name or bare.name
    bare.cell.name = f"{name}_device"
    bare.circuit.name = name
    cell = gdstk.Cell(name)
    pins, extent = place(cell, bare, 0.0, 0.0)
    body = Pin("b", "met1", body_ring(cell, arguments.mos_device(device), extent, BODY_CLEARANCE))
    return finish(cell, [pins["d"], pins["g"], pins["s"], body], bare.circuit)

import gdstk

from gaulay import arguments, netlist
from gaulay.devices.mos import checked, mos, mos_circuit, name_of
from gaulay.devices.tap import strip_width, tap
from gaulay.devices.via import draw_vias, minimum_side
from gaulay.draw import Box, Pin, finish, place, rect
from gaulay.errors import InputError
from gaulay.tech import LAYERS, MOS, rule, snap, snap_up

PORTS = ["a", "b", "gate_n", "gate_p", "vss", "well"]
NAMES = {
    "n": ("device_n", "wn", "ln", "fingers_n"),
    "p": ("device_p", "wp", "lp", "fingers_p"),
}

# The ring's tap stands this far from the device's implants and markers, its
# nwell aside. A native NMOS draws hvntm 0.185 um past its diffusion, so the ptap
# lands hvdifftap.15b from the diffusion, which is also as near as it comes
# before Magic cuts the hvntm back around it.
RING_CLEARANCE = snap(rule("hvdifftap.15b") - rule("hvntm.3"))
STRAP_HEIGHT = 0.5


def _ring_gap(thick_n, thick_p):
    """Space between the outer edges of the ptap ring and the ntap ring."""
    if thick_p:
        # Any ptap stays hvdifftap.20 clear of a thick ntap's nwell. A thick ptap ring
        # beside it shares one hvi with it, drawn over both, so hvi.5 does not apply.
        return snap(rule("hvdifftap.19") + rule("hvdifftap.20"))
    if thick_n:
        # hvi of the ptap ring to the thin nwell
        return snap(rule("hvdifftap.22") + rule("hvi.5") + rule("difftap.10"))
    return snap(rule("difftap.10") + rule("difftap.11"))


def _device(name, polarity, argument):
    device = arguments.mos_device(name, argument)
    if device.polarity != polarity:
        fitting = sorted(known for known, entry in MOS.items() if entry.polarity == polarity)
        raise InputError(argument, f"{device.name} is a {device.polarity}-type device; "
                                   f"{argument} takes one of {', '.join(fitting)}")
    return device.name


def _sizes(device_n, device_p, wn, wp, ln, lp, fingers_n, fingers_p):
    sizes = {}
    for polarity, device, w, l, fingers in (("n", device_n, wn, ln, fingers_n), ("p", device_p, wp, lp, fingers_p)):
        device = _device(device, polarity, NAMES[polarity][0])
        entry, w, l, fingers, _ = checked(device, w, l, fingers, NAMES[polarity])
        sizes[polarity] = (entry, w, l, fingers)
    return sizes


def name_for(sizes):
    return f"tgate_{name_of(*sizes['n'])}_{name_of(*sizes['p'])}"


def tgate_circuit(device_n="nfet_03v3_nvt", device_p="pfet_g5v0d10v5", wn=10, wp=10, ln=0.5, lp=0.5,
                  fingers_n=2, fingers_p=2, name=None):
    sizes = _sizes(device_n, device_p, wn, wp, ln, lp, fingers_n, fingers_p)
    (entry_n, *size_n), (entry_p, *size_p) = sizes["n"], sizes["p"]
    nmos = mos_circuit(entry_n.name, *size_n, NAMES["n"])
    pmos = mos_circuit(entry_p.name, *size_p, NAMES["p"])
    circuit = netlist.Subcircuit(name or name_for(sizes), PORTS)
    circuit.instance("mn", nmos, ["a", "gate_n", "b", "vss"])
    circuit.instance("mp", pmos, ["a", "gate_p", "b", "well"])
    return circuit


def _core(device):
    """The device's bounding box without its nwell, which the ntap ring's nwell covers anyway."""
    nwell = LAYERS["nwell"]
    boxes = [polygon.bounding_box() for polygon in device.cell.polygons
             if (polygon.layer, polygon.datatype) != nwell]
    return Box(snap(min(box[0][0] for box in boxes)), snap(min(box[0][1] for box in boxes)),
               snap(max(box[1][0] for box in boxes)), snap(max(box[1][1] for box in boxes)))


def _ringed(cell, device, kind, thick_oxide, x0):
    """The device inside a closed tap ring whose left edge is at x0, its source bus at the cell's height."""
    core = _core(device)
    margin = snap(RING_CLEARANCE + strip_width())
    dx = snap(x0 + margin - core.x0)
    pins, _ = place(cell, device, dx, 0.0)
    outer = core.moved(dx, 0.0).grow(margin)
    ring = tap(kind, outer.width, outer.height, ring=True, thick_oxide=thick_oxide)
    ring_pins, _ = place(cell, ring, outer.x0, outer.y0)
    return pins, ring_pins["tap"], outer


def tgate(device_n="nfet_03v3_nvt", device_p="pfet_g5v0d10v5", wn=10, wp=10, ln=0.5, lp=0.5, fingers_n=2,
          fingers_p=2, name=None):
    sizes = _sizes(device_n, device_p, wn, wp, ln, lp, fingers_n, fingers_p)
    name = name or name_for(sizes)
    circuit = tgate_circuit(device_n, device_p, wn, wp, ln, lp, fingers_n, fingers_p, name)
    (entry_n, *size_n), (entry_p, *size_p) = sizes["n"], sizes["p"]
    cell = gdstk.Cell(name)

    # rings side by side, source buses in line
    nmos, vss, n_ring = _ringed(cell, mos(entry_n.name, *size_n), "ptap", entry_n.thick_oxide, 0.0)
    pmos, well, p_ring = _ringed(cell, mos(entry_p.name, *size_p), "ntap", entry_p.thick_oxide,
                                 snap(n_ring.x1 + _ring_gap(entry_n.thick_oxide, entry_p.thick_oxide)))
    if entry_n.thick_oxide and entry_p.thick_oxide:
        rect(cell, "hvi", n_ring.grow(rule("hvdifftap.22")).union(p_ring.grow(rule("hvdifftap.19"))))

    # b along the source buses. One finger's bus is a single strip, too narrow for a via.
    least = minimum_side("met1", "met2")
    for pins in (nmos, pmos):
        bus = pins["s"].box
        draw_vias(cell, "met1", "met2", bus.grow(max(0.0, snap_up((least - bus.width) / 2)), 0))
    source_n, source_p = nmos["s"].box, pmos["s"].box
    b = rect(cell, "met2", Box(source_n.x0, source_n.y0, source_p.x1, source_n.y1))

    # a across the foot of both drain buses
    drain_n, drain_p = nmos["d"].box, pmos["d"].box
    top = snap(max(drain_n.y0, drain_p.y0) + STRAP_HEIGHT)
    a = rect(cell, "met2", Box(drain_n.x0, min(drain_n.y0, drain_p.y0), drain_p.x1, top))

    def in_gap(strap):
        return Box(n_ring.x1, strap.y0, p_ring.x0, strap.y1)

    pins = [
        Pin("a", "met2", in_gap(a)),
        Pin("b", "met2", in_gap(b)),
        Pin("gate_n", "met1", nmos["g"].box),
        Pin("gate_p", "met1", pmos["g"].box),
        Pin("vss", "met1", vss.box),
        Pin("well", "met1", well.box),
    ]
    return finish(cell, pins, circuit)

import gdstk

from gaulay import netlist
from gaulay.devices.mim import mim, unit_circuit
from gaulay.devices.mos import mos, mos_circuit
from gaulay.devices.tap import tap, strip_width
from gaulay.devices.via import draw_vias, minimum_side
from gaulay.draw import Box, Pin, finish, place, rect
from gaulay.errors import InputError
from gaulay.tech import snap

PORTS = ["vin", "vout", "clk1", "clk2", "a", "b", "ngate_a", "ngate_b", "pgate_a", "pgate_b", "clamp_gate_a",
         "clamp_gate_b", "well", "vss"]

RING_CLEARANCE = 1.0
DEVICE_GAP = 2.0
RING_GAP = 3.0
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.2
RISER_WIDTH = 0.5
STACK_SIDE = 1.0
PLATE_GAP = 2.0
CAP_CLEARANCE = 3.0
STUB_LENGTH = 1.0
STUB_INSET = 0.3
PIN_SIDE = 0.5


def _riser(cell, layer, x, y0, y1):
    return rect(cell, layer, Box(snap(x - RISER_WIDTH / 2), snap(min(y0, y1)), snap(x + RISER_WIDTH / 2), snap(max(y0, y1))))


def _pad(x, y, side=RISER_WIDTH):
    half = side / 2
    return Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def _row(cell, devices, kind, thick_oxide, x0, y_top):
    """Mirrored devices side by side with their tops at y_top, inside one tap ring."""
    placed = []
    x = x0 + strip_width() + RING_CLEARANCE
    for device in devices:
        extent = device.extent.mirrored()
        dx = snap(x - extent.x0)
        dy = snap(y_top - extent.y1)
        pins, box = place(cell, device, dx, dy, mirror=True)
        placed.append((pins, box))
        x = box.x1 + DEVICE_GAP
    inner = placed[0][1]
    for _, box in placed[1:]:
        inner = inner.union(box)
    outer = inner.grow(RING_CLEARANCE + strip_width())
    ring = tap(kind, outer.width, outer.height, ring=True, thick_oxide=thick_oxide)
    ring_pins, _ = place(cell, ring, outer.x0, outer.y0)
    return placed, ring_pins["tap"], outer


def _gate_stub(cell, gate, y_bottom):
    """Via from a gate bar down to a met2 stub that ends at y_bottom."""
    x = snap(gate.box.x0 + STUB_INSET)
    via_box = draw_vias(cell, "met1", "met2", _pad(x, gate.box.center[1], minimum_side("met1", "met2")))
    stub = _riser(cell, "met2", x, via_box.y1, y_bottom)
    return Box(stub.x0, y_bottom, stub.x1, snap(y_bottom + PIN_SIDE))


CLAMP_SOURCES = ("vin", "vout")
CLAMP_BODIES = ("well", "source")
NAMES = {
    "nmos": ("device", "wn", "ln", "fingers_n"),
    "pmos": ("device", "wp", "lp", "fingers_p"),
    "clamp": ("device", "wclamp", "lclamp", "fingers"),
}


def _renamed(names, build, *values):
    """Build a part, naming a bad argument as the stage calls it."""
    try:
        return build(*values)
    except InputError as error:
        raise InputError(names.get(error.argument, error.argument), error.detail) from None


def _choice(value, known, argument, what):
    if value not in known:
        raise InputError(argument, f"{value!r} is not a {what}; known are {', '.join(known)}")
    return value


def stage_circuit(name="xcp_stage", wn=20, wp=30, fingers_n=4, fingers_p=6, ln=0.5, lp=0.35, cfly=5e-12,
                  cboost=1e-12, wclamp=1.0, lclamp=0.35, clamp="vin", clamp_body="well"):
    """The stage's subcircuit, written from its sizes without drawing anything.

    The clamps hold the top of each boost node at the clamp source. Their gates are
    ports, so that the pump can drive them from the partner boost node or from the
    previous stage's. With clamp_body "source" the clamps sit in an n-well of their
    own at the clamp source, which spares them the body effect of the stage's well.
    """
    clamp = _choice(clamp, CLAMP_SOURCES, "clamp", "clamp source")
    body = clamp if _choice(clamp_body, CLAMP_BODIES, "clamp_body", "clamp body") == "source" else "well"
    nmos = mos_circuit("nfet_03v3_nvt", wn, ln, fingers_n, NAMES["nmos"])
    pmos = mos_circuit("pfet_01v8_lvt", wp, lp, fingers_p, NAMES["pmos"])
    keeper = mos_circuit("pfet_01v8_lvt", wclamp, lclamp, 1, NAMES["clamp"])
    flying = unit_circuit("cap_mim_m3_1", cfly, "cfly")
    boost = unit_circuit("cap_mim_m3_1", cboost, "cboost")
    circuit = netlist.Subcircuit(name, PORTS)
    circuit.instance("mna", nmos, ["a", "ngate_a", "vin", "vss"])
    circuit.instance("mnb", nmos, ["b", "ngate_b", "vin", "vss"])
    circuit.instance("mpa", pmos, ["vout", "pgate_a", "a", "well"])
    circuit.instance("mpb", pmos, ["vout", "pgate_b", "b", "well"])
    circuit.instance("mka", keeper, ["pgate_a", "clamp_gate_a", clamp, body])
    circuit.instance("mkb", keeper, ["pgate_b", "clamp_gate_b", clamp, body])
    circuit.instance("ca", flying, ["a", "clk1"])
    circuit.instance("cb", flying, ["b", "clk2"])
    circuit.instance("cka", boost, ["pgate_a", "clk2"])
    circuit.instance("ckb", boost, ["pgate_b", "clk1"])
    return circuit


def xcp_stage(wn=20, wp=30, fingers_n=4, fingers_p=6, ln=0.5, lp=0.35, cfly=5e-12, cboost=1e-12, wclamp=1.0,
              lclamp=0.35, clamp="vin", clamp_body="well", name="xcp_stage"):
    circuit = stage_circuit(name, wn, wp, fingers_n, fingers_p, ln, lp, cfly, cboost, wclamp, lclamp, clamp, clamp_body)
    nmos = _renamed({"w": "wn", "l": "ln", "fingers": "fingers_n"}, mos, "nfet_03v3_nvt", wn, ln, fingers_n)
    pmos = _renamed({"w": "wp", "l": "lp", "fingers": "fingers_p"}, mos, "pfet_01v8_lvt", wp, lp, fingers_p)
    unit = _renamed({"c": "cfly"}, mim, "cap_mim_m3_1", cfly)
    cell = gdstk.Cell(name)

    # device rows, mirrored so that the gates face the bottom edge
    n_devices, vss_pin, n_ring = _row(cell, [nmos, nmos], "ptap", True, 0.0, 0.0)
    p_devices, well_pin, p_ring = _row(cell, [pmos, pmos], "ntap", False, n_ring.x1 + RING_GAP, 0.0)
    ring_top = max(n_ring.y1, p_ring.y1)
    ring_bottom = min(n_ring.y0, p_ring.y0)
    (na, _), (nb, _) = n_devices
    (pa, _), (pb, _) = p_devices

    # gate stubs to the bottom edge
    y_bottom = snap(ring_bottom - STUB_LENGTH)
    gate_pins = {}
    for port, pins in (("ngate_a", na), ("ngate_b", nb), ("pgate_a", pa), ("pgate_b", pb)):
        gate_pins[port] = _gate_stub(cell, pins["g"], y_bottom)

    # tracks above the rings, lowest first
    y_io = snap(ring_top + 1.5)
    y_a = snap(y_io + TRACK_PITCH)
    y_b = snap(y_a + TRACK_PITCH)

    # exits: a met2 riser for vin and vout, a met3 riser for the pump nodes
    def exit_x(pins, share):
        bus = pins["s"].box
        return snap(bus.x0 + share * bus.width)

    def from_source(pins, share, layer, y_track):
        x = exit_x(pins, share)
        y = pins["s"].box.center[1]
        draw_vias(cell, "met1", layer, _pad(x, y))
        _riser(cell, layer, x, y, y_track)
        return x

    def from_drain(pins, share, layer, y_track):
        x = exit_x(pins, share)
        y = pins["d"].box.center[1]
        if layer == "met3":
            draw_vias(cell, "met2", "met3", _pad(x, y))
        _riser(cell, layer, x, y, y_track)
        return x

    vin_x = [from_source(na, 0.75, "met2", y_io), from_source(nb, 0.75, "met2", y_io)]
    vout_x = [from_drain(pa, 0.25, "met2", y_io), from_drain(pb, 0.25, "met2", y_io)]
    a_x = [from_drain(na, 0.25, "met3", y_a), from_source(pa, 0.75, "met3", y_a)]
    b_x = [from_drain(nb, 0.25, "met3", y_b), from_source(pb, 0.75, "met3", y_b)]
    for x in a_x:
        draw_vias(cell, "met2", "met3", _pad(x, y_a))
    for x in b_x:
        draw_vias(cell, "met2", "met3", _pad(x, y_b))

    # flying capacitors above the tracks
    plate = unit.extent
    y_cap = snap(y_b + CAP_CLEARANCE - plate.y0)
    cap_a, cap_a_box = place(cell, unit, snap(-plate.x0), y_cap)
    cap_b, cap_b_box = place(cell, unit, snap(cap_a_box.x1 + PLATE_GAP - plate.x0), y_cap)
    left, right = min(cap_a_box.x0, n_ring.x0), max(cap_b_box.x1, p_ring.x1)

    # pump node stacks, joined to the top plates by a met4 tongue
    stack_a = snap(cap_a_box.x0 + 2.0)
    stack_b = snap(cap_b_box.x0 + 2.0)
    for x, y, cap in ((stack_a, y_a, cap_a), (stack_b, y_b, cap_b)):
        stack = draw_vias(cell, "met2", "met4", _pad(x, y, STACK_SIDE))
        rect(cell, "met4", Box(stack.x0, stack.y0, stack.x1, cap["top"].box.y1))

    def track(y, xs):
        half = TRACK_WIDTH / 2
        return rect(cell, "met2", Box(snap(min(xs) - half), snap(y - half), snap(max(xs) + half), snap(y + half)))

    vin_track = track(y_io, vin_x + [left + TRACK_WIDTH / 2])
    vout_track = track(y_io, vout_x + [right - TRACK_WIDTH / 2])
    track(y_a, a_x + [stack_a])
    track(y_b, b_x + [stack_b])

    # ports
    def corner(box):
        return Box(snap(box.x0 + 1.0), snap(box.y1 - 1.0 - PIN_SIDE), snap(box.x0 + 1.0 + PIN_SIDE), snap(box.y1 - 1.0))

    def plate_pin(frame):
        return Box(snap(frame.x1 - 1.0 - PIN_SIDE), frame.y0, snap(frame.x1 - 1.0), frame.y1)

    pins = [
        Pin("vin", "met2", Box(vin_track.x0, vin_track.y0, snap(vin_track.x0 + PIN_SIDE), vin_track.y1)),
        Pin("vout", "met2", Box(snap(vout_track.x1 - PIN_SIDE), vout_track.y0, vout_track.x1, vout_track.y1)),
        Pin("clk1", "met3", corner(cap_a["bottom"].box)),
        Pin("clk2", "met3", corner(cap_b["bottom"].box)),
        Pin("a", "met4", plate_pin(cap_a["top"].box)),
        Pin("b", "met4", plate_pin(cap_b["top"].box)),
    ]
    pins += [Pin(port, "met2", box) for port, box in gate_pins.items()]
    pins += [
        Pin("well", "met1", Box(well_pin.box.x0, well_pin.box.y0, snap(well_pin.box.x0 + 1.0), well_pin.box.y1)),
        Pin("vss", "met1", Box(vss_pin.box.x0, vss_pin.box.y0, snap(vss_pin.box.x0 + 1.0), vss_pin.box.y1)),
    ]

    return finish(cell, pins, circuit)

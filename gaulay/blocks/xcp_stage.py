import gdstk

from gaulay import netlist
from gaulay.devices.mim import frame_of, mim, unit_circuit
from gaulay.devices.mos import mos, mos_circuit
from gaulay.devices.tap import tap, strip_width
from gaulay.devices.via import draw_vias, minimum_side
from gaulay.draw import Box, Pin, finish, place, rect
from gaulay.errors import InputError
from gaulay.tech import rule, snap, snap_up

PORTS = ["vin", "vout", "clk1", "clk2", "a", "b", "ngate_a", "ngate_b", "pgate_a", "pgate_b", "clamp_gate_a",
         "clamp_gate_b", "well", "vss"]

RING_CLEARANCE = 1.0
DEVICE_GAP = 2.0
RING_GAP = 3.0
# the clamps' own ntap ring beside the transfer switches' one: the two n-wells, drawn
# difftap.10 past their rings, sit on different nets and keep nwell.2a apart
WELL_GAP = snap_up(rule("nwell.2a") + 2 * rule("difftap.10"))
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.2
RISER_WIDTH = 0.5
STACK_SIDE = 1.0
PLATE_GAP = 2.0
CAP_CLEARANCE = 3.0
STUB_LENGTH = 1.0
STUB_INSET = 0.3
PIN_SIDE = 0.5
# met3 of a boost plate to the met3 of the flying plate on the same clock. The two are
# joined across the gap into one bottom plate, and as plates they keep capm.2b apart.
SHARED_GAP = rule("capm.2b")
# a boost plate to the tap rings; every met3 of the rings' routing stays inside them, so
# this keeps it clear of capm.11 (Magic's 1.34 um from capm, 1.2 um from the plate's met3)
BOOST_GAP = 1.5
# how far inside a plate's frame a met4 tongue or route lands
LANDING = 1.0
# the least overlap along which the met3 of two plates on one clock joins across their gap
JOIN = 1.0
# how far short of mkb's risers the run of mka's drain ends
BESIDE = 1.0


def _riser(cell, layer, x, y0, y1):
    return rect(cell, layer, Box(snap(x - RISER_WIDTH / 2), snap(min(y0, y1)), snap(x + RISER_WIDTH / 2), snap(max(y0, y1))))


def _pad(x, y, side=RISER_WIDTH):
    half = side / 2
    return Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def _gate_bar(device):
    return {pin.name: pin for pin in device.pins}["g"].box.mirrored()


def _gate_depth(devices):
    """How far the highest top of mirrored devices lies above the bottom of their gate bars."""
    return max(device.extent.mirrored().y1 - _gate_bar(device).y0 for device in devices)


def _row(cell, devices, kind, thick_oxide, x0, y, align="top"):
    """Mirrored devices side by side inside one tap ring.

    align "top" puts the highest top at y and lines up the source buses there, "gate"
    puts the bottom edges of the gate bars on the line y.
    """
    extents = [device.extent.mirrored() for device in devices]
    if align == "top":
        offsets = [-extent.y1 for extent in extents]
        base = y - max(extent.y1 + offset for extent, offset in zip(extents, offsets))
    else:
        offsets = [-_gate_bar(device).y0 for device in devices]
        base = y
    placed = []
    x = x0 + strip_width() + RING_CLEARANCE
    for device, extent, offset in zip(devices, extents, offsets):
        dx = snap(x - extent.x0)
        dy = snap(base + offset)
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


def _gate_stub(cell, gate, y_bottom, top="met2", side=None, end="left"):
    """Via from a gate bar up to top, and a met2 stub from there down to y_bottom.

    The stub leaves STUB_INSET from the end of the bar that end names. The pad's top
    edge is the gate bar's, so that none of its metal comes nearer the drain bus above
    than the bar does; a drain bus over 3 um each way needs m2.3ab's 0.28 um. Returns
    the stub's pin box at y_bottom and the via pad on the gate bar.
    """
    x = snap(gate.box.x0 + STUB_INSET if end == "left" else gate.box.x1 - STUB_INSET)
    side = minimum_side("met1", top) if side is None else side
    pad = Box(snap(x - side / 2), snap(gate.box.y1 - side), snap(x + side / 2), gate.box.y1)
    via_box = draw_vias(cell, "met1", top, pad)
    stub = _riser(cell, "met2", x, via_box.y1, y_bottom)
    return Box(stub.x0, y_bottom, stub.x1, snap(y_bottom + PIN_SIDE)), via_box


def _landing(start, end, width):
    """Where the centre of a piece of that width may land on a span, LANDING inside its ends where it can."""
    margin = min(LANDING, max(0.0, (end - start - width) / 2))
    return snap(start + margin + width / 2), snap(end - margin - width / 2)


def _clamped(value, low, high, what):
    if low > high + 1e-9:
        raise ValueError(f"no room for {what}: {low:g} um is past {high:g} um")
    return snap(min(max(value, low), high))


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
                  cboost=1e-12, wclamp=1.0, lclamp=0.35, clamp="vin", clamp_body="well", flying=True):
    """The stage's subcircuit, written from its sizes without drawing anything.

    The clamps hold the top of each boost node at the clamp source. Their gates are
    ports, so that the pump can drive them from the partner boost node or from the
    previous stage's. With clamp_body "source" the clamps sit in an n-well of their
    own at the clamp source, which spares them the body effect of the stage's well.
    Without flying, the flying capacitors are left to the pump's array, and the
    transfer switches' well is tied to the stage output inside.
    """
    clamp = _choice(clamp, CLAMP_SOURCES, "clamp", "clamp source")
    well = "well" if flying else "vout"
    body = clamp if _choice(clamp_body, CLAMP_BODIES, "clamp_body", "clamp body") == "source" else well
    nmos = mos_circuit("nfet_03v3_nvt", wn, ln, fingers_n, NAMES["nmos"])
    pmos = mos_circuit("pfet_01v8_lvt", wp, lp, fingers_p, NAMES["pmos"])
    keeper = mos_circuit("pfet_01v8_lvt", wclamp, lclamp, 1, NAMES["clamp"])
    flying_unit = unit_circuit("cap_mim_m3_1", cfly, "cfly")
    boost = unit_circuit("cap_mim_m3_1", cboost, "cboost")
    circuit = netlist.Subcircuit(name, PORTS if flying else [port for port in PORTS if port != "well"])
    circuit.instance("mna", nmos, ["a", "ngate_a", "vin", "vss"])
    circuit.instance("mnb", nmos, ["b", "ngate_b", "vin", "vss"])
    circuit.instance("mpa", pmos, ["vout", "pgate_a", "a", well])
    circuit.instance("mpb", pmos, ["vout", "pgate_b", "b", well])
    circuit.instance("mka", keeper, ["pgate_a", "clamp_gate_a", clamp, body])
    circuit.instance("mkb", keeper, ["pgate_b", "clamp_gate_b", clamp, body])
    if flying:
        circuit.instance("ca", flying_unit, ["a", "clk1"])
        circuit.instance("cb", flying_unit, ["b", "clk2"])
    circuit.instance("cka", boost, ["pgate_a", "clk2"])
    circuit.instance("ckb", boost, ["pgate_b", "clk1"])
    return circuit


def xcp_stage(wn=20, wp=25, fingers_n=4, fingers_p=5, ln=0.5, lp=0.35, cfly=5e-12, cboost=0.5e-12, wclamp=1.0,
              lclamp=0.35, clamp="vin", clamp_body="source", name="xcp_stage", flying=True):
    """The stage drawn whole, or without flying its switches and boost capacitors alone.

    Without flying, the pump nodes a and b end on met4 at the top edge, where the
    flying plates would start, and each clock's pin lies on its boost plate.
    """
    circuit = stage_circuit(name, wn, wp, fingers_n, fingers_p, ln, lp, cfly, cboost, wclamp, lclamp, clamp, clamp_body,
                            flying)
    nmos = _renamed({"w": "wn", "l": "ln", "fingers": "fingers_n"}, mos, "nfet_03v3_nvt", wn, ln, fingers_n)
    pmos = _renamed({"w": "wp", "l": "lp", "fingers": "fingers_p"}, mos, "pfet_01v8_lvt", wp, lp, fingers_p)
    keeper = _renamed({"w": "wclamp", "l": "lclamp"}, mos, "pfet_01v8_lvt", wclamp, lclamp, 1)
    flying_cap = _renamed({"c": "cfly"}, mim, "cap_mim_m3_1", cfly)
    boost = _renamed({"c": "cboost"}, mim, "cap_mim_m3_1", cboost)
    cell = gdstk.Cell(name)
    fly, kick = flying_cap.extent, boost.extent

    # Floor plan. The flying capacitors ca (clk1) and cb (clk2) lie side by side on top.
    # Under each hangs the boost capacitor on the same clock, ckb under ca and cka under
    # cb, at the outer edges, each sharing the bottom plate of the flying one. Between
    # them sit the device rings, with the tracks above them.

    # device rows, mirrored so that the gates face the bottom edge: the charge switches
    # in a ptap ring; the transfer switches mpb and mpa in an ntap ring, followed by the
    # clamps mka and mkb, in the same ring or in an ntap ring of their own, with all
    # gate bars in line
    x_rings = snap(kick.width + BOOST_GAP)
    n_devices, vss_pin, n_ring = _row(cell, [nmos, nmos], "ptap", True, x_rings, 0.0)
    gate_line = -_gate_depth([pmos, keeper])
    x_well = snap(n_ring.x1 + RING_GAP)
    if clamp_body == "well":
        p_devices, well_pin, p_ring = _row(cell, [pmos, pmos, keeper, keeper], "ntap", False, x_well, gate_line,
                                           "gate")
        k_devices, k_ring = p_devices[2:], p_ring
    else:
        p_devices, well_pin, p_ring = _row(cell, [pmos, pmos], "ntap", False, x_well, gate_line, "gate")
        k_devices, _, k_ring = _row(cell, [keeper, keeper], "ntap", False, snap(p_ring.x1 + WELL_GAP), gate_line,
                                    "gate")
    rings = [n_ring, p_ring, k_ring]
    ring_top = max(ring.y1 for ring in rings)
    ring_bottom = min(ring.y0 for ring in rings)
    ring_right = k_ring.x1
    (na, _), (nb, _) = n_devices
    (pb, _), (pa, _) = p_devices[:2]
    (ka, ka_box), (kb, kb_box) = k_devices

    # tracks above the rings, lowest first
    y_vout = snap(ring_top + 1.5)
    y_vin = snap(y_vout + TRACK_PITCH)
    y_a = snap(y_vin + TRACK_PITCH)
    y_b = snap(y_a + TRACK_PITCH)

    # capacitors: rows and columns
    y_fly = snap(y_b + CAP_CLEARANCE)
    y_kick = snap(y_fly - SHARED_GAP - kick.height)
    half_stack = STACK_SIDE / 2
    ca_x = snap(max(0.0, n_ring.x0 + STACK_SIDE + LANDING - fly.width))
    width = snap(ring_right + BOOST_GAP + kick.width)
    if flying:
        width = max(width, snap(ca_x + 2 * fly.width + PLATE_GAP))
    while flying:
        cka_x = snap(width - kick.width)
        # cb reaches over the rings far enough for the b stack to land on it
        cb_x = min(snap(width - fly.width), snap(cka_x - BOOST_GAP - STACK_SIDE - LANDING))
        short = snap(ca_x + fly.width + PLATE_GAP - cb_x)
        if short <= 0:
            break
        width = snap(width + short)

    def put(unit, x, y):
        return place(cell, unit, snap(x - unit.extent.x0), snap(y - unit.extent.y0))

    cka_x = snap(width - kick.width)
    kick_b, kick_b_box = put(boost, 0.0, y_kick)
    kick_a, kick_a_box = put(boost, cka_x, y_kick)
    if flying:
        cap_a, cap_a_box = put(flying_cap, ca_x, y_fly)
        cap_b, cap_b_box = put(flying_cap, cb_x, y_fly)
        plates = ((cap_a_box, kick_b_box), (cap_b_box, kick_a_box))
    else:
        plates = ()
    # One bottom plate for each clock: the met3 across the gap joins the two. Small
    # plates may overlap too little or not at all, and the met3 then runs along the
    # gap from one to the other, JOIN onto each.
    for upper, lower in plates:
        x0, x1 = max(upper.x0, lower.x0), min(upper.x1, lower.x1)
        if x1 - x0 < JOIN:
            first, second = sorted((upper, lower), key=lambda box: box.x0)
            x0, x1 = snap(first.x1 - JOIN), snap(second.x0 + JOIN)
        rect(cell, "met3", Box(x0, lower.y1, x1, upper.y0))
    left, right = 0.0, width
    y_bottom = snap(min(ring_bottom - STUB_LENGTH, y_kick))

    # gate stubs to the bottom edge; the transfer gates leave on a stack up to met4 too,
    # mpa's at the end of its bar next to the clamps
    gate_pins = {}
    for port, pins in (("ngate_a", na), ("ngate_b", nb), ("clamp_gate_a", ka), ("clamp_gate_b", kb)):
        gate_pins[port], _ = _gate_stub(cell, pins["g"], y_bottom)
    gate_pins["pgate_a"], stack_pa = _gate_stub(cell, pa["g"], y_bottom, "met4", RISER_WIDTH, end="right")
    gate_pins["pgate_b"], stack_pb = _gate_stub(cell, pb["g"], y_bottom, "met4", RISER_WIDTH)

    # Clamp drains in met3 along the bottom strip of the rings, under every gate stub:
    # mkb's from its drain to mpb's stack, and mka's just above it, from its drain to
    # mpa's stack. mka's run reaches on both sides to mkb's risers, so that the two
    # boost nodes carry alike.
    half = RISER_WIDTH / 2
    y_gate = pa["g"].box.center[1]
    y_under = snap(max(p_ring.y0, k_ring.y0) + strip_width() / 2)
    x_drain, y_drain = ka["d"].box.center
    x_stack, y_stack = stack_pa.center
    y_over = snap(y_under + RISER_WIDTH + rule("m3.2"))
    draw_vias(cell, "met2", "met3", _pad(x_drain, y_drain))
    _riser(cell, "met3", x_drain, y_drain, y_over)
    _riser(cell, "met3", x_stack, y_stack, y_over)
    x_from = snap(stack_pb.center[0] + BESIDE)
    x_to = snap(kb["d"].box.center[0] - BESIDE)
    rect(cell, "met3", Box(snap(x_from - half), snap(y_over - half), snap(x_to + half), snap(y_over + half)))
    x_drain, y_drain = kb["d"].box.center
    x_stack, y_stack = stack_pb.center
    draw_vias(cell, "met2", "met3", _pad(x_drain, y_drain))
    _riser(cell, "met3", x_drain, y_drain, y_under)
    _riser(cell, "met3", x_stack, y_stack, y_under)
    rect(cell, "met3", Box(snap(x_stack - half), snap(y_under - half), snap(x_drain + half), snap(y_under + half)))

    # clamp sources: one met1 strap, one met3 riser up to the clamp's track; in a ring
    # of their own the strap also reaches up to the ring's top strip, the clamps' body
    sources = Box(ka["s"].box.x0, ka["s"].box.y0, kb["s"].box.x1, ka["s"].box.y1)
    rect(cell, "met1", sources)
    x_clamp = snap((ka_box.x1 + kb_box.x0) / 2)
    y_clamp = y_vin if clamp == "vin" else y_vout
    draw_vias(cell, "met1", "met3", _pad(x_clamp, sources.center[1]))
    _riser(cell, "met3", x_clamp, sources.center[1], y_clamp)
    draw_vias(cell, "met2", "met3", _pad(x_clamp, y_clamp))
    if clamp_body == "source":
        _riser(cell, "met1", x_clamp, sources.center[1], snap(k_ring.y1 - strip_width() / 2))

    # Each device's source leaves at three quarters of its source bus and its drain at a
    # quarter of its drain bus. Where those lie too close for a pad beside a riser, as
    # with one to three fingers, they leave at the far ends of the two buses instead.
    def exits(pins):
        source, drain = pins["s"].box, pins["d"].box
        x_source = snap(source.x0 + 0.75 * source.width)
        x_drain = snap(drain.x0 + 0.25 * drain.width)
        if abs(x_source - x_drain) < RISER_WIDTH + rule("m3.2"):
            x_source, x_drain = source.x0, drain.x1
        return x_source, x_drain

    # Pump node stacks on the tracks, placed so that each branch runs as far along its
    # track to its charge switch as the other does, and as far to its transfer switch.
    # The a stack lies between mna and mpa, the b stack between mpb and mnb.
    x_na, x_nb = exits(na)[1], exits(nb)[1]
    x_pa, x_pb = exits(pa)[0], exits(pb)[0]
    stack_a = snap((x_pa + x_pb + x_na - x_nb) / 2)
    stack_b = snap((x_pa + x_pb - x_na + x_nb) / 2)
    # The b risers pass the a track on met3, so the a stack steps clear of them, which
    # costs a few hundredths of an ohm at most.
    clearance = snap(STACK_SIDE / 2 + RISER_WIDTH / 2 + rule("m3.2"))
    for x in (x_nb, x_pb):
        if abs(stack_a - x) < clearance:
            stack_a = snap(x + clearance if stack_a >= x else x - clearance)

    # boost plates: a met4 route from each transfer gate's stack to the near side of its
    # plate's frame, ckb's right side and cka's left side, keeping m4.2 below the pump
    # node stacks. A small boost plate hangs too high for that: the route then runs
    # below the plate, and the side of the frame reaches down to it.
    for stack, side, y_node in ((stack_pb, frame_of(kick_b["bottom"].box)[3], y_a),
                                (stack_pa, frame_of(kick_a["bottom"].box)[2], y_b)):
        x, y = stack.center
        ceiling = snap(y_node - half_stack - rule("m4.2") - half)
        y_route = _clamped(y, *_landing(side.y0, side.y1, 0.0), "a boost route")
        if y_route <= ceiling:
            xs = (snap(x - half), snap(x + half), snap(side.center[0] - half), snap(side.center[0] + half))
        else:
            y_route = min(ceiling, snap(side.y0 - half))
            rect(cell, "met4", Box(side.x0, y_route, side.x1, side.y0))
            xs = (snap(x - half), snap(x + half), side.x0, side.x1)
        if y_route != y:
            rect(cell, "met4", Box(stack.x0, min(stack.y0, y_route - half), stack.x1, max(stack.y1, y_route + half)))
        rect(cell, "met4", Box(min(xs), snap(y_route - half), max(xs), snap(y_route + half)))

    # exits: a met2 riser for vout, a met3 riser for vin and the pump nodes, so that the
    # vout track passes the vin risers
    def from_source(pins, layer, y_track):
        x = exits(pins)[0]
        y = pins["s"].box.center[1]
        draw_vias(cell, "met1", layer, _pad(x, y))
        _riser(cell, layer, x, y, y_track)
        return x

    def from_drain(pins, layer, y_track):
        x = exits(pins)[1]
        y = pins["d"].box.center[1]
        if layer == "met3":
            draw_vias(cell, "met2", "met3", _pad(x, y))
        _riser(cell, layer, x, y, y_track)
        return x

    vin_x = [from_source(na, "met3", y_vin), from_source(nb, "met3", y_vin)]
    for x in vin_x:
        draw_vias(cell, "met2", "met3", _pad(x, y_vin))
    vout_x = [from_drain(pb, "met2", y_vout), from_drain(pa, "met2", y_vout)]
    if not flying:
        draw_vias(cell, "met1", "met2", _pad(vout_x[0], snap(p_ring.y1 - strip_width() / 2),
                                             minimum_side("met1", "met2")))
    a_x = [from_drain(na, "met3", y_a), from_source(pa, "met3", y_a)]
    b_x = [from_drain(nb, "met3", y_b), from_source(pb, "met3", y_b)]
    for x in a_x:
        draw_vias(cell, "met2", "met3", _pad(x, y_a))
    for x in b_x:
        draw_vias(cell, "met2", "met3", _pad(x, y_b))
    (vin_x if clamp == "vin" else vout_x).append(x_clamp)

    # pump node stacks, joined to the top plates by a met4 tongue that jogs under the gap
    # below the plates where its stack lies under the other plate, or without them
    # ending at the top edge
    tongues = []
    y_jog = snap((y_b + y_fly) / 2)
    nodes = ((stack_a, y_a, cap_a if flying else None, cap_a_box if flying else None),
             (stack_b, y_b, cap_b if flying else None, cap_b_box if flying else None))
    for x, y, cap, cap_box in nodes:
        stack = draw_vias(cell, "met2", "met4", _pad(x, y, STACK_SIDE))
        if not cap:
            tongues.append(rect(cell, "met4", Box(stack.x0, stack.y0, stack.x1, y_fly)))
            continue
        land = _clamped(x, *_landing(cap_box.x0, cap_box.x1, STACK_SIDE), "a pump node's tongue")
        start = stack.y0
        if land != x:
            start = snap(y_jog - half_stack)
            rect(cell, "met4", Box(stack.x0, stack.y0, stack.x1, snap(y_jog + half_stack)))
            rect(cell, "met4", Box(snap(min(x, land) - half_stack), start, snap(max(x, land) + half_stack),
                                   snap(y_jog + half_stack)))
        tongues.append(rect(cell, "met4", Box(snap(land - half_stack), start, snap(land + half_stack),
                                              cap["top"].box.y1)))

    def track(y, xs):
        return rect(cell, "met2", Box(snap(min(xs) - TRACK_WIDTH / 2), snap(y - TRACK_WIDTH / 2),
                                      snap(max(xs) + TRACK_WIDTH / 2), snap(y + TRACK_WIDTH / 2)))

    # vin and vout each run the stage's whole width, under both boost plates, so that
    # neither couples to one clock more than to the other
    vin_track = track(y_vin, vin_x + [left + TRACK_WIDTH / 2, right - TRACK_WIDTH / 2])
    vout_track = track(y_vout, vout_x + [left + TRACK_WIDTH / 2, right - TRACK_WIDTH / 2])
    track(y_a, a_x + [stack_a])
    track(y_b, b_x + [stack_b])

    # ports
    def corner(box):
        return Box(snap(box.x0 + 1.0), snap(box.y1 - 1.0 - PIN_SIDE), snap(box.x0 + 1.0 + PIN_SIDE), snap(box.y1 - 1.0))

    def plate_pin(frame):
        return Box(snap(frame.x1 - 1.0 - PIN_SIDE), frame.y0, snap(frame.x1 - 1.0), frame.y1)

    def tongue_pin(tongue):
        return Box(tongue.x0, snap(tongue.y1 - PIN_SIDE), tongue.x1, tongue.y1)

    pins = [
        Pin("vin", "met2", Box(vin_track.x0, vin_track.y0, snap(vin_track.x0 + PIN_SIDE), vin_track.y1)),
        Pin("vout", "met2", Box(snap(vout_track.x1 - PIN_SIDE), vout_track.y0, vout_track.x1, vout_track.y1)),
    ]
    if flying:
        pins += [
            Pin("clk1", "met3", corner(cap_a["bottom"].box)),
            Pin("clk2", "met3", corner(cap_b["bottom"].box)),
            Pin("a", "met4", plate_pin(cap_a["top"].box)),
            Pin("b", "met4", plate_pin(cap_b["top"].box)),
        ]
    else:
        pins += [
            Pin("clk1", "met3", corner(kick_b["bottom"].box)),
            Pin("clk2", "met3", corner(kick_a["bottom"].box)),
            Pin("a", "met4", tongue_pin(tongues[0])),
            Pin("b", "met4", tongue_pin(tongues[1])),
        ]
    pins += [Pin(port, "met2", box) for port, box in gate_pins.items()]
    if flying:
        pins.append(Pin("well", "met1", Box(well_pin.box.x0, well_pin.box.y0, snap(well_pin.box.x0 + 1.0),
                                            well_pin.box.y1)))
    pins += [
        Pin("vss", "met1", Box(vss_pin.box.x0, vss_pin.box.y0, snap(vss_pin.box.x0 + 1.0), vss_pin.box.y1)),
    ]

    return finish(cell, pins, circuit)

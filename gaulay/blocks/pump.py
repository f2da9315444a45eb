import math
from dataclasses import replace

import gdstk

from gaulay import netlist
from gaulay.arguments import MOST_CAPACITANCE, capacitance
from gaulay.blocks.xcp_stage import stage_circuit, xcp_stage
from gaulay.devices.mim import unit
from gaulay.devices.mos import mos_circuit
from gaulay.devices.via import draw_vias
from gaulay.draw import Box, Pin, finish, place, rect
from gaulay.errors import InputError
from gaulay.model.design import boost_input
from gaulay.prims.capmim import UNIT_SPACE, capmim
from gaulay.prims.tgate import tgate
from gaulay.tech import rule, snap

PORTS = ["vin", "clk1", "clk2", "s3", "s4", "s5", "s3_b", "s4_b", "s5_b", "vout", "v5", "vss"]
TAPS = (3, 4, 5)
TAP_PORTS = ["node", "out", "select", "select_b", "well", "vss"]
# the least flying capacitance drawn; the most is one MIM unit's, and the fixed list of
# sizes signs off both ends
CFLY_LEAST = 1e-12


def node(index):
    return "vin" if index == 0 else f"v{index}"


def gates(stages, index):
    """The nets on the charge switch gates of stage index (from 1)."""
    gate = stages[index - 1].gate
    if gate == "boost":
        return f"ga{index}", f"gb{index}"
    if gate == "previous":
        if index == 1:
            raise ValueError("stage 1 has no previous stage to gate it")
        return f"b{index - 1}", f"a{index - 1}"
    if gate == "same":
        return f"b{index}", f"a{index}"
    raise ValueError(f"{gate!r} is not a gate drive")


def clamp_gates(stages, index):
    """The nets on the clamp gates of stage index: the partner boost nodes, or the previous stage's in the same phase."""
    gate = stages[index - 1].clamp_gate
    if gate == "partner" or (gate == "previous" and index == 1):
        return f"gb{index}", f"ga{index}"
    if gate == "previous":
        return f"gb{index - 1}", f"ga{index - 1}"
    raise ValueError(f"{gate!r} is not a clamp gate drive")


def stage_sizes(design, stage):
    """The arguments of the stage generators for one stage of a design."""
    return dict(wn=stage.wn, wp=stage.wp, fingers_n=stage.fingers_n, fingers_p=stage.fingers_p, ln=stage.ln,
                lp=stage.lp, cfly=design.cfly, cboost=stage.cboost, wclamp=stage.wclamp, lclamp=stage.lclamp,
                clamp=stage.clamp, clamp_body=stage.clamp_body)


def stage_layout(design, index, name="xcp5"):
    """Stage index (from 1) of a design, drawn under the name its pump schematic gives it."""
    count = len(design.stages)
    if isinstance(index, bool) or not isinstance(index, int) or not 1 <= index <= count:
        raise InputError("stage", f"{index!r} is not a stage of {design.name}; its stages are 1 to {count}")
    return xcp_stage(name=f"{name}_stage{index}", **stage_sizes(design, design.stages[index - 1]))


def tap_circuit(design):
    nmos = mos_circuit("nfet_03v3_nvt", design.tap_wn, design.tap_l, design.tap_fingers_n)
    pmos = mos_circuit("pfet_g5v0d10v5", design.tap_wp, design.tap_l, design.tap_fingers_p)
    circuit = netlist.Subcircuit("xcp5_tap", TAP_PORTS)
    circuit.instance("mn", nmos, ["node", "select", "out", "vss"])
    circuit.instance("mp", pmos, ["node", "select_b", "out", "well"])
    return circuit


def pump_ports(length, taps):
    selects = [f"s{tap}" for tap in taps]
    return ["vin", "clk1", "clk2", *selects, *[f"{select}_b" for select in selects], "vout", node(length), "vss"]


def schematic(design, name="xcp5", forced=False, taps=TAPS):
    """The pump's subcircuit.

    With forced, v1 to v4 are ports too, and each stage drives its node through a
    port of its own, o1 to o5, so that a study bench can hold the nodes and read
    what each stage delivers.
    """
    stages = design.stages
    ports = pump_ports(len(stages), taps)
    if forced:
        ports += [node(index) for index in range(1, len(stages))] + [f"o{index}" for index in range(1, len(stages) + 1)]
    circuit = netlist.Subcircuit(name, ports)
    for index, stage in enumerate(stages, start=1):
        output = f"o{index}" if forced else node(index)
        child = stage_circuit(f"{name}_stage{index}", **stage_sizes(design, stage))
        circuit.instance(f"{index}", child, [
            node(index - 1), output, "clk1", "clk2", f"a{index}", f"b{index}", *gates(stages, index),
            f"ga{index}", f"gb{index}", *clamp_gates(stages, index), output, "vss"])
    tap = tap_circuit(design)
    for index in taps:
        circuit.instance(f"tap{index}", tap, [node(index), "vout", f"s{index}", f"s{index}_b", node(len(stages)), "vss"])
    return circuit


def pump_design(length, cfly):
    """The chosen design, its first length stages at the study's sizes, with cfly."""
    design = boost_input()
    if length > len(design.stages):
        raise InputError("stages", f"the study sizes stages 1 to {len(design.stages)}; {length} is past them")
    stages = design.stages[:length]
    first = stages[0]
    if first.gate != "boost" or any(stage.gate != "previous" or stage.clamp_gate != "previous" for stage in stages[1:]):
        raise ValueError("the layout is drawn for a boosted first stage and stages gated by the one before")
    return replace(design, stages=stages, cfly=cfly)


def checked(stages, cfly):
    if isinstance(stages, (str, bytes)) or not hasattr(stages, "__iter__"):
        raise InputError("stages", f"{stages!r} is not a list of stage counts")
    taps = list(stages)
    if not taps:
        raise InputError("stages", "the list of stage counts is empty")
    for tap in taps:
        if isinstance(tap, bool) or not isinstance(tap, int):
            raise InputError("stages", f"{tap!r} is not a whole number of stages")
        if tap < 1:
            raise InputError("stages", f"{tap} is under 1; a tap follows at least one stage")
    if len(set(taps)) != len(taps):
        raise InputError("stages", f"{taps} names a stage count more than once")
    if taps != sorted(taps):
        raise InputError("stages", f"{taps} is not in rising order")
    if taps[0] < 2:
        raise InputError("stages", "a tap after stage 1 is not drawn; the first tap follows stage 2 or later")
    value = capacitance(cfly, "cfly")
    if value < CFLY_LEAST * (1 - 1e-9):
        raise InputError("cfly", f"{cfly!r} is under the {CFLY_LEAST * 1e12:g} pF that the pump is drawn for; "
                                 f"it takes {CFLY_LEAST * 1e12:g} to {MOST_CAPACITANCE * 1e12:g} pF")
    return tuple(taps), value


# the array's dummies and fillers are the narrowest that capm.6 allows along their length,
# rounded up to this step, which keeps the 2.5 um dummies of the 5 pF array
DUMMY_STEP = 0.1
# across the gap between the array and the stages, from the array: the v column, the
# clk2 and clk1 buses on met3 and the vss bus on met1
V_COLUMN = 2.5
CLOCK_BUS = 3.0
VSS_BUS = 1.5
BUS_GAP = 1.2
# each stage's lowest edge stands this far above its row's base
STAGE_LIFT = 1.0
# heights above the top of the tallest stage part, in the channel up to the next stage
CLOCK_RISE = 2.27
A_RISE = 5.77
B_RISE = 12.77
GA_RISE = 15.77
V_RISE = 19.77
GB_RISE = 19.77
GB_DROP_RISE = 23.27
VSS_Y = 0.2
# how far inside a flying plate the routes of a and b land on it
LANDING = 1.0
# below the first stage, its own boost nodes, and below every stage its pgate stacks
FIRST_GA = -1.5
FIRST_GB = -3.9
PGATE_STACK = -0.8
WIRE = 0.5
WIDE = 1.0
PAD = 0.8
TOP_PAD = 2.0
# ga's run on met5 reaches this far past the next stage's clamp gate, so that it carries
# as much as gb's longer run with its drop
GA_REACH = 18.0
# beside each tapped stage: its riser, its tap gate, the vout bus and the v5 bus
RISER_GAP = 2.0
TAP_X = 4.6
VOUT_BUS = 14.1
TOP_BUS = 16.6


def narrowest(length):
    """The narrowest dummy that capm.6 allows along length."""
    steps = math.ceil(round(length / rule("capm.6") / DUMMY_STEP, 6))
    return snap(max(rule("capm.1"), steps * DUMMY_STEP))


def channel(tallest):
    """The heights of the channel's tracks above a row's base, for stage parts at most tallest high."""
    top = STAGE_LIFT + tallest
    rises = dict(clock=CLOCK_RISE, a=A_RISE, b=B_RISE, ga=GA_RISE, v=V_RISE, gb=GB_RISE, gb_drop=GB_DROP_RISE)
    return {track: snap(top + rise) for track, rise in rises.items()}


def row_pitch(side, rise):
    """The pitch of the pump's rows: the unit pitch, or wider where the channel needs more.

    The gb run on met5 across the next stage's pgate stacks is the tightest pair
    between two rows, so the least pitch keeps m5.2 between them. A row spread past the unit pitch
    takes a filler dummy at least as wide as capm.6 asks along the unit's side.
    """
    close = snap(side + UNIT_SPACE)
    least = snap(rise["gb"] + TOP_PAD + rule("m5.2") - PGATE_STACK)
    if close >= least:
        return close
    return max(least, snap(close + UNIT_SPACE + narrowest(side)))


def plate_drop(side, rise):
    """How far a row's base lies below its plates, so that the runs of a and b land inside them."""
    drop = max(0.0, snap(rise["b"] + TOP_PAD / 2 + LANDING - side))
    if rise["a"] - TOP_PAD / 2 - LANDING < drop - 1e-9:
        raise ValueError(f"a {side:g} um plate cannot hold both the a and the b landing")
    return drop


def _box(x0, y0, x1, y1):
    return Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def _around(x, y, side):
    half = side / 2
    return _box(x - half, y - half, x + half, y + half)


def _vertical(cell, layer, x, y0, y1, width=WIRE):
    return rect(cell, layer, _box(x - width / 2, y0, x + width / 2, y1))


def _horizontal(cell, layer, y, x0, x1, width=WIRE):
    return rect(cell, layer, _box(x0, y - width / 2, x1, y + width / 2))


def _stack(cell, bottom, top, x, y, side=None):
    if side is None:
        side = TOP_PAD if top == "met5" else PAD
    return draw_vias(cell, bottom, top, _around(x, y, side))


def _rotated(drawn, cell, x, y):
    """Place drawn turned a quarter counterclockwise, its extent's lower left corner at (x, y)."""
    extent = drawn.extent
    origin = (snap(x + extent.y1), snap(y - extent.x0))
    cell.add(gdstk.Reference(drawn.cell, origin, rotation=math.pi / 2))

    def turned(box):
        return Box(snap(origin[0] - box.y1), snap(origin[1] + box.x0), snap(origin[0] - box.y0), snap(origin[1] + box.x1))

    return {pin.name: Pin(pin.name, pin.layer, turned(pin.box)) for pin in drawn.pins}, turned(extent)


def _plate(strip, side):
    """A unit's capm plate from the met4 strip along its lower edge, in the array's own frame."""
    inset = rule("capm.4") - rule("m4.3")
    return Box(snap(strip.x0 - inset), snap(strip.y0 - inset), snap(strip.x0 - inset + side),
               snap(strip.y0 - inset + side))


def _turned_plate(strip, side, extent, x, y):
    plate = _plate(strip, side)
    origin = (snap(x + extent.y1), snap(y - extent.x0))
    return Box(snap(origin[0] - plate.y1), snap(origin[1] + plate.x0), snap(origin[0] - plate.y0),
               snap(origin[1] + plate.x1))


def xcp(stages=(3, 4, 5), cfly=5e-12, name=None):
    """The whole pump, with a tap gate after each entry of stages.

    The flying capacitors form one MIM array, turned so that each stage's pair lies
    in one row beside its switches. Column a is on clk1, column b on clk2, b nearer
    the switches.
    """
    taps, cfly = checked(stages, cfly)
    length = taps[-1]
    design = pump_design(length, cfly)
    name = name or f"xcp{length}"
    circuit = schematic(design, name, taps=taps)
    cell = gdstk.Cell(name)

    # the switch parts of the stages, drawn first because their height sets the channel's
    drawn_parts = [xcp_stage(name=f"{name}_stage{index}", flying=False, **stage_sizes(design, stage))
                   for index, stage in enumerate(design.stages, start=1)]
    rise = channel(max(part.extent.height for part in drawn_parts))

    # flying capacitor array, its rows at the unit pitch or spread to the channel's
    side = unit("cap_mim_m3_1", cfly, "cfly")[2]
    pitch = row_pitch(side, rise)
    filler = snap(pitch - side - 2 * UNIT_SPACE)
    array = capmim(c=cfly, rows=2, columns=length, dummies=1, dummy_width=narrowest(max(side, filler)),
                   bottom="rows", name=f"{name}_array", pitch=pitch)
    array_pins, array_box = _rotated(array, cell, 0.0, 0.0)
    plates_b = [_turned_plate(array.pins[index].box, side, array.extent, 0.0, 0.0) for index in range(length)]
    plates_a = [_turned_plate(array.pins[length + index].box, side, array.extent, 0.0, 0.0) for index in range(length)]
    drop = plate_drop(side, rise)

    # channel columns
    x_array = array_box.x1
    x_v = snap(x_array + V_COLUMN)
    clk2_bus = _box(x_v + V_COLUMN, array_box.y0, x_v + V_COLUMN + CLOCK_BUS, 0)
    clk1_x0 = snap(clk2_bus.x1 + BUS_GAP)
    x_vss = snap(clk1_x0 + CLOCK_BUS + BUS_GAP + VSS_BUS / 2)
    x_stage = snap(x_vss + VSS_BUS / 2 + BUS_GAP)

    # each stage in line with its pair of plates, its row's base drop below them
    parts = []
    taps_drawn = []
    taps_box = []
    for part, plate in zip(drawn_parts, plates_b):
        base = snap(plate.y0 - drop)
        pins, box = place(cell, part, x_stage, snap(base + STAGE_LIFT - part.extent.y0))
        parts.append((base, pins, box))

    # clock buses and the vss bus span the channel
    lowest = parts[0][0]
    clk2_bus = _box(clk2_bus.x0, lowest, clk2_bus.x1, parts[-1][0] + rise["clock"] + WIDE)
    clk1_bus = _box(clk1_x0, lowest, clk1_x0 + CLOCK_BUS, plates_b[-1].y1)
    rect(cell, "met3", clk2_bus)
    rect(cell, "met3", clk1_bus)
    vss_low = min(snap(array_box.y0 - 2.0), snap(lowest + VSS_Y))
    _vertical(cell, "met1", x_vss, vss_low - WIRE / 2, parts[-1][0] + VSS_Y + WIRE / 2, VSS_BUS)

    # clocks out of the array: in the unit space above every row but the last, via2 down
    # from each column's plate to met2, b's straight across to the clk2 bus, a's jogged
    # below b's cuts and under the clk2 bus to the clk1 bus
    margin = rule("capm.8") + 0.16
    for index in range(length - 1):
        low = plates_b[index]
        y_gap = snap(low.y1 + UNIT_SPACE / 2)
        height = snap(UNIT_SPACE - 2 * margin)
        for plate, x_end, jog in ((plates_b[index], clk2_bus.center[0], 0.0),
                                  (plates_a[index], clk1_bus.center[0], -3.0)):
            cut_row = _box(plate.x0 + 1.0, y_gap - height / 2, plate.x1 - 1.0, y_gap + height / 2)
            draw_vias(cell, "met2", "met3", cut_row)
            if jog:
                rect(cell, "met2", _box(plate.x1 - 6.0, y_gap + height / 2, plate.x1 - 1.0, y_gap + jog - WIDE))
            y_run = snap(y_gap + jog)
            _horizontal(cell, "met2", y_run, plate.x1 - 6.0, x_end + PAD / 2, WIDE)
            _stack(cell, "met2", "met3", x_end, y_run, WIDE)

    # the dummy units' plate to vss, down below the array
    tab_x = snap(x_array - 6.0)
    rect(cell, "met3", _box(tab_x - 1.0, vss_low - WIRE, tab_x + 1.0, array_box.y0 + 0.14))
    _stack(cell, "met1", "met3", tab_x, vss_low, 1.0)
    _horizontal(cell, "met1", vss_low, tab_x, x_vss, WIRE)

    for index, (base, pins, box) in enumerate(parts, start=1):
        last = index == length
        pgate_a, pgate_b = pins["pgate_a"].box, pins["pgate_b"].box
        right = box.x1

        # vss: a met1 line under the stage from the bus, up to the ring
        vss_y = snap(base + VSS_Y)
        _horizontal(cell, "met1", vss_y, x_vss, right + (TAP_X + 1.5 if index in taps else 0.0), WIRE)
        vss_pin = pins["vss"].box
        _vertical(cell, "met1", vss_pin.center[0], vss_y, vss_pin.y1, 0.6)

        # clk1 onto the left boost plate, clk2 from its bus above the stage onto the right one
        clk1_pin = pins["clk1"].box
        rect(cell, "met3", _box(clk1_bus.x0, clk1_pin.y1 - 3.5, clk1_pin.x1, clk1_pin.y1))
        clk2_pin = pins["clk2"].box
        x_drop = snap(clk2_pin.x0 + 3.0)
        y_clock = snap(base + rise["clock"])
        _horizontal(cell, "met2", y_clock, clk2_bus.center[0], x_drop, WIDE)
        _stack(cell, "met2", "met3", clk2_bus.center[0], y_clock, WIDE)
        _stack(cell, "met2", "met3", x_drop, y_clock, WIDE)
        _vertical(cell, "met3", x_drop, clk2_pin.y1 - 0.5, y_clock, WIDE)

        # a from the far column on met5 over b's plate, b from the near column on met4
        a_pin, b_pin = pins["a"].box, pins["b"].box
        plate_a, plate_b = plates_a[index - 1], plates_b[index - 1]
        y_a, y_b = snap(base + rise["a"]), snap(base + rise["b"])
        x_a, x_b = a_pin.center[0], b_pin.center[0]
        x_down = x_a if last else parts[index][1]["ngate_b"].box.center[0]
        rect(cell, "met4", _box(plate_a.x1 - 4.0, y_a - TOP_PAD / 2, plate_a.x1 - 0.2, y_a + TOP_PAD / 2))
        _stack(cell, "met4", "met5", plate_a.x1 - 2.5, y_a, TOP_PAD)
        _horizontal(cell, "met5", y_a, plate_a.x1 - 2.5, x_down, TOP_PAD)
        # a leaves met5 short of this stage's gb run, which rises through it on met5: on
        # the next stage's ngate_b stack, or on a stack of its own above the last stage
        if last:
            _stack(cell, "met4", "met5", x_a, y_a, TOP_PAD)
        else:
            _horizontal(cell, "met4", y_a, x_down, x_a, TOP_PAD)
        _vertical(cell, "met4", x_a, a_pin.y0, y_a, a_pin.width)
        _horizontal(cell, "met4", y_b, plate_b.x1 - 1.0, x_b, TOP_PAD)
        _vertical(cell, "met4", x_b, b_pin.y0, y_b + WIDE / 2, b_pin.width)
        # b crosses column a on met5 as a crosses column b, open at its far end, so that
        # each couples alike to the other's clock
        rect(cell, "met4", _box(plate_b.x0 + 0.2, y_b - TOP_PAD / 2, plate_b.x0 + 4.0, y_b + TOP_PAD / 2))
        _stack(cell, "met4", "met5", plate_b.x0 + 2.5, y_b, TOP_PAD)
        _horizontal(cell, "met5", y_b, plate_a.x0 - 1.0, plate_b.x0 + 2.5, TOP_PAD)

        # the stage's output: up beside it on met4, across above it to the v column
        vout_pin = pins["vout"].box
        x_riser = snap(right + RISER_GAP)
        y_out = vout_pin.center[1]
        _horizontal(cell, "met2", y_out, vout_pin.x0, x_riser + PAD / 2, vout_pin.height)
        _stack(cell, "met2", "met4", x_riser, y_out)
        y_v = snap(base + rise["v"])
        _vertical(cell, "met4", x_riser, y_out, y_v)

        if not last:
            upper = parts[index][1]
            # v_k to the next stage's input, through the v column
            _horizontal(cell, "met4", y_v, x_v - WIRE / 2, x_riser + WIRE / 2)
            vin = upper["vin"].box
            _vertical(cell, "met4", x_v, y_v - WIRE / 2, vin.center[1])
            _stack(cell, "met2", "met4", x_v, vin.center[1])
            _horizontal(cell, "met2", vin.center[1], x_v, vin.x1, vin.height)

            # the next stage's gates: ngate_a from b, ngate_b from a, and its clamps
            # from this stage's boost nodes, on met5 over this stage
            stub_bottom = upper["ngate_a"].box.y0
            x = upper["ngate_a"].box.center[0]
            _stack(cell, "met2", "met4", x, y_b)
            _vertical(cell, "met2", x, y_b, stub_bottom + WIRE)
            x = upper["ngate_b"].box.center[0]
            _stack(cell, "met2", "met5", x, y_a)
            _vertical(cell, "met2", x, y_a, stub_bottom + WIRE)

            y_stack = snap(base + PGATE_STACK)
            x_ga, x_gb = pgate_a.center[0], pgate_b.center[0]
            x_clamp_b = upper["clamp_gate_b"].box.center[0]
            x_clamp_a = upper["clamp_gate_a"].box.center[0]
            if index > 1:
                for pin in (pgate_a, pgate_b):
                    _vertical(cell, "met2", pin.center[0], y_stack, pin.y1)
                    _stack(cell, "met2", "met5", pin.center[0], y_stack)
            y_ga, y_gb = snap(base + rise["ga"]), snap(base + rise["gb"])
            y_gb_drop = snap(base + rise["gb_drop"])
            ga_from = y_stack if index > 1 else snap(base + FIRST_GA)
            gb_from = y_stack if index > 1 else snap(base + FIRST_GB)
            _vertical(cell, "met5", x_ga, ga_from, y_ga + TOP_PAD / 2, TOP_PAD)
            _horizontal(cell, "met5", y_ga, x_ga - TOP_PAD / 2, x_clamp_b + TOP_PAD / 2 + GA_REACH, TOP_PAD)
            _stack(cell, "met2", "met5", x_clamp_b, y_ga)
            _vertical(cell, "met2", x_clamp_b, y_ga, stub_bottom + WIRE)
            _vertical(cell, "met5", x_gb, gb_from, y_gb + TOP_PAD / 2, TOP_PAD)
            _horizontal(cell, "met5", y_gb, x_gb - TOP_PAD / 2, x_clamp_a + TOP_PAD / 2, TOP_PAD)
            _vertical(cell, "met5", x_clamp_a, y_gb - TOP_PAD / 2, y_gb_drop, TOP_PAD)
            _stack(cell, "met2", "met5", x_clamp_a, y_gb_drop)
            _vertical(cell, "met2", x_clamp_a, y_gb_drop, stub_bottom + WIRE)

        if index == 1:
            # the first stage's own boost nodes: ga1 on ngate_a, pgate_a and clamp_gate_b,
            # gb1 on ngate_b, pgate_b and clamp_gate_a
            y_ga, y_gb = snap(base + FIRST_GA), snap(base + FIRST_GB)
            for net_pins, y in ((("ngate_a", "pgate_a", "clamp_gate_b"), y_ga),
                                (("ngate_b", "pgate_b", "clamp_gate_a"), y_gb)):
                xs = [pins[pin].box.center[0] for pin in net_pins]
                for pin, x in zip(net_pins, xs):
                    _vertical(cell, "met2", x, y, pins[pin].box.y1)
                    if pin.startswith("pgate") and not last:
                        _stack(cell, "met2", "met5", x, y)
                    else:
                        _stack(cell, "met2", "met3", x, y, PAD)
                _horizontal(cell, "met3", y, min(xs), max(xs))

        if index in taps:
            # the tap gate beside the stage, its a strap in line with the stage's output
            gate = tgate(wn=design.tap_wn, wp=design.tap_wp, ln=design.tap_l, lp=design.tap_l,
                         fingers_n=design.tap_fingers_n, fingers_p=design.tap_fingers_p, name=f"{name}_tap")
            gate_pins = {pin.name: pin.box for pin in gate.pins}
            x_gate = snap(right + TAP_X - gate.extent.x0)
            y_gate = snap(y_out - gate_pins["a"].center[1])
            placed, gate_box = place(cell, gate, x_gate, y_gate)
            taps_box.append((index, gate_box))
            strap_a, strap_b = placed["a"].box, placed["b"].box
            _horizontal(cell, "met2", y_out, x_riser, strap_a.x1, vout_pin.height)
            x_vout = snap(right + VOUT_BUS)
            _horizontal(cell, "met2", strap_b.center[1], strap_b.x0, x_vout, strap_b.height)
            _stack(cell, "met2", "met3", x_vout, strap_b.center[1])
            vss_ring, well_ring = placed["vss"].box, placed["well"].box
            _vertical(cell, "met1", vss_ring.x0 + 0.5, vss_y, vss_ring.y1, 0.6)
            x_well = snap(well_ring.center[0])
            y_well = snap(well_ring.y0 - 2.0)
            _vertical(cell, "met1", x_well, y_well, well_ring.y1, 1.0)
            _stack(cell, "met1", "met4", x_well, y_well, 1.0)
            x_top = snap(right + TOP_BUS)
            _horizontal(cell, "met4", y_well, x_well, x_top + WIRE / 2)
            taps_drawn.append((index, placed, strap_b.center[1], y_well))

    # the selected tap's bus to vout, and the last stage's output down the taps' wells
    tapped = taps_drawn
    base, pins, box = parts[-1]
    right = box.x1
    x_vout, x_top = snap(right + VOUT_BUS), snap(right + TOP_BUS)
    y_v = snap(base + rise["v"])
    x_riser = snap(right + RISER_GAP)
    _horizontal(cell, "met4", y_v, x_riser - WIRE / 2, x_top + WIRE / 2)
    _vertical(cell, "met4", x_top, min(drawn[3] for drawn in tapped) - WIRE / 2, y_v + WIRE / 2)
    vout_low = min(drawn[2] for drawn in tapped)
    vout_high = max(drawn[2] for drawn in tapped)
    vout_bus = _vertical(cell, "met3", x_vout, vout_low - PAD / 2, vout_high + PAD / 2 + 2.0, WIDE)

    # ports on metal, with the pump nodes and top plates labelled for the benches
    first = parts[0][1]
    ports = [
        Pin("vin", "met2", first["vin"].box),
        Pin("clk1", "met3", _box(clk1_bus.x0, clk1_bus.y0, clk1_bus.x1, clk1_bus.y0 + 1.0)),
        Pin("clk2", "met3", _box(clk2_bus.x0, clk2_bus.y0, clk2_bus.x1, clk2_bus.y0 + 1.0)),
    ]
    for index, placed, _, _ in tapped:
        ports.append(Pin(f"s{index}", "met1", placed["gate_n"].box))
    for index, placed, _, _ in tapped:
        ports.append(Pin(f"s{index}_b", "met1", placed["gate_p"].box))
    ports += [
        Pin("vout", "met3", _box(vout_bus.x0, vout_bus.y1 - 1.0, vout_bus.x1, vout_bus.y1)),
        Pin(node(length), "met4", _box(x_top - WIRE / 2, y_v - WIRE / 2, x_top + WIRE / 2, y_v + WIRE / 2)),
        Pin("vss", "met1", _box(x_vss - VSS_BUS / 2, vss_low - WIRE / 2, x_vss + VSS_BUS / 2, vss_low + WIRE / 2)),
    ]
    labels = [Pin(node(index), "met2", parts[index][1]["vin"].box) for index in range(1, length)]
    labels += [Pin(f"a{index}", "met4", parts[index - 1][1]["a"].box) for index in range(1, length + 1)]
    labels += [Pin(f"b{index}", "met4", parts[index - 1][1]["b"].box) for index in range(1, length + 1)]
    # the boost nodes too, which the benches' .ic reaches by name only where they are labelled
    labels += [Pin(f"g{branch}{index}", "met2", parts[index - 1][1][f"pgate_{branch}"].box)
               for index in range(1, length + 1) for branch in "ab"]
    drawn = finish(cell, ports + labels, circuit)
    drawn.parts = {"array": array_box, **{f"stage{index}": box for index, (_, _, box) in enumerate(parts, start=1)},
                   **{f"tap{index}": box for index, box in taps_box}}
    return drawn

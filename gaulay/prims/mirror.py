import math
import re

import gdstk

from gaulay import arguments, netlist
from gaulay.draw import Pin, finish
from gaulay.errors import InputError
from gaulay.prims.row import Bar, row_fingers, draw_row, dummy_device, enclose, row_device

# fingers of reference and output together in one row, dummies aside
MOST_FINGERS = 48


def ratio_of(value):
    """The reference and output parts of a ratio given as "m:n", or as k for 1:k, in lowest terms."""
    found = None
    if isinstance(value, int) and not isinstance(value, bool):
        found = (1, value)
    elif isinstance(value, str):
        match = re.fullmatch(r"\s*(?:(\d+)\s*:\s*)?(\d+)\s*", value)
        if match:
            found = (int(match.group(1) or 1), int(match.group(2)))
    if found is None or min(found) < 1:
        raise InputError("ratio", f"{value!r} is not a ratio m:n of whole numbers from 1 up")
    reference, output = found
    common = math.gcd(reference, output)
    if common > 1:
        raise InputError("ratio", f"{reference}:{output} is not in lowest terms; give "
                                  f"{reference // common}:{output // common}, which draws the same mirror")
    return reference, output


def reference_fingers(ratio, fingers):
    """The reference's finger count, the least that suits the ratio when none is given, checked against the bound."""
    reference, output = ratio
    least = 2 * reference
    if 2 * (reference + output) > MOST_FINGERS:
        raise InputError("ratio", f"{reference}:{output} needs at least {2 * (reference + output)} fingers, "
                                  f"{least} for the reference and {2 * output} for the output, and a row holds "
                                  f"at most {MOST_FINGERS}")
    if least > arguments.MOST_FINGERS:
        raise InputError("ratio", f"{reference}:{output} needs at least {least} fingers for the reference, and "
                                  f"gaulay draws at most {arguments.MOST_FINGERS} for one device")
    if fingers is None:
        return least
    fingers = arguments.fingers(fingers)
    if reference > 1 and fingers % least:
        raise InputError("fingers", f"{fingers} is no multiple of {least}; ratio {reference}:{output} splits the "
                                    f"reference into {reference} equal parts of whole units of two fingers and "
                                    f"gives the output {output} such parts")
    # row_fingers refuses an odd count for 1:k
    total = fingers + fingers * output // reference
    if not fingers % least and total > MOST_FINGERS:
        most = least * min(MOST_FINGERS // 2 // (reference + output), arguments.MOST_FINGERS // least)
        raise InputError("fingers", f"{fingers} reference fingers give the output {total - fingers}, {total} in "
                                    f"the row, and a row holds at most {MOST_FINGERS}; ratio {reference}:{output} "
                                    f"allows at most {most} reference fingers")
    return fingers


def name_of(device, w, l, fingers, ratio, dummies):
    reference, output = ratio
    part = f"r{output}" if reference == 1 else f"r{reference}to{output}"
    return f"mirror_{device.name}_w{w:g}_l{l:g}_f{fingers}_{part}_d{dummies}".replace(".", "p")


def checked(device, w, l, fingers, ratio, dummies):
    """The device, reference width, length, fingers, finger width, ratio and dummies, checked."""
    ratio = ratio_of(ratio)
    fingers = reference_fingers(ratio, fingers)
    device, l, fingers = row_fingers(device, l, fingers)
    finger = arguments.width(device, w, fingers)
    dummies = arguments.whole(dummies, "dummies", 0, arguments.MOST_DUMMY_FINGERS)
    return device, round(finger * fingers, 3), l, fingers, finger, ratio, dummies


def units_of(ratio, reference, output):
    """Unit owners from left to right, for the given units of reference and output.

    A 1:k mirror keeps its reference units together in the middle. Otherwise each
    reference unit goes to the middle of its equal share of the row, rounded half down
    in the left half and mirrored into the right half, with an odd one in the middle or
    just left of it.
    """
    if ratio[0] == 1:
        return ["output"] * (output // 2) + ["reference"] * reference + ["output"] * (output - output // 2)
    count = reference + output
    owners = ["output"] * count
    for index in range(reference // 2):
        place = -(-(2 * index + 1) * count // (2 * reference)) - 1
        owners[place] = owners[count - 1 - place] = "reference"
    if reference % 2:
        owners[(count - 1) // 2] = "reference"
    return owners


def mirror_circuit(device, w=4, l=None, fingers=None, ratio="1:4", dummies=1, name=None):
    """The mirror's subcircuit, written from its sizes without drawing anything.

    The output has n/m times the reference's fingers. Without dummies an end finger owns
    its outer source strip. A 1:k mirror has output at its right end, and at its left
    end too unless the output has a single unit. Any other ratio has the same owner at
    both ends, the reference when it has more units than the output.
    """
    device, w, l, fingers, finger, ratio, dummies = checked(device, w, l, fingers, ratio, dummies)
    reference, output = ratio
    body = "vss" if device.polarity == "n" else "well"
    circuit = netlist.Subcircuit(name or name_of(device, w, l, fingers, ratio, dummies),
                                 ["reference", "output", "source", body])
    outputs = fingers * output // reference
    outer = {"reference": 0, "output": 0}
    if not dummies:
        if reference == 1:
            ends = ["output" if outputs > 2 else "reference", "output"]
        else:
            ends = 2 * ["reference" if output < reference else "output"]
        for owner in ends:
            outer[owner] += 1
    row_device(circuit, "reference", device, ["reference", "reference", "source", body], finger, l, fingers,
               outer["reference"])
    row_device(circuit, "output", device, ["output", "reference", "source", body], finger, l, outputs,
               outer["output"])
    dummy_device(circuit, device, "source", body, finger, l, dummies)
    return circuit


def mirror(device, w=4, l=None, fingers=None, ratio="1:4", dummies=1, name=None):
    circuit = mirror_circuit(device, w, l, fingers, ratio, dummies, name)
    device, w, l, fingers, finger, ratio, dummies = checked(device, w, l, fingers, ratio, dummies)
    cell = gdstk.Cell(circuit.name)
    reference, output = ratio
    units = units_of(ratio, fingers // 2, fingers * output // reference // 2)
    bars = [Bar(("reference", "output"), "top", "left", bus="reference")]
    row = draw_row(cell, device, finger, l, units, dummies, bars, ["reference", "output"])
    body, ring = enclose(cell, device, row)
    pins = [
        Pin("reference", "met2", row.drains["reference"]),
        Pin("output", "met2", row.drains["output"]),
        Pin("source", "met2", row.source),
        Pin(body, "met1", ring),
    ]
    return finish(cell, pins, circuit)

import math
import re

from gaulay.errors import InputError
from gaulay.tech import GRID, MIM, MOS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# upper bounds of the size arguments; the README states each of them
# A finger wider than this leaves the middle of a long row's diffusion more than the 15 um
# of LU.2 and LU.3 from its ring's taps, which only Magic checks.
MOST_FINGER_WIDTH = 20.0
MOST_WIDTH = 240.0
MOST_FINGERS = 24
MOST_CAPACITANCE = 20e-12
MOST_PIECE_SIDE = 100.0
MOST_RING_SIDE = 3000.0
MOST_UNITS = 10
MOST_DUMMY_RINGS = 3
MOST_DUMMY_FINGERS = 4


def mos_device(name, argument="device"):
    if name not in MOS:
        raise InputError(argument, f"{name!r} is not a MOS device of the kit; known are {', '.join(sorted(MOS))}")
    return MOS[name]


def mim_device(name, argument="device"):
    if name not in MIM:
        raise InputError(argument, f"{name!r} is not a MIM capacitor of the kit; known are {', '.join(sorted(MIM))}")
    return MIM[name]


def number(value, argument):
    if isinstance(value, bool):
        raise InputError(argument, f"{value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise InputError(argument, f"{value!r} is not a number") from None
    if not math.isfinite(result):
        raise InputError(argument, f"{value!r} is not a finite number")
    return result


def on_grid(value, argument):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise InputError(argument, f"{value:g} um is off the {GRID} um manufacturing grid")
    return round(round(steps) * GRID, 3)


def length(device, value, argument="l"):
    value = number(value, argument)
    if value < device.min_length - 1e-9:
        raise InputError(argument, f"{value:g} um is under the kit's minimum length of {device.min_length:g} um for {device.name}")
    if value > device.max_length + 1e-9:
        raise InputError(argument, f"{value:g} um is over the {device.max_length:g} um that gaulay draws at most for {device.name}")
    return on_grid(value, argument)


def extent(value, least, argument, purpose, most=None):
    """A width or height in um, on the grid, at least what the purpose needs and at most its bound."""
    value = number(value, argument)
    if value < least - 1e-9:
        raise InputError(argument, f"{value:g} um is under the {least:g} um that {purpose} needs")
    if most is not None and value > most + 1e-9:
        raise InputError(argument, f"{value:g} um is over the {most:g} um that gaulay draws for {purpose}")
    return on_grid(value, argument)


def fingers(value, argument="fingers"):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise InputError(argument, f"{value!r} is not a positive whole number")
    if value > MOST_FINGERS:
        raise InputError(argument, f"{value} is over the {MOST_FINGERS} fingers that gaulay draws for one device")
    return value


def whole(value, argument, least=0, most=None):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise InputError(argument, f"{value!r} is not a whole number of at least {least}")
    if most is not None and value > most:
        raise InputError(argument, f"{value} is over the {most} that gaulay draws")
    return value


def width(device, value, count, argument="w"):
    value = number(value, argument)
    if value > MOST_WIDTH + 1e-9:
        raise InputError(argument, f"{value:g} um is over the {MOST_WIDTH:g} um that gaulay draws for one device")
    finger = value / count
    if finger > MOST_FINGER_WIDTH + 1e-9:
        raise InputError(argument, f"{value:g} um over {count} fingers gives {finger:g} um a finger, "
                                   f"over the {MOST_FINGER_WIDTH:g} um that keeps a row's diffusion in reach "
                                   f"of its tap ring (LU.2, LU.3)")
    if finger < device.min_width - 1e-9:
        raise InputError(argument, f"{value:g} um over {count} fingers gives {finger:g} um a finger, "
                                   f"under the kit's minimum width of {device.min_width:g} um for {device.name}")
    steps = finger / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise InputError(argument, f"{value:g} um over {count} fingers gives {finger:g} um a finger, off the {GRID} um grid")
    return round(round(steps) * GRID, 3)


def capacitance(value, argument="c"):
    """A capacitance in farads, from a number or a string such as 5p or 5e-12."""
    if isinstance(value, str):
        match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnu]?)F?\s*", value)
        if not match:
            raise InputError(argument, f"{value!r} is not a capacitance")
        result = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    else:
        result = number(value, argument)
    if not math.isfinite(result) or result <= 0:
        raise InputError(argument, f"{value!r} is not a positive capacitance")
    if result > MOST_CAPACITANCE * (1 + 1e-9):
        raise InputError(argument, f"{value!r} is over the {MOST_CAPACITANCE * 1e12:g} pF that gaulay draws as one unit")
    return result

import gdstk

from gaulay import arguments, netlist
from gaulay.draw import Box, Pin, cuts, finish, rect
from gaulay.errors import InputError
from gaulay.tech import CUTS, ROUTING, rule

# cut size, cut spacing, and a margin on every side that meets the one-side
# enclosure rules of both metals
CUT_RULES = {
    "mcon": (rule("ct.1"), rule("ct.2"), max(rule("ct.4"), rule("m1.5"))),
    "via": (rule("via.1a"), rule("via.2"), max(rule("via.5a"), rule("m2.5"))),
    "via2": (rule("via2.1a"), rule("via2.2"), max(rule("via2.5"), rule("m3.4"))),
    "via3": (rule("via3.1"), rule("via3.2"), max(rule("via3.5"), rule("m4.3"))),
    "via4": (rule("via4.1"), rule("via4.2"), max(rule("via4.4"), rule("m5.3"))),
}


def layers_between(bottom, top):
    for argument, layer in (("bottom", bottom), ("top", top)):
        if layer not in ROUTING:
            raise InputError(argument, f"{layer!r} is not a routing layer; known are {', '.join(ROUTING)}")
    first, last = ROUTING.index(bottom), ROUTING.index(top)
    if first >= last:
        raise InputError("top", f"{top} is not above {bottom}")
    return ROUTING[first:last + 1]


def draw_vias(cell, bottom, top, box):
    """Metal of every layer from bottom to top over box, with a cut array between each pair."""
    layers = layers_between(bottom, top)
    for layer in layers:
        rect(cell, layer, box)
    for layer in layers[:-1]:
        cut = CUTS[layer]
        size, space, margin = CUT_RULES[cut]
        cuts(cell, cut, box.grow(-margin), size, space)
    return box


def minimum_side(bottom, top):
    layers = layers_between(bottom, top)
    return max(CUT_RULES[CUTS[layer]][0] + 2 * CUT_RULES[CUTS[layer]][2] for layer in layers[:-1])


def via_stack(bottom, top, width, height):
    side = minimum_side(bottom, top)
    purpose = f"one cut from {bottom} to {top}"
    width = arguments.extent(width, side, "width", purpose, arguments.MOST_PIECE_SIDE)
    height = arguments.extent(height, side, "height", purpose, arguments.MOST_PIECE_SIDE)
    name = f"via_{bottom}_{top}_{width:g}x{height:g}".replace(".", "p")
    cell = gdstk.Cell(name)
    box = draw_vias(cell, bottom, top, Box(0, 0, width, height))
    return finish(cell, [Pin("net", top, box)], netlist.single_net(name, "net"))

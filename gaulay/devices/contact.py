import gdstk

from gaulay import arguments, netlist
from gaulay.draw import Box, Pin, bounds, cuts, finish, rect
from gaulay.errors import InputError
from gaulay.tech import rule

# base layer, implant, and the enclosure of licon by the base; pdiff drawn alone on the
# substrate is a tap to Magic, so its contacts keep the tap's licon.7
BASES = {
    "poly": ("poly", None, rule("licon.8a")),
    "ndiff": ("diff", "nsdm", rule("licon.5c")),
    "pdiff": ("diff", "psdm", rule("licon.7")),
    "ptap": ("tap", "psdm", rule("licon.7")),
    "ntap": ("tap", "nsdm", rule("licon.7")),
}


def draw_contacts(cell, box):
    """Licons filling box, and the li over them, enclosed along the long side."""
    placed = cuts(cell, "licon", box, rule("licon.1"), rule("licon.2"))
    row = bounds(placed)
    if row.width >= row.height:
        li = row.grow(rule("li.5"), 0)
    else:
        li = row.grow(0, rule("li.5"))
    return rect(cell, "li", li)


def contact(base, width, height):
    if base not in BASES:
        raise InputError("base", f"{base!r} is not a contact base; known are {', '.join(BASES)}")
    layer, implant, enclosure = BASES[base]
    side = rule("licon.1") + 2 * enclosure
    purpose = f"one licon on {base}"
    width = arguments.extent(width, side, "width", purpose, arguments.MOST_PIECE_SIDE)
    height = arguments.extent(height, side, "height", purpose, arguments.MOST_PIECE_SIDE)
    name = f"contact_{base}_{width:g}x{height:g}".replace(".", "p")
    cell = gdstk.Cell(name)
    outline = rect(cell, layer, Box(0, 0, width, height))
    if implant:
        rect(cell, implant, outline.grow(rule("nsd/psd.5a")))
    if base == "poly":
        rect(cell, "npc", outline.grow(rule("licon.15")))
    if base == "ntap":
        rect(cell, "nwell", outline.grow(rule("difftap.10")))
    li = draw_contacts(cell, outline.grow(-enclosure))
    return finish(cell, [Pin("net", "li", li)], netlist.single_net(name, "net"))

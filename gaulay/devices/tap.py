import gdstk

from gaulay import arguments, netlist
from gaulay.devices.contact import draw_contacts
from gaulay.devices.via import CUT_RULES
from gaulay.draw import Box, Pin, bounds, cuts, finish, place, rect
from gaulay.errors import InputError
from gaulay.tech import rule, snap, snap_up

KINDS = {"ptap": "psdm", "ntap": "nsdm"}
BODY_PIN = 1.0


def strip_width():
    return snap_up(rule("licon.1") + 2 * rule("licon.7"))


def _sides(width, height, strip):
    return [
        Box(0, 0, width, strip),
        Box(0, snap(height - strip), width, height),
        Box(0, strip, strip, snap(height - strip)),
        Box(snap(width - strip), strip, width, snap(height - strip)),
    ]


WELLS = ("full", "band")


def well_inside(enclosure=None):
    """How far the n-well band of a ring reaches inside the ring's tap, so that it keeps nwell.1."""
    enclosure = rule("difftap.10") if enclosure is None else enclosure
    return snap_up(max(enclosure, rule("nwell.1") - strip_width() - enclosure))


def tap(kind, width, height, ring=True, thick_oxide=False, well="full"):
    """A tap strip, or a ring of tap whose outer edge is width by height, with li and met1 over its contacts.

    An ntap's n-well covers the whole outline, or with well "band" only a band under a
    ring, which leaves the inside to other wells and to n-type devices.
    """
    if kind not in KINDS:
        raise InputError("kind", f"{kind!r} is not a tap; known are {', '.join(KINDS)}")
    if well not in WELLS or (well == "band" and not ring):
        raise InputError("well", f"{well!r} is not a well of a {'ring' if ring else 'strip'}")
    strip = strip_width()
    least = 3 * strip + rule("difftap.3") if ring else strip
    purpose = f"a {kind} {'ring' if ring else 'strip'}"
    most = arguments.MOST_RING_SIDE if ring else arguments.MOST_PIECE_SIDE
    width = arguments.extent(width, least, "width", purpose, most)
    height = arguments.extent(height, least, "height", purpose, most)
    name = f"{kind}_{'ring' if ring else 'strip'}_{width:g}x{height:g}{'_hv' if thick_oxide else ''}"
    name = (name + ("_well_band" if well == "band" else "")).replace(".", "p")
    cell = gdstk.Cell(name)
    mcon, space, _ = CUT_RULES["mcon"]
    metal = snap_up(mcon + 2 * rule("m1.5"))
    outer = Box(0, 0, width, height)
    sides = _sides(width, height, strip) if ring else [outer]
    metals = []
    for index, side in enumerate(sides):
        rect(cell, "tap", side)
        rect(cell, KINDS[kind], side.grow(rule("nsd/psd.5b")))
        inner = side.grow(-rule("licon.7"))
        if index >= 2:
            # a side strip's li runs li.5 past its end licons; keep it li.3 from the li of
            # the top and bottom strips, which ends licon.7 inside the side strip's ends
            end = snap(rule("li.3") + rule("li.5") - rule("licon.7"))
            inner = Box(inner.x0, snap(side.y0 + end), inner.x1, snap(side.y1 - end))
        li = draw_contacts(cell, inner)
        # side strips keep their mcons a cut space clear of the corner ones
        keep = li if index < 2 else li.grow(0, -space)
        placed = cuts(cell, "mcon", keep, mcon, space)
        if not ring:
            # a strip's contacts may fill it in both directions; its met1 covers them all
            band = bounds(placed).grow(rule("m1.5"))
        elif side.width >= side.height:
            centre = side.center[1]
            band = Box(side.x0, snap(centre - metal / 2), side.x1, snap(centre + metal / 2))
        else:
            centre = side.center[0]
            band = Box(snap(centre - metal / 2), 0, snap(centre + metal / 2), height)
        metals.append(rect(cell, "met1", band))
    enclosure = rule("hvdifftap.19") if thick_oxide else rule("difftap.10")
    outline = outer.grow(enclosure)
    if kind == "ntap" and well == "full":
        rect(cell, "nwell", outline)
    elif kind == "ntap":
        across = snap(enclosure + strip + well_inside(enclosure))
        for side in _sides(outline.width, outline.height, across):
            rect(cell, "nwell", side.moved(outline.x0, outline.y0))
    if thick_oxide:
        # A thick ntap's nwell reaches past hvdifftap.22, and nwell.9 wants it wholly inside hvi.
        rect(cell, "hvi", outline if kind == "ntap" else outer.grow(rule("hvdifftap.22")))
    return finish(cell, [Pin("tap", "met1", metals[0])], netlist.single_net(name, "tap"))


def body_ring(cell, device, extent, clearance):
    """The closed tap ring of a device's body drawn clearance outside extent, and a piece of its met1 for the pin.

    An NMOS gets a ptap ring, a PMOS an ntap ring whose n-well covers the inside.
    """
    outer = extent.grow(snap(clearance + strip_width()))
    kind = "ptap" if device.polarity == "n" else "ntap"
    ring = tap(kind, outer.width, outer.height, ring=True, thick_oxide=device.thick_oxide)
    band = place(cell, ring, outer.x0, outer.y0)[0]["tap"].box
    return Box(band.x0, band.y0, snap(band.x0 + BODY_PIN), band.y1)

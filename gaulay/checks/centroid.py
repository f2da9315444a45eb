import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from gaulay.checks import CheckError
from gaulay.checks.drawing import Drawing, Nets

TOLERANCE = 0.01

GATE_LAYERS = ("poly", "diff", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")
# Via3 over capm lands on the top plate and not on the met3 under it, so only via3 off
# capm joins met3 to met4. Taking all of via3 would join the two plates of every MIM.
GATE_DERIVED = {"source_drain": ("not", "diff", "poly"), "via3_off": ("not", "via3", "capm")}
GATE_JOINS = (("poly", "licon"), ("source_drain", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
              ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3_off"),
              ("via3_off", "met4"))


@dataclass(frozen=True)
class Device:
    net: str
    gates: int
    area: float
    x: float
    y: float


def moments(points):
    """Area and first moments of a simple polygon, by the shoelace formula in either winding."""
    area = moment_x = moment_y = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross / 2
        moment_x += (x0 + x1) * cross / 6
        moment_y += (y0 + y1) * cross / 6
    sign = 1 if area >= 0 else -1
    return sign * area, sign * moment_x, sign * moment_y


def inside_point(polygon):
    """A point inside the polygon: the mean corner of its first trapezoid, which is convex."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def gate_net(drawing, nets, name):
    """The net that the labels called name lie on."""
    found = set()
    for text, layer, position in drawing.labels():
        if text != name:
            continue
        net = nets.probe(layer, position)
        if net is None:
            raise CheckError(f"{drawing.path}: the label {name} at {drawing.point(position)} lies on no {layer}")
        found.add(net)
    if not found:
        raise CheckError(f"{drawing.path} has no label {name}")
    if len(found) > 1:
        raise CheckError(f"{drawing.path}: the labels {name} lie on {len(found)} different nets")
    return found.pop()


def devices(drawing, names):
    nets = Nets(drawing, GATE_LAYERS, GATE_DERIVED, GATE_JOINS)
    wanted = {gate_net(drawing, nets, name): name for name in names}
    if len(wanted) != len(names):
        raise CheckError(f"{drawing.path}: the labels {' and '.join(names)} lie on one net")
    totals = {name: [0, 0.0, 0.0, 0.0] for name in names}
    gates = (drawing.region("poly") & drawing.region("diff")).merged()
    for gate in gates.each():
        name = wanted.get(nets.probe("poly", inside_point(gate)))
        if name is None:
            continue
        total = totals[name]
        total[0] += 1
        for piece in gate.decompose_trapezoids():
            points = [(float(point.x), float(point.y)) for point in piece.each_point()]
            for position, value in enumerate(moments(points), 1):
                total[position] += value
    found = []
    for name in names:
        count, area, moment_x, moment_y = totals[name]
        if count == 0:
            raise CheckError(f"{drawing.path}: the net {name} reaches no gate")
        scale = drawing.dbu
        found.append(Device(name, count, area * scale * scale, moment_x / area * scale, moment_y / area * scale))
    return found


def distance(first, second):
    return math.hypot(first.x - second.x, first.y - second.y)


def lines(found, tolerance):
    """The report's lines, and whether the centroids lie within the tolerance."""
    first, second = found
    apart = distance(first, second)
    # allow for rounding, since the distance comes from sums in floating point
    passed = apart <= tolerance + 1e-9
    result = [f"net {device.net}: {device.gates} gates of {device.area:.6g} um2 in all, "
              f"centroid ({device.x:.4f}, {device.y:.4f})" for device in found]
    result += [f"centroid_distance = {apart:.4f}", f"centroid_tolerance = {tolerance:g}",
               f"centroid_check = {'pass' if passed else 'fail'}"]
    return result, passed


def check(path, names, tolerance=TOLERANCE):
    if len(names) != 2 or not all(names) or names[0] == names[1]:
        raise CheckError(f"--nets takes two different net names, not {','.join(names)!r}")
    if not math.isfinite(tolerance) or tolerance < 0:
        raise CheckError(f"the tolerance {tolerance!r} is not a distance")
    return devices(Drawing(path), names)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gaulay.checks.centroid",
        description="Distance between the area-weighted gate centroids of two devices named by their gate nets.")
    parser.add_argument("file", help="GDS file with one top cell")
    parser.add_argument("--nets", required=True, help="the two gate nets, by their labels, separated by a comma")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest distance that passes, um")
    arguments = parser.parse_args(argv)
    try:
        found = check(arguments.file, arguments.nets.split(","), arguments.tolerance)
    except CheckError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    result, passed = lines(found, arguments.tolerance)
    for line in result:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

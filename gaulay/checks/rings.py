import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from gaulay.checks import CheckError
from gaulay.checks.drawing import Drawing, Nets

CONTACT_GAP = 1.0
RING_GAP = 2.0
DUMMY_WIDTH = 1.0
# Contacts grow inside the ring in this many steps, so that the growth cannot jump a
# narrow hole and cover the far side of the ring from a contact on the near side.
GROWTH_STEPS = 10

IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}

MIM_LAYERS = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")
MIM_DERIVED = {"via3_plate": ("and", "via3", "capm"), "via3_off": ("not", "via3", "capm")}
MIM_JOINS = (("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
             ("via2", "met3"), ("met3", "via3_off"), ("via3_off", "met4"), ("capm", "via3_plate"),
             ("via3_plate", "met4"))


@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    region: db.Region
    hull: db.Region
    hole: db.Region
    gates: int = 0


@dataclass
class Report:
    name: str
    findings: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    violations: int = 0

    def note(self, text):
        self.findings.append(text)

    def violation(self, text):
        self.findings.append(f"violation: {text}")
        self.violations += 1

    def lines(self):
        found = [f"{self.name}: {finding}" for finding in self.findings]
        found += [f"{self.name} {figure} = {value}" for figure, value in self.figures.items()]
        found.append(f"{self.name} violations = {self.violations}")
        return found


def ordered(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def hull_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def steps(total):
    return [total // GROWTH_STEPS + (1 if index < total % GROWTH_STEPS else 0) for index in range(GROWTH_STEPS)]


# The growth is square, so at a corner it cuts across the corner square. There a bare
# stretch measured on the ring's centre line can reach about CONTACT_GAP plus the
# ring's width before a cross-section of the ring is left uncovered.
def bare_stretches(ring, cuts, reach):
    """Places where a cross-section of the ring, from its hole to its outside, lies more than reach from every cut."""
    covered = cuts & ring.region
    for step in steps(reach):
        if step:
            covered = covered.sized(step) & ring.region
    found = []
    for piece in ordered((ring.region - covered).merged()):
        grown = db.Region(piece).sized(1)
        if not (grown & ring.hole).is_empty() and not (grown - ring.hull).is_empty():
            found.append(piece.bbox().center())
    return found


def closed_metal(ring, metal):
    for polygon in (metal & ring.region).each():
        if polygon.holes() and (ring.hole - hull_of(polygon)).is_empty():
            return True
    return False


def guard_rings(drawing, report):
    tap = drawing.region("tap")
    implants = {kind: drawing.region(layer) for kind, layer in IMPLANTS.items()}
    licon, li, mcon, met1 = (drawing.region(name) for name in ("licon", "li", "mcon", "met1"))
    reach = drawing.units(CONTACT_GAP / 2)
    rings = []
    for polygon in ordered(tap):
        place = drawing.box(polygon.bbox())
        holes = polygon.holes()
        if holes == 0:
            if not polygon.is_box():
                report.violation(f"the tap over {place} is an open ring, neither a rectangle nor closed round a hole")
            continue
        if holes > 1:
            report.violation(f"the tap over {place} is a ring with {holes} holes")
            continue
        region = db.Region(polygon)
        kinds = [kind for kind, implant in implants.items() if (region - implant).is_empty()]
        if len(kinds) != 1:
            report.violation(f"the tap ring over {place} lies under {'both' if kinds else 'neither'} psdm "
                             f"{'and' if kinds else 'nor'} nsdm")
            continue
        hull = hull_of(polygon)
        ring = Ring(kinds[0], polygon, region, hull, hull - region)
        name = f"the {ring.kind} ring over {place}"
        for where in bare_stretches(ring, licon, reach):
            report.violation(f"{name} has no licon for over {CONTACT_GAP:g} um near {drawing.point(where)}")
        for where in bare_stretches(ring, mcon & li, reach):
            report.violation(f"{name} has no mcon over li for over {CONTACT_GAP:g} um near {drawing.point(where)}")
        for piece in ordered((licon & region) - li):
            report.violation(f"{name} has a licon without li near {drawing.point(piece.bbox().center())}")
        if not closed_metal(ring, met1):
            report.violation(f"the met1 over {name} is no closed loop round its hole")
        rings.append(ring)
    report.figures["tap_rings"] = len(rings)
    claims(drawing, report, rings)
    for ring in rings:
        gates = "1 gate" if ring.gates == 1 else f"{ring.gates} gates"
        report.note(f"{ring.kind} ring over {drawing.box(ring.polygon.bbox())} encloses {gates}")


def claims(drawing, report, rings):
    gates = (drawing.region("poly") & drawing.region("diff")).merged()
    wells = ordered(drawing.region("nwell"))
    enclosed = 0
    count = 0
    for gate in ordered(gates):
        count += 1
        region = db.Region(gate)
        own_wells = [db.Region(well) for well in wells if not (db.Region(well) & region).is_empty()]
        if own_wells:
            suitable = [ring for ring in rings if ring.kind == "ntap"
                        and any((ring.region - well).is_empty() for well in own_wells)]
        else:
            suitable = [ring for ring in rings if ring.kind == "ptap"]
        holder = next((ring for ring in suitable if (region - ring.hole).is_empty()), None)
        if holder is None:
            where = drawing.point(gate.bbox().center())
            if own_wells:
                report.violation(f"the gate at {where} in n-well lies in no closed ntap ring of its well")
            else:
                report.violation(f"the gate at {where} outside n-well lies in no closed ptap ring")
            continue
        holder.gates += 1
        enclosed += 1
    report.figures["gates"] = count
    report.figures["gates_enclosed"] = enclosed


def mim_units(drawing):
    units = []
    for polygon in ordered(drawing.region("capm")):
        if not polygon.is_box():
            raise CheckError(f"{drawing.path}: the capm over {drawing.box(polygon.bbox())} is not a rectangle")
        units.append(polygon.bbox())
    return units


def arrays_of(units, half_gap):
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    grown = [unit.enlarged(half_gap, half_gap) for unit in units]
    for first in range(len(units)):
        for second in range(first + 1, len(units)):
            if grown[first].touches(grown[second]):
                parent[root(second)] = root(first)
    groups = {}
    for index in range(len(units)):
        groups.setdefault(root(index), []).append(index)
    return list(groups.values())


def sectors(unit, reach):
    columns = (("left", unit.left - reach, unit.left), ("", unit.left, unit.right),
               ("right", unit.right, unit.right + reach))
    rows = (("bottom", unit.bottom - reach, unit.bottom), ("", unit.bottom, unit.top),
            ("top", unit.top, unit.top + reach))
    for row, y0, y1 in rows:
        for column, x0, x1 in columns:
            if row or column:
                yield " ".join(word for word in (row, column) if word), db.Box(x0, y0, x1, y1)


# An array without any dummy claims no ring, so a cell whose dummies were all deleted
# passes this part. Only a unit that sits within RING_GAP of a dummy is held to a ring.
def dummy_rings(drawing, report):
    units = mim_units(drawing)
    report.figures["mim_units"] = len(units)
    if not units:
        report.figures["mim_dummies"] = 0
        report.figures["mim_arrays"] = 0
        report.figures["mim_arrays_with_ring"] = 0
        return
    nets = Nets(drawing, MIM_LAYERS, MIM_DERIVED, MIM_JOINS)
    dummy = []
    for unit in units:
        top = nets.probe("capm", unit.center())
        bottom = nets.probe("met3", unit.center())
        dummy.append(top is not None and top == bottom)
    half_gap = drawing.units(RING_GAP / 2)
    reach = drawing.units(RING_GAP / 2 + DUMMY_WIDTH)
    arrays = arrays_of(units, half_gap)
    with_ring = 0
    for members in arrays:
        place = drawing.box(sum((units[index] for index in members), db.Box()))
        dummies = sum(1 for index in members if dummy[index])
        if not dummies:
            report.note(f"mim array over {place} holds {len(members)} units and no dummy, and claims no ring")
            continue
        with_ring += 1
        report.note(f"mim array over {place} holds {len(members)} units, {dummies} of them dummies, "
                    f"and claims a ring of dummies")
        covered = db.Region()
        for index in members:
            covered.insert(units[index].enlarged(half_gap, half_gap))
        covered.merge()
        for index in members:
            if dummy[index]:
                continue
            unit = units[index]
            open_sides = [side for side, box in sectors(unit, reach) if not (db.Region(box) - covered).is_empty()]
            if open_sides:
                report.violation(f"the active mim unit over {drawing.box(unit)} has no unit at its "
                                 f"{', '.join(open_sides)}")
    report.figures["mim_dummies"] = sum(dummy)
    report.figures["mim_arrays"] = len(arrays)
    report.figures["mim_arrays_with_ring"] = with_ring


def check(path):
    drawing = Drawing(path)
    report = Report(drawing.name)
    guard_rings(drawing, report)
    dummy_rings(drawing, report)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gaulay.checks.rings",
        description="Guard rings and MIM dummy rings of the top cell of each GDS file.")
    parser.add_argument("files", nargs="+", help="GDS files, one top cell each")
    arguments = parser.parse_args(argv)
    try:
        reports = [check(path) for path in arguments.files]
    except CheckError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2
    for report in reports:
        for line in report.lines():
            print(line)
    passed = all(report.violations == 0 for report in reports)
    print(f"rings_check = {'pass' if passed else 'fail'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

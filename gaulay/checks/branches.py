import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass

import numpy

from gaulay.checks import CheckError
from gaulay.checks.stress import PIECE, parse_netlist

# the a and b figures of a stage agree within this fraction of the larger
TOLERANCE = 0.05
# a coupling under COUPLING_FLOOR may differ by COUPLING_SLACK instead
COUPLING_FLOOR = 20e-15
COUPLING_SLACK = 1e-15
# each branch's own clock, the one on its flying capacitor's bottom plate
OWN_CLOCK = {"a": "clk1", "b": "clk2"}
OTHER_CLOCK = {"a": "clk2", "b": "clk1"}


def net_of(piece):
    """The net of a piece that the extraction split off, NET__SUFFIX, or the net itself."""
    return piece.split(PIECE, 1)[0]


@dataclass
class Extraction:
    resistors: list
    capacitors: list
    devices: list

    def pieces(self, net):
        found = set()
        for first, second, _ in self.resistors + self.capacitors:
            found.update(piece for piece in (first, second) if net_of(piece) == net)
        for device in self.devices:
            found.update(piece for piece in device.nets if net_of(piece) == net)
        return found

    def resistors_of(self, net):
        """The resistors between two pieces of the net."""
        return [resistor for resistor in self.resistors if net_of(resistor[0]) == net_of(resistor[1]) == net]


def parse(text, cell=None):
    """The resistors, capacitors and devices of one subcircuit of an extracted netlist."""
    definitions = parse_netlist(text)
    if cell is not None:
        if cell.lower() not in definitions:
            raise CheckError(f"the netlist has no subcircuit {cell}")
        definition = definitions[cell.lower()]
    elif len(definitions) == 1:
        definition, = definitions.values()
    else:
        raise CheckError(f"the netlist holds {len(definitions)} subcircuits; name one with --cell"
                         if definitions else "the netlist has no subcircuit")
    if not definition.instances:
        raise CheckError(f"{definition.name} has no devices")
    return Extraction(list(definition.resistors), list(definition.capacitors), list(definition.instances))


def resistance(resistors, sources, sinks):
    """Effective resistance between two sets of pieces, each set joined at no resistance.

    Pieces reached from neither set drop out. Both sets must lie in one connected
    network, else there is no figure.
    """
    sources, sinks = set(sources), set(sinks)
    if not sources or not sinks:
        raise CheckError("an effective resistance needs pieces at both ends")
    if sources & sinks:
        return 0.0
    merged = {piece: "source" for piece in sources} | {piece: "sink" for piece in sinks}
    neighbours = defaultdict(list)
    for first, second, value in resistors:
        first, second = merged.get(first, first), merged.get(second, second)
        if first != second:
            neighbours[first].append((second, value))
            neighbours[second].append((first, value))
    reached, frontier = {"source"}, ["source"]
    while frontier:
        for other, _ in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if "sink" not in reached:
        raise CheckError(f"no path of resistors joins {sorted(sources)[0]} to {sorted(sinks)[0]}")
    order = ["source"] + sorted(reached - {"source", "sink"})
    index = {piece: position for position, piece in enumerate(order)}
    matrix = numpy.zeros((len(order), len(order)))
    for piece in order:
        for other, value in neighbours[piece]:
            matrix[index[piece], index[piece]] += 1 / value
            if other != "sink":
                matrix[index[piece], index[other]] -= 1 / value
    current = numpy.zeros(len(order))
    current[0] = 1.0
    return float(numpy.linalg.solve(matrix, current)[0])


def coupling(capacitors, net, other):
    return sum(value for first, second, value in capacitors
               if {net_of(first), net_of(second)} == {net, other} and net != other)


def wire_capacitance(capacitors, net):
    """Every extracted capacitance from the net's pieces to other nets, ground included."""
    return sum(value for first, second, value in capacitors
               if (net_of(first) == net) != (net_of(second) == net))


@dataclass(frozen=True)
class Branch:
    stage: int
    branch: str
    charge: float
    transfer: float
    charge_fingers: tuple
    transfer_fingers: tuple
    own_clock: float
    other_clock: float
    boost: float
    clock_feed: float
    boost_feed: float


def _terminals(devices, net, prefix):
    """The source or drain piece on net of every finger whose model starts with prefix."""
    found = []
    for device in devices:
        if not device.target.startswith(prefix) or len(device.nets) != 4:
            continue
        drain, _, source, _ = device.nets
        found += [piece for piece in (drain, source) if net_of(piece) == net]
    return found


def _bottoms(devices, top, clock):
    found = [device.nets[1] for device in devices
             if "cap_mim" in device.target and net_of(device.nets[0]) == top and net_of(device.nets[1]) == clock]
    if not found:
        raise CheckError(f"{top} has no capacitor on {clock}")
    return found


def feed(extraction, net, pieces):
    """Effective resistance from the net's port, or its piece of that name, to the pieces."""
    resistors = extraction.resistors_of(net)
    if not any(net in resistor[:2] for resistor in resistors):
        raise CheckError(f"the netlist has no piece {net} to feed from")
    return resistance(resistors, [net], pieces)


def branch(extraction, stage, name):
    net = f"{name}{stage}"
    plates = [device.nets[0] for device in extraction.devices
              if "cap_mim" in device.target and net_of(device.nets[0]) == net]
    if not plates:
        raise CheckError(f"{net} has no flying capacitor")
    charge = _terminals(extraction.devices, net, "sky130_fd_pr__nfet")
    transfer = _terminals(extraction.devices, net, "sky130_fd_pr__pfet")
    if not charge or not transfer:
        raise CheckError(f"{net} has no {'charge' if not charge else 'transfer'} switch")
    resistors = extraction.resistors_of(net)
    boost = f"g{name}{stage}"
    if not extraction.pieces(boost):
        raise CheckError(f"the netlist has no boost node {boost}")
    return Branch(
        stage, name,
        resistance(resistors, plates, charge),
        resistance(resistors, plates, transfer),
        tuple(resistance(resistors, plates, [piece]) for piece in charge),
        tuple(resistance(resistors, plates, [piece]) for piece in transfer),
        coupling(extraction.capacitors, net, OWN_CLOCK[name]),
        coupling(extraction.capacitors, net, OTHER_CLOCK[name]),
        wire_capacitance(extraction.capacitors, boost),
        feed(extraction, OWN_CLOCK[name], _bottoms(extraction.devices, net, OWN_CLOCK[name])),
        feed(extraction, OTHER_CLOCK[name], _bottoms(extraction.devices, boost, OTHER_CLOCK[name])))


def stages_of(extraction):
    found = sorted({int(net_of(piece)[1:]) for device in extraction.devices for piece in device.nets
                    if re.fullmatch(r"a\d+", net_of(piece))})
    if not found:
        raise CheckError("the netlist has no pump node a1, a2, ...")
    return found


def apart(first, second):
    """How far two figures differ, as a fraction of the larger."""
    larger = max(abs(first), abs(second))
    return 0.0 if larger == 0 else abs(first - second) / larger


def spread(values):
    return apart(min(values), max(values))


def alike(first, second):
    return apart(first, second) <= TOLERANCE


def couplings_alike(first, second):
    if max(first, second) < COUPLING_FLOOR:
        return abs(first - second) <= COUPLING_SLACK
    return alike(first, second)


@dataclass(frozen=True)
class Stage:
    a: Branch
    b: Branch

    def misses(self):
        found = []
        stage = self.a.stage
        for label, a, b in (("feed to the charge switch", self.a.charge, self.b.charge),
                            ("feed to the transfer switch", self.a.transfer, self.b.transfer),
                            ("boost-node capacitance", self.a.boost, self.b.boost)):
            if not alike(a, b):
                found.append(f"stage {stage}: {label} of a and b differ by {100 * apart(a, b):.1f} %")
        for label, a, b in (("coupling to the own clock", self.a.own_clock, self.b.own_clock),
                            ("coupling to the other clock", self.a.other_clock, self.b.other_clock)):
            if not couplings_alike(a, b):
                found.append(f"stage {stage}: {label} of a and b differ by {abs(a - b) * 1e15:.2f} fF")
        for side in (self.a, self.b):
            for label, fingers in (("charge", side.charge_fingers), ("transfer", side.transfer_fingers)):
                if spread(fingers) > TOLERANCE:
                    found.append(f"stage {stage}: the fingers of the {label} switch of {side.branch} are fed "
                                 f"through {min(fingers):.4g} to {max(fingers):.4g} ohm")
        return found


def measure(extraction):
    return [Stage(branch(extraction, stage, "a"), branch(extraction, stage, "b")) for stage in stages_of(extraction)]


def measure_file(path, cell=None):
    if not os.path.isfile(path):
        raise CheckError(f"no netlist at {path}")
    with open(path) as stream:
        return measure(parse(stream.read(), cell))


def table(stages):
    rows = ["| stage | branch | charge feed (ohm) | its fingers (ohm) | transfer feed (ohm) | its fingers (ohm) "
            "| own clock (fF) | other clock (fF) | boost node (fF) | clock to plate (ohm) | clock to boost plate (ohm) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for stage in stages:
        for side in (stage.a, stage.b):
            rows.append(
                f"| {side.stage} | {side.branch} | {side.charge:.2f} | {min(side.charge_fingers):.2f} to "
                f"{max(side.charge_fingers):.2f} | {side.transfer:.2f} | {min(side.transfer_fingers):.2f} to "
                f"{max(side.transfer_fingers):.2f} | {side.own_clock * 1e15:.2f} | {side.other_clock * 1e15:.2f} "
                f"| {side.boost * 1e15:.2f} | {side.clock_feed:.2f} | {side.boost_feed:.2f} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gaulay.checks.branches",
        description="The feed resistance, clock coupling and boost-node capacitance of branches a and b of every "
                    "stage, from a netlist that signoff extract wrote with wire resistance.")
    parser.add_argument("netlist", help="the extracted netlist, CELL.spice")
    parser.add_argument("--cell", help="the subcircuit to read (default: the only one)")
    arguments = parser.parse_args(argv)
    try:
        stages = measure_file(arguments.netlist, arguments.cell)
    except CheckError as error:
        print(f"branches: {error}", file=sys.stderr)
        return 2
    for row in table(stages):
        print(row)
    misses = [miss for stage in stages for miss in stage.misses()]
    for miss in misses:
        print(miss, file=sys.stderr)
    print(f"branches_check = {'fail' if misses else 'pass'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

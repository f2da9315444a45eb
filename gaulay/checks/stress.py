import argparse
import re
import sys
from dataclasses import dataclass

import numpy

from gaulay.checks import CheckError
from gaulay.tech import MIM, MOS

# forward bias of a source or drain junction beyond the range of the kit's models
PMOS_JUNCTION_FORWARD_LIMIT = 0.1
NMOS_JUNCTION_FORWARD_LIMIT = 0.3

KIT_PREFIX = "sky130_fd_pr__"
GROUND = "0"
GROUND_NETS = ("0", "gnd")
TERMINALS = ("d", "g", "s", "b")
JUNCTIONS = ("d", "s")

MOS_MODELS = {device.model: device for device in MOS.values()}
MIM_MODELS = {device.model for device in MIM.values()}
PARAMETER = re.compile(r"[a-z_][a-z0-9_]*=[^=\s]+")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
# an extraction with wire resistance splits a net into pieces named NET__PIECE
PIECE = "__"


@dataclass(frozen=True)
class Instance:
    line: int
    name: str
    nets: tuple
    target: str


@dataclass(frozen=True)
class Definition:
    name: str
    ports: tuple
    instances: tuple
    resistors: tuple = ()
    capacitors: tuple = ()


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    rated_volts: float
    terminals: dict


def parse_netlist(text):
    """Subcircuit definitions by lower-case name, from the netlist writer's text."""
    definitions = {}
    opened = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0]
        if keyword == ".subckt":
            ports = words[2:]
            if opened is not None:
                raise CheckError(f"line {number}: .subckt inside {opened[0]}")
            if len(words) < 2 or any("=" in port for port in ports) or len(set(ports)) != len(ports):
                raise CheckError(f"line {number}: cannot read {line.strip()!r}")
            if words[1] in definitions:
                raise CheckError(f"line {number}: {words[1]} is defined twice")
            opened = (words[1], tuple(ports), [], [], [])
        elif keyword == ".ends":
            if opened is None or len(words) > 2 or words[1:] not in ([], [opened[0]]):
                raise CheckError(f"line {number}: cannot read {line.strip()!r}")
            name, ports, instances, resistors, capacitors = opened
            definitions[name] = Definition(name, ports, tuple(instances), tuple(resistors), tuple(capacitors))
            opened = None
        elif keyword[0] in "rc" and len(keyword) > 1:
            if opened is None:
                raise CheckError(f"line {number}: {words[0]} is outside any subcircuit")
            value = _value(words[3]) if len(words) == 4 else None
            if value is None or words[1] == words[2]:
                raise CheckError(f"line {number}: cannot read {line.strip()!r}")
            opened[3 if keyword[0] == "r" else 4].append((words[1], words[2], value))
        elif keyword.startswith("x") and len(keyword) > 1:
            if opened is None:
                raise CheckError(f"line {number}: {words[0]} is outside any subcircuit")
            positional = 1
            while positional < len(words) and "=" not in words[positional]:
                positional += 1
            parameters = words[positional:]
            if positional < 2 or not all(PARAMETER.fullmatch(word) for word in parameters):
                raise CheckError(f"line {number}: cannot read {line.strip()!r}")
            opened[2].append(Instance(number, keyword, tuple(words[1:positional - 1]), words[positional - 1]))
        else:
            raise CheckError(f"line {number}: cannot read {line.strip()!r}")
    if opened is not None:
        raise CheckError(f"{opened[0]} has no .ends")
    return definitions


def _value(word):
    """A positive element value in SPICE's notation, or None."""
    match = VALUE.fullmatch(word)
    if not match:
        return None
    value = float(word[:match.start(3)] if match[3] else word) * SCALE[match[3]]
    return value if 0 < value < float("inf") else None


def _joined(resistors):
    """Each node of the resistors with a representative of the nodes that they join it to."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in resistors:
        parent[root(first)] = root(second)
    return {node: root(node) for node in parent}


def flatten(text, top, instance, nets=None):
    """Every MOS device under the bench's instance of top, with its terminals as ngspice names the nodes.

    Without nets, the bench connects each port of top to a net of the same name. A terminal on
    a piece of a net is taken at the node of the net itself.
    """
    definitions = parse_netlist(text)
    top, instance = top.lower(), instance.lower()
    if top not in definitions:
        raise CheckError(f"the netlist does not define {top}")
    definition = definitions[top]
    bench = definition.ports if nets is None else tuple(net.lower() for net in nets)
    if len(bench) != len(definition.ports):
        raise CheckError(f"{top} takes {len(definition.ports)} nets, not {len(bench)}")
    binding = {port: GROUND if net in GROUND_NETS else net for port, net in zip(definition.ports, bench)}
    devices = []
    _expand(definitions, definition, instance, binding, devices, (top,))
    if not devices:
        raise CheckError(f"{top} holds no MOS device")
    return devices


def _expand(definitions, definition, path, binding, devices, stack):
    joined = _joined(definition.resistors)

    def node(net, where):
        net = _whole(net, joined, where)
        if net in GROUND_NETS:
            return GROUND
        return binding.get(net, f"{path}.{net}")

    for instance in definition.instances:
        name = f"{path}.{instance.name}"
        where = f"line {instance.line}: {instance.name} in {definition.name}"
        nodes = tuple(node(net, where) for net in instance.nets)
        if instance.target.startswith(KIT_PREFIX):
            devices.extend(_kit_device(instance.target, name, nodes, where))
        elif instance.target in definitions:
            child = definitions[instance.target]
            if len(nodes) != len(child.ports):
                raise CheckError(f"{where} gives {len(nodes)} nets to {child.name}, which takes {len(child.ports)}")
            if child.name in stack:
                raise CheckError(f"{where} instantiates {child.name} inside itself")
            _expand(definitions, child, name, dict(zip(child.ports, nodes)), devices, stack + (child.name,))
        else:
            raise CheckError(f"{where} names {instance.target}, which is neither defined nor a kit device")


def _whole(net, joined, where):
    """The net of which net is a piece, which the piece must reach through the netlist's resistors."""
    whole, separator, _ = net.partition(PIECE)
    if not separator:
        return net
    if not whole:
        raise CheckError(f"{where} is on {net}, a piece of no named net")
    if net not in joined or joined[net] != joined.get(whole):
        raise CheckError(f"{where} is on {net}, which no chain of resistors joins to {whole}")
    return whole


def _kit_device(model, name, nodes, where):
    if model in MIM_MODELS:
        if len(nodes) != 2:
            raise CheckError(f"{where} gives {len(nodes)} nets to {model}, which takes 2")
        return []
    if "fet" not in model:
        raise CheckError(f"{where} is a kit device {model} that the check does not know")
    if model not in MOS_MODELS:
        raise CheckError(f"{where} is of model {model}, which gaulay.tech.MOS does not hold")
    if len(nodes) != len(TERMINALS):
        raise CheckError(f"{where} gives {len(nodes)} nets to {model}, which takes {len(TERMINALS)}")
    mos = MOS_MODELS[model]
    return [Device(name, model, mos.polarity, mos.rated_volts, dict(zip(TERMINALS, nodes)))]


@dataclass(frozen=True)
class Waveforms:
    time: numpy.ndarray
    nodes: dict

    def voltage(self, node, user=None):
        if node == GROUND:
            return numpy.zeros_like(self.time)
        if node not in self.nodes:
            needed = "" if user is None else f", which {user} needs"
            raise CheckError(f"the raw file has no voltage of {node}{needed}")
        return self.nodes[node]

    def since(self, start):
        """The waveforms from start on, which leaves out a run's settling from set start values."""
        keep = self.time >= start
        if not keep.any():
            raise CheckError(f"the run ends at {self.time[-1]:.6g} s, before {start:.6g} s")
        return Waveforms(self.time[keep], {node: values[keep] for node, values in self.nodes.items()})


def _node_name(vector):
    vector = vector.lower()
    if vector.startswith("v(") and vector.endswith(")"):
        return vector[2:-1]
    return vector


def read_raw(path):
    """Time and node voltages of an ngspice ASCII raw file written after a tran."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    fields = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            fields[key.strip()] = value.strip()
        index += 1
    try:
        flags = fields["Flags"].split()
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CheckError(f"{path} has no readable header of an ngspice ASCII raw file") from None
    if "real" not in flags or "complex" in flags:
        raise CheckError(f"{path} holds no real waveforms")
    if count < 2 or points < 1 or index + count + 1 >= len(lines):
        raise CheckError(f"{path} lists no node voltages over time")
    names, kinds = [], []
    for position, line in enumerate(lines[index + 1:index + 1 + count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(position):
            raise CheckError(f"{path}: cannot read the variable line {line.strip()!r}")
        names.append(words[1])
        kinds.append(words[2])
    if names[0] != "time" or lines[index + 1 + count].strip() != "Values:":
        raise CheckError(f"{path} is not the ASCII raw file of a tran")
    words = " ".join(lines[index + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise CheckError(f"{path} holds {len(words)} numbers where {points} points of {count} vectors need "
                         f"{points * (count + 1)}")
    table = numpy.array(words, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        raise CheckError(f"{path} numbers its points out of order")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        raise CheckError(f"{path} holds a value that is not a number") from None
    for column, name in enumerate(names):
        if not numpy.all(numpy.isfinite(values[:, column])):
            raise CheckError(f"{path}: {name} has a value that is not finite")
    nodes = {}
    for column, (name, kind) in enumerate(zip(names[1:], kinds[1:]), 1):
        if kind != "voltage":
            continue
        node = _node_name(name)
        if node in nodes:
            raise CheckError(f"{path} holds {node} twice")
        nodes[node] = values[:, column]
    return Waveforms(values[:, 0], nodes)


@dataclass(frozen=True)
class DeviceStress:
    device: Device
    volts: float
    volts_time: float
    across: tuple
    forward: float
    forward_time: float
    junction: str

    @property
    def margin(self):
        return self.device.rated_volts - self.volts

    @property
    def forward_limit(self):
        if self.device.polarity == "p":
            return PMOS_JUNCTION_FORWARD_LIMIT
        return NMOS_JUNCTION_FORWARD_LIMIT

    def violations(self):
        found = []
        name = f"{self.device.name} ({self.device.model})"
        if self.margin < 0:
            high, low = self.across
            found.append(f"{name} sees {self.volts:.6g} V from {high} to {low} at {self.volts_time:.6g} s, "
                         f"rated {self.device.rated_volts:.6g} V")
        if self.forward > self.forward_limit:
            found.append(f"{name} forward-biases its {self.junction} junction by {self.forward:.6g} V "
                         f"at {self.forward_time:.6g} s, limit {self.forward_limit:.6g} V")
        return found


def device_stress(device, waveforms):
    """Worst terminal difference and worst junction forward bias of one device over the run."""
    volts = {terminal: waveforms.voltage(node, device.name) for terminal, node in device.terminals.items()}
    stack = numpy.vstack([volts[terminal] for terminal in TERMINALS])
    spread = stack.max(axis=0) - stack.min(axis=0)
    at = int(numpy.argmax(spread))
    across = (TERMINALS[int(numpy.argmax(stack[:, at]))], TERMINALS[int(numpy.argmin(stack[:, at]))])
    worst = None
    for junction in JUNCTIONS:
        if device.polarity == "p":
            forward = volts[junction] - volts["b"]
        else:
            forward = volts["b"] - volts[junction]
        index = int(numpy.argmax(forward))
        if worst is None or forward[index] > worst[0]:
            worst = (float(forward[index]), index, junction)
    forward, index, junction = worst
    return DeviceStress(device, float(spread[at]), float(waveforms.time[at]), across, forward,
                        float(waveforms.time[index]), junction)


@dataclass(frozen=True)
class Report:
    devices: tuple

    @property
    def worst_stress(self):
        return min(self.devices, key=lambda stress: stress.margin)

    def worst_junction(self, polarity):
        """The device of the polarity with the highest forward bias, or None when there is none."""
        candidates = [stress for stress in self.devices if stress.device.polarity == polarity]
        if not candidates:
            return None
        return max(candidates, key=lambda stress: stress.forward)

    def violations(self):
        return [violation for stress in self.devices for violation in stress.violations()]

    @property
    def passed(self):
        return not self.violations()

    def lines(self):
        worst = self.worst_stress
        found = [
            f"stress_volts_margin = {worst.margin:.6g}",
            f"stress_volts_margin_device = {worst.device.name}",
            f"stress_volts_margin_time = {worst.volts_time:.6g}",
        ]
        for polarity, figure in (("p", "junction_forward_pmos"), ("n", "junction_forward_nmos")):
            stress = self.worst_junction(polarity)
            if stress is not None:
                found += [
                    f"{figure} = {stress.forward:.6g}",
                    f"{figure}_device = {stress.device.name}",
                    f"{figure}_time = {stress.forward_time:.6g}",
                ]
        found.append(f"stress_check = {'pass' if self.passed else 'fail'}")
        return found


def check(devices, waveforms, since=0.0):
    if not devices:
        raise CheckError("there is no device to check")
    waveforms = waveforms.since(since)
    return Report(tuple(device_stress(device, waveforms) for device in devices))


def check_files(netlist, top, instance, raw, nets=None, since=0.0):
    try:
        with open(netlist) as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {netlist}: {error}") from None
    devices = flatten(text, top, instance, nets)
    return check(devices, read_raw(raw), since)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gaulay.checks.stress",
        description="Device stress and junction forward bias of every MOS device over an ngspice tran run.")
    parser.add_argument("netlist", help="netlist written by gaulay's netlist writer")
    parser.add_argument("top", help="subcircuit that the bench instantiates")
    parser.add_argument("instance", help="the bench's instance name of top, such as xdut")
    parser.add_argument("raw", help="ngspice ASCII raw file of the run")
    parser.add_argument("--nets", help="the bench's nets on the ports of top, in port order and separated by "
                                       "commas; without it each port is on a net of its own name")
    parser.add_argument("--since", type=float, default=0.0, help="judge from this time on, s")
    arguments = parser.parse_args(argv)
    nets = None if arguments.nets is None else arguments.nets.split(",")
    try:
        report = check_files(arguments.netlist, arguments.top, arguments.instance, arguments.raw, nets,
                             arguments.since)
    except CheckError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2
    for line in report.lines():
        print(line)
    for violation in report.violations():
        print(violation, file=sys.stderr)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())

from gaulay.tech import source_drain_length


def number(value):
    return f"{value:.6g}"


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.children = []

    def mos(self, name, device, drain, gate, source, body, w, l, drain_area, source_area,
            drain_perimeter, source_perimeter, multiplier=1):
        line = (f"X{name} {drain} {gate} {source} {body} {device.model} w={number(w)} l={number(l)} "
                f"ad={number(drain_area)} as={number(source_area)} "
                f"pd={number(drain_perimeter)} ps={number(source_perimeter)}")
        if multiplier != 1:
            line += f" mult={multiplier} m={multiplier}"
        self.lines.append(line)

    def mim(self, name, device, top, bottom, w, l):
        self.lines.append(f"X{name} {top} {bottom} {device.model} w={number(w)} l={number(l)}")

    def instance(self, name, child, nets):
        if len(nets) != len(child.ports):
            raise ValueError(f"{child.name} takes {len(child.ports)} nets, not {len(nets)}")
        if child not in self.children:
            self.children.append(child)
        self.lines.append(f"X{name} {' '.join(nets)} {child.name}")

    def definitions(self):
        done = []
        for child in self.children:
            for definition in child.definitions():
                if definition not in done:
                    done.append(definition)
        own = "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}"])
        if own not in done:
            done.append(own)
        return done

    def text(self):
        return "\n\n".join(self.definitions()) + "\n"


def mos_fingers(name, device, w, l, fingers):
    """One device line for all fingers, with the junctions that the fingers own between them.

    The perimeter includes the gate edges, as the kit's models expect. An inner
    strip is shared by two fingers, and each takes half of it. The line carries
    the mean junction of a finger and m fingers, which gives the same total
    junction as one line per finger, and mult, which scales the kit's mismatch
    draw to the fingers that share it.
    """
    finger = w / fingers
    strip = source_drain_length()
    totals = [0.0, 0.0, 0.0, 0.0]
    for index in range(fingers):
        left = _strip(strip, finger, index == 0)
        right = _strip(strip, finger, index == fingers - 1)
        source, drain = (left, right) if index % 2 == 0 else (right, left)
        for position, value in enumerate((drain[0], source[0], drain[1], source[1])):
            totals[position] += value
    circuit = Subcircuit(name, ["d", "g", "s", "b"])
    circuit.mos("0", device, "d", "g", "s", "b", finger, l, *(total / fingers for total in totals), multiplier=fingers)
    return circuit


def _strip(length, finger, outer):
    area, perimeter = length * finger, 2 * (length + finger)
    if outer:
        return area, perimeter
    return area / 2, perimeter / 2


def mim_unit(name, device, w, l):
    circuit = Subcircuit(name, ["top", "bottom"])
    circuit.mim("0", device, "top", "bottom", w, l)
    return circuit


class Imported:
    """A subcircuit read back from a netlist file that gaulay wrote, with the definitions it needs."""

    def __init__(self, name, ports, blocks):
        self.name = name
        self.ports = list(ports)
        self.blocks = list(blocks)

    def definitions(self):
        return list(self.blocks)

    def text(self):
        return "\n\n".join(self.blocks) + "\n"


def read_subcircuit(text, name):
    """The subcircuit name of a netlist text, with every definition of the text kept ahead of it."""
    blocks, current, ports = [], None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"line {number}: a .subckt inside another, or without a name")
            current = [line]
            ports[words[1]] = words[2:]
        elif current is None:
            raise ValueError(f"line {number}: {line.strip()!r} lies outside any .subckt")
        else:
            current.append(line)
            if keyword == ".ends":
                blocks.append("\n".join(current))
                current = None
    if current is not None:
        raise ValueError("the last .subckt has no .ends")
    if name not in ports:
        raise ValueError(f"no .subckt {name}")
    return Imported(name, ports[name], blocks)


def single_net(name, port):
    return Subcircuit(name, [port])

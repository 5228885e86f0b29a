"""Reduction of an extracted subcircuit: parallel and series resistors, nodes that hold only resistors, wire
resistors below a bound, and transistor fingers that end on the same nodes."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# Wire resistors below this are shorted. Below 1 ohm the first full-swing layout's LO ratio moved by 0.02 dB
# and the transient ran in half the time, and below 10 ohm the ratio moved by 3.7 dB (design review, finding 26).
# The wider feeds of the RF gate, IF and vdd nets split into more resistors below 1 ohm, and shorting those put the
# supply current 1.2 percent above the full extraction's. Below 0.5 ohm it lay 0.5 percent above.
SHORT_OHM = 0.5
# A node that holds only resistors is eliminated exactly (star-mesh) while it joins at most this many, since
# the mesh that replaces it holds one resistor for each pair of its neighbours.
MESH_DEGREE = 6
GROUND = "0"
# the transistor subcircuits whose fingers may be merged, each with the ports drain, gate, source and bulk
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Junction areas and perimeters of an instance, and the kit's default of the parameters an instance may leave
# out. Merged fingers keep each finger's width and take m, since the kit's PSP instance with ng fingers and given
# junctions drew 17 percent less drain capacitance at 2.4 GHz than the same fingers apart.
JUNCTIONS = ("ad", "as", "pd", "ps")
DEFAULTS = {"ng": "1"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


class ReductionError(ValueError):
    pass


def number(text):
    """The value of a SPICE number with an optional scale suffix, such as 2u or 1.5e-15."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ReductionError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {values}".rstrip()


@dataclass
class Subcircuit:
    name: str
    ports: list
    resistors: list
    capacitors: list
    devices: list

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [f"R{index} {a} {b} {value:.6g}" for index, (a, b, value) in enumerate(self.resistors)]
        lines += [f"C{index} {a} {b} {value:.6g}" for index, (a, b, value) in enumerate(self.capacitors)]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)

    def counts(self):
        return {"devices": len(self.devices), "resistors": len(self.resistors), "capacitors": len(self.capacitors),
                "nodes": len(nodes_of(self))}


def parse(text, name):
    """The subcircuit called name in text, which holds R, C and X lines only."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise ReductionError(f"no .subckt {name}")
    lines = []
    for line in found.group(0).splitlines():
        if line.startswith("+"):
            if not lines:
                raise ReductionError(f"a continuation line opens .subckt {name}")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    header = lines[0].split()
    circuit = Subcircuit(name, header[2:], [], [], [])
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "RC":
            if len(words) != 4:
                raise ReductionError(f"can't read {line!r} in .subckt {name}")
            value = number(words[3])
            if not math.isfinite(value) or value <= 0:
                raise ReductionError(f"{words[0]} in .subckt {name} has the value {words[3]}")
            (circuit.resistors if kind == "R" else circuit.capacitors).append((words[1], words[2], value))
        elif kind == "X":
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if split < 4:
                raise ReductionError(f"can't read {line!r} in .subckt {name}")
            parameters = {}
            for word in words[split:]:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise ReductionError(f"can't read the parameter {word!r} of {words[0]} in .subckt {name}")
                parameters[key.lower()] = value
            circuit.devices.append(Device(words[0], words[1:split - 1], words[split - 1].lower(), parameters))
        else:
            raise ReductionError(f"can't reduce {line!r} in .subckt {name}: only R, C and X lines are read")
    return circuit


def nodes_of(circuit):
    found = set()
    for a, b, _ in circuit.resistors + circuit.capacitors:
        found.update((a, b))
    for device in circuit.devices:
        found.update(device.nodes)
    return found


def _kept(circuit):
    """Nodes that must stay: ports, ground, capacitor ends and device terminals."""
    kept = set(circuit.ports) | {GROUND}
    for a, b, _ in circuit.capacitors:
        kept.update((a, b))
    for device in circuit.devices:
        kept.update(device.nodes)
    return kept


def _conductances(resistors):
    """{node: {neighbour: conductance}}, parallel resistors summed and resistors from a node to itself left out."""
    graph = {}
    for a, b, value in resistors:
        if a == b:
            continue
        for one, other in ((a, b), (b, a)):
            row = graph.setdefault(one, {})
            row[other] = row.get(other, 0.0) + 1.0 / value
    return graph


def _resistors(graph):
    found = []
    for a in sorted(graph):
        for b, conductance in sorted(graph[a].items()):
            if a < b:
                found.append((a, b, 1.0 / conductance))
    return found


def eliminate(circuit, degree=MESH_DEGREE):
    """Remove every node that holds only resistors and joins at most degree others, each replaced by the mesh
    of its neighbours. This is exact: such a node has no charge, so Kirchhoff's law at it is the mesh."""
    kept = _kept(circuit)
    graph = _conductances(circuit.resistors)
    queue = sorted(node for node in graph if node not in kept)
    while queue:
        # fewest neighbours first, which keeps the fill least
        queue.sort(key=lambda node: (len(graph.get(node, ())), node))
        node = queue.pop(0)
        neighbours = graph.get(node)
        if neighbours is None or len(neighbours) > degree:
            continue
        total = sum(neighbours.values())
        del graph[node]
        items = sorted(neighbours.items())
        for a, conductance in items:
            del graph[a][node]
        for index, (a, ga) in enumerate(items):
            for b, gb in items[index + 1:]:
                added = ga * gb / total
                graph[a][b] = graph[a].get(b, 0.0) + added
                graph[b][a] = graph[b].get(a, 0.0) + added
        for a, _ in items:
            if not graph[a] and a not in kept:
                del graph[a]
    circuit.resistors = _resistors(graph)
    return circuit


def short(circuit, bound_ohm):
    """Join the ends of every resistor below bound_ohm into one node, named after a port where one is among
    them. Capacitors that then end on one node are dropped."""
    if isinstance(bound_ohm, bool) or not isinstance(bound_ohm, (int, float)) or not bound_ohm > 0:
        raise ReductionError(f"the bound of shorted resistors is {bound_ohm!r}, not a resistance above zero")
    return _join(circuit, [(a, b) for a, b, value in circuit.resistors if value < bound_ohm])


def merge_fingers(circuit):
    """Merge the transistors of one model, length, width and finger count that end on the same four nodes (drain
    and source in either order) into one instance with m, whose junction areas and perimeters are their means, which
    keeps their sum. A dummy, whose four terminals lie on one net, is left out, since it carries no current and
    its junctions join two points of that net."""
    groups = {}
    others = []
    for device in circuit.devices:
        if device.model not in TRANSISTORS:
            others.append(device)
            continue
        device.parameters = {**DEFAULTS, **device.parameters}
        missing = [key for key in JUNCTIONS + ("w", "l", "ng") if key not in device.parameters]
        if missing or len(device.nodes) != 4:
            raise ReductionError(f"{device.name} ({device.model}) lacks {', '.join(missing) or 'four terminals'}")
        if len({net_of(node) for node in device.nodes}) == 1:
            continue
        drain, gate, source, bulk = device.nodes
        values = {name: number(device.parameters[name]) for name in JUNCTIONS}
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        count = number(device.parameters.get("m", "1"))
        key = (device.model, number(device.parameters["l"]), number(device.parameters["w"]),
               number(device.parameters["ng"]), drain, gate, source, bulk)
        group = groups.setdefault(key, {"first": device, "count": 0.0, "sums": dict.fromkeys(JUNCTIONS, 0.0)})
        group["count"] += count
        for name in JUNCTIONS:
            group["sums"][name] += values[name] * count
    merged = []
    for key, group in groups.items():
        first, count = group["first"], group["count"]
        means = {name: total / count for name, total in group["sums"].items()}
        parameters = dict(first.parameters)
        parameters.update({"ad": f"{means['ad'] * 1e12:.6g}p", "as": f"{means['as'] * 1e12:.6g}p",
                           "pd": f"{means['pd'] * 1e6:.6g}u", "ps": f"{means['ps'] * 1e6:.6g}u"})
        if count != 1:
            parameters["m"] = f"{count:g}"
        merged.append(Device(first.name, list(key[4:]), first.model, parameters))
    circuit.devices = others + merged
    return circuit


def net_of(node):
    """The net of an extracted node: Magic names the pieces of a net NET__SUFFIX."""
    return node.split("__")[0]


def _join(circuit, groups):
    """Make each group of nodes one node, groups that share a node together, named after the port among them or
    else after their first node in order."""
    ports = set(circuit.ports) | {GROUND}
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for group in groups:
        for node in group[1:]:
            first, other = root(group[0]), root(node)
            if first == other:
                continue
            if first in ports and other in ports:
                raise ReductionError(f"the ports {first} and {other} would be joined")
            if other in ports or (first not in ports and other < first):
                first, other = other, first
            parent[other] = first
    circuit.resistors = [(root(a), root(b), value) for a, b, value in circuit.resistors if root(a) != root(b)]
    circuit.capacitors = [(root(a), root(b), value) for a, b, value in circuit.capacitors if root(a) != root(b)]
    for device in circuit.devices:
        device.nodes = [root(node) for node in device.nodes]
    return circuit


def join_fingers(circuit):
    """Join the terminal nodes of each drawn unit, net by net, so that merge_fingers can make it one instance.
    A unit is the fingers of one model, length, finger width and gate net that share diffusion stripes, whose
    stripes, gate contacts and bulk ties the extraction gave nodes of their own. Joining them puts their contact
    and via resistances in parallel, and a bulk on the same net as a source, as in the quad, then sits at that
    source as in the schematic."""
    fingers = [device for device in circuit.devices if device.model in TRANSISTORS]
    parent = list(range(len(fingers)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    keys, stripes = [], {}
    for index, device in enumerate(fingers):
        parameters = {**DEFAULTS, **device.parameters}
        keys.append((device.model, number(parameters["l"]), number(parameters["w"]) / number(parameters["ng"]),
                     net_of(device.nodes[1])))
        for node in (device.nodes[0], device.nodes[2]):
            stripes.setdefault((keys[-1], node), []).append(index)
    for members in stripes.values():
        for index in members[1:]:
            parent[root(index)] = root(members[0])
    groups = {}
    for index, device in enumerate(fingers):
        for node in device.nodes:
            groups.setdefault((root(index), net_of(node)), []).append(node)
    return _join(circuit, groups.values())


def reduce(circuit, short_ohm=SHORT_OHM, degree=MESH_DEGREE):
    """Every reduction in order: the exact elimination, the wire resistors below short_ohm shorted, each drawn
    unit's fingers joined and merged, and the exact elimination again of the nodes that this freed."""
    eliminate(circuit, degree)
    short(circuit, short_ohm)
    join_fingers(circuit)
    merge_fingers(circuit)
    return eliminate(circuit, degree)


def write(full, target, cell, short_ohm=SHORT_OHM):
    """Copy the extracted netlist full to target with the subcircuit cell reduced. Returns the counts of that
    subcircuit before and after."""
    text = Path(full).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise ReductionError(f"{full} holds no .subckt {cell}")
    circuit = parse(text, cell)
    before = circuit.counts()
    reduce(circuit, short_ohm)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {cell} reduced by aalsize.reduce from {full}, wire resistors below {short_ohm:g} ohm shorted\n"
                      + text[:found.start()] + circuit.text() + text[found.end():])
    return before, circuit.counts()

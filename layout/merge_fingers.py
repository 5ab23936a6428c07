"""Merges the fingers of each extracted MOS back into one device with ng fingers.

Magic extracts every finger of a multi-finger transistor as a device of its own. Fingers that
share model, length, width, gate net, bulk net and diffusion nets are one transistor of the
schematic and are written back as one device with ng fingers, the summed width and the summed
junction areas and perimeters of each diffusion net, so the kit's finger model applies.

On a resistance extraction each finger has its own terminal nodes along the straps. The
terminals that one device has on one net are joined into one node, which keeps the net's own
name where one of them has it (a bench may probe it), and every other wire resistor and
capacitor is kept; nodes that then join only wire resistors are eliminated exactly. Joining lets each finger's current skip the strap that it runs along, so the
device reaches the joined node through a resistor for the difference: the resistance with the
current shared equally among the fingers' terminals, less the resistance with them joined, both
to the net's pin (or, inside the core, to the other devices' terminals on the net). Bulk
terminals carry only junction current and are joined without one.

Where the schematic draws one transistor as several devices (the tank decap's rows), the
fingers are split into as many devices, each a set of diffusion islands that lie close on the
wires, so that the devices compare one for one.

A block with no MOS at all (the supply decap, MIMs alone) has nothing to merge, and only its
wires are reduced.
"""
import argparse
import sys
from collections import OrderedDict, defaultdict

import numpy as np

from path_resistance import NetlistError, Network, PathError, Terminal, logical_lines, net_of
from path_resistance import value as _value

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SMALLEST_OHM = 1e-6


def value(text, number=0):
    return _value(text, number)


def microns(text):
    return round(value(text) * 1e6, 4)


# READING

class Finger:
    def __init__(self, number, words):
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = words[:6]
        self.params = OrderedDict()
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"line {number}: unexpected word {word}")
            key, item = word.split("=", 1)
            self.params[key.lower()] = item
        for key in SIZES:
            if key not in self.params:
                raise NetlistError(f"line {number}: no {key} in {self.name}")
        if self.params.get("ng", "1") not in ("1", "1.0"):
            raise NetlistError(f"line {number}: {self.name} is already a multi-finger device")
        self.width = microns(self.params["w"])
        self.length = microns(self.params["l"])

    def key(self):
        return (self.model, net_of(self.gate), net_of(self.bulk),
                frozenset((net_of(self.drain), net_of(self.source))), self.length, self.width)


def read(text):
    name = ports = None
    lines, fingers, resistors, others = [], [], [], 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        card = words[0].lower()
        if card == ".subckt":
            if ports is not None:
                raise NetlistError(f"line {number}: a second .subckt, the netlist must be flat")
            name, ports = words[1], words[2:]
        elif card[0] == "x" and len(words) > 5 and words[5] in MOS_MODELS:
            fingers.append(Finger(number, words))
            lines.append(fingers[-1])
            continue
        elif card[0] == "r":
            if len(words) != 4:
                raise NetlistError(f"line {number}: a resistor takes two nodes and a value: {line}")
            ohm = value(words[3], number)
            if "0" not in words[1:3] and ohm < 1e12:
                resistors.append((words[1], words[2], ohm))
        elif card[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor takes two nodes and a value: {line}")
            value(words[3], number)
        elif card[0] == "x":
            others += 1
        elif card[0] != ".":
            raise NetlistError(f"line {number}: cannot read: {line}")
        lines.append(line)
    if ports is None:
        raise NetlistError("no .subckt line")
    if not fingers and not others:
        raise NetlistError("no device found")
    return name, ports, lines, fingers, resistors


def schematic_devices(text, top):
    # ng of each schematic transistor, by the key of its fingers, through the hierarchy
    cells, current = {}, None
    for _, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = cells[words[1].lower()] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            current[1].append(words)
    if top.lower() not in cells:
        raise NetlistError(f"no .subckt {top} in the schematic")
    found = defaultdict(list)

    def walk(cell, nets, prefix):
        ports, body = cells[cell]
        local = dict(zip(ports, nets))
        for words in body:
            split = next((i for i, word in enumerate(words) if "=" in word), len(words))
            model, nodes = words[split - 1], words[1:split - 1]
            nodes = [local.get(node, prefix + node).lower() for node in nodes]
            params = dict(word.lower().split("=", 1) for word in words[split:])
            if model in MOS_MODELS:
                drain, gate, source, bulk = nodes
                ng = int(float(params.get("ng", "1")))
                width = round(value(params["w"]) * 1e6 / ng, 4)
                key = (model, gate, bulk, frozenset((drain, source)), microns(params["l"]), width)
                found[key].append(ng)
            elif model.lower() in cells:
                walk(model.lower(), nodes, prefix + words[0].lower() + "_")

    walk(top.lower(), cells[top.lower()][0], "")
    return found


# JOINING

class Joins:
    def __init__(self):
        self.parent = {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, nodes):
        nodes = list(nodes)
        for node in nodes[1:]:
            self.parent[self.root(node)] = self.root(nodes[0])

    def names(self, order):
        # each joined node keeps its net's name where it holds it, else its first node's
        members = defaultdict(list)
        for node in order:
            if node in self.parent:
                members[self.root(node)].append(node)
        names = {}
        for group in members.values():
            exact = [node for node in group if node == net_of(node)]
            name = exact[0] if exact else group[0]
            names.update((node, name) for node in group)
        return names


def islands(fingers):
    # fingers that share a diffusion node lie in one piece of diffusion
    joins = Joins()
    for finger in fingers:
        joins.join([f"#{finger.name}", finger.drain, finger.source])
    pieces = OrderedDict()
    for finger in fingers:
        pieces.setdefault(joins.root(f"#{finger.name}"), []).append(finger)
    return list(pieces.values())


def distances(network, nodes, reference):
    # resistance between every two nodes, from the wires with the reference grounded
    index = network.index
    component = network.connected([Terminal(node, node, None) for node in nodes],
                                  [Terminal(reference, reference, None)])
    free = component.copy()
    free[index[reference]] = False
    labels = np.full(len(index), -1)
    labels[free] = np.arange(np.count_nonzero(free))
    rows = labels[[index[node] for node in nodes]]
    current = np.zeros((np.count_nonzero(free), len(nodes)))
    current[rows, np.arange(len(nodes))] = 1.0
    green = network.potentials(labels, np.count_nonzero(free), current)[rows]
    diagonal = np.diag(green)
    return diagonal[:, None] + diagonal[None, :] - green - green.T


def split(fingers, sizes, network, reference):
    # diffusion islands grouped by single linkage on the wires, no group past the largest device
    pieces = islands(fingers)
    if len(pieces) < len(sizes):
        return None
    nodes = [piece[0].drain for piece in pieces]
    if reference is None or any(node not in network.index for node in nodes + [reference]):
        return None
    apart = distances(network, nodes, reference)
    groups = [[i] for i in range(len(pieces))]
    count = lambda group: sum(len(pieces[i]) for i in group)
    while len(groups) > len(sizes):
        best = None
        for a in range(len(groups)):
            for b in range(a + 1, len(groups)):
                if count(groups[a]) + count(groups[b]) > max(sizes):
                    continue
                gap = min(apart[i, j] for i in groups[a] for j in groups[b])
                if best is None or gap < best[0]:
                    best = (gap, a, b)
        if best is None:
            return None
        _, a, b = best
        groups[a] += groups.pop(b)
    if sorted(count(group) for group in groups) != sorted(sizes):
        return None
    return [[finger for i in sorted(group) for finger in pieces[i]] for group in groups]


# MERGING

class Device:
    def __init__(self, fingers):
        self.fingers = fingers
        self.name = fingers[0].name
        first = fingers[0]
        self.drain_net, self.source_net = net_of(first.drain), net_of(first.source)
        self.model, self.params = first.model, first.params
        self.sums = {key: 0.0 for key in ("ad", "as", "pd", "ps")}
        for finger in fingers:
            flipped = net_of(finger.drain) != self.drain_net
            for key, own in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
                self.sums[key] += value(finger.params[own if flipped else key])
        self.pins = {}
        self.classes = self.current_terminals()

    def current_terminals(self):
        # the terminals that carry current: one class for each net, every finger's terminal on it
        nets = [("gate", net_of(self.fingers[0].gate))]
        if self.drain_net == self.source_net:
            nets.append(("diffusion", self.drain_net))
        else:
            nets += [("drain", self.drain_net), ("source", self.source_net)]
        found = []
        for kind, net in nets:
            roles = ("gate",) if kind == "gate" else ("drain", "source")
            nodes = [getattr(finger, role) for finger in self.fingers for role in roles
                     if net_of(getattr(finger, role)) == net]
            found.append((kind, net, nodes))
        return found

    def line(self, names):
        nodes = {kind: nodes[0] for kind, _, nodes in self.classes}
        pin = lambda kind: self.pins.get(kind, names.get(nodes[kind], nodes[kind]))
        drain, source = (pin("diffusion"),) * 2 if "diffusion" in nodes else (pin("drain"), pin("source"))
        bulk = self.fingers[0].bulk
        extra = " ".join(f"{key}={item}" for key, item in self.params.items()
                         if key not in SIZES and key != "ng")
        return (f"{self.name} {drain} {pin('gate')} {source} {names.get(bulk, bulk)} {self.model} "
                f"w={self.fingers[0].width * len(self.fingers):.6g}u l={self.params['l']} "
                f"ng={len(self.fingers)} ad={self.sums['ad']:.6g} as={self.sums['as']:.6g} "
                f"pd={self.sums['pd']:.6g} ps={self.sums['ps']:.6g} {extra}").rstrip()


def power(network, own, reference, shorted=()):
    # P/I^2 with the current shared equally among own (a node listed twice takes two shares)
    # and the reference grounded; each set in shorted is one node
    index = network.index
    probe = lambda nodes: [Terminal(node, node, None) for node in nodes]
    try:
        component = network.connected(probe(own), probe(reference))
    except PathError as error:
        raise NetlistError(str(error)) from None
    labels = np.arange(len(index))
    for nodes in shorted:
        rows = [index[node] for node in nodes if node in index]
        labels[rows] = rows[0] if rows else 0
    grounded = np.isin(labels, labels[[index[node] for node in reference]])
    live = component & ~grounded
    rows = np.full(len(index), -1)
    unique, inverse = np.unique(labels[live], return_inverse=True)
    rows[live] = inverse
    current = np.zeros(len(unique))
    own_rows = rows[[index[node] for node in own]]
    np.add.at(current, own_rows[own_rows >= 0], 1.0 / len(own))
    if not len(unique):
        return 0.0
    voltage = network.potentials(rows, len(unique), current[:, None])[:, 0]
    return float(current @ voltage)


def correct(network, devices, ports, others, unions):
    # one series resistor a device, so that the equal-share resistance of every device drawn
    # from one schematic transistor to the reference stays what the fingers give
    sets = OrderedDict()
    for device in devices:
        for kind, net, nodes in device.classes:
            sets.setdefault((device.fingers[0].key(), net), []).append((device, kind, nodes))
    lines = []
    for (_, net), members in sets.items():
        own = [node for _, _, nodes in members for node in nodes]
        if net in ports:
            reference = [net]
        else:
            reference = sorted(others.get(net, set()) | {
                node for device in devices if all(device is not member for member, _, _ in members)
                for _, other_net, nodes in device.classes if other_net == net for node in nodes})
        # a terminal alone on its net carries no current, so its strap needs no correction
        if not reference or len(set(own)) < 2:
            continue
        difference = power(network, own, reference) - power(network, own, reference, unions)
        for device, kind, nodes in members:
            ohm = difference * len(own) / len(nodes)
            if ohm > SMALLEST_OHM:
                device.pins[kind] = f"{net}__{device.name}_{kind}"
                lines.append((device.pins[kind], nodes[0], ohm))
    return lines


def merge(text, schematic=None, reduce=True):
    name, ports, lines, fingers, resistors = read(text)
    network = Network(resistors) if resistors else None
    wanted = schematic_devices(schematic, name) if schematic else {}
    notes = []

    # DEVICES
    groups = OrderedDict()
    for finger in fingers:
        groups.setdefault(finger.key(), []).append(finger)
    devices = []
    for key, members in groups.items():
        sizes = wanted.get(key, [])
        parts = None
        if len(sizes) > 1 and sum(sizes) == len(members) and network is not None:
            reference = next((net for net in sorted(key[3]) if net in ports), None)
            parts = split(members, sizes, network, reference)
            if parts is None:
                notes.append(f"{members[0].name}: {len(members)} fingers kept as one device, "
                             f"not split into the schematic's {len(sizes)}")
        devices += [Device(part) for part in (parts or [members])]

    # JOINED NODES
    joins = Joins()
    for device in devices:
        for _, _, nodes in device.classes:
            joins.join(nodes)
        joins.join(finger.bulk for finger in device.fingers)
    order = [node for finger in fingers for node in (finger.drain, finger.gate, finger.source, finger.bulk)]
    names = joins.names(order)
    unions = defaultdict(list)
    for node, joined in names.items():
        unions[joined].append(node)

    # STRAP CORRECTIONS
    others = defaultdict(set)
    for line in lines:
        words = [] if isinstance(line, Finger) else line.split()
        if words and words[0][0] in "Xx":
            end = next((i for i, word in enumerate(words) if "=" in word), len(words))
            for node in words[1:end - 1]:
                others[net_of(node)].add(node)
    corrections = []
    if network is not None:
        corrections = [f"Rmerge{i} {pin} {names.get(node, node)} {ohm:.6g}" for i, (pin, node, ohm)
                       in enumerate(correct(network, devices, ports, others, list(unions.values())))]

    # WRITING
    out, dropped = [], 0
    firsts = {device.fingers[0].name: device for device in devices}
    for line in lines:
        if isinstance(line, Finger):
            if line.name in firsts and firsts[line.name].fingers[0] is line:
                out.append(firsts[line.name].line(names))
            continue
        words = line.split()
        if words and words[0][0] in "RrCc" and len(words) == 4:
            first, second = (names.get(node, node) for node in words[1:3])
            if first == second:
                dropped += 1
                continue
            line = f"{words[0]} {first} {second} {words[3]}"
        elif words and words[0][0] in "Xx":
            line = " ".join(names.get(word, word) for word in words)
        out.append(line)
    before_ends(out, corrections)
    report = {"fingers": len(fingers), "devices": len(devices), "corrections": len(corrections),
              "dropped": dropped, "notes": notes}
    if network is not None and reduce:
        out, sizes = eliminate(out, ports)
        report.update(sizes)
    return "\n".join(out) + "\n", report


def before_ends(lines, new):
    ends = max(i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends")
    lines[ends:ends] = new


# WIRE NODES
# Nodes that join only wire resistors are eliminated exactly: each net's conductance matrix is
# reduced to the nodes that hold a capacitor, a device terminal, a pin or the net's own name,
# and every entry of the reduced matrix becomes one resistor. The network stays the same at
# every node that remains, and the merged netlist holds a tenth of the resistors.

OPEN_SIEMENS = 1e-12


def eliminate(lines, ports):
    wires, kept, out = defaultdict(float), set(ports), []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Rr" and len(words) == 4 and "0" not in words[1:3]:
            first, second = sorted(words[1:3])
            wires[first, second] += 1.0 / value(words[3])
            continue
        if words and words[0][0] in "CcXxRr":
            end = next((i for i, word in enumerate(words) if "=" in word), len(words))
            nodes = words[1:3] if words[0][0] in "CcRr" else words[1:end - 1]
            kept.update(nodes)
        out.append(line)
    joins = Joins()
    for first, second in wires:
        joins.join((first, second))
    pieces = defaultdict(list)
    for node in sorted(joins.parent):
        pieces[joins.root(node)].append(node)
    piece_wires = defaultdict(list)
    for (first, second), conductance in wires.items():
        piece_wires[joins.root(first)].append((first, second, conductance))
    reduced, floating = [], 0
    for root, nodes in pieces.items():
        index = {node: i for i, node in enumerate(nodes)}
        keep = [index[node] for node in nodes if node in kept or node == net_of(node)]
        if not keep:
            floating += 1
            continue
        matrix = np.zeros((len(nodes), len(nodes)))
        for first, second, conductance in piece_wires[root]:
            i, j = index[first], index[second]
            matrix[[i, j], [i, j]] += conductance
            matrix[i, j] -= conductance
            matrix[j, i] -= conductance
        inner = sorted(set(range(len(nodes))) - set(keep))
        schur = matrix[np.ix_(keep, keep)]
        if inner:
            schur = schur - matrix[np.ix_(keep, inner)] @ np.linalg.solve(
                matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, keep)])
        for a in range(len(keep)):
            for b in range(a + 1, len(keep)):
                if -schur[a, b] > OPEN_SIEMENS:
                    reduced.append((nodes[keep[a]], nodes[keep[b]], -1.0 / schur[a, b]))
    before_ends(out, [f"Rwire{i} {first} {second} {ohm:.6g}" for i, (first, second, ohm) in enumerate(reduced)])
    return out, {"wires": len(wires), "reduced": len(reduced), "floating": floating}


def main(argv):
    parser = argparse.ArgumentParser(prog="merge_fingers.py", description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="Magic's extraction, every finger a device")
    parser.add_argument("merged", help="the netlist to write")
    parser.add_argument("--schematic", help="the schematic netlist, for devices drawn as several")
    arguments = parser.parse_args(argv[1:])
    try:
        with open(arguments.extracted) as handle:
            text = handle.read()
        schematic = None
        if arguments.schematic:
            with open(arguments.schematic) as handle:
                schematic = handle.read()
        merged, report = merge(text, schematic)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    with open(arguments.merged, "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {arguments.extracted}\n{merged}")
    for note in report["notes"]:
        print(f"merge_fingers: {note}", file=sys.stderr)
    print(f"merge_fingers: {report['fingers']} fingers into {report['devices']} devices, "
          f"{report['corrections']} strap corrections, {report['dropped']} wires inside joined nodes dropped")
    if "reduced" in report:
        print(f"merge_fingers: {report['wires']} wire resistors reduced exactly to {report['reduced']} between "
              f"the nodes that hold a capacitor, a device, a pin or a net's name; {report['floating']} "
              f"pieces of wire that reach none of them left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import argparse
import math
import re
import sys
from collections import namedtuple

import numpy as np

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
TERMINALS = {
    NMOS: ("drain", "gate", "source", "bulk"),
    PMOS: ("drain", "gate", "source", "bulk"),
    "cap_cmim": ("top plate", "bottom plate"),
    "rppd": ("first end", "second end", "bulk"),
}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


class PathError(Exception):
    pass


Device = namedtuple("Device", "name model terminals fingers")  # terminals: (role, node) pairs
Netlist = namedtuple("Netlist", "name ports resistors devices")
Terminal = namedtuple("Terminal", "node label device fingers", defaults=(1,))
Segment = namedtuple("Segment", "net start end")
Result = namedtuple("Result", "segment shared shorted worst where")


def net_of(node):
    return node.split("__", 1)[0]


# NETLIST

def value(text, number):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"line {number}: not a number: {text}")
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[scale]


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def device(words, number):
    params = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if params < 3:
        raise NetlistError(f"line {number}: no model in: {' '.join(words)}")
    model = words[params - 1]
    nodes = words[1:params - 1]
    if model not in TERMINALS:
        raise NetlistError(f"line {number}: unknown device model {model}")
    if len(nodes) != len(TERMINALS[model]):
        raise NetlistError(f"line {number}: {model} takes {len(TERMINALS[model])} nodes, "
                           f"{words[0]} has {len(nodes)}")
    settings = {}
    for word in words[params:]:
        if "=" not in word:
            raise NetlistError(f"line {number}: unexpected word {word} after the parameters")
        key, item = word.split("=", 1)
        settings[key.lower()] = item
    fingers = value(settings.get("ng", "1"), number)
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"line {number}: ng={settings['ng']} is not a whole number of fingers")
    return Device(words[0], model, tuple(zip(TERMINALS[model], nodes)), int(fingers))


def parse(text):
    name = ports = None
    resistors = []
    devices = []
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt":
            if ports is not None:
                raise NetlistError(f"line {number}: a second .subckt, the netlist must be flat")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            name, ports = words[1], words[2:]
        elif card in (".ends", ".end"):
            continue
        elif card[0] == "r":
            if len(words) != 4:
                raise NetlistError(f"line {number}: a resistor takes two nodes and a value: {line}")
            ohm = value(words[3], number)
            if "0" in words[1:3]:
                continue
            if not (ohm > 0 and math.isfinite(ohm)):
                raise NetlistError(f"line {number}: resistance {words[3]} is not positive")
            resistors.append((words[1], words[2], ohm))
        elif card[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor takes two nodes and a value: {line}")
            value(words[3], number)
        elif card[0] == "x":
            devices.append(device(words, number))
        else:
            raise NetlistError(f"line {number}: cannot read: {line}")
    if ports is None:
        raise NetlistError("no .subckt line")
    if not resistors:
        raise NetlistError("no wire resistors, so this is not a resistance extraction")
    return Netlist(name, ports, resistors, devices)


# DEVICE SELECTION

class Capacitor:
    def __init__(self, top, bottom):
        self.nets = (top, bottom)

    def __call__(self, item):
        return item.model == "cap_cmim" and tuple(net_of(node) for _, node in item.terminals) == self.nets

    def role(self, role, net):
        return role

    def __str__(self):
        return f"cap_cmim from {self.nets[0]} to {self.nets[1]}"


class Transistor:
    # Magic writes either diffusion first, so drain and source are told apart by their nets
    def __init__(self, model, gate, drain, source):
        self.model, self.gate, self.drain, self.source = model, gate, drain, source

    def __call__(self, item):
        if item.model != self.model:
            return False
        first, gate, second, _ = (net_of(node) for _, node in item.terminals)
        return gate == self.gate and sorted((first, second)) == sorted((self.drain, self.source))

    def role(self, role, net):
        if role == "gate":
            return role
        if self.drain == self.source:
            return "diffusion"
        return "drain" if net == self.drain else "source"

    def __str__(self):
        if self.drain == self.source:
            return f"{self.model} with its gate on {self.gate} and both diffusions on {self.drain}"
        return f"{self.model} with its gate on {self.gate}, drain on {self.drain} and source on {self.source}"


class Devices:
    def __init__(self, noun, *matches):
        self.noun, self.matches = noun, matches

    def select(self, netlist):
        found = []
        for item in netlist.devices:
            match = next((match for match in self.matches if match(item)), None)
            if match:
                found.append((item, match))
        return found

    def __str__(self):
        return " or ".join(str(match) for match in self.matches)


PIN = None

CF = Devices("CF", Capacitor("tank", "vss"))
M1 = Devices("M1", Transistor(NMOS, "rfin", "cascode", "rfsrc"))
M2 = Devices("M2", Transistor(NMOS, "vcas", "tank", "cascode"))
CCAS = Devices("Ccas", Capacitor("vcas", "vss"))
DECAP = Devices("the tank decap", Capacitor("vddt", "vss"), Capacitor("vss", "vddt"),
                Transistor(NMOS, "vddt", "vss", "vss"), Transistor(PMOS, "vss", "vddt", "vddt"))


def bank_bit(k):
    drain = f"xbank_drain{k}"
    units = Devices(f"the bank units of bit {k}", Capacitor("tank", drain))
    switches = Devices(f"the switches of bit {k}", Transistor(NMOS, f"code{k}", drain, "vss"))
    return [Segment("tank", PIN, units), Segment(drain, units, switches), Segment("vss", switches, PIN)]


# The kit's quasi-static MOS card has no channel resistance, so no netlist holds the decap's
# channel; its non-quasi-static form gives 15 to 29 mohm for the 880 fingers of 0.8 um
DECAP_CHANNEL = ("the tank decap's channel (no netlist)", 0.029)

# PATHS AND BUDGETS (ohm)
PATHS = {
    "cf": (0.5, [Segment("tank", PIN, CF), Segment("vss", CF, PIN)]),
    "bit3": (0.5, bank_bit(3)),
    "bit2": (1.0, bank_bit(2)),
    "bit1": (2.0, bank_bit(1)),
    "bit0": (4.0, bank_bit(0)),
    "tank_return": (0.15, [Segment("vss", PIN, DECAP), Segment("vddt", DECAP, PIN)], [DECAP_CHANNEL]),
    "m1_source": (0.5, [Segment("rfsrc", M1, PIN)]),
    "m1_gate": (0.5, [Segment("rfin", PIN, M1)]),
    "ccas": (3.0, [Segment("vcas", M2, CCAS), Segment("vss", CCAS, PIN)]),
    "m2_drain": (3.0, [Segment("tank", M2, PIN)]),
    "cascode": (3.0, [Segment("cascode", M1, M2)]),
}


def terminals(netlist, net, side):
    if side is PIN:
        if net not in netlist.ports:
            raise PathError(f"{net} is not a port of {netlist.name}")
        return [Terminal(net, f"the {net} pin", None)]
    devices = side.select(netlist)
    if not devices:
        raise PathError(f"no {side} in the netlist ({side.noun})")
    # the bulk carries none of the path's current
    found = [Terminal(node, f"{item.name} {match.role(role, net)}", item.name, item.fingers)
             for item, match in devices for role, node in item.terminals
             if role != "bulk" and net_of(node) == net]
    if not found:
        raise PathError(f"no terminal of {side.noun} lies on {net}")
    return found


def describe(net, side):
    return f"the {net} pin" if side is PIN else side.noun


# SOLVER

class Network:
    def __init__(self, resistors):
        names = sorted({node for first, second, _ in resistors for node in (first, second)})
        self.index = {node: i for i, node in enumerate(names)}
        self.first = np.array([self.index[first] for first, _, _ in resistors])
        self.second = np.array([self.index[second] for _, second, _ in resistors])
        self.conductance = np.array([1.0 / ohm for _, _, ohm in resistors])

        parent = list(range(len(names)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for i, j in zip(self.first, self.second):
            parent[root(i)] = root(j)
        self.component = np.array([root(i) for i in range(len(names))])

    def potentials(self, labels, size, current):
        # labels: the matrix row of each node, -1 for the grounded group
        first, second = labels[self.first], labels[self.second]
        keep = (first != second) & ((first >= 0) | (second >= 0))
        first, second, conductance = first[keep], second[keep], self.conductance[keep]
        matrix = np.zeros((size, size))
        for ends in (first, second):
            live = ends >= 0
            np.add.at(matrix, (ends[live], ends[live]), conductance[live])
        both = (first >= 0) & (second >= 0)
        np.add.at(matrix, (first[both], second[both]), -conductance[both])
        np.add.at(matrix, (second[both], first[both]), -conductance[both])
        try:
            return np.linalg.solve(matrix, current)
        except np.linalg.LinAlgError as error:
            raise PathError(f"singular conductance matrix: {error}") from None

    def solve(self, labels, size, sources):
        current = np.zeros((size, len(sources)))
        current[sources, np.arange(len(sources))] = 1.0
        result = self.potentials(labels, size, current)[sources, np.arange(len(sources))]
        if not np.all(np.isfinite(result)) or np.any(result <= 0):
            raise PathError("the solution is not a positive resistance")
        return result

    def connected(self, first, second):
        for terminal in first + second:
            if terminal.node not in self.index:
                raise PathError(f"{terminal.label} ({terminal.node}) is on no wire resistor")
        root = self.component[self.index[first[0].node]]
        for terminal in first[1:] + second:
            if self.component[self.index[terminal.node]] != root:
                raise PathError(f"no wire path joins {terminal.label} ({terminal.node}) "
                                f"to {first[0].label} ({first[0].node})")
        return self.component == root

    def shared(self, first, second):
        # P/I^2 with the current shared equally among the fingers of the first group's
        # terminals and taken out likewise at the second's; a node listed twice takes two shares
        component = self.connected(first, second)
        ground = self.index[second[0].node]
        free = component.copy()
        free[ground] = False
        labels = np.full(len(self.index), -1)
        labels[free] = np.arange(np.count_nonzero(free))
        current = np.zeros(len(self.index))
        for group, sign in ((first, 1.0), (second, -1.0)):
            shares = np.array([terminal.fingers for terminal in group], dtype=float)
            np.add.at(current, [self.index[terminal.node] for terminal in group], sign * shares / shares.sum())
        voltage = np.zeros(len(self.index))
        if np.count_nonzero(free):
            voltage[free] = self.potentials(labels, np.count_nonzero(free), current[free])
        power = float(current @ voltage)
        if not (math.isfinite(power) and power >= 0):
            raise PathError("the solution is not a positive resistance")
        return power

    def worst(self, group, other, component):
        # every node of group free, other shorted to ground, the rest free
        labels = np.full(len(self.index), -1)
        free = component & ~np.isin(np.arange(len(self.index)), other)
        labels[free] = np.arange(np.count_nonzero(free))
        nodes = sorted(set(group))
        values = self.solve(labels, np.count_nonzero(free), labels[nodes])
        return dict(zip(nodes, values))

    def between(self, first, second):
        component = self.connected(first, second)
        for one in first:
            for two in second:
                if one.node == two.node:
                    raise PathError(f"{one.label} and {two.label} share node {one.node}, "
                                    f"so no wire resistance lies between them")
        first_nodes = [self.index[terminal.node] for terminal in first]
        second_nodes = [self.index[terminal.node] for terminal in second]

        # both groups shorted
        labels = np.full(len(self.index), -1)
        rest = component.copy()
        rest[first_nodes] = rest[second_nodes] = False
        labels[first_nodes] = 0
        labels[rest] = 1 + np.arange(np.count_nonzero(rest))
        shorted = float(self.solve(labels, 1 + np.count_nonzero(rest), np.array([0]))[0])

        # one terminal at a time against the other group
        candidates = []
        for group, other, named in ((first_nodes, second_nodes, first), (second_nodes, first_nodes, second)):
            values = self.worst(group, other, component) if len(set(group)) > 1 else {group[0]: shorted}
            candidates += [(values[node], terminal.device is not None, -i, terminal)
                           for i, (terminal, node) in enumerate(zip(named, group))]
        worst, _, _, where = max(candidates, key=lambda item: item[:3])
        return self.shared(first, second), shorted, float(worst), where


def path_resistance(netlist, network, segments):
    results = []
    for segment in segments:
        first = terminals(netlist, segment.net, segment.start)
        second = terminals(netlist, segment.net, segment.end)
        results.append(Result(segment, *network.between(first, second)))
    return results


# REPORT

def words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def line(name, budget, results, terms=()):
    total = sum(result.shared for result in results) + sum(ohm for _, ohm in terms)
    joined = sum(result.shorted for result in results)
    worst = sum(result.worst for result in results)
    verdict = "over" if total > budget else "within"
    listed = "".join(f", {ohm:.4g} ohm of it {label}" for label, ohm in terms)
    return (f"{name} = {total:.4g} ohm, {verdict} its budget of {budget:g} ohm "
            f"(joined {joined:.4g} ohm, worst {worst:.4g} ohm, "
            f"through {words([result.where.label for result in results])}{listed})")


def segment_line(result):
    segment = result.segment
    return (f"    {describe(segment.net, segment.start)} to {describe(segment.net, segment.end)} "
            f"on {segment.net}: {result.shared:.4g} ohm, joined {result.shorted:.4g} ohm, "
            f"worst {result.worst:.4g} ohm at {result.where.label} ({result.where.node})")


def main(argv):
    parser = argparse.ArgumentParser(prog="path_resistance.py",
                                     description="Wire resistance of the core's RF current paths.")
    parser.add_argument("netlist", help="Magic's R+C extraction of lna_core")
    parser.add_argument("paths", nargs="*", metavar="PATH", help=f"any of {', '.join(PATHS)} (all by default)")
    parser.add_argument("--segments", action="store_true", help="print each path's segments too")
    arguments = parser.parse_args(argv[1:])
    unknown = [name for name in arguments.paths if name not in PATHS]
    if unknown:
        print(f"path_resistance: unknown path {', '.join(unknown)} (known: {', '.join(PATHS)})", file=sys.stderr)
        return 2
    try:
        with open(arguments.netlist) as handle:
            netlist = parse(handle.read())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"path_resistance: {arguments.netlist}: {error}", file=sys.stderr)
        return 2
    network = Network(netlist.resistors)

    failed = 0
    for name in arguments.paths or PATHS:
        budget, segments, *terms = PATHS[name]
        try:
            results = path_resistance(netlist, network, segments)
        except PathError as error:
            print(f"path_resistance: {name} not computed: {error}", file=sys.stderr)
            failed += 1
            continue
        print(line(name, budget, results, *terms))
        if arguments.segments:
            for result in results:
                print(segment_line(result))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

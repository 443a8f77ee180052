"""Magic's resistance extraction of the core as a resistor network: supply paths, drops and gate resistance."""

import heapq
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .netlist import logical_lines
from .waveform import MeasurementError
from .wiring import spice_number

# vcore feeds the gm banks, vdd Am and the enable inverters
SUPPLIES = ("vdd", "vss", "vcore")

# the bank of a MOS by the net on its gate
BANKS = {"rf": "am", "gate_n": "gmn", "gate_p": "gmp"}

# rnode coordinates are in units of 0.005 um
UNIT_UM = 0.005

# A shorted resistor is written as 1 mohm, far below any stack, so that its
# value is ours and not ngspice's own stand-in for 0 ohm.
SHORT_OHM = 1e-3

RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$')


def net_of(node):
    """The net that a piece belongs to: vdd.t12 and vdd.n4 are pieces of vdd."""
    return node.split(".", 1)[0]


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def polarity(self):
        return "n" if "nfet" in self.model else "p"


@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple
    ohms: float


@dataclass
class Network:
    lines: list
    mosfets: list
    resistors: list
    positions: dict
    labels: dict

    def net_resistors(self, net):
        return [resistor for resistor in self.resistors if net_of(resistor.ends[0]) == net]

    def nodes(self):
        return {end for resistor in self.resistors for end in resistor.ends}


def read_netlist(path):
    """Elements of Magic's flat netlist: every line must be an X, R or C element or a comment."""
    path = Path(path)
    elements, mosfets, resistors = [], [], []
    for line in logical_lines(path):
        # Magic marks capacitors to a net that it found floating, which ngspice rejects
        line = line.replace("**floating", "").strip()
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "x":
            model_at = next((index for index, word in enumerate(fields)
                             if index > 0 and word.lower().startswith("sky130_")), None)
            if model_at is None or model_at < 3:
                raise MeasurementError(f"{path}: cannot read the device line {line!r}")
            model = fields[model_at].lower()
            if "fet" in model:
                if model_at != 5:
                    raise MeasurementError(f"{path}: MOS line {line!r} does not have four terminals")
                mosfets.append(Mosfet(fields[0], *(word.lower() for word in fields[1:5]), model))
            elements.append(line)
        elif kind in "rc":
            if len(fields) != 4:
                raise MeasurementError(f"{path}: line {line!r} is not 'name node node value'")
            try:
                value = spice_number(fields[3])
            except ValueError:
                raise MeasurementError(f"{path}: line {line!r} has no value") from None
            if kind == "c":
                elements.append(line)
                continue
            resistor = Resistor(fields[0], (fields[1].lower(), fields[2].lower()), value)
            if not value > 0 or net_of(resistor.ends[0]) != net_of(resistor.ends[1]):
                raise MeasurementError(f"{path}: resistor {line!r} is not a positive piece of one net")
            resistors.append(resistor)
            elements.append(resistor)
        else:
            raise MeasurementError(f"{path}: unexpected line {line!r}")
    if not mosfets:
        raise MeasurementError(f"{path} holds no transistors")
    if not resistors:
        raise MeasurementError(f"{path} holds no resistors: extresist wrote no network")
    return elements, mosfets, resistors


def read_nodes(path):
    """Coordinates of every node of extresist's .res.ext file, and how many labels each net has."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"resistance extraction {path} is missing")
    positions, labels = {}, defaultdict(int)
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = raw.strip()
        # killnode names a net that extresist has split into the pieces that follow
        if not line or line.split()[0] in ("scale", "resist", "device", "killnode"):
            continue
        match = RNODE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: cannot read {line!r}")
        name = match.group(1).lower()
        if "." not in name:
            labels[name] += 1
        positions[name] = (int(match.group(2)), int(match.group(3)))
    if not positions:
        raise MeasurementError(f"{path} holds no nodes")
    return positions, dict(labels)


def read_extraction(netlist, nodes):
    elements, mosfets, resistors = read_netlist(netlist)
    positions, labels = read_nodes(nodes)
    network = Network(elements, mosfets, resistors, positions, labels)
    unplaced = sorted(network.nodes() - set(positions))
    if unplaced:
        raise MeasurementError(f"{nodes} gives no place for {len(unplaced)} nodes of {netlist}, "
                               f"such as {unplaced[0]}")
    return network


def subcircuit(network, name, ports, shorted=(), capacitors=None, names=None):
    """The flat netlist as one subcircuit, with the resistors in shorted set to SHORT_OHM.

    With capacitors given, those lines stand in place of the network's own.
    names maps a node to the name written for it, a device's nodes as well.
    """
    used = {word.lower() for element in network.lines if isinstance(element, str) for word in element.split()[1:]}
    used |= network.nodes()
    missing = [port for port in ports if port not in used]
    if missing:
        raise MeasurementError(f"the extracted netlist has no net {missing[0]} for the port of {name}")
    shorted = set(shorted)
    names = names or {}
    body = []
    for element in network.lines:
        if isinstance(element, Resistor):
            ohms = SHORT_OHM if element.name in shorted else element.ohms
            first, second = (names.get(end, end) for end in element.ends)
            body.append(f"{element.name} {first} {second} {ohms:.9g}")
        elif element.lower().startswith("x"):
            words = element.split()
            model_at = next(index for index, word in enumerate(words) if word.lower().startswith("sky130_"))
            nodes = [names.get(word.lower(), word) for word in words[1:model_at]]
            body.append(" ".join([words[0], *nodes, *words[model_at:]]))
        elif capacitors is None:
            words = element.split()
            body.append(" ".join([words[0], *(names.get(word.lower(), word) for word in words[1:3]), *words[3:]]))
    if capacitors is not None:
        body.extend(capacitors)
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""])


# Supply paths

def unit_sources(network, supply):
    """Source terminals of the units on one supply: a dummy has its drain on a supply too."""
    found = []
    for mosfet in network.mosfets:
        for terminal, other in ((mosfet.source, mosfet.drain), (mosfet.drain, mosfet.source)):
            if net_of(terminal) == supply and net_of(other) not in SUPPLIES:
                found.append((mosfet, terminal))
    return found


def graph(resistors):
    neighbours = defaultdict(list)
    for resistor in resistors:
        first, second = resistor.ends
        neighbours[first].append((second, resistor))
        neighbours[second].append((first, resistor))
    return neighbours


def shortest_paths(neighbours, pins):
    """Dijkstra from every pin at once: for each node, the next node towards the nearest pin."""
    distance = {pin: 0.0 for pin in pins}
    towards = {}
    queue = [(0.0, pin) for pin in pins]
    heapq.heapify(queue)
    while queue:
        reached, node = heapq.heappop(queue)
        if reached > distance[node]:
            continue
        for other, resistor in neighbours[node]:
            through = reached + resistor.ohms
            if through < distance.get(other, float("inf")):
                distance[other] = through
                towards[other] = node
                heapq.heappush(queue, (through, other))
    return towards


def path_to_pin(towards, pins, node):
    path = [node]
    while path[-1] not in pins:
        if path[-1] not in towards:
            raise MeasurementError(f"{node} has no resistive path to a pin of {net_of(node)}")
        path.append(towards[path[-1]])
    return path


@dataclass
class Stack:
    """One source terminal's contact stack: its path from the terminal up to the stack top."""
    mosfet: Mosfet
    terminal: str
    path: list

    @property
    def top(self):
        return self.path[-1]


def contact_stacks(network, supply):
    """The contact stack of every unit source terminal on one supply.

    Magic merges a source stripe's licon, li, mcon, metal1 and via1 into one
    resistor from the diffusion contact up to the metal2 rail, so the stack
    top stands for the metal1 over the contacts. Each terminal's path of least
    resistance to the pins climbs the stripe's column (the x of its contact
    node, the first node after the terminal). The top is the last node of
    that column, and the walk also stops at the first node where another
    stripe's path joins: a via stack to the straps may sit at a stripe's x,
    and its via2 and via3 carry the rail's current, not the stripe's own.
    """
    pins = {supply}
    if supply not in network.labels:
        raise MeasurementError(f"the extraction has no {supply} pin")
    resistors = network.net_resistors(supply)
    if not resistors:
        raise MeasurementError(f"extresist wrote no network for {supply}")
    towards = shortest_paths(graph(resistors), pins)
    sources = unit_sources(network, supply)
    if not sources:
        raise MeasurementError(f"no unit has its source on {supply}")

    paths = [(mosfet, terminal, path_to_pin(towards, pins, terminal)) for mosfet, terminal in sources]
    stripes = defaultdict(set)
    for _, _, path in paths:
        if len(path) > 2:
            for node in path[1:]:
                stripes[node].add(path[1])

    stacks = []
    for mosfet, terminal, path in paths:
        if len(path) <= 2:
            stacks.append(Stack(mosfet, terminal, path))
            continue
        column = network.positions[path[1]][0]
        end = 1
        while (end + 1 < len(path) - 1 and len(stripes[path[end]]) == 1
               and network.positions[path[end + 1]][0] == column):
            end += 1
        stacks.append(Stack(mosfet, terminal, path[:end + 1]))
    return stacks


def stack_resistors(network, stacks):
    """Names of the resistors along every stack, which the no-contacts netlist shorts."""
    between = defaultdict(list)
    for resistor in network.resistors:
        between[frozenset(resistor.ends)].append(resistor.name)
    names = set()
    for stack in stacks:
        for first, second in zip(stack.path, stack.path[1:]):
            names.update(between[frozenset((first, second))])
    return names


def drop_figures(stacks, voltages):
    """Worst drops in mV, from the pins to a stack top and from a stack top to its terminal.

    Every drop reads positive: vdd and vcore fall from their pins to the devices, and vss rises.
    """
    figures, contacts = {}, {}
    supplies = [supply for supply in SUPPLIES if supply in stacks]
    for supply in supplies:
        sign = -1.0 if supply == "vss" else 1.0
        pin = voltage(voltages, supply)
        tops = [voltage(voltages, stack.top) for stack in stacks[supply]]
        terminals = [voltage(voltages, stack.terminal) for stack in stacks[supply]]
        figures[f"{supply}_drop_mv"] = max(sign * (pin - top) for top in tops) * 1e3
        contacts[f"{supply}_contact_drop_mv"] = max(sign * (top - terminal)
                                                    for top, terminal in zip(tops, terminals)) * 1e3
    figures["drop_mv"] = max(figures[f"{supply}_drop_mv"] for supply in supplies)
    figures.update(contacts)
    return figures


def voltage(voltages, node):
    try:
        return voltages[node]
    except KeyError:
        raise MeasurementError(f"the operating point has no voltage for {node}") from None


# Gate resistance

def effective_resistance(resistors, sources, sinks):
    """Resistance between two node sets, each shorted together, by nodal analysis."""
    sources, sinks = set(sources), set(sinks)
    if sources & sinks:
        return 0.0
    neighbours = graph(resistors)
    reached, frontier = set(sources), list(sources)
    while frontier:
        for other, _ in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if sinks - reached:
        raise MeasurementError(f"no resistive path from {sorted(sources)[0]} to {sorted(sinks - reached)[0]}")

    # sources merge into node 0, sinks into the ground
    inner = sorted(reached - sinks - sources)
    index = {node: 0 for node in sources}
    index.update({node: position for position, node in enumerate(inner, start=1)})
    size = 1 + len(inner)
    conductance = np.zeros((size, size))
    for resistor in resistors:
        first, second = resistor.ends
        if first not in reached:
            continue
        rows = [index.get(first), index.get(second)]
        if rows[0] == rows[1]:
            continue
        siemens = 1.0 / resistor.ohms
        for row in rows:
            if row is not None:
                conductance[row, row] += siemens
        if None not in rows:
            conductance[rows[0], rows[1]] -= siemens
            conductance[rows[1], rows[0]] -= siemens
    injected = np.zeros(size)
    injected[0] = 1.0
    return float(np.linalg.solve(conductance, injected)[0])


def gate_resistances(network):
    """Each bank's resistance from its gate pin to its nfet gates and to its pfet gates.

    The kit's MOS models have no gate resistance. extresist puts each gate
    terminal at the middle of its finger and lumps the poly from the contact
    to it into one piece, so the figure holds the channel's poly as a lumped
    share, larger than its distributed value.
    """
    figures = {}
    for net, bank in BANKS.items():
        resistors = network.net_resistors(net)
        if not resistors:
            raise MeasurementError(f"extresist wrote no network for {net}")
        if net not in network.labels:
            raise MeasurementError(f"the extraction has no {net} pin")
        for polarity in ("n", "p"):
            gates = {mosfet.gate for mosfet in network.mosfets
                     if net_of(mosfet.gate) == net and mosfet.polarity == polarity}
            if not gates:
                raise MeasurementError(f"no {polarity}fet has its gate on {net}")
            figures[f"rg_{bank}_{polarity}_ohm"] = effective_resistance(resistors, {net}, gates)
    return figures

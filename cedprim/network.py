"""Extracted netlists as resistor networks, and the gate resistance of a cell as drawn."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$", re.I)

# the terminals of a kit MOS device as Magic writes it
DRAIN, GATE, SOURCE, BODY = range(4)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)


@dataclass
class Element:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for element in self.resistors + self.capacitors:
            found.update((element.first, element.second))
        return found


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match[1])
    return value * SUFFIXES[match[2].lower()] if match[2] else value


def parse(text, source="netlist"):
    """One flat subcircuit as sign-off's extraction writes it: X devices, R and C elements.

    Anything else in the subcircuit is refused, since a line skipped here could be a
    resistor that the network needs.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"{source}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))

    netlist = None
    ended = False
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        where = f"{source}:{number}"
        if head == ".subckt":
            if netlist is not None:
                raise ValueError(f"{where}: a second .subckt; the netlist must be flat")
            if len(words) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            netlist = Netlist(words[1], words[2:])
            continue
        if head == ".end":
            continue
        if netlist is None:
            raise ValueError(f"{where}: {words[0]!r} before any .subckt")
        if ended:
            raise ValueError(f"{where}: {words[0]!r} after .ends")
        if head == ".ends":
            ended = True
            continue
        if head[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5:
                raise ValueError(f"{where}: a device needs four nodes and a model: {line!r}")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = spice_number(value)
            netlist.devices.append(Device(words[0], positional[:4], positional[4], parameters))
        elif head[0] in "rc":
            if len(words) != 4:
                raise ValueError(f"{where}: an element needs two nodes and a value: {line!r}")
            value = spice_number(words[3])
            if value < 0 or (head[0] == "c" and value == 0):
                raise ValueError(f"{where}: {words[0]} has the value {words[3]}")
            element = Element(words[0], words[1], words[2], value)
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(element)
        else:
            raise ValueError(f"{where}: cannot read {line!r}")
    if netlist is None:
        raise ValueError(f"{source}: no .subckt")
    if not ended:
        raise ValueError(f"{source}: no .ends, the netlist is cut short")
    return netlist


def read(path):
    path = Path(path)
    return parse(path.read_text(), str(path))


def networks(resistors):
    """Each node joined by resistors, mapped to one representative node of its network."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for element in resistors:
        first, second = find(element.first), find(element.second)
        if first != second:
            parent[second] = first
    return {node: find(node) for node in parent}


def injection_resistance(resistors, port, nodes):
    """Resistance seen from a grounded port, with equal currents injected into the given nodes.

    It is the mean voltage of the nodes over the total current. A node may be the port
    itself, and a node named twice takes two shares.
    """
    if not nodes:
        raise ValueError("no nodes to inject into")
    joined = networks(resistors)
    if port not in joined:
        raise ValueError(f"port {port} is on no resistor")
    home = joined[port]
    off = sorted({node for node in nodes if node != port and joined.get(node) != home})
    if off:
        raise ValueError(f"{len(off)} nodes are not joined to port {port} by resistors: {', '.join(off[:5])}")

    # zero-ohm resistors merge their nodes before the conductance matrix is built
    merged = networks([element for element in resistors if element.value == 0])

    def node_of(name):
        return merged.get(name, name)

    ground = node_of(port)
    members = sorted({node_of(name) for name, root in joined.items() if root == home} - {ground})
    index = {name: position for position, name in enumerate(members)}
    conductance = np.zeros((len(members), len(members)))
    for element in resistors:
        if element.value == 0 or joined.get(element.first) != home:
            continue
        first, second = node_of(element.first), node_of(element.second)
        if first == second:
            continue
        g = 1 / element.value
        for a, b in ((first, second), (second, first)):
            if a in index:
                conductance[index[a], index[a]] += g
                if b in index:
                    conductance[index[a], index[b]] -= g

    current = np.zeros(len(members))
    share = 1 / len(nodes)
    for name in nodes:
        node = node_of(name)
        if node != ground:
            current[index[node]] += share
    if not members:
        return 0.0
    voltage = np.linalg.solve(conductance, current)
    return float(sum(voltage[index[node_of(name)]] for name in nodes if node_of(name) != ground) / len(nodes))


def net_name(node):
    """The net that Magic named a node after: G__label0xt7 is on G."""
    return node.split("__")[0]


def gate_fingers(netlist, port="G"):
    """Gate nodes of the devices that the port drives.

    A device whose gate sits on another network (a dummy tied to a rail) or whose drain and
    source sit on one network (a shorted dummy) is not a finger.
    """
    if port not in netlist.ports:
        raise ValueError(f"{netlist.name}: no port {port} among {' '.join(netlist.ports)}")
    joined = networks(netlist.resistors)
    if port not in joined:
        raise ValueError(f"{netlist.name}: port {port} is on no resistor; extract with parasitics = \"rc\"")
    home = joined[port]
    strays = sorted(node for node in netlist.nodes() if net_name(node) == port and joined.get(node) != home)
    if strays:
        raise ValueError(f"{netlist.name}: {len(strays)} nodes of {port} are not joined to the port by resistors: "
                         f"{', '.join(strays[:5])}")
    fingers = []
    for device in netlist.devices:
        gate = device.nodes[GATE]
        if joined.get(gate, gate) != home:
            continue
        drain, source = (joined.get(device.nodes[terminal], device.nodes[terminal]) for terminal in (DRAIN, SOURCE))
        if drain == source:
            continue
        fingers.append(gate)
    if not fingers:
        raise ValueError(f"{netlist.name}: no device has its gate on port {port}")
    return fingers


def gate_resistance(netlist, port="G", fingers=None):
    """Gate resistance of a cell: equal current into every finger's gate node, port grounded.

    It is the resistance that the gates' thermal noise sees. With fingers given, a cell that
    extracts to another count of fingers is refused.
    """
    nodes = gate_fingers(netlist, port)
    if fingers is not None and len(nodes) != fingers:
        raise ValueError(f"{netlist.name}: {len(nodes)} fingers on port {port}, not {fingers}")
    return injection_resistance(netlist.resistors, port, nodes)

# ============================================================================
# extracted.py    capacitance networks of extracted line cells
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

GROUND = "0"
SUBSTRATE_NODES = ("0", "untied_substrate", "sub")
FLOAT_OHM = 1e12               # above this a resistor is a DC-path stand-in, not a wire

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    """An extracted netlist that cannot be read as a capacitance network."""


@dataclass
class Network:
    name: str
    ports: list
    capacitors: list = field(default_factory=list)     # (node, node, farad)
    resistors: list = field(default_factory=list)      # (node, node, ohm)


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: value '{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def read_subckt(path, cell):
    """The subcircuit CELL of a flat extracted netlist with only R and C."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    network = None
    for number, line in enumerate(logical_lines(text), 1):
        fields = line.split()
        head = fields[0].lower()
        where = f"{path.name}: {line[:60]}"
        if head.startswith("*"):
            continue
        if head == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{where}: subcircuit without a name")
            if fields[1] == cell:
                network = Network(cell, fields[2:])
            continue
        if head == ".ends":
            if network is not None:
                return network
            continue
        if network is None:
            continue
        if head[0] in "cr" and len(fields) == 4:
            element = (fields[1], fields[2], value(fields[3], where))
            (network.capacitors if head[0] == "c" else network.resistors).append(element)
            continue
        raise NetlistError(f"{where}: not a two-terminal C or R of a line cell")
    if network is None:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def wired_groups(network):
    """Nodes joined through resistors under FLOAT_OHM, as sets."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in network.capacitors:
        find(a), find(b)
    for a, b, ohm in network.resistors:
        find(a), find(b)
        if ohm < FLOAT_OHM:
            parent[find(a)] = find(b)
    groups = {}
    for node in parent:
        groups.setdefault(find(node), set()).add(node)
    return list(groups.values())


def floating_groups(network, substrate=SUBSTRATE_NODES):
    """Groups of nodes with no wire to a port, ground or the substrate (the shield strips)."""
    fixed = set(network.ports) | {GROUND} | set(substrate)
    return [group for group in wired_groups(network) if not group & fixed]


def terminals(network, substrate=SUBSTRATE_NODES):
    """{name: nodes} of the ports and of the substrate, each a wired group.

    The substrate is its own terminal (SUB) unless a port is wired to it.
    """
    groups = wired_groups(network)
    result = {}
    for port in network.ports:
        for group in groups:
            if port in group:
                result[port] = group
    taken = set().union(*result.values()) if result else set()
    bulk = set().union(*[group for group in groups if group & set(substrate)] or [set()])
    if bulk and not bulk & taken:
        result["SUB"] = bulk
    return result


def reduce(network, substrate=SUBSTRATE_NODES):
    """Capacitance matrix over the terminals, floating groups eliminated.

    Floating nodes carry no DC current, so the Schur complement of the
    capacitance matrix removes them exactly. Returns (names, matrix) with
    the pair capacitance between terminals i and j at -matrix[i, j].
    """
    named = terminals(network, substrate)
    units = list(named.values()) + floating_groups(network, substrate)
    unit_of = {node: index for index, group in enumerate(units) for node in group}
    matrix = np.zeros((len(units), len(units)))
    for a, b, farad in network.capacitors:
        ia, ib = unit_of[a], unit_of[b]
        if ia != ib:
            matrix[ia, ia] += farad
            matrix[ib, ib] += farad
            matrix[ia, ib] -= farad
            matrix[ib, ia] -= farad

    count = len(named)
    fixed, inner = matrix[:count, :count], matrix[:count, count:]
    reduced = fixed - inner @ np.linalg.pinv(matrix[count:, count:]) @ inner.T
    return list(named), reduced


def pair_capacitances(network, substrate=SUBSTRATE_NODES):
    """{(terminal, terminal): farad} after the floating nodes are eliminated."""
    names, matrix = reduce(network, substrate)
    return {(names[i], names[j]): -matrix[i, j]
            for i in range(len(names)) for j in range(i + 1, len(names))}


def line_pairs(network, substrate=SUBSTRATE_NODES):
    """Pair capacitances of a line cell by part, 0 where a pair is absent."""
    pairs = pair_capacitances(network, substrate)
    return {"signal_ground": pairs.get(("S", "VSS"), 0.0),
            "signal_substrate": pairs.get(("S", "SUB"), 0.0),
            "ground_substrate": pairs.get(("VSS", "SUB"), 0.0)}


def signal_capacitance(network, signal, substrate=SUBSTRATE_NODES):
    """Capacitance from SIGNAL to every other terminal, floating nodes eliminated."""
    if signal not in network.ports:
        raise NetlistError(f"{signal} is not a port of {network.name}")
    names, matrix = reduce(network, substrate)
    return matrix[names.index(signal), names.index(signal)] if signal in names else 0.0


def direct_capacitance(network, signal, substrate=SUBSTRATE_NODES):
    """Capacitance from SIGNAL straight to the other terminals, not through a floating node."""
    named = terminals(network, substrate)
    if signal not in named:
        return 0.0
    own = named[signal]
    others = set().union(*[group for name, group in named.items() if name != signal] or [set()])
    return sum(farad for a, b, farad in network.capacitors
               if (a in own and b in others) or (b in own and a in others))

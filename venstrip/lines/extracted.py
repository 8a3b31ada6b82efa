# ============================================================================
# extracted.py    capacitance networks of extracted line cells
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

GROUND = "0"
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


def floating_groups(network):
    """Groups of nodes with no wire to a port or to ground (the shield strips)."""
    fixed = set(network.ports) | {GROUND}
    return [group for group in wired_groups(network) if not group & fixed]


def signal_capacitance(network, signal):
    """Capacitance from SIGNAL to every other fixed node, floating nodes eliminated.

    Floating nodes carry no DC current, so eliminating them by the Schur
    complement of the capacitance matrix is exact.
    """
    if signal not in network.ports:
        raise NetlistError(f"{signal} is not a port of {network.name}")
    floating = [node for group in floating_groups(network) for node in sorted(group)]
    group_of = {}
    for group in wired_groups(network):
        for node in group:
            group_of[node] = min(group)
    signal_group = group_of.get(signal)
    if signal_group is None:
        return 0.0
    index = {signal_group: 0}
    for node in floating:
        index.setdefault(group_of[node], len(index))

    matrix = np.zeros((len(index), len(index)))
    for a, b, farad in network.capacitors:
        ia, ib = index.get(group_of[a]), index.get(group_of[b])
        if ia is not None:
            matrix[ia, ia] += farad
        if ib is not None:
            matrix[ib, ib] += farad
        if ia is not None and ib is not None and ia != ib:
            matrix[ia, ib] -= farad
            matrix[ib, ia] -= farad
        if ia is not None and ia == ib:
            matrix[ia, ia] -= 2 * farad

    if len(index) == 1:
        return matrix[0, 0]
    coupling = matrix[0, 1:]
    return matrix[0, 0] - coupling @ np.linalg.pinv(matrix[1:, 1:]) @ coupling

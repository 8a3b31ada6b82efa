# ============================================================================
# design.py    the LNA's design file, read and checked
# ============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

from venstrip import tomlfile

DESIGN = Path("design/lna24.toml")

# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------
# The end nodes of each kind, in the order of its ladder's ports. Every kind
# but a ground piece also has a ground port, last, on a ground node of its
# own choosing. A transition's a is on the line and b on the device pin.

PIECE_NODES = {
    "line":       ("a", "b"),
    "open":       ("a",),
    "short":      ("a",),
    "bend":       ("a", "b"),
    "tee":        ("a", "b", "c"),
    "pad":        ("a", "b"),
    "transition": ("a", "b"),
    "ground":     ("a", "b"),
    "wire":       ("a", "b"),
}
# A ground piece joins two ground nodes, a wire two nodes of a signal net;
# both are a series R-L with no ground port of their own.
GROUNDLESS = ("ground", "wire")
UNSECTIONED = ("transition", "ground", "wire")

# Keys of each kind besides name, kind and its end nodes
PIECE_KEYS = {
    "line":       {"section", "length", "ground"},
    "open":       {"section", "length", "ground"},
    "short":      {"section", "length", "ground"},
    "bend":       {"section", "length", "ground", "cell"},
    "tee":        {"section", "arms", "ground", "cell"},
    "pad":        {"section", "size", "feed", "cell", "ground"},
    "transition": {"cell", "ground"},
    "ground":     {"inductance_ph", "resistance_mohm", "reason"},
    "wire":       {"inductance_ph", "resistance_mohm", "reason"},
}

# Ground is named VSS because ngspice takes a node called gnd, in any case,
# or 0 as the global ground inside every subcircuit. Such a name would tie
# each cell's ground straight to the reference, past any return impedance.
GROUND = "VSS"

# The output port is referenced at its own pad's ground, which reaches VSS
# through the LNA's ground pieces alone. Two probes share no ground at
# 24 GHz, and a bench that tied both pads' grounds to its reference would
# close a loop through the ground pieces that no measurement has.
OUTPUT_GROUND = "vss_pad_out"

KIT_MODELS = {"cap_cmim": ("PLUS", "MINUS"), "rppd": ("1", "2")}
CELLS = ("hbt_pair", "mirror", "mim_array")


class DesignError(ValueError):
    """A design file that cannot be read or does not hold together."""


@dataclass(frozen=True)
class Place:
    """Device terminals found by kit model, pin and the nets of other pins."""
    model: str
    pin: str
    nets: dict
    count: int = 1

    def describe(self):
        others = ", ".join(f"{pin} on {net}" for pin, net in sorted(self.nets.items()))
        return f"{self.model} pin {self.pin}" + (f" ({others})" if others else "")


@dataclass(frozen=True)
class Node:
    name: str
    net: str
    places: tuple
    others: bool = False


@dataclass(frozen=True)
class Piece:
    name: str
    kind: str
    section: str
    nodes: tuple                  # node names in PIECE_NODES order
    length: float = 0.0           # um: line, open, short and bend
    arms: tuple = ()              # um: tee arms to a, b and c
    size: float = 0.0             # um: pad side
    feed: float = 0.0             # um: pad feed
    cell: str = ""                # the drawn rflib cell: pad, transition, bend or tee
    ground: str = ""              # node of the ground port, every kind but ground
    inductance: float = 0.0       # H: ground piece or wire
    resistance: float = 0.0       # ohm: ground piece or wire
    reason: str = ""              # ground piece or wire: where its values come from

    @property
    def ladder(self):
        """Name of the piece's ladder subcircuit in every netlist."""
        return f"lp_{self.name.lower()}"


@dataclass(frozen=True)
class Device:
    name: str
    pins: dict                    # pin name to node or net
    model: str = ""               # a kit device, or
    cell: str = ""                # one of the project's cells
    width: float = 0.0
    length: float = 0.0
    substrate: str = GROUND       # ground node under a kit device


@dataclass(frozen=True)
class Design:
    path: Path
    sections: dict                # section name to rflib cell
    devices: tuple
    pieces: tuple
    nodes: dict = field(default_factory=dict)
    raw: dict = field(default_factory=dict)

    def nets(self):
        """Line nets, each with its nodes in file order."""
        nets = {}
        for node in self.nodes.values():
            nets.setdefault(node.net, []).append(node)
        return nets

    def piece(self, name):
        for piece in self.pieces:
            if piece.name == name:
                return piece
        raise DesignError(f"{self.path}: no piece {name}")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DesignError(f"{self.path}: no device {name}")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def number(entry, key, where, positive=True):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}: {key} must be a number, found {value!r}")
    if positive and not value > 0:
        raise DesignError(f"{where}: {key} must be positive, found {value!r}")
    return float(value)


def text(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise DesignError(f"{where}: {key} must be a name, found {value!r}")
    return value


def read_place(entry, where):
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: a terminal must be a table, found {entry!r}")
    unknown = set(entry) - {"model", "pin", "nets", "count"}
    if unknown:
        raise DesignError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    nets = entry.get("nets", {})
    if not isinstance(nets, dict) or not all(isinstance(v, str) and v for v in nets.values()):
        raise DesignError(f"{where}: nets must map pins to net names, found {nets!r}")
    count = entry.get("count", 1)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DesignError(f"{where}: count must be a whole number of at least 1, found {count!r}")
    return Place(text(entry, "model", where), text(entry, "pin", where), dict(nets), count)


def read_node(entry, where):
    name = text(entry, "name", where)
    where = f"{where} {name}"
    places = entry.get("terminals")
    if not isinstance(places, list):
        raise DesignError(f"{where}: terminals must be a list")
    others = entry.get("others", False)
    if not isinstance(others, bool):
        raise DesignError(f"{where}: others must be true or false")
    return Node(name, text(entry, "net", where),
                tuple(read_place(place, where) for place in places), others)


def read_piece(entry, where, sections):
    name = text(entry, "name", where)
    where = f"{where} {name}"
    kind = text(entry, "kind", where)
    if kind not in PIECE_NODES:
        raise DesignError(f"{where}: unknown kind {kind!r}, expected one of "
                          f"{', '.join(PIECE_NODES)}")
    unknown = set(entry) - {"name", "kind", *PIECE_NODES[kind], *PIECE_KEYS[kind]}
    if unknown:
        raise DesignError(f"{where}: unknown keys {', '.join(sorted(unknown))} "
                          f"for a piece of kind {kind}")
    nodes = tuple(text(entry, key, where) for key in PIECE_NODES[kind])
    if len(set(nodes)) != len(nodes):
        raise DesignError(f"{where}: a piece cannot join a node to itself")

    if kind in GROUNDLESS:
        henry = number(entry, "inductance_ph", where) * 1e-12
        ohm = number(entry, "resistance_mohm", where) * 1e-3
        return Piece(name, kind, "", nodes, inductance=henry, resistance=ohm,
                     reason=text(entry, "reason", where))
    ground = text(entry, "ground", where)
    if ground in nodes:
        raise DesignError(f"{where}: ground {ground} is also one of its ends")
    if kind == "transition":
        return Piece(name, kind, "", nodes, cell=text(entry, "cell", where), ground=ground)

    section = text(entry, "section", where)
    if section not in sections:
        raise DesignError(f"{where}: no section {section!r}")
    cell = text(entry, "cell", where) if "cell" in entry else ""
    if kind == "tee":
        arms = entry.get("arms")
        if not isinstance(arms, list) or len(arms) != 3:
            raise DesignError(f"{where}: arms must hold three lengths")
        arms = tuple(number({"arm": arm}, "arm", where) for arm in arms)
        return Piece(name, kind, section, nodes, arms=arms, cell=cell, ground=ground)
    if kind == "pad":
        return Piece(name, kind, section, nodes, size=number(entry, "size", where),
                     feed=number(entry, "feed", where), cell=text(entry, "cell", where),
                     ground=ground)
    return Piece(name, kind, section, nodes, length=number(entry, "length", where), cell=cell,
                 ground=ground)


def read_device(entry, where):
    name = text(entry, "name", where)
    where = f"{where} {name}"
    pins = entry.get("pins")
    if not isinstance(pins, dict) or not pins or \
            not all(isinstance(v, str) and v for v in pins.values()):
        raise DesignError(f"{where}: pins must map pin names to nodes or nets")
    if ("model" in entry) == ("cell" in entry):
        raise DesignError(f"{where}: give either a kit model or a cell")
    if "cell" in entry:
        cell = text(entry, "cell", where)
        if cell not in CELLS:
            raise DesignError(f"{where}: unknown cell {cell!r}")
        return Device(name, dict(pins), cell=cell)
    model = text(entry, "model", where)
    if model not in KIT_MODELS:
        raise DesignError(f"{where}: unknown kit model {model!r}")
    if set(pins) != set(KIT_MODELS[model]):
        raise DesignError(f"{where}: {model} has pins {', '.join(KIT_MODELS[model])}")
    substrate = text(entry, "substrate", where) if "substrate" in entry else GROUND
    return Device(name, dict(pins), model=model, width=number(entry, "width", where),
                  length=number(entry, "length", where), substrate=substrate)


def load(path=DESIGN):
    """The Design of PATH, checked."""
    path = Path(path)
    raw = tomlfile.read(path, DesignError)

    sections = raw.get("section")
    if not isinstance(sections, dict) or not sections:
        raise DesignError(f"{path}: no [section] tables")
    sections = {name: text(entry, "cell", f"{path}: section {name}")
                for name, entry in sections.items()}
    devices = tuple(read_device(entry, f"{path}: device")
                    for entry in raw.get("device", []))
    pieces = tuple(read_piece(entry, f"{path}: piece", sections)
                   for entry in raw.get("piece", []))
    nodes = {}
    for entry in raw.get("node", []):
        node = read_node(entry, f"{path}: node")
        if node.name in nodes:
            raise DesignError(f"{path}: node {node.name} is given twice")
        nodes[node.name] = node
    design = Design(path, sections, devices, pieces, nodes, raw)
    check(design)
    return design


# ----------------------------------------------------------------------------
# Consistency
# ----------------------------------------------------------------------------

def check(design):
    where = str(design.path)
    if not design.pieces:
        raise DesignError(f"{where}: no pieces")
    for kind, names in (("device", [d.name for d in design.devices]),
                        ("piece", [p.name for p in design.pieces])):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise DesignError(f"{where}: {kind} names given twice: {', '.join(repeated)}")

    for device in design.devices:
        node = design.nodes.get(device.substrate)
        if device.model and (node is None or node.net != GROUND):
            raise DesignError(f"{where}: device {device.name} stands on substrate node "
                              f"{device.substrate!r}, which is no node of net {GROUND}")

    for piece in design.pieces:
        ends = piece.nodes + ((piece.ground,) if piece.ground else ())
        missing = [node for node in ends if node not in design.nodes]
        if missing:
            raise DesignError(f"{where}: piece {piece.name} ends on {', '.join(missing)}, "
                              f"which the line map does not hold")
        nets = {design.nodes[node].net for node in piece.nodes}
        if piece.kind == "short":
            nets.add(design.nodes[piece.ground].net)
        if len(nets) != 1:
            raise DesignError(f"{where}: piece {piece.name} joins nets {', '.join(sorted(nets))}; "
                              f"a line is one net to LVS")
        if piece.ground and design.nodes[piece.ground].net != GROUND:
            raise DesignError(f"{where}: piece {piece.name} grounds on node {piece.ground} of "
                              f"net {design.nodes[piece.ground].net}, not {GROUND}")
        if piece.kind == "ground" and nets != {GROUND}:
            raise DesignError(f"{where}: ground piece {piece.name} joins nodes of net "
                              f"{', '.join(sorted(nets))}, not {GROUND}")
        if piece.kind == "wire" and set(piece.nodes) <= ground_nodes(design):
            raise DesignError(f"{where}: wire {piece.name} joins ground nodes "
                              f"{' and '.join(piece.nodes)}; a return between ground nodes "
                              f"is a ground piece")
    check_grounds(design)

    touched = {node for piece in design.pieces
               for node in piece.nodes + ((piece.ground,) if piece.ground else ())}
    for name, node in design.nodes.items():
        if name not in touched and name != node.net:
            raise DesignError(f"{where}: node {name} is on no piece")
    for net, nodes in design.nets().items():
        if sum(node.others for node in nodes) > 1:
            raise DesignError(f"{where}: net {net} has more than one node with others")
        if not any(node.name == net for node in nodes):
            raise DesignError(f"{where}: net {net} has no node named {net} to keep its name")


# ----------------------------------------------------------------------------
# Ground returns
# ----------------------------------------------------------------------------
# The node named as the ground net is the bench's reference, which the GSG
# pads' grounds stand on, so it places no device terminal. Every other
# ground node reaches it through ground pieces alone, because a ladder's
# ground port carries no current to its signal ends.

def reachable(links, start):
    """Every node that LINKS ({node: set of nodes}) lead to from START, START included."""
    reached, front = {start}, [start]
    while front:
        for other in links.get(front.pop(), ()):
            if other not in reached:
                reached.add(other)
                front.append(other)
    return reached


def ground_nodes(design):
    """Nodes that some piece's ground port or a ground piece stands on."""
    found = {piece.ground for piece in design.pieces if piece.ground}
    found |= {node for piece in design.pieces if piece.kind == "ground"
              for node in piece.nodes}
    return found


def check_grounds(design):
    where = str(design.path)
    if GROUND not in design.nodes:
        raise DesignError(f"{where}: no node {GROUND}, the benches' reference")
    for name in (GROUND, OUTPUT_GROUND):
        reference = design.nodes.get(name)
        if reference and (reference.places or reference.others):
            raise DesignError(f"{where}: node {name} is a port's reference and may place "
                              f"no device terminal; give the terminals a ground node and a "
                              f"ground piece")

    links = {}
    for piece in design.pieces:
        if piece.kind == "ground":
            a, b = piece.nodes
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
    apart = sorted(ground_nodes(design) - reachable(links, GROUND))
    if apart:
        raise DesignError(f"{where}: ground nodes {', '.join(apart)} reach {GROUND} through "
                          f"no ground piece")

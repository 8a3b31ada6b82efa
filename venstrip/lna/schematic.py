# ============================================================================
# schematic.py    the LNA's xschem schematic from its design file
# ============================================================================
"""python -m venstrip.lna.schematic design/lna24.toml -o xschem/lna24.sch

The line pieces are instances that LVS netlisting turns into shorts, and
xschem can keep two labelled nets apart where such a short joins them. Each
line net is therefore labelled once, on the node named as the net, and its
other nodes are plain wires.

A piece's ground port is no pin, because LVS would short it to the signal.
The simulation view names it by the piece's ground property, and each
ground node that such a property names carries a label that LVS netlisting
leaves out (lvs_ignore=open)."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from venstrip import xschem
from venstrip.lna import design as lna_design
from venstrip.lna.design import PIECE_NODES, DesignError

GENERATOR = "venstrip.lna.schematic"
ROOT = Path(__file__).resolve().parents[2]
SYMBOLS = ROOT / "xschem"
KIT = "ihp-sg13g2"

GROUND = lna_design.GROUND
PORTS = ("RFIN", "RFOUT", "VCC", "PD", GROUND)

PIECE_SYMBOLS = {
    "line":       "line.sym",
    "open":       "open_stub.sym",
    "short":      "short_stub.sym",
    "bend":       "bend.sym",
    "tee":        "tee.sym",
    "pad":        "gsg_pad.sym",
    "transition": "transition.sym",
    "ground":     "ground_return.sym",
    "wire":       "wire.sym",
}
STUBS = ("open", "short")
KIT_PINS = {
    "cap_cmim": {"PLUS": "c0", "MINUS": "c1"},
    "rppd":     {"1": "P", "2": "M"},
}

# ----------------------------------------------------------------------------
# Drawing grid, xschem units
# ----------------------------------------------------------------------------

COLUMN_PITCH = 400
ROW_PITCH    = 300
GRID         = 10
CLEARANCE    = 20
HUB_SEARCH   = 400
MARGIN_X     = -300
MARGIN_PITCH = 80
TITLE_Y      = -200


class SchematicError(ValueError):
    """A design that the schematic cannot draw so that xschem nets it right."""


# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Symbol:
    reference: str                # as the schematic names it
    pins: dict                    # pin name to (x, y), in pin-list order
    box: tuple                    # x0, y0, x1, y1 of lines, boxes and pins
    body: tuple                   # the same without the pins


def read_symbol(reference, path):
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"symbol {reference}: {error}") from None
    pins = {}
    shapes, bodies = [], []
    for line in text.splitlines():
        fields = line.split(maxsplit=6)
        if len(fields) < 6 or fields[0] not in ("L", "B"):
            continue
        try:
            x0, y0, x1, y1 = (float(value) for value in fields[2:6])
        except ValueError:
            continue
        shapes.append((x0, y0, x1, y1))
        name = re.search(r"\bname=([^\s}]+)", line)
        if fields[0] == "B" and fields[1] == "5" and name:
            pins[name.group(1)] = (round((x0 + x1) / 2), round((y0 + y1) / 2))
        else:
            bodies.append((x0, y0, x1, y1))
    if not pins or not bodies:
        raise SchematicError(f"symbol {reference}: {path} has no pins or no drawing")
    return Symbol(reference, pins, bounds(shapes), bounds(bodies))


def bounds(shapes):
    xs = [x for x0, _, x1, _ in shapes for x in (x0, x1)]
    ys = [y for _, y0, _, y1 in shapes for y in (y0, y1)]
    return (min(xs), min(ys), max(xs), max(ys))


def project_symbol(file_name):
    return read_symbol(file_name, SYMBOLS / file_name)


def kit_symbol(model):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SchematicError("PDK_ROOT is not set, so the kit's symbols cannot be read")
    reference = f"sg13g2_pr/{model}.sym"
    return read_symbol(reference, Path(root) / KIT / "libs.tech" / "xschem" / reference)


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------
# A connection is ("node", name) for a node of the line map and ("net",
# name) for a plain net.

@dataclass
class Instance:
    name: str                     # xschem instance name
    netlist_name: str             # as the SPICE line starts
    symbol: Symbol
    properties: str
    pins: dict                    # symbol pin to connection
    order: int
    stub: bool = False
    column: int = 0
    row: int = 0
    flip: bool = False

    @property
    def origin(self):
        return (self.column * COLUMN_PITCH, self.row * ROW_PITCH)

    def point(self, pin):
        x, y = self.symbol.pins[pin]
        return (self.origin[0] + (-x if self.flip else x), self.origin[1] + y)

    def sideways(self, pin):
        """Whether PIN is on a side of the symbol rather than its top or bottom."""
        x, y = self.symbol.pins[pin]
        x0, y0, x1, y1 = self.symbol.box
        return abs(x - (x0 + x1) / 2) * (y1 - y0) >= abs(y - (y0 + y1) / 2) * (x1 - x0)

    def frame(self, box, margin):
        x0, y0, x1, y1 = box
        if self.flip:
            x0, x1 = -x1, -x0
        ox, oy = self.origin
        return (ox + x0 - margin, oy + y0 - margin, ox + x1 + margin, oy + y1 + margin)

    def box(self):
        return self.frame(self.symbol.box, CLEARANCE)

    def body(self):
        return self.frame(self.symbol.body, -1)


def metres(value_um):
    return f"{value_um:g}e-6"


def connection(design, where, value):
    if value in design.nodes:
        return ("node", value)
    if re.fullmatch(r"[A-Z][A-Z0-9_]*", value):
        return ("net", value)
    raise SchematicError(f"{design.path}: {where} goes to {value}, which is neither a node "
                         f"of the line map nor a plain net (upper case)")


def device_instance(design, device, order):
    where = f"device {device.name}"
    if device.cell:
        symbol = project_symbol(f"{device.cell}.sym")
        if set(device.pins) != set(symbol.pins):
            raise SchematicError(f"{design.path}: {where} gives pins "
                                 f"{', '.join(sorted(device.pins))}, but {device.cell}.sym has "
                                 f"{', '.join(symbol.pins)}")
        pins = {pin: connection(design, f"{where} pin {pin}", value)
                for pin, value in device.pins.items()}
        name = f"x{device.name}"
        return Instance(name, name, symbol, "", pins, order)

    symbol = kit_symbol(device.model)
    pins = {KIT_PINS[device.model][pin]: connection(design, f"{where} pin {pin}", value)
            for pin, value in device.pins.items()}
    size = f"w={metres(device.width)} l={metres(device.length)}"
    if device.model == "rppd":
        properties = f"{size} model=rppd body={GROUND} spiceprefix=X b=0 m=1"
    else:
        properties = f"model={device.model} {size} m=1 spiceprefix=X"
    return Instance(device.name, f"X{device.name}", symbol, properties, pins, order)


def piece_instance(design, piece, order):
    symbol = project_symbol(PIECE_SYMBOLS[piece.kind])
    pins = {pin: ("node", node) for pin, node in zip(PIECE_NODES[piece.kind], piece.nodes)}
    if piece.kind == "short":
        pins["g"] = ("node", piece.ground)
    properties = f"ladder={piece.ladder}"
    if piece.kind in lna_design.GROUNDLESS:
        properties += (f" inductance={piece.inductance * 1e12:g}p"
                       f" resistance={piece.resistance * 1e3:g}m")
    elif piece.kind == "transition":
        properties += f" cell={piece.cell}"
    else:
        properties += f" section={piece.section}"
    if piece.kind == "tee":
        properties += ' arms="' + " ".join(f"{arm:g}" for arm in piece.arms) + '"'
    elif piece.kind == "pad":
        properties += f" size={piece.size:g} feed={piece.feed:g}"
    elif piece.kind in ("line", "open", "short", "bend"):
        properties += f" length={piece.length:g}"
    if piece.kind not in ("short", *lna_design.GROUNDLESS):
        properties += f" ground={piece.ground}"
    properties += " lvs_ignore=short"
    return Instance(piece.name, f"x{piece.name}", symbol, properties, pins, order,
                    stub=piece.kind in STUBS)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_labels(design):
    """Refuse what xschem would net wrongly with the pieces as shorts."""
    where = design.path
    nets = design.nets()

    # xschem gives no error where it keeps two labelled nets apart, so a
    # piece across two of them is refused here.
    for piece in design.pieces:
        labels = {design.nodes[node].net for node in piece.nodes if node in design.nodes}
        if piece.kind == "short" and piece.ground in design.nodes:
            labels.add(design.nodes[piece.ground].net)
        if len(labels) > 1:
            raise SchematicError(f"{where}: piece {piece.name} joins the labelled nets "
                                 f"{' and '.join(sorted(labels))}, which xschem may keep apart "
                                 f"when the piece is a short")

    # Every node must reach its net's label through pieces.
    links = {name: set() for name in design.nodes}
    for piece in design.pieces:
        ends = list(piece.nodes) + ([piece.ground] if piece.kind == "short" else [])
        for node in ends:
            links.setdefault(node, set()).update(ends)
    for net, nodes in nets.items():
        reached = lna_design.reachable(links, net)
        apart = [node.name for node in nodes if node.name not in reached]
        if apart:
            raise SchematicError(f"{where}: nodes {', '.join(apart)} of net {net} reach node "
                                 f"{net} through no piece, so LVS would see a net of their own")


def property_grounds(design):
    """Ground nodes that some piece names by its ground property, not by a pin."""
    return {piece.ground for piece in design.pieces
            if piece.ground and piece.kind != "short"}


def check_names(design, instances):
    seen = {}
    for instance in instances:
        key = instance.netlist_name.lower()
        if key in seen:
            raise SchematicError(f"{design.path}: {seen[key]} and {instance.name} are both "
                                 f"{instance.netlist_name} in the netlist")
        seen[key] = instance.name
    ladders = [piece.ladder for piece in design.pieces]
    repeated = sorted({name for name in ladders if ladders.count(name) > 1})
    if repeated:
        raise SchematicError(f"{design.path}: pieces share the ladder names {', '.join(repeated)}")

    used = {name for instance in instances for _, name in instance.pins.values()}
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise SchematicError(f"{design.path}: ports {', '.join(missing)} are on no device "
                             f"or piece")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Columns count the steps from RFIN along shared nodes and plain nets, so
# the input chain is on the left and the output on the right. Within a
# column an instance sits near its neighbours in the column before, and
# each stub hangs below the instance it branches from.

def neighbours(instances):
    links = {instance.name: set() for instance in instances}
    for instance in instances:
        for other in instances:
            if other is instance:
                continue
            shared = set(instance.pins.values()) & set(other.pins.values())
            if any(name != GROUND for _, name in shared):
                links[instance.name].add(other.name)
    return links


def place(instances):
    links = neighbours(instances)
    by_name = {instance.name: instance for instance in instances}

    start = [instance for instance in instances
             if any(name == "RFIN" for _, name in instance.pins.values())]
    depth = {instance.name: 0 for instance in start}
    front = [instance.name for instance in start]
    while front:
        following = []
        for name in front:
            for other in sorted(links[name], key=lambda n: by_name[n].order):
                if other not in depth:
                    depth[other] = depth[name] + 1
                    following.append(other)
        front = following
    last = max(depth.values(), default=0)
    for instance in instances:
        instance.column = depth.get(instance.name, last + 1)
        if instance.stub and instance.name in depth:
            instance.column = max(instance.column - 1, 0)

    def centre(instance, column):
        rows = [by_name[other].row for other in links[instance.name]
                if by_name[other].column == column and not by_name[other].stub]
        return sum(rows) / len(rows) if rows else float("inf")

    columns = max(instance.column for instance in instances) + 1
    for column in range(columns):
        members = [instance for instance in instances
                   if instance.column == column and not instance.stub]
        members.sort(key=lambda instance: (centre(instance, column - 1), instance.order))
        stubs = [instance for instance in instances
                 if instance.column == column and instance.stub]
        stubs.sort(key=lambda instance: (centre(instance, column), instance.order))
        for row, instance in enumerate(members + stubs):
            instance.row = row

    # Pads in the right half face right.
    for instance in instances:
        if instance.symbol.reference == PIECE_SYMBOLS["pad"]:
            instance.flip = instance.column > (columns - 1) / 2


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Each node is a star of wires from its pins to one hub, each wire an L
# that leaves the pin away from its symbol, or straight where no L is free.
# xschem joins a pin or a wire end to any wire through that point, so no
# wire may pass through a point of another connection.

def on_segment(point, start, end):
    (px, py), (x0, y0), (x1, y1) = point, start, end
    if (x1 - x0) * (py - y0) != (y1 - y0) * (px - x0):
        return False
    return min(x0, x1) <= px <= max(x0, x1) and min(y0, y1) <= py <= max(y0, y1)


def inside(point, box):
    x, y = point
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def crosses(start, end, box):
    """Whether a segment enters a box (Liang-Barsky clipping)."""
    (x0, y0), (x1, y1) = start, end
    low, high = 0.0, 1.0
    for step, room in ((x0 - x1, x0 - box[0]), (x1 - x0, box[2] - x0),
                       (y0 - y1, y0 - box[1]), (y1 - y0, box[3] - y0)):
        if step == 0:
            if room < 0:
                return False
            continue
        ratio = room / step
        if step < 0:
            low = max(low, ratio)
        else:
            high = min(high, ratio)
        if low > high:
            return False
    return True


def snap(value):
    return GRID * round(value / GRID)


def candidates(centre):
    cx, cy = centre
    steps = range(-HUB_SEARCH, HUB_SEARCH + 1, GRID)
    found = sorted((dx * dx + dy * dy, dy, dx) for dx in steps for dy in steps)
    return [(cx + dx, cy + dy) for _, dy, dx in found]


def routes(pin, hub, sideways, straight):
    """Wire lists from PIN to HUB, the preferred first."""
    if pin == hub:
        return [[]]
    if pin[0] == hub[0] or pin[1] == hub[1]:
        return [[(pin, hub)]]
    across, along = (hub[0], pin[1]), (pin[0], hub[1])
    corners = [across, along] if sideways else [along, across]
    found = [[(pin, corner), (corner, hub)] for corner in corners]
    return found + ([[(pin, hub)]] if straight else [])


def untangle(wires):
    """The wires split at every end on them, each piece once."""
    ends = {point for wire in wires for point in wire}
    pieces = set()
    for start, end in wires:
        cuts = sorted((point for point in ends if on_segment(point, start, end)),
                      key=lambda point: (point[0] - start[0]) ** 2 + (point[1] - start[1]) ** 2)
        for first, second in zip(cuts, cuts[1:]):
            pieces.add(tuple(sorted((first, second))))
    return sorted(pieces)


class Wiring:
    def __init__(self, instances, fixed):
        self.frames = [({instance.point(pin) for pin in instance.pins}, instance.body(),
                        instance.box()) for instance in instances]
        self.points = {}
        self.segments = {}
        for instance in instances:
            for pin, key in instance.pins.items():
                self.points.setdefault(key, set()).add(instance.point(pin))
        for key, point in fixed:
            self.points.setdefault(key, set()).add(point)
        owners = {}
        for key, points in self.points.items():
            for point in points:
                if owners.setdefault(point, key) != key:
                    raise SchematicError(f"{key[1]} and {owners[point][1]} meet at {point}")

    def covers(self, start, end, near):
        # A wire keeps its clearance from every symbol but its own ends'.
        for pins, body, box in self.frames:
            yield crosses(start, end, body if near or start in pins or end in pins else box)

    def clear(self, path, points, segments, over):
        for start, end in path:
            if any(on_segment(point, start, end) for point in points):
                return False
            if any(on_segment(end, *segment) for segment in segments):
                return False
            if over < 2 and any(self.covers(start, end, over == 1)):
                return False
        return True

    def route(self, key, hub, pins, straight, over):
        points = [point for other, found in self.points.items() if other != key
                  for point in found]
        segments = [segment for other, found in self.segments.items() if other != key
                    for segment in found]
        if hub in points or any(on_segment(hub, *segment) for segment in segments):
            return None
        if hub not in pins and any(inside(hub, box) for _, _, box in self.frames):
            return None
        wires = []
        for pin, sideways in sorted(pins.items()):
            for path in routes(pin, hub, sideways, straight):
                if self.clear(path, points, segments, over):
                    wires += path
                    break
            else:
                return None
        return untangle(wires)

    def star(self, key, pins):
        """The hub and the wires that join PINS, each point mapped to sideways."""
        points = sorted(pins)
        centre = (snap(sum(x for x, _ in points) / len(points)),
                  snap(sum(y for _, y in points) / len(points)))
        hubs = points + candidates(centre) if len(points) <= 2 else candidates(centre)

        # Wires near symbols, then straight ones, then wires over symbols
        for straight, over in ((False, 0), (False, 1), (True, 1), (True, 2)):
            for hub in hubs:
                wires = self.route(key, hub, pins, straight, over)
                if wires is not None:
                    self.points[key].add(hub)
                    self.points[key].update(point for wire in wires for point in wire)
                    self.segments[key] = wires
                    return hub, wires
        raise SchematicError(f"no free point to join the pins of {key[1]} near {centre}")


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return Path(path).as_posix()


def schematic(design):
    check_labels(design)
    instances = [device_instance(design, device, order)
                 for order, device in enumerate(design.devices)]
    instances += [piece_instance(design, piece, len(instances) + order)
                  for order, piece in enumerate(design.pieces)]
    check_names(design, instances)
    place(instances)

    # Plain-net ports in the left margin
    plain_ports = [port for port in PORTS if port not in design.nodes]
    margin = [(("net", port), (MARGIN_X, index * MARGIN_PITCH))
              for index, port in enumerate(plain_ports)]
    wiring = Wiring(instances, margin)

    labels = []
    wires = []
    grounds = property_grounds(design)
    for name, node in design.nodes.items():
        key = ("node", name)
        pins = {instance.point(pin): instance.sideways(pin) for instance in instances
                for pin, target in instance.pins.items() if target == key}
        if not pins:
            continue
        hub, star = wiring.star(key, pins)
        wires += star
        if name == node.net:
            labels.append(("iopin" if name in PORTS else "lab_pin", name, hub, False))
        elif name in grounds:
            labels.append(("lab_pin", name, hub, False, " lvs_ignore=open"))
    for port, (_, point) in zip(plain_ports, margin):
        labels.append(("iopin", port, point, False))
    for instance in instances:
        for pin, (kind, name) in instance.pins.items():
            if kind == "net":
                point = instance.point(pin)
                labels.append(("lab_pin", name, point, point[0] > instance.origin[0]))

    lines = [*xschem.HEAD,
             f"T {{lna24, generated by {GENERATOR} from {shown(design.path)}}} "
             f"{MARGIN_X} {TITLE_Y} 0 0 0.4 0.4 {{}}"]
    for (x0, y0), (x1, y1) in wires:
        lines.append(f"N {x0} {y0} {x1} {y1} {{}}")

    # Ports first, in the symbol's pin order
    labels.sort(key=lambda label: (0, PORTS.index(label[1])) if label[0] == "iopin" else (1, 0))
    count = {"iopin": 0, "lab_pin": 0}
    for symbol, net, (x, y), flip, *extra in labels:
        count[symbol] += 1
        prefix = "p" if symbol == "iopin" else "l"
        lines.append(f"C {{{symbol}.sym}} {x} {y} 0 {int(flip)} "
                     f"{{name={prefix}{count[symbol]} lab={net}{''.join(extra)}}}")
    for instance in instances:
        x, y = instance.origin
        properties = " ".join(filter(None, (f"name={instance.name}", instance.properties)))
        lines.append(f"C {{{instance.symbol.reference}}} {x} {y} 0 {int(instance.flip)} "
                     f"{{{properties}}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("design", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        design = lna_design.load(args.design)
        text = schematic(design)
    except (DesignError, SchematicError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}: {len(design.devices)} devices and {len(design.pieces)} pieces")
    return 0


if __name__ == "__main__":
    sys.exit(main())

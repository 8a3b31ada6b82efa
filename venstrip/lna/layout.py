# ============================================================================
# layout.py    the LNA laid out whole, KLayout
# ============================================================================
"""python -m venstrip.lna.layout design/lna24.toml [--build build]

Draws lna24 from the design file: the line pieces as the library's cells,
each line built at its own length through the library's Magic generator,
the device cells and the kit devices from their GDS, and the wiring, the
ground returns, the guard ring and the pads' ports drawn here. KLayout
assembles the cells because both kinds of GDS go in as they are: Magic's
line cells and KLayout's device cells, with no cell redrawn. Writes
build/gds/lna24.gds and the line map build/lna24/line_map.toml.

Lengths are in um in the plan and in nm in the GDS. The origin is the
middle of Q1's emitter ring; RFIN is to the east, RFOUT to the north, the
emitter line to the west and the DC pads to the south."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from venstrip import tomlfile
from venstrip.cells import build as cell_build
from venstrip.cells import hbt_pair as hbt_cells
from venstrip.cells import mirror as mirror_cells
from venstrip.cells.rules import RuleError
from venstrip.lines import itf, via_stack
from venstrip.lna import design as lna_design

NAME = "lna24"
GENERATOR = "venstrip.lna.layout"
RFLIB = Path("design/rflib.toml")
GRID = 5                       # nm
NM = 1000                      # nm in one um


class LayoutError(ValueError):
    """A design that this generator cannot draw as given."""


# ----------------------------------------------------------------------------
# Via rules
# ----------------------------------------------------------------------------
# SG13G2 Layout Rules, Sections 5.14 to 5.24, in nm: cut size, the space
# between cuts in an array, and the larger enclosure of the two metals,
# kept on every side.

@dataclass(frozen=True)
class Cut:
    layer: str
    below: str
    above: str
    size: int
    space: int
    enclosure: int


CUTS = {
    "Cont":    Cut("Cont",    "Activ",     "Metal1",    160, 200, 70),
    "Via1":    Cut("Via1",    "Metal1",    "Metal2",    190, 290, 50),
    "Via2":    Cut("Via2",    "Metal2",    "Metal3",    190, 290, 50),
    "Via3":    Cut("Via3",    "Metal3",    "Metal4",    190, 290, 50),
    "Via4":    Cut("Via4",    "Metal4",    "Metal5",    190, 290, 50),
    "TopVia1": Cut("TopVia1", "Metal5",    "TopMetal1", 420, 420, 420),
    "TopVia2": Cut("TopVia2", "TopMetal1", "TopMetal2", 900, 1_060, 500),
}
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUT_ABOVE = {cut.below: cut for cut in CUTS.values() if cut.below in STACK}


def snap(value_um, what="coordinate"):
    """um to nm, which must lie on the 5 nm grid."""
    scaled = round(value_um * NM)
    if abs(value_um * NM - scaled) > 1e-3 or scaled % GRID:
        raise LayoutError(f"{what} {value_um} um is off the 5 nm grid")
    return scaled


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

class Canvas:
    """The top cell, with boxes, cuts, labels and placed library cells."""

    def __init__(self, build):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(NAME)
        self.build = build
        self.numbers = hbt_cells.layer_numbers()
        self.cells = {}

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.numbers:
            raise LayoutError(f"the kit's layer table has no {key}")
        number, datatype = self.numbers[key]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {layer} box at ({x0}, {y0}, {x1}, {y1})")
        self.top.shapes(self.layer(layer)).insert(box)

    def label(self, text, layer, x, y):
        self.top.shapes(self.layer(layer, "text")).insert(db.Text(text, snap(x), snap(y)))
        self.top.shapes(self.layer(layer, "pin")).insert(
            db.Box(snap(x) - 500, snap(y) - 500, snap(x) + 500, snap(y) + 500))

    def cuts(self, name, x0, y0, x1, y1):
        """An array of CUTS[name] filling the rectangle that both metals cover."""
        cut = CUTS[name]
        left, bottom, right, top = (snap(v) for v in (min(x0, x1), min(y0, y1),
                                                      max(x0, x1), max(y0, y1)))
        pitch = cut.size + cut.space
        room_x = right - left - 2 * cut.enclosure
        room_y = top - bottom - 2 * cut.enclosure
        if room_x < cut.size or room_y < cut.size:
            raise LayoutError(f"no {name} fits in ({x0}, {y0}, {x1}, {y1})")
        columns = (room_x - cut.size) // pitch + 1
        rows = (room_y - cut.size) // pitch + 1
        start_x = left + (right - left - (columns - 1) * pitch - cut.size) // 2 // GRID * GRID
        start_y = bottom + (top - bottom - (rows - 1) * pitch - cut.size) // 2 // GRID * GRID
        shapes = self.top.shapes(self.layer(name))
        for i in range(columns):
            for j in range(rows):
                x, y = start_x + i * pitch, start_y + j * pitch
                shapes.insert(db.Box(x, y, x + cut.size, y + cut.size))

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Every metal from BOTTOM to TOP over the rectangle, with the cuts between."""
        first, last = STACK.index(bottom), STACK.index(top)
        if first > last:
            raise LayoutError(f"a stack from {bottom} up to {top}")
        for metal in STACK[first:last + 1]:
            self.box(metal, x0, y0, x1, y1)
        for metal in STACK[first:last]:
            self.cuts(CUT_ABOVE[metal].layer, x0, y0, x1, y1)

    # ------------------------------------------------------------------------
    # Library cells
    # ------------------------------------------------------------------------

    def cell(self, name):
        """The cell of build/gds/NAME.gds, copied in once, with its labels taken out.

        Only the top cell's labels name nets: a subcell's S or VCC would
        otherwise join unrelated nets of the same name in the extraction.
        """
        if name in self.cells:
            return self.cells[name]
        path = self.build / "gds" / f"{name}.gds"
        if not path.is_file():
            raise LayoutError(f"no {path}; build the library's cells first")
        source = db.Layout()
        source.read(str(path))
        tops = [cell for cell in source.top_cells() if cell.name == name]
        if len(tops) != 1:
            raise LayoutError(f"{path} has no top cell {name}")
        if abs(source.dbu - self.layout.dbu) > 1e-12:
            raise LayoutError(f"{path} has a database unit of {source.dbu} um")
        target = self.layout.create_cell(name)
        target.copy_tree(tops[0])
        for index in self.layout.layer_indexes():
            if self.layout.get_info(index).datatype == 25:
                for cell_index in [target.cell_index()] + list(target.called_cells()):
                    self.layout.cell(cell_index).shapes(index).clear()
        self.cells[name] = target
        return target

    def place(self, name, rotation, local, at, flipped=False):
        """Places NAME turned by ROTATION quarter turns with its point LOCAL on AT (um).

        FLIPPED mirrors the cell in its x axis before the turn.
        """
        cell = self.cell(name)
        turn = db.Trans(rotation, flipped, 0, 0)
        moved = turn * db.Point(snap(local[0]), snap(local[1]))
        trans = db.Trans(rotation, flipped, snap(at[0]) - moved.x, snap(at[1]) - moved.y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ----------------------------------------------------------------------------
# Directions and ports
# ----------------------------------------------------------------------------
# A port is a point on a cell's outline and the direction that leads out of
# the cell there. Turning a cell by quarter turns turns both.

EAST, NORTH, WEST, SOUTH = (1, 0), (0, 1), (-1, 0), (0, -1)


def turned(vector, rotation):
    x, y = vector
    for _ in range(rotation % 4):
        x, y = -y, x
    return (x, y)


def rotation_for(local, wanted):
    for rotation in range(4):
        if turned(local, rotation) == wanted:
            return rotation
    raise LayoutError(f"no quarter turn takes {local} to {wanted}")


def moved(point, direction, distance):
    return (point[0] + direction[0] * distance, point[1] + direction[1] * distance)


def opposite(direction):
    return (-direction[0], -direction[1])


# ----------------------------------------------------------------------------
# Library entries
# ----------------------------------------------------------------------------

def rflib_entries(path=RFLIB):
    """{cell name: [[cell]] entry} of the line library's design file."""
    try:
        raw = tomlfile.read(path, LayoutError)
    except FileNotFoundError:
        raise LayoutError(f"no {path}") from None
    return {entry["name"]: entry for entry in raw.get("cell", []) if isinstance(entry, dict)}


def entry_of(entries, name, what):
    if name not in entries:
        raise LayoutError(f"{what} names cell {name!r}, which {RFLIB} does not hold")
    return entries[name]


def width_of(entry):
    """Whole width of a cross-section entry: signal, both gaps and both grounds."""
    return entry["signal_width"] + 2 * entry["gap"] + 2 * entry["ground_width"]


@dataclass(frozen=True)
class Port:
    point: tuple               # um, in the cell's own frame
    out: tuple                 # direction that leads out of the cell


def ports_of(entry, length=None):
    """Ports of a library cell of kind swcpw, transition, tee or gsg_pad, by node key."""
    kind = entry["kind"]
    if kind == "swcpw":
        width = width_of(entry)
        return {"a": Port((0, width / 2), WEST), "b": Port((length, width / 2), EAST)}
    if kind == "transition":
        width = width_of(entry)
        return {"a": Port((0, width / 2), WEST),
                "b": Port((entry["landing_length"], width / 2), EAST)}
    if kind == "tee":
        width = width_of(entry)
        a, b, c = entry["arms"]
        return {"a": Port((0, width / 2), WEST), "b": Port((a + b, width / 2), EAST),
                "c": Port((a, width / 2 + c), NORTH)}
    if kind == "gsg_pad":
        middle = entry["pitch"] + entry["size"] / 2
        return {"a": Port((entry["size"] / 2, middle), WEST),
                "b": Port((entry["size"] + entry["feed"], middle), EAST)}
    raise LayoutError(f"cell {entry['name']} of kind {kind} is no line piece")


# ----------------------------------------------------------------------------
# Line cells at the design's lengths
# ----------------------------------------------------------------------------
# Every line piece is the library's cell of its section, drawn by the same
# generator and Magic at the piece's own length. A length that the
# generator refuses stops here, and nothing shorter is drawn.

LINE_KINDS = ("line", "open", "short")


def line_cell_name(piece):
    return f"{NAME}_{piece.name.lower()}"


def line_entries(design, entries):
    result = []
    for piece in design.pieces:
        if piece.kind not in LINE_KINDS:
            continue
        section = entry_of(entries, design.sections[piece.section], f"section {piece.section}")
        if section.get("kind") != "swcpw":
            raise LayoutError(f"piece {piece.name}: section cell {section['name']} is no swcpw")
        entry = dict(section, name=line_cell_name(piece), length=piece.length)
        result.append(entry)
    return result


def build_lines(design, entries, build):
    """Builds each line piece's cell through Magic, unless its script is unchanged."""
    try:
        drawings = cell_build.drawings(line_entries(design, entries))
    except cell_build.DesignError as error:
        raise LayoutError(f"a line cannot be drawn at its length: {error}") from None
    for drawing in drawings:
        tcl = build / "tcl" / f"{drawing.name}.tcl"
        gds = build / "gds" / f"{drawing.name}.gds"
        fresh = cell_build.magic.script(drawing, cell_build.GENERATOR)
        if gds.is_file() and tcl.is_file() and tcl.read_text() == fresh:
            continue
        cell_build.build_cell(drawing, build)


# ----------------------------------------------------------------------------
# Line map
# ----------------------------------------------------------------------------

@dataclass
class LineMap:
    """What the generator drew: pieces, nodes, terminals and returns, in um."""
    nodes: dict = field(default_factory=dict)        # node: (x, y)
    pieces: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)          # port: (x, y)

    def node(self, name, point):
        point = (round(point[0], 3), round(point[1], 3))
        if name in self.nodes and self.nodes[name] != point:
            raise LayoutError(f"node {name} drawn at {self.nodes[name]} and at {point}")
        self.nodes[name] = point

    def piece(self, piece, cell, length, ends, rotation):
        for node, point in ends.items():
            self.node(node, point)
        self.pieces.append({"name": piece.name, "kind": piece.kind, "cell": cell,
                            "section": piece.section, "length_um": length,
                            "ends": {node: list(point) for node, point in ends.items()},
                            "rotation_deg": 90 * rotation})

    def terminal(self, device, pin, node, point):
        self.terminals.append({"device": device, "pin": pin, "node": node,
                               "at": [round(point[0], 3), round(point[1], 3)]})


# ----------------------------------------------------------------------------
# Returns and wires
# ----------------------------------------------------------------------------
# A ground piece or a wire is the straps that the generator draws for it:
# one or more paths side by side, each a chain of straps. A strap's partial
# self-inductance is that of one bar spanning its metals, and its
# resistance that of the metals side by side at their typical sheet
# resistance. The paths are taken as independent, with no mutual
# inductance, and the vias between metals are left out.

@dataclass(frozen=True)
class Strap:
    metals: tuple
    length: float              # um along the current
    width: float               # um across it


@dataclass(frozen=True)
class Return:
    name: str
    kind: str                  # "ground" or "wire"
    ends: tuple                # the two nodes
    paths: tuple               # each a tuple of Straps in series


def strap_values(strap, stack):
    """(henry, ohm) of one strap on the kit's stack."""
    try:
        layers = [stack.conductor(metal) for metal in strap.metals]
    except itf.ItfError as error:
        raise LayoutError(str(error)) from None
    if strap.length <= 0 or strap.width <= 0:
        raise LayoutError(f"a strap of {strap.length} by {strap.width} um")
    depth = max(layer.top for layer in layers) - min(layer.bottom for layer in layers)
    try:
        henry = via_stack.bar_inductance(strap.width * 1e-6, depth, strap.length * 1e-6)
    except via_stack.StackError as error:
        raise LayoutError(str(error)) from None
    ohm = 1 / sum(strap.width / (layer.sheet * strap.length) for layer in layers)
    return henry, ohm


def return_values(item, stack):
    """(henry, ohm) of a Return: straps in series along a path, paths side by side."""
    if not item.paths or not all(item.paths):
        raise LayoutError(f"{item.name} has no strap")
    henries, ohms = [], []
    for path in item.paths:
        values = [strap_values(strap, stack) for strap in path]
        henries.append(sum(h for h, _ in values))
        ohms.append(sum(r for _, r in values))
    return 1 / sum(1 / h for h in henries), 1 / sum(1 / r for r in ohms)


RETURN_TOLERANCE = 0.02        # design file's value against the drawing, relative


def check_returns(design, drawn, stack):
    """Each ground piece and wire of the design file against the one drawn.

    Returns {name: (pH, mohm)} as drawn; a piece that is not drawn, is
    drawn between other nodes, or whose values are off stops the generator.
    """
    pieces = {piece.name: piece for piece in design.pieces if piece.kind in lna_design.GROUNDLESS}
    found, errors = {}, []
    for item in drawn:
        henry, ohm = return_values(item, stack)
        found[item.name] = (henry * 1e12, ohm * 1e3)
        piece = pieces.get(item.name)
        if piece is None:
            errors.append(f"{item.name} is drawn between {' and '.join(item.ends)} but the "
                          f"design file has no {item.kind} piece of that name")
            continue
        if piece.kind != item.kind or set(piece.nodes) != set(item.ends):
            errors.append(f"{item.name} is drawn as a {item.kind} between "
                          f"{' and '.join(item.ends)}, the design file has a {piece.kind} "
                          f"between {' and '.join(piece.nodes)}")
            continue
        for what, drawn_value, given in (("inductance", henry, piece.inductance),
                                         ("resistance", ohm, piece.resistance)):
            if abs(given - drawn_value) > RETURN_TOLERANCE * drawn_value:
                unit, scale = ("pH", 1e12) if what == "inductance" else ("mohm", 1e3)
                errors.append(f"{item.name}: the design file gives {given * scale:.3g} {unit} "
                              f"of {what}, the drawing {drawn_value * scale:.3g} {unit}")
    for name in sorted(set(pieces) - {item.name for item in drawn}):
        errors.append(f"{name} is a {pieces[name].kind} piece of the design file that the "
                      f"layout does not draw")
    if errors:
        raise LayoutError("the returns and wires differ from the design file:\n  "
                          + "\n  ".join(errors))
    return found


# ----------------------------------------------------------------------------
# Placing pieces
# ----------------------------------------------------------------------------

class Plan:
    """Places the design's pieces end to end and records them in the line map."""

    def __init__(self, design, entries, canvas):
        self.design = design
        self.entries = entries
        self.canvas = canvas
        self.map = LineMap()
        self.returns = []
        self.placed = {}

    def strap(self, name, kind, ends, *paths):
        """Records the straps drawn for ground piece or wire NAME between ENDS."""
        self.returns.append(Return(name, kind, tuple(ends), tuple(tuple(path) for path in paths)))

    def ground_of(self, name):
        return self.design.piece(name).ground

    def pin(self, name, pin, point):
        """Records where device NAME's PIN is wired, on the node that the design file gives it."""
        entry = device(self, name)
        if pin not in entry.pins:
            raise LayoutError(f"device {name} has no pin {pin}")
        self.map.terminal(name, pin, entry.pins[pin], point)

    def ports(self, piece):
        if piece.kind in LINE_KINDS:
            section = self.entries[self.design.sections[piece.section]]
            return line_cell_name(piece), ports_of(section, piece.length)
        entry = entry_of(self.entries, piece.cell, f"piece {piece.name}")
        drawn = {"tee": ("arms", piece.arms), "pad": ("feed", piece.feed)}.get(piece.kind)
        if drawn:
            key, given = drawn
            held = entry.get(key)
            held = tuple(held) if isinstance(held, list) else held
            if held != given:
                raise LayoutError(f"piece {piece.name}: {key} {given} in the design file, but cell "
                                  f"{piece.cell} is drawn with {held}; the generator draws no "
                                  f"other {piece.kind}")
        if piece.kind == "pad" and entry.get("size") != piece.size:
            raise LayoutError(f"piece {piece.name}: size {piece.size:g} in the design file, but "
                              f"cell {piece.cell} is drawn with {entry.get('size')}")
        return piece.cell, ports_of(entry)

    def attach(self, name, node, at, out):
        """Places piece NAME with its end on NODE at AT, leading out of it along OUT.

        Returns {node: (point, direction out of the piece)} of every end.
        """
        piece = self.design.piece(name)
        cell, ports = self.ports(piece)
        keys = lna_design.PIECE_NODES[piece.kind]
        by_node = dict(zip(piece.nodes, keys))
        if node not in by_node:
            raise LayoutError(f"piece {name} has no end on node {node}")
        anchor = ports[by_node[node]]
        rotation = rotation_for(anchor.out, out)
        trans = self.canvas.place(cell, rotation, anchor.point, at)
        self.placed[name] = (self.canvas.cell(cell), trans)
        ends = {}
        for key, port in ports.items():
            offset = (port.point[0] - anchor.point[0], port.point[1] - anchor.point[1])
            dx, dy = turned(offset, rotation)
            ends[key] = ((at[0] + dx, at[1] + dy), turned(port.out, rotation))
        named = {}
        for piece_node, key in zip(piece.nodes, keys):
            named[piece_node] = ends[key]
        if piece.kind == "short":
            named["far"] = ends["b"]
        length = {"tee": sum(piece.arms), "pad": piece.feed}.get(piece.kind, piece.length)
        self.map.piece(piece, cell, length,
                       {n: p for n, (p, _) in named.items() if n != "far"}, rotation)
        return named


# ----------------------------------------------------------------------------
# Q1's hub
# ----------------------------------------------------------------------------
# hbt_pair is placed with the middle of its emitter ring at the origin. The
# wiring below is drawn for the cell as venstrip.cells.hbt_pair draws six
# RF PCells of one emitter and the reference; a cell of another outline
# stops the generator. In that frame the emitter bars (E_RF) are Metal3 from
# x = -24.025 to 24.025 at y = -0.785 to 0.77, joined round QREF by a ring
# down to y = -2.285, the base bus (B_RF) Metal2 from x = -24.075 to 24.075
# at y = -5.05 to -4.05, the collector bus (C_RF) Metal2 at y = 4.5 to 5.5,
# C_REF Metal2 over it and B_REF under the base bus, both 1.85 um wide, the
# VSS strap Metal4 at y = -0.785 to 0.77 and the ties' Metal1 to Metal4 at
# |x| = 27.6 to 28.6.

HBT_OFFSET = (-26.45, 0.0)
HBT_BOX = (-2.3, -6.55, 55.2, 7.0)         # the cell's own outline
BUS_END = 24.075               # |x| of the base bus's ends
COLLECTOR_END = 24.025         # |x| of the collector bus's ends
LANDING_X = 29.2               # |x| of the emitter and base transitions' pins
CHANNEL = 14.9                 # |x| of the TopMetal2 tongue, under TopMetal2's slit width
RAIL = (77.5, 90.0)            # the series section's grounds, from its middle
RAIL_WIDTH = RAIL[1] - RAIL[0]
TOP = ("TopMetal2",)
TONGUE_TOP = 1.7
COLLECTOR_Y = 95.0             # V_col's pin, 5 um past the rails of TL_e and TL_b
EMITTER_Y = -5.5               # TL_e's centre line, level with the emitter's plate


def check_cell_box(canvas, name, expected):
    box = canvas.cell(name).dbbox()
    found = (box.left, box.bottom, box.right, box.top)
    if any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise LayoutError(f"{name} spans {found}, and its wiring here is drawn for {expected}; "
                          f"redraw the hub in {GENERATOR}")


def hub(plan):
    canvas = plan.canvas
    check_cell_box(canvas, "hbt_pair", HBT_BOX)
    canvas.place("hbt_pair", 0, (0, 0), HBT_OFFSET)

    # Emitter: from the bottom of the ring around QREF, where both sides
    # meet, on Metal3 to Metal5 under the ring and west to V_emit's landing.
    # Metal5 stops short of the REF strap.
    canvas.box("Metal3", -2.4, EMITTER_Y - 3.0, 2.4, -2.2)
    canvas.box("Metal3", -LANDING_X - 0.5, EMITTER_Y - 3.0, 2.4, EMITTER_Y + 3.0)
    canvas.box("Metal4", -LANDING_X - 0.5, EMITTER_Y - 3.0, 2.4, EMITTER_Y + 3.0)
    canvas.cuts("Via3", -LANDING_X, EMITTER_Y - 3.0, 2.4, EMITTER_Y + 3.0)
    canvas.box("Metal5", -LANDING_X - 0.5, EMITTER_Y - 3.0, -1.0, EMITTER_Y + 3.0)
    canvas.cuts("Via4", -LANDING_X, EMITTER_Y - 3.0, -1.0, EMITTER_Y + 3.0)

    # Base: the base bus's east end to V_base's Metal2 landing, Metal2 and
    # Metal3. The bus is widened on Metal2 under the emitter's plate either
    # side of B_REF, so the far PCells see less base resistance.
    canvas.box("Metal2", BUS_END - 0.375, -5.05, LANDING_X + 0.5, -2.5)
    canvas.box("Metal3", BUS_END + 0.425, -5.05, LANDING_X + 0.5, -2.5)
    canvas.cuts("Via2", BUS_END + 0.425, -5.05, LANDING_X, -2.5)
    canvas.box("Metal2", -BUS_END, -6.05, -1.6, -5.05)
    canvas.box("Metal2", 1.6, -6.05, BUS_END, -5.05)

    # Collector: stacks from the collector bus up to TopMetal1 either side of
    # C_REF, and the TopMetal1 wire north to V_col's landing
    for x0, x1 in ((-COLLECTOR_END, -2.5), (2.5, COLLECTOR_END)):
        canvas.stack("Metal2", "Metal5", x0, 4.5, x1, 10.5)
        canvas.cuts("TopVia1", x0, 4.5, x1, 10.5)
    canvas.box("TopMetal1", -COLLECTOR_END, 4.5, COLLECTOR_END, 10.5)
    canvas.box("TopMetal1", -6.0, 10.0, 6.0, COLLECTOR_Y + 6.0)

    # REF: C_REF on Metal5 over the cell, and B_REF on Metal2 under the
    # emitter's plate, both to the mirror's own REF wiring
    canvas.stack("Metal2", "Metal5", -0.925, 6.2, 0.925, 7.0)
    canvas.box("Metal5", -0.6, -11.5, 0.6, 7.0)
    canvas.box("Metal2", -0.6, -10.0, 0.6, -5.75)

    # Q1's VSS strap up to the TopMetal2 ground that reaches in from the south
    for x0, x1 in ((-8.0, -3.0), (3.0, 8.0)):
        canvas.stack("Metal4", "Metal5", x0, -0.785, x1, 0.77)
        canvas.cuts("TopVia1", x0, -0.785, x1, 0.77)
        canvas.box("TopMetal1", x0, -1.2, x1, 1.2)
        canvas.cuts("TopVia2", x0, -1.2, x1, 1.2)

    plan.strap("W_emit", "wire", ("emit_land", "emit"),
               [Strap(("Metal3", "Metal4"), -2.285 - EMITTER_Y, 4.8),
                Strap(("Metal3", "Metal4", "Metal5"), LANDING_X, 6.0)])
    plan.strap("W_base", "wire", ("base_land", "BASE"),
               [Strap(("Metal2", "Metal3"), LANDING_X - BUS_END, 2.55)])
    plan.strap("W_col", "wire", ("col_land", "col"),
               [Strap(("TopMetal1",), COLLECTOR_Y - 7.5, 12.0)])
    for pin, point in (("C_RF", (0.0, 5.0)), ("B_RF", (BUS_END, -4.55)),
                       ("E_RF", (0.0, -1.8)),
                       ("C_REF", (0.0, 6.6)), ("B_REF", (0.0, -6.15)), ("VSS", (5.5, 0.0))):
        plan.pin("Q1", pin, point)

    # Pieces at the hub
    emit = plan.attach("V_emit", "emit_land", (-LANDING_X, EMITTER_Y), EAST)
    base = plan.attach("V_base", "base_land", (LANDING_X, 0), WEST)
    col = plan.attach("V_col", "col_land", (0, COLLECTOR_Y), SOUTH)
    return emit, base, col


# ----------------------------------------------------------------------------
# Runs of line
# ----------------------------------------------------------------------------

def follow(plan, name, node, ends):
    """Places piece NAME on the end of NODE in ENDS, the end that another piece left."""
    at, leaving = ends[node]
    return plan.attach(name, node, at, opposite(leaving))


def mim_cell(device):
    return f"mim_{device.width:g}x{device.length:g}".replace(".", "p")


def rppd_cell(device):
    return f"rppd_{device.width:g}x{device.length:g}".replace(".", "p")


def device(plan, name):
    return plan.design.device(name)


# ----------------------------------------------------------------------------
# Series capacitors between two transitions
# ----------------------------------------------------------------------------
# C_in and C_dc stand in the signal's break between two transitions, the
# bottom plate (Metal5) joined to one landing and the top plate (TopMetal1)
# to the other by 6 um bridges. A landing of another net keeps TopMetal1's
# 1.64 um from the top plate, which lies 0.39 um inside the MIM.

PLATE_CLEARANCE = 1.5          # MIM edge to a landing whose TopMetal1 is another net
PLATE_TOUCH = 1.0              # MIM edge to the landing of the top plate's own net
BRIDGE = 3.0                   # half width of a bridge


def series_cap(plan, name, start, direction, first_metal):
    """Places device NAME past a landing at START along DIRECTION; returns the far pin."""
    entry = device(plan, name)
    canvas = plan.canvas
    side = entry.width
    near = PLATE_CLEARANCE if first_metal == "Metal5" else PLATE_TOUCH
    far = PLATE_TOUCH if first_metal == "Metal5" else PLATE_CLEARANCE
    second_metal = "TopMetal1" if first_metal == "Metal5" else "Metal5"
    edge = moved(start, direction, near)
    across = turned(direction, 1)
    corner = moved(moved(edge, across, -side / 2), direction, 0)
    # the MIM's own frame: (0, 0) to (side, side)
    x0 = min(corner[0], corner[0] + direction[0] * side + across[0] * side)
    y0 = min(corner[1], corner[1] + direction[1] * side + across[1] * side)
    canvas.place(mim_cell(entry), 0, (0, 0), (x0, y0))
    end = moved(edge, direction, side + far)
    plates = {"Metal5": "MINUS", "TopMetal1": "PLUS"}
    plan.pin(name, plates[first_metal], edge)
    plan.pin(name, plates[second_metal], moved(end, direction, -far))
    for metal, a, b in ((first_metal, start, edge),
                        (second_metal, moved(end, direction, -far), end)):
        a0, b0 = moved(a, direction, -1.0), moved(b, direction, 1.0)
        lo, hi = moved(a0, across, -BRIDGE), moved(b0, across, BRIDGE)
        canvas.box(metal, lo[0], lo[1], hi[0], hi[1])
    return end


def rails(plan, start, end, direction, section="series"):
    """A section's two TopMetal2 grounds from START to END, across a break in the signal.

    Returns the grounds' width.
    """
    entry = plan.entries[plan.design.sections[section]]
    inner = entry["signal_width"] / 2 + entry["gap"]
    outer = inner + entry["ground_width"]
    across = turned(direction, 1)
    for sign in (1, -1):
        a = moved(start, across, sign * inner)
        b = moved(end, across, sign * outer)
        plan.canvas.box("TopMetal2", a[0], a[1], b[0], b[1])
    return outer - inner


def dc_block(plan, name, ground, transitions, start, direction, first_metal):
    """Series capacitor NAME in the signal's break, with the rails across it as GROUND.

    TRANSITIONS are the two pieces either side, whose ground nodes GROUND joins.
    """
    end = series_cap(plan, name, start, direction, first_metal)
    width = rails(plan, start, end, direction)
    gap = abs(end[0] - start[0]) + abs(end[1] - start[1])
    rail = [Strap(TOP, gap, width)]
    plan.strap(ground, "ground", tuple(plan.ground_of(piece) for piece in transitions),
               rail, rail)
    return end


# ----------------------------------------------------------------------------
# The LNA
# ----------------------------------------------------------------------------

SHORT_LENGTH = 10.0            # TopMetal2 across a shorted stub's end, along the line


def input_run(plan, base):
    """TL_b, T_in with ST_in and C_bias, TL_in, C_in and the RFIN pad, to the east."""
    canvas = plan.canvas
    ends = follow(plan, "TL_b", "base_line", base)
    tee = follow(plan, "T_in", "t_in_b", ends)

    stub = follow(plan, "ST_in", "t_in_c", tee)
    cap = follow(plan, "V_bias_cap", "bias_line", stub)
    pin, leaving = cap["bias_cap"]
    entry = device(plan, "C_bias")
    top = moved(pin, leaving, PLATE_TOUCH)
    corner = (top[0] - entry.width / 2, top[1] - entry.width)
    canvas.place(mim_cell(entry), 0, (0, 0), corner)
    plan.pin("C_bias", "PLUS", top)
    plan.pin("C_bias", "MINUS", (pin[0], corner[1]))
    canvas.box("TopMetal1", pin[0] - BRIDGE, top[1] - 1.0, pin[0] + BRIDGE, pin[1] + 1.0)
    bias_end = (pin[0], pin[1] + 1.0)
    # C_bias's bottom plate to a TopMetal2 bar across the ends of ST_in's grounds
    section = plan.entries[plan.design.sections["stub"]]
    half = width_of(section) / 2
    inner = half - section["ground_width"]
    bottom = corner[1]
    bar = (bottom - 12.0, bottom - 2.0)
    canvas.box("Metal5", pin[0] - 15.0, bar[0], pin[0] + 15.0, bottom + 0.3)
    canvas.cuts("TopVia1", pin[0] - 15.0, bar[0], pin[0] + 15.0, bar[1] - 1.0)
    canvas.box("TopMetal1", pin[0] - 15.0, bar[0], pin[0] + 15.0, bar[1] - 1.0)
    canvas.cuts("TopVia2", pin[0] - 15.0, bar[0], pin[0] + 15.0, bar[1] - 1.0)
    canvas.box("TopMetal2", pin[0] - half, bar[0], pin[0] + half, bar[1])
    for sign in (1, -1):
        canvas.box("TopMetal2", pin[0] + sign * inner, bar[0], pin[0] + sign * half, pin[1])
    down = pin[1] - (bar[0] + bar[1]) / 2
    across = (inner + half) / 2 - 15.0
    path = [Strap(TOP, down, section["ground_width"]), Strap(TOP, across, bar[1] - bar[0])]
    plan.strap("G_bias", "ground", (entry.pins["MINUS"], plan.ground_of("V_bias_cap")), path, path)

    ends = follow(plan, "TL_in", "t_in_a", tee)
    ends = follow(plan, "V_in", "in_line", ends)
    start, leaving = ends["in"]
    end = dc_block(plan, "C_in", "G_in", ("V_in_feed", "V_in"), start, leaving, "Metal5")
    ends = plan.attach("V_in_feed", "in_feed", end, opposite(leaving))
    follow(plan, "P_in", "in_pad", ends)
    return bias_end


def output_run(plan, col):
    """T_c with ST_c and C_dec, TL_out, C_dc and the RFOUT pad, to the north."""
    ends = follow(plan, "TL_c", "col_line", col)
    tee = follow(plan, "T_c", "col_tee", ends)
    stub = follow(plan, "ST_c", "t_c_c", tee)
    ends = follow(plan, "TL_out", "t_c_b", tee)
    ends = follow(plan, "V_out", "out_line", ends)
    start, leaving = ends["out"]
    end = dc_block(plan, "C_dc", "G_out", ("V_out", "V_out_feed"), start, leaving, "TopMetal1")
    ends = plan.attach("V_out_feed", "out_feed", end, opposite(leaving))
    follow(plan, "P_out", "out_pad", ends)
    return stub


def emitter_run(plan, emit):
    """TL_e to the west, shorted at its far end across both gaps."""
    ends = follow(plan, "TL_e", "emit_line", emit)
    far, leaving = ends["far"]
    section = plan.entries[plan.design.sections[plan.design.piece("TL_e").section]]
    half = width_of(section) / 2
    across = turned(leaving, 1)
    a = moved(far, across, -half)
    b = moved(moved(far, across, half), leaving, SHORT_LENGTH)
    plan.canvas.box("TopMetal2", a[0], a[1], b[0], b[1])
    return ends


def hub_grounds(plan):
    canvas = plan.canvas
    low, high = RAIL
    # the emitter's and base's southern grounds joined under Q1, and the
    # tongue up to Q1's VSS stacks
    canvas.box("TopMetal2", -LANDING_X - 6.0, -high, LANDING_X + 6.0, -low)
    canvas.box("TopMetal2", -CHANNEL, -low, CHANNEL, TONGUE_TOP)
    # the output run's grounds on the emitter's and the base's
    canvas.box("TopMetal2", -high, high + EMITTER_Y - 1.0, -low, COLLECTOR_Y + 1.0)
    canvas.box("TopMetal2", low, high - 1.0, high, COLLECTOR_Y + 1.0)

    # the returns that these draw: the bar either side of the tongue, the
    # tongue from the bar to C_st's, the mirror's and Q1's stacks, and the
    # two bridges of the output run
    bar = -(low + high) / 2
    rail = LANDING_X + 3.0
    vss = {name: device(plan, name).pins for name in ("Q1", "bias", "C_st")}
    c_st = -30.0 - device(plan, "C_st").width - 4.5
    core, q1 = -12.5, 0.0
    bar_strap = [Strap(TOP, rail - CHANNEL, RAIL_WIDTH)]
    plan.strap("G_emit", "ground", (plan.ground_of("V_emit"), "vss_hub"), bar_strap)
    plan.strap("G_base", "ground", (plan.ground_of("V_base"), "vss_hub"), bar_strap)
    tongue = 2 * CHANNEL
    st, core_node, q1_node = vss["C_st"]["MINUS"], vss["bias"]["VSS"], vss["Q1"]["VSS"]
    plan.strap("G_st", "ground", ("vss_hub", st), [Strap(TOP, c_st - bar, tongue)])
    plan.strap("G_core", "ground", (st, core_node), [Strap(TOP, core - c_st, tongue)])
    plan.strap("G_q1", "ground", (core_node, q1_node), [Strap(TOP, q1 - core, tongue)])
    plan.strap("G_col_w", "ground", (plan.ground_of("V_col"), plan.ground_of("V_emit")),
               [Strap(TOP, COLLECTOR_Y - (high + EMITTER_Y), RAIL_WIDTH)])
    plan.strap("G_col_e", "ground", (plan.ground_of("V_col"), plan.ground_of("V_base")),
               [Strap(TOP, COLLECTOR_Y - high, RAIL_WIDTH)])


def bias_core(plan):
    """The mirror under Q1, REF facing Q1, with R_st and C_st beside and below it.

    Mirrored in x, the mirror's pins are, from west to east, VSS, PD, VCC and
    BASE, which is the order of the routes that leave it to the south.
    """
    canvas = plan.canvas
    origin = (-2.36, -10.2)
    canvas.place("mirror", 0, (0, 0), origin, flipped=True)
    try:
        sizes = mirror_cells.read_design(plan.design.path)
    except mirror_cells.MirrorError as error:
        raise LayoutError(str(error)) from None
    # R_ref's far head carries VCC, 0.13 to 0.43 um past its body
    head = origin[1] - sizes["R_ref"]["length"]
    vcc = (0.66, head - 0.43, 1.62, head - 0.13)
    for pin, point in (("VCC", (1.14, (vcc[1] + vcc[3]) / 2)), ("PD", (-1.7, -13.08)),
                       ("REF", (0.0, -10.7)), ("BASE", (3.39, -12.28)), ("VSS", (-7.0, -12.5))):
        plan.pin("bias", pin, point)
    # REF on the mirror's own Metal2 between R_ref, the ballast and M_pd
    canvas.stack("Metal2", "Metal5", -0.6, -11.5, 0.4, -9.87)

    # VSS: the tie's Metal1 west to a stack up to the TopMetal2 tongue
    canvas.box("Metal1", -9.0, -12.7, -3.0, -11.0)
    canvas.stack("Metal1", "Metal5", -9.0, -14.5, -5.0, -10.5)
    canvas.cuts("TopVia1", -9.0, -14.5, -5.0, -10.5)
    canvas.box("TopMetal1", -9.0, -14.5, -5.0, -10.5)
    canvas.cuts("TopVia2", -9.0, -14.5, -5.0, -10.5)

    # PD, VCC and BASE down to Metal2
    for x0, y0, x1, y1 in ((-1.86, -13.24, -1.54, -12.92), vcc, (3.16, -12.43, 3.62, -12.13)):
        canvas.cuts("Via1", x0, y0, x1, y1)
        canvas.box("Metal2", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
    canvas.box("Metal2", -2.2, -13.29, -1.4, -16.0)
    canvas.box("Metal2", 0.61, vcc[1] - 0.05, 1.67, -16.0)
    canvas.box("Metal2", 3.11, -12.48, 8.5, -11.9)


def stabiliser(plan):
    """R_st beside the mirror, fed from the collector's stack on Metal5, and C_st under both."""
    canvas = plan.canvas
    r_st, c_st = device(plan, "R_st"), device(plan, "C_st")
    canvas.place(rppd_cell(r_st), 0, (0, 0), (10.0, -21.0))
    plan.pin("R_st", "1", (11.0, -19.02))
    plan.pin("R_st", "2", (11.0, -21.28))
    canvas.box("Metal5", 9.5, -18.5, 12.0, 10.5)
    # the collector end, on the resistor's upper head
    canvas.cuts("Via1", 10.02, -19.17, 11.98, -18.87)
    canvas.box("Metal2", 10.0, -19.22, 12.0, -16.5)
    canvas.stack("Metal2", "Metal5", 10.0, -18.5, 12.0, -16.5)
    # the R-C's middle, on the lower head, up to TopMetal1 and C_st's top plate
    canvas.cuts("Via1", 10.02, -21.43, 11.98, -21.13)
    canvas.box("Metal2", 10.0, -24.0, 12.0, -21.08)
    canvas.stack("Metal2", "Metal5", 9.5, -26.5, 12.5, -23.5)
    canvas.cuts("TopVia1", 9.5, -26.5, 12.5, -23.5)
    canvas.box("TopMetal1", 9.5, -31.0, 12.5, -23.5)
    side = c_st.width
    canvas.place(mim_cell(c_st), 0, (0, 0), (-side / 2, -30.0 - side))
    plan.pin("C_st", "PLUS", (11.0, -30.0))
    plan.pin("C_st", "MINUS", (0.0, -30.0 - side - 4.5))
    # C_st's bottom plate up to the tongue
    bottom = -30.0 - side
    canvas.box("Metal5", -12.0, bottom - 7.0, 12.0, bottom + 0.3)
    canvas.cuts("TopVia1", -12.0, bottom - 7.0, 12.0, bottom - 2.0)
    canvas.box("TopMetal1", -12.0, bottom - 7.0, 12.0, bottom - 2.0)
    canvas.cuts("TopVia2", -12.0, bottom - 7.0, 12.0, bottom - 2.0)


RING = (-32.7, -26.0, 32.7, 14.0)          # the guard ring's outer edge
RING_WIDTH = 2.0
PSD_OVER_ACTIV = 0.15


def guard_ring(plan):
    """A p+ ring on Metal1 around Q1, the mirror and R_st, tied to the tongue."""
    canvas = plan.canvas
    x0, y0, x1, y1 = RING
    w = RING_WIDTH
    for side in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                 (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)):
        canvas.box("Activ", *side)
        canvas.box("Metal1", *side)
        a0, b0, a1, b1 = side
        canvas.box("pSD", a0 - PSD_OVER_ACTIV, b0 - PSD_OVER_ACTIV, a1 + PSD_OVER_ACTIV,
                   b1 + PSD_OVER_ACTIV)
    # the sides' contacts keep clear of the top's and bottom's at the corners
    inset = w + 0.2
    for side in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                 (x0, y0 + inset, x0 + w, y1 - inset), (x1 - w, y0 + inset, x1, y1 - inset)):
        canvas.cuts("Cont", *side)
    canvas.stack("Metal1", "Metal5", -12.0, y0, -9.5, y0 + w)
    canvas.cuts("TopVia1", -12.0, y0, -9.5, y0 + w)
    canvas.box("TopMetal1", -12.0, y0, -9.5, y0 + w)
    canvas.cuts("TopVia2", -12.0, y0, -9.5, y0 + w)


# ----------------------------------------------------------------------------
# DC pads and routes
# ----------------------------------------------------------------------------
# The DC pads stand south of Q1 with VCC to the east, PD in the middle and
# VSS to the west. The bias routes leave the mirror on Metal2, PD to its
# pad and VCC to the VDEC side of R_feed, and BASE on TopMetal1 to C_bias's
# top plate. R_feed stands under the VCC pad, and the VDEC trunk to C_dec at
# the far end of ST_c runs south of the pads on TopMetal2, 20 um wide for
# about 0.7 ohm.

PADS_AT = (100.0, -270.0)                  # the dc_pads cell's origin, turned north
TRUNK = 20.0
R_FEED_AT = (73.0, -276.0)                 # R_feed's origin, its body running east
FEED_X = 110.0                             # the mirror's VDEC strap, east of the VCC pad


def dc_pads(plan):
    canvas = plan.canvas
    ox, oy = PADS_AT
    canvas.place("dc_pads", 1, (0, 0), (ox, oy))
    centres = {"VCC": (ox - 30.0, oy + 30.0), "PD": (ox - 130.0, oy + 30.0),
               "VSS": (ox - 230.0, oy + 30.0)}
    top = oy + 70.0

    # VSS to the emitter line's short
    x = centres["VSS"][0]
    canvas.box("TopMetal2", x - 5.0, top - 1.0, x + 5.0, -89.0)

    # PD from the mirror
    x = centres["PD"][0]
    canvas.box("Metal2", -2.2, -125.0, -1.4, -16.0)
    canvas.box("Metal2", x - 1.0, -125.0, -1.4, -123.5)
    canvas.box("Metal2", x - 1.0, top - 6.0, x + 1.0, -123.5)
    canvas.stack("Metal2", "TopMetal2", x - 3.0, top - 6.0, x + 3.0, top + 0.5)

    # R_feed under the VCC pad: VCC on its western head, VDEC on its eastern
    r_feed = device(plan, "R_feed")
    x, y = R_FEED_AT
    canvas.place(rppd_cell(r_feed), 3, (0, 0), (x, y))
    plan.pin("R_feed", "1", (x - 0.28, y - 5.0))
    plan.pin("R_feed", "2", (x + 2.38, y - 5.0))
    for x0, x1 in ((x - 0.43, x - 0.13), (x + 2.23, x + 2.53)):
        canvas.cuts("Via1", x0, y - 9.98, x1, y - 0.02)
    canvas.box("Metal2", x - 8.0, y - 10.0, x - 0.08, y)
    canvas.box("Metal2", x + 2.18, y - 10.0, x + 10.0, y)
    canvas.stack("Metal2", "TopMetal2", x - 8.0, y - 10.0, x - 2.0, y)
    canvas.stack("Metal2", "TopMetal2", x + 4.0, y - 10.0, x + 10.0, y)
    canvas.box("TopMetal2", x - 10.0, y - 8.0, x - 2.0, oy + 1.0)

    # VDEC from R_feed east, to the trunk below and up to the mirror
    feed = (FEED_X, oy - 2.0 * TRUNK - 2.0)
    canvas.box("TopMetal2", x + 4.0, feed[1] + TRUNK, x + 4.0 + TRUNK, y)
    canvas.box("TopMetal2", FEED_X, feed[1], FEED_X + 10.0, -106.0)
    canvas.box("Metal2", -0.5, -114.0, 2.5, -15.5)
    canvas.stack("Metal2", "TopMetal2", -0.5, -114.0, 2.5, -108.0)
    canvas.box("TopMetal2", -0.5, -116.0, FEED_X + 10.0, -106.0)
    return centres, feed


def base_route(plan, end):
    """BASE from the mirror's ballast to C_bias's top plate, on TopMetal1 past the bar."""
    canvas = plan.canvas
    canvas.box("Metal2", 6.5, -104.0, 8.5, -11.9)
    canvas.stack("Metal2", "TopMetal1", 6.5, -104.0, 9.5, -98.0)
    x_end, y_end = end
    corner = x_end - 84.0
    canvas.box("TopMetal1", 6.5, -104.0, corner, -99.0)
    canvas.box("TopMetal1", corner - 5.0, y_end - 3.5, corner, -99.0)
    canvas.box("TopMetal1", corner - 5.0, y_end - 3.5, x_end, y_end)


def decoupling(plan, stub, trunk_start):
    """C_dec at the end of ST_c with its ground ring, and the VDEC trunk from R_feed."""
    canvas = plan.canvas
    at, leaving = stub["VDEC"]
    canvas.place("mim_array", 0, (259.6, 77.5), at)
    plan.pin("C_dec", "VCC", at)
    dx, dy = at[0] - 259.6, at[1] - 77.5

    def local(x, y):
        return (x + dx, y + dy)

    # ground ring on TopMetal2 around the array, tied to ST_c's grounds
    west = local(-10.6, 0)[0]
    east = at[0] + 10.0
    bottom = local(0, -18.13)[1]
    top = local(0, 155.6)[1] + 4.0
    section = plan.entries[plan.design.sections["stub"]]
    inner = section["signal_width"] / 2 + section["gap"]
    canvas.box("TopMetal2", west, bottom, east, bottom + 5.0)
    canvas.box("TopMetal2", west, top, east, top + 10.0)
    canvas.box("TopMetal2", west, bottom, local(-4.7, 0)[0], top + 10.0)
    canvas.box("TopMetal2", at[0], bottom, east, at[1] - inner)
    canvas.box("TopMetal2", at[0], at[1] + inner, east, top + 10.0)
    # its stacks down to the array's VSS on Metal5
    for x0, x1 in ((-4.0, 32.5), (42.5, 112.5), (122.5, 192.5), (202.5, 235.0)):
        a, b = local(x0, -17.6), local(x1, -13.6)
        canvas.cuts("TopVia1", *a, *b)
        canvas.box("TopMetal1", *a, *b)
        canvas.cuts("TopVia2", *a, *b)
    near = local((202.5 + 235.0) / 2, 0)[0]
    plan.pin("C_dec", "VSS", (near, bottom + 2.5))
    rail = at[1] - inner - section["ground_width"] / 2
    plan.strap("G_dec", "ground", (plan.ground_of("ST_c"), device(plan, "C_dec").pins["VSS"]),
               [Strap(TOP, rail - (bottom + 2.5), 10.0), Strap(TOP, at[0] + 5.0 - near, 5.0)])
    for y0, y1 in ((-10.0, 40.0), (75.0, 150.0)):
        a, b = local(-10.6, y0), local(-4.7, y1)
        canvas.cuts("TopVia1", *a, *b)
        canvas.box("TopMetal1", *a, *b)
        canvas.cuts("TopVia2", *a, *b)

    # the VDEC trunk from R_feed up the west side, down to TopMetal1 and
    # east under the ground ring to the array's VCC
    x, y = local(-45.0, 62.0)
    tx, ty = trunk_start
    column = x - 8.0 - TRUNK
    canvas.box("TopMetal2", column, ty, tx + 10.0, ty + TRUNK)
    canvas.box("TopMetal2", column, ty, column + TRUNK, y)
    canvas.box("TopMetal2", column, y - 10.0, x + 10.0, y)
    canvas.cuts("TopVia2", x + 4.0, y - 10.0, x + 10.0, y)
    canvas.box("TopMetal1", x + 4.0, y - 10.0, local(2.0, 0)[0], y)


def labels(plan, dc):
    canvas = plan.canvas
    for node in ("RFIN", "RFOUT"):
        x, y = plan.map.nodes[node]
        canvas.label(node, "TopMetal2", x, y)
        plan.map.pads[node] = (x, y)
    for name, (x, y) in dc.items():
        canvas.label(name, "TopMetal2", x, y)
        plan.map.pads[name] = (x, y)


# A transition's TopMetal1 landing lies at the joint with the piece that it
# ends, so that piece's own TopMetal1, the strips of a slow-wave line, must
# keep TM1.b from it. Lines keep half a strip space at their ends, so about
# half of all lengths put a strip too near.
TM1_SPACE = 1.64


def check_landings(plan):
    layout = plan.canvas.layout
    metal = plan.canvas.layer("TopMetal1")
    errors = []
    for piece in plan.design.pieces:
        if piece.kind != "transition":
            continue
        line_end = piece.nodes[0]
        for other in plan.design.pieces:
            if other is piece or other.name not in plan.placed or line_end not in other.nodes:
                continue
            mine, theirs = (db.Region(cell.begin_shapes_rec(metal)).transformed(trans)
                            for cell, trans in (plan.placed[piece.name], plan.placed[other.name]))
            near = mine.sized(snap(TM1_SPACE) - GRID) & theirs
            if not near.is_empty():
                errors.append(f"{other.name} has TopMetal1 within {TM1_SPACE} um of {piece.name}'s "
                              f"landing (TM1.b); its strips end too near the joint at this length")
    if errors:
        raise LayoutError("; ".join(errors))


def draw(design, entries, build):
    canvas = Canvas(build)
    plan = Plan(design, entries, canvas)
    emit, base, col = hub(plan)
    hub_grounds(plan)
    emitter_run(plan, emit)
    bias_end = input_run(plan, base)
    stub = output_run(plan, col)
    bias_core(plan)
    stabiliser(plan)
    guard_ring(plan)
    dc, trunk = dc_pads(plan)
    base_route(plan, bias_end)
    decoupling(plan, stub, trunk)
    labels(plan, dc)
    check_landings(plan)
    drawn = {piece["name"] for piece in plan.map.pieces} | {item.name for item in plan.returns}
    missing = sorted({piece.name for piece in design.pieces} - drawn)
    if missing:
        raise LayoutError(f"the layout draws no {', '.join(missing)}")
    wired = {(t["device"], t["pin"]) for t in plan.map.terminals}
    unwired = sorted(f"{entry.name}.{pin}" for entry in design.devices for pin in entry.pins
                     if (entry.name, pin) not in wired)
    if unwired:
        raise LayoutError(f"the layout wires no {', '.join(unwired)}")
    return plan


# ----------------------------------------------------------------------------
# Line map file
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def point(value):
    return f"[{number(value[0])}, {number(value[1])}]"


def map_text(plan, found, design_path):
    lines = [f"# line map of {NAME}, written by {GENERATOR} from {design_path}; do not edit",
             "# Lengths and places in um, the origin at the middle of Q1's emitter ring.", ""]
    for piece in plan.map.pieces:
        lines += ["[[piece]]", f'name     = "{piece["name"]}"', f'kind     = "{piece["kind"]}"',
                  f'cell     = "{piece["cell"]}"', f'section  = "{piece["section"]}"',
                  f'length   = {number(piece["length_um"])}',
                  f'rotation = {piece["rotation_deg"]}',
                  "ends     = {" + ", ".join(f"{node} = {point(at)}"
                                             for node, at in piece["ends"].items()) + "}", ""]
    def strap_text(strap):
        metals = ", ".join(f'"{metal}"' for metal in strap.metals)
        return (f"{{metals = [{metals}], length = {number(strap.length)}, "
                f"width = {number(strap.width)}}}")

    for item in plan.returns:
        henry, ohm = found[item.name]
        paths = ", ".join("[" + ", ".join(strap_text(strap) for strap in path) + "]"
                          for path in item.paths)
        lines += ["[[return]]", f'name            = "{item.name}"',
                  f'kind            = "{item.kind}"',
                  f'a               = "{item.ends[0]}"', f'b               = "{item.ends[1]}"',
                  f"inductance_ph   = {number(henry)}", f"resistance_mohm = {number(ohm)}",
                  f"paths           = [{paths}]", ""]
    for terminal in plan.map.terminals:
        lines += ["[[terminal]]", f'device = "{terminal["device"]}"',
                  f'pin    = "{terminal["pin"]}"', f'node   = "{terminal["node"]}"',
                  f'at     = {point(terminal["at"])}', ""]
    for name, at in plan.map.pads.items():
        lines += ["[[pad]]", f'port = "{name}"', f"at   = {point(at)}", ""]
    for name, at in sorted(plan.map.nodes.items()):
        lines += ["[[node]]", f'name = "{name}"', f"at   = {point(at)}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("design", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        design = lna_design.load(args.design)
        entries = rflib_entries()
        build_lines(design, entries, args.build)
        plan = draw(design, entries, args.build)
        found = check_returns(design, plan.returns, itf.read())
        gds = args.build / "gds" / f"{NAME}.gds"
        line_map = args.build / NAME / "line_map.toml"
        text = map_text(plan, found, args.design)
        plan.canvas.write(gds)
        line_map.parent.mkdir(parents=True, exist_ok=True)
        line_map.write_text(text)
    except (LayoutError, lna_design.DesignError, RuleError, itf.ItfError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {gds} and {line_map}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

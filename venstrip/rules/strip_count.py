# ============================================================================
# strip_count.py    shield strips under each slow-wave signal
# ============================================================================
"""python -m venstrip.rules.strip_count design/rflib.toml [--build build] [--kit KIT]

Reads every slow-wave cell's GDS, counts the strips on its strip layer that
cross the whole signal, and compares the count with the cell's parameters.
For a bend or a tee it also counts the grounded ties, strips that reach
both grounds through TopVia2, apart from the floating strips. Exit status
1 on any miss or on input that cannot be read."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import klayout.db as db

from venstrip import kit
from venstrip.cells import bend, cpw, swcpw, tee
from venstrip.cells.build import DesignError, cell_params, read_design
from venstrip.cells.rules import RuleError

DEFAULT_KIT = "ihp-sg13g2"
SIGNAL = "S"
EDGE = 1e-3                    # um, to find a label that sits on an edge


class StripCountError(RuntimeError):
    """A GDS, kit or cell that the count cannot read."""


@dataclass
class Count:
    crossing: int = 0
    partial: list = field(default_factory=list)    # bounding boxes in um


def read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise StripCountError(f"no GDS at {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:                      # gdstk raises several kinds
        raise StripCountError(f"unreadable GDS {path}: {error}") from None
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if len(cells) != 1:
        raise StripCountError(f"{path} holds no cell named {cell_name}")
    return cells[0]


def on_layer(cell, layer):
    number, datatype = layer
    polygons = [p for p in cell.get_polygons(depth=None)
                if p.layer == number and p.datatype == datatype]
    return gdstk.boolean(polygons, [], "or")


def touches(polygon, point):
    x, y = point
    probes = [(x, y), (x + EDGE, y), (x - EDGE, y), (x, y + EDGE), (x, y - EDGE)]
    return any(gdstk.inside(probes, polygon))


def signal_polygon(cell, line, label_layer):
    number, texttype = label_layer
    labels = [label for label in cell.get_labels(depth=None)
              if label.text == SIGNAL and label.layer == number and label.texttype == texttype]
    if not labels:
        raise StripCountError(f"{cell.name}: no '{SIGNAL}' label on the line layer")
    polygons = on_layer(cell, line)
    hits = {index for label in labels for index, polygon in enumerate(polygons)
            if touches(polygon, label.origin)}
    if len(hits) != 1:
        raise StripCountError(f"{cell.name}: the '{SIGNAL}' labels sit on {len(hits)} "
                              f"pieces of the line layer, not on one signal")
    return polygons[hits.pop()]


def count_strips(cell, strip_layer, line, label_layer):
    """Strips that cross the signal from edge to edge, and those that only touch it."""
    (x0, y0), (x1, y1) = signal_polygon(cell, line, label_layer).bounding_box()
    along_x = (x1 - x0) >= (y1 - y0)
    band = gdstk.rectangle((x0, y0), (x1, y1))
    result = Count()
    for strip in on_layer(cell, strip_layer):
        pieces = gdstk.boolean(strip, band, "and")
        if not pieces:
            continue
        (px0, py0), (px1, py1) = pieces[0].bounding_box()
        low, high = (py0, py1) if along_x else (px0, px1)
        start, end = (y0, y1) if along_x else (x0, x1)
        if len(pieces) == 1 and low <= start + EDGE and high >= end - EDGE:
            result.crossing += 1
        else:
            result.partial.append(strip.bounding_box())
    return result


def expected_strips(params):
    section = cpw.cross_section(params, swcpw.SWCPW_KEYS)
    layer, strip_length, strip_spacing = swcpw.shield(params)
    return layer, swcpw.strip_count(section.length, strip_length, strip_spacing)


def check_cell(gds_path, name, params, kit_name):
    """Problems found in one slow-wave cell, as sentences; empty when it passes."""
    try:
        layer, expected = expected_strips(params)
    except RuleError as error:
        raise StripCountError(f"{name}: {error}") from None
    try:
        strips = kit.gds_layer(kit_name, layer)
        line = kit.gds_layer(kit_name, cpw.LINE_LAYER)
        label = kit.gds_layer(kit_name, cpw.LINE_LAYER, "NAME")
    except kit.KitError as error:
        raise StripCountError(f"{name}: {error}") from None

    count = count_strips(read_cell(gds_path, name), strips, line, label)
    problems = []
    if count.crossing != expected:
        problems.append(f"{count.crossing} strips on {layer} cross the signal, "
                        f"the parameters give {expected}")
    for (bx0, by0), (bx1, by1) in count.partial:
        problems.append(f"strip at ({bx0:g}, {by0:g}) to ({bx1:g}, {by1:g}) "
                        f"does not cross the whole signal")
    return expected, count, problems


# ----------------------------------------------------------------------------
# Bends and tees
# ----------------------------------------------------------------------------
# A strip with no TopVia2 floats. It crosses when the signal's outline,
# slits filled, cuts it into one piece under the signal and two outside,
# and ends under the signal otherwise, as at the turn of a bend or the foot
# of a stub. A tie must cross, and each of its two outer pieces must hold a
# cut that lands on a TopMetal2 ground.

PIECES = {"bend": (bend.build, 2), "tee": (tee.build, 3)}


@dataclass
class PieceCount:
    crossing: int = 0
    ending: int = 0
    ties: int = 0
    faults: list = field(default_factory=list)

    def figures(self):
        return (self.crossing, self.ending, self.ties)

    def summary(self):
        return (f"{self.crossing} crossing and {self.ending} ending strips, "
                f"{self.ties} grounded ties")


@dataclass
class Layers:
    """Merged regions of one piece, in nm."""
    line: db.Region
    strips: db.Region
    cuts: db.Region
    labels: list               # (text, db.Point) of the line layer's labels


def where(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g})"


def count_piece(layers, name):
    probes = db.Region()
    for text, point in layers.labels:
        if text == SIGNAL:
            probes.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    if probes.is_empty():
        raise StripCountError(f"{name}: no '{SIGNAL}' label on the line layer")
    signal = layers.line.interacting(probes)
    if signal.count() != 1:
        raise StripCountError(f"{name}: the '{SIGNAL}' labels sit on {signal.count()} "
                              f"pieces of the line layer, not on one signal")
    outline = db.Region([db.Polygon(list(polygon.each_point_hull()))
                         for polygon in signal.each()])
    grounds = layers.line - signal

    result = PieceCount()
    for cut in (layers.cuts & outline).each():
        result.faults.append(f"TopVia2 under the signal at {where(cut.bbox())}")
    for polygon in layers.strips.each():
        strip = db.Region(polygon)
        under = strip & outline
        if under.is_empty():
            continue
        outside = strip - outline
        crossing = under.count() == 1 and outside.count() == 2
        cuts = layers.cuts & strip
        if cuts.is_empty():
            if crossing:
                result.crossing += 1
            else:
                result.ending += 1
            continue
        ends = [(layers.cuts & grounds).interacting(db.Region(end)) for end in outside.each()]
        if crossing and all(not end.is_empty() for end in ends):
            result.ties += 1
        else:
            result.faults.append(f"tie at {where(polygon.bbox())} is not grounded on "
                                 f"both sides of the signal")
    return result


def drawing_layers(drawing, layer):
    cuts = db.Region()
    for magic_type, (x0, y0, x1, y1) in drawing.contacts:
        cuts.insert(db.Box(x0, y0, x1, y1))
    labels = [(text, db.Point((x0 + x1) // 2, (y0 + y1) // 2))
              for text, name, (x0, y0, x1, y1), port in drawing.labels if name == cpw.LINE_LAYER]
    return Layers(bend.metal_region(drawing, cpw.LINE_LAYER),
                  bend.metal_region(drawing, layer), cuts.merged(), labels)


def gds_layers(gds_path, name, kit_name, layer):
    path = Path(gds_path)
    if not path.is_file():
        raise StripCountError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StripCountError(f"unreadable GDS {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise StripCountError(f"{path} holds no cell named {name}")
    scale = round(layout.dbu * 1000, 9)
    if scale != 1:
        raise StripCountError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    try:
        numbers = {what: kit.gds_layer(kit_name, *what) for what in
                   ((cpw.LINE_LAYER,), (layer,), ("TopVia2", "VIA"), (cpw.LINE_LAYER, "NAME"))}
    except kit.KitError as error:
        raise StripCountError(f"{name}: {error}") from None

    def region(what):
        index = layout.find_layer(*numbers[what])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    labels = []
    index = layout.find_layer(*numbers[(cpw.LINE_LAYER, "NAME")])
    if index is not None:
        labels = [(text.string, text.position())
                  for text in db.Texts(cell.begin_shapes_rec(index)).each()]
    return Layers(region((cpw.LINE_LAYER,)), region((layer,)),
                  region(("TopVia2", "VIA")), labels)


def check_piece(gds_path, name, kind, params, kit_name):
    """Problems found in one bend or tee, as sentences; empty when it passes."""
    builder, arms = PIECES[kind]
    try:
        drawn = builder(name, params)
    except RuleError as error:
        raise StripCountError(f"{name}: {error}") from None
    layer = drawn.shield.layer
    expected = count_piece(drawing_layers(drawn.drawing, layer), name)
    if expected.ties != arms * drawn.shield.ties or expected.faults:
        raise StripCountError(f"{name}: the generator drew {expected.summary()}, "
                              f"not {arms * drawn.shield.ties} ties")

    count = count_piece(gds_layers(gds_path, name, kit_name, layer), name)
    problems = list(count.faults)
    for what, want, got in zip(("crossing strips", "ending strips", "grounded ties"),
                               expected.figures(), count.figures()):
        if want != got:
            problems.append(f"{got} {what} on {layer}, the parameters give {want}")
    return expected, count, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.rules.strip_count")
    parser.add_argument("design", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--kit", default=DEFAULT_KIT)
    args = parser.parse_args(argv)

    failed = False
    try:
        cells = [cell_params(entry) for entry in read_design(args.design)]
        slow_wave = [(name, params) for name, kind, params in cells if kind == "swcpw"]
        pieces = [(name, kind, params) for name, kind, params in cells if kind in PIECES]
        if not slow_wave:
            raise StripCountError(f"{args.design} holds no slow-wave cell")
        for name, kind, params in pieces:
            expected, count, problems = check_piece(args.build / "gds" / f"{name}.gds",
                                                    name, kind, params, args.kit)
            for problem in problems:
                print(f"strip count failed: {name}: {problem}")
            if problems:
                failed = True
            else:
                print(f"strip count passed: {name}: {count.summary()}")
        for name, params in slow_wave:
            expected, count, problems = check_cell(args.build / "gds" / f"{name}.gds",
                                                   name, params, args.kit)
            for problem in problems:
                print(f"strip count failed: {name}: {problem}")
            if problems:
                failed = True
            else:
                print(f"strip count passed: {name}: {count.crossing} of {expected} strips")
    except (StripCountError, DesignError) as error:
        print(f"strip count failed: {error}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

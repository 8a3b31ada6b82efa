# ============================================================================
# strip_count.py    shield strips under each slow-wave signal
# ============================================================================
"""python -m venstrip.rules.strip_count design/rflib.toml [--build build] [--kit KIT]

Reads every slow-wave cell's GDS, counts the strips on its strip layer that
cross the whole signal, and compares the count with the cell's parameters.
Exit status 1 on any miss or on input that cannot be read."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from venstrip import kit
from venstrip.cells import cpw, swcpw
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
        if not slow_wave:
            raise StripCountError(f"{args.design} holds no slow-wave cell")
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

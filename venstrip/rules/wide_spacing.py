# ============================================================================
# wide_spacing.py    spacing beside wide metal lines
# ============================================================================
"""python -m venstrip.rules.wide_spacing GDS_OR_FOLDER... [--kit KIT] [--reach UM]

Finds, in every top cell and on every metal layer with a wide-line rule,
the smallest space beside a wide line over a long enough parallel run, and
compares it with the rule. Exit status 1 when a space is too small or a
cell cannot be measured."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from venstrip.rules.measure import (DEFAULT_KIT, MeasureError, drc_layer, figure, measure_files,
                                    metal_layer, read_layout, region, table, to_dbu)

TITLE         = "wide-line spacing"
DEFAULT_REACH = 100.0          # um, farthest neighbour looked for


@dataclass(frozen=True)
class Rule:
    layer: str
    name: str
    space: float               # um, smallest space allowed
    width: float               # um, the line must be wider
    run: float                 # um, the parallel run must be longer


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# SG13G2 Layout Rules, Sections 5.16 (Metal1), 5.17 (Metal(n)) and 5.25
# (TopMetal2). TM2.bR is a recommended rule.

RULES = (
    #    layer        rule      space   width   run
    Rule("Metal1",    "M1.e",   0.22,   0.30,   1.0),
    Rule("Metal1",    "M1.f",   0.60,   10.0,   10.0),
    Rule("Metal2",    "M2.e",   0.24,   0.39,   1.0),
    Rule("Metal2",    "M2.f",   0.60,   10.0,   10.0),
    Rule("Metal3",    "M3.e",   0.24,   0.39,   1.0),
    Rule("Metal3",    "M3.f",   0.60,   10.0,   10.0),
    Rule("Metal4",    "M4.e",   0.24,   0.39,   1.0),
    Rule("Metal4",    "M4.f",   0.60,   10.0,   10.0),
    Rule("Metal5",    "M5.e",   0.24,   0.39,   1.0),
    Rule("Metal5",    "M5.f",   0.60,   10.0,   10.0),
    Rule("TopMetal2", "TM2.bR", 5.0,    5.0,    50.0),
)
LAYERS = tuple(dict.fromkeys(rule.layer for rule in RULES))
INDUCTOR_EXEMPT = {"TopMetal2"}


@dataclass
class Spacing:
    cell: str
    layer: str = None
    rule: Rule = None          # None when no line on the layer is wide
    space: float = None        # um, None when no neighbour lies within reach
    point: tuple = None        # um, middle of the closest pair
    reach: float = None        # um

    @property
    def margin(self):
        return None if self.space is None else self.space - self.rule.space

    @property
    def passed(self):
        return self.margin is None or self.margin >= -1e-9

    def key(self):
        """Smallest margin first, and a neighbour out of reach after every measured one."""
        if self.space is None:
            return (1, self.reach - self.rule.space, self.rule.name)
        return (0, self.margin, self.rule.name)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
# The separation check runs without shielding. A wide line is a subset of
# its own layer, and with shielding the coincident edges hide every pair.

def closest(layout, metal, lines, rule, reach):
    half = to_dbu(layout, rule.width / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, to_dbu(layout, reach), False, db.Metrics.Euclidian,
                                   None, to_dbu(layout, rule.run) + 1, None, False)
    if pairs.is_empty():
        return Spacing("", rule.layer, rule, reach=reach)
    pair = min(pairs.each(), key=lambda item: (item.distance(), item.bbox().center().x,
                                               item.bbox().center().y))
    center = pair.bbox().center()
    return Spacing("", rule.layer, rule, pair.distance() * layout.dbu,
                   (center.x * layout.dbu, center.y * layout.dbu), reach)


def measure_cell(layout, cell, kit_name, reach):
    inductor = region(layout, cell, drc_layer(kit_name, "IND"))
    rows = []
    for layer in LAYERS:
        metal = region(layout, cell, metal_layer(kit_name, layer))
        if metal.is_empty():
            continue
        lines = metal - inductor if layer in INDUCTOR_EXEMPT else metal
        found = [spacing for rule in RULES if rule.layer == layer
                 for spacing in [closest(layout, metal, lines, rule, reach)] if spacing]
        worst = min(found, key=Spacing.key) if found else Spacing("", layer, reach=reach)
        worst.cell = cell.name
        rows.append(worst)
    return rows or [Spacing(cell.name)]


def measure(gds_path, kit_name=DEFAULT_KIT, reach=DEFAULT_REACH):
    """The worst Spacing of every top cell and metal layer in a GDS."""
    layout, cells = read_layout(gds_path)
    return [row for cell in cells for row in measure_cell(layout, cell, kit_name, reach)]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def result_text(row):
    if row.layer is None:
        return f"no shapes on {LAYERS[0]} to {LAYERS[-1]}"
    if row.rule is None:
        return "no wide line"
    if row.space is None:
        return f"pass, no neighbour within {row.reach:g} um"
    return "pass" if row.passed else "FAIL"


def report(rows):
    header = ("cell", "layer", "rule", "space (um)", "required (um)", "margin (um)", "result")
    lines = []
    for row in rows:
        if row.rule is not None and row.space is None:
            space, margin = f"> {row.reach:.3f}", f"> {row.reach - row.rule.space:.3f}"
        else:
            space, margin = figure(row.space), figure(row.margin)
        lines.append((row.cell, row.layer or "-", row.rule.name if row.rule else "-", space,
                      figure(row.rule.space if row.rule else None), margin, result_text(row)))
    return table(header, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.rules.wide_spacing")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--reach", type=float, default=DEFAULT_REACH)
    args = parser.parse_args(argv)

    if not args.reach > max(rule.space for rule in RULES):
        print(f"{TITLE} failed: a reach of {args.reach:g} um does not cover the largest space")
        return 1
    try:
        rows, errors = measure_files(args.gds, lambda path: measure(path, args.kit, args.reach))
    except MeasureError as error:
        print(f"{TITLE} failed: {error}")
        return 1

    if rows:
        print(report(rows))
    for error in errors:
        print(f"{TITLE} failed: {error}")
    broken = [row for row in rows if not row.passed]
    for row in broken:
        x, y = row.point
        print(f"{TITLE} failed: {row.cell}: {row.rule.name} space {row.space:.3f} um at "
              f"({x:.3f}, {y:.3f}), {row.rule.space:.3f} um required")
    if errors or broken:
        return 1
    measured = [row for row in rows if row.space is not None]
    idle = [row for row in rows if row.rule is None]
    if measured:
        worst = min(measured, key=Spacing.key)
        print(f"{TITLE} passed: worst margin {worst.margin:.3f} um, {worst.rule.name} "
              f"in {worst.cell}")
    elif len(idle) < len(rows):
        print(f"{TITLE} passed: no wide line has a neighbour within {args.reach:g} um")
    if idle:
        print(f"{TITLE}: {len(idle)} of {len(rows)} rows have no wide line and were not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# measure.py    GDS reading and tables of the rule measurements
# ============================================================================

import os
import re
from pathlib import Path

import klayout.db as db

from venstrip import kit

DEFAULT_KIT = "ihp-sg13g2"


class MeasureError(RuntimeError):
    """A GDS, kit or layer that a rule measurement cannot read."""


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
# The stream map lists only the metal stack, so the front-end layers are
# taken from the kit's DRC layer definitions, which the kit's DRC reads too.

DRC_LAYERS = "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
DRC_NAMES = {
    "Activ":       "activ_drw",
    "pSD":         "psd_drw",
    "nSD:block":   "nsd_block",
    "NWell":       "nwell_drw",
    "PWell:block": "pwell_block",
    "IND":         "ind_drw",
}


def metal_layer(kit_name, name):
    try:
        return kit.gds_layer(kit_name, name)
    except kit.KitError as error:
        raise MeasureError(str(error)) from None


def drc_layer(kit_name, name):
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / kit_name / DRC_LAYERS
    if not root or not path.is_file():
        raise MeasureError(f"no DRC layer definitions for kit '{kit_name}' under PDK_ROOT='{root}'")
    if name not in DRC_NAMES:
        raise MeasureError(f"layer '{name}' has no DRC name in the measurements")
    pattern = rf"^\s*{DRC_NAMES[name]}\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)"
    found = re.findall(pattern, path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"layer '{name}' ({DRC_NAMES[name]}) is defined {len(found)} times "
                           f"in the DRC layers of kit '{kit_name}'")
    return int(found[0][0]), int(found[0][1])


# ----------------------------------------------------------------------------
# GDS input
# ----------------------------------------------------------------------------

def gds_paths(arguments):
    """Every GDS named, with a folder standing for the GDS files in it."""
    paths = []
    for argument in map(Path, arguments):
        if argument.is_dir():
            found = sorted(argument.glob("*.gds"))
            if not found:
                raise MeasureError(f"no GDS in {argument}")
            paths.extend(found)
        elif argument.is_file():
            paths.append(argument)
        else:
            raise MeasureError(f"no GDS at {argument}")
    if not paths:
        raise MeasureError("no GDS given")
    return paths


def measure_files(arguments, measure):
    """(results, errors) of MEASURE(path) over every GDS named, or a MeasureError
    when no GDS can be found. One unreadable file does not stop the others."""
    results, errors = [], []
    for path in gds_paths(arguments):
        try:
            results.extend(measure(path))
        except MeasureError as error:
            errors.append(str(error))
    return results, errors


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"unreadable GDS {path}: {error}") from None
    cells = layout.top_cells()
    if not cells:
        raise MeasureError(f"{path} holds no cell")
    for cell in cells:
        if cell.bbox().empty():
            raise MeasureError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cells


def region(layout, cell, layer):
    """Merged shapes of one layer in a cell and all below it, in database units."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise MeasureError(f"{value} um is off the {layout.dbu} um database grid")
    return round(units)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(header, rows):
    """Columns aligned, figures (headed with a unit) to the right."""
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    right = ["(um)" in title for title in header]
    lines = []
    for row in [header, *rows]:
        cells = [str(value).rjust(width) if figures else str(value).ljust(width)
                 for value, width, figures in zip(row, widths, right)]
        lines.append("  ".join(cells).rstrip())
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def figure(value):
    return "-" if value is None else f"{value:.3f}"

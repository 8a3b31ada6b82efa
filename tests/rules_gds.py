# ============================================================================
# rules_gds.py    small GDS cells for the rule measurement tests
# ============================================================================

import json
import os
from pathlib import Path

import klayout.db as db

from conftest import KIT
from venstrip.rules.measure import DRC_NAMES, drc_layer, metal_layer

TECH_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def layer(name):
    return drc_layer(KIT, name) if name in DRC_NAMES else metal_layer(KIT, name)


def write_cells(path, cells):
    """cells: {name: [(layer name, (x0, y0, x1, y1) in um), ...]}, written in that order."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer_name, box in shapes:
            cell.shapes(layout.layer(*layer(layer_name))).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def write_cell(path, shapes, name="cell"):
    return write_cells(path, {name: shapes})


def kit_rules():
    with open(Path(os.environ["PDK_ROOT"]) / KIT / TECH_RULES) as handle:
        return json.load(handle)["drc_rules"]

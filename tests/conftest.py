# ============================================================================
# conftest.py    shared helpers of the tests
# ============================================================================

import math
import tomllib
from pathlib import Path

import gdstk
from venstrip import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2"


def case(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def write_gds(drawing, path, rotate=False):
    """A Drawing as GDS, built with gdstk and the kit's layer map."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(drawing.name)
    cell = library.new_cell(drawing.name + "_body") if rotate else top
    for layer in drawing.layers():
        for polygon in drawing.region(layer, kit.gds_layer(KIT, layer)):
            cell.add(polygon)
    for text, layer, (x0, y0, x1, y1), _ in drawing.labels:
        number, texttype = kit.gds_layer(KIT, layer, "NAME")
        cell.add(gdstk.Label(text, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                             layer=number, texttype=texttype))
    if rotate:
        top.add(gdstk.Reference(cell, rotation=math.pi / 2))
    library.write_gds(str(path))
    return path


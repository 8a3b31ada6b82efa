# ============================================================================
# build.py    line cells from the design file through Magic
# ============================================================================
"""python -m venstrip.cells.build design/rflib.toml [--build build] [CELL ...]

Every cell is checked against the layout rules before anything is written,
so a refused parameter leaves the build folder as it was."""

import argparse
import sys
from pathlib import Path

import gdstk

from venstrip import kit, tomlfile
from venstrip.cells import bend, cpw, guard_ring, magic, pad, swcpw, tee, transition
from venstrip.cells.rules import RuleError

GENERATORS = {"cpw": cpw.draw, "swcpw": swcpw.draw, "guard_ring": guard_ring.draw,
              "bend": bend.draw, "tee": tee.draw, "transition": transition.draw,
              "gsg_pad": pad.draw_gsg, "dc_pads": pad.draw_dc}
GENERATOR = "venstrip.cells.build"
AREA_TOLERANCE = 1e-6          # um2; one 5 nm grid square is 2.5e-5


class DesignError(ValueError):
    """A design file that cannot be read or holds a refused cell."""


def read_design(path):
    design = tomlfile.read(path, DesignError)
    cells = design.get("cell")
    if not isinstance(cells, list) or not cells:
        raise DesignError(f"{path}: no [[cell]] entries")
    return cells


def cell_params(entry):
    """(name, kind, params) of one [[cell]] entry."""
    params = dict(entry)
    name = params.pop("name", None)
    kind = params.pop("kind", None)
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"cell name {name!r} must be a plain identifier")
    if kind not in GENERATORS:
        raise DesignError(f"kind {kind!r} is not one of {', '.join(GENERATORS)}")
    return name, kind, params


def drawings(cells, only=()):
    """Every cell drawn in memory, or a DesignError naming each refusal."""
    result, errors, names = [], [], set()
    for entry in cells:
        try:
            if not isinstance(entry, dict):
                raise DesignError(f"[[cell]] entry {entry!r} is not a table")
            name, kind, params = cell_params(entry)
            if name in names:
                raise DesignError("named twice")
            names.add(name)
            drawing = GENERATORS[kind](name, params)
        except (RuleError, DesignError) as error:
            label = entry.get("name", "?") if isinstance(entry, dict) else "?"
            errors.append(f"{label}: {error}")
            continue
        if not only or name in only:
            result.append(drawing)
    missing = set(only) - names
    if missing:
        errors.append(f"no cell named {', '.join(sorted(missing))} in the design file")
    if errors:
        raise DesignError("refused, nothing written:\n  " + "\n  ".join(errors))
    return result


# ----------------------------------------------------------------------------
# Checks on Magic's output
# ----------------------------------------------------------------------------

def gds_area(cell, layer, datatype):
    polygons = [p for p in cell.get_polygons(depth=None)
                if p.layer == layer and p.datatype == datatype]
    return sum(polygon.area() for polygon in gdstk.boolean(polygons, [], "or"))


def check_outputs(drawing, build, log):
    name = drawing.name
    for path in (build / "mag" / f"{name}.mag", build / "gds" / f"{name}.gds",
                 build / "lef" / f"{name}.lef"):
        if not path.is_file() or path.stat().st_size == 0:
            raise RuntimeError(f"{name}: magic wrote no {path}")
    for warning in ("Unrecognized layer", "Error", "error:"):
        if warning in log:
            raise RuntimeError(f"{name}: magic reported '{warning}', see build/log/{name}.magic.log")

    library = gdstk.read_gds(str(build / "gds" / f"{name}.gds"))
    tops = [cell for cell in library.top_level() if cell.name == name]
    if len(tops) != 1:
        raise RuntimeError(f"{name}: the GDS has no top cell of that name")
    for layer in drawing.layers():
        number, datatype = kit.gds_layer(magic.KIT, layer)
        want = sum(polygon.area() for polygon in drawing.region(layer))
        got = gds_area(tops[0], number, datatype)
        if abs(want - got) > AREA_TOLERANCE:
            raise RuntimeError(f"{name}: {layer} holds {got:.3f} um2 in the GDS, "
                               f"the drawing {want:.3f} um2")


def schematic(drawing):
    ports = sorted({(port, text) for text, _, _, port in drawing.labels})
    names = " ".join(text for _, text in ports)
    return (f"* {drawing.name}, cell schematic written by {GENERATOR}\n"
            f".subckt {drawing.name} {names}\n"
            f".ends {drawing.name}\n")


def build_cell(drawing, build):
    name = drawing.name
    for folder in ("tcl", "mag", "gds", "lef", "spice", "log"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    for stale in (build / "mag" / f"{name}.mag", build / "gds" / f"{name}.gds",
                  build / "lef" / f"{name}.lef"):
        stale.unlink(missing_ok=True)

    tcl = build / "tcl" / f"{name}.tcl"
    tcl.write_text(magic.script(drawing, GENERATOR))
    log = magic.run(tcl, build / "mag")
    (build / "log" / f"{name}.magic.log").write_text(log)
    check_outputs(drawing, build, log)
    (build / "spice" / f"{name}.spice").write_text(schematic(drawing))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.cells.build")
    parser.add_argument("design", type=Path)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    try:
        cells = drawings(read_design(args.design), args.cells)
        for drawing in cells:
            build_cell(drawing, args.build)
            print(f"built {drawing.name}")
    except (DesignError, RuntimeError, FileNotFoundError, kit.KitError) as error:
        print(f"venstrip.cells.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

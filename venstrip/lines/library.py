# ============================================================================
# library.py    line cells with their characterised capacitance
# ============================================================================

import tomllib
from pathlib import Path

from venstrip.cells.build import cell_params, read_design
from venstrip.cells.swcpw import DEFAULT_STRIP_LAYER
from venstrip.lines import model, strips

DESIGN = Path("design/rflib.toml")
TABLE = Path("design/line_capacitance.toml")
PARTS = ("signal_ground", "signal_substrate", "ground_substrate")


class LibraryError(LookupError):
    """A cell or a cross-section that the design file or the table lacks."""


def design_cell(name, design=DESIGN):
    """(kind, length in m, Geometry) of one cell of the design file."""
    for entry in read_design(design):
        cell, kind, params = cell_params(entry)
        if cell == name:
            geometry = model.Geometry(float(params["signal_width"]) * 1e-6,
                                      float(params["gap"]) * 1e-6,
                                      float(params["ground_width"]) * 1e-6)
            return kind, float(params["length"]) * 1e-6, geometry
    raise LibraryError(f"no cell {name} in {design}")


def design_shield(name, design=DESIGN):
    """The Shield of a slow-wave cell, or None for a plain CPW."""
    for entry in read_design(design):
        cell, kind, params = cell_params(entry)
        if cell == name:
            if kind != "swcpw":
                return None
            return strips.Shield(params.get("strip_layer", DEFAULT_STRIP_LAYER),
                                 float(params["strip_length"]) * 1e-6,
                                 float(params["strip_spacing"]) * 1e-6)
    raise LibraryError(f"no cell {name} in {design}")


def strip_loss(name, design=DESIGN, stack=None):
    """The StripLoss of cell NAME from the field solution, or None for a plain CPW."""
    shield = design_shield(name, design)
    if shield is None:
        return None
    _, _, g = design_cell(name, design)
    return strips.strip_loss(g.signal_width, g.gap, g.ground_width, shield, stack)


def section(name, table=TABLE):
    """The table entry of the cross-section that holds cell NAME."""
    try:
        with open(table, "rb") as handle:
            sections = tomllib.load(handle).get("section", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"{table}: {error}") from None
    found = [entry for entry in sections if name in entry.get("cells", [])]
    if len(found) != 1:
        raise LibraryError(f"{table} holds {len(found)} cross-sections with cell {name}")
    missing = [f"{kind}_{part}" for kind in ("pex", "full") for part in PARTS
               if not isinstance(found[0].get(f"{kind}_{part}"), (int, float))]
    if missing:
        raise LibraryError(f"{table}: cross-section of {name} lacks {', '.join(missing)}")
    return found[0]


def capacitance(entry, kind="full"):
    """Capacitance per unit length of a table entry, F/m (the table holds fF/um)."""
    return model.Capacitance(*(entry[f"{kind}_{part}"] * 1e-9 for part in PARTS))


def halo_correction(entry):
    """Per unit length, F/m, what the raised halo adds to signoff's extraction."""
    full, pex = capacitance(entry, "full"), capacitance(entry, "pex")
    return model.Capacitance(*(getattr(full, part) - getattr(pex, part) for part in PARTS))

# ============================================================================
# ladders.py    ladder subcircuits of the LNA's line pieces
# ============================================================================

import os
import pickle
import tempfile
from pathlib import Path

from venstrip.lines import ladder, library, model

CACHE = Path("build/lna24/strips")

# ----------------------------------------------------------------------------
# GSG pad
# ----------------------------------------------------------------------------
# The pad is not drawn yet. Its capacitance to the substrate is an area term
# and an edge term. A 2-D field solution of a 60 um TopMetal2 strip between
# ground pads 40 um away, on the kit's typical stack, gives 0.251 fF/um
# with both long edges, and the Sakurai-Tamaru edge term gives 0.038 fF/um
# per edge, so a 60 um pad holds about 19.6 fF. Coupling to the ground pads
# (0.5 fF) is left out.

PAD_AREA_FF_UM2 = 0.00292
PAD_EDGE_FF_UM = 0.038


class LadderError(ValueError):
    """A piece whose ladder cannot be written."""


def pad_capacitance(size_um):
    """Capacitance of a square GSG signal pad of side SIZE_UM, F."""
    if not size_um > 0:
        raise LadderError(f"pad size {size_um!r} um must be positive")
    return (PAD_AREA_FF_UM2 * size_um ** 2 + PAD_EDGE_FF_UM * 4 * size_um) * 1e-15


# ----------------------------------------------------------------------------
# Cross-sections
# ----------------------------------------------------------------------------
# The strip loss takes two field solutions, a few seconds, and depends on
# the drawing alone, so it is kept on disk between the benches' runs.

def cached_strip_loss(cell, cache=CACHE):
    _, _, geometry = library.design_cell(cell)
    key = (geometry, library.design_shield(cell))
    path = Path(cache) / f"{cell}.pickle"
    try:
        with open(path, "rb") as handle:
            stored_key, loss = pickle.load(handle)
        if stored_key == key:
            return loss
    except (OSError, pickle.UnpicklingError, EOFError, ValueError, TypeError):
        pass

    loss = library.strip_loss(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
    with os.fdopen(handle, "wb") as out:
        pickle.dump((key, loss), out)
    os.replace(temporary, path)
    return loss


def section_line(cell, corner, temp_c, c_scale=1.0, cache=CACHE):
    """The Line of an rflib cell's cross-section at a corner, C times C_SCALE."""
    if not c_scale > 0:
        raise LadderError(f"line capacitance scale {c_scale!r} must be positive")
    _, _, geometry = library.design_cell(cell)
    capacitance = library.capacitance(library.section(cell), "full")
    capacitance = model.Capacitance(*(c_scale * getattr(capacitance, part)
                                      for part in library.PARTS))
    loss = cached_strip_loss(cell, cache) if library.design_shield(cell) else None
    return model.Line.at_corner(geometry, capacitance, corner, temp_c, loss)


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def wrapper(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""])


def piece_subckt(piece, line, foster):
    """Subcircuit text of one piece, ports as design.PIECE_NODES and the ladder's ground."""
    name = piece.ladder
    ground = ladder.GROUND
    um = 1e-6

    if piece.kind == "line":
        return ladder.subckt(name, line, piece.length * um, foster)[0]
    if piece.kind == "bend":
        return ladder.subckt(name, line, piece.length * um, foster, count=1)[0]
    if piece.kind in ("open", "short"):
        inner = ladder.subckt(f"{name}_line", line, piece.length * um, foster)[0]
        far = "open" if piece.kind == "open" else ground
        return inner + wrapper(name, ("a", ground), [f"xline a {far} {ground} {name}_line"])
    if piece.kind == "tee":
        text, body = "", []
        for arm, length in zip("abc", piece.arms):
            text += ladder.subckt(f"{name}_{arm}", line, length * um, foster, count=1)[0]
            body.append(f"x{arm} junction {arm} {ground} {name}_{arm}")
        return text + wrapper(name, ("a", "b", "c", ground), body)
    if piece.kind == "pad":
        inner = ladder.subckt(f"{name}_feed", line, piece.feed * um, foster, count=1)[0]
        return inner + wrapper(name, ("a", "b", ground), [
            f"cpad a {ground} {ladder.value(pad_capacitance(piece.size))}",
            f"xfeed a b {ground} {name}_feed"])
    raise LadderError(f"piece {piece.name}: no ladder for kind {piece.kind!r}")


def write(design, corner, temp_c, c_scale=1.0, cache=CACHE):
    """Every piece's subcircuit at a corner and temperature, as one text."""
    lines, fits = {}, {}
    parts = [f"* ladders of {design.path} at {corner}, {temp_c:g} degC, "
             f"line C times {c_scale:g}"]
    for piece in design.pieces:
        cell = design.sections[piece.section]
        if cell not in lines:
            lines[cell] = section_line(cell, corner, temp_c, c_scale, cache)
            fits[cell] = ladder.fit(lines[cell])
        parts.append(piece_subckt(piece, lines[cell], fits[cell]))
    return "\n".join(parts)

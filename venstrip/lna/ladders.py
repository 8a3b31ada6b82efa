# ============================================================================
# ladders.py    ladder subcircuits of the LNA's line pieces
# ============================================================================

import hashlib
import math
import os
import pickle
import tempfile
from dataclasses import replace
from pathlib import Path

from venstrip import kit
from venstrip.cells.build import DesignError, cell_params, read_design
from venstrip.lines import field, itf, ladder, library, model, pieces, strips, via_stack
from venstrip.lines.piece_bench import VIA_CORNERS
from venstrip.lna import design as lna_design

CACHE = Path("build/lna24/strips")
BUILD = Path("build")

# ----------------------------------------------------------------------------
# GSG pad
# ----------------------------------------------------------------------------
# A pad piece holds the full capacitance of its drawn cell (design/
# piece_capacitance.toml), which covers the pad and its taper. The feed's
# ladder carries its line's share of that, and the pad node the rest.

PAD_PORT = "S"


class LadderError(ValueError):
    """A piece whose ladder cannot be written."""


def drawn_cell(piece, kind, design=library.DESIGN):
    """Parameters of the piece's drawn cell, which must be of KIND."""
    try:
        entries = read_design(design)
    except DesignError as error:
        raise LadderError(f"piece {piece.name}: {error}") from None
    for entry in entries:
        name, found, params = cell_params(entry)
        if name == piece.cell:
            break
    else:
        raise LadderError(f"piece {piece.name}: no cell {piece.cell} in {design}")
    if found != kind:
        raise LadderError(f"piece {piece.name}: cell {piece.cell} is a {found}, not a {kind}")
    return params


def full_capacitance(piece, table=pieces.TABLE):
    """The drawn cell's full capacitance at S from the piece table, F."""
    try:
        drawn = pieces.entry(piece.cell, PAD_PORT, table)
    except pieces.PieceError as error:
        raise LadderError(f"piece {piece.name}: {error}") from None
    return (drawn["full_ground"] + drawn["full_substrate"]) * 1e-15


def pad_cell(piece, design=library.DESIGN):
    """The drawn pad cell's parameters, checked against the piece's size and feed."""
    params = drawn_cell(piece, "gsg_pad", design)
    for key in ("size", "feed"):
        if float(params.get(key, math.nan)) != getattr(piece, key):
            raise LadderError(f"piece {piece.name}: {key} of {getattr(piece, key):g} um, but "
                              f"cell {piece.cell} is drawn with {params.get(key)!r}")
    return params


def pad_capacitance(piece, line, table=pieces.TABLE, design=library.DESIGN):
    """Capacitance at the pad node, F: the drawn cell's less the feed ladder's."""
    pad_cell(piece, design)
    total = full_capacitance(piece, table)
    c = line.capacitance
    feed = (c.signal_ground + c.signal_substrate) * piece.feed * 1e-6
    if not total > feed:
        raise LadderError(f"piece {piece.name}: cell {piece.cell} holds {total * 1e15:.4g} fF, "
                          f"no more than its {piece.feed:g} um feed ({feed * 1e15:.4g} fF)")
    return total - feed


# ----------------------------------------------------------------------------
# Drawn bends and tees
# ----------------------------------------------------------------------------
# A bend or tee that names its drawn cell must have the cell's arms, and its
# arms' ladders then carry the cell's full capacitance in place of their
# line's, shared as the line's parts are.

ARM_TOLERANCE_UM = 1e-6


def drawn_arms(piece, design=library.DESIGN):
    """The piece's arm lengths, um, checked against its drawn cell."""
    params = drawn_cell(piece, piece.kind, design)
    arms = params.get("arms")
    if not isinstance(arms, list) or len(arms) != (2 if piece.kind == "bend" else 3):
        raise LadderError(f"piece {piece.name}: cell {piece.cell} gives arms {arms!r}")
    if piece.kind == "bend":
        ours, theirs = (piece.length,), (sum(float(arm) for arm in arms),)
    else:
        ours, theirs = piece.arms, tuple(float(arm) for arm in arms)
    if any(abs(mine - drawn) > ARM_TOLERANCE_UM for mine, drawn in zip(ours, theirs)):
        mine, drawn = (", ".join(f"{value:g}" for value in values) for values in (ours, theirs))
        raise LadderError(f"piece {piece.name}: centre-line lengths {mine} um, but cell "
                          f"{piece.cell} is drawn with {drawn}")
    return ours


def drawn_line(piece, line, table=pieces.TABLE, design=library.DESIGN):
    """LINE with its capacitance scaled to the drawn cell's full value over the piece."""
    length = sum(drawn_arms(piece, design)) * 1e-6
    c = line.capacitance
    own = (c.signal_ground + c.signal_substrate) * length
    scale = full_capacitance(piece, table) / own
    return replace(line, capacitance=model.Capacitance(
        *(scale * getattr(c, part) for part in library.PARTS)))


# ----------------------------------------------------------------------------
# Via transitions
# ----------------------------------------------------------------------------
# The stack's R at the corner's set of cut resistances and its partial
# self-inductance, in series from the line end (a) to the pin (b). The full
# capacitance of the cell sits at a, because most of it is the TopMetal2
# end of the signal.

def transition_series(piece, corner, build=BUILD, design=library.DESIGN):
    """(R in ohm, L in H) of the transition's via stack at a resistor corner."""
    if corner not in VIA_CORNERS:
        raise LadderError(f"piece {piece.name}: no via resistance set for corner {corner!r}")
    drawn_cell(piece, "transition", design)
    gds = Path(build) / "gds" / f"{piece.cell}.gds"
    try:
        entry = via_stack.cell_entry(design, piece.cell)
        counts = via_stack.count_cuts(gds, piece.cell, entry)
        per_cut = (via_stack.itf_resistances() if VIA_CORNERS[corner] == "typical"
                   else via_stack.magic_resistances()[VIA_CORNERS[corner]])
        henry = via_stack.inductance(entry, itf.read())
    except (via_stack.StackError, itf.ItfError, kit.KitError) as error:
        raise LadderError(f"piece {piece.name}: {error}") from None
    return via_stack.resistance(counts, per_cut), henry


# ----------------------------------------------------------------------------
# Cross-sections
# ----------------------------------------------------------------------------
# The strip loss takes two field solutions, a few seconds, so it is kept on
# disk between the benches' runs. Its key is a digest of the cell's geometry
# and shield and of every file that the solution reads: the code of the
# library, strip, field and ITF modules, the design file and the kit's ITF
# stack. The cache file's first line holds the key and a digest of the
# pickle below it, so the loss behind a stale, torn or garbled file is
# solved again and that file is never unpickled.

STRIP_LOSS_CODE = tuple(Path(module.__file__) for module in (library, strips, field, itf))


def strip_loss_inputs():
    """Every file whose bytes the strip loss of a cell depends on."""
    return [*STRIP_LOSS_CODE, Path(library.DESIGN), itf.default_path()]


def strip_loss_key(cell):
    _, _, geometry = library.design_cell(cell)
    digest = hashlib.sha256(repr((geometry, library.design_shield(cell))).encode())
    for path in strip_loss_inputs():
        try:
            data = path.read_bytes()
        except OSError as error:
            raise LadderError(f"strip loss of {cell}: cannot read {path}: {error}") from None
        digest.update(len(data).to_bytes(8, "big") + data)
    return digest.hexdigest()


def read_cached(path, key):
    """The StripLoss stored at PATH under KEY, or None."""
    try:
        head, payload = path.read_bytes().split(b"\n", 1)
    except (OSError, ValueError):
        return None
    if head != f"{key} {hashlib.sha256(payload).hexdigest()}".encode():
        return None
    try:
        loss = pickle.loads(payload)
    except (pickle.UnpicklingError, EOFError, AttributeError, ImportError, IndexError,
            TypeError, ValueError):
        return None
    return loss if isinstance(loss, strips.StripLoss) else None


def cached_strip_loss(cell, cache=CACHE):
    key = strip_loss_key(cell)
    path = Path(cache) / f"{cell}.pickle"
    loss = read_cached(path, key)
    if loss is not None:
        return loss

    loss = library.strip_loss(cell)
    payload = pickle.dumps(loss)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
    with os.fdopen(handle, "wb") as out:
        out.write(f"{key} {hashlib.sha256(payload).hexdigest()}\n".encode() + payload)
    os.replace(temporary, path)
    return loss


# C_SCALE "field" takes each cross-section's capacitance to its 2-D field
# solution, the second value beside the characterised one.
FIELD = "field"


def field_scale(cell):
    """The field solution's signal capacitance of a slow-wave cell over the characterised."""
    _, _, geometry = library.design_cell(cell)
    shield = library.design_shield(cell)
    if shield is None:
        raise LadderError(f"{cell} has no strips, and the field scale is for slow-wave cells")
    capacitance = library.capacitance(library.section(cell), "full")
    try:
        solved = strips.sheet_capacitance(geometry.signal_width, geometry.gap,
                                          geometry.ground_width, shield)
    except (strips.StripError, field.FieldError, itf.ItfError) as error:
        raise LadderError(f"field solution of {cell}: {error}") from None
    return solved / (capacitance.signal_ground + capacitance.signal_substrate)


def section_line(cell, corner, temp_c, c_scale=1.0, cache=CACHE):
    """The Line of an rflib cell's cross-section at a corner, C times C_SCALE."""
    if c_scale == FIELD:
        c_scale = field_scale(cell)
    if isinstance(c_scale, bool) or not isinstance(c_scale, (int, float)) or not c_scale > 0:
        raise LadderError(f"line capacitance scale {c_scale!r} must be positive or {FIELD!r}")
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


def series_subckt(piece):
    """A ground piece's or a wire's series R-L."""
    what = "ground return" if piece.kind == "ground" else "wire"
    return (f"* {piece.ladder}: {what} of {piece.inductance * 1e12:g} pH and "
            f"{piece.resistance * 1e3:g} mohm\n"
            + wrapper(piece.ladder, ("a", "b"), [f"R0 a s {ladder.value(piece.resistance)}",
                                                 f"L0 s b {ladder.value(piece.inductance)}"]))


def transition_subckt(piece, corner, build=BUILD, design=library.DESIGN, table=pieces.TABLE):
    ohm, henry = transition_series(piece, corner, build, design)
    farad = full_capacitance(piece, table)
    ground = ladder.GROUND
    return (f"* {piece.ladder}: {piece.cell}, {ohm:.4g} ohm, {henry * 1e12:.4g} pH, "
            f"{farad * 1e15:.4g} fF\n"
            + wrapper(piece.ladder, ("a", "b", ground), [
                f"R0 a s {ladder.value(ohm)}",
                f"L0 s b {ladder.value(henry)}",
                f"C0 a {ground} {ladder.value(farad)}"]))


def piece_subckt(piece, line, foster):
    """Subcircuit text of one piece, ports as design.PIECE_NODES and the ladder's ground."""
    name = piece.ladder
    ground = ladder.GROUND
    um = 1e-6

    if piece.kind in ("bend", "tee") and piece.cell:
        line = drawn_line(piece, line)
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
            f"cpad a {ground} {ladder.value(pad_capacitance(piece, line))}",
            f"xfeed a b {ground} {name}_feed"])
    raise LadderError(f"piece {piece.name}: no ladder for kind {piece.kind!r}")


def write(design, corner, temp_c, c_scale=1.0, cache=CACHE):
    """Every piece's subcircuit at a corner and temperature, as one text."""
    lines, fits = {}, {}
    parts = [f"* ladders of {design.path} at {corner}, {temp_c:g} degC, "
             f"line C times {c_scale}"]
    for piece in design.pieces:
        if piece.kind in lna_design.GROUNDLESS:
            parts.append(series_subckt(piece))
            continue
        if piece.kind == "transition":
            parts.append(transition_subckt(piece, corner))
            continue
        cell = design.sections[piece.section]
        if cell not in lines:
            lines[cell] = section_line(cell, corner, temp_c, c_scale, cache)
            fits[cell] = ladder.fit(lines[cell])
        parts.append(piece_subckt(piece, lines[cell], fits[cell]))
    return "\n".join(parts)

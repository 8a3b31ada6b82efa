# ============================================================================
# via_stack.py    R, L and C of a via transition
# ============================================================================
"""python -m venstrip.lines.via_stack CELL [CELL ...] [--design design/rflib.toml]

R is the sum over the levels of the stack of one cut's resistance over the
cuts that the cell's GDS holds on that level. L is the partial
self-inductance of the stack as a solid bar of its footprint, from the
landing metal's mid-plane to TopMetal2's. C is read from signoff's
extraction of the cell (build/extracted/CELL.spice)."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
from scipy import integrate

from venstrip import kit
from venstrip.cells import build, transition
from venstrip.cells.magic import KIT
from venstrip.cells.rules import RuleError
from venstrip.lines import extracted, itf

MU0 = 4e-7 * math.pi
NM = 1e-9
CUT_TOLERANCE = 1              # nm, a cut's side against its rule
MAGIC_EXTRACT = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
INTEGRAL_TOLERANCE = 1e-8      # relative, the bar's double integral


class StackError(ValueError):
    """A cell, GDS, kit file or netlist that the figures cannot be made from."""


# ----------------------------------------------------------------------------
# Per-cut resistance
# ----------------------------------------------------------------------------
# The typical figures are the kit's ITF stack (RPV), which Magic's nominal
# extraction also uses. The low-end and high-end sets of Magic's extraction
# rules give the fast and slow corners. The digital flow's VIAS_R of the
# kit (2 ohm for Via1 to Via4, 0.4 and 0.22 ohm for the top vias) is a
# router estimate, lower than even the low-end set, and is not used.

CORNERS = {"typical": "()", "fast": "(lrhc)", "slow": "(hrhc)"}
VARIANTS = re.compile(r"^\s*variants\s+(.*)$")
CONTACT = re.compile(r"^\s*contact\s+(\w+)\s+(\S+)\s*$")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError("PDK_ROOT is not set, so the kit's files cannot be found")
    return Path(root)


def itf_resistances(path=None):
    """{via: ohm per cut} of the ITF stack's VIA entries."""
    path = Path(path) if path is not None else kit_root() / itf.ITF_FILE
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StackError(f"cannot read ITF file {path}: {error}") from None
    text = "\n".join(line.split("$")[0] for line in text.splitlines())
    found = {}
    for kind, name, body in itf.ENTRY.findall(text):
        if kind != "VIA":
            continue
        try:
            found[name] = itf.number(itf.settings(body, f"{path}: VIA {name}"), "RPV",
                                     f"{path}: VIA {name}")
        except itf.ItfError as error:
            raise StackError(str(error)) from None
    missing = [via.name for via in transition.VIAS if via.name not in found]
    if missing:
        raise StackError(f"{path}: no VIA entry for {', '.join(missing)}")
    return {via.name: found[via.name] for via in transition.VIAS}


def magic_resistances(path=None):
    """{corner: {via: ohm per cut}} of Magic's extraction rules (milliohm there)."""
    path = Path(path) if path is not None else kit_root() / MAGIC_EXTRACT
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StackError(f"cannot read Magic extraction rules {path}: {error}") from None
    sets, current = {}, None
    for line in lines:
        line = line.split("#")[0]
        variants = VARIANTS.match(line)
        if variants:
            current = sets.setdefault(variants.group(1).split(",")[0].strip(), {})
            continue
        contact = CONTACT.match(line)
        if contact and current is not None:
            try:
                current[contact.group(1)] = float(contact.group(2)) / 1000
            except ValueError:
                raise StackError(f"{path}: contact {contact.group(1)} resistance "
                                 f"{contact.group(2)!r} is not a number") from None
    table = {}
    for corner, key in CORNERS.items():
        values = sets.get(key, {})
        missing = [via.magic for via in transition.VIAS if via.magic not in values]
        if missing:
            raise StackError(f"{path}: variants {key} give no contact resistance for "
                             f"{', '.join(missing)}")
        table[corner] = {via.name: values[via.magic] for via in transition.VIAS}
    return table


# ----------------------------------------------------------------------------
# Cuts in the GDS
# ----------------------------------------------------------------------------

def cell_entry(design, name):
    """The cell's transition entry from the design file."""
    try:
        cells = build.read_design(design)
    except build.DesignError as error:
        raise StackError(str(error)) from None
    entries = [entry for entry in cells if isinstance(entry, dict) and entry.get("name") == name]
    if len(entries) != 1:
        raise StackError(f"{design}: {len(entries)} [[cell]] entries named {name!r}, not one")
    params = dict(entries[0])
    params.pop("name")
    if params.pop("kind", None) != "transition":
        raise StackError(f"{design}: cell {name} is not of kind transition")
    try:
        return transition.transition(params)
    except RuleError as error:
        raise StackError(f"{design}: cell {name}: {error}") from None


def count_cuts(gds, name, entry):
    """{via: cuts} on every level of the entry's stack, each cut checked."""
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise StackError(f"cannot read {gds}: {error}") from None
    tops = [cell for cell in library.top_level() if cell.name == name]
    if len(tops) != 1:
        raise StackError(f"{gds}: no top cell {name}")
    polygons = tops[0].get_polygons(depth=None)

    counts = {}
    stack = transition.vias_from(entry.landing_metal)
    for via in transition.VIAS:
        layer = kit.gds_layer(KIT, via.name, "VIA")
        cuts = [polygon for polygon in polygons
                if (polygon.layer, polygon.datatype) == layer]
        if via not in stack:
            if cuts:
                raise StackError(f"{gds}: {len(cuts)} {via.name} cuts below the landing "
                                 f"on {entry.landing_metal}")
            continue
        if not cuts:
            raise StackError(f"{gds}: no {via.name} cut, so the stack is open")
        for polygon in cuts:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            sides = (round((x1 - x0) * 1000), round((y1 - y0) * 1000))
            square = len(polygon.points) == 4 and abs(polygon.area() * 1e6 - sides[0] * sides[1]) < 1
            if not square or any(abs(side - via.size) > CUT_TOLERANCE for side in sides):
                raise StackError(f"{gds}: a {via.name} cut of {sides[0]} by {sides[1]} nm at "
                                 f"({x0:g}, {y0:g}) um is not the {via.size} nm square "
                                 f"of {via.size_rule}")
        counts[via.name] = len(cuts)
    return counts


def resistance(counts, per_cut):
    """Ohm through the stack: each level's cuts in parallel, the levels in series."""
    return sum(per_cut[name] / cuts for name, cuts in counts.items())


# ----------------------------------------------------------------------------
# Partial self-inductance
# ----------------------------------------------------------------------------

def filament_mutual(distance, length):
    """Partial mutual inductance of two parallel filaments side by side, H."""
    root = math.hypot(length, distance)
    return MU0 / (2 * math.pi) * (length * math.asinh(length / distance) - root + distance)


def bar_inductance(width, depth, length):
    """Partial self-inductance of a bar of WIDTH x DEPTH cross-section, H.

    The mutual inductance of filaments averaged over every pair of points
    of the cross-section, written over their offsets (u, v).
    """
    if min(width, depth, length) <= 0:
        raise StackError(f"bar of {width} x {depth} x {length} m has no volume")

    def weight(v, u):
        distance = math.hypot(u, v)
        if distance == 0:
            return 0.0
        return (width - u) * (depth - v) * filament_mutual(distance, length)

    total, _ = integrate.dblquad(weight, 0, width, 0, depth,
                                 epsabs=0, epsrel=INTEGRAL_TOLERANCE)
    return 4 * total / (width * depth) ** 2


def stack_height(entry, stack):
    """Landing metal's mid-plane to TopMetal2's, m."""
    try:
        top = stack.conductor("TopMetal2")
        landing = stack.conductor(entry.landing_metal)
    except itf.ItfError as error:
        raise StackError(str(error)) from None
    return (top.bottom + top.top) / 2 - (landing.bottom + landing.top) / 2


def inductance(entry, stack):
    return bar_inductance(entry.landing_length * NM, entry.landing_width * NM,
                          stack_height(entry, stack))


# ----------------------------------------------------------------------------
# Capacitance from the extraction
# ----------------------------------------------------------------------------

def capacitance(netlist, name):
    """{part: farad} of the signal in signoff's extraction of the cell."""
    try:
        network = extracted.read_subckt(netlist, name)
        if "S" not in network.ports:
            raise StackError(f"{netlist}: subcircuit {name} has no port S")
        pairs = extracted.line_pairs(network)
        return {"signal_ground": pairs["signal_ground"],
                "signal_substrate": pairs["signal_substrate"],
                "direct": extracted.direct_capacitance(network, "S"),
                "total": extracted.signal_capacitance(network, "S")}
    except extracted.NetlistError as error:
        raise StackError(str(error)) from None


# ----------------------------------------------------------------------------
# Figures of one cell
# ----------------------------------------------------------------------------

@dataclass
class Figures:
    name: str
    landing: str
    counts: dict
    resistance: dict           # corner: ohm
    inductance: float          # H
    height: float              # m
    capacitance: dict          # part: farad


def figures(name, design, gds, netlist, itf_path=None, magic_path=None):
    entry = cell_entry(design, name)
    counts = count_cuts(gds, name, entry)
    corners = magic_resistances(magic_path)
    per_cut = dict(corners, typical=itf_resistances(itf_path))
    try:
        stack = itf.read(itf_path)
    except itf.ItfError as error:
        raise StackError(str(error)) from None
    return Figures(name, entry.landing_metal, counts,
                   {corner: resistance(counts, table) for corner, table in per_cut.items()},
                   inductance(entry, stack), stack_height(entry, stack),
                   capacitance(netlist, name))


def report(result):
    rows = [(f"cuts_{via.lower()}", f"{cuts:d}") for via, cuts in result.counts.items()]
    rows += [(f"r_{corner}_ohm", f"{ohm:.4f}") for corner, ohm in result.resistance.items()]
    rows.append(("l_ph", f"{result.inductance * 1e12:.3f}"))
    rows += [(f"c_{part}_ff", f"{farad * 1e15 + 0.0:.3f}")
             for part, farad in result.capacitance.items()]
    lines = [f"{result.name}: TopMetal2 to {result.landing}, "
             f"stack {result.height * 1e6:.3f} um high"]
    lines += [f"  {key:<22} {value:>9}" for key, value in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lines.via_stack")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--design", type=Path, default=Path("design/rflib.toml"))
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            result = figures(name, args.design, args.build / "gds" / f"{name}.gds",
                             args.build / "extracted" / f"{name}.spice")
            print(report(result))
    except (StackError, kit.KitError, itf.ItfError) as error:
        print(f"venstrip.lines.via_stack: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

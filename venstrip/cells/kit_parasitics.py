# ============================================================================
# kit_parasitics.py    substrate capacitance of the LNA's kit devices
# ============================================================================
"""python -m venstrip.cells.kit_parasitics design/lna24.toml [--extracted build/extracted] -o TABLE

Reads signoff's extraction of every kit device cell (signoff extract
signoff/lna24.toml CELL) and writes each terminal's capacitance to the
substrate and between the terminals. The MIM bottom plates are held
against the parallel-plate capacitance of the kit's ITF stack first."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from venstrip.cells import kit_devices
from venstrip.cells.kit_devices import DesignError
from venstrip.lines import extracted, itf
from venstrip.lines.extracted import NetlistError

GENERATOR = "venstrip.cells.kit_parasitics"
EPSILON0 = 8.8541878128e-12    # F/m
SUBSTRATE = "SUB"

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
# Magic's area term for Metal5 to the substrate and the plate over the ITF
# oxide differ by about 4 %, so 10 % holds that and refuses any factor of 2.
# Magic writes its plate capacitance as area times a density plus perimeter
# times a fringe, so each plate must lie on that fit within 2 %.

HAND_TOLERANCE = 0.10
FIT_TOLERANCE = 0.02


class ParasiticsError(ValueError):
    """An extraction or a table that cannot be characterised."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path, device):
    """The R-C network of DEVICE's cell, its one kit device checked and left out."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"cannot read {path}: {error}") from None

    ports, found, kept, inside, ended = None, [], [], False, False
    for line in extracted.logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("*"):
            continue
        if head == ".subckt":
            if inside or ended:
                raise ParasiticsError(f"{path}: more than one subcircuit")
            if fields[1:2] != [device.name]:
                raise ParasiticsError(f"{path}: subcircuit {' '.join(fields[1:2])!r}, "
                                      f"not {device.name}")
            ports, inside = fields[2:], True
            continue
        if not inside:
            raise ParasiticsError(f"{path}: '{line[:60]}' outside the subcircuit")
        if head == ".ends":
            inside, ended = False, True
            continue
        if head.startswith("x"):
            found.append(fields)
            continue
        kept.append(line)
    if ports is None:
        raise ParasiticsError(f"{path}: no subcircuit {device.name}")
    if not ended:
        raise ParasiticsError(f"{path}: subcircuit {device.name} has no .ends")
    if tuple(ports) != device.ports:
        raise ParasiticsError(f"{path}: ports '{' '.join(ports)}', not "
                              f"'{' '.join(device.ports)}'")
    check_device(path, device, found)

    network = extracted.Network(device.name, ports)
    for line in kept:
        fields = line.split()
        if fields[0][0].lower() not in "cr" or len(fields) != 4:
            raise ParasiticsError(f"{path}: '{line[:60]}' is no two-terminal C or R")
        try:
            element = (fields[1], fields[2], extracted.value(fields[3], path.name))
        except NetlistError as error:
            raise ParasiticsError(str(error)) from None
        if not element[2] > 0:
            raise ParasiticsError(f"{path}: '{line[:60]}' is not positive")
        (network.capacitors if fields[0][0].lower() == "c" else network.resistors).append(element)
    if not network.capacitors:
        raise ParasiticsError(f"{path}: no parasitic capacitance")
    return network


def check_device(path, device, found):
    """Exactly one instance of the device's model at the drawn size."""
    if len(found) != 1:
        raise ParasiticsError(f"{path}: {len(found)} devices, the cell draws one {device.model}")
    fields = found[0]
    models = [field for field in fields[1:] if "=" not in field]
    if not models or models[-1] != device.model:
        raise ParasiticsError(f"{path}: the device is not a {device.model}: {' '.join(fields)}")
    sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    for key, drawn in (("w", device.width), ("l", device.length)):
        if key not in sizes:
            raise ParasiticsError(f"{path}: the {device.model} has no {key}")
        try:
            value = extracted.value(sizes[key], path.name)
        except NetlistError as error:
            raise ParasiticsError(str(error)) from None
        if not math.isclose(value, drawn * 1e-9, rel_tol=1e-6):
            raise ParasiticsError(f"{path}: {key}={sizes[key]}, the cell draws "
                                  f"{drawn / 1000:g} um")


# ----------------------------------------------------------------------------
# Capacitances
# ----------------------------------------------------------------------------
# The rppd PCell's body is extracted as a node of its own with no DC path,
# so the full value eliminates it and the direct value leaves it out.

def capacitances(network, device):
    """{(terminal, terminal): (direct F, full F)} over the ports and the substrate."""
    named = extracted.terminals(network)
    missing = [port for port in device.ports if port not in named]
    if missing:
        raise ParasiticsError(f"{device.name}: no capacitance at {', '.join(missing)}")
    if SUBSTRATE not in named:
        raise ParasiticsError(f"{device.name}: the substrate is no terminal of its own; "
                              "the cell must hold no tie")
    names, matrix = extracted.reduce(network)
    order = [*device.ports, SUBSTRATE]
    result = {}
    for i, first in enumerate(order):
        for second in order[i + 1:]:
            direct = sum(farad for a, b, farad in network.capacitors
                         if (a in named[first] and b in named[second])
                         or (b in named[first] and a in named[second]))
            full = -matrix[names.index(first), names.index(second)]
            if direct < 0 or full < direct * (1 - 1e-9):
                raise ParasiticsError(f"{device.name}: {first} to {second} is "
                                      f"{direct:.3e} F direct and {full:.3e} F in full")
            result[(first, second)] = (direct, full)

    # Every drawn terminal lies over the substrate, so a zero is a lost capacitor.
    for port in device.ports:
        if not result[(port, SUBSTRATE)][1] > 0:
            raise ParasiticsError(f"{device.name}: {port} has no capacitance to the substrate")
    return result


# ----------------------------------------------------------------------------
# Bottom plate by hand
# ----------------------------------------------------------------------------

def plate_density(stack, conductor="Metal5"):
    """F/m2 from the underside of CONDUCTOR to the silicon, the oxides in series."""
    bottom = stack.conductor(conductor).bottom
    resistance = 0.0
    for layer in stack.dielectrics:
        thickness = min(layer.top, bottom) - layer.bottom
        if thickness > 0:
            resistance += thickness / layer.permittivity
    if resistance <= 0:
        raise ParasiticsError(f"{stack.path}: no oxide under {conductor}")
    return EPSILON0 / resistance


def plate_outline(device):
    """Area in m2 and perimeter in m of the PCell's Metal5 bottom plate."""
    rim = 2 * kit_devices.BOTTOM_ENCLOSURE
    width, length = (device.width + rim) * 1e-9, (device.length + rim) * 1e-9
    return width * length, 2 * (width + length)


def fit_plates(plates):
    """(density F/m2, fringe F/m) from [(area, perimeter, farad)], least squares."""
    shapes = {(round(area / perimeter, 15)) for area, perimeter, _ in plates}
    if len(shapes) < 2:
        raise ParasiticsError("the plate fit needs two MIM sizes of different area "
                              "over perimeter")
    matrix = np.array([[area, perimeter] for area, perimeter, _ in plates])
    farads = np.array([farad for *_, farad in plates])
    (density, fringe), *_ = np.linalg.lstsq(matrix, farads, rcond=None)
    return density, fringe


def check_plates(plates, hand):
    """The fitted area term against HAND, and every plate against the fit."""
    density, fringe = fit_plates(plates)
    if not (density > 0 and fringe >= 0):
        raise ParasiticsError(f"the bottom plates fit {density * 1e6:.3f} aF/um2 and "
                              f"{fringe * 1e12:.3f} aF/um, not both positive")
    if abs(density / hand - 1) > HAND_TOLERANCE:
        raise ParasiticsError(f"the bottom plates' area term is {density * 1e6:.3f} aF/um2, "
                              f"the ITF stack gives {hand * 1e6:.3f} by hand "
                              f"(more than {HAND_TOLERANCE:.0%} apart)")
    for area, perimeter, farad in plates:
        expected = density * area + fringe * perimeter
        if abs(farad / expected - 1) > FIT_TOLERANCE:
            raise ParasiticsError(f"a bottom plate of {area * 1e12:.2f} um2 has "
                                  f"{farad * 1e15:.3f} fF, off the fit's "
                                  f"{expected * 1e15:.3f} fF")
    return density, fringe


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def characterise(found, folder, stack):
    rows = []
    for device in found:
        network = read_netlist(Path(folder) / f"{device.name}.spice", device)
        rows.append((device, capacitances(network, device)))

    hand = plate_density(stack)
    plates = [(*plate_outline(device), pairs[("MINUS", SUBSTRATE)][1])
              for device, pairs in rows if device.model == "cap_cmim"]
    if not plates:
        raise ParasiticsError("no cap_cmim cell to hold against the hand calculation")
    density, fringe = check_plates(plates, hand)
    return rows, hand, density, fringe


def key(first, second):
    return f"{first.lower()}_{second.lower()}"


def aligned(pairs):
    width = max(len(name) for name, _ in pairs)
    return [f"{name:<{width}} = {text}" for name, text in pairs]


def table(rows, hand, density, fringe, design_path):
    def femto(farad):
        return f"{farad * 1e15:.3f}"

    lines = [
        "# " + "=" * 76,
        "# device_parasitics.toml    extracted parasitics of the LNA's kit devices",
        "# " + "=" * 76,
        f"# Generated by python -m {GENERATOR} {design_path} from",
        "# signoff extract signoff/lna24.toml CELL; do not edit. Capacitances in",
        "# fF. SUB is the substrate under the cell, which the LNA ties to VSS.",
        "# The full value eliminates the rppd body's own node, and the direct",
        "# value is the extraction's capacitors between the two terminals alone.",
        "# hand_af_um2 is Metal5 over the ITF oxide to the silicon as a parallel",
        "# plate, and the bottom plates' fit gives the extraction's area term.",
        "",
        "[plate]",
        *aligned([("hand_af_um2", f"{hand * 1e6:.3f}"),
                  ("fitted_af_um2", f"{density * 1e6:.3f}"),
                  ("fringe_af_um", f"{fringe * 1e12:.3f}")]),
    ]
    for device, pairs in rows:
        values = [("cell", f'"{device.name}"'),
                  ("model", f'"{device.model}"'),
                  ("width", f"{device.width / 1000:g}"),
                  ("length", f"{device.length / 1000:g}"),
                  ("users", "[" + ", ".join(f'"{user}"' for user in device.users) + "]")]
        if device.model == "cap_cmim":
            area, _ = plate_outline(device)
            values += [("plate_um2", f"{area * 1e12:.2f}"),
                       ("hand_plate_ff", femto(hand * area))]
        for pair, (direct, full) in pairs.items():
            values += [(key(*pair) + "_ff", femto(full)),
                       (key(*pair) + "_direct_ff", femto(direct))]
        lines += ["", "[[device]]", *aligned(values)]
    return "\n".join(lines) + "\n"


def write(path, text):
    """Writes PATH whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.part")
    scratch.write_text(text)
    os.replace(scratch, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("design", type=Path)
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--itf", type=Path, default=None)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        found = kit_devices.read_design(args.design)
        rows, hand, density, fringe = characterise(found, args.extracted, itf.read(args.itf))
        write(args.output, table(rows, hand, density, fringe, args.design))
    except (DesignError, ParasiticsError, itf.ItfError, OSError) as error:
        # A stale table from an earlier run would pass for this one.
        args.output.unlink(missing_ok=True)
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}: {len(rows)} devices, bottom plates "
          f"{density * 1e6:.3f} aF/um2 against {hand * 1e6:.3f} by hand")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# mirror.py    bias core layout: R_ref, ballast and PD shunt
# ============================================================================
"""python -m venstrip.cells.mirror design/lna24.toml [--build build]

The resistors and the switch are the kit's SG13_dev rppd and nmos PCells,
drawn by KLayout at the sizes of the design file's [mirror] table; the gate
strap, the substrate tie, the wiring and the port labels are drawn here.
Lengths are in nm, with the switch's first source finger at the origin."""

import argparse
import sys
from pathlib import Path

from venstrip import tomlfile
from venstrip.cells import pcells

NAME = "mirror"
GENERATOR = "venstrip.cells.mirror"
GRID = 5                       # nm

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# (PCell, design keys, place of the PCell's origin in nm)

DEVICES = {
    "R_ref":     ("rppd", ("width", "length"), (3_000, 0)),
    "R_ballast": ("rppd", ("width", "length"), (5_500, 0)),
    "M_pd":      ("nmos", ("width", "length", "fingers"), (0, 0)),
}


# ----------------------------------------------------------------------------
# Design entry
# ----------------------------------------------------------------------------

class MirrorError(ValueError):
    """A [mirror] entry that is missing or cannot be drawn."""


def size_um(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise MirrorError(f"{what} must be a positive number of um, not {value!r}")
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID:
        raise MirrorError(f"{what} = {value} um is off the {GRID} nm grid")
    return value


def read_sizes(entry, source):
    """{device: {key: value}} of a [mirror] table, every key checked."""
    if not isinstance(entry, dict):
        raise MirrorError(f"{source}: [{NAME}] must be a table")
    unknown = set(entry) - set(DEVICES)
    if unknown:
        raise MirrorError(f"{source}: [{NAME}] has unknown devices {', '.join(sorted(unknown))}")
    sizes = {}
    for device, (_, keys, _) in DEVICES.items():
        if device not in entry:
            raise MirrorError(f"{source}: [{NAME}] has no {device}")
        values = entry[device]
        if not isinstance(values, dict) or set(values) != set(keys):
            raise MirrorError(f"{source}: {NAME}.{device} needs exactly {', '.join(keys)}")
        sizes[device] = {key: size_um(values[key], f"{NAME}.{device}.{key}")
                         for key in keys if key != "fingers"}
        if "fingers" in keys:
            fingers = values["fingers"]
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise MirrorError(f"{source}: {NAME}.{device}.fingers must be a whole number "
                                  f"of at least 1, not {fingers!r}")
            sizes[device]["fingers"] = fingers
    return sizes


def read_design(path):
    design = tomlfile.read(path, MirrorError)
    if NAME not in design:
        raise MirrorError(f"{path}: no [{NAME}] table")
    return read_sizes(design[NAME], path)


def pcell_parameters(sizes):
    """{device: (PCell, parameters, place)}; the PCells take strings in um."""
    placed = {}
    for device, (pcell, _, place) in DEVICES.items():
        size = sizes[device]
        parameters = {"w": f"{size['width']:g}u", "l": f"{size['length']:g}u"}
        if pcell == "rppd":
            parameters["b"] = "0"
        else:
            parameters["ng"] = str(size["fingers"])
        placed[device] = (pcell, parameters, place)
    return placed


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Drawn for the widths of design/lna24.toml (R_ref 1 um, R_ballast 0.5 um,
# M_pd 5 um in two fingers of 0.13 um), so a change of width or of M_pd
# needs the boxes below redrawn. The resistors' far contacts, which carry
# the VCC and BASE ports, follow their lengths. The nmos PCell with ng = 2 draws
# sources at x 70-230 and 1090-1250, the drain at 580-740 and gates at
# 340-470 and 850-980, 2.5 um tall. It draws no gate contact and no body
# tie, so both are added.

# (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)

RECTS = [
    # gate strap and contact, PD
    (GATPOLY, (340, 2_680, 980, 3_040)),
    (CONT, (580, 2_780, 740, 2_940)),
    (METAL1, (500, 2_720, 820, 3_040)),

    # substrate tie and ground bar, VSS
    (ACTIV, (-1_300, 0, -500, 2_500)),
    (PSD, (-1_480, -180, -320, 2_680)),
    (METAL1, (-1_300, -700, -500, 2_500)),
    (METAL1, (-1_300, -700, 1_250, -400)),
    (METAL1, (70, -700, 230, 0)),
    (METAL1, (1_090, -700, 1_250, 0)),

    # drain to R_ref on Metal2, REF
    (METAL1, (555, 1_100, 765, 1_400)),
    (VIA1, (565, 1_155, 755, 1_345)),
    (METAL2, (515, 1_100, 2_600, 1_400)),
    (METAL2, (2_300, -430, 2_600, 1_400)),
    (METAL2, (2_300, -430, 3_500, -130)),
    (VIA1, (3_250, -375, 3_440, -185)),

    # R_ref to the ballast, REF
    (METAL1, (3_020, -430, 5_980, -130)),
]

# (text, rect on Metal1); the rppd PCell's far contact lies 130 to 430 nm
# past its body
def ports(sizes):
    ref = round(sizes["R_ref"]["length"] * 1000)
    ballast = round(sizes["R_ballast"]["length"] * 1000)
    return [
        ("VCC", (3_020, ref + 130, 3_980, ref + 430)),
        ("PD", (500, 2_720, 820, 3_040)),
        ("REF", (4_200, -430, 5_300, -130)),
        ("BASE", (5_520, ballast + 130, 5_980, ballast + 430)),
        ("VSS", (-1_300, -700, -500, 2_500)),
    ]

# Contacts of the tie, 0.16 um at a 0.36 um pitch in one column
TIE_CONTACTS = [(CONT, (-990, y, -830, y + 160)) for y in range(100, 2_300, 360)]


KLAYOUT_BODY = '''
for device, (pcell, params, (x, y)) in data["devices"].items():
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"no {pcell} in the SG13_dev library")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))

for (layer, datatype), (x0, y0, x1, y1) in data["rects"]:
    top.shapes(layout.layer(layer, datatype)).insert(pya.Box(x0, y0, x1, y1))

for text, (x0, y0, x1, y1) in data["ports"]:
    top.shapes(layout.layer(*data["pin"])).insert(pya.Box(x0, y0, x1, y1))
    top.shapes(layout.layer(*data["text"])).insert(
        pya.Text(text, (x0 + x1) // 10 * 5, (y0 + y1) // 10 * 5))
'''


def script(sizes, gds):
    data = {"name": NAME, "gds": str(gds), "devices": pcell_parameters(sizes),
            "rects": RECTS + TIE_CONTACTS, "ports": ports(sizes),
            "pin": METAL1_PIN, "text": METAL1_TEXT}
    return pcells.script(NAME, GENERATOR, data, KLAYOUT_BODY)


def build(sizes, folder):
    """Writes FOLDER/gds/mirror.gds through KLayout."""
    return pcells.draw(NAME, folder, lambda gds: script(sizes, gds))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("design", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        print(f"wrote {build(read_design(args.design), args.build)}")
    except (MirrorError, FileNotFoundError, RuntimeError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

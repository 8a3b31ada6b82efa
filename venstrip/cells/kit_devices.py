# ============================================================================
# kit_devices.py    lone cap_cmim and rppd cells of the LNA
# ============================================================================
"""python -m venstrip.cells.kit_devices design/lna24.toml [--build build] [--list]

One cell for each size of cap_cmim and rppd that the LNA draws, so that
each can be extracted and characterised on its own. The kit's SG13_dev
PCells draw the device, and only the port labels are added."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from venstrip import kit, tomlfile, xschem
from venstrip.cells import pcells

KIT = "ihp-sg13g2"
GENERATOR = "venstrip.cells.kit_devices"

# ----------------------------------------------------------------------------
# Rules and PCell geometry, nm
# ----------------------------------------------------------------------------
# MIM.a, MIM.g and the rppd minimum from the SG13G2 layout rules; the rim
# and the contact rows as the SG13_dev PCells draw them.

GRID = 5
MIM_SIDE_MIN = 1_140           # MIM.a
MIM_AREA_MAX = 5_625_000_000   # MIM.g, nm2
BOTTOM_ENCLOSURE = 600         # Metal5 beyond MIM
RPPD_SIDE_MIN = 500
RPPD_CONTACT_LOW = (-430, -130)        # Metal1 of the lower end, y from the body's start
RPPD_CONTACT_HIGH = (130, 430)         # above the body's end

MIM_LAYER = (36, 0)
POLYRES_LAYER = (128, 0)

MIM_PORTS = ("PLUS", "MINUS")          # top plate first, as the model takes them
RPPD_PORTS = ("A", "B")                # pin 1 at the lower contact, pin 2 at the upper
MODELS = {"cap_cmim": ("cmim", "mim", MIM_PORTS), "rppd": ("rppd", "rppd", RPPD_PORTS)}


class DesignError(ValueError):
    """A device entry that cannot be drawn."""


# ----------------------------------------------------------------------------
# Devices of the design file
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    model: str                 # cap_cmim or rppd
    width: int                 # nm
    length: int
    users: tuple               # design names that take this size

    @property
    def name(self):
        prefix = MODELS[self.model][1]
        return f"{prefix}_{size_name(self.width)}x{size_name(self.length)}"

    @property
    def ports(self):
        return MODELS[self.model][2]


def size_name(value):
    text = f"{value / 1000:g}"
    return text.replace(".", "p")


def nm(value_um, what):
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or value_um <= 0:
        raise DesignError(f"{what} must be a positive number of um, not {value_um!r}")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID:
        raise DesignError(f"{what} = {value_um} um is off the {GRID} nm grid")
    return value


def check_size(model, width, length, what):
    if model == "cap_cmim":
        if min(width, length) < MIM_SIDE_MIN:
            raise DesignError(f"{what}: a side under {MIM_SIDE_MIN / 1000} um breaks MIM.a")
        if width * length > MIM_AREA_MAX:
            raise DesignError(f"{what}: {width / 1000} x {length / 1000} um is "
                              f"{width * length / 1e6:g} um2, over MIM.g's 5625 um2")
    elif min(width, length) < RPPD_SIDE_MIN:
        raise DesignError(f"{what}: an rppd under 0.5 x 0.5 um cannot be drawn")


def devices(design, source="design"):
    """Every size of cap_cmim and rppd in DESIGN, with the mim_array's unit."""
    if not isinstance(design, dict):
        raise DesignError(f"{source}: not a design table")
    found = {}

    def add(model, width_um, length_um, user):
        width, length = nm(width_um, f"{user}.width"), nm(length_um, f"{user}.length")
        check_size(model, width, length, user)
        found.setdefault((model, width, length), []).append(user)

    entries = design.get("device", [])
    if not isinstance(entries, list):
        raise DesignError(f"{source}: [[device]] must be a list of tables")
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise DesignError(f"{source}: a [[device]] without a name")
        if "model" not in entry:
            continue
        model = entry["model"]
        if model not in MODELS:
            continue
        if "width" not in entry or "length" not in entry:
            raise DesignError(f"{source}: {entry['name']} needs width and length")
        add(model, entry["width"], entry["length"], entry["name"])

    arrays = [entry for entry in design.get("cell", [])
              if isinstance(entry, dict) and entry.get("kind") == "mim_array"]
    for entry in arrays:
        name = entry.get("name", "mim_array")
        if "unit_width" not in entry or "unit_length" not in entry:
            raise DesignError(f"{source}: {name} needs unit_width and unit_length")
        add("cap_cmim", entry["unit_width"], entry["unit_length"], f"{name}.unit")

    if not found:
        raise DesignError(f"{source}: no cap_cmim or rppd to draw")
    return [Device(model, width, length, tuple(users))
            for (model, width, length), users in sorted(found.items())]


def read_design(path):
    return devices(tomlfile.read(path, DesignError), path)


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# PLUS sits in the middle of the TopMetal1 top plate and MINUS on the
# Metal5 rim, half the enclosure left of the MIM edge, where no TopMetal1
# lies over it. The rppd ends are labelled in the middle of their Metal1.

def labels(device):
    """(text, layer, (x, y)) in nm of the PCell placed at the origin."""
    width, length = device.width, device.length
    if device.model == "cap_cmim":
        return [("PLUS", "TopMetal1", (width // 2 // GRID * GRID, length // 2 // GRID * GRID)),
                ("MINUS", "Metal5", (-BOTTOM_ENCLOSURE // 2, length // 2 // GRID * GRID))]
    x = width // 2 // GRID * GRID
    return [("A", "Metal1", (x, sum(RPPD_CONTACT_LOW) // 2)),
            ("B", "Metal1", (x, length + sum(RPPD_CONTACT_HIGH) // 2))]


# ----------------------------------------------------------------------------
# KLayout script
# ----------------------------------------------------------------------------

KLAYOUT_BODY = '''
cell = layout.create_cell(data["pcell"], "SG13_dev", data["parameters"])
if cell is None:
    raise SystemExit(f"no {data['pcell']} in the SG13_dev library")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, 0)))

for text, (layer, datatype), (x, y) in data["labels"]:
    top.shapes(layout.layer(layer, datatype)).insert(pya.Text(text, x, y))
'''


def um(value):
    return f"{value / 1000:g}u"


def script(device, gds):
    pcell = MODELS[device.model][0]
    parameters = {"w": um(device.width), "l": um(device.length)}
    if device.model == "rppd":
        parameters["b"] = "0"
    texts = [(text, kit.gds_layer(KIT, layer, "NAME"), place)
             for text, layer, place in labels(device)]
    data = {"name": device.name, "gds": str(gds), "pcell": pcell,
            "parameters": parameters, "labels": texts}
    return pcells.script(device.name, GENERATOR, data, KLAYOUT_BODY)


# ----------------------------------------------------------------------------
# Checks on the GDS
# ----------------------------------------------------------------------------

def check_gds(device, path):
    library = gdstk.read_gds(str(path))
    tops = [cell for cell in library.top_level() if cell.name == device.name]
    if len(tops) != 1:
        raise RuntimeError(f"{path}: no single top cell {device.name}")
    top = tops[0]
    polygons = top.get_polygons(depth=None)

    body_layer = MIM_LAYER if device.model == "cap_cmim" else POLYRES_LAYER
    bodies = gdstk.boolean([p for p in polygons if (p.layer, p.datatype) == body_layer], [], "or")
    if len(bodies) != 1:
        raise RuntimeError(f"{path}: {len(bodies)} device bodies on {body_layer}, not one")
    if device.model == "cap_cmim":
        drawn = bodies[0].area()
        planned = device.width * device.length / 1e6
        if abs(drawn - planned) > 1e-3:
            raise RuntimeError(f"{path}: MIM of {drawn:.3f} um2, the entry gives {planned:.3f}")

    texts = {label.text for label in top.labels}
    missing = [port for port in device.ports if port not in texts]
    if missing:
        raise RuntimeError(f"{path}: no {', '.join(missing)} label in {device.name}")


# ----------------------------------------------------------------------------
# xschem schematic
# ----------------------------------------------------------------------------
# The rppd body goes to a net of its own. The cell holds no substrate tie,
# and the kit's LVS does not compare a resistor's substrate terminal.

def schematic(device, design_path):
    def size(value):
        return f"{value / 1000:g}e-6"

    lines = [*xschem.HEAD,
             f"T {{{device.name}, written by {GENERATOR} from {design_path}}} "
             "-200 -200 0 0 0.3 0.3 {}"]
    for index, port in enumerate(device.ports):
        lines.append(f"C {{iopin.sym}} -200 {index * 60} 0 0 {{name=p{index + 1} lab={port}}}")
    first, second = device.ports
    if device.model == "cap_cmim":
        lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} 0 0 0 0 {{name=C1 model=cap_cmim "
                     f"w={size(device.width)} l={size(device.length)} m=1 spiceprefix=X}}")
    else:
        lines.append(f"C {{sg13g2_pr/rppd.sym}} 0 0 0 0 {{name=R1 w={size(device.width)} "
                     f"l={size(device.length)} model=rppd body=SUB spiceprefix=X b=0 m=1}}")
    lines.append(f"C {{lab_pin.sym}} 0 -30 0 0 {{name=l0 sig_type=std_logic lab={first}}}")
    lines.append(f"C {{lab_pin.sym}} 0 30 0 0 {{name=l1 sig_type=std_logic lab={second}}}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(device, folder, design_path):
    (folder / "schematics").mkdir(parents=True, exist_ok=True)
    (folder / "schematics" / f"{device.name}.sch").write_text(schematic(device, design_path))
    gds = pcells.draw(device.name, folder, lambda path: script(device, path))
    check_gds(device, gds)
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("design", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    args = parser.parse_args(argv)

    try:
        found = read_design(args.design)
        if args.list:
            print(" ".join(device.name for device in found))
            return 0
        for device in found:
            build(device, args.build, args.design)
            print(f"built {device.name}: {device.model} for {', '.join(device.users)}")
    except (DesignError, RuntimeError, FileNotFoundError, kit.KitError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

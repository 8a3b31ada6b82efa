# ============================================================================
# mim_array.py    cap_cmim decoupling array with rppd damping
# ============================================================================
"""python -m venstrip.cells.mim_array design/lna24.toml [--build build]

The kit's KLayout PCells (SG13_dev cmim and rppd) draw the devices, and the
wiring is added as plain boxes in the same KLayout run."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from venstrip import kit, tomlfile, xschem
from venstrip.cells import pcells

KIT = "ihp-sg13g2"
GENERATOR = "venstrip.cells.mim_array"

# ----------------------------------------------------------------------------
# Rules and kit constants, nm
# ----------------------------------------------------------------------------
# Values from the SG13G2 layout rules (MIM, Vn, TV2, Mn) and from the cmim
# and rppd PCells as drawn by the kit's KLayout library.

GRID = 5
MIM_AREA_MAX = 5_625_000_000   # MIM.g, nm2
MIM_SIDE_MIN = 1_140           # MIM.a
MIM_SPACE = 600                # MIM.b
BOTTOM_ENCLOSURE = 600         # MIM.c, Metal5 beyond MIM as the PCell draws it
TOP_INSET = 330                # TopMetal1 inside MIM as the PCell draws it
SLIT_FREE_WIDTH = 30_000       # Slt.c

VIA_SIZE = 190                 # V1.a, Vn.a
VIA_SPACE = 290                # V1.b1, Vn.b1 (arrays)
VIA_ENCLOSURE = 100            # over V1.c1, Vn.c1
TOPVIA2_SIZE = 900             # TV2.a
TOPVIA2_SPACE = 1_060          # TV2.b
TOPVIA2_ENCLOSURE = 500        # TV2.c, TV2.d

RPPD_WIDTH_MIN = 500
RPPD_LENGTH_MIN = 500
RPPD_SHEET = 260.0             # ohm/sq, typical
RPPD_END = 35e-6               # ohm m, each contact end
RPPD_WIDTH_GROWTH = 6          # nm, weff = w + 6 nm
RPPD_CONTACT_LOW = (-430, -130)        # Metal1 of the lower end, y from the body's start
RPPD_CONTACT_HIGH = (130, 430)         # above the body's end
RPPD_METAL_INSET = 20                  # Metal1 inside the body's width

UNIT_GAP = 5_000               # MIM to MIM
PAD_HEIGHT = 2_500             # Metal1 landing of each rppd end
RESISTOR_DROP = 10_000         # MIM bottom to rppd body top
BUS_HEIGHT = 5_000
SPINE_WIDTH = 6_000
SPINE_GAP = 4_000
STRAP_WIDTH = 20_000           # TopMetal2 over each row, under Slt.c

# The stream map lists only routing layers, so these two come from the
# kit's layer table (sg13g2.lyp).
MIM_LAYER = (36, 0)
POLYRES_LAYER = (128, 0)

MU0 = 4e-7 * math.pi
CMIM_DENSITY = 1.5e-3          # F/m2, cmim_core CJ at tt
CMIM_PERIMETER = 40e-12        # F/m, cmim_core CJSW


class DesignError(ValueError):
    """A design entry that cannot be drawn."""


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@dataclass
class Plan:
    name: str
    unit_width: int
    unit_length: int
    rows: int
    columns: int
    damping: dict | None
    boxes: list = field(default_factory=list)       # (layer, (x0, y0, x1, y1))
    units: list = field(default_factory=list)       # (x, y, damped)
    resistors: list = field(default_factory=list)   # (x, y) of each body's lower left
    labels: list = field(default_factory=list)      # (text, layer, (x, y))

    def add(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, (x0, y0, x1, y1)))

    @property
    def damped_units(self):
        return sum(1 for *_, damped in self.units if damped)

    @property
    def bare_units(self):
        return len(self.units) - self.damped_units


def nm(value_um, what):
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise DesignError(f"{what} must be a number of um, not {value_um!r}")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID:
        raise DesignError(f"{what} = {value_um} um is off the {GRID} nm grid")
    return value


def count(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise DesignError(f"{what} must be an integer of at least {least}, not {value!r}")
    return value


def read_entry(entry):
    keys = {"name", "kind", "unit_width", "unit_length", "rows", "columns", "damping"}
    unknown = set(entry) - keys
    if unknown:
        raise DesignError(f"unknown keys {', '.join(sorted(unknown))}")
    name = entry.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"cell name {name!r} must be a plain identifier")
    if entry.get("kind") != "mim_array":
        raise DesignError(f"{name}: kind must be mim_array")

    width = nm(entry.get("unit_width"), "unit_width")
    length = nm(entry.get("unit_length"), "unit_length")
    if min(width, length) < MIM_SIDE_MIN:
        raise DesignError(f"{name}: a unit side under {MIM_SIDE_MIN / 1000} um breaks MIM.a")
    if width * length > MIM_AREA_MAX:
        raise DesignError(f"{name}: a {width / 1000} x {length / 1000} um unit is "
                          f"{width * length / 1e6:g} um2, over MIM.g's 5625 um2")
    rows = count(entry.get("rows"), "rows")
    columns = count(entry.get("columns"), "columns")

    damping = entry.get("damping")
    if damping is not None:
        if not isinstance(damping, dict) or set(damping) != {"width", "length"}:
            raise DesignError(f"{name}: damping needs exactly width and length of each rppd")
        damping = {"width": nm(damping["width"], "damping.width"),
                   "length": nm(damping["length"], "damping.length")}
        if damping["width"] < RPPD_WIDTH_MIN or damping["length"] < RPPD_LENGTH_MIN:
            raise DesignError(f"{name}: an rppd under 0.5 x 0.5 um cannot be drawn")
        if damping["width"] > width - 2 * SPINE_GAP:
            raise DesignError(f"{name}: an rppd wider than its unit less 8 um does not fit under it")
        if rows < 2:
            raise DesignError(f"{name}: damping takes the lowest row, so at least two rows are needed")
    return name, width, length, rows, columns, damping


def via_array(plan, layer, x0, y0, x1, y1, size, space, enclosure):
    """Vias of one size filling a box less its enclosure, centred in it."""
    pitch = size + space
    inner_x, inner_y = x1 - x0 - 2 * enclosure, y1 - y0 - 2 * enclosure
    across, up = (inner_x + space) // pitch, (inner_y + space) // pitch
    if across < 1 or up < 1:
        raise DesignError(f"no {layer} fits in {(x1 - x0) / 1000} x {(y1 - y0) / 1000} um")
    start_x = x0 + (x1 - x0 - (across * pitch - space)) // 2 // GRID * GRID
    start_y = y0 + (y1 - y0 - (up * pitch - space)) // 2 // GRID * GRID
    for i in range(across):
        for j in range(up):
            x, y = start_x + i * pitch, start_y + j * pitch
            plan.add(layer, x, y, x + size, y + size)


def via_stack(plan, x0, y0, x1, y1):
    """Metal1 up to Metal5 over one box."""
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        plan.add(metal, x0, y0, x1, y1)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        via_array(plan, via, x0, y0, x1, y1, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)


def plan_cell(entry):
    name, width, length, rows, columns, damping = read_entry(entry)
    plan = Plan(name, width, length, rows, columns, damping)
    pitch_x, pitch_y = width + UNIT_GAP, length + UNIT_GAP
    right = (columns - 1) * pitch_x + width
    top = (rows - 1) * pitch_y + length
    ring = BOTTOM_ENCLOSURE

    # units, the lowest row damped
    for row in range(rows):
        for column in range(columns):
            plan.units.append((column * pitch_x, row * pitch_y, damping is not None and row == 0))

    # bottom plates of the bare rows as one VSS sheet
    first_bare = 1 if damping else 0
    sheet_bottom = first_bare * pitch_y - ring
    plan.add("Metal5", -ring, sheet_bottom, right + ring, top + ring)

    # VSS spine and bus on the left and below
    spine_x1 = -ring - SPINE_GAP
    spine_x0 = spine_x1 - SPINE_WIDTH
    bottom = sheet_bottom
    if damping:
        body_top = -RESISTOR_DROP
        body_bottom = body_top - damping["length"]
        bottom = body_bottom + RPPD_CONTACT_LOW[1] - PAD_HEIGHT - BUS_HEIGHT
    plan.add("Metal5", spine_x0, bottom, spine_x1, top + ring)
    plan.add("Metal5", spine_x1, sheet_bottom, -ring, top + ring)
    plan.labels.append(("VSS", "Metal5", ((spine_x0 + spine_x1) // 2, (sheet_bottom + top) // 2)))

    # rppd under each damped unit, its lower end on the VSS bus
    if damping:
        low_pad_top = body_bottom + RPPD_CONTACT_LOW[1]
        plan.add("Metal5", spine_x0, bottom, right + ring, low_pad_top - PAD_HEIGHT)
        for x, y, damped in plan.units:
            if not damped:
                continue
            body_x0 = x + (width - damping["width"]) // 2 // GRID * GRID
            body_x1 = body_x0 + damping["width"]
            plan.resistors.append((body_x0, body_bottom))
            metal_x0, metal_x1 = body_x0 + RPPD_METAL_INSET, body_x1 - RPPD_METAL_INSET

            high_pad_bottom = body_top + RPPD_CONTACT_HIGH[0]
            via_stack(plan, metal_x0, high_pad_bottom, metal_x1, high_pad_bottom + PAD_HEIGHT)
            plan.add("Metal5", metal_x0, high_pad_bottom, metal_x1, y - ring)
            plan.add("Metal5", x - ring, y - ring, x + width + ring, y + length + ring)

            via_stack(plan, metal_x0, low_pad_top - PAD_HEIGHT, metal_x1, low_pad_top)

    # TopMetal2 straps over every row and a VCC spine on the right
    vcc_x0 = right + ring + SPINE_GAP
    vcc_x1 = vcc_x0 + STRAP_WIDTH
    for row in range(rows):
        y_mid = row * pitch_y + length // 2
        strap_y0 = (y_mid - STRAP_WIDTH // 2) // GRID * GRID
        strap_y1 = strap_y0 + STRAP_WIDTH
        plan.add("TopMetal2", TOP_INSET, strap_y0, vcc_x1, strap_y1)
        for column in range(columns):
            x = column * pitch_x
            via_array(plan, "TopVia2", x + TOP_INSET, strap_y0, x + width - TOP_INSET, strap_y1,
                      TOPVIA2_SIZE, TOPVIA2_SPACE, TOPVIA2_ENCLOSURE)
    plan.add("TopMetal2", vcc_x0, length // 2 - STRAP_WIDTH // 2, vcc_x1,
             (rows - 1) * pitch_y + length // 2 + STRAP_WIDTH // 2)
    plan.labels.append(("VCC", "TopMetal2", ((vcc_x0 + vcc_x1) // 2, (rows - 1) * pitch_y
                                             + length // 2)))
    return plan


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def unit_capacitance(width, length):
    """cap_cmim at tt from the model's area and perimeter terms, F."""
    width_m, length_m = width * 1e-9, length * 1e-9
    return CMIM_DENSITY * width_m * length_m + CMIM_PERIMETER * 2 * (width_m + length_m)


def rppd_resistance(width, length):
    """rppd at tt from its sheet and end resistance, ohm."""
    return 2 * RPPD_END / (width * 1e-9) + RPPD_SHEET * length / (width + RPPD_WIDTH_GROWTH)


def strap_inductance(width, height):
    """H/m of a strap of this width over a ground plane, after Hammerstad (W/h >= 1)."""
    ratio = width / height
    if ratio < 1:
        raise DesignError(f"the strap formula holds for W/h of 1 or more, not {ratio:.2f}")
    return MU0 / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))


def feed_inductance(plan, stack):
    """Series inductance from the VCC label to the top bare row, H.

    The row strap over the VSS sheet is taken as a line fed at one end and
    loaded evenly along the array, so it counts a third of its length. The
    top plates and the vias inside each unit are left out.
    """
    strap = stack.conductor("TopMetal2")
    sheet = stack.conductor("Metal5")
    height = (strap.bottom + strap.top) / 2 - (sheet.bottom + sheet.top) / 2
    right = (plan.columns - 1) * (plan.unit_width + UNIT_GAP) + plan.unit_width
    label_x = next(x for text, _, (x, _) in plan.labels if text == "VCC")
    feed = (label_x - right) * 1e-9
    array = (right - TOP_INSET) * 1e-9
    return strap_inductance(STRAP_WIDTH * 1e-9, height) * (feed + array / 3)


# ----------------------------------------------------------------------------
# KLayout script
# ----------------------------------------------------------------------------

def um(value):
    return f"{value / 1000:.3f}"


def gds_layer(name):
    purpose = "VIA" if "Via" in name else "NET"
    return kit.gds_layer(KIT, name, purpose)


def script(plan, gds_path):
    layers = sorted({layer for layer, _ in plan.boxes} | {layer for _, layer, _ in plan.labels})
    numbers = {layer: gds_layer(layer) for layer in layers}
    texts = {layer: kit.gds_layer(KIT, layer, "NAME") for _, layer, _ in plan.labels}
    lines = [f"# {plan.name}, written by {GENERATOR}; do not edit",
             "import sys",
             "import pya",
             "",
             "layout = pya.Layout()",
             'layout.technology_name = "sg13g2"',
             "layout.dbu = 0.001",
             f'top = layout.create_cell("{plan.name}")',
             f'unit = layout.create_cell("cmim", "SG13_dev", '
             f'{{"w": "{um(plan.unit_width)}u", "l": "{um(plan.unit_length)}u"}})',
             "if unit is None:",
             '    sys.exit("SG13_dev has no cmim PCell; is KLAYOUT_PATH the kit\'s?")']
    for x, y, _ in plan.units:
        lines.append(f"top.insert(pya.DCellInstArray(unit.cell_index(), "
                     f"pya.DTrans(pya.DVector({um(x)}, {um(y)}))))")
    if plan.damping:
        lines += [f'resistor = layout.create_cell("rppd", "SG13_dev", '
                  f'{{"w": "{um(plan.damping["width"])}u", '
                  f'"l": "{um(plan.damping["length"])}u", "b": "0"}})',
                  "if resistor is None:",
                  '    sys.exit("SG13_dev has no rppd PCell")']
        for x, y in plan.resistors:
            lines.append(f"top.insert(pya.DCellInstArray(resistor.cell_index(), "
                         f"pya.DTrans(pya.DVector({um(x)}, {um(y)}))))")
    lines.append("")
    for layer in layers:
        number, datatype = numbers[layer]
        lines.append(f"shapes = top.shapes(layout.layer({number}, {datatype}))")
        for name, (x0, y0, x1, y1) in plan.boxes:
            if name == layer:
                lines.append(f"shapes.insert(pya.DBox({um(x0)}, {um(y0)}, {um(x1)}, {um(y1)}))")
    for text, layer, (x, y) in plan.labels:
        number, datatype = texts[layer]
        lines.append(f"top.shapes(layout.layer({number}, {datatype})).insert("
                     f'pya.DText("{text}", pya.DTrans(pya.DVector({um(x)}, {um(y)}))))')
    lines += ["",
              "# PCell variants stay as cells of their own in the GDS",
              f'layout.write("{gds_path}")',
              ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Checks on the GDS
# ----------------------------------------------------------------------------

def check_gds(plan, path):
    library = gdstk.read_gds(str(path))
    tops = [cell for cell in library.top_level() if cell.name == plan.name]
    if len(tops) != 1:
        raise RuntimeError(f"{path}: no single top cell {plan.name}")
    top = tops[0]

    plates = gdstk.boolean([p for p in top.get_polygons(depth=None)
                            if (p.layer, p.datatype) == MIM_LAYER], [], "or")
    if len(plates) != len(plan.units):
        raise RuntimeError(f"{path}: {len(plates)} MIM plates, the plan has {len(plan.units)}")
    largest = max(polygon.area() for polygon in plates)
    if largest > MIM_AREA_MAX / 1e6 + 1e-6:
        raise RuntimeError(f"{path}: a MIM plate of {largest:.1f} um2 breaks MIM.g")

    if plan.damping:
        found = [p for p in top.get_polygons(depth=None)
                 if (p.layer, p.datatype) == POLYRES_LAYER]
        if len(found) != len(plan.resistors):
            raise RuntimeError(f"{path}: {len(found)} rppd bodies, the plan has "
                               f"{len(plan.resistors)}")

    labels = {label.text for label in top.labels}
    for text, _, _ in plan.labels:
        if text not in labels:
            raise RuntimeError(f"{path}: no {text} label in {plan.name}")


# ----------------------------------------------------------------------------
# xschem schematic
# ----------------------------------------------------------------------------
# Each pin of a kit symbol gets a net label on the pin itself, so the
# schematic needs no wires. Pins of cap_cmim.sym and rppd.sym sit 30 units
# above and below the symbol's origin, the top plate (PLUS) above.
#
# The rppd body is written as VSS in place of the symbol's sub!. ngspice
# keeps sub! as a node of each instance that nothing else reaches, and an
# instance of the cell then fails with a singular matrix on it.

PORTS = ("VCC", "VSS")
SCHEMATIC_PITCH = 200


def schematic(plan, design_path):
    def size(value):
        return f"{value / 1000:g}e-6"

    lines = [*xschem.HEAD,
             f"T {{{plan.name}, written by {GENERATOR} from {design_path}}} "
             "-200 -200 0 0 0.3 0.3 {}"]

    def label(net, x, y, index):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}")

    for index, port in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} -200 {index * 60} 0 0 {{name=p{index + 1} lab={port}}}")

    labels = 0
    damped = 0
    for index, (_, _, is_damped) in enumerate(plan.units):
        x = index * SCHEMATIC_PITCH
        lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} 0 0 0 {{name=C{index + 1} model=cap_cmim "
                     f"w={size(plan.unit_width)} l={size(plan.unit_length)} m=1 spiceprefix=X}}")
        label("VCC", x, -30, labels)
        labels += 1
        if not is_damped:
            label("VSS", x, 30, labels)
            labels += 1
            continue
        damped += 1
        net = f"damp{damped}"
        label(net, x, 30, labels)
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} 150 0 0 {{name=R{damped} "
                     f"w={size(plan.damping['width'])} l={size(plan.damping['length'])} "
                     "model=rppd body=VSS spiceprefix=X b=0 m=1}")
        label(net, x, 120, labels + 1)
        label("VSS", x, 180, labels + 2)
        labels += 3
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Design file and build
# ----------------------------------------------------------------------------

def read_design(path, name):
    design = tomlfile.read(path, DesignError)
    entries = [entry for entry in design.get("cell", [])
               if isinstance(entry, dict) and entry.get("name") == name]
    if len(entries) != 1:
        raise DesignError(f"{path}: no single [[cell]] named {name}")
    return entries[0]


def build(entry, folder, design_path):
    plan = plan_cell(entry)
    (folder / "schematics").mkdir(parents=True, exist_ok=True)
    (folder / "schematics" / f"{plan.name}.sch").write_text(schematic(plan, design_path))

    gds = pcells.draw(plan.name, folder, lambda path: script(plan, path))
    check_gds(plan, gds)
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("design", type=Path)
    parser.add_argument("--cell", default="mim_array")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    try:
        plan = build(read_design(args.design, args.cell), args.build, args.design)
    except (DesignError, RuntimeError, FileNotFoundError, kit.KitError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(f"built {plan.name}: {plan.bare_units} bare and {plan.damped_units} damped units")
    return 0


if __name__ == "__main__":
    sys.exit(main())

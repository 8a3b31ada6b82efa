# ============================================================================
# hbt_pair.py    npn13G2 RF device and bias reference, KLayout
# ============================================================================
"""python -m venstrip.cells.hbt_pair design/lna24.toml [--build build]

The transistors are the kit's SG13_dev npn13G2 PCell, drawn by KLayout. The
wiring, the substrate ties and the port labels are drawn here, in nm. The
xschem schematic is written from the same entry to build/schematics."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from xml.etree import ElementTree

from venstrip import kit, tomlfile, xschem
from venstrip.cells import pcells
from venstrip.cells.pcells import klayout_folder

NAME = "hbt_pair"
GENERATOR = "venstrip.cells.hbt_pair"
MAX_EMITTERS = 10              # Nx range of the npn13G2 PCell
GRID = 5                       # nm

# ----------------------------------------------------------------------------
# npn13G2 PCell outline, as the kit's PCell draws it (le 0.9 um, we 0.07 um)
# ----------------------------------------------------------------------------
# Origin at the first emitter; every further emitter is one pitch to the right.

EMITTER_PITCH = 1_850
EMITTER_LENGTH = 0.9           # um
EMITTER_WIDTH = 0.07           # um
OUTLINE = (-3_350, -3_330, 3_350, 3_780)        # pSD, around the first emitter
EMITTER_BAR = (-925, -785, 925, 770)            # Metal2
BASE_BAR = (-975, -1_260, 975, -1_020)          # Metal1


def collector_bar(emitters):
    """Metal1 collector contact bar; the PCell widens it above one emitter."""
    return (-925, 1_010, 925, 1_250) if emitters == 1 else (-925, 1_020, 925, 1_460)


def stretched(rect, emitters):
    x0, y0, x1, y1 = rect
    return (x0, y0, x1 + EMITTER_PITCH * (emitters - 1), y1)


def moved(rect, dx, dy=0):
    x0, y0, x1, y1 = rect
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def emitter_area(emitters):
    return emitters * EMITTER_LENGTH * EMITTER_WIDTH


def ideal_ratio(rf, reference):
    """Collector current ratio of equal Vbe, from the emitter areas alone."""
    return emitter_area(rf) / emitter_area(reference)


# ----------------------------------------------------------------------------
# Wiring rules
# ----------------------------------------------------------------------------

DEVICE_SPACE = 1_000           # between pSD outlines
TAP_SPACE = 1_000              # tie pSD to a device's pSD
TAP_WIDTH = 1_000              # tie Activ
TAP_HEIGHT = 6_000
PSD_OVER_ACTIV = 150
VIA = 190                      # Via1 to Via3 square, also its margin inside both metals
VIA_PITCH = 480
CONT = 160
CONT_PITCH = 360
CONT_MARGIN = 140              # in Activ and Metal1
BUS_WIDTH = 1_000
BUS_CLEARANCE = 720            # device outline to the first bus
PAD_GAP = 700                  # first bus to the reference pad
PAD_HEIGHT = 800
RING_GAP = 500                 # Metal3, E_RF ring to the VSS island of QREF
RING_WIDTH = 1_000


class HbtPairError(ValueError):
    """A design entry that the npn13G2 PCell or the placement cannot take."""


@dataclass
class Device:
    name: str
    role: str                  # "rf" or "reference"
    emitters: int
    x: int                     # first emitter, nm

    def outline(self):
        return moved(stretched(OUTLINE, self.emitters), self.x)

    def bar(self, rect):
        return moved(stretched(rect, self.emitters), self.x)


@dataclass
class Layout:
    devices: list
    rects: list = field(default_factory=list)      # (layer, purpose, rect)
    labels: list = field(default_factory=list)     # (text, layer, rect)

    def add(self, layer, rect, purpose="drawing"):
        self.rects.append((layer, purpose, rect))

    def label(self, text, layer, rect):
        self.labels.append((text, layer, rect))
        self.add(layer, rect, "pin")


# ----------------------------------------------------------------------------
# Design entry
# ----------------------------------------------------------------------------

def read_design(path):
    design = tomlfile.read(path, HbtPairError)
    if NAME not in design:
        raise HbtPairError(f"{path}: no [{NAME}] table")
    entry = design[NAME]
    unknown = set(entry) - {"rf_emitters", "rf_devices", "reference_emitters"}
    if unknown:
        raise HbtPairError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    try:
        return counts(entry["rf_emitters"], entry["reference_emitters"], entry["rf_devices"])
    except KeyError as error:
        raise HbtPairError(f"{path}: [{NAME}] has no {error.args[0]}") from None


def counts(rf, reference, rf_devices=2):
    for key, value in (("rf_emitters", rf), ("reference_emitters", reference),
                       ("rf_devices", rf_devices)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise HbtPairError(f"{key} must be a whole number of at least 1, not {value!r}")
    if reference > MAX_EMITTERS:
        raise HbtPairError(f"reference_emitters {reference} exceeds the PCell's Nx of {MAX_EMITTERS}")
    if rf_devices > rf:
        raise HbtPairError(f"rf_devices {rf_devices} exceeds rf_emitters {rf}")
    if rf_devices > 2 and rf % rf_devices:
        raise HbtPairError(f"rf_emitters {rf} do not split evenly into {rf_devices} PCells")
    if -(-rf // rf_devices) > MAX_EMITTERS:
        raise HbtPairError(f"rf_emitters {rf} exceed {rf_devices} PCells of Nx {MAX_EMITTERS}")
    return rf, reference, rf_devices


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The RF device is split into PCells either side of the reference, half on
# each side. The kit's mismatch model gives every PCell its own area factor,
# so more PCells of fewer emitters spread Q1's total area less. Two PCells
# of an odd count put the extra emitter on the left, one pitch off the
# common centroid.

def split(rf, rf_devices=2):
    """Emitters of each RF PCell, from the far left to the far right."""
    if rf_devices == 1:
        return [rf]
    if rf_devices == 2:
        return [(rf + 1) // 2, rf // 2]
    return [rf // rf_devices] * rf_devices


def width(emitters):
    x0, _, x1, _ = stretched(OUTLINE, emitters)
    return x1 - x0


def placement(rf, reference, rf_devices=2):
    emitters = [count for count in split(rf, rf_devices) if count]
    left = emitters[:(len(emitters) + 1) // 2]
    right = emitters[(len(emitters) + 1) // 2:]

    def names(side, group):
        if len(group) == 1:
            return [f"Q1{side}"]
        return [f"Q1{side}{index}" for index in range(1, len(group) + 1)]

    order = [(name, "rf", count) for name, count in zip(names("A", left), left)]
    order.append(("QREF", "reference", reference))
    order += [(name, "rf", count) for name, count in zip(names("B", right), right)]

    devices, cursor = [], 0
    for name, role, emitters in order:
        devices.append(Device(name, role, emitters, cursor - OUTLINE[0]))
        cursor += width(emitters) + DEVICE_SPACE
    return devices


def centroid_offset(devices):
    """RF emitter centroid less the reference's, nm."""
    def centroid(role):
        xs = [device.x + EMITTER_PITCH * index for device in devices if device.role == role
              for index in range(device.emitters)]
        return sum(xs) / len(xs)
    return centroid("rf") - centroid("reference")


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def snap(value):
    return GRID * round(value / GRID)


def grid(rect, size, pitch, margin):
    """Squares of the given size in rows and columns, centred in rect."""
    x0, y0, x1, y1 = rect
    columns = max(1, (x1 - x0 - 2 * margin - size) // pitch + 1)
    rows = max(1, (y1 - y0 - 2 * margin - size) // pitch + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    return [(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
            for i in range(columns) for j in range(rows)]


def grown(rect, margin):
    x0, y0, x1, y1 = rect
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def vias(layout, via, rect):
    for square in grid(rect, VIA, VIA_PITCH, VIA):
        layout.add(via, square)


def substrate_tie(layout, x, centre_y):
    """A p+ tie from Activ x to x + TAP_WIDTH, stacked up to the VSS strip on Metal4."""
    activ = (x, centre_y - TAP_HEIGHT // 2, x + TAP_WIDTH, centre_y + TAP_HEIGHT // 2)
    layout.add("Activ", activ)
    layout.add("pSD", grown(activ, PSD_OVER_ACTIV))
    layout.add("Metal1", activ)
    for square in grid(activ, CONT, CONT_PITCH, CONT_MARGIN):
        layout.add("Cont", square)
    _, y0, _, y1 = EMITTER_BAR
    land = (x, y0, x + TAP_WIDTH, y1)
    for metal, via in (("Metal2", "Via1"), ("Metal3", "Via2"), ("Metal4", "Via3")):
        layout.add(metal, land)
        vias(layout, via, land)


def rf_emitters(layout, rf_devices, reference):
    """Q1's emitter bars joined on Metal3 by a ring around QREF's VSS island.

    Each side's bars are one Metal3 bar across its PCells. The ring is
    centred on QREF, so both sides reach the E_RF label at its lower side
    through equal metal.
    """
    for device in rf_devices:
        bar = device.bar(EMITTER_BAR)
        layout.add("Metal3", bar)
        vias(layout, "Via2", bar)
    if len(rf_devices) == 1:
        layout.label("E_RF", "Metal3", rf_devices[0].bar(EMITTER_BAR))
        return

    left, right = rf_devices[0].bar(EMITTER_BAR), rf_devices[-1].bar(EMITTER_BAR)
    hole = grown(reference.bar(EMITTER_BAR), RING_GAP)
    ring = grown(hole, RING_WIDTH)
    layout.add("Metal3", (left[0], left[1], hole[0], left[3]))
    layout.add("Metal3", (hole[2], right[1], right[2], right[3]))
    layout.add("Metal3", (ring[0], ring[1], hole[0], ring[3]))
    layout.add("Metal3", (hole[2], ring[1], ring[2], ring[3]))
    layout.add("Metal3", (hole[0], hole[3], hole[2], ring[3]))
    below = (hole[0], ring[1], hole[2], hole[1])
    layout.add("Metal3", below)
    layout.label("E_RF", "Metal3", below)


def draw(rf, reference, rf_devices=2):
    devices = placement(rf, reference, rf_devices)
    layout = Layout(devices)
    rf_devices = [device for device in devices if device.role == "rf"]
    reference_device = next(device for device in devices if device.role == "reference")

    # Q1 emitters, E_RF
    rf_emitters(layout, rf_devices, reference_device)

    # QREF emitter and substrate ties, VSS
    left = devices[0].outline()[0] - TAP_SPACE - PSD_OVER_ACTIV - TAP_WIDTH
    right = devices[-1].outline()[2] + TAP_SPACE + PSD_OVER_ACTIV
    substrate_tie(layout, left, 0)
    substrate_tie(layout, right, 0)
    island = reference_device.bar(EMITTER_BAR)
    layout.add("Metal3", island)
    vias(layout, "Via2", island)
    vias(layout, "Via3", island)
    _, ey0, _, ey1 = EMITTER_BAR
    layout.add("Metal4", (left, ey0, right + TAP_WIDTH, ey1))
    layout.label("VSS", "Metal2", (left, ey0, left + TAP_WIDTH, ey1))

    # collectors up, bases down
    top = max(device.outline()[3] for device in devices)
    bottom = min(device.outline()[1] for device in devices)
    for terminal, bar, direction, edge in (("C", None, 1, top), ("B", BASE_BAR, -1, bottom)):
        near = edge + direction * BUS_CLEARANCE
        bus_rect = sorted((near, near + direction * BUS_WIDTH))
        pad_near = bus_rect[1] + PAD_GAP if direction > 0 else bus_rect[0] - PAD_GAP
        pad_rect = sorted((pad_near, pad_near + direction * PAD_HEIGHT))

        for device in devices:
            contact = device.bar(bar or collector_bar(device.emitters))
            x0, y0, x1, y1 = contact
            reach = bus_rect if device.role == "rf" else pad_rect
            stub = (x0, min(y0, reach[0]), x1, max(y1, reach[1]))
            layout.add("Metal1", stub)
            land = (x0, reach[0], x1, reach[1])
            vias(layout, "Via1", land)
            if device.role == "reference":
                layout.add("Metal2", land)
                layout.label(f"{terminal}_REF", "Metal2", land)

        x0 = min(device.bar(bar or collector_bar(device.emitters))[0] for device in rf_devices)
        x1 = max(device.bar(bar or collector_bar(device.emitters))[2] for device in rf_devices)
        bus = (x0, bus_rect[0], x1, bus_rect[1])
        layout.add("Metal2", bus)
        first = rf_devices[0].bar(bar or collector_bar(rf_devices[0].emitters))
        layout.label(f"{terminal}_RF", "Metal2", (first[0], bus_rect[0], first[2], bus_rect[1]))

    return layout


# ----------------------------------------------------------------------------
# KLayout run
# ----------------------------------------------------------------------------
# Every PCell parameter goes in as a string, as the kit's PCell library reads
# them; a number in place of "0.9u" draws a device of the wrong size.

KLAYOUT_BODY = '''
for device in data["devices"]:
    params = {"Nx": str(device["emitters"]), "le": "0.9u", "we": "0.07u"}
    pcell = layout.create_cell("npn13G2", "SG13_dev", params)
    if pcell is None:
        raise SystemExit("no npn13G2 in the SG13_dev library")
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(device["x"], 0)))

for layer, datatype, (x0, y0, x1, y1) in data["rects"]:
    top.shapes(layout.layer(layer, datatype)).insert(pya.Box(x0, y0, x1, y1))

for text, layer, datatype, (x0, y0, x1, y1) in data["labels"]:
    top.shapes(layout.layer(layer, datatype)).insert(pya.Text(text, (x0 + x1) // 10 * 5, (y0 + y1) // 10 * 5))
'''


def layer_numbers():
    """{"Activ.drawing": (1, 0), ...} from the kit's KLayout layer properties.

    The stream map lists the metals only, so the device layers come from here.
    """
    path = klayout_folder() / "tech" / "sg13g2.lyp"
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise kit.KitError(f"{path}: {error}") from None
    table = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if not name or not source:
            continue
        numbers = source.split("@")[0].split("/")
        if len(numbers) != 2 or not all(part.isdigit() for part in numbers):
            raise kit.KitError(f"{path}: unreadable source '{source}' of {name}")
        table.setdefault(name, (int(numbers[0]), int(numbers[1])))
    return table


def klayout_script(layout, gds):
    table = layer_numbers()

    def number(layer, purpose):
        key = f"{layer}.{purpose}"
        if key not in table:
            raise kit.KitError(f"layer {key} is not in the kit's layer properties")
        return table[key]

    data = {
        "name": NAME,
        "gds": str(gds),
        "devices": [{"name": device.name, "emitters": device.emitters, "x": device.x}
                    for device in layout.devices],
        "rects": [[*number(layer, purpose), list(rect)] for layer, purpose, rect in layout.rects],
        "labels": [[text, *number(layer, "text"), list(rect)] for text, layer, rect in layout.labels],
    }
    return pcells.script(NAME, GENERATOR, data, KLAYOUT_BODY)


def build_layout(layout, build):
    gds = pcells.draw(NAME, build, lambda path: klayout_script(layout, path))
    check_gds(layout, gds)
    return gds


def check_gds(layout, gds):
    """The GDS holds one PCell per device, with its emitter count."""
    import gdstk

    library = gdstk.read_gds(str(gds))
    tops = [cell for cell in library.top_level() if cell.name == NAME]
    if len(tops) != 1:
        raise RuntimeError(f"{gds}: no single top cell {NAME}")
    windows = layer_numbers()["EmWind.drawing"]
    found = sorted(
        (round(reference.origin[0] * 1000),
         sum(1 for polygon in reference.cell.polygons
             if (polygon.layer, polygon.datatype) == windows))
        for reference in tops[0].references)
    wanted = sorted((device.x, device.emitters) for device in layout.devices)
    if found != wanted:
        raise RuntimeError(f"{gds}: PCells at (x nm, emitters) {found}, placed {wanted}")


# ----------------------------------------------------------------------------
# xschem schematic
# ----------------------------------------------------------------------------

PORTS = [("C_RF", "iopin"), ("B_RF", "iopin"), ("E_RF", "iopin"), ("C_REF", "iopin"),
         ("B_REF", "iopin"), ("VSS", "iopin")]


def schematic(devices, design_path):
    """The xschem schematic of the placed devices, one instance per PCell."""
    lines = [*xschem.HEAD,
             f"T {{{NAME}, written by {GENERATOR} from {design_path}; do not edit}} "
             "-200 -200 0 0 0.3 0.3 {}"]
    for index, (port, kind) in enumerate(PORTS):
        y = index * 40
        lines.append(f"C {{{kind}.sym}} -200 {y} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, device in enumerate(devices):
        x = 100 + index * 200
        terminal = "RF" if device.role == "rf" else "REF"
        emitter = "E_RF" if device.role == "rf" else "VSS"
        lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} 0 0 0 "
                     f"{{name={device.name}\nmodel=npn13G2\nspiceprefix=X\nNx={device.emitters}\n}}")
        for pin, dx, dy, net in (("C", 20, -30, f"C_{terminal}"), ("B", -20, 0, f"B_{terminal}"),
                                 ("E", 20, 30, emitter), ("S", 20, 0, "VSS")):
            lines.append(f"C {{lab_pin.sym}} {x + dx} {dy} 0 {1 if dx > 0 else 0} "
                         f"{{name=l_{device.name}_{pin} lab={net}}}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write_schematic(layout, build, design_path):
    folder = build / "schematics"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{NAME}.sch"
    path.write_text(schematic(layout.devices, design_path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("design", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    try:
        layout = draw(*read_design(args.design))
        write_schematic(layout, args.build, args.design)
        gds = build_layout(layout, args.build)
    except (HbtPairError, RuntimeError, FileNotFoundError, kit.KitError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    offset = centroid_offset(layout.devices)
    print(f"built {gds}: " + ", ".join(f"{device.name} Nx={device.emitters}" for device in layout.devices)
          + f"; RF centroid {offset / 1000:+.3f} um from the reference")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# views.py    device cell views and kit parasitics of the benches
# ============================================================================
"""The LNA's schematic netlist with its device cells in their extracted
views and its kit devices with their characterised parasitics."""

from dataclasses import replace
from pathlib import Path

from venstrip import annotate, tomlfile
from venstrip.lines import extracted
from venstrip.lna.design import GROUND

VIEWS = ("extracted", "schematic")
EXTRACTED = Path("build/extracted")
PARASITICS = Path("design/device_parasitics.toml")


class ViewError(annotate.AnnotateError):
    """An extracted view or parasitics table that the benches cannot take."""


# ----------------------------------------------------------------------------
# SPICE values
# ----------------------------------------------------------------------------

def spice_number(text, where):
    try:
        return extracted.value(text, where)
    except extracted.NetlistError:
        raise ViewError(f"{where}: {text!r} is not a number") from None


def params(fields):
    return {key.lower(): value for key, _, value in
            (field.partition("=") for field in fields) if value}


# ----------------------------------------------------------------------------
# Extracted cells
# ----------------------------------------------------------------------------
# signoff's extraction ties a cell's untied substrate to node 0 through a
# 1 mohm Rsubstrate, which would put an ideal ground under every device of
# the cell. The LNA ties its substrate to VSS, so that node is merged into
# the cell's VSS port and the resistor dropped.
#
# A node that the extraction holds at 0 through an Rfloat has no DC path.
# In these cells each is an rppd's poly body, whose capacitance the kit's
# rppd model already carries to its bn pin, so the node is deleted with its
# capacitors to count that capacitance once.

SUBSTRATE = "rsubstrate"
FLOATING = "rfloat"


def element_nodes(where, fields):
    """Positions in FIELDS of an element's nodes."""
    nodes = annotate.element(where, fields)[2]
    return list(range(1, 1 + len(nodes)))


def rename(subckt, names):
    lines = []
    for where, fields in subckt.lines:
        fields = list(fields)
        for index in element_nodes(where, fields):
            fields[index] = names.get(fields[index], fields[index])
        lines.append((where, fields))
    return annotate.Subckt(subckt.name, subckt.ports, lines)


def tie_substrate(subckt, ground=GROUND):
    """SUBCKT with its substrate on its GROUND port and no node 0."""
    if ground not in subckt.ports:
        raise ViewError(f"extracted {subckt.name} has no {ground} port to tie its substrate to")
    names, floating, kept = {}, set(), []
    for where, fields in subckt.lines:
        head = fields[0].lower()
        if head == SUBSTRATE or head.startswith(FLOATING):
            nodes = fields[1:3]
            if len(nodes) != 2 or nodes[1] != "0" or nodes[0] in subckt.ports:
                raise ViewError(f"{where}: {fields[0]} must join an inner node to 0")
            if head == SUBSTRATE:
                names[nodes[0]] = ground
            else:
                floating.add(nodes[0])
            continue
        kept.append((where, fields))

    tied = rename(annotate.Subckt(subckt.name, subckt.ports, kept), names | {"0": ground})
    lines = []
    for where, fields in tied.lines:
        nodes = [fields[index] for index in element_nodes(where, fields)]
        plain = fields[0][0].upper() == "C"
        if floating & set(nodes):
            if not plain:
                raise ViewError(f"{where}: {fields[0]} is on {', '.join(floating & set(nodes))}, "
                                f"which the extraction gives no DC path")
            continue
        if plain and nodes[0] == nodes[1]:
            continue
        lines.append((where, fields))
    return annotate.Subckt(tied.name, tied.ports, lines)


# Devices in parallel are merged as LVS merges them, because the layout may
# draw an npn of three emitters as three of one. Inner nets take no name,
# since the extraction names them afresh.

def device_group(subckt, where, fields):
    """(group, size) of a kit device line of SUBCKT, None for a plain element."""
    _, model, nodes, values, plain = annotate.element(where, fields)
    if plain:
        return None
    model = model.lower()
    sizes = params(values)
    nets = [node if node in subckt.ports else "*" for node in nodes]

    def number(key, default="0"):
        return spice_number(sizes.get(key, default), where)

    if model == "npn13g2":
        return (model, *nets[:3]), number("nx", "1")
    if model.startswith("sg13_lv_"):
        return (model, tuple(sorted((nets[0], nets[2]))), *nets[1:4:2]), number("w")
    if model == "rppd":
        return (model, tuple(sorted(nets[:2])), number("w"), number("l")), 1
    return (model, *nets[:2]), number("w") * number("l")


def inventory(subckt):
    """Kit devices of SUBCKT by model and port nets, parallel devices merged."""
    found = {}
    for where, fields in subckt.lines:
        group = device_group(subckt, where, fields)
        if group:
            found[group[0]] = found.get(group[0], 0.0) + group[1]
    return {key: float(f"{value:.6g}") for key, value in found.items()}


# The line map counts Q1's PCells as the schematic draws them, so a group
# of parallel npn13G2 that the layout splits otherwise takes the
# schematic's devices. The inventory has already held both equal. Other
# devices keep the layout's split and its drawn junctions.

def schematic_split(view, schematic):
    """VIEW with each group of parallel npn13G2 split as in SCHEMATIC."""
    def groups(subckt):
        found = {}
        for where, fields in subckt.lines:
            group = device_group(subckt, where, fields)
            if group:
                found.setdefault(group[0], []).append((where, fields))
        return found

    ours, theirs = groups(view), groups(schematic)
    swapped = {key for key, lines in ours.items()
               if key[0] == "npn13g2" and len(lines) != len(theirs.get(key, []))
               and "*" not in key}
    lines = [(where, fields) for where, fields in view.lines
             if (device_group(view, where, fields) or (None,))[0] not in swapped]
    lines += [line for key in sorted(swapped, key=str) for line in theirs[key]]
    return annotate.Subckt(view.name, view.ports, lines)


# The extraction gives a MOS of several fingers as one device per finger,
# and numbers each finger's drain and source by its own diffusions, where
# the schematic draws one device of ng fingers. The line map places that
# device's terminals, so the fingers are merged back into one device in the
# first finger's reading of drain and source, with their widths and
# junctions summed, and a map place fits a MOS in either reading
# (annotate.SWAPPED).

JUNCTIONS = {"d": ("ad", "pd"), "s": ("as", "ps")}


def merge_fingers(subckt, where_name):
    """SUBCKT with every group of parallel MOS fingers merged into one device."""
    order, groups = [], {}
    for where, fields in subckt.lines:
        _, model, nodes, values, plain = annotate.element(where, fields)
        if plain or not model.lower().startswith("sg13_lv_") or len(nodes) != 4:
            order.append([(where, fields)])
            continue
        drain, gate, source, bulk = nodes
        key = (model.lower(), tuple(sorted((drain, source))), gate, bulk)
        if key not in groups:
            groups[key] = []
            order.append(groups[key])
        groups[key].append((where, fields, model, nodes, values))
    lines = [group[0][:2] if len(group) == 1 else merged_device(group, where_name)
             for group in order]
    return annotate.Subckt(subckt.name, subckt.ports, lines)


def merged_device(fingers, where_name):
    """(where, fields) of one MOS of FINGERS, in the first finger's reading."""
    where, fields, model, (drain, gate, source, bulk), first = fingers[0]
    sums = {key: 0.0 for key in ("w", "ad", "pd", "as", "ps")}
    lengths = set()
    for finger_where, _, _, nodes, values in fingers:
        values = params(values)
        flipped = nodes[0] != drain
        lengths.add(spice_number(values.get("l", "0"), finger_where))
        sums["w"] += spice_number(values.get("w", "0"), finger_where)
        for side, (area, perimeter) in JUNCTIONS.items():
            other = JUNCTIONS["s" if side == "d" else "d"]
            sums[area] += spice_number(values.get(other[0] if flipped else area, "0"),
                                       finger_where)
            sums[perimeter] += spice_number(values.get(other[1] if flipped else perimeter,
                                                       "0"), finger_where)
    if len(lengths) != 1:
        raise ViewError(f"{where}: fingers of {fields[0]} in {where_name} have lengths "
                        f"{sorted(lengths)}")
    kept = [value for value in first
            if value.partition("=")[0].lower() not in {*sums, "l", "ng", "m"}]
    sized = [f"w={sums['w']:.6g}", f"l={lengths.pop():.6g}", f"ng={len(fingers)}",
             *(f"{key}={sums[key]:.6g}" for key in ("ad", "pd", "as", "ps"))]
    return (where, [fields[0], drain, gate, source, bulk, model, *sized, *kept])


def extracted_cell(cell, schematic, folder=EXTRACTED):
    """The extracted view of CELL, checked against its SCHEMATIC Subckt."""
    path = Path(folder) / f"{cell}.spice"
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"cannot read the extracted view of {cell}: {error}; "
                        f"run signoff extract signoff/lna24.toml {cell}") from None
    subckts = annotate.parse(text, path)
    if cell.lower() not in subckts:
        raise ViewError(f"{path} holds no subcircuit {cell}")
    view = merge_fingers(tie_substrate(subckts[cell.lower()]), path)
    if tuple(view.ports) != tuple(schematic.ports):
        raise ViewError(f"{path}: {cell} has ports {' '.join(view.ports)}, but its "
                        f"schematic {' '.join(schematic.ports)}")
    if inventory(view) != inventory(schematic):
        raise ViewError(f"{path}: {cell} holds devices {inventory(view)}, but its schematic "
                        f"{inventory(schematic)}; the view is stale, extract it again")
    return schematic_split(view, schematic)


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# Each terminal of a MIM takes its capacitance to the substrate, and so to
# the ground node under the device (its substrate in the design file), and
# the capacitance across its ports lies beside the kit's model,
# which has no plate term. The kit's rppd model carries its own capacitance
# from each end to bn (1.478 fF at R_feed against the table's 1.533 fF in a
# 1 GHz ac run), so an rppd takes only the direct capacitance across its
# ends.

TERMINALS = {"cap_cmim": {"plus": "PLUS", "minus": "MINUS", "sub": GROUND},
             "rppd":     {"a": "1", "b": "2"}}
PAIRS = {"cap_cmim": (("plus", "minus", "ff"), ("plus", "sub", "ff"), ("minus", "sub", "ff")),
         "rppd":     (("a", "b", "direct_ff"),)}


def table_entry(device, table, where):
    entries = [entry for entry in table.get("device", [])
               if isinstance(entry, dict) and device.name in entry.get("users", [])]
    if len(entries) != 1:
        raise ViewError(f"{where}: {len(entries)} entries list {device.name} as a user")
    entry = entries[0]
    if entry.get("model") != device.model or \
            (entry.get("width"), entry.get("length")) != (device.width, device.length):
        raise ViewError(f"{where}: {device.name} is a {device.model} of {device.width:g} x "
                        f"{device.length:g} um, but its entry {entry.get('cell')} is "
                        f"{entry.get('model')} {entry.get('width')} x {entry.get('length')}")
    return entry


def kit_parasitics(design, path=PARASITICS):
    """(name, node or net of each end, farad) of every kit device's parasitic."""
    table = tomlfile.read(Path(path), ViewError)
    found = []
    for device in design.devices:
        if not device.model:
            continue
        entry = table_entry(device, table, path)
        ends = {key: device.substrate if key == "sub" else device.pins.get(pin, pin)
                for key, pin in TERMINALS[device.model].items()}
        for first, second, suffix in PAIRS[device.model]:
            key = f"{first}_{second}_{suffix}"
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise ViewError(f"{path}: {entry.get('cell')} needs {key} in fF, "
                                f"found {value!r}")
            if ends[first] == ends[second]:
                continue
            found.append((f"Cpar_{device.name}_{first}_{second}",
                          (ends[first], ends[second]), value * 1e-15))
    return found


def add_kit_parasitics(netlist, design, path=PARASITICS):
    """NETLIST with each kit device's parasitics beside it, each end at its node."""
    by_name = {device.name.lower(): device for device in netlist.devices}
    for device in design.devices:
        if device.model and not (f"x{device.name}".lower() in by_name and
                                 by_name[f"x{device.name}".lower()].model == device.model):
            raise ViewError(f"{netlist.name} holds no {device.model} X{device.name} to "
                            f"carry its parasitics")

    added = []
    for name, ends, farad in kit_parasitics(design, path):
        nets = [design.nodes[end].net if end in design.nodes else end for end in ends]
        at = {pin: end for pin, end in zip(annotate.PLAIN_PINS, ends) if end in design.nodes}
        added.append(annotate.Device(name, "C", dict(zip(annotate.PLAIN_PINS, nets)),
                                     (f"{farad:.6g}",), at))
    annotate.check_names([*netlist.devices, *added], netlist.name)
    return replace(netlist, devices=netlist.devices + tuple(added))


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def assemble(path, design, view="extracted", folder=EXTRACTED, parasitics=PARASITICS,
             top=annotate.TOP):
    """Flat Netlist of TOP in the schematic netlist PATH in the chosen VIEW."""
    if view not in VIEWS:
        raise ViewError(f"unknown view {view!r}, expected one of {', '.join(VIEWS)}")
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise annotate.NetlistError(f"cannot read {path}: {error}") from None
    subckts = annotate.parse(text, path)

    if view == "extracted":
        for cell in sorted({device.cell for device in design.devices if device.cell}):
            if cell.lower() not in subckts:
                raise ViewError(f"{path} holds no subcircuit {cell} to replace by its "
                                f"extracted view")
            subckts[cell.lower()] = extracted_cell(cell, subckts[cell.lower()], folder)

    netlist = annotate.flatten(subckts, top, {}, path, annotate.anchors(design))
    if view == "extracted":
        netlist = add_kit_parasitics(netlist, design, parasitics)
    return netlist

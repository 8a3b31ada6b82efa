# ============================================================================
# test_lna_views.py    extracted device cells and kit parasitics
# ============================================================================

import re
import shutil

import pytest

from conftest import CASES, ROOT
from venstrip import annotate
from venstrip.annotate import MisplacedTerminalError, PlainElementError
from venstrip.lines import library, pieces
from venstrip.lna import bench, design, ladders, report, views
from venstrip.lna.views import ViewError

PARASITICS = ROOT / "design" / "device_parasitics.toml"
LVS = ROOT / "build" / "schematic" / "lna24.spice"
EXTRACTED = ROOT / "build" / "extracted"


def small():
    return design.load(CASES / "split_cells.toml")


def assemble_small(folder="extracted", parasitics=PARASITICS):
    return views.assemble(CASES / "split_cells.spice", small(), "extracted",
                          CASES / folder, parasitics)


def capacitors(netlist):
    return {device.name: (device.pins["1"], device.pins["2"], float(device.params[0]))
            for device in netlist.devices if device.model == "C"}


# ----------------------------------------------------------------------------
# Placement on the line nets
# ----------------------------------------------------------------------------

def test_cell_capacitors_sit_at_their_ports_nodes():
    split = annotate.split(assemble_small(), small())
    assert capacitors(split) == {
        "C_xQ1_Cw0": ("BASE", "ln_emit", 2e-15),
        "C_xQ1_Cw1": ("ln_col", "ln_vss_q1", 3e-15),
        "C_xQ1_Cw2": ("ln_emit", "ln_vss_q1", 5e-15),
        "C_xQ1_Cw3": ("BASE", "REF", 1e-15),
        "C_xQ1_Cw4": ("BASE", "ln_vss_q1", 7e-15),
        "Cpar_C_in_plus_minus": ("RFIN", "ln_in", 3.778e-15),
        "Cpar_C_in_plus_sub": ("RFIN", "VSS", 8.476e-15),
        "Cpar_C_in_minus_sub": ("ln_in", "VSS", 33.466e-15),
        "Cpar_R_feed_a_b": ("VCC", "VDEC", 0.133e-15),
    }


def test_cell_devices_keep_their_map_places():
    pins = {device.name: device.pins for device in annotate.split(assemble_small(),
                                                                  small()).devices}
    assert pins["xQ1_X0"] == pins["xQ1_X1"] == {"c": "ln_col", "b": "BASE", "e": "ln_emit",
                                                  "bn": "ln_vss_q1"}
    assert pins["xQ1_XQREF"] == {"c": "REF", "b": "REF", "e": "ln_vss_q1", "bn": "ln_vss_q1"}


def test_cell_capacitor_without_a_port_node_fails():
    netlist = assemble_small()
    bare = annotate.Netlist(netlist.name, netlist.ports, tuple(
        annotate.Device(device.name, device.model, device.pins, device.params)
        for device in netlist.devices))
    with pytest.raises(PlainElementError, match="net BASE: plain element C_xQ1_Cw0 .* no "):
        annotate.split(bare, small())


def test_port_given_a_node_of_another_net_fails(tmp_path):
    text = (CASES / "split_cells.toml").read_text().replace('E_RF = "emit"', 'E_RF = "BASE"')
    (tmp_path / "moved.toml").write_text(text)
    moved = design.load(tmp_path / "moved.toml")
    netlist = views.assemble(CASES / "split_cells.spice", moved, "extracted",
                             CASES / "extracted", PARASITICS)
    with pytest.raises(MisplacedTerminalError, match="net VSS: the design puts .* at BASE"):
        annotate.split(netlist, moved)


def test_map_and_design_disagreeing_on_a_kit_terminal_fails(tmp_path):
    text = (CASES / "split_cells.toml").read_text().replace('MINUS = "in"', 'MINUS = "BASE"')
    (tmp_path / "moved.toml").write_text(text)
    moved = design.load(tmp_path / "moved.toml")
    with pytest.raises(MisplacedTerminalError, match="map puts XC_in pin MINUS .* at node in, "
                                                     "the design at BASE"):
        annotate.split(views.assemble(CASES / "split_cells.spice", moved, "schematic"), moved)


def test_rppd_fits_its_place_in_either_reading():
    place = design.Place("rppd", "2", {"1": "REF"})
    forward = annotate.Device("R", "rppd", {"1": "REF", "2": "BASE", "bn": "VSS"})
    backward = annotate.Device("R", "rppd", {"1": "BASE", "2": "REF", "bn": "VSS"})
    assert annotate.fits(place, forward, "2") and annotate.fits(place, backward, "1")
    assert not annotate.fits(place, backward, "2")
    capacitor = annotate.Device("C", "cap_cmim", {"PLUS": "BASE", "MINUS": "REF"})
    assert not annotate.fits(design.Place("cap_cmim", "MINUS", {"PLUS": "REF"}), capacitor,
                             "PLUS")


# ----------------------------------------------------------------------------
# Extracted views
# ----------------------------------------------------------------------------

def test_substrate_is_tied_to_vss_and_no_node_0_is_left():
    netlist = assemble_small()
    nets = netlist.nets()
    assert "0" not in nets and not any("substrate" in net for net in nets)
    assert not any("body" in net for net in nets)
    assert not any(device.name.lower().startswith(("r_xq1_rsub", "r_xq1_rfloat"))
                   for device in netlist.devices)
    text = annotate.write(annotate.split(netlist, small()))
    assert not re.search(r"\s0(\s|$)", text.replace(" 0\n", "\n"))


@pytest.mark.parametrize("text, message", [
    (".subckt cell A B\nRsubstrate s 0 1m\n.ends cell\n", "no VSS port"),
    (".subckt cell A VSS\nRsubstrate A 0 1m\n.ends cell\n", "must join an inner node to 0"),
    (".subckt cell A VSS\nRfloat0 b 0 1e15\nXR A b VSS rppd w=1u l=1u\n.ends cell\n",
     "XR is on b, which the extraction gives no DC path"),
])
def test_refused_substrate_ties(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(ViewError, match=message):
        views.tie_substrate(annotate.parse(text, path)["cell"])


@pytest.mark.parametrize("folder, message", [
    ("extracted_stale", "the view is stale"),
    ("extracted_ports", "ports B_RF C_RF .* but its schematic C_RF B_RF"),
    ("none", "cannot read the extracted view of hbt_pair"),
])
def test_refused_views(folder, message):
    with pytest.raises(ViewError, match=message):
        assemble_small(folder)


def test_parallel_devices_merge_as_in_lvs():
    devices = [device for device in assemble_small("extracted_split").devices
               if device.model == "npn13G2" and device.pins["c"] == "VDEC"]
    assert [device.name for device in devices] == ["xQ1_XQ1A", "xQ1_XQ1B"]
    assert [device.params for device in devices] == [("Nx=3",), ("Nx=3",)]
    assert len(annotate.split(assemble_small("extracted_split"), small()).devices) == \
        len(annotate.split(assemble_small(), small()).devices)
    assert views.inventory(annotate.parse((CASES / "extracted_split" / "hbt_pair.spice")
                                          .read_text(), "split")["hbt_pair"]) == {
        ("npn13g2", "C_RF", "B_RF", "E_RF"): 6.0, ("npn13g2", "C_REF", "B_REF", "*"): 1.0}


def fingers(text=None):
    text = text or (CASES / "fingers" / "mirror.spice").read_text()
    return annotate.parse(text, "fingers")["mirror"]


def test_fingers_merge_in_the_first_fingers_reading():
    merged = views.merge_fingers(fingers(), "fingers")
    switches = [fields for _, fields in merged.lines if fields[0].startswith("X")
                and "sg13_lv_nmos" in fields]
    assert len(switches) == 1
    name, *nodes, model = switches[0][:6]
    assert (name, nodes, model) == ("X1", ["REF", "PD", "VSS", "VSS"], "sg13_lv_nmos")
    values = views.params(switches[0][6:])
    # drain REF: 0.475 + 0.475 pm2; source VSS: 0.85 + 0.85 pm2
    assert {key: views.spice_number(values[key], "test") for key in
            ("w", "l", "ad", "pd", "as", "ps")} == pytest.approx(
        {"w": 5e-6, "l": 0.13e-6, "ad": 0.95e-12, "pd": 5.76e-6, "as": 1.7e-12,
         "ps": 11.36e-6}, rel=1e-9)
    assert values["ng"] == "2" and values["pre_layout"] == "0"
    assert [fields[0] for _, fields in merged.lines] == ["X0", "X1", "X2", "C0"]
    assert views.inventory(merged) == views.inventory(fingers())


def test_fingers_of_unequal_length_fail():
    text = (CASES / "fingers" / "mirror.spice").read_text().replace(
        "w=2.5u l=0.13u pre_layout=0\nC0", "w=2.5u l=0.15u pre_layout=0\nC0")
    with pytest.raises(ViewError, match="fingers of X1 in fingers have lengths"):
        views.merge_fingers(fingers(text), "fingers")


def test_lna_switch_places_on_either_reading(monkeypatch):
    monkeypatch.chdir(ROOT)
    lna = design.load()
    netlist = annotate.split(views.assemble(LVS, lna), lna)
    switches = [device for device in netlist.devices if device.model == "sg13_lv_nmos"]
    assert [device.pins for device in switches] == [
        {"d": "REF", "g": "PD", "s": "ln_vss_core", "b": "ln_vss_core"}]


def test_schematic_view_has_no_parasitics():
    netlist = views.assemble(CASES / "split_cells.spice", small(), "schematic")
    assert capacitors(netlist) == {}
    with pytest.raises(ViewError, match="unknown view 'layout'"):
        views.assemble(CASES / "split_cells.spice", small(), "layout")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt lna24 RFIN VCC VSS\nXC_in RFIN BASE cap_cmim w=60e-6 l=60e-6\n"
                    ".ends lna24\n")
    with pytest.raises(ViewError, match="holds no subcircuit hbt_pair to replace"):
        views.assemble(path, small(), "extracted", CASES / "extracted", PARASITICS)


def test_bench_switch_takes_only_the_two_views():
    environ = {"SIGNOFF_NETLIST": "x", "SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d",
               "SIGNOFF_VDD": "1.5", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27"}
    assert bench.environment(environ)["view"] == "extracted"
    assert bench.environment(environ | {"VENSTRIP_CELLS": "schematic"})["view"] == "schematic"
    with pytest.raises(bench.BenchError, match="VENSTRIP_CELLS is 'layout'"):
        bench.environment(environ | {"VENSTRIP_CELLS": "layout"})


# ----------------------------------------------------------------------------
# Kit parasitics
# ----------------------------------------------------------------------------

def test_lna_bottom_plates_and_shorted_plates():
    found = {name: (ends, farad) for name, ends, farad in
             views.kit_parasitics(design.load(ROOT / "design" / "lna24.toml"), PARASITICS)}
    assert found["Cpar_C_in_minus_sub"] == (("in", "vss_in"), pytest.approx(33.466e-15))
    assert found["Cpar_C_dc_minus_sub"] == (("out_feed", "vss_out"), pytest.approx(2.265e-15))
    assert "Cpar_C_bias_minus_sub" not in found and "Cpar_C_st_minus_sub" not in found
    assert found["Cpar_R_feed_a_b"] == (("VCC", "VDEC"), pytest.approx(0.133e-15))
    assert not any(name.startswith(("Cpar_R_st_a_sub", "Cpar_R_feed_b_sub")) for name in found)


@pytest.mark.parametrize("change, message", [
    (("width           = 10\n", "width           = 12\n"), "rppd_10x2p1 is rppd 12 x 2.1"),
    (("plus_sub_ff          = 8.476\n", ""), "mim_60x60 needs plus_sub_ff in fF, found None"),
    (("minus_sub_ff         = 33.466\n", 'minus_sub_ff         = "33"\n'), "found '33'"),
    (('users                = ["C_in", "C_bias"]', 'users = ["C_bias"]'),
     "0 entries list C_in"),
    (("[plate]", "[plate"), "device_parasitics.toml: "),
])
def test_refused_parasitics_tables(tmp_path, change, message):
    text = PARASITICS.read_text()
    assert change[0] in text
    path = tmp_path / "device_parasitics.toml"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(ViewError, match=message):
        assemble_small(parasitics=path)


def test_kit_device_missing_from_the_netlist_fails(tmp_path):
    path = tmp_path / "no_cin.spice"
    path.write_text((CASES / "split_cells.spice").read_text().replace("XC_in ", "XC_other "))
    with pytest.raises(ViewError, match="holds no cap_cmim XC_in"):
        views.assemble(path, small(), "extracted", CASES / "extracted", PARASITICS)


# The rppd's substrate capacitance is left to the kit's model. An ac run of
# the model at 1 GHz, far end and bn grounded, must give each end about the
# characterised full value, and a doubled count would read near twice it.
@pytest.mark.parametrize("cell, width, length", [("rppd_10x2p1", 10, 2.1),
                                                  ("rppd_2x1p7", 2, 1.7)])
def test_rppd_model_carries_its_substrate_capacitance(tmp_path, cell, width, length):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    table = {entry["cell"]: entry for entry in
             views.tomlfile.read(PARASITICS, ViewError)["device"]}
    folder = report.run_folder(tmp_path)
    corner = report.corners(ROOT / "signoff" / "lna24.limits.toml")["tt"]
    header = report.header(folder, "tt", corner)
    figures = bench.run("rppd", folder, [
        "* rppd end capacitance", f".include {header}",
        f"xr end 0 0 rppd w={width}e-6 l={length}e-6 b=0 m=1",
        "vend end 0 dc 0 ac 1", ".control", "set num_threads=1", "ac lin 1 1e9 1e9",
        "let c = imag(-i(vend)) / (2 * pi * 1e9)", 'echo "venstrip c = $&c"', ".endc", ".end"])
    assert figures["c"] == pytest.approx(table[cell]["a_sub_ff"] * 1e-15, rel=0.2)


# ----------------------------------------------------------------------------
# Each capacitance once
# ----------------------------------------------------------------------------
# The simulated netlist's capacitance on each line net, against the sum of
# its parts read by hand from the extracted views, the parasitics table and
# the piece tables.

CELL_CAPACITOR = re.compile(r"^(C\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
FLOATING = re.compile(r"^Rfloat\w*\s+(\S+)\s+0\s", re.MULTILINE | re.IGNORECASE)
SUBSTRATE = re.compile(r"^Rsubstrate\s+(\S+)\s+0\s", re.MULTILINE | re.IGNORECASE)


def hand_parts(lna):
    """{(net, net): farad} of the cells' and kit devices' capacitors by hand."""
    parts = {}

    def add(first, second, farad):
        if first != second:
            key = tuple(sorted((first, second)))
            parts[key] = parts.get(key, 0.0) + farad

    def net(value):
        return lna.nodes[value].net if value in lna.nodes else value

    for device in lna.devices:
        if device.cell:
            text = (EXTRACTED / f"{device.cell}.spice").read_text()
            floating = set(FLOATING.findall(text))
            substrate = set(SUBSTRATE.findall(text))
            ports = {port: net(value) for port, value in device.pins.items()}
            ports |= {node: "VSS" for node in substrate}
            for _, first, second, value in CELL_CAPACITOR.findall(text):
                if {first, second} & floating:
                    continue
                add(*(ports.get(node, f"x{device.name}_{node}") for node in (first, second)),
                    float(value))
        else:
            entry = next(entry for entry in views.tomlfile.read(PARASITICS, ViewError)["device"]
                         if device.name in entry["users"])
            if device.model == "cap_cmim":
                plus, minus = net(device.pins["PLUS"]), net(device.pins["MINUS"])
                add(plus, minus, entry["plus_minus_ff"] * 1e-15)
                add(plus, "VSS", entry["plus_sub_ff"] * 1e-15)
                add(minus, "VSS", entry["minus_sub_ff"] * 1e-15)
            else:
                add(net(device.pins["1"]), net(device.pins["2"]), entry["a_b_direct_ff"] * 1e-15)
    return parts


def hand_piece(piece, lna):
    """Signal capacitance of one piece, F, from the line and piece tables."""
    if piece.kind in design.GROUNDLESS:
        return 0.0
    if piece.cell:
        drawn = pieces.entry(piece.cell, ladders.PAD_PORT)
        return (drawn["full_ground"] + drawn["full_substrate"]) * 1e-15
    cell = lna.sections[piece.section]
    capacitance = library.capacitance(library.section(cell), "full")
    per_metre = capacitance.signal_ground + capacitance.signal_substrate
    length = sum(piece.arms) if piece.kind == "tee" else piece.length
    return per_metre * length * 1e-6


def ladder_capacitance(text):
    """Signal capacitance of each ladder subcircuit, F, from its oxide, pad and stack
    capacitors."""
    totals, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            name = fields[1]
            totals[name] = 0.0
        elif re.fullmatch(r"C[gs]\d+|cpad|C0", fields[0]):
            totals[name] += float(fields[3])
    return totals


def test_each_capacitance_is_held_once(tmp_path, monkeypatch):
    for path in (LVS, *(EXTRACTED / f"{cell}.spice" for cell in design.CELLS)):
        if not path.exists():
            pytest.fail(f"{path} is missing; make extract-active builds it")
    monkeypatch.chdir(ROOT)
    lna = design.load()
    text, _, _ = bench.split_netlist(LVS, lna)
    # the ammeters in Q1's pins are no elements of an LVS netlist
    text = "".join(line for line in text.splitlines(True) if not line.startswith("vq1_"))
    (tmp_path / "split.spice").write_text(text)
    split = annotate.read(tmp_path / "split.spice", pieces=annotate.piece_pins(lna))
    node_net = {net: lna.nodes[node].net for node, net in annotate.node_nets(lna).items()}

    simulated = {}
    for device in split.devices:
        if device.model == "C":
            first, second = (node_net.get(net, net) for net in device.pins.values())
            if first != second:
                key = tuple(sorted((first, second)))
                simulated[key] = simulated.get(key, 0.0) + float(device.params[0])
    hand = hand_parts(lna)
    assert set(simulated) == set(hand)
    for key, farad in hand.items():
        assert simulated[key] == pytest.approx(farad, rel=1e-6, abs=1e-21), key
    assert hand[("BASE", "VSS")] > 33.466e-15

    ladder = ladder_capacitance(ladders.write(lna, "typ", 27.0))
    for piece in lna.pieces:
        assert ladder[piece.ladder] == pytest.approx(hand_piece(piece, lna), rel=1e-6), \
            piece.name
    placed = [device.model for device in split.devices if device.model.startswith("lp_")]
    assert sorted(placed) == sorted(piece.ladder for piece in lna.pieces)


def test_doubled_parasitic_is_seen(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lna = design.load()
    netlist = views.assemble(LVS, lna)
    twice = views.add_kit_parasitics(annotate.Netlist(
        netlist.name, netlist.ports,
        tuple(device for device in netlist.devices if not device.name.startswith("Cpar_"))
        + tuple(annotate.Device(device.name + "_again", device.model, device.pins,
                                device.params, device.at)
                for device in netlist.devices if device.name.startswith("Cpar_"))),
        lna, PARASITICS)
    total = sum(float(device.params[0]) for device in twice.devices
                if device.model == "C" and set(device.pins.values()) == {"BASE", "VSS"})
    assert total > hand_parts(lna)[("BASE", "VSS")] + 30e-15

# ============================================================================
# test_lna_schematic.py    LNA schematic generator and its two netlists
# ============================================================================

import dataclasses
import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from venstrip.lna import design as lna_design
from venstrip.lna import schematic
from venstrip.lna.schematic import SchematicError

DESIGN = ROOT / "design" / "lna24.toml"
COMMITTED = ROOT / "xschem" / "lna24.sch"
LINE_NETS = {"BASE", "VDEC", "RFIN", "RFOUT", "VSS"}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def netlist(folder, lvs_ignore):
    """Instances of the lna24 subcircuit, name to (nodes, cell or model)."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on the PATH"
    (folder / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
    name = f"lna24_{lvs_ignore}.spice"
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", f"set top_is_subckt 1; set lvs_ignore {lvs_ignore}",
         "-o", str(folder), "-N", name, str(COMMITTED)],
        env={**os.environ, "HOME": str(folder / "home")},
        capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"xschem failed ({run.returncode}): {run.stderr[-2000:]}"
    text = (folder / name).read_text()
    assert "IS MISSING" not in text

    instances, body = {}, False
    for line in text.splitlines():
        if line.startswith(".subckt lna24 "):
            body = True
        elif line.startswith(".ends"):
            body = False
        elif body and line and not line.startswith("*"):
            words = [word for word in line.split() if "=" not in word]
            instances[words[0]] = (words[1:-1], words[-1])
    assert instances, "no lna24 subcircuit in the netlist"
    return instances


@pytest.fixture(scope="module")
def design():
    return lna_design.load(DESIGN)


@pytest.fixture(scope="module")
def lvs(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("lvs"), 1)


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    return netlist(tmp_path_factory.mktemp("simulation"), 0)


def device_nets(instances, device):
    """The nets on a device's pins, by the design file's pin names."""
    if device.cell:
        pins = list(schematic.project_symbol(f"{device.cell}.sym").pins)
        name = f"x{device.name}"
    else:
        names = {kit: own for own, kit in schematic.KIT_PINS[device.model].items()}
        pins = [names[pin] for pin in schematic.kit_symbol(device.model).pins]
        name = f"X{device.name}"
    nodes, _ = instances[name]
    return dict(zip(pins, nodes))


# ----------------------------------------------------------------------------
# LVS view
# ----------------------------------------------------------------------------

def test_lvs_netlist_has_no_ladder(lvs, design):
    assert not [name for name, (_, cell) in lvs.items() if cell.startswith("lp_")]
    assert not {f"x{piece.name}" for piece in design.pieces} & set(lvs)


def test_lvs_netlist_merges_the_lines(lvs, design):
    q1 = device_nets(lvs, next(d for d in design.devices if d.name == "Q1"))
    assert q1["E_RF"] == "VSS"
    assert q1["C_RF"] == "VDEC"
    assert q1["B_RF"] == "BASE"


def test_lvs_nets_are_named_by_the_design_file(lvs, design):
    plain = {value for device in design.devices for value in device.pins.values()
             if value not in design.nodes}
    nets = {net for nodes, _ in lvs.values() for net in nodes}
    assert LINE_NETS <= nets
    assert nets <= set(design.nets()) | plain

    for device in design.devices:
        found = device_nets(lvs, device)
        for pin, value in device.pins.items():
            net = design.nodes[value].net if value in design.nodes else value
            assert found[pin] == net, f"{device.name} pin {pin}"


# ----------------------------------------------------------------------------
# Simulation view
# ----------------------------------------------------------------------------

def test_simulation_netlist_has_one_ladder_per_piece(simulation, design):
    ladders = {name: nodes for name, (nodes, cell) in simulation.items()
               if cell.startswith("lp_")}
    assert sorted(ladders) == sorted(f"x{piece.name}" for piece in design.pieces)
    for piece in design.pieces:
        assert simulation[f"x{piece.name}"][1] == f"lp_{piece.name.lower()}"
        ends = ladders[f"x{piece.name}"]
        if piece.kind not in lna_design.GROUNDLESS:
            *ends, ground = ends
            assert ground == piece.ground, piece.name
        assert len(ends) == len(piece.nodes)
        assert len(set(ends)) == len(ends), piece.name


def test_simulation_grounds_are_joined_by_ground_pieces(simulation, design):
    ladders = {name: nodes for name, (nodes, cell) in simulation.items()
               if cell.startswith("lp_")}
    joined = {}
    for piece in design.pieces:
        if piece.kind == "ground":
            a, b = ladders[f"x{piece.name}"]
            joined.setdefault(a, set()).add(b)
            joined.setdefault(b, set()).add(a)
    assert joined["VSS"] == {"vss_in"}
    assert joined["vss_pad_out"] == {"vss_out"}
    # vss_hub is on ground pieces alone, so xschem names it
    hub, st = ladders["xG_emit"][1], ladders["xG_st"][1]
    assert joined["vss_emit"] == {hub, "vss_out"}
    assert joined[hub] == {"vss_emit", "vss_in", st}
    q1 = device_nets(simulation, next(d for d in design.devices if d.name == "Q1"))
    core = ladders["xG_core"][1]
    assert core in joined[st] and q1["VSS"] in joined[core]
    assert q1["VSS"] != "VSS"


def test_lvs_netlist_has_no_ground_label(lvs, design):
    nets = {net for nodes, _ in lvs.values() for net in nodes}
    assert not {name for name in design.nodes if name.startswith("vss_")} & nets


def test_simulation_nodes_stay_apart(simulation, design):
    found = {}
    for piece in design.pieces:
        nodes, _ = simulation[f"x{piece.name}"]
        for node, net in zip(piece.nodes, nodes):
            assert found.setdefault(node, net) == net, node
    for device in design.devices:
        nets = device_nets(simulation, device)
        for pin, value in device.pins.items():
            if value in design.nodes and value in found:
                assert nets[pin] == found[value], f"{device.name} pin {pin}"

    assert len(set(found.values())) == len(found)
    for node, net in found.items():
        if node == design.nodes[node].net:
            assert net == node
        else:
            assert net not in design.nets(), f"node {node} is on {net}"
    assert found["emit"] != "VSS"


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def test_committed_schematic_is_generated(design):
    assert COMMITTED.read_text() == schematic.schematic(design)


def test_every_line_net_is_labelled_once(design):
    text = schematic.schematic(design)
    for net in design.nets():
        assert text.count(f" lab={net}}}") == 1, net


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "lna24.toml"
    path.write_text(text.replace(old, new))
    return path


def test_piece_across_two_labelled_nets_fails(tmp_path, capsys):
    path = edited(tmp_path, 'a       = "t_in_b"\nb       = "base_line"',
                  'a       = "t_in_b"\nb       = "VDEC"')
    output = tmp_path / "lna24.sch"
    assert schematic.main([str(path), "-o", str(output)]) == 1
    assert "piece TL_b joins nets BASE, VDEC" in capsys.readouterr().err
    assert not output.exists()


def test_generator_refuses_two_labelled_nets_by_itself(design):
    pieces = tuple(dataclasses.replace(piece, nodes=("t_in_b", "VDEC"))
                   if piece.name == "TL_b" else piece for piece in design.pieces)
    with pytest.raises(SchematicError, match="TL_b joins the labelled nets BASE and VDEC"):
        schematic.schematic(dataclasses.replace(design, pieces=pieces))


@pytest.mark.parametrize("old, new, message", [
    ('a       = "col_tee"\nb       = "t_c_b"', 'a       = "out_line"\nb       = "t_c_b"',
     "nodes col, col_land, col_line, col_tee of net VDEC reach node VDEC through no piece"),
    ('pins = {VCC = "VDEC", VSS = "vss_dec"}', 'pins = {VCC = "vdec", VSS = "vss_dec"}',
     "neither a node of the line map"),
    ('E_RF = "emit", ', "", "hbt_pair.sym has"),
])
def test_refused_designs(tmp_path, capsys, old, new, message):
    path = edited(tmp_path, old, new)
    assert schematic.main([str(path), "-o", str(tmp_path / "lna24.sch")]) == 1
    assert message in capsys.readouterr().err


# A ground property is no pin, so a ground node that only properties name
# would float in the simulation view; LVS's reachability refuses it first.
def test_ground_named_by_a_property_on_no_pin_fails(design):
    nodes = dict(design.nodes, vss_lone=lna_design.Node("vss_lone", "VSS", ()))
    pieces = tuple(dataclasses.replace(piece, ground="vss_lone") if piece.name == "TL_in"
                   else piece for piece in design.pieces)
    lone = dataclasses.replace(design, nodes=nodes, pieces=pieces)
    with pytest.raises(SchematicError,
                       match="nodes vss_lone of net VSS reach node VSS through no piece"):
        schematic.schematic(lone)


def test_property_grounds_are_labelled_for_simulation_alone(design):
    text = schematic.schematic(design)
    for node in schematic.property_grounds(design) - {"VSS"}:
        assert text.count(f" lab={node} lvs_ignore=open}}") == 1, node
    assert " lab=vss_q1" not in text

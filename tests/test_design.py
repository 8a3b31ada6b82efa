# ============================================================================
# test_design.py    LNA design file reader and its checks
# ============================================================================

import pytest

from conftest import CASES, ROOT
from venstrip.lna import design
from venstrip.lna.design import DesignError


def test_lna_design_file_loads():
    lna = design.load(ROOT / "design" / "lna24.toml")
    assert list(lna.nets()) == ["RFIN", "BASE", "VSS", "VDEC", "RFOUT"]
    assert lna.piece("TL_e").nodes == ("emit_line",)
    assert lna.piece("TL_e").ground == "vss_emit"


def test_small_line_map_loads():
    small = design.load(CASES / "split.toml")
    assert [node.name for node in small.nets()["VSS"]] == ["emit", "VSS", "vss_q1"]


@pytest.mark.parametrize("name, message", [
    ("design_kind.toml", "unknown kind 'taper'"),
    ("design_lost_node.toml", "ends on col, which the line map does not hold"),
    ("design_two_nets.toml", "joins nets VCC, VDEC"),
    ("design_two_others.toml", "more than one node with others"),
    ("design_unnamed_net.toml", "no node named VDEC"),
    ("design_length.toml", "length must be positive"),
    ("design_garbled.toml", "line 10"),
])
def test_refused_design_files(name, message):
    with pytest.raises(DesignError, match=message):
        design.load(CASES / name)


def test_missing_design_file():
    with pytest.raises(DesignError, match="none.toml"):
        design.load(CASES / "none.toml")


# ----------------------------------------------------------------------------
# Transitions and ground returns
# ----------------------------------------------------------------------------
# Each case edits the small line map: its ground piece G_q1 joins vss_q1,
# the ground of TL_e, to the reference.

SMALL = (CASES / "split.toml").read_text()


def edited(tmp_path, old, new):
    assert old in SMALL, old
    path = tmp_path / "line_map.toml"
    path.write_text(SMALL.replace(old, new))
    return path


TRANSITION = """
[[piece]]
name   = "V_c"
kind   = "transition"
cell   = "transition_m2"
a      = "col_line"
b      = "col"
ground = "VSS"

[[node]]
name      = "col_line"
net       = "VDEC"
terminals = []
"""


def test_transition_and_ground_pieces_load(tmp_path):
    path = tmp_path / "line_map.toml"
    path.write_text(SMALL + TRANSITION)
    small = design.load(path)
    transition = small.piece("V_c")
    assert (transition.kind, transition.cell, transition.nodes, transition.ground) == \
        ("transition", "transition_m2", ("col_line", "col"), "VSS")
    assert transition.section == ""
    ground = small.piece("G_q1")
    assert ground.nodes == ("vss_q1", "VSS") and ground.ground == ""
    assert ground.inductance == pytest.approx(20e-12)
    assert ground.resistance == pytest.approx(0.03)
    assert ground.reason.startswith("a test's return")


def test_lna_grounds_reach_the_reference():
    lna = design.load(ROOT / "design" / "lna24.toml")
    grounds = design.ground_nodes(lna)
    assert {"VSS", "vss_pad_out", "vss_in", "vss_out", "vss_emit", "vss_hub", "vss_q1",
            "vss_bias", "vss_core", "vss_st", "vss_dec"} == grounds
    assert not lna.nodes["VSS"].places and not lna.nodes["VSS"].others
    for piece in lna.pieces:
        if piece.kind in design.GROUNDLESS:
            assert 0 < piece.inductance < 100e-12 and piece.reason, piece.name
            assert 0 < piece.resistance < 0.2, piece.name
        else:
            assert piece.ground in grounds, piece.name
    assert {piece.ground for piece in lna.pieces if piece.kind == "pad"} == {"VSS", "vss_pad_out"}
    assert not lna.nodes["vss_pad_out"].places and not lna.nodes["vss_pad_out"].others


def test_smallest_positive_return_loads(tmp_path):
    path = edited(tmp_path, "inductance_ph   = 20\nresistance_mohm = 30",
                  "inductance_ph   = 1e-6\nresistance_mohm = 1e-6")
    piece = design.load(path).piece("G_q1")
    assert piece.inductance == pytest.approx(1e-18, rel=1e-9, abs=0)
    assert piece.resistance == pytest.approx(1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ('inductance_ph   = 20', 'inductance_ph   = 0', "inductance_ph must be positive"),
    ('inductance_ph   = 20', 'inductance_ph   = -20', "inductance_ph must be positive"),
    ('inductance_ph   = 20', 'inductance_ph   = "20 pH"', "inductance_ph must be a number"),
    ('inductance_ph   = 20', 'inductance      = 20', "unknown keys inductance"),
    ('resistance_mohm = 30', 'resistance_mohm = 0', "resistance_mohm must be positive"),
    ('resistance_mohm = 30\n', '', "resistance_mohm must be a number"),
    ('reason          = "a test\'s return from Q1\'s ground to the reference"\n', '',
     "reason must be a name"),
    ('a       = "emit"\nground  = "vss_q1"', 'a       = "emit"', "ground must be a name"),
    ('a       = "emit"\nground  = "vss_q1"', 'a       = "emit"\nground  = "vss_x"',
     "ends on vss_x, which the line map does not hold"),
    ('a       = "emit"\nground  = "vss_q1"', 'a       = "emit"\nground  = "emit"',
     "ground emit is also one of its ends"),
    ('b       = "BASE"\nground  = "VSS"', 'b       = "BASE"\nground  = "VDEC"',
     "grounds on node VDEC of net VDEC, not VSS"),
    ('a               = "vss_q1"\nb               = "VSS"',
     'a               = "in"\nb               = "BASE"',
     "ground piece G_q1 joins nodes of net BASE, not VSS"),
    ('a               = "vss_q1"\nb               = "VSS"',
     'a               = "vss_q1"\nb               = "emit"',
     "ground nodes emit, vss_q1 reach VSS through no ground piece"),
    ('name            = "G_q1"\nkind            = "ground"',
     'name            = "G_q1"\nkind            = "wire"',
     "wire G_q1 joins ground nodes vss_q1 and VSS; a return between ground nodes"),
    ('name            = "G_q1"\nkind            = "ground"\na               = "vss_q1"',
     'name            = "G_q1"\nkind            = "wire"\na               = "in"',
     "piece G_q1 joins nets BASE, VSS"),
    ('name      = "VSS"\nnet       = "VSS"\nterminals = []\n',
     'name      = "VSS"\nnet       = "VSS"\nterminals = []\nothers    = true\n',
     "node VSS is a port's reference and may place no device terminal"),
    ('name      = "VSS"\nnet       = "VSS"\nterminals = []\n',
     'name      = "VSS"\nnet       = "VSS"\n'
     'terminals = [{model = "rppd", pin = "bn", nets = {"1" = "VCC"}}]\n',
     "node VSS is a port's reference"),
    ('section = "series"\nlength  = 120', 'length  = 120', "section must be a name"),
])
def test_refused_grounds(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        design.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ('cell   = "transition_m2"\n', '', "cell must be a name"),
    ('cell   = "transition_m2"\n', 'cell   = "transition_m2"\nsection = "series"\n',
     "unknown keys section for a piece of kind transition"),
    ('ground = "VSS"\n\n[[node]]', '\n[[node]]', "ground must be a name"),
    ('b      = "col"\n', 'b      = "col_line"\n', "cannot join a node to itself"),
])
def test_refused_transitions(tmp_path, old, new, message):
    text = SMALL + TRANSITION
    assert old in TRANSITION
    path = tmp_path / "line_map.toml"
    path.write_text(text.replace(TRANSITION, TRANSITION.replace(old, new)))
    with pytest.raises(DesignError, match=message):
        design.load(path)


def test_reference_node_is_required(tmp_path):
    text = SMALL.replace('ground  = "VSS"', 'ground  = "vss_q1"').replace(
        'b               = "VSS"', 'b               = "emit"')
    text = text.replace('[[node]]\nname      = "VSS"\nnet       = "VSS"\nterminals = []\n\n', "")
    path = tmp_path / "line_map.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match="no node VSS, the benches' reference"):
        design.load(path)

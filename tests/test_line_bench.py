# ============================================================================
# test_line_bench.py    extracted capacitance networks and the line bench
# ============================================================================

import pytest

from conftest import CASES
from venstrip.lines import bench, extracted, sparams
from venstrip.lines.extracted import NetlistError

TWO = CASES / "two_strips.spice"


def network(tmp_path, text, cell="line"):
    path = tmp_path / "line.spice"
    path.write_text(text)
    return extracted.read_subckt(path, cell)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_reads_case_with_continuation_and_suffixes():
    net = extracted.read_subckt(TWO, "two_strips")
    assert net.ports == ["S", "VSS"]
    assert len(net.capacitors) == 6 and len(net.resistors) == 3
    assert net.capacitors[4] == ("strip_b", "VSS", pytest.approx(40e-15))
    assert net.resistors[2][2] == pytest.approx(1e-3)


@pytest.mark.parametrize("text, message", [
    (".subckt line S VSS\nC1 S VSS 1x0f\n.ends line\n", "not a number"),
    (".subckt line S VSS\nC1 S VSS\n.ends line\n", "not a two-terminal"),
    (".subckt line S VSS\nM1 S VSS VSS VSS nmos\n.ends line\n", "not a two-terminal"),
    (".subckt line S VSS\nC1 S VSS 1f\n", "no .ends"),
    (".subckt other S VSS\n.ends other\n", "no subcircuit line"),
    (".subckt\n", "without a name"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        network(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        extracted.read_subckt(tmp_path / "none.spice", "line")


# ----------------------------------------------------------------------------
# Floating nodes
# ----------------------------------------------------------------------------

def test_case_has_two_floating_strips():
    groups = extracted.floating_groups(extracted.read_subckt(TWO, "two_strips"))
    assert sorted(min(group) for group in groups) == ["strip_a", "strip_b"]


@pytest.mark.parametrize("ohm, floating", [(0.999e12, 0), (1e12, 1), (1e15, 1)])
def test_float_threshold(tmp_path, ohm, floating):
    net = network(tmp_path, f".subckt line S VSS\nC1 S strip 1f\nC2 strip VSS 1f\n"
                            f"R1 strip VSS {ohm:g}\n.ends line\n")
    assert len(extracted.floating_groups(net)) == floating


def test_strips_joined_by_wire_are_one(tmp_path):
    net = network(tmp_path, ".subckt line S VSS\nC1 S a 1f\nC2 b VSS 1f\nR1 a b 2\n.ends line\n")
    assert len(extracted.floating_groups(net)) == 1


# ----------------------------------------------------------------------------
# Capacitance at S, against hand calculations
# ----------------------------------------------------------------------------

def test_series_elimination_by_hand():
    net = extracted.read_subckt(TWO, "two_strips")
    assert extracted.signal_capacitance(net, "S") == pytest.approx(42e-15, rel=1e-9)


def test_chained_strips_by_hand(tmp_path):
    # S - 10f - a - 10f - b - 10f - VSS: three 10 fF in series give 10/3 fF.
    net = network(tmp_path, ".subckt line S VSS\nC1 S a 10f\nC2 a b 10f\nC3 b VSS 10f\n.ends line\n")
    assert extracted.signal_capacitance(net, "S") == pytest.approx(10e-15 / 3, rel=1e-9)


def test_strip_on_signal_only_adds_nothing(tmp_path):
    net = network(tmp_path, ".subckt line S VSS\nC1 S VSS 7f\nC2 S a 10f\n.ends line\n")
    assert extracted.signal_capacitance(net, "S") == pytest.approx(7e-15, rel=1e-9)


def test_unknown_signal_fails():
    with pytest.raises(NetlistError, match="not a port"):
        extracted.signal_capacitance(extracted.read_subckt(TWO, "two_strips"), "RFIN")


# ----------------------------------------------------------------------------
# Bench, with ngspice as the second simulation
# ----------------------------------------------------------------------------

def test_ngspice_matches_series_formula(tmp_path):
    simulated = bench.simulate("two_strips", TWO, tmp_path)
    assert simulated == pytest.approx(42.0, rel=1e-6)


def test_failed_simulation_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt broken S VSS\nC1 S VSS 1f\nC2 S VSS\n.ends broken\n")
    with pytest.raises(sparams.SimulationError, match="ngspice failed"):
        bench.simulate("broken", path, tmp_path)


# ----------------------------------------------------------------------------
# Reduction to the terminals, against hand calculations
# ----------------------------------------------------------------------------

def test_pairs_with_substrate_by_hand():
    net = extracted.read_subckt(CASES / "strip_to_substrate.spice", "strip_to_substrate")
    pairs = extracted.pair_capacitances(net)
    assert pairs[("S", "VSS")] == pytest.approx(10e-15, rel=1e-9)
    assert pairs[("S", "SUB")] == pytest.approx(11e-15, rel=1e-9)
    assert pairs[("VSS", "SUB")] == pytest.approx(17e-15, rel=1e-9)
    assert extracted.direct_capacitance(net, "S") == pytest.approx(5e-15, rel=1e-9)
    assert extracted.signal_capacitance(net, "S") == pytest.approx(21e-15, rel=1e-9)


def test_port_wired_to_substrate_merges_it(tmp_path):
    net = network(tmp_path, ".subckt line S VSS\nC1 S VSS 3f\nC2 S sub 2f\nR1 VSS sub 1\n.ends line\n")
    assert extracted.pair_capacitances(net) == {("S", "VSS"): pytest.approx(5e-15)}


def test_unwired_substrate_is_a_terminal(tmp_path):
    net = network(tmp_path, ".subckt line S VSS\nC1 S VSS 3f\nC2 S sub 2f\nC3 VSS sub 4f\n.ends line\n")
    assert extracted.floating_groups(net) == []
    assert extracted.pair_capacitances(net) == {("S", "VSS"): pytest.approx(3e-15),
                                                ("S", "SUB"): pytest.approx(2e-15),
                                                ("VSS", "SUB"): pytest.approx(4e-15)}

# ============================================================================
# test_probe_pad.py    capacitance and loss of the GSG probe pad
# ============================================================================

import math

import pytest
from scipy.constants import epsilon_0

from conftest import ROOT
from venstrip.cells import build
from venstrip.lines import halo, itf, probe_pad, resistance

CELL = "gsg_pad_s110"
DESIGN = ROOT / "design" / "rflib.toml"


@pytest.fixture(scope="module")
def params():
    return probe_pad.design_entry(CELL, DESIGN)


@pytest.fixture(scope="module")
def solved(params):
    return probe_pad.field_pad(params)


# ----------------------------------------------------------------------------
# Parallel plate by hand
# ----------------------------------------------------------------------------
# The typical ITF stack under TopMetal2, bottom up: Trench 0.4 um at 8.85,
# fox 0.4 um at 3.95, nitride 0.04 um at 6.5, then dummyOx, ox1 to ox5 and
# oxTopMetal1 (0.64 + 0.92 + 3 x 1.03 + 1.34 + 4.8 = 10.79 um) at 4.1.
# A 60 um pad holds 3600 um2 / 2.7838 um x epsilon_0 = 11.45 fF.

def test_parallel_plate_by_hand():
    depth = 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 10.79 / 4.1
    hand = epsilon_0 * 3600e-12 / (depth * 1e-6)
    assert hand == pytest.approx(11.45e-15, rel=2e-3)
    assert probe_pad.parallel_plate(3600e-12, itf.read()) == pytest.approx(hand, rel=1e-9)


def test_pad_plate_is_the_signal_pad_alone(solved):
    assert solved.plate == pytest.approx(11.45e-15, rel=2e-3)


def test_field_pad_holds_its_plate_and_a_fringe(solved):
    # The fringe of one edge lies between nothing and the plate of a strip
    # as wide as the pad's height over the silicon (11.6 um).
    assert solved.plate < solved.pad_only < 1.6 * solved.plate
    assert 0 < solved.edge < epsilon_0 * 4.1 * 1.0


def test_stack_without_oxide_under_the_pad_fails():
    stack = itf.read()
    top_only = itf.Stack(stack.path, stack.dielectrics[-1:], stack.conductors)
    with pytest.raises(probe_pad.PadError, match="no dielectric"):
        probe_pad.parallel_plate(3600e-12, top_only)


# ----------------------------------------------------------------------------
# Magic against the field solution
# ----------------------------------------------------------------------------

def test_magic_with_halo_agrees_with_field(params, solved, tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(f'[[cell]]\nname = "{CELL}"\nkind = "gsg_pad"\n'
                      + "".join(f"{k} = {str(v).lower() if isinstance(v, bool) else v}\n"
                                for k, v in params.items()))
    assert build.main([str(design), "--build", str(tmp_path)]) == 0
    netlist = halo.extract(tmp_path / "mag" / f"{CELL}.mag", CELL, probe_pad.halo_um(params),
                           tmp_path / "halo.spice")
    ground, substrate = probe_pad.magic_pairs(netlist, CELL)
    assert ground > 0
    assert probe_pad.agrees(ground + substrate, solved.total)


@pytest.mark.parametrize("ratio, agrees", [
    (1.0, True), (1.149, True), (1.151, False), (0.851, True), (0.849, False),
    (2.0, False), (0.5, False),
])
def test_tolerance_both_ways(ratio, agrees):
    assert probe_pad.agrees(ratio * 30e-15, 30e-15) is agrees
    assert probe_pad.agrees(30e-15, 30e-15 / ratio) is agrees


def test_halo_covers_the_widest_gap(params):
    # The pads' gap of 40 um, then 28 um, and then the line's of 30 um
    assert probe_pad.halo_um(params) == 80
    assert probe_pad.halo_um({**params, "pitch": 88}) == 56
    assert probe_pad.halo_um({**params, "pitch": 88, "gap": 30, "ground_width": 5}) == 60


# ----------------------------------------------------------------------------
# Loss at 24 GHz
# ----------------------------------------------------------------------------
# A second calculation of the dissipated power: a 2 V source of 50 ohm
# (1/(2 Z0) W available) drives the shunt admittance at the probe, then R
# into a 50 ohm load, and the power in G and R is taken against it.

def test_dissipated_power_by_circuit(solved):
    loss = probe_pad.loss(solved)
    z0 = probe_pad.REFERENCE_OHM
    y = loss.conductance + 2j * math.pi * probe_pad.FREQUENCY * loss.capacitance
    z_in = 1 / (y + 1 / (loss.resistance + z0))
    v1 = 2 * z_in / (z0 + z_in)
    current = v1 / (loss.resistance + z0)
    dissipated = (loss.conductance * abs(v1) ** 2 + loss.resistance * abs(current) ** 2) * z0
    assert loss.dissipated == pytest.approx(dissipated, rel=1e-6)


def test_loss_lies_between_hand_bounds(solved):
    # R at 24 GHz lies above the signal's DC resistance from the pad's
    # centre (0.011 ohm/sq over 0.84 squares, 9.3 mohm) and below ten times
    # it. G is positive, and the silicon branch leaves Im(Y) under the
    # oxide's capacitance.
    loss = probe_pad.loss(solved)
    assert 9.3e-3 < loss.resistance < 93e-3
    assert loss.conductance > 0
    assert 0 < loss.capacitance < solved.total


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_cell_fails():
    with pytest.raises(probe_pad.PadError, match="no cell"):
        probe_pad.design_entry("nopad", DESIGN)
    assert probe_pad.main(["nopad", "--design", str(DESIGN)]) == 1


def test_line_cell_is_not_a_pad():
    with pytest.raises(probe_pad.PadError, match="not a gsg_pad"):
        probe_pad.design_entry("cpw_w90_l250", DESIGN)


@pytest.mark.parametrize("body, message", [
    (".subckt pad VCC VSS\nC1 VCC VSS 1f\n.ends pad\n", "lack S"),
    (".subckt pad S VSS\nC1 VSS sub 1f\n.ends pad\n", "no capacitance at S"),
    (".subckt pad S VSS\nC1 S VSS one\n.ends pad\n", "not a number"),
    (".subckt pad S VSS\nC1 S VSS 1f\n", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    netlist = tmp_path / "pad.spice"
    netlist.write_text(body)
    with pytest.raises(Exception, match=message):
        probe_pad.magic_pairs(netlist, "pad")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception, match="cannot read"):
        probe_pad.magic_pairs(tmp_path / "none.spice", "pad")


# ----------------------------------------------------------------------------
# Series R at the corners
# ----------------------------------------------------------------------------

def test_series_resistance_is_the_loss_figure_at_typical(params, solved):
    assert probe_pad.series_resistance(params) == pytest.approx(probe_pad.loss(solved).resistance,
                                                                rel=1e-12)


def test_series_resistance_follows_the_sheet_resistance(params):
    slow = probe_pad.series_resistance(params, "wcs", 85.0)
    fast = probe_pad.series_resistance(params, "bcs", -40.0)
    typical = probe_pad.series_resistance(params, "typ", 27.0)
    assert fast < typical < slow
    # Above the skin-depth crossover R grows as the square root of the sheet
    # resistance, so the ratio lies between 1 and the sheets' own ratio.
    ratio = resistance.sheet_resistance("wcs", 85.0) / resistance.sheet_resistance("typ", 27.0)
    assert 1 < slow / typical <= ratio

# ============================================================================
# test_mim_array.py    decoupling array generator and its bench
# ============================================================================

import math
import os
import re
import shutil

import gdstk
import numpy as np
import pytest

from conftest import CASES, ROOT
from venstrip.cells import mim_array, mim_bench
from venstrip.cells.mim_array import DesignError
from venstrip.cells.mim_bench import BenchError

ENTRY = {"name": "mim_array", "kind": "mim_array", "unit_width": 75, "unit_length": 75,
         "rows": 2, "columns": 3, "damping": {"width": 8, "length": 0.5}}
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice",
                      "models")


def entry(**changes):
    result = dict(ENTRY)
    result.update(changes)
    return {key: value for key, value in result.items() if value is not None}


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_lowest_row_is_damped():
    plan = mim_array.plan_cell(entry())
    assert plan.bare_units == 3 and plan.damped_units == 3
    assert all(damped == (y == 0) for _, y, damped in plan.units)
    assert len(plan.resistors) == 3
    assert {text for text, _, _ in plan.labels} == {"VCC", "VSS"}


def test_without_damping_every_unit_is_bare():
    plan = mim_array.plan_cell(entry(damping=None, rows=1))
    assert plan.bare_units == 3 and plan.resistors == []


def test_largest_unit_is_accepted():
    mim_array.plan_cell(entry(unit_width=75, unit_length=75))


@pytest.mark.parametrize("changes, message", [
    ({"unit_length": 75.005}, "MIM.g"),
    ({"unit_width": 1.135}, "MIM.a"),
    ({"unit_width": 75.002}, "grid"),
    ({"rows": 1}, "two rows"),
    ({"columns": 0}, "columns"),
    ({"rows": 2.0}, "rows"),
    ({"damping": {"width": 0.495, "length": 0.5}}, "0.5 x 0.5"),
    ({"damping": {"width": 8}}, "width and length"),
    ({"damping": {"width": 67.005, "length": 0.5}}, "does not fit"),
    ({"kind": "cpw"}, "kind"),
    ({"colour": "red"}, "unknown keys"),
    ({"unit_width": "75"}, "number"),
])
def test_refused_entries(changes, message):
    with pytest.raises(DesignError, match=message):
        mim_array.plan_cell(entry(**changes))


def test_design_file_without_the_cell_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text('[[cell]]\nname = "other"\n')
    with pytest.raises(DesignError, match="no single"):
        mim_array.read_design(path, "mim_array")
    path.write_text("[[cell]\nname = ")
    with pytest.raises(DesignError):
        mim_array.read_design(path, "mim_array")
    with pytest.raises(DesignError):
        mim_array.read_design(tmp_path / "none.toml", "mim_array")


def test_design_file_entry_plans():
    plan = mim_array.plan_cell(mim_array.read_design(ROOT / "design" / "lna24.toml",
                                                     "mim_array"))
    assert plan.unit_width * plan.unit_length <= mim_array.MIM_AREA_MAX


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def test_resistor_bodies_on_ground():
    text = mim_array.schematic(mim_array.plan_cell(entry()), "design.toml")
    bodies = re.findall(r"rppd\.sym\}.* body=(\S+) ", text)
    assert bodies == ["VSS"] * 3
    assert "sub!" not in text


def test_committed_schematic_is_generated():
    design = "design/lna24.toml"
    plan = mim_array.plan_cell(mim_array.read_design(ROOT / design, "mim_array"))
    committed = (ROOT / "xschem" / "mim_array.sch").read_text()
    assert committed == mim_array.schematic(plan, design)


# ----------------------------------------------------------------------------
# Values by hand
# ----------------------------------------------------------------------------
# 75 x 75 um at 1.5 fF/um2 is 8.4375 pF, and the 300 um rim adds 12 fF.
# An 8 x 0.5 um rppd is 70e-6/8e-6 + 260 x 0.5/8.006 = 24.99 ohm.

def test_unit_and_resistor_by_hand():
    assert mim_array.unit_capacitance(75_000, 75_000) == pytest.approx(8.4495e-12, rel=1e-6)
    assert mim_array.rppd_resistance(8_000, 500) == pytest.approx(24.988, rel=1e-4)


def test_strap_inductance_by_hand():
    # W/h = 20/7.4: mu0 / (2.703 + 1.393 + 0.667 ln 4.147) = mu0 / 5.044
    assert mim_array.strap_inductance(20e-6, 7.4e-6) == pytest.approx(
        4e-7 * math.pi / 5.044, rel=1e-3)
    with pytest.raises(DesignError, match="W/h"):
        mim_array.strap_inductance(7e-6, 7.4e-6)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

FREQUENCIES = np.logspace(7, 11, 401)


def series_lc(henry, farad, ohm=0.1):
    omega = 2 * np.pi * FREQUENCIES
    return ohm + 1j * omega * henry + 1 / (1j * omega * farad)


def test_self_resonance_of_series_lc():
    srf = mim_bench.self_resonance(FREQUENCIES, series_lc(25e-12, 30e-12))
    assert srf == pytest.approx(1 / (2 * math.pi * math.sqrt(25e-12 * 30e-12)), rel=2e-3)


def test_no_self_resonance_fails():
    with pytest.raises(BenchError, match="no self-resonance"):
        mim_bench.self_resonance(FREQUENCIES, series_lc(0, 30e-12))


def test_inductive_start_fails():
    with pytest.raises(BenchError, match="not capacitive"):
        mim_bench.self_resonance(FREQUENCIES, series_lc(1e-3, 30e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_peak_picks_highest_in_either_order(order):
    frequencies = np.array([1e8, 2e8, 3e8, 4e8])
    impedance = np.array([3.0, 9.0, 7.0, 1.0])[::order]
    ohm, hertz = mim_bench.peak(frequencies, impedance, (1e7, 1e9))
    assert ohm == 9.0
    assert hertz == (2e8 if order == 1 else 3e8)


def test_peak_outside_band_is_ignored():
    frequencies = np.array([1e8, 2e8, 3e8, 6e9])
    ohm, _ = mim_bench.peak(frequencies, np.array([3.0, 4.0, 2.0, 50.0]), (1e7, 5e9))
    assert ohm == 4.0


def test_capacitance_of_inductor_fails():
    with pytest.raises(BenchError, match="not capacitive"):
        mim_bench.capacitance(FREQUENCIES, 1 / (1j * 2 * np.pi * FREQUENCIES * 1e-9), 1e9)


def test_capacitance_outside_sweep_fails():
    with pytest.raises(BenchError, match="outside"):
        mim_bench.capacitance(FREQUENCIES, 1j * FREQUENCIES, 2e11)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("1e9 1 2 1e9 1 2 1e9 1 2\n", "shape|rows"),
    ("1e9 1 2 1e9 1 2\n2e9 1 2 2e9 1 2\n", "shape|rows"),
    ("1e9 1 2 1e9 1 2 1e9 1 nan\n2e9 1 2 2e9 1 2 2e9 1 2\n", "finite"),
    ("2e9 1 2 2e9 1 2 2e9 1 2\n1e9 1 2 1e9 1 2 1e9 1 2\n", "rise"),
    ("1e9 1 2 x\n", "mim_bench"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "mim_bench.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        mim_bench.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        mim_bench.read_table(tmp_path / "mim_bench.txt")


def test_bench_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert mim_bench.main(["mim_array"]) == 1


def test_bench_with_missing_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert mim_bench.main(["mim_array"]) == 1


# ----------------------------------------------------------------------------
# Capacitance against area times density
# ----------------------------------------------------------------------------
# By hand at 1 GHz: three bare units of 8.4375 pF, and three units behind
# 25 ohm each, whose branch shows C / (1 + (omega R C)^2) = 3.06 pF per unit.

def hand_capacitance():
    unit = 1.5e-3 * 75e-6 * 75e-6
    omega_rc = 2 * math.pi * 1e9 * 25.0 * unit
    return 3 * unit + 3 * unit / (1 + omega_rc ** 2)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_bench_capacitance_against_density(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {MODELS}/cornerCAP.lib cap_typ\n"
                      f".lib {MODELS}/cornerRES.lib res_typ\n")
    # rppd is an r3_cmc device, which ngspice loads from the kit's OSDI file
    osdi = os.path.join(os.path.dirname(MODELS), "osdi", "r3_cmc.osdi")
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    figures = mim_bench.run("mim_array", CASES / "mim_array.spice", header, tmp_path, 20e-12)
    assert hand_capacitance() == pytest.approx(34.5e-12, rel=0.01)
    assert figures["c_1ghz_pf"] * 1e-12 == pytest.approx(hand_capacitance(), rel=0.05)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("klayout") is None, reason="needs klayout")
def test_layout_holds_every_unit(tmp_path):
    plan = mim_array.build(entry(), tmp_path, "design.toml")
    library = gdstk.read_gds(str(tmp_path / "gds" / "mim_array.gds"))
    top = [cell for cell in library.top_level() if cell.name == "mim_array"][0]
    plates = [p for p in top.get_polygons(depth=None)
              if (p.layer, p.datatype) == mim_array.MIM_LAYER]
    assert len(plates) == 6
    assert max(p.area() for p in plates) == pytest.approx(5625.0)
    assert {label.text for label in top.labels} == {"VCC", "VSS"}
    assert (tmp_path / "schematics" / "mim_array.sch").read_text().count("cap_cmim.sym") == 6
    assert plan.damped_units == 3


def test_gds_without_port_label_fails(tmp_path):
    plan = mim_array.plan_cell(entry(damping=None, rows=1))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("mim_array")
    for x, y, _ in plan.units:
        cell.add(gdstk.rectangle((x / 1000, y / 1000), (x / 1000 + 75, y / 1000 + 75),
                                 layer=36, datatype=0))
    path = tmp_path / "mim_array.gds"
    library.write_gds(str(path))
    with pytest.raises(RuntimeError, match="no VSS label"):
        mim_array.check_gds(plan, path)


def test_gds_with_a_unit_missing_fails(tmp_path):
    plan = mim_array.plan_cell(entry(damping=None, rows=1))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("mim_array")
    cell.add(gdstk.rectangle((0, 0), (75, 75), layer=36, datatype=0))
    path = tmp_path / "mim_array.gds"
    library.write_gds(str(path))
    with pytest.raises(RuntimeError, match="1 MIM plates"):
        mim_array.check_gds(plan, path)

# ============================================================================
# test_line_model.py    RLGC model, ladder and line benches
# ============================================================================

import functools
import math
import re

import numpy as np
import pytest
from scipy.constants import c as LIGHT

from conftest import CASES, ROOT
from venstrip.lines import (bench, characterise, field, ladder, library, model, qbench,
                            resistance, sparams, summary)

TABLE = ROOT / "design" / "line_capacitance.toml"
DESIGN = ROOT / "design" / "rflib.toml"


@functools.lru_cache(maxsize=None)
def strip_loss(cell):
    return library.strip_loss(cell, DESIGN)


def line(cell, corner="typ", temp_c=27.0):
    """The model of a cell at a corner, with its strip loss if it has strips."""
    _, length, geometry = library.design_cell(cell, DESIGN)
    entry = library.section(cell, TABLE)
    return model.Line.at_corner(geometry, library.capacitance(entry), corner, temp_c,
                                strip_loss(cell)), length


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_sections_by_hand():
    # eps_eff bound from L and the low-frequency C, then 1/40 of the guided
    # wavelength at 40 GHz.
    typical, length = line("swcpw_w180_l250")
    c = typical.capacitance
    low = c.signal_ground + c.signal_substrate * c.ground_substrate / (c.signal_substrate
                                                                       + c.ground_substrate)
    step = LIGHT / (40e9 * math.sqrt(LIGHT ** 2 * typical.inductance * low)) / 40
    assert typical.sections(length) == math.ceil(length / step)
    assert typical.sections(step * 3) == 3
    assert typical.sections(step * 3 * 1.001) == 4


def test_corners_order_the_loss():
    q = {corner: line("cpw_w90_l250", corner, temp)[0].figures(24e9)["q"]
         for corner, temp in (("wcs", 85.0), ("typ", 27.0), ("bcs", -40.0))}
    assert q["wcs"] < q["typ"] < q["bcs"]


def test_shielded_line_has_no_substrate_branch():
    # 1e-10 F/m in series with tan delta / (omega0 C), which at 24 GHz is
    # the conductance omega C tan delta to first order.
    geometry = model.Geometry(20e-6, 55e-6, 25e-6)
    bare = model.Line.at_corner(geometry, model.Capacitance(1e-10, 0.0, 1e-10), "typ", 27)
    omega = 2 * math.pi * 24e9
    series = 1 / (1 / (1j * omega * 1e-10) + 1e-3 / (omega * 1e-10))
    assert bare.shunt(24e9) == pytest.approx(series, rel=1e-12)
    assert bare.shunt(24e9) == pytest.approx(1j * omega * 1e-10 + omega * 1e-10 * 1e-3, rel=1e-5)
    assert bare.shunt(1e-3).real < 1e-22


def test_oxide_resistance_by_hand():
    # 1 pF at 24 GHz with tan delta 1e-3: 1e-3 / (2 pi 24e9 1e-12) = 6.631 mohm
    assert model.oxide_resistance(1e-12) == pytest.approx(6.6315e-3, rel=1e-4)
    with pytest.raises(ValueError, match="positive"):
        model.oxide_resistance(-1e-15)


# ----------------------------------------------------------------------------
# Ladder against the analytic line
# ----------------------------------------------------------------------------
# Within 1 %: every S-parameter within 0.01 of the analytic ABCD's, and Z0 and
# beta within 1 % of the analytic line's, from 1 to 40 GHz.

@pytest.mark.parametrize("cell", ["swcpw_w180_l250", "cpw_w90_l500"])
def test_ladder_matches_analytic_abcd(tmp_path, cell):
    typical, length = line(cell)
    frequencies = np.linspace(1e9, 40e9, 40)
    text, _ = ladder.subckt("tl", typical, length)
    found, s = sparams.run(sparams.deck("check", [], text, "tl", frequencies), tmp_path, "check")
    analytic = sparams.s_from_abcd(typical.abcd(found, length))
    assert np.max(np.abs(s - analytic)) <= 0.01
    gamma, z0 = sparams.line_from_abcd(sparams.abcd_from_s(s), length)
    assert np.all(np.abs(z0 / typical.impedance(found) - 1) <= 0.01)
    assert np.all(np.abs(gamma.imag / typical.gamma(found).imag - 1) <= 0.01)


def test_ladder_q_matches_beta_over_two_alpha(tmp_path):
    typical, length = line("swcpw_w90_l250")
    figures = bench.ladder_figures("tl", typical, length, None, tmp_path)
    gamma = typical.gamma(24e9)
    assert figures["q"] == pytest.approx(gamma.imag / (2 * gamma.real), rel=0.01)
    assert figures["z0_ohm"] == pytest.approx(typical.impedance(24e9).real, rel=0.01)


@pytest.mark.parametrize("cell", ["swcpw_w90_l250", "cpw_w180_l250"])
def test_printed_figures_by_hand(tmp_path, cell):
    # Each figure that the bench prints, against a hand conversion: alpha
    # from beta and Q (alpha = beta / 2Q Np, times 20 / ln 10), eps_eff and
    # Z0 from the L and C per unit length, vp/c from eps_eff.
    typical, length = line(cell)
    figures = bench.ladder_figures("tl", typical, length, None, tmp_path)
    omega = 2 * math.pi * 24e9
    beta = omega * math.sqrt(figures["eps_eff"]) / LIGHT
    assert figures["alpha_db_per_mm"] == pytest.approx(beta / (2 * figures["q"]) * 8.686 / 1000,
                                                       rel=1e-3)
    inductance = typical.series(24e9).imag / omega
    capacitance = typical.shunt(24e9).imag / omega
    assert figures["eps_eff"] == pytest.approx(LIGHT ** 2 * inductance * capacitance, rel=0.01)
    assert figures["z0_ohm"] == pytest.approx(math.sqrt(inductance / capacitance), rel=0.01)
    assert figures["vp_ratio"] == pytest.approx(1 / math.sqrt(figures["eps_eff"]), rel=1e-6)


def test_fit_error_by_hand(tmp_path):
    # The printed fit error against the Foster network summed by hand from
    # the element values of the subcircuit's first section.
    typical, length = line("swcpw_w180_l250")
    text, foster = ladder.subckt("tl", typical, length)
    values = {row.split()[0]: float(row.split()[3]) for row in text.splitlines()
              if re.match(r"[RL]0_\d ", row)}
    frequencies = resistance.fit_frequencies()
    omega = 2 * math.pi * frequencies
    step = length / typical.sections(length)
    summed = values.get("R0_0", 0.0) + 1j * omega * (values["L0_0"] - typical.inductance * step)
    for branch in range(1, ladder.FIT_BRANCHES + 1):
        if f"R0_{branch}" in values:
            r, l = values[f"R0_{branch}"], values[f"L0_{branch}"]
            summed = summed + r * 1j * omega * l / (r + 1j * omega * l)
    target = typical.internal(frequencies) * step
    error = np.max(np.abs(summed - target) / np.abs(target))
    assert error == pytest.approx(foster.error, rel=1e-4)
    figures = bench.ladder_figures("tl", typical, length, None, tmp_path)
    assert figures["fit_error_pct"] == pytest.approx(error * 100, rel=1e-4)


# ----------------------------------------------------------------------------
# Ladder at DC
# ----------------------------------------------------------------------------

def parallel_form(text):
    """The ladder as first written, each oxide loss a resistor across its capacitor."""
    capacitors, resistors, kept = {}, {}, []
    for row in text.splitlines():
        fields = row.split()
        if len(fields) == 4 and fields[0][0] in "CR" and "o" + fields[0][1:] in fields[1:3]:
            (capacitors if row[0] == "C" else resistors)[fields[0][1:]] = fields
        else:
            kept.append(row)
    loss = 2 * math.pi * model.LOSS_FREQUENCY * model.OXIDE_LOSS_TANGENT
    added = []
    for name, (_, node, _, farad) in capacitors.items():
        other = resistors[name][2]
        added += [f"C{name} {node} {other} {farad}",
                  f"R{name} {node} {other} {1 / (float(farad) * loss):.9g}"]
    return "\n".join(kept[:-1] + added + kept[-1:]) + "\n"


DC_RESULT = re.compile(r"^venstrip dc (\w+) (\S+)\s*$", re.MULTILINE)


def dc_resistances(text, folder):
    """Ohms from port a and from port b to ground, the other port open, by an ngspice .op."""
    deck = "\n".join(["* ladder at DC", text.rstrip(),
                      "va pa 0 dc 1", "xa pa fa 0 tl", "vb pb 0 dc 1", "xb fb pb 0 tl",
                      ".control", "set num_threads=1", "op",
                      'echo "venstrip dc a $&i(va)"', 'echo "venstrip dc b $&i(vb)"',
                      ".endc", ".end", ""])
    found = dict(DC_RESULT.findall(sparams.run_deck(deck, folder, "dc")))
    assert set(found) == {"a", "b"}
    return {port: math.inf if float(current) == 0 else 1 / abs(float(current))
            for port, current in found.items()}


CELLS = [cell for entry in summary.cross_sections(TABLE) for cell in entry["cells"]]


@pytest.mark.parametrize("cell", CELLS)
def test_ladder_is_open_at_dc(tmp_path, cell):
    typical, length = line(cell)
    text, _ = ladder.subckt("tl", typical, length)
    for port, ohm in dc_resistances(text, tmp_path).items():
        assert ohm > 1e12, f"{cell} port {port}: {ohm:.3g} ohm to ground"


def test_parallel_form_leaks_at_dc(tmp_path):
    # The test's reach: the first form of the ladder conducts about 19 uS per mm.
    typical, length = line("swcpw_w180_l250")
    text, _ = ladder.subckt("tl", typical, length)
    resistances = dc_resistances(parallel_form(text), tmp_path)
    assert all(ohm < 1e7 for ohm in resistances.values())


@pytest.mark.parametrize("cell", ["swcpw_w180_l250", "cpw_w90_l500", "swcpw_w45_l250"])
def test_series_loss_keeps_s_at_24_ghz(tmp_path, cell):
    typical, length = line(cell)
    text, _ = ladder.subckt("tl", typical, length)
    first = parallel_form(text)
    _, series = sparams.run(sparams.deck("series", [], text, "tl", [24e9]), tmp_path, "series")
    _, parallel = sparams.run(sparams.deck("parallel", [], first, "tl", [24e9]),
                              tmp_path, "parallel")
    assert first.count("\nR") == text.count("\nR")
    assert np.max(np.abs(series - parallel)) < 0.01


def test_ladder_text():
    typical, length = line("swcpw_w180_l250")
    text, foster = ladder.subckt("tl", typical, length)
    assert " m=" not in text.lower()
    assert text.count("\nL") == typical.sections(length) * (1 + len(foster.branches))
    shunt = sum(float(row.split()[3]) for row in text.splitlines() if row.startswith("Cg"))
    assert shunt == pytest.approx(typical.capacitance.signal_ground * length, rel=1e-6)
    assert f"fit error {foster.error * 100:.3f} %" in text


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def test_series_resistor_by_hand():
    abcd = np.array([[[1.0, 10.0], [0.0, 1.0]]], dtype=complex)
    s = sparams.s_from_abcd(abcd)
    assert s[0, 0, 0] == pytest.approx(10 / 110)
    assert s[0, 1, 0] == pytest.approx(100 / 110)
    assert np.allclose(sparams.abcd_from_s(s), abcd)


def test_line_recovered_from_its_abcd():
    typical, length = line("cpw_w180_l250")
    gamma, z0 = sparams.line_from_abcd(typical.abcd(np.array([24e9]), length), length)
    assert gamma[0] == pytest.approx(typical.gamma(24e9))
    assert z0[0] == pytest.approx(typical.impedance(24e9))


def test_simulation_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sparams.SimulationError, match="not on PATH"):
        sparams.run("* empty\n.end\n", tmp_path, "none")


def test_broken_deck_fails(tmp_path):
    text = sparams.deck("broken", [], ".subckt tl a b ground\nR1 a b\n.ends tl", "tl", [1e9])
    with pytest.raises(sparams.SimulationError, match="ngspice failed"):
        sparams.run(text, tmp_path, "broken")


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def test_unknown_cell_fails():
    with pytest.raises(library.LibraryError, match="no cell nocell"):
        library.design_cell("nocell", DESIGN)
    with pytest.raises(library.LibraryError, match="0 cross-sections"):
        library.section("nocell", TABLE)


@pytest.mark.parametrize("text, message", [
    ("[[section]\n", "line_capacitance"),
    ('[[section]]\ncells = ["a"]\npex_signal_ground = 1\n', "lacks"),
    ('[[section]]\ncells = ["a"]\n[[section]]\ncells = ["a"]\n', "2 cross-sections"),
])
def test_garbled_table_fails(tmp_path, text, message):
    table = tmp_path / "line_capacitance.toml"
    table.write_text(text)
    with pytest.raises(library.LibraryError, match=message):
        library.section("a", table)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def environment(monkeypatch, tmp_path, cell, res="typ", temp="27"):
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / f"{cell}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_RES", res)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)


def printed(capsys):
    return {key: float(value) for key, value in
            (row.split(" = ") for row in capsys.readouterr().out.splitlines())}


def test_line_bench_prints_figures(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "cpw_w180_l250")
    assert bench.main(["cpw_w180_l250"]) == 0
    figures = printed(capsys)
    assert figures["floating_strips"] == 0
    assert figures["c_sg_ff"] == pytest.approx(33.0, rel=1e-6)
    assert 100 < figures["z0_ohm"] < 130 and 2 < figures["eps_eff"] < 5
    assert figures["vp_ratio"] == pytest.approx(figures["eps_eff"] ** -0.5, rel=1e-6)


def test_line_bench_follows_the_corner(tmp_path, monkeypatch, capsys):
    q = {}
    for res, temp in (("bcs", "-40"), ("wcs", "85")):
        environment(monkeypatch, tmp_path, "cpw_w180_l250", res, temp)
        assert bench.main(["cpw_w180_l250"]) == 0
        q[res] = printed(capsys)["q"]
    assert q["wcs"] < q["bcs"]


@pytest.mark.parametrize("res, temp, message", [("nocorner", "27", "nocorner"),
                                                ("typ", "warm", "SIGNOFF_TEMP")])
def test_line_bench_refuses_bad_corner(tmp_path, monkeypatch, capsys, res, temp, message):
    environment(monkeypatch, tmp_path, "cpw_w180_l250", res, temp)
    assert bench.main(["cpw_w180_l250"]) == 1
    assert message in capsys.readouterr().err


def test_line_bench_on_garbled_netlist_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "cpw_w180_l250")
    garbled = tmp_path / "cells.spice"
    garbled.write_text(".subckt cpw_w180_l250 S VSS\nC1 S VSS one\n.ends cpw_w180_l250\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    assert bench.main(["cpw_w180_l250"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_line_bench_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "cpw_w180_l250")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["cpw_w180_l250"]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_line_bench_without_header_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "cpw_w180_l250")
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert bench.main(["cpw_w180_l250"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_q_bench(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "swcpw_w180_l250")
    assert qbench.main(["swcpw_w180_l250", "cpw_w170_l250"]) == 0
    figures = printed(capsys)
    assert figures["ratio"] == pytest.approx(figures["q_slow"] / figures["q_plain"], rel=1e-5)
    mismatch = abs(figures["z0_plain_ohm"] / figures["z0_slow_ohm"] - 1) * 100
    assert figures["z0_mismatch_pct"] == pytest.approx(mismatch, rel=1e-4)


def test_mismatch_either_way():
    assert qbench.mismatch_pct(100.0, 98.0) == pytest.approx(2.0)
    assert qbench.mismatch_pct(100.0, 102.0) == pytest.approx(2.0)
    assert qbench.mismatch_pct(100.0, 102.1) > 2.0


def test_q_bench_refuses_swapped_cells(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "swcpw_w180_l250")
    assert qbench.main(["cpw_w170_l250", "swcpw_w180_l250"]) == 1
    assert "must be a slow-wave cell" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def cells(*lengths):
    return [(f"line_{length}", "cpw", {"length": length, "signal_width": 20, "gap": 55,
                                       "ground_width": 25}) for length in lengths]


def test_two_lengths_in_either_order():
    for order in ((250, 500), (500, 250)):
        members = list(characterise.cross_sections(cells(*order)).values())[0]
        assert [member[0] for member in members] == [250, 500]


@pytest.mark.parametrize("lengths", [(250,), (250, 250), (250, 400, 500)])
def test_other_than_two_lengths_fails(lengths):
    with pytest.raises(characterise.CharacteriseError, match="exactly two"):
        characterise.cross_sections(cells(*lengths))


def test_per_length_by_hand():
    short = {"signal_ground": 10e-15, "direct": 4e-15}
    long = {"signal_ground": 30e-15, "direct": 9e-15}
    assert characterise.per_length(short, long, 250.0) == pytest.approx(
        {"signal_ground": 0.08, "direct": 0.02})


def test_halo_beyond_the_gap():
    assert characterise.halo_um({"gap": 7.5}) == characterise.HALO_FLOOR_UM
    assert characterise.halo_um({"gap": 55}) == 110.0


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(characterise.CharacteriseError, match="signoff"):
        characterise.signoff_extract(["cpw_w180_l250"])


# ----------------------------------------------------------------------------
# scikit-rf
# ----------------------------------------------------------------------------
# Agreement on L within 5 % is expected. Four plain cross-sections miss it,
# each listed in signoff/pending with its analysis. scikit-rf gives no value
# for cpw_w204 (test_skrf_compare).

MISSES = {"cpw_w90_l250": "venstrip:miss:skrf_l_cpw_w90",
          "cpw_w180_l250": "venstrip:miss:skrf_l_cpw_w180",
          "cpw_w170_l250": "venstrip:miss:skrf_l_cpw_w170",
          "cpw_w130_l250": "venstrip:miss:skrf_l_cpw_w130"}


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=row))
                                  for cell, row in MISSES.items()])
def test_inductance_agrees_with_skrf(cell, monkeypatch):
    monkeypatch.chdir(ROOT)
    result = summary.skrf_comparison(library.section(cell))
    assert abs(result.L_difference) <= 0.05


def test_skrf_comparison_uses_the_model_permittivity(monkeypatch):
    monkeypatch.chdir(ROOT)
    entry = library.section("cpw_w180_l250")
    typical = summary.line(entry)
    result = summary.skrf_comparison(entry)
    capacitance = summary.effective_capacitance(typical)
    assert result.Z0_model == pytest.approx(math.sqrt(typical.inductance / capacitance))


# ----------------------------------------------------------------------------
# Field solution
# ----------------------------------------------------------------------------
# The model's L within 5 % of the field solution in vacuum, for every plain
# cross-section of the library.

PLAIN = [entry["cells"][0] for entry in summary.cross_sections(TABLE) if entry["kind"] == "cpw"]


@pytest.mark.parametrize("cell", PLAIN)
def test_inductance_agrees_with_field_solution(cell):
    typical, _ = line(cell)
    g = typical.geometry
    solved = field.coplanar_inductance(g.signal_width, g.gap, g.ground_width)
    assert typical.inductance == pytest.approx(solved, rel=0.05)

# ============================================================================
# test_lna_bench.py    LNA benches: reading, figures and stability
# ============================================================================

import dataclasses
import math
import shutil

import numpy as np
import pytest

from venstrip.lna import bench, design, ladders
from venstrip.rf import stability

ROOT = bench.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


# ----------------------------------------------------------------------------
# mu and K against a hand evaluation
# ----------------------------------------------------------------------------
# S11 = 0.5/30, S12 = 0.05/60, S21 = 3/100, S22 = 0.4/-40 (degrees):
#   S11 S22 = 0.2/-10 = 0.196962 - 0.034730j
#   S12 S21 = 0.15/160 = -0.140954 + 0.051303j
#   delta = 0.337915 - 0.086033j, |delta| = 0.348695
#   |S22 - delta conj(S11)| = |0.181604 - 0.135383j| = 0.226514
#   mu = (1 - 0.25) / (0.226514 + 0.15) = 1.991957
#   K = (1 - 0.25 - 0.16 + 0.121588) / (2 * 0.15) = 2.371962

HAND = np.array([[[polar(0.5, 30), polar(0.05, 60)], [polar(3, 100), polar(0.4, -40)]]])


def test_mu_against_hand_evaluation():
    assert stability.mu(HAND)[0] == pytest.approx(1.991957, abs=1e-5)


def test_k_from_scikit_rf_against_hand_evaluation():
    assert stability.rollett_k([24e9], HAND)[0] == pytest.approx(2.371962, abs=1e-5)


def test_mu_falls_under_one_with_k():
    # S11 S22 = 0.72/-10 and S12 S21 = 0.3/-10, so delta = 0.42/-10, K = -0.456
    # and mu = 0.19 / (0.422 + 0.3) = 0.263
    s = np.array([[[polar(0.9, 30), polar(0.1, 0)], [polar(3, -10), polar(0.8, -40)]]])
    assert stability.rollett_k([24e9], s)[0] == pytest.approx(-0.456, abs=1e-3)
    assert stability.mu(s)[0] == pytest.approx(0.263, abs=1e-3)


@pytest.mark.parametrize("s", [np.zeros((2, 2)), np.full((1, 2, 2), np.nan), np.zeros((0, 2, 2))])
def test_garbled_s_parameters_fail(s):
    with pytest.raises(stability.StabilityError):
        stability.mu(s)


def test_k_without_feedback_fails():
    s = HAND.copy()
    s[0, 0, 1] = 0
    with pytest.raises(stability.StabilityError):
        stability.rollett_k([24e9], s)


def test_k_with_wrong_frequency_count_fails():
    with pytest.raises(stability.StabilityError):
        stability.rollett_k([1e9, 2e9], HAND)


# ----------------------------------------------------------------------------
# Worst figure over the leads
# ----------------------------------------------------------------------------

def lead(s21_db, s11_db, k_scale=1.0):
    frequencies = np.array([22e9, 24e9, 26e9])
    s = np.repeat(HAND, 3, axis=0)
    s[:, 1, 0] = 10 ** (s21_db / 20)
    s[:, 0, 0] = 10 ** (s11_db / 20)
    s[:, 0, 1] *= k_scale
    return frequencies, s


@pytest.mark.parametrize("order", [1, -1])
def test_sp_figures_take_the_worst_lead_in_either_order(order):
    good, bad = lead(14.0, -15.0, 1.0), lead(11.0, -11.0, 3.0)
    leads = [good, bad][::order]
    figures = bench.sp_figures(leads, leads)
    assert figures["s21_min_db"] == pytest.approx(11.0)
    assert figures["s11_max_db"] == pytest.approx(-11.0)
    k_bad = stability.rollett_k(*bad).min()
    assert figures["k_min"] == pytest.approx(k_bad)
    assert k_bad < stability.rollett_k(*good).min()


# ----------------------------------------------------------------------------
# Tables and environment
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "band_0.txt")


@pytest.mark.parametrize("text", ["1 2 3\n4 5 6\n", "garbled\n",
                                  "1 0 0 0 0 0 0 0 0\n2 nan 0 0 0 0 0 0 0\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "band_0.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_table(path)


def test_missing_environment_fails():
    with pytest.raises(bench.BenchError):
        bench.environment({"SIGNOFF_NETLIST": "x.spice"})


def test_garbled_line_scale_fails():
    environ = {"SIGNOFF_NETLIST": "x", "SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d",
               "SIGNOFF_VDD": "1.5", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27",
               "SIGNOFF_LINE_C": "a lot"}
    with pytest.raises(bench.BenchError):
        bench.environment(environ)


BASE_ENVIRON = {"SIGNOFF_NETLIST": "x", "SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d",
                "SIGNOFF_VDD": "1.5", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27"}


def test_field_solution_scale_is_chosen_alone():
    assert bench.environment(BASE_ENVIRON | {"SIGNOFF_LINE_FIELD": "1"})["scale"] == \
        ladders.FIELD
    assert bench.environment(BASE_ENVIRON | {"SIGNOFF_LINE_FIELD": "0"})["scale"] == 1.0
    assert bench.environment(BASE_ENVIRON | {"SIGNOFF_LINE_C": "1.17"})["scale"] == 1.17


@pytest.mark.parametrize("extra, message", [
    ({"SIGNOFF_LINE_FIELD": "2"}, "SIGNOFF_LINE_FIELD is 2"),
    ({"SIGNOFF_LINE_FIELD": "1", "SIGNOFF_LINE_C": "1.17"}, "with SIGNOFF_LINE_C 1.17"),
    ({"SIGNOFF_LINE_FIELD": "yes"}, "bad number"),
])
def test_refused_field_solution_scales(extra, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.environment(BASE_ENVIRON | extra)


def test_output_port_stands_on_the_output_pads_ground(monkeypatch):
    monkeypatch.chdir(ROOT)
    lna = design.load()
    text, _, ports = bench.split_netlist(ROOT / "build" / "schematic" / "lna24.spice", lna,
                                         "schematic")
    assert ports == ("RFIN", "RFOUT", "VCC", "PD", "VSS", "ln_vss_pad_out")
    assert "\nxp_out RFOUT ln_out_pad ln_vss_pad_out lp_p_out\n" in text
    assert "\nxg_out ln_vss_out ln_vss_pad_out lp_g_out\n" in text
    lines = bench.fixture(0, bench.OP_LEAD_NH) + bench.ports()
    assert f"xlna RFIN RFOUT VCC PD 0 {bench.OUTPUT} lna24" in lines
    assert f"vp2 RFOUT {bench.OUTPUT} dc 0 ac 0 portnum 2 z0 50" in lines


def test_design_without_the_output_pads_ground_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    lna = design.load()
    nodes = {name: node for name, node in lna.nodes.items() if name != "vss_pad_out"}
    pieces = tuple(dataclasses.replace(piece, ground="VSS") if piece.ground == "vss_pad_out"
                   else dataclasses.replace(piece, nodes=("vss_out", "VSS"))
                   if piece.name == "G_out" else piece for piece in lna.pieces)
    moved = dataclasses.replace(lna, nodes=nodes, pieces=pieces)
    with pytest.raises(bench.BenchError, match="no node vss_pad_out, the output pad's ground"):
        bench.split_netlist(ROOT / "build" / "schematic" / "lna24.spice", moved, "schematic")


# ----------------------------------------------------------------------------
# Noise figure and S21 of a 6.02 dB attenuator
# ----------------------------------------------------------------------------
# A matched resistive attenuator at 290 K has a noise figure equal to its
# loss, so the deck's formula, its source temperature and its sense are
# checked against a value known by hand.


@pytest.fixture
def attenuator(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text(f".temp {bench.SOURCE_KELVIN - 273.15:.2f}\n.param vdd=1.5\n")
    return [f".include {header}", f".include {CASES / 'attenuator_lna24.spice'}"], tmp_path


def test_noise_figure_of_an_attenuator_is_its_loss(attenuator):
    includes, folder = attenuator
    figures = bench.run("attenuator_noise", folder, bench.noise_lines(includes, folder))
    assert figures["nf_max"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["nf_mid"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_s21_of_an_attenuator(attenuator):
    includes, folder = attenuator
    figures = bench.run("attenuator_sp", folder, bench.sp_lines(includes, folder))
    assert figures["done"] == 1
    bands = [bench.read_table(folder / f"band_{index}.txt") for index in range(3)]
    wides = [bench.read_table(folder / f"wide_{index}.txt") for index in range(3)]
    figures = bench.sp_figures(bands, wides)
    assert figures["s21_min_db"] == pytest.approx(-20 * math.log10(2), abs=0.01)
    assert figures["s11_max_db"] < -40
    assert figures["k_min"] > 1


# ----------------------------------------------------------------------------
# Extracted layout
# ----------------------------------------------------------------------------

def extraction_of(tmp_path, head):
    text = (ROOT / "build" / "schematic" / "lna24.spice").read_text()
    path = tmp_path / "lna24.spice"
    path.write_text(head + "\n" + text.split("\n", 1)[1])
    return path


# signoff hands a bench its cells under a comment of its own, so the
# extraction's name stands on the second line.
@pytest.mark.parametrize("head", ["* lna24, extracted by Magic",
                                  "* The cells of bench sp\n* lna24, extracted by Magic"])
def test_benches_stop_on_the_extraction(tmp_path, monkeypatch, capsys, head):
    monkeypatch.chdir(ROOT)
    path = extraction_of(tmp_path, head)
    with pytest.raises(bench.BenchError, match="line capacitance is not annotated yet"):
        bench.split_netlist(path, design.load(), "schematic")
    for name, value in BASE_ENVIRON.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.execute("op", bench.BENCHES["op"], design.DESIGN) == 1
    assert "the extraction's line capacitance is not annotated yet" in capsys.readouterr().err


# A comment after the first element is no heading.
@pytest.mark.parametrize("head", ["* lna24", "* The cells of bench sp\n* lna24",
                                  "* lna24\nX0 a b c\n* lna24, extracted by Magic"])
def test_schematic_netlist_runs_past_the_extraction_check(tmp_path, head):
    bench.check_schematic(extraction_of(tmp_path, head))


def test_schematic_netlist_splits(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    bench.split_netlist(extraction_of(tmp_path, "* lna24"), design.load(), "schematic")


def test_missing_netlist_fails_before_the_extraction_check(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.check_schematic(tmp_path / "lna24.spice")

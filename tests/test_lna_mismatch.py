# ============================================================================
# test_lna_mismatch.py    the LNA's input match over the mismatch samples
# ============================================================================
# The locked rows judge S11 over the samples on the layout's extraction,
# where the benches stop until the post-layout step, so the schematic
# netlist with the layout's pieces is held to the limit here.

import shutil
from pathlib import Path

import pytest

from venstrip.lna import report

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna24.limits.toml"
S11_MAX_DB = -10.0


# ----------------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------------

def test_sample_takes_the_mismatch_sections_and_its_seed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    corner = report.corners(LIMITS)["slow_hot"]
    text = report.header(tmp_path, "slow_hot", corner, sample=7).read_text()
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch",
                    "hbt_wcs_mismatch", ".option seed=7"):
        assert section in text
    assert "dio_tt\n" in text


def test_nominal_header_has_no_mismatch(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    corner = report.corners(LIMITS)["tt"]
    text = report.header(tmp_path, "tt", corner).read_text()
    assert "mismatch" not in text and "seed" not in text


@pytest.mark.parametrize("sample", [-1, 2.5, "3", True])
def test_garbled_sample_is_refused(tmp_path, monkeypatch, sample):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    corner = report.corners(LIMITS)["tt"]
    with pytest.raises(report.ReportError, match="sample"):
        report.header(tmp_path, "tt", corner, sample=sample)


# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, highest, expected", [
    ({1: -12.0, 2: -9.5}, True, (2, -9.5)),
    ({1: -9.5, 2: -12.0}, True, (1, -9.5)),
    ({1: 11.0, 2: 9.8}, False, (2, 9.8)),
    ({1: 9.8, 2: 11.0}, False, (1, 9.8)),
    ({3: -10.0, 1: -10.0}, True, (1, -10.0)),
])
def test_extreme_picks_the_worst_sample(values, highest, expected):
    figures = {sample: {"s11_max_db": value} for sample, value in values.items()}
    assert report.extreme(figures, "s11_max_db", highest) == expected


def test_extreme_refuses_a_missing_figure():
    with pytest.raises(report.ReportError, match="s11_max_db"):
        report.extreme({1: {"s11_max_db": -12.0}, 2: {}}, "s11_max_db", True)
    with pytest.raises(report.ReportError, match="no samples"):
        report.extreme({}, "s11_max_db", True)


@pytest.mark.parametrize("value", ["-9 dB", None, float("nan")])
def test_extreme_refuses_a_garbled_figure(value):
    with pytest.raises(report.ReportError, match="s11_max_db"):
        report.extreme({1: {"s11_max_db": -12.0}, 2: {"s11_max_db": value}}, "s11_max_db", True)


def test_bench_figures_are_read():
    assert report.read_figures("s11_max_db = -12.5\nicc_ma = 5.1\n", "tt") == {
        "s11_max_db": -12.5, "icc_ma": 5.1}


@pytest.mark.parametrize("text", ["", "s11_max_db = -12.5 dB\n", "s11_max_db = -1.2.5\n",
                                  "s11_max_db = -12.5\nngspice note\n"])
def test_garbled_bench_output_fails(text):
    with pytest.raises(report.ReportError, match="tt_sample_1"):
        report.read_figures(text, "tt_sample_1")


def test_failed_sample_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    corner = report.corners(LIMITS)["tt"]
    with pytest.raises(report.ReportError, match="tt_sample_1"):
        report.sample_sp("tt", corner, 1, tmp_path, netlist=tmp_path / "none.spice")


def test_limit_fails_just_past_it():
    worst = {"tt": (3, -10.0), "slow_hot": (19, -9.99)}
    assert report.above(worst, S11_MAX_DB) == {"slow_hot": (19, -9.99)}
    assert report.above({"tt": (1, -10.01)}, S11_MAX_DB) == {}


# ----------------------------------------------------------------------------
# S11 over the samples
# ----------------------------------------------------------------------------
# 60 runs of the sp bench on two workers, about two minutes.

def test_s11_holds_over_the_mismatch_samples(tmp_path, monkeypatch):
    netlist = ROOT / report.NETLIST
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; make schematics builds it")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.chdir(ROOT)
    found = report.mismatch(tmp_path)
    assert sorted(found) == ["fast_cold", "slow_hot", "tt"]
    worst = {}
    for name, figures in found.items():
        assert sorted(figures) == list(range(1, report.SAMPLES + 1))
        worst[name] = report.extreme(figures, "s11_max_db", True)
    print(" ".join(f"{name} {value:.2f} dB (sample {sample})"
                   for name, (sample, value) in worst.items()))
    failing = report.above(worst, S11_MAX_DB)
    assert not failing, f"S11 above {S11_MAX_DB} dB over the samples: {failing}"

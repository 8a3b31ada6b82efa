# ============================================================================
# test_lna_report.py    corners and model headers of the LNA report
# ============================================================================

from pathlib import Path

import pytest

from venstrip.lna import report

ROOT = Path(__file__).resolve().parent.parent


def test_locked_corners_are_read():
    corners = report.corners(ROOT / "signoff" / "lna24.limits.toml")
    assert sorted(corners) == ["fast_cold", "slow_hot", "tt"]
    assert corners["tt"]["res"] == "typ" and corners["slow_hot"]["hbt"] == "wcs"
    assert corners["fast_cold"]["vdd"] == 1.65 and corners["fast_cold"]["temp"] == -40


def test_header_names_every_model_section(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    corner = report.corners(ROOT / "signoff" / "lna24.limits.toml")["slow_hot"]
    text = report.header(tmp_path, "slow_hot", corner).read_text()
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", ".temp 85", ".param vdd=1.35"):
        assert section in text
    assert "/kits/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib" in text


def test_crossings_cross_devices_and_passives():
    crossings = report.crossings()
    assert len(crossings) == 8
    slow = crossings["slow_devices_1.65v_-40c"]
    assert (slow["process"], slow["hbt"], slow["res"], slow["cap"]) == ("ss", "wcs", "bcs", "bcs")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(report.ReportError):
        report.corners(tmp_path / "nothing.toml")


@pytest.mark.parametrize("text", ["[[corner]\n", "[[corner]]\nname = \"tt\"\n", "kind = \"analog\"\n"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(report.ReportError):
        report.corners(path)


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(report.ReportError):
        report.header(tmp_path, "tt", {"process": "tt", "res": "typ", "cap": "typ",
                                       "hbt": "typ", "vdd": 1.5, "temp": 27})

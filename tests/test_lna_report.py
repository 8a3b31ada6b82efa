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


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# The datasheet's worst figures of the crossings come from these eight runs,
# so each entry is written out here instead of being built as the report
# builds it.

CROSSINGS = {
    #  name                        process  hbt    res    cap    vdd   temp
    "slow_devices_1.35v_-40c":    ("ss",    "wcs", "bcs", "bcs", 1.35, -40.0),
    "slow_devices_1.35v_85c":     ("ss",    "wcs", "bcs", "bcs", 1.35, 85.0),
    "slow_devices_1.65v_-40c":    ("ss",    "wcs", "bcs", "bcs", 1.65, -40.0),
    "slow_devices_1.65v_85c":     ("ss",    "wcs", "bcs", "bcs", 1.65, 85.0),
    "fast_devices_1.35v_-40c":    ("ff",    "bcs", "wcs", "wcs", 1.35, -40.0),
    "fast_devices_1.35v_85c":     ("ff",    "bcs", "wcs", "wcs", 1.35, 85.0),
    "fast_devices_1.65v_-40c":    ("ff",    "bcs", "wcs", "wcs", 1.65, -40.0),
    "fast_devices_1.65v_85c":     ("ff",    "bcs", "wcs", "wcs", 1.65, 85.0),
}
KEYS = ("process", "hbt", "res", "cap", "vdd", "temp")


def test_crossings_are_exactly_the_eight():
    assert sorted(report.crossings()) == sorted(CROSSINGS)


@pytest.mark.parametrize("name", sorted(CROSSINGS))
def test_crossing_corners(name):
    corner = report.crossings()[name]
    assert corner == dict(zip(KEYS, CROSSINGS[name]))


@pytest.mark.parametrize("name", sorted(CROSSINGS))
def test_crossing_header(tmp_path, monkeypatch, name):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    process, hbt, res, cap, vdd, temp = CROSSINGS[name]
    models = "/kits/ihp-sg13g2/libs.tech/ngspice/models"
    text = report.header(tmp_path, name, report.crossings()[name]).read_text()
    assert text.splitlines() == [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]


@pytest.mark.parametrize("key", KEYS)
def test_crossing_without_a_corner_fails(tmp_path, monkeypatch, key):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    corner = report.crossings()["slow_devices_1.35v_85c"]
    del corner[key]
    with pytest.raises(report.ReportError, match=key):
        report.header(tmp_path, "slow_devices_1.35v_85c", corner)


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


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def fake_kit(root, names=OSDI):
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in names:
        (osdi / name).write_bytes(b"")
    return osdi


def test_run_folder_loads_the_kit_by_path(tmp_path, monkeypatch):
    osdi = fake_kit(tmp_path / "kits")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    monkeypatch.setenv("PDK", "nokit")
    folder = report.run_folder(tmp_path / "run")
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines == [f"osdi '{osdi / name}'" for name in OSDI]


@pytest.mark.parametrize("missing", OSDI)
def test_run_folder_without_an_osdi_model_fails(tmp_path, monkeypatch, missing):
    fake_kit(tmp_path / "kits", [name for name in OSDI if name != missing])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    with pytest.raises(report.ReportError, match=missing):
        report.run_folder(tmp_path / "run")
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_run_folder_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(report.ReportError, match="PDK_ROOT"):
        report.run_folder(tmp_path / "run")

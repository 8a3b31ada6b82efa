# ============================================================================
# test_kit.py    layer numbers from the kit's layer map
# ============================================================================

import pytest

from conftest import KIT
from venstrip import kit

# By reading the SG13G2 stream map: Metal5 67/0, TopMetal2 134/0, its pin
# text 134/25.


def test_layers_of_sg13g2():
    assert kit.gds_layer(KIT, "Metal5") == (67, 0)
    assert kit.gds_layer(KIT, "TopMetal2") == (134, 0)
    assert kit.gds_layer(KIT, "TopMetal2", "NAME") == (134, 25)


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.gds_layer("nokit", "Metal5")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.gds_layer(KIT, "Metal5")


def fake_kit(tmp_path, monkeypatch, text):
    tech = tmp_path / "nokit" / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    (tech / "nokit.map").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_garbled_map_line_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "# layer map\nMetal5  NET  67  0\nMetal6 NET sixty 0\n")
    with pytest.raises(kit.KitError, match="unreadable map line"):
        kit.gds_layer("nokit", "Metal5")


def test_layer_missing_from_map_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "Metal5  NET,PIN  67  0\nNAME  Metal5/PIN  67  25\n")
    assert kit.gds_layer("nokit", "Metal5", "NAME") == (67, 25)
    with pytest.raises(kit.KitError, match="TopMetal2"):
        kit.gds_layer("nokit", "TopMetal2")

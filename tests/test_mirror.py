# ============================================================================
# test_mirror.py    bias core layout against its schematic
# ============================================================================

import re

import pytest

from conftest import ROOT
from venstrip.cells import mirror, pcells

SCHEMATIC = ROOT / "xschem" / "mirror.sch"
SYMBOL = ROOT / "xschem" / "mirror.sym"


def schematic_devices():
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"C \{sg13g2_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}", line)
        if match:
            fields = dict(item.split("=", 1) for item in match.group(2).split())
            found[fields["name"]] = (match.group(1), fields)
    return found


def um(text):
    return float(text.replace("e-6", "").replace("u", ""))


def test_layout_devices_match_the_schematic():
    drawn = sorted((pcell, um(p["w"]), um(p["l"])) for pcell, p, _ in mirror.DEVICES.values())
    symbols = {"rppd": "rppd", "sg13_lv_nmos": "nmos"}
    sized = sorted((symbols[symbol], um(f["w"]), um(f["l"]))
                   for symbol, f in schematic_devices().values())
    assert drawn == sized


def test_switch_fingers_match():
    (nmos,) = [f for s, f in schematic_devices().values() if s == "sg13_lv_nmos"]
    assert nmos["ng"] == mirror.DEVICES["M_pd"][1]["ng"]


def test_ports_match_the_symbol():
    pins = re.findall(r"\{name=(\w+) dir=", SYMBOL.read_text())
    assert sorted(pins) == sorted(text for text, _ in mirror.PORTS)


def test_script_holds_every_port_and_device():
    text = mirror.script("/tmp/mirror.gds")
    for port, _ in mirror.PORTS:
        assert f'\\"{port}\\"' in text or f'"{port}"' in text
    assert text.count("rppd") >= 2 and "nmos" in text


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pcells.shutil, "which", lambda name: None)
    with pytest.raises(FileNotFoundError, match="klayout"):
        mirror.build(tmp_path)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        mirror.build(tmp_path)


def test_script_error_fails(tmp_path):
    # KLayout exits 0 after a failed PCell call in some versions, so a
    # traceback in its output must fail the run.
    script = tmp_path / "broken.py"
    script.write_text("raise RuntimeError('deliberate')\n")
    with pytest.raises(RuntimeError, match="klayout failed"):
        pcells.run_klayout(script)

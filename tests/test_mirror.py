# ============================================================================
# test_mirror.py    bias core layout against its schematic
# ============================================================================

import re

import pytest

from conftest import ROOT
from venstrip.cells import mirror, pcells
from venstrip.cells.mirror import MirrorError

DESIGN = ROOT / "design" / "lna24.toml"
SCHEMATIC = ROOT / "xschem" / "mirror.sch"
SYMBOL = ROOT / "xschem" / "mirror.sym"
INSTANCES = {"R_ref": "R1", "R_ballast": "R2", "M_pd": "M1"}
TABLE = """\
[mirror]
R_ref     = {width = 1,   length = 3}
R_ballast = {width = 0.5, length = 3.6}
M_pd      = {width = 5,   length = 0.13, fingers = 2}
"""


@pytest.fixture
def sizes():
    return mirror.read_design(DESIGN)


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


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# The wiring is drawn for these sizes, so a change here needs it redrawn.
def test_design_file_sizes(sizes):
    assert sizes == {"R_ref": {"width": 1, "length": 1.2},
                     "R_ballast": {"width": 0.5, "length": 1.8},
                     "M_pd": {"width": 5, "length": 0.13, "fingers": 2}}


def test_committed_schematic_carries_the_design_sizes(sizes):
    found = schematic_devices()
    assert sorted(found) == sorted(INSTANCES.values())
    for device, instance in INSTANCES.items():
        _, fields = found[instance]
        assert um(fields["w"]) == pytest.approx(sizes[device]["width"])
        assert um(fields["l"]) == pytest.approx(sizes[device]["length"])
        if "fingers" in sizes[device]:
            assert int(fields["ng"]) == sizes[device]["fingers"]


def test_layout_devices_match_the_schematic(sizes):
    drawn = sorted((pcell, um(p["w"]), um(p["l"]))
                   for pcell, p, _ in mirror.pcell_parameters(sizes).values())
    symbols = {"rppd": "rppd", "sg13_lv_nmos": "nmos"}
    sized = sorted((symbols[symbol], um(f["w"]), um(f["l"]))
                   for symbol, f in schematic_devices().values())
    assert drawn == sized


def test_pcell_parameters_are_strings(sizes):
    placed = mirror.pcell_parameters(sizes)
    assert placed["R_ref"][1] == {"w": "1u", "l": "1.2u", "b": "0"}
    assert placed["R_ballast"][1] == {"w": "0.5u", "l": "1.8u", "b": "0"}
    assert placed["M_pd"][1] == {"w": "5u", "l": "0.13u", "ng": "2"}


@pytest.mark.parametrize("old, new, message", [
    ("[mirror]\n", "[bias]\n", "no \\[mirror\\] table"),
    ("R_ballast = {width = 0.5, length = 3.6}\n", "", "has no R_ballast"),
    ("length = 3}", "length = \"3u\"}", "R_ref.length must be a positive number"),
    ("length = 3}", "length = -3}", "positive number"),
    ("length = 3}", "length = true}", "positive number"),
    ("length = 3.6}", "length = 3.6012}", "off the 5 nm grid"),
    ("width = 1, ", "", "needs exactly width, length"),
    ("length = 3}", "length = 3, bends = 1}", "needs exactly width, length"),
    ("fingers = 2", "fingers = 2.0", "fingers must be a whole number"),
    ("fingers = 2", "fingers = 0", "fingers must be a whole number"),
    ("M_pd      =", "M_sw      =", "unknown devices M_sw"),
    ("R_ref     = {width = 1,   length = 3}", "R_ref = 1", "needs exactly"),
    ("{width = 1,   length = 3}", "{width = 1,   length = 3", "mirror.toml"),
])
def test_garbled_design_entry_fails(tmp_path, old, new, message):
    assert old in TABLE
    path = tmp_path / "mirror.toml"
    path.write_text(TABLE.replace(old, new))
    with pytest.raises(MirrorError, match=message):
        mirror.read_design(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(MirrorError, match="none.toml"):
        mirror.read_design(tmp_path / "none.toml")


def test_generator_reports_a_garbled_entry(tmp_path, capsys):
    path = tmp_path / "mirror.toml"
    path.write_text(TABLE.replace("fingers = 2", "fingers = \"two\""))
    assert mirror.main([str(path), "--build", str(tmp_path)]) == 1
    assert "M_pd.fingers" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_switch_fingers_match(sizes):
    (nmos,) = [f for s, f in schematic_devices().values() if s == "sg13_lv_nmos"]
    assert nmos["ng"] == mirror.pcell_parameters(sizes)["M_pd"][1]["ng"]


def test_ports_match_the_symbol(sizes):
    pins = re.findall(r"\{name=(\w+) dir=", SYMBOL.read_text())
    assert sorted(pins) == sorted(text for text, _ in mirror.ports(sizes))


def test_resistor_ports_follow_their_lengths(sizes):
    ports = dict(mirror.ports(sizes))
    assert ports["VCC"][1] == round(sizes["R_ref"]["length"] * 1000) + 130
    assert ports["BASE"][1] == round(sizes["R_ballast"]["length"] * 1000) + 130


def test_script_holds_every_port_and_device(sizes):
    text = mirror.script(sizes, "/tmp/mirror.gds")
    for port, _ in mirror.ports(sizes):
        assert f'\\"{port}\\"' in text or f'"{port}"' in text
    assert text.count("rppd") >= 2 and "nmos" in text


def test_missing_klayout_fails(tmp_path, monkeypatch, sizes):
    monkeypatch.setattr(pcells.shutil, "which", lambda name: None)
    with pytest.raises(FileNotFoundError, match="klayout"):
        mirror.build(sizes, tmp_path)


def test_unset_pdk_root_fails(tmp_path, monkeypatch, sizes):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        mirror.build(sizes, tmp_path)


def test_script_error_fails(tmp_path):
    # KLayout exits 0 after a failed PCell call in some versions, so a
    # traceback in its output must fail the run.
    script = tmp_path / "broken.py"
    script.write_text("raise RuntimeError('deliberate')\n")
    with pytest.raises(RuntimeError, match="klayout failed"):
        pcells.run_klayout(script)

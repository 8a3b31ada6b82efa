# ============================================================================
# test_halo.py    Magic extraction with a raised side halo
# ============================================================================

import math

import pytest

from venstrip.cells import build, magic
from venstrip.lines import halo
from venstrip.lines.extracted import read_subckt

CELL = "wide_gap"
DESIGN = f"""[[cell]]
name         = "{CELL}"
kind         = "cpw"
length       = 40
signal_width = 20
gap          = 55
ground_width = 25
"""


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("halo")
    design = folder / "design.toml"
    design.write_text(DESIGN)
    assert build.main([str(design), "--build", str(folder)]) == 0
    return folder / "mag" / f"{CELL}.mag"


def between(network, first, second):
    return sum(farad for a, b, farad in network.capacitors if {a, b} == {first, second})


# ----------------------------------------------------------------------------
# Halo against the gap
# ----------------------------------------------------------------------------
# The 55 um gap is beyond the 8 um default, so only the 100 um halo couples S
# to VSS across it, and that field is taken from the substrate.


def test_wide_halo_moves_signal_to_ground(layout, tmp_path):
    networks = {}
    for halo_um in (8, 100):
        path = halo.extract(layout, CELL, halo_um, tmp_path / f"halo_{halo_um}.spice")
        networks[halo_um] = read_subckt(path, CELL)

    narrow, wide = networks[8], networks[100]
    assert between(wide, "S", "VSS") > 0.1e-15
    assert between(wide, "S", "VSS") > 10 * between(narrow, "S", "VSS")
    assert between(wide, "S", halo.SUBSTRATE) < between(narrow, "S", halo.SUBSTRATE)


def test_netlist_read_back(layout, tmp_path):
    out = tmp_path / "line.spice"
    assert halo.extract(layout, CELL, 100, out) == out
    network = read_subckt(out, CELL)
    assert network.ports == ["S", "VSS"]
    nodes = {node for a, b, _ in network.capacitors for node in (a, b)}
    assert {"S", "VSS", halo.SUBSTRATE} <= nodes
    assert not list(layout.parent.glob("*.ext"))


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="none.mag"):
        halo.extract(tmp_path / "none.mag", CELL, 100, tmp_path / "line.spice")


@pytest.mark.parametrize("halo_um", [0, -5, math.nan])
def test_bad_halo_fails(layout, tmp_path, halo_um):
    with pytest.raises(halo.ExtractionError, match="side halo"):
        halo.extract(layout, CELL, halo_um, tmp_path / "line.spice")


@pytest.mark.parametrize("text, log, message", [
    (None, "venstrip halo 100", "wrote no netlist"),
    ("garbage\n", "venstrip halo 100", "no subcircuit"),
    (f".subckt {CELL} S\nC0 S sub 1f\n.ends\n", "venstrip halo 100", "ports are 'S'"),
    (f".subckt {CELL} S VSS\nC0 S VSS 1f\n.ends\n", "venstrip halo 100", "no capacitance at sub"),
    (f".subckt {CELL} S VSS\nC0 S VSS 1f\nC1 VSS sub 1f\n.ends\n", "venstrip halo 8", "did not take"),
    (f".subckt {CELL} S VSS\nC0 S VSS 1f\nC1 S sub 1f\n.ends\n", "Error: stop", "reported 'Error'"),
])
def test_garbled_run_fails(layout, tmp_path, monkeypatch, text, log, message):
    def fake_run(tcl_path, folder):
        if text is not None:
            (folder / f"{CELL}.spice").write_text(text)
        return log + "\n"

    monkeypatch.setattr(magic, "run", fake_run)
    out = tmp_path / "line.spice"
    out.write_text(f".subckt {CELL} S VSS\nC0 S VSS 1f\nC1 S sub 1f\n.ends\n")
    with pytest.raises(halo.ExtractionError, match=message):
        halo.extract(layout, CELL, 100, out)
    assert not out.exists()

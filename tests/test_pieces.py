# ============================================================================
# test_pieces.py    two-part capacitance of the line pieces
# ============================================================================

from pathlib import Path

import pytest

from conftest import ROOT
from venstrip.cells import bend, build
from venstrip.lines import extracted, library, piece_bench, pieces

CASES = Path(__file__).parent / "cases"
TWO_PORTS = CASES / "piece_two_ports.spice"
TABLE = CASES / "piece_table.toml"


def network(name="piece_two_ports", path=TWO_PORTS):
    return extracted.read_subckt(path, name)


# ----------------------------------------------------------------------------
# Split at a port, by hand
# ----------------------------------------------------------------------------
# At A: 10 fF to VSS plus the strip's 6 fF in series with 3 fF (2 fF), 4 fF
# to the substrate and 1 fF to B. Only the strip's 2 fF is not direct.

def test_split_of_a_port_by_hand():
    ground, substrate, others, direct = (value * 1e15 for value in pieces.split(network(), "A"))
    assert ground == pytest.approx(12.0)
    assert substrate == pytest.approx(4.0)
    assert others == pytest.approx(1.0)
    assert direct == pytest.approx(15.0)


def test_port_figures_put_the_strip_path_in_its_own_part():
    own = network()
    figures = pieces.port_figures(own, own, "A")
    assert figures["pex_strips"] == pytest.approx(2.0)
    assert figures["pex_direct"] + figures["pex_strips"] == pytest.approx(17.0)
    assert pieces.port_figures(own, own, "B")["pex_strips"] == pytest.approx(0.0, abs=1e-9)


def test_every_port_but_the_ground_is_characterised():
    assert pieces.signal_ports(network()) == ["A", "B"]


def test_a_piece_without_a_ground_port_fails():
    with pytest.raises(pieces.PieceError, match="no VSS port"):
        pieces.signal_ports(network("piece_no_ground", CASES / "piece_no_ground.spice"))


# ----------------------------------------------------------------------------
# Halo
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("params", [{"gap": 22.25, "stub_gap": 40.0},
                                    {"gap": 40.0, "stub_gap": 22.25}])
def test_halo_follows_the_widest_gap_in_either_order(params):
    assert pieces.halo_um(params) == pytest.approx(80.0)


def test_halo_keeps_its_floor_under_a_narrow_gap():
    assert pieces.halo_um({"gap": 24.995}) == pieces.HALO_FLOOR_UM
    assert pieces.halo_um({"gap": 25.005}) == pytest.approx(50.01)
    assert pieces.halo_um({"pitch": 100}) == pieces.HALO_FLOOR_UM


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    own = network()
    entries = [("piece_two_ports", "dc_pads", port, 50.0, pieces.port_figures(own, own, port))
               for port in ("A", "B")]
    path = tmp_path / "table.toml"
    path.write_text(pieces.table(entries, "design.toml"))
    assert pieces.entry("piece_two_ports", "A", path)["pex_direct"] == pytest.approx(15.0)
    assert pieces.read_table(path) == pieces.read_table(TABLE)


def test_missing_table_fails(tmp_path):
    with pytest.raises(pieces.PieceError, match="cannot read"):
        pieces.read_table(tmp_path / "none.toml")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(TABLE.read_text().replace("pex_direct     = 15", "pex_direct     = [15"))
    with pytest.raises(pieces.PieceError, match="cannot read"):
        pieces.read_table(path)


def test_entry_without_a_figure_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(TABLE.read_text().replace("pex_strips     = 2\n", ""))
    with pytest.raises(pieces.PieceError, match="pex_strips"):
        pieces.read_table(path)


def test_port_listed_twice_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(TABLE.read_text().replace('port           = "B"', 'port           = "A"'))
    with pytest.raises(pieces.PieceError, match="twice"):
        pieces.read_table(path)


def test_port_not_in_the_table_fails():
    with pytest.raises(pieces.PieceError, match="no entry"):
        pieces.entry("piece_two_ports", "C", TABLE)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def test_table_error_is_the_largest_part_in_either_order():
    committed = pieces.entry("piece_two_ports", "A", TABLE)
    lower = dict(committed, pex_direct=14.7)
    higher = dict(committed, pex_ground=12.6)
    assert piece_bench.table_error_pct(lower, committed) == pytest.approx(0.3 / 15 * 100)
    assert piece_bench.table_error_pct(higher, committed) == pytest.approx(0.6 / 12.6 * 100)
    both = dict(committed, pex_direct=14.7, pex_ground=12.6)
    assert piece_bench.table_error_pct(both, committed) == pytest.approx(0.6 / 12.6 * 100)
    reversed_ = dict(committed, pex_direct=15.6, pex_ground=11.7)
    assert piece_bench.table_error_pct(reversed_, committed) == pytest.approx(0.6 / 15.6 * 100)


def test_bench_simulates_the_hand_capacitance(tmp_path):
    result = piece_bench.figures("piece_two_ports", TWO_PORTS, tmp_path, TABLE)
    assert result["c_a_ff"] == pytest.approx(17.0)
    assert result["c_a_sim_ff"] == pytest.approx(17.0, rel=1e-3)
    assert result["c_b_sim_ff"] == pytest.approx(8.0, rel=1e-3)
    assert result["floating_strips"] == 1
    assert result["table_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_bench_fails_on_a_netlist_without_the_cell(tmp_path):
    with pytest.raises(extracted.NetlistError):
        piece_bench.figures("piece_other", TWO_PORTS, tmp_path, TABLE)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert piece_bench.main(["piece_two_ports"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# A bend against its line
# ----------------------------------------------------------------------------
# A bend holds its line's capacitance per unit length over its centre-line
# length within 5 %, in both parts' sum. The split differs, because the
# bend's ties are grounded and the line's strips float.

BEND_TOLERANCE = 0.05


def design_params(name):
    for entry in build.read_design(ROOT / "design" / "rflib.toml"):
        cell, kind, params = build.cell_params(entry)
        if cell == name:
            return params
    raise AssertionError(f"no cell {name}")


@pytest.mark.parametrize("bend_cell, line_cell", [("bend_series", "swcpw_tm1_s110_l250"),
                                                  ("bend_stub", "swcpw_tm1_s77_l250")])
def test_bend_holds_its_line_per_unit_length(bend_cell, line_cell):
    length = bend.centre_line_um(design_params(bend_cell))
    line = library.section(line_cell, ROOT / "design" / "line_capacitance.toml")
    piece = pieces.entry(bend_cell, "S", ROOT / pieces.TABLE)

    by_hand = (line["pex_direct"] + line["pex_strips"]) * length
    assert piece["pex_direct"] + piece["pex_strips"] == pytest.approx(by_hand, rel=BEND_TOLERANCE)
    by_hand = (line["full_signal_ground"] + line["full_signal_substrate"]) * length
    assert piece["full_ground"] + piece["full_substrate"] == pytest.approx(by_hand,
                                                                           rel=BEND_TOLERANCE)


def test_bend_check_catches_a_halved_length():
    length = bend.centre_line_um(design_params("bend_series")) / 2
    line = library.section("swcpw_tm1_s110_l250", ROOT / "design" / "line_capacitance.toml")
    piece = pieces.entry("bend_series", "S", ROOT / pieces.TABLE)
    by_hand = (line["pex_direct"] + line["pex_strips"]) * length
    assert piece["pex_direct"] + piece["pex_strips"] != pytest.approx(by_hand, rel=BEND_TOLERANCE)


# ----------------------------------------------------------------------------
# Series R and L of a bend
# ----------------------------------------------------------------------------

def test_bend_series_matches_its_line_per_unit_length():
    params = design_params("bend_series")
    _, _, geometry = library.design_cell("swcpw_tm1_s110_l250", ROOT / "design" / "rflib.toml")
    line = piece_bench.model.Line.at_corner(geometry, piece_bench.NO_CAPACITANCE, "typ", 27.0)
    per_metre = complex(line.series(24e9))
    r, l = piece_bench.arm_series(params, "", 200.0, "typ", 27.0)
    assert r == pytest.approx(per_metre.real * 200e-6, rel=1e-9)
    assert l == pytest.approx(per_metre.imag / (2 * 3.141592653589793 * 24e9) * 200e-6 * 1e12,
                              rel=1e-9)


def test_bend_series_resistance_follows_the_corner():
    params = design_params("bend_series")
    slow, _ = piece_bench.arm_series(params, "", 200.0, "wcs", 85.0)
    fast, _ = piece_bench.arm_series(params, "", 200.0, "bcs", -40.0)
    typical, _ = piece_bench.arm_series(params, "", 200.0, "typ", 27.0)
    assert fast < typical < slow


def test_bench_needs_the_resistor_corner(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(TWO_PORTS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RES", raising=False)
    assert piece_bench.main(["piece_two_ports"]) == 1
    assert "SIGNOFF_RES" in capsys.readouterr().err

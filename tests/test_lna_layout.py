# ============================================================================
# test_lna_layout.py    the LNA's layout generator and its line map
# ============================================================================

import math
import tomllib
from dataclasses import replace

import pytest

from venstrip.lines import itf
from venstrip.lna import design, layout

ROOT = layout.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DESIGN = ROOT / "design" / "lna24.toml"


def changed(tmp_path, old, new, count=1):
    text = DESIGN.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "lna24.toml"
    path.write_text(text.replace(old, new))
    return design.load(path)


def private_build(tmp_path, lines=False):
    """A build folder whose library GDS are the real build's, with the LNA's lines unless LINES."""
    gds = tmp_path / "build" / "gds"
    gds.mkdir(parents=True)
    for path in (BUILD / "gds").glob("*.gds"):
        if lines or not path.name.startswith("lna24"):
            (gds / path.name).symlink_to(path)
    return tmp_path / "build"


@pytest.fixture(scope="module")
def plan():
    return layout.draw(design.load(DESIGN), layout.rflib_entries(ROOT / "design" / "rflib.toml"),
                       BUILD)


@pytest.fixture(autouse=True)
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ----------------------------------------------------------------------------
# The drawn LNA
# ----------------------------------------------------------------------------

def test_every_piece_is_drawn_once(plan):
    lna = design.load(DESIGN)
    drawn = [piece["name"] for piece in plan.map.pieces] + [item.name for item in plan.returns]
    assert sorted(drawn) == sorted(piece.name for piece in lna.pieces)
    touched = {node for piece in lna.pieces if piece.kind not in design.GROUNDLESS
               for node in piece.nodes}
    assert touched <= set(plan.map.nodes)
    wired = {(terminal["device"], terminal["pin"]) for terminal in plan.map.terminals}
    assert wired == {(device.name, pin) for device in lna.devices for pin in device.pins}


def test_pieces_end_where_the_next_begins(plan):
    assert plan.map.nodes["col_land"] == (0.0, layout.COLLECTOR_Y)
    assert plan.map.nodes["emit_land"] == (-layout.LANDING_X, layout.EMITTER_Y)
    assert plan.map.nodes["base_land"] == (layout.LANDING_X, 0.0)
    # TL_b runs east from V_base for its full length
    x, y = plan.map.nodes["t_in_b"]
    assert (x, y) == (layout.LANDING_X + 6.0 + 367.3, 0.0)


def test_returns_match_the_design_file(plan):
    found = layout.check_returns(design.load(DESIGN), plan.returns, itf.read())
    assert set(found) == {item.name for item in plan.returns}


def test_line_map_reads_back(tmp_path, plan):
    found = layout.check_returns(design.load(DESIGN), plan.returns, itf.read())
    path = tmp_path / "line_map.toml"
    path.write_text(layout.map_text(plan, found, DESIGN))
    data = tomllib.loads(path.read_text())
    pieces = {piece["name"]: piece for piece in data["piece"]}
    assert pieces["TL_e"]["length"] == 117.8
    assert pieces["T_c"]["length"] == 250
    assert pieces["V_col"]["ends"] == {"col_line": [0, 101], "col_land": [0, 95]}
    returns = {item["name"]: item for item in data["return"]}
    assert returns["G_in"]["a"] == "VSS" and len(returns["G_in"]["paths"]) == 2
    assert pieces["TL_b"]["section"] == "series" and pieces["ST_c"]["section"] == "stub"
    assert {pad["port"] for pad in data["pad"]} == {"RFIN", "RFOUT", "VCC", "PD", "VSS"}


# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
# By hand, the partial self-inductance of a bar of length l and cross-section
# w by t is 2e-7 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l) H: for one
# rail across C_in, 62.5 by 12.5 um of TopMetal2 3 um thick, 33.4 pH. Its
# resistance at 11 mohm/sq is 55 mohm. The two rails side by side give half.

def grover(length, width, thickness):
    return 2e-7 * length * (math.log(2 * length / (width + thickness)) + 0.5
                            + 0.2235 * (width + thickness) / length)


def test_rail_against_hand_calculation():
    henry, ohm = layout.strap_values(layout.Strap(("TopMetal2",), 62.5, 12.5), itf.read())
    assert henry == pytest.approx(grover(62.5e-6, 12.5e-6, 3e-6), rel=0.02)
    assert henry == pytest.approx(33.4e-12, rel=0.02)
    assert ohm == pytest.approx(0.011 * 62.5 / 12.5, rel=1e-9)
    rail = [layout.Strap(("TopMetal2",), 62.5, 12.5)]
    both, ohms = layout.return_values(layout.Return("G_in", "ground", ("VSS", "vss_in"),
                                                    (rail, rail)), itf.read())
    assert both == pytest.approx(henry / 2) and ohms == pytest.approx(ohm / 2)


def test_straps_in_series_add_and_paths_side_by_side_combine_in_either_order():
    short, long = (layout.Strap(("TopMetal2",), length, 10.0) for length in (10.0, 40.0))
    stack = itf.read()
    one, _ = layout.strap_values(short, stack)
    two, _ = layout.strap_values(long, stack)
    series, _ = layout.return_values(layout.Return("G", "ground", ("a", "b"), ((short, long),)),
                                     stack)
    assert series == pytest.approx(one + two)
    forward, _ = layout.return_values(layout.Return("G", "ground", ("a", "b"),
                                                    ((short,), (long,))), stack)
    backward, _ = layout.return_values(layout.Return("G", "ground", ("a", "b"),
                                                     ((long,), (short,))), stack)
    assert forward == pytest.approx(backward) == pytest.approx(one * two / (one + two))


def test_metals_side_by_side_lower_the_resistance():
    stack = itf.read()
    _, alone = layout.strap_values(layout.Strap(("Metal3",), 10.0, 2.0), stack)
    _, both = layout.strap_values(layout.Strap(("Metal3", "Metal4"), 10.0, 2.0), stack)
    assert alone == pytest.approx(0.088 * 5) and both == pytest.approx(alone / 2)


@pytest.mark.parametrize("strap", [layout.Strap(("TopMetal2",), 0.0, 10.0),
                                   layout.Strap(("TopMetal2",), 10.0, -1.0),
                                   layout.Strap(("Metal9",), 10.0, 1.0)])
def test_garbled_strap_fails(strap):
    with pytest.raises(layout.LayoutError):
        layout.strap_values(strap, itf.read())


# ----------------------------------------------------------------------------
# The design file against the drawing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scale, fails", [(1.019, False), (1.021, True), (0.981, False), (0.979, True)])
def test_returns_off_by_more_than_two_percent_fail(tmp_path, plan, scale, fails):
    stack = itf.read()
    drawn, _ = layout.return_values(next(item for item in plan.returns if item.name == "G_in"),
                                    stack)
    lna = changed(tmp_path, "inductance_ph   = 16.6\n",
                  f"inductance_ph   = {drawn * 1e12 * scale:.6g}\n")
    if fails:
        with pytest.raises(layout.LayoutError, match="G_in: the design file gives"):
            layout.check_returns(lna, plan.returns, stack)
    else:
        layout.check_returns(lna, plan.returns, stack)


def test_ground_piece_that_is_not_drawn_fails(tmp_path, plan):
    lna = changed(tmp_path, '[[piece]]\nname            = "G_in"',
                  '[[piece]]\nname            = "G_extra"\nkind            = "ground"\n'
                  'a               = "vss_in"\nb               = "vss_out"\n'
                  'inductance_ph   = 5\nresistance_mohm = 5\nreason          = "a test"\n\n'
                  '[[piece]]\nname            = "G_in"')
    with pytest.raises(layout.LayoutError, match="G_extra is a ground piece of the design file"):
        layout.check_returns(lna, plan.returns, itf.read())


def test_ground_piece_between_other_nodes_fails(tmp_path, plan):
    lna = changed(tmp_path, 'a               = "vss_out"\nb               = "vss_emit"',
                  'a               = "vss_in"\nb               = "vss_emit"')
    with pytest.raises(layout.LayoutError, match="G_col_w is drawn as a ground between"):
        layout.check_returns(lna, plan.returns, itf.read())


def test_tee_arms_other_than_the_drawn_cell_fail(tmp_path):
    lna = changed(tmp_path, "arms    = [75, 75, 100]\ncell    = \"tee_series_stub\"\na       = \"t_in_a\"",
                  "arms    = [75, 75, 90]\ncell    = \"tee_series_stub\"\na       = \"t_in_a\"")
    with pytest.raises(layout.LayoutError, match="T_in: arms"):
        layout.draw(lna, layout.rflib_entries(), BUILD)


def test_missing_cell_fails(tmp_path):
    build = private_build(tmp_path, lines=True)
    (build / "gds" / "tee_series_stub.gds").unlink()
    with pytest.raises(layout.LayoutError, match="tee_series_stub.gds; build the library"):
        layout.draw(design.load(DESIGN), layout.rflib_entries(), build)


def test_hbt_pair_of_another_outline_fails():
    canvas = layout.Canvas(BUILD)
    with pytest.raises(layout.LayoutError, match="redraw the hub"):
        layout.check_cell_box(canvas, "hbt_pair", (0, 0, 30, 10))


# ----------------------------------------------------------------------------
# Lines drawn at the design's lengths
# ----------------------------------------------------------------------------

def test_line_too_short_for_its_slits_is_refused_and_nothing_is_built(tmp_path):
    build = private_build(tmp_path)
    lna = changed(tmp_path, "length  = 14.76", "length  = 5")
    with pytest.raises(layout.LayoutError, match="cannot be drawn at its length"):
        layout.build_lines(lna, layout.rflib_entries(), build)
    assert not list((build / "gds").glob("lna24_*.gds"))


def test_strips_too_near_a_landing_are_refused(tmp_path):
    build = private_build(tmp_path)
    lna = changed(tmp_path, "length  = 27.9", "length  = 27")
    layout.build_lines(lna, layout.rflib_entries(), build)
    with pytest.raises(layout.LayoutError, match="TL_out has TopMetal1 within 1.64 um of V_out"):
        layout.draw(lna, layout.rflib_entries(), build)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def test_plot_reads_the_layout():
    from venstrip.lna import layout_plot
    name, box, found = layout_plot.polygons(BUILD / "gds" / "lna24.gds")
    assert name == "lna24" and box.width() > 1000
    assert found[(134, 0)] and found[(36, 0)]


def test_plot_of_a_missing_or_garbled_gds_fails(tmp_path):
    from venstrip.lna import layout_plot
    with pytest.raises(layout_plot.PlotError, match="cannot read"):
        layout_plot.polygons(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(layout_plot.PlotError, match="cannot read"):
        layout_plot.polygons(garbled)
    bare = tmp_path / "bare.gds"
    drawing = layout.db.Layout()
    drawing.create_cell("bare").shapes(drawing.layer(8, 0)).insert(layout.db.Box(0, 0, 1000, 1000))
    drawing.write(str(bare))
    with pytest.raises(layout_plot.PlotError, match="no TopMetal2"):
        layout_plot.polygons(bare)

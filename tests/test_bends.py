# ============================================================================
# test_bends.py    bend and tee generators
# ============================================================================

import math

import klayout.db as db
import pytest

from conftest import case
from venstrip.cells import bend, build, cpw, tee
from venstrip.cells.drawing import Drawing
from venstrip.cells.rules import RuleError


def bend_params(**changes):
    result = dict(case("pieces.toml")["bend_series"])
    result.update(changes)
    return result


def tee_params(**changes):
    result = dict(case("pieces.toml")["tee_series_stub"])
    result.update(changes)
    return result


def narrow(**changes):
    result = dict(case("pieces.toml")["bend_narrow"])
    result.update(changes)
    return result


def region(drawing, layer):
    return bend.metal_region(drawing, layer)


# ----------------------------------------------------------------------------
# Drawn rules on the LNA's pieces and variants
# ----------------------------------------------------------------------------

DRAWINGS = [
    ("bend_series", lambda: bend.draw("bend_series", bend_params())),
    ("bend_uneven", lambda: bend.draw("bend_uneven", bend_params(arms=[160, 100.92], ties=3))),
    ("bend_stub", lambda: bend.draw("bend_stub", dict(case("pieces.toml")["bend_stub"]))),
    ("bend_narrow", lambda: bend.draw("bend_narrow", narrow())),
    ("tee_series_stub", lambda: tee.draw("tee_series_stub", tee_params())),
    ("tee_long", lambda: tee.draw("tee_long", tee_params(arms=[250, 120, 300]))),
]


@pytest.mark.parametrize("name, make", DRAWINGS)
def test_spaces_and_widths(name, make):
    drawing = make()
    line = region(drawing, "TopMetal2")
    strips = region(drawing, "TopMetal1")
    assert line.width_check(2_000).is_empty()                     # TM2.a
    assert line.space_check(2_000).is_empty()                     # TM2.b
    assert strips.width_check(1_640).is_empty()                   # TM1.a
    assert strips.space_check(1_640).is_empty()                   # TM1.b
    bend.check_slit_free(drawing)                                 # Slt.c


@pytest.mark.parametrize("name, make", DRAWINGS)
def test_via_areas_hold_a_cut(name, make):
    drawing = make()
    line = region(drawing, "TopMetal2")
    strips = region(drawing, "TopMetal1")
    for magic_type, (x0, y0, x1, y1) in drawing.contacts:
        assert magic_type == "via6"
        assert min(x1 - x0, y1 - y0) >= bend.TIE_WIDTH_MIN       # TV2.a, TV2.c, TV2.d
        area = db.Region(db.Box(x0, y0, x1, y1))
        assert (area - line).is_empty() and (area - strips).is_empty()


def test_gap_holds_around_the_mitre():
    drawing = bend.draw("bend", bend_params())
    line = region(drawing, "TopMetal2")
    signal = line.interacting(db.Region(db.Box(-1, 60_000, 1, 61_000)))
    grounds = line - signal
    assert signal.separation_check(grounds, 22_250).is_empty()
    assert not signal.separation_check(grounds, 22_260).is_empty()


def test_slits_keep_clear_of_edges():
    drawing = bend.draw("bend", bend_params())
    line = region(drawing, "TopMetal2")
    outline = db.Region([db.Polygon(list(p.each_point_hull())) for p in line.each()])
    for layer, (x0, y0, x1, y1) in drawing.erase:
        slit = db.Region(db.Box(x0, y0, x1, y1))
        assert (slit - outline).is_empty()
        assert min(x1 - x0, y1 - y0) == cpw.SLIT_WIDTH               # Slt.a, Slt.b
        assert max(x1 - x0, y1 - y0) <= 40_000                       # TM2.bR run
    assert line.width_check(2_000).is_empty()


# ----------------------------------------------------------------------------
# Refusals, each just past its limit
# ----------------------------------------------------------------------------

def test_tie_width_at_via_limit():
    bend.draw("bend", bend_params(tie_width=1.9))
    with pytest.raises(RuleError, match=r"TV2\.a, TV2\.c"):
        bend.draw("bend", bend_params(tie_width=1.895))


def test_shortest_arms():
    # 90 um across the series section and two ties of 2 + 1.64 um
    bend.draw("bend", bend_params(arms=[97.28, 97.28]))
    with pytest.raises(RuleError, match="arm b of 97.275 um is under 97.28 um"):
        bend.draw("bend", bend_params(arms=[97.28, 97.275]))
    tee.draw("tee", tee_params(arms=[74.78, 74.78, 97.28]))
    with pytest.raises(RuleError, match="arm a of 74.775 um is under 74.78 um"):
        tee.draw("tee", tee_params(arms=[74.775, 74.78, 97.28]))
    with pytest.raises(RuleError, match="arm c of 97.275 um is under 97.28 um"):
        tee.draw("tee", tee_params(arms=[74.78, 74.78, 97.275]))


def test_lna_lengths_cannot_be_drawn():
    with pytest.raises(RuleError, match="arm a of 20 um"):
        bend.draw("bend", bend_params(arms=[20, 20]))
    with pytest.raises(RuleError, match="arm a of 60 um"):
        tee.draw("tee", tee_params(arms=[60, 60, 60]))


def test_signal_needs_slits():
    with pytest.raises(RuleError, match=r"Slt\.c"):
        bend.draw("bend", bend_params(slits=False))
    with pytest.raises(RuleError, match=r"Slt\.c"):
        tee.draw("tee", tee_params(slits=False))
    bend.draw("bend", narrow(signal_width=30, arms=[50, 50], slits=False))
    with pytest.raises(RuleError, match=r"Slt\.c"):
        bend.draw("bend", narrow(signal_width=30.01, arms=[50, 50], slits=False))


def test_solid_patch_check_at_30_um():
    drawing = Drawing("patch")
    drawing.add("TopMetal2", 0, 0, 30_000, 30_000)
    bend.check_slit_free(drawing)
    drawing = Drawing("patch")
    drawing.add("TopMetal2", 0, 0, 30_010, 30_010)
    with pytest.raises(RuleError, match=r"Slt\.c"):
        bend.check_slit_free(drawing)


def test_solid_patch_check_beside_a_slit():
    # 28.5 um on each side of a 40 um slit and a 20 um bridge pass; a slit
    # of 25 um leaves 35 by 60 um solid.
    drawing = Drawing("patch")
    drawing.add("TopMetal2", 0, 0, 60_000, 60_000)
    drawing.cut("TopMetal2", 28_500, 0, 31_500, 25_000)
    with pytest.raises(RuleError, match=r"Slt\.c"):
        bend.check_slit_free(drawing)
    drawing.cut("TopMetal2", 28_500, 25_000, 31_500, 40_000)
    bend.check_slit_free(drawing)


def test_solid_patch_check_on_a_mitre():
    drawing = Drawing("mitre")
    drawing.polygon("TopMetal2", ((0, 0), (60_000, 0), (0, 60_000)))
    with pytest.raises(RuleError, match=r"Slt\.c"):
        bend.check_slit_free(drawing)
    drawing = Drawing("mitre")
    drawing.polygon("TopMetal2", ((0, 0), (50_000, 0), (0, 50_000)))
    bend.check_slit_free(drawing)


def test_gap_under_wide_line_space():
    bend.draw("bend", bend_params(gap=5))
    with pytest.raises(RuleError, match=r"TM2\.bR"):
        bend.draw("bend", bend_params(gap=4.995))
    with pytest.raises(RuleError, match=r"TM2\.bR"):
        tee.draw("tee", tee_params(stub_gap=4.995))


def test_strip_rules():
    with pytest.raises(RuleError, match=r"TM1\.b"):
        bend.draw("bend", bend_params(strip_spacing=1.635))
    with pytest.raises(RuleError, match=r"TM1\.a"):
        tee.draw("tee", tee_params(strip_length=1.635))
    with pytest.raises(RuleError, match="must be on TopMetal1"):
        bend.draw("bend", bend_params(strip_layer="Metal5"))


def test_off_grid_centre():
    with pytest.raises(RuleError, match="rule 3.1"):
        bend.draw("bend", bend_params(signal_width=110.505))
    with pytest.raises(RuleError, match="rule 3.1"):
        tee.draw("tee", tee_params(stub_gap=18.7525))


# ----------------------------------------------------------------------------
# Missing and garbled entries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"arms": [100]}, "list of 2"),
    ({"arms": "100"}, "list of 2"),
    ({"arms": [100, "x"]}, "arm b = 'x' is not a number"),
    ({"ties": 0}, "at least 1"),
    ({"ties": True}, "whole number"),
    ({"ties": 1.5}, "whole number"),
    ({"tie_width": "2"}, "tie width = '2' is not a number"),
    ({"slits": "yes"}, "true or false"),
    ({"strip_layer": 5}, "layer name"),
    ({"length": 40}, "unknown parameter"),
])
def test_garbled_bend_entries(changes, message):
    with pytest.raises(RuleError, match=message):
        bend.draw("bend", bend_params(**changes))


@pytest.mark.parametrize("key", ["arms", "signal_width", "gap", "ground_width", "strip_length",
                                 "strip_spacing", "strip_layer", "ties", "tie_width"])
def test_missing_bend_entries(key):
    params = bend_params()
    del params[key]
    with pytest.raises(RuleError, match=f"missing parameter.*{key}"):
        bend.draw("bend", params)


@pytest.mark.parametrize("key", ["stub_signal_width", "stub_gap", "stub_ground_width"])
def test_missing_tee_entries(key):
    params = tee_params()
    del params[key]
    with pytest.raises(RuleError, match=f"missing parameter.*{key}"):
        tee.draw("tee", params)
    with pytest.raises(RuleError, match="list of 3"):
        tee.draw("tee", tee_params(arms=[75, 75]))


def test_refused_piece_writes_nothing(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text('[[cell]]\nname = "good"\nkind = "bend"\narms = [75, 75]\n'
                      'signal_width = 77.5\ngap = 18.75\nground_width = 10\nstrip_length = 1.64\n'
                      'strip_spacing = 1.64\nstrip_layer = "TopMetal1"\nslits = true\nties = 2\n'
                      'tie_width = 2\n'
                      '[[cell]]\nname = "bad"\nkind = "tee"\narms = [75, 75]\n')
    assert build.main([str(design), "--build", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# Figures for the characterisation
# ----------------------------------------------------------------------------

def test_centre_line():
    assert bend.centre_line_um(bend_params()) == 200
    assert bend.centre_line_um(bend_params(arms=[160, 97.28])) == pytest.approx(257.28)
    assert tee.centre_line_um(tee_params()) == (75, 75, 100)


def test_bend_area_by_hand():
    # Ws times the centre line, less the mitre's triangle, whose legs are
    # Ws less the mitre offset Ws (sqrt 2 - 1).
    width = 20
    for arms in ([40, 45], [45, 40]):
        hand = width * sum(arms) - (width * (2 - math.sqrt(2))) ** 2 / 2
        assert bend.signal_area_um2(narrow(arms=arms)) == pytest.approx(hand, abs=0.05)


def test_tee_area_by_hand():
    params = tee_params(signal_width=20, gap=10, ground_width=10, stub_signal_width=16,
                        stub_gap=7, stub_ground_width=10, slits=False, arms=[40, 50, 45])
    hand = 20 * (40 + 50) + 16 * (45 - 20 / 2)
    assert tee.signal_area_um2(params) == pytest.approx(hand, abs=1e-6)


def test_slits_come_out_of_the_area():
    for module, params in ((bend, bend_params()), (tee, tee_params())):
        drawing = module.draw("piece", params)
        slits = sum((x1 - x0) * (y1 - y0) for _, (x0, y0, x1, y1) in drawing.erase) / 1e6
        solid = module.draw("piece", params)
        solid.erase = []
        assert slits > 0
        assert module.signal_area_um2(params) == pytest.approx(
            bend.net_area(solid, "S") - slits, abs=1e-6)


def test_lna_figures():
    assert bend.signal_area_um2(bend_params()) == pytest.approx(18699.95, abs=0.01)
    assert tee.signal_area_um2(tee_params()) == pytest.approx(18662.41, abs=0.01)

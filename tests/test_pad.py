# ============================================================================
# test_pad.py    GSG and DC probe pad generators
# ============================================================================

import gdstk
import pytest

from conftest import ROOT
from venstrip.cells import build, cpw, pad
from venstrip.cells.rules import RuleError

GSG = {"pitch": 100, "size": 60, "passivation_enclosure": 7, "feed": 30,
       "signal_width": 110.5, "gap": 22.25, "ground_width": 12.5, "slits": True}
DC = {"pitch": 100, "size": 60, "passivation_enclosure": 7, "exit_width": 10,
      "exit_length": 10, "ports": ["VCC", "PD", "VSS"]}

# A narrow taper: a 44 um pad, whose opening is the least of Pad.aR, into a
# 16 um line over two steps, whose first step is then exactly 30 um wide.
NARROW = {"pitch": 60, "size": 44, "passivation_enclosure": 7, "feed": 7,
          "signal_width": 16, "gap": 10, "ground_width": 25}

def area(drawing, layer):
    return sum(polygon.area() for polygon in drawing.region(layer))


def openings(drawing):
    return [rect for magic_type, rect in drawing.contacts if magic_type == pad.GLASS]


# ----------------------------------------------------------------------------
# GSG drawing
# ----------------------------------------------------------------------------

def test_openings_by_hand():
    # 60 um pads with 7 um of metal around a 46 um opening, 100 um apart
    drawing = pad.draw_gsg("gsg", GSG)
    assert openings(drawing) == [(7_000, 7_000, 53_000, 53_000),
                                 (7_000, 107_000, 53_000, 153_000),
                                 (7_000, 207_000, 53_000, 253_000)]


def test_taper_ends_on_the_line():
    steps = pad.taper_steps(*pad.gsg_parts(GSG)[:2], 30_000)
    assert len(steps) == 6
    assert (steps[0].x0, steps[-1].x1) == (60_000, 90_000)
    last = steps[-1]
    assert (last.signal_half, last.ground_inner, last.ground_outer) == (55_250, 77_500, 90_000)

    # The widths grow step by step from the pad's 30 um half width.
    halves = [step.signal_half for step in steps]
    assert halves == sorted(halves) and halves[0] > 30_000


def test_signal_area_by_hand():
    # Pad 3600 um2, six 5 um steps of 2 (34.21 + 38.415 + 42.625 + 46.835
    # + 51.04 + 55.25) um, less three slits of 23 by 3 um
    drawing = pad.draw_gsg("gsg", GSG)
    signal = [polygon for polygon in drawing.region("TopMetal2")
              if polygon.contain((30, 130))]
    assert len(signal) == 1
    assert signal[0].area() == pytest.approx(3600 + 10 * 268.375 - 3 * 23 * 3)


def test_pads_join_their_conductors():
    # One signal with its taper and two grounds, each with its ground pad
    drawing = pad.draw_gsg("gsg", GSG)
    assert len(drawing.region("TopMetal2")) == 3


def test_slits_take_the_line_columns():
    drawing = pad.draw_gsg("gsg", GSG)
    section = cpw.cross_section({**{k: GSG[k] for k in ("signal_width", "gap", "ground_width")},
                                 "length": 250, "slits": True})
    line_y0 = 130_000 - 55_250
    wanted = {(line_y0 + c0, line_y0 + c1) for c0, c1 in cpw.slit_columns(section.signal_width)}
    assert {(rect[1], rect[3]) for _, rect in drawing.erase} == wanted
    assert {(rect[0], rect[2]) for _, rect in drawing.erase} == {(62_000, 85_000)}


def test_gsg_ports():
    drawing = pad.draw_gsg("gsg", GSG)
    ports = sorted((text, port, rect[0]) for text, _, rect, port in drawing.labels)
    assert ports == [("S", 1, 7_000), ("S", 1, 90_000),
                     ("VSS", 2, 7_000), ("VSS", 2, 7_000), ("VSS", 2, 90_000), ("VSS", 2, 90_000)]
    assert build.schematic(drawing).splitlines()[1] == ".subckt gsg S VSS"


def test_narrow_taper_at_the_slit_limit_draws():
    steps = pad.gsg_parts(NARROW)[3]
    assert 2 * steps[0].signal_half == 30_000


# ----------------------------------------------------------------------------
# GSG refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"passivation_enclosure": 6.995}, "Pad.fR"),
    ({"size": 43.99}, "Pad.aR"),
    ({"size": 164.01, "pitch": 200}, "Pad.a1"),
    ({"pitch": 64.995}, "TM2.bR"),
    ({"feed": 6.995}, "Pad.fR"),
    ({"feed": 57.005}, "TM2.bR"),
    ({"pitch": 118}, "miss the ground pads"),
    ({"slits": False}, "Slt.c"),
    ({"size": 60.005}, "off the 5 nm grid"),
    ({"signal_width": 110.505}, "off the 5 nm grid"),
    ({"gap": "wide"}, "not a number"),
    ({"slits": "yes"}, "true or false"),
    ({"strip_layer": "TopMetal1"}, "unknown parameter"),
])
def test_bad_gsg_is_refused(change, message):
    with pytest.raises(RuleError, match=message):
        pad.draw_gsg("gsg", {**GSG, **change})


@pytest.mark.parametrize("change", [{"feed": 57}, {"pitch": 117.995}])
def test_gsg_at_the_limits_draws(change):
    assert pad.draw_gsg("gsg", {**GSG, **change}).paint


# The pad column alone, because a pad at these limits leaves the taper's
# own checks to refuse the 110.5 um line.
@pytest.mark.parametrize("change", [
    {"passivation_enclosure": 7}, {"size": 44}, {"size": 164, "pitch": 200}, {"pitch": 65},
])
def test_pad_column_at_the_limits_passes(change):
    assert pad.column({**GSG, **change}).opening >= pad.PAD_WIDTH_MIN


def test_narrow_taper_past_the_slit_limit_is_refused():
    with pytest.raises(RuleError, match="Slt.c"):
        pad.draw_gsg("gsg", {**NARROW, "signal_width": 16.02})


@pytest.mark.parametrize("key", sorted(pad.GSG_KEYS - {"slits"}))
def test_gsg_missing_parameter_is_refused(key):
    with pytest.raises(RuleError, match=f"missing parameter.*{key}"):
        pad.draw_gsg("gsg", {k: v for k, v in GSG.items() if k != key})


# ----------------------------------------------------------------------------
# Taper steps
# ----------------------------------------------------------------------------
# One step, 10 um long, checked at each of its limits. The slit columns of a
# 110.5 um line reach 29.875 um from the centre line.

SECTION = cpw.cross_section({"length": 30, "signal_width": 110.5, "gap": 22.25,
                             "ground_width": 12.5, "slits": True})
PADS = pad.Column(100_000, 60_000, 7_000)


def one_step(signal_half, ground_inner, ground_outer=90_000):
    return [pad.Step(60_000, 70_000, signal_half, ground_inner, ground_outer)]


@pytest.mark.parametrize("step, message", [
    (one_step(31_870, 77_500), "TM2.a"),
    (one_step(59_880, 77_500), "Slt.c"),
    (one_step(55_250, 60_245), "TM2.bR"),
    (one_step(55_250, 77_500, 79_495), "TM2.a"),
    (one_step(50_000, 59_995, 90_000), "Slt.c"),
])
def test_step_past_a_limit_is_refused(step, message):
    with pytest.raises(RuleError, match=message):
        pad.check_taper(PADS, SECTION, 30_000, step)


@pytest.mark.parametrize("step", [
    one_step(31_875, 77_500), one_step(59_875, 77_500), one_step(55_250, 60_250),
    one_step(55_250, 77_500, 79_500), one_step(50_000, 60_000, 90_000),
])
def test_step_at_a_limit_passes(step):
    pad.check_taper(PADS, SECTION, 30_000, step)


# ----------------------------------------------------------------------------
# DC pads
# ----------------------------------------------------------------------------

def test_dc_pads_by_hand():
    # Three 60 um pads, each with a 10 by 10 um exit, and three 46 um openings
    drawing = pad.draw_dc("dc", DC)
    assert area(drawing, "TopMetal2") == pytest.approx(3 * (3600 + 100))
    assert len(drawing.region("TopMetal2")) == 3
    assert len(openings(drawing)) == 3
    names = [(text, port) for text, _, _, port in drawing.labels]
    assert names == [("VCC", 1), ("VCC", 1), ("PD", 2), ("PD", 2), ("VSS", 3), ("VSS", 3)]
    assert build.schematic(drawing).splitlines()[1] == ".subckt dc VCC PD VSS"


@pytest.mark.parametrize("change, message", [
    ({"exit_width": 6.99}, "Pad.eR"),
    ({"exit_length": 6.995}, "Pad.fR"),
    ({"exit_width": 60.01}, "over the pad size"),
    ({"exit_width": 30.01}, "Slt.c"),
    ({"passivation_enclosure": 6.995}, "Pad.fR"),
    ({"pitch": 64.995}, "TM2.bR"),
    ({"ports": []}, "list of net names"),
    ({"ports": "VCC PD VSS"}, "list of net names"),
    ({"ports": ["VCC", "VCC"]}, "twice"),
    ({"ports": ["VCC", "gnd"]}, "global ground"),
    ({"ports": ["VCC", "0"]}, "identifier"),
    ({"ports": ["VCC", 3]}, "identifier"),
    ({"exit": 10}, "unknown parameter"),
])
def test_bad_dc_pads_are_refused(change, message):
    with pytest.raises(RuleError, match=message):
        pad.draw_dc("dc", {**DC, **change})


def test_dc_pads_at_the_limits_draw():
    drawing = pad.draw_dc("dc", {**DC, "exit_width": 7, "exit_length": 7, "pitch": 65})
    assert len(drawing.region("TopMetal2")) == 3


def test_dc_missing_ports_is_refused():
    with pytest.raises(RuleError, match="missing parameter.*ports"):
        pad.draw_dc("dc", {k: v for k, v in DC.items() if k != "ports"})


# ----------------------------------------------------------------------------
# Design entries
# ----------------------------------------------------------------------------

def test_library_pads_draw():
    cells = build.read_design(ROOT / "design" / "rflib.toml")
    drawn = build.drawings(cells, ["gsg_pad_s110", "dc_pads"])
    assert [drawing.name for drawing in drawn] == ["gsg_pad_s110", "dc_pads"]


@pytest.mark.parametrize("entry, message", [
    ('kind = "gsg_pad"\npitch = 100', "missing parameter"),
    ('kind = "gsg_pads"', "kind 'gsg_pads'"),
    ('kind = "dc_pads"\npitch = 100\nsize = 60\npassivation_enclosure = 7\n'
     'exit_width = 10\nexit_length = 10\nports = "VCC"', "list of net names"),
])
def test_garbled_entry_writes_nothing(tmp_path, entry, message):
    design = tmp_path / "design.toml"
    design.write_text(f'[[cell]]\nname = "pads"\n{entry}\n')
    with pytest.raises(build.DesignError, match=message):
        build.drawings(build.read_design(design))
    assert build.main([str(design), "--build", str(tmp_path / "build")]) == 1
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Magic's output
# ----------------------------------------------------------------------------
# Magic's glass type must come out as the kit's Passiv and dfpad, on the
# openings' outline, or the pad rules are never checked.

def test_built_pad_has_passiv_and_dfpad(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text('[[cell]]\nname = "gsg"\nkind = "gsg_pad"\n'
                      + "".join(f"{k} = {str(v).lower() if isinstance(v, bool) else v}\n"
                                for k, v in GSG.items()))
    assert build.main([str(design), "--build", str(tmp_path)]) == 0
    (top,) = [cell for cell in gdstk.read_gds(str(tmp_path / "gds" / "gsg.gds")).top_level()]
    for layer, datatype in (pad.PASSIV_GDS, pad.DFPAD_GDS):
        shapes = [p for p in top.get_polygons(depth=None)
                  if (p.layer, p.datatype) == (layer, datatype)]
        assert sum(p.area() for p in shapes) == pytest.approx(3 * 46 * 46)

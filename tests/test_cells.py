# ============================================================================
# test_cells.py    line cell generators and their rule refusals
# ============================================================================

import pytest

from conftest import case
from venstrip.cells import build, cpw, swcpw
from venstrip.cells.rules import (RuleError, SLIT_ENCLOSURE, SLIT_FREE_WIDTH, SLIT_WIDTH_MAX,
                                  SLIT_WIDTH_MIN)

# ----------------------------------------------------------------------------
# Strip placement
# ----------------------------------------------------------------------------
# By hand: a pitch of 1 + 3 um fits 62 times in 250 um, and the 245 um array
# leaves 2.5 um at each end.


def test_strip_count_by_hand():
    assert swcpw.strip_count(250_000, 1_000, 3_000) == 62
    spans = swcpw.strip_spans(250_000, 1_000, 3_000)
    assert len(spans) == 62
    assert spans[0] == (2_500, 3_500)
    assert spans[-1] == (246_500, 247_500)


def test_strips_span_whole_width():
    drawing = swcpw.draw("line", case("cells.toml")["swcpw_w90"])
    strips = [rect for layer, rect in drawing.paint if layer == "Metal5"]
    assert len(strips) == 62
    assert all(rect[1] == 0 and rect[3] == 90_000 for rect in strips)


def test_conductors_of_table_one_row():
    section = cpw.cross_section({k: v for k, v in case("cells.toml")["swcpw_w90"].items()
                                 if k in cpw.CPW_KEYS})
    assert section.width == 90_000
    assert cpw.conductors(section) == [("VSS", 0, 10_000), ("S", 31_000, 59_000),
                                       ("VSS", 80_000, 90_000)]


def test_ports_label_both_signal_ends():
    drawing = cpw.draw("line", case("cells.toml")["narrow"])
    signal = [rect for text, _, rect, port in drawing.labels if text == "S"]
    grounds = [rect for text, _, rect, port in drawing.labels if text == "VSS"]
    assert sorted(rect[0] for rect in signal) == [0, 100_000]
    assert len(grounds) == 2


# ----------------------------------------------------------------------------
# Slits
# ----------------------------------------------------------------------------

def test_slits_of_table_three_cpw():
    drawing = cpw.draw("line", case("cells.toml")["cpw_slit"])
    assert len(drawing.erase) == 5
    assert {rect[1] for _, rect in drawing.erase} == {27_500 + 16_000}
    assert [rect[0] for _, rect in drawing.erase] == [5_000, 55_000, 105_000, 155_000, 205_000]


@pytest.mark.parametrize("width", [30_005, 35_000, 63_000, 63_005, 100_000, 200_000])
def test_slit_fingers_and_runs_within_rules(width):
    columns = cpw.slit_columns(width)
    assert all(SLIT_WIDTH_MIN <= y1 - y0 <= SLIT_WIDTH_MAX for y0, y1 in columns)
    edges = [0] + [y for column in columns for y in column] + [width]
    fingers = [edges[i + 1] - edges[i] for i in range(0, len(edges), 2)]
    assert max(fingers) <= SLIT_FREE_WIDTH and min(fingers) >= SLIT_ENCLOSURE
    for length in (13_000, 50_000, 99_995, 250_000, 1_000_000):
        rows = cpw.slit_rows(length)
        runs = [x1 - x0 for x0, x1 in rows]
        bridges = [rows[0][0]] + [rows[i + 1][0] - rows[i][1] for i in range(len(rows) - 1)]
        bridges.append(length - rows[-1][1])
        assert max(runs) <= 50_000 and min(runs) > 0
        assert max(bridges) <= SLIT_FREE_WIDTH


# ----------------------------------------------------------------------------
# Refusals, each just past its limit
# ----------------------------------------------------------------------------

def line(**changes):
    params = dict(case("cells.toml")["narrow"])
    params.update(changes)
    return params


def slow(**changes):
    params = dict(case("cells.toml")["swcpw_w90"])
    params.update(changes)
    return params


REFUSED = [
    ("TM2.a",  cpw.draw,   line(signal_width=1.995)),
    ("TM2.a",  cpw.draw,   line(ground_width=1.995)),
    ("TM2.b",  cpw.draw,   line(gap=1.995)),
    ("TM2.bR", cpw.draw,   line(signal_width=5.005, gap=4.995)),
    ("TM2.bR", cpw.draw,   line(ground_width=5.005, gap=4.995)),
    ("Slt.c",  cpw.draw,   line(signal_width=30.005, gap=5)),
    ("Slt.c",  cpw.draw,   line(ground_width=30.005, gap=5)),
    ("Slt.c",  cpw.draw,   line(signal_width=35, gap=5, length=12.995, slits=True)),
    ("Mn.a",   swcpw.draw, slow(strip_length=0.195)),
    ("Mn.b",   swcpw.draw, slow(strip_length=0.2, strip_spacing=0.205)),
    ("Mn.e",   swcpw.draw, slow(strip_length=0.395, strip_spacing=0.235)),
    ("Mn.f",   swcpw.draw, slow(strip_length=10.005, strip_spacing=0.595)),
    ("Slt.c",  swcpw.draw, slow(strip_length=30.005, strip_spacing=3)),
    ("M1.a",   swcpw.draw, slow(strip_layer="Metal1", strip_length=0.155)),
    ("M1.e",   swcpw.draw, slow(strip_layer="Metal1", strip_length=0.305, strip_spacing=0.215)),
    ("TM1.a",  swcpw.draw, slow(strip_layer="TopMetal1", strip_length=1)),
    ("TM1.b",  swcpw.draw, slow(strip_layer="TopMetal1", strip_length=2, strip_spacing=1.635)),
    ("3.1",    cpw.draw,   line(gap=2.0025)),
    ("3.1",    swcpw.draw, slow(strip_spacing=3.0001)),
    ("no strip fits", swcpw.draw, slow(length=3.995)),
    ("TopMetal2",     swcpw.draw, slow(strip_layer="TopMetal2")),
    ("unknown layer", swcpw.draw, slow(strip_layer="Metal9")),
    ("not a number",  cpw.draw,   line(gap="7.5")),
    ("must be positive", cpw.draw, line(length=0)),
    ("missing",       cpw.draw,   {"length": 100, "gap": 5}),
    ("unknown parameter", cpw.draw, line(strip_length=1)),
    ("true or false", cpw.draw,   line(slits="yes")),
]


@pytest.mark.parametrize("rule, generator, params", REFUSED)
def test_refused_naming_rule(rule, generator, params):
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        generator("line", params)


ACCEPTED = [
    (cpw.draw,   line(signal_width=2.0, ground_width=2.0)),
    (cpw.draw,   line(gap=2.0)),
    (cpw.draw,   line(signal_width=5.0, ground_width=5.0, gap=2.0)),
    (cpw.draw,   line(signal_width=5.005, gap=5.0)),
    (cpw.draw,   line(signal_width=30.0, gap=5)),
    (cpw.draw,   line(signal_width=35, gap=5, length=13, slits=True)),
    (swcpw.draw, slow(strip_length=0.2, strip_spacing=0.21)),
    (swcpw.draw, slow(strip_length=0.39, strip_spacing=0.21)),
    (swcpw.draw, slow(strip_length=0.395, strip_spacing=0.24)),
    (swcpw.draw, slow(strip_length=10.005, strip_spacing=0.6)),
    (swcpw.draw, slow(strip_layer="TopMetal1", strip_length=1.64, strip_spacing=1.64)),
    (swcpw.draw, slow(length=4.0)),
]


@pytest.mark.parametrize("generator, params", ACCEPTED)
def test_accepted_at_limit(generator, params):
    assert generator("line", params).paint


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def write_design(path, *cells):
    lines = []
    for cell in cells:
        lines.append("[[cell]]")
        lines += [f"{key} = {value!r}".replace("'", '"').replace("True", "true")
                  for key, value in cell.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_refused_design_writes_nothing(tmp_path, capsys):
    design = write_design(tmp_path / "design.toml",
                          {"name": "good", "kind": "cpw", **line()},
                          {"name": "bad_gap", "kind": "cpw", **line(gap=1.995)},
                          {"name": "bad_strip", "kind": "swcpw", **slow(strip_length=0.195)})
    assert build.main([str(design), "--build", str(tmp_path / "build")]) == 1
    assert not (tmp_path / "build").exists()
    error = capsys.readouterr().err
    assert "bad_gap" in error and "TM2.b" in error
    assert "bad_strip" in error and "Mn.a" in error


@pytest.mark.parametrize("text, message", [
    ("", "no [[cell]]"),
    ("[[cell]\nname = 1\n", "design.toml"),
    ('[[cell]]\nname = "x"\nkind = "spiral"\n', "kind 'spiral'"),
    ('[[cell]]\nname = "a b"\nkind = "cpw"\n', "identifier"),
    ("cell = [1, 2]\n", "not a table"),
])
def test_garbled_design_fails(tmp_path, capsys, text, message):
    design = tmp_path / "design.toml"
    design.write_text(text)
    assert build.main([str(design), "--build", str(tmp_path / "build")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_missing_design_fails(tmp_path, capsys):
    assert build.main([str(tmp_path / "none.toml"), "--build", str(tmp_path / "build")]) == 1
    assert "none.toml" in capsys.readouterr().err


def test_twice_named_cell_refused(tmp_path, capsys):
    design = write_design(tmp_path / "design.toml",
                          {"name": "same", "kind": "cpw", **line()},
                          {"name": "same", "kind": "cpw", **line()})
    assert build.main([str(design), "--build", str(tmp_path / "build")]) == 1
    assert "named twice" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

def test_magic_builds_cell(tmp_path):
    design = write_design(tmp_path / "design.toml",
                          {"name": "trial_sw", "kind": "swcpw", **slow(length=40)})
    assert build.main([str(design), "--build", str(tmp_path)]) == 0
    for path in ("mag/trial_sw.mag", "gds/trial_sw.gds", "lef/trial_sw.lef", "spice/trial_sw.spice"):
        assert (tmp_path / path).stat().st_size > 0
    assert ".subckt trial_sw S VSS" in (tmp_path / "spice/trial_sw.spice").read_text()
    lef = (tmp_path / "lef/trial_sw.lef").read_text()
    assert "SIZE 40.000 BY 90.000" in lef and "PIN S" in lef and "PIN VSS" in lef


def test_output_check_catches_lost_shape(tmp_path):
    design = write_design(tmp_path / "design.toml",
                          {"name": "trial_cpw", "kind": "cpw", **line(length=20)})
    assert build.main([str(design), "--build", str(tmp_path)]) == 0
    drawing = cpw.draw("trial_cpw", line(length=20))
    build.check_outputs(drawing, tmp_path, "")
    drawing.add("TopMetal2", 0, 30_000, 5, 30_005)
    with pytest.raises(RuntimeError, match="TopMetal2 holds"):
        build.check_outputs(drawing, tmp_path, "")
    with pytest.raises(RuntimeError, match="Unrecognized layer"):
        build.check_outputs(cpw.draw("trial_cpw", line(length=20)), tmp_path,
                            "Unrecognized layer: metal9")
    (tmp_path / "lef/trial_cpw.lef").unlink()
    with pytest.raises(RuntimeError, match="wrote no"):
        build.check_outputs(drawing, tmp_path, "")

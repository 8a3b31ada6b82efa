# ============================================================================
# test_rules_wide_spacing.py    spacing beside wide metal lines
# ============================================================================

import klayout.db as db
import pytest

from conftest import KIT
from rules_gds import kit_rules, layer, write_cell, write_cells
from venstrip.cells import build
from venstrip.rules import wide_spacing
from venstrip.rules.measure import MeasureError


def pair(layer, width, space, length=5.0, other_width=None, offset=0.0):
    """Two lines along x, the second above the first and shifted by offset."""
    other = width if other_width is None else other_width
    return [(layer, (0, 0, length, width)),
            (layer, (offset, width + space, offset + length, width + space + other))]


def rows(tmp_path, shapes, reach=wide_spacing.DEFAULT_REACH):
    return wide_spacing.measure(write_cell(tmp_path / "cell.gds", shapes), KIT, reach)


def only(tmp_path, shapes):
    (row,) = rows(tmp_path, shapes)
    return row


# ----------------------------------------------------------------------------
# Rules against the kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rule", wide_spacing.RULES, ids=lambda rule: rule.name)
def test_rules_are_the_kits(rule):
    stem = {"Metal1": "M1"}.get(rule.layer, "TM2" if rule.layer == "TopMetal2" else "Mn")
    suffix = rule.name.split(".")[1]
    kit = kit_rules()
    key = f"{stem}_{suffix}"
    assert (rule.space, rule.width, rule.run) == (kit[key], kit[key + "_w"], kit[key + "_cr"])


# ----------------------------------------------------------------------------
# Space limits, just past and just inside
# ----------------------------------------------------------------------------

LIMITS = [
    #  layer        rule      width   space   length
    ("Metal1",    "M1.e",   0.31,   0.22,   5.0),
    ("Metal1",    "M1.f",   10.01,  0.60,   11.0),
    ("Metal2",    "M2.e",   0.40,   0.24,   5.0),
    ("Metal3",    "M3.e",   0.40,   0.24,   5.0),
    ("Metal4",    "M4.e",   0.40,   0.24,   5.0),
    ("Metal5",    "M5.e",   0.40,   0.24,   5.0),
    ("Metal5",    "M5.f",   10.01,  0.60,   11.0),
    ("TopMetal2", "TM2.bR", 5.01,   5.0,    51.0),
]


@pytest.mark.parametrize("layer, rule, width, space, length", LIMITS)
def test_space_just_inside_passes(tmp_path, layer, rule, width, space, length):
    row = only(tmp_path, pair(layer, width, space, length))
    assert (row.rule.name, row.passed) == (rule, True)
    assert row.space == pytest.approx(space) and row.margin == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("layer, rule, width, space, length", LIMITS)
def test_space_just_past_fails(tmp_path, layer, rule, width, space, length):
    row = only(tmp_path, pair(layer, width, space - 0.001, length))
    assert (row.rule.name, row.passed) == (rule, False)
    assert row.margin == pytest.approx(-0.001, abs=1e-9)


# ----------------------------------------------------------------------------
# Width and run conditions, just past and just inside
# ----------------------------------------------------------------------------

def test_line_at_width_limit_is_not_wide(tmp_path):
    row = only(tmp_path, pair("Metal2", 0.39, 0.21))
    assert row.rule is None and wide_spacing.result_text(row) == "no wide line"


def test_line_just_past_width_limit_is_wide(tmp_path):
    row = only(tmp_path, pair("Metal2", 0.391, 0.21, other_width=0.2))
    assert row.rule.name == "M2.e" and not row.passed


def test_run_at_limit_is_not_measured(tmp_path):
    row = only(tmp_path, pair("Metal2", 0.4, 0.2, offset=4.0))
    assert row.rule.name in ("M2.e", "M2.f") and row.space is None and row.passed
    assert wide_spacing.result_text(row) == "pass, no neighbour within 100 um"


def test_run_just_past_limit_is_measured(tmp_path):
    row = only(tmp_path, pair("Metal2", 0.4, 0.2, offset=3.999))
    assert row.rule.name == "M2.e" and row.space == pytest.approx(0.2) and not row.passed


def test_wide_rule_needs_both_width_and_run(tmp_path):
    # 10.01 um wide lines at 0.5 um: a 10 um run keeps M2.f out, 10.001 um brings it in.
    assert only(tmp_path, pair("Metal2", 10.01, 0.5, length=10.0)).rule.name == "M2.e"
    assert only(tmp_path, pair("Metal2", 10.0, 0.5, length=20.0)).rule.name == "M2.e"
    row = only(tmp_path, pair("Metal2", 10.01, 0.5, length=10.001))
    assert row.rule.name == "M2.f" and row.margin == pytest.approx(-0.1)


def test_topmetal2_run_limit(tmp_path):
    assert only(tmp_path, pair("TopMetal2", 6.0, 4.0, length=50.0)).space is None
    assert only(tmp_path, pair("TopMetal2", 6.0, 4.0, length=50.001)).space == pytest.approx(4.0)


def test_inductor_is_exempt_on_topmetal2(tmp_path):
    shapes = pair("TopMetal2", 6.0, 4.0, length=60.0) + [("IND", (-1, -1, 61, 17))]
    assert only(tmp_path, shapes).rule is None


# ----------------------------------------------------------------------------
# Figures against hand calculation
# ----------------------------------------------------------------------------

def test_coplanar_line_margins(tmp_path):
    # Signal 20 um wide between grounds 10 um wide at 7 um gaps, 100 um long,
    # on TopMetal2, and two Metal5 strips 1 um long at 3 um spacing across it:
    # 7 - 5 = 2 um and 3 - 0.24 = 2.76 um.
    shapes = [("TopMetal2", (0, 0, 100, 10)), ("TopMetal2", (0, 17, 100, 37)),
              ("TopMetal2", (0, 44, 100, 54)),
              ("Metal5", (10, 0, 11, 54)), ("Metal5", (14, 0, 15, 54))]
    by_layer = {row.layer: row for row in rows(tmp_path, shapes)}
    assert by_layer["TopMetal2"].margin == pytest.approx(2.0)
    assert by_layer["Metal5"].rule.name == "M5.e"
    assert by_layer["Metal5"].margin == pytest.approx(2.76)


def test_slanted_neighbour_space(tmp_path):
    # A Metal3 triangle points down at a wide line with 45 degree sides: its
    # tip (5, 1.5) lies 0.3 um above the top edge at y = 1.2, and each side
    # projects 2 um onto that edge.
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    index = layout.layer(*layer("Metal3"))
    cell.shapes(index).insert(db.DBox(0, 0, 10, 1.2))
    cell.shapes(index).insert(db.DPolygon([db.DPoint(5, 1.5), db.DPoint(7, 3.5), db.DPoint(3, 3.5)]))
    layout.write(str(tmp_path / "cell.gds"))
    (row,) = wide_spacing.measure(tmp_path / "cell.gds", KIT)
    assert row.space == pytest.approx(0.3) and row.margin == pytest.approx(0.06)


# ----------------------------------------------------------------------------
# Worst case picked in any order
# ----------------------------------------------------------------------------

def test_closer_pair_wins_in_either_order(tmp_path):
    lines = [("Metal4", (0, 0, 5, 0.5)), ("Metal4", (0, 0.8, 5, 1.3)), ("Metal4", (0, 1.6, 5, 2.1)),
             ("Metal4", (20, 0, 25, 0.5)), ("Metal4", (20, 0.75, 25, 1.25))]
    forward, backward = only(tmp_path, lines), only(tmp_path, lines[::-1])
    assert forward.space == backward.space == pytest.approx(0.25)
    assert forward.point == backward.point


def test_tighter_rule_wins_in_either_order(tmp_path):
    # M5.e at 0.5 um leaves 0.26, M5.f at 0.7 um leaves 0.1, so M5.f is the worst.
    narrow = pair("Metal5", 0.5, 0.5)
    wide = [("Metal5", (x + 20, y, x1 + 20, y1)) for _, (x, y, x1, y1) in pair("Metal5", 11.0, 0.7, 12.0)]
    for shapes in (narrow + wide, wide + narrow):
        row = only(tmp_path, shapes)
        assert row.rule.name == "M5.f" and row.margin == pytest.approx(0.1)


def test_command_worst_cell_in_either_order(tmp_path, capsys):
    first = write_cell(tmp_path / "first.gds", pair("Metal2", 0.5, 0.4), "first")
    second = write_cell(tmp_path / "second.gds", pair("Metal2", 0.5, 0.3), "second")
    summaries = []
    for order in ([first, second], [second, first]):
        assert wide_spacing.main([str(path) for path in order]) == 0
        summaries.append(capsys.readouterr().out.splitlines()[-1])
    assert summaries[0] == summaries[1] == \
        "wide-line spacing passed: worst margin 0.060 um, M2.e in second"


def test_command_fails_on_either_broken_cell(tmp_path, capsys):
    cells = {"good": pair("Metal2", 0.5, 0.4), "bad": pair("Metal2", 0.5, 0.2)}
    for order in (cells, dict(reversed(list(cells.items())))):
        write_cells(tmp_path / "both.gds", order)
        assert wide_spacing.main([str(tmp_path / "both.gds")]) == 1
        assert "wide-line spacing failed: bad: M2.e space 0.200 um" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Nothing to measure
# ----------------------------------------------------------------------------

def test_cell_without_metal_says_so(tmp_path, capsys):
    write_cell(tmp_path / "cell.gds", [("Activ", (0, 0, 10, 10))])
    (row,) = wide_spacing.measure(tmp_path / "cell.gds", KIT)
    assert wide_spacing.result_text(row) == "no shapes on Metal1 to TopMetal2"
    assert wide_spacing.main([str(tmp_path / "cell.gds")]) == 0
    out = capsys.readouterr().out
    assert "passed" not in out and "1 of 1 rows have no wide line and were not measured" in out


def test_narrow_lines_only_say_so(tmp_path, capsys):
    write_cell(tmp_path / "cell.gds", pair("Metal1", 0.2, 0.18))
    assert wide_spacing.main([str(tmp_path / "cell.gds")]) == 0
    out = capsys.readouterr().out
    assert "no wide line" in out and "passed" not in out


def test_neighbour_out_of_reach_is_a_bound(tmp_path, capsys):
    write_cell(tmp_path / "cell.gds", pair("Metal2", 0.5, 30.0))
    assert wide_spacing.main([str(tmp_path / "cell.gds"), "--reach", "20"]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("cell")][1]
    assert "> 20.000" in row and "> 19.760" in row


def test_reach_below_largest_space_fails(tmp_path, capsys):
    write_cell(tmp_path / "cell.gds", pair("Metal2", 0.5, 0.4))
    assert wide_spacing.main([str(tmp_path / "cell.gds"), "--reach", "5"]) == 1


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(MeasureError, match="holds no shapes"):
        wide_spacing.measure(tmp_path / "empty.gds", KIT)


# ----------------------------------------------------------------------------
# Input that cannot be read
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no GDS"):
        wide_spacing.measure(tmp_path / "none.gds", KIT)
    assert wide_spacing.main([str(tmp_path / "none.gds")]) == 1
    assert "wide-line spacing failed: no GDS" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"not a stream file at all")
    with pytest.raises(MeasureError, match="unreadable GDS"):
        wide_spacing.measure(gds, KIT)
    assert wide_spacing.main([str(gds)]) == 1


def test_truncated_gds_fails(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", pair("Metal2", 0.5, 0.4))
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasureError, match="unreadable GDS"):
        wide_spacing.measure(gds, KIT)


def test_unknown_kit_fails(tmp_path, capsys):
    gds = write_cell(tmp_path / "cell.gds", pair("Metal2", 0.5, 0.4))
    with pytest.raises(MeasureError, match="nokit"):
        wide_spacing.measure(gds, "nokit")
    assert wide_spacing.main([str(gds), "--kit", "nokit"]) == 1


def test_good_file_beside_a_bad_one_still_fails(tmp_path, capsys):
    write_cell(tmp_path / "good.gds", pair("Metal2", 0.5, 0.4), "good")
    (tmp_path / "bad.gds").write_bytes(b"garbage")
    assert wide_spacing.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "good" in out and "unreadable GDS" in out


# ----------------------------------------------------------------------------
# Command line, on cells built by Magic
# ----------------------------------------------------------------------------

def test_command_on_magic_cells(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text('[[cell]]\nname = "trial_sw"\nkind = "swcpw"\nlength = 60\n'
                      'signal_width = 28\ngap = 21\nground_width = 10\n'
                      'strip_length = 1\nstrip_spacing = 3\n')
    assert build.main([str(design), "--build", str(tmp_path)]) == 0
    capsys.readouterr()
    assert wide_spacing.main([str(tmp_path / "gds")]) == 0
    out = capsys.readouterr().out
    by_layer = {line.split()[1]: line.split() for line in out.splitlines()
                if line.startswith("trial_sw")}
    assert by_layer["Metal5"][2:6] == ["M5.e", "3.000", "0.240", "2.760"]
    assert by_layer["TopMetal2"][2:6] == ["TM2.bR", "21.000", "5.000", "16.000"]

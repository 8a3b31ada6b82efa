# ============================================================================
# test_rules_latchup.py    LU.b distance from N+ Activ to a substrate tie
# ============================================================================

import klayout.db as db
import pytest

from conftest import KIT
from rules_gds import kit_rules, layer, write_cell, write_cells
from venstrip.rules import latchup
from venstrip.rules.measure import MeasureError

TAP = (0, 0, 1, 1)


def tie(box=TAP):
    return [("Activ", box), ("pSD", box)]


def measure_one(tmp_path, shapes):
    (result,) = latchup.measure(write_cell(tmp_path / "cell.gds", shapes), KIT)
    return result


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

def test_limit_is_the_kits():
    assert latchup.LIMIT == kit_rules()["LU_b"]


def test_just_inside_limit_passes(tmp_path):
    result = measure_one(tmp_path, tie() + [("Activ", (3, 0, 21, 1))])
    assert result.distance == pytest.approx(20.0, abs=1e-9)
    assert result.passed and result.margin == pytest.approx(0.0, abs=1e-9)


def test_just_past_limit_fails(tmp_path):
    result = measure_one(tmp_path, tie() + [("Activ", (3, 0, 21.001, 1))])
    assert result.distance == pytest.approx(20.001, abs=1e-6)
    assert not result.passed and result.margin == pytest.approx(-0.001, abs=1e-6)


# ----------------------------------------------------------------------------
# Figures against hand calculation
# ----------------------------------------------------------------------------

def test_far_corner_distance(tmp_path):
    # Farthest corner (10, 13) from the tie corner (1, 1): hypot(9, 12) = 15.
    result = measure_one(tmp_path, tie() + [("Activ", (3, 3, 10, 13))])
    assert result.distance == pytest.approx(15.0, abs=1e-4)
    assert result.point == pytest.approx((10.0, 13.0))
    assert result.margin == pytest.approx(5.0, abs=1e-4)


def test_farthest_point_between_two_ties(tmp_path):
    # Ties end at x = -1 and start at x = 31, so the middle of the strip is 16 from both.
    shapes = tie((-2, 0, -1, 1)) + tie((31, -5, 32, 5)) + [("Activ", (0, 0, 30, 1))]
    result = measure_one(tmp_path, shapes)
    assert result.distance == pytest.approx(16.0, abs=1e-4)
    assert result.point[0] == pytest.approx(15.0, abs=1e-3)


def test_farthest_point_on_a_slant(tmp_path):
    # Ties at both ends of a 2 um high strip, offset in y: the farthest point
    # is on the top edge where hypot(x - 1, 2) equals hypot(29 - x, 0), at x = 15 - 1/14.
    shapes = tie((0, -1, 1, 0)) + tie((29, 0, 30, 2)) + [("Activ", (1.5, 0, 28.5, 2))]
    x = 15 - 1 / 14
    result = measure_one(tmp_path, shapes)
    assert result.distance == pytest.approx(29 - x, abs=1e-4)
    assert result.point == pytest.approx((x, 2.0), abs=1e-3)


# ----------------------------------------------------------------------------
# Worst case picked in any order
# ----------------------------------------------------------------------------

def test_farther_active_wins_in_either_order(tmp_path):
    near, far = ("Activ", (3, 0, 13, 1)), ("Activ", (-18, 0, -2, 1))
    forward = measure_one(tmp_path, tie() + [near, far])
    backward = measure_one(tmp_path, [far, near] + tie())
    assert forward.distance == pytest.approx(18.0, abs=1e-4)
    assert backward.distance == forward.distance and backward.point == forward.point


def test_command_worst_cell_in_either_order(tmp_path, capsys):
    first = write_cell(tmp_path / "first.gds", tie() + [("Activ", (3, 0, 13, 1))], "first")
    second = write_cell(tmp_path / "second.gds", tie() + [("Activ", (3, 0, 18, 1))], "second")
    summaries = []
    for order in ([first, second], [second, first]):
        assert latchup.main([str(path) for path in order]) == 0
        summaries.append(capsys.readouterr().out.splitlines()[-1])
    assert summaries[0] == summaries[1] == \
        "LU.b passed: 2 of 2 cells measured, worst margin 3.000 um in second"


def test_command_fails_on_either_broken_cell(tmp_path, capsys):
    cells = {"good": tie() + [("Activ", (3, 0, 13, 1))],
             "bad": tie() + [("Activ", (3, 0, 25, 1))]}
    for order in (cells, dict(reversed(list(cells.items())))):
        write_cells(tmp_path / "both.gds", order)
        assert latchup.main([str(tmp_path / "both.gds")]) == 1
        assert "LU.b failed: bad over 20 um" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Implants and wells
# ----------------------------------------------------------------------------

def test_active_in_nwell_is_not_measured(tmp_path):
    result = measure_one(tmp_path, tie() + [("Activ", (3, 0, 40, 1)), ("NWell", (2, -1, 41, 2))])
    assert result.distance is None and not result.measured
    assert latchup.result_text(result) == "no N+ Activ in PWell"


def test_part_in_nwell_is_cut_off(tmp_path):
    result = measure_one(tmp_path, tie() + [("Activ", (3, 0, 40, 1)), ("NWell", (11, -1, 41, 2))])
    assert result.distance == pytest.approx(10.0, abs=1e-4)


def test_pwell_block_is_not_pwell(tmp_path):
    result = measure_one(tmp_path, tie() + [("Activ", (3, 0, 40, 1)), ("PWell:block", (11, -1, 41, 2))])
    assert result.distance == pytest.approx(10.0, abs=1e-4)


def test_psd_makes_a_tie_and_nsd_block_no_n_active(tmp_path):
    # N+ Activ is left from x = 3 to 11 only, between ties ending at x = 1
    # and starting at x = 11, so its farthest point is 5 from both.
    shapes = tie() + [("Activ", (3, 0, 40, 1)), ("pSD", (11, -1, 30, 2)), ("nSD:block", (30, -1, 41, 2))]
    assert measure_one(tmp_path, shapes).distance == pytest.approx(5.0, abs=1e-4)


def test_p_active_in_nwell_is_no_tie(tmp_path):
    shapes = tie() + [("NWell", (-1, -1, 2, 2)), ("Activ", (3, 0, 5, 1))]
    result = measure_one(tmp_path, shapes)
    assert not result.tied and not result.passed
    assert latchup.result_text(result) == "FAIL, no substrate tie"


def test_distance_is_to_the_nearest_tie(tmp_path):
    shapes = tie() + tie((50, 0, 51, 1)) + [("Activ", (3, 0, 40, 1))]
    assert measure_one(tmp_path, shapes).distance == pytest.approx(24.5, abs=1e-4)


def test_tie_in_a_subcell_counts(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, tap = layout.create_cell("top"), layout.create_cell("tap")
    for name in ("Activ", "pSD"):
        tap.shapes(layout.layer(*layer(name))).insert(db.DBox(*TAP))
    top.shapes(layout.layer(*layer("Activ"))).insert(db.DBox(3, 0, 13, 1))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(0, 0))))
    layout.write(str(tmp_path / "cell.gds"))
    (result,) = latchup.measure(tmp_path / "cell.gds", KIT)
    assert result.cell == "top" and result.distance == pytest.approx(12.0, abs=1e-4)


# ----------------------------------------------------------------------------
# Search that cannot settle
# ----------------------------------------------------------------------------

STRIP = tie((-2, 0, -1, 1)) + tie((31, -5, 32, 5)) + [("Activ", (0, 0, 30, 1))]


def test_undecided_distance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(latchup, "TOLERANCE", 1e9)
    with pytest.raises(MeasureError, match="too close to the 20 um limit"):
        measure_one(tmp_path, STRIP)


def test_search_without_end_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(latchup, "MAX_SPLITS", 1)
    with pytest.raises(MeasureError, match="did not settle"):
        measure_one(tmp_path, STRIP)


# ----------------------------------------------------------------------------
# Nothing to measure
# ----------------------------------------------------------------------------

def test_metal_only_cell_says_so(tmp_path, capsys):
    write_cell(tmp_path / "line.gds", [("TopMetal2", (0, 0, 100, 10))], "line")
    assert latchup.main([str(tmp_path / "line.gds")]) == 0
    out = capsys.readouterr().out
    assert "no N+ Activ in PWell" in out and "passed" not in out
    assert "1 of 1 cells hold no N+ Activ in PWell and were not measured" in out
    row = [line for line in out.splitlines() if line.startswith("line")][0].split()
    assert row[1:3] == ["-", "-"] and row[4] == "-"


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(MeasureError, match="holds no shapes"):
        latchup.measure(tmp_path / "empty.gds", KIT)


# ----------------------------------------------------------------------------
# Input that cannot be read
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no GDS"):
        latchup.measure(tmp_path / "none.gds", KIT)
    assert latchup.main([str(tmp_path / "none.gds")]) == 1
    assert "LU.b failed: no GDS" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"not a stream file at all")
    with pytest.raises(MeasureError, match="unreadable GDS"):
        latchup.measure(gds, KIT)
    assert latchup.main([str(gds)]) == 1


def test_truncated_gds_fails(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", tie() + [("Activ", (3, 0, 13, 1))])
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasureError, match="unreadable GDS"):
        latchup.measure(gds, KIT)


def test_folder_without_gds_fails(tmp_path, capsys):
    assert latchup.main([str(tmp_path)]) == 1
    assert "no GDS in" in capsys.readouterr().out


def test_unknown_kit_fails(tmp_path, capsys):
    gds = write_cell(tmp_path / "cell.gds", tie() + [("Activ", (3, 0, 13, 1))])
    with pytest.raises(MeasureError, match="nokit"):
        latchup.measure(gds, "nokit")
    assert latchup.main([str(gds), "--kit", "nokit"]) == 1
    assert "LU.b failed" in capsys.readouterr().out


def test_layer_missing_from_kit_fails(tmp_path, monkeypatch):
    rules = tmp_path / KIT / "libs.tech/klayout/tech/drc/rule_decks"
    rules.mkdir(parents=True)
    (rules / "layers_def.drc").write_text("psd_drw = get_polygons(14, 0)\n")
    gds = write_cell(tmp_path / "cell.gds", [("TopMetal2", (0, 0, 10, 10))])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="Activ.*defined 0 times"):
        latchup.measure(gds, KIT)


def test_good_file_beside_a_bad_one_still_fails(tmp_path, capsys):
    write_cell(tmp_path / "good.gds", tie() + [("Activ", (3, 0, 13, 1))], "good")
    (tmp_path / "bad.gds").write_bytes(b"garbage")
    assert latchup.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "good" in out and "unreadable GDS" in out

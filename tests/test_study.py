# ============================================================================
# test_study.py    Table I sizing study: pick, search and table
# ============================================================================

import math
import tomllib

import pytest

from conftest import ROOT
from venstrip.lines import extracted, study, study_report
from venstrip.lines.study import Candidate, StudyError


def candidate(z0, q, gap=5.0, refused=""):
    return Candidate(90.0, "metal5", 90.0 - 2 * gap - 20.0, gap, 10.0, z0, q, 9.0, 0.33,
                     () if refused else (1e-10, 2e-10, 3e-10), refused)


# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------

def test_pick_takes_the_highest_q_in_either_order():
    low, high = candidate(40.5, 13.0), candidate(39.0, 14.0)
    assert study.pick([low, high]) is high
    assert study.pick([high, low]) is high


def test_pick_leaves_out_a_higher_q_outside_the_window():
    outside, inside = candidate(42.01, 20.0), candidate(41.99, 12.0)
    assert study.pick([outside, inside]) is inside
    assert study.pick([inside, outside]) is inside


def test_tie_goes_to_the_nearer_z0_then_the_first():
    far, near = candidate(41.5, 14.0), candidate(40.2, 14.0)
    assert study.pick([far, near]) is near
    assert study.pick([near, far]) is near
    first, second = candidate(40.5, 14.0, gap=5.0), candidate(39.5, 14.0, gap=6.0)
    assert study.pick([first, second]) is first
    assert study.pick([second, first]) is second


def test_no_candidate_in_the_window_fails():
    with pytest.raises(StudyError, match="lowest Z0 reached is 43.96 ohm"):
        study.pick([candidate(52.0, 15.0), candidate(43.96, 14.0)])


def test_refused_candidates_do_not_count():
    with pytest.raises(StudyError, match="no candidate could be drawn"):
        study.pick([candidate(math.nan, math.nan, refused="TM2.bR")])


def test_unfinite_figure_fails():
    with pytest.raises(StudyError, match="no finite Z0"):
        study.pick([candidate(math.nan, 14.0), candidate(40.0, 13.0)])


# ----------------------------------------------------------------------------
# Search, on a line whose Z0 rises with the gap and falls with the ground
# ----------------------------------------------------------------------------

def fake_run(record):
    def run(c):
        record.append(c)
        z0 = 30.0 + 2.0 * c.gap - 0.2 * c.ground_width
        return Candidate(c.width, c.column, c.signal_width, c.gap, c.ground_width, z0,
                         50.0 - abs(c.ground_width - 10.0), 9.0, 0.33, (1e-10, 2e-10, 3e-10))
    return run


def test_gap_search_brackets_40_ohm():
    # Z0 = 28 + 2 S here: 38 ohm at 5 um, 48 ohm at 10 um, and regula falsi
    # on ln S gives exp(ln 5 + 0.2 ln 2) = 5.74, so 5.75 um and 39.5 ohm.
    record = []
    tried = study.gap_search(90.0, "metal5", 10.0, fake_run(record))
    assert len(tried) <= study.GAPS_PER_GROUND
    assert abs(tried[-1].z0 - 40.0) <= study.CLOSE_OHM
    assert [c.gap for c in tried] == [5.0, 10.0, 5.75]
    assert all(c.signal_width + 2 * c.gap + 2 * c.ground_width == 90.0 for c in tried)


def test_gap_search_steps_by_the_secant_before_it_brackets():
    # Z0 = 8 + 2 S: 18 ohm at 5 um and 28 at 10 um, so the secant on ln S
    # reaches 40 ohm at 10 * 2^1.2 = 22.97, so 23 um (under 4 times 10 um),
    # and 54 ohm. Regula falsi between 10 and 23 um then gives
    # 10 * 2.3^(12/26) = 14.69, so 14.75 um.
    def run(c):
        z0 = 8.0 + 2.0 * c.gap
        return Candidate(c.width, c.column, c.signal_width, c.gap, c.ground_width, z0, 10.0,
                         9.0, 0.33, (1e-10, 2e-10, 3e-10))
    tried = study.gap_search(90.0, "metal5", 10.0, run)
    assert [c.gap for c in tried] == [5.0, 10.0, 23.0, 14.75]


def test_gap_search_steps_at_most_four_times_and_within_the_width():
    # Z0 = 20 + 0.2 S rises slowly: the secant from 5 and 10 um would jump
    # far, so the step stops at 4 times 10 um, and then at the widest gap
    # that leaves a 2 um signal at W = 90 um with 10 um grounds, 34 um.
    def run(c):
        return Candidate(c.width, c.column, c.signal_width, c.gap, c.ground_width,
                         20.0 + 0.2 * c.gap, 10.0, 9.0, 0.33, (1e-10, 2e-10, 3e-10))
    tried = study.gap_search(90.0, "metal5", 10.0, run)
    assert [c.gap for c in tried] == [5.0, 10.0, 34.0]
    tried = study.gap_search(270.0, "metal5", 10.0, run)
    assert [c.gap for c in tried] == [5.0, 10.0, 40.0, 124.0]


def test_gap_search_stops_when_the_smallest_gap_is_too_high():
    record = []
    tried = study.gap_search(90.0, "metal5", -10.0, fake_run(record))   # 42 ohm at 5 um
    assert len(tried) == 1


def test_search_is_bounded_by_count():
    record = []
    tried = study.search(270.0, "metal5", fake_run(record))
    bound = len(study.grounds(270.0)) * study.GAPS_PER_GROUND \
        + study.REFINED_GROUNDS * study.GAPS_PER_GROUND
    assert 0 < len(tried) == len(record) <= bound
    assert study.pick(tried).ground_width == 10.0


def test_narrow_width_has_fewer_grounds():
    assert study.grounds(45.0) == [5.0, 10.0, 15.0]
    assert study.grounds(270.0) == list(study.GROUNDS_UM)


# ----------------------------------------------------------------------------
# Extraction and table
# ----------------------------------------------------------------------------

def test_garbled_extraction_fails(tmp_path):
    (tmp_path / "halo").mkdir()
    for length in study.LENGTHS_UM:
        (tmp_path / "halo" / f"c01_l{length}.spice").write_text(
            f".subckt c01_l{length} S VSS\nC1 S VSS 1.5ff oops\n.ends\n")
    with pytest.raises(extracted.NetlistError):
        study.capacitance(tmp_path, "c01")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(extracted.NetlistError, match="cannot read"):
        study.capacitance(tmp_path, "c01")


def write_lengths(folder, short, long):
    """Hand-written netlists of the 250 and 500 um cells, capacitors in fF."""
    (folder / "halo").mkdir()
    for length, values in ((250, short), (500, long)):
        (folder / "halo" / f"c01_l{length}.spice").write_text(
            f".subckt c01_l{length} S VSS\nC1 S VSS {values[0]}f\nC2 S 0 {values[1]}f\n"
            f"C3 VSS 0 {values[2]}f\n.ends\n")


def test_capacitance_by_difference(tmp_path):
    # The extra 250 um hold 20, 4 and 10 fF: 8e-11, 1.6e-11 and 4e-11 F/m.
    write_lengths(tmp_path, (10, 4, 6), (30, 8, 16))
    c = study.capacitance(tmp_path, "c01")
    assert c.signal_ground == pytest.approx(8e-11, rel=1e-9)
    assert c.signal_substrate == pytest.approx(1.6e-11, rel=1e-9)
    assert c.ground_substrate == pytest.approx(4e-11, rel=1e-9)


def test_equal_lengths_give_no_capacitance(tmp_path):
    write_lengths(tmp_path, (10, 4, 6), (10, 4, 6))
    with pytest.raises(StudyError, match="capacitances"):
        study.capacitance(tmp_path, "c01")


def test_shorter_long_cell_fails(tmp_path):
    write_lengths(tmp_path, (10, 4, 6), (30, 2, 16))
    with pytest.raises(StudyError, match="capacitances"):
        study.capacitance(tmp_path, "c01")


def test_table_reads_back():
    found = [candidate(40.2, 14.0), candidate(38.0 - 1.0, 15.0)]
    missed = [candidate(45.0, 14.0), candidate(math.nan, math.nan, refused="Slt.c")]
    data = tomllib.loads(study.table(90, [("metal5", found), ("topmetal1", missed)]))
    first, second = data["column"]
    assert first["found"] and first["q"] == 14.0 and first["candidates"] == 2
    assert not second["found"] and second["lowest_z0_ohm"] == 45.0
    assert "lowest Z0 reached is 45.00 ohm" in second["reason"]
    assert len(data["candidate"]) == 4
    assert data["candidate"][3]["refused"] == "Slt.c"
    assert data["candidate"][0]["c_ss_ff_um"] == pytest.approx(0.2)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_length_per_degree_by_hand():
    # eps_eff 9: lambda = 3e8 / (24e9 * 3) = 4.1638 mm, so 11.566 um per degree.
    assert study_report.per_degree_um({"eps_eff": 9.0}) == pytest.approx(11.566, rel=1e-4)


def write_widths(folder, text):
    for width in study.WIDTHS:
        (folder / f"w{width:03d}.toml").write_text(text)


def test_report_reads_every_width(tmp_path):
    write_widths(tmp_path, study.table(90, [("metal5", [candidate(40.2, 14.0)]),
                                            ("topmetal1", [candidate(45.0, 14.0)])]))
    found = study_report.read(tmp_path)
    rows = study_report.optimum_rows(found)
    assert rows[1][:5] == ["90", "28/21/10", "60/5/10", "40.2", "14.0"]
    assert rows[1][6] == "none (45.0)"


def test_report_without_a_width_fails(tmp_path):
    write_widths(tmp_path, study.table(90, [("metal5", []), ("topmetal1", [])]))
    (tmp_path / "w135.toml").unlink()
    with pytest.raises(study_report.ReportError, match="w135"):
        study_report.read(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("[[column]]\nname = \"metal5\"\n", "columns"),
    ("[[column]\n", "w045"),
])
def test_garbled_report_input_fails(tmp_path, text, message):
    write_widths(tmp_path, text)
    with pytest.raises(study_report.ReportError, match=message):
        study_report.read(tmp_path)


def test_column_without_found_flag_fails():
    with pytest.raises(study_report.ReportError, match="found flag"):
        study_report.optimum({"column": [{"name": "metal5"}]}, "metal5")


# ----------------------------------------------------------------------------
# Features of Table I in the committed study
# ----------------------------------------------------------------------------
# Each feature that the study does not reproduce stays here as a listed
# miss, with its analysis in the study's datasheet.

COMMITTED = ROOT / "design" / "table1"


def optima(column):
    found = study_report.read(COMMITTED)
    return {w: study_report.optimum(d, column) for w, d in found.items()}


@pytest.mark.xfail(strict=True, reason="venstrip:miss:table1_w45_metal5")
def test_every_width_reaches_40_ohm():
    for column in study.COLUMNS:
        assert all(best is not None for best in optima(column).values())


@pytest.mark.xfail(strict=True, reason="venstrip:miss:table1_q_optimum")
@pytest.mark.parametrize("column", list(study.COLUMNS))
def test_q_has_an_interior_optimum(column):
    q = [best["q"] for best in optima(column).values() if best is not None]
    assert max(q) not in (q[0], q[-1])


@pytest.mark.parametrize("column", list(study.COLUMNS))
def test_gap_grows_with_width(column):
    gaps = [best["gap"] for best in optima(column).values() if best is not None]
    assert all(a <= b for a, b in zip(gaps, gaps[1:])) and gaps[-1] > gaps[0]


@pytest.mark.xfail(strict=True, reason="venstrip:miss:table1_wg_saturation")
@pytest.mark.parametrize("column", list(study.COLUMNS))
def test_ground_settles_near_25_um(column):
    wide = [best["ground_width"] for w, best in optima(column).items()
            if best is not None and w >= 180]
    assert all(abs(g - 25) <= 5 for g in wide)

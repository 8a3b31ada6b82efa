# ============================================================================
# test_field.py    ITF stack and 2-D field solution
# ============================================================================

import math

import numpy as np
import pytest
from scipy.constants import epsilon_0

from conftest import CASES
from venstrip.lines import conformal, field, itf
from venstrip.lines.field import Box, FieldError, Layer

UM = 1e-6
STACK = CASES / "three_layers.itf"


# ----------------------------------------------------------------------------
# ITF stack
# ----------------------------------------------------------------------------

def test_heights_by_hand():
    # base 0-2, middle 2-5, cover 5-6, air 6-10 um; each conductor sits on
    # the dielectric listed below it.
    stack = itf.read(STACK)
    assert [d.name for d in stack.dielectrics] == ["base", "middle", "cover", "air"]
    assert [round(d.top / UM, 9) for d in stack.dielectrics] == [2, 5, 6, 10]
    lower, upper = stack.conductor("lower"), stack.conductor("upper")
    assert (lower.bottom / UM, lower.top / UM) == pytest.approx((2.0, 2.5))
    assert (upper.bottom / UM, upper.top / UM) == pytest.approx((5.0, 6.0))
    assert upper.conductivity == pytest.approx(1 / (0.02 * 1e-6))


def test_kit_stack_spacing():
    # TopMetal1 lies 2.8 um under TopMetal2 in SG13G2.
    stack = itf.read()
    assert stack.conductor("TopMetal2").bottom - stack.conductor("TopMetal1").top == \
        pytest.approx(2.8 * UM)
    assert stack.conductor("TopMetal2").thickness == pytest.approx(3.0 * UM)


def test_missing_itf_fails(tmp_path):
    with pytest.raises(itf.ItfError, match="cannot read"):
        itf.read(tmp_path / "none.itf")


def test_unset_pdk_root_fails():
    with pytest.raises(itf.ItfError, match="PDK_ROOT"):
        itf.default_path({})


@pytest.mark.parametrize("change, message", [
    (("ER=4.0", "ER=four"), "not a number"),
    (("THICKNESS=3.0  ", ""), "THICKNESS is missing"),
    (("ER=4.0", "ER=0.5"), "below 1"),
    (("RPSQ=0.1", "RPSQ=-0.1"), "must be positive"),
    (("DIELECTRIC base", "DIELECTRIC  base {THICKNESS=1 ER=2}\nLAYER"), "unparsed line"),
    (("{THICKNESS=2.0  ER=3.9 }", "{THICKNESS=2.0  ER=3.9"), "unparsed line"),
    (("ER=4.0 }", "ER=4.0 OOPS }"), "not KEY=VALUE"),
])
def test_garbled_itf_fails(tmp_path, change, message):
    path = tmp_path / "garbled.itf"
    path.write_text(STACK.read_text().replace(*change, 1))
    with pytest.raises(itf.ItfError, match=message):
        itf.read(path)


def test_unknown_layer_fails():
    with pytest.raises(itf.ItfError, match="no conductor 'Metal9'"):
        itf.read(STACK).conductor("Metal9")
    with pytest.raises(itf.ItfError, match="no conductor"):
        field.coplanar(20 * UM, 55 * UM, 25 * UM, itf.read(STACK), layer="TopMetal2")


# ----------------------------------------------------------------------------
# Against hand formulas
# ----------------------------------------------------------------------------

def test_wide_plate_by_hand():
    # 500 um plate 1 um over the substrate in eps_r = 4: C = eps W / h.
    solution = field.solve([Box("P", -250 * UM, 250 * UM, UM, UM)],
                           [Layer(0, 3 * UM, 4.0)], substrate=0.0)
    assert solution.pair("P", field.SUBSTRATE) == pytest.approx(4 * epsilon_0 * 500, rel=0.02)


def test_two_dielectrics_in_series_by_hand():
    # 0.4 um of eps_r 8 under 0.6 um of eps_r 2: C = W / (h1 / eps1 + h2 / eps2).
    solution = field.solve([Box("P", -250 * UM, 250 * UM, UM, UM)],
                           [Layer(0, 0.4 * UM, 8.0), Layer(0.4 * UM, 3 * UM, 2.0)],
                           substrate=0.0)
    hand = epsilon_0 * 500 / (0.4 / 8 + 0.6 / 2)
    assert solution.pair("P", field.SUBSTRATE) == pytest.approx(hand, rel=0.02)


def test_thin_cpw_in_vacuum_by_conformal_mapping():
    boxes = field.coplanar_boxes(20 * UM, 55 * UM, 25 * UM, 0.0, 0.0)
    hand = 4 * epsilon_0 * conformal.k_ratio(conformal.modulus(20 * UM, 55 * UM, 25 * UM))
    assert field.solve(boxes).pair("S", "VSS") == pytest.approx(hand, rel=0.015)


def test_plate_field_points_down_to_the_substrate():
    solution = field.solve([Box("P", -250 * UM, 250 * UM, UM, UM)], [Layer(0, 3 * UM, 4.0)],
                           substrate=0.0)
    ex, ez = solution.field("P")
    row = np.searchsorted(solution.z, 0.5 * UM)
    column = np.searchsorted(solution.x, 0.0)
    assert ez[row, column] == pytest.approx(-1 / UM, rel=0.01)
    assert abs(ex[row, column]) < 1e-3 / UM


def test_maxwell_matrix_is_symmetric_and_neutral():
    result = field.coplanar(20 * UM, 55 * UM, 25 * UM)
    matrix = result.medium.maxwell
    assert np.allclose(matrix, matrix.T, rtol=1e-9, atol=0)
    assert np.allclose(matrix.sum(axis=1), 0, atol=1e-6 * np.abs(matrix).max())
    assert result.signal_ground > 0 and result.signal_substrate > 0


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def test_halved_grid_moves_c_under_one_percent():
    coarse = field.coplanar(20 * UM, 55 * UM, 25 * UM)
    fine = field.coplanar(20 * UM, 55 * UM, 25 * UM, halvings=1)
    for name in ("signal_ground", "signal_substrate", "ground_substrate", "air"):
        assert getattr(fine, name) == pytest.approx(getattr(coarse, name), rel=0.01), name


def test_halve_puts_a_node_in_every_step():
    assert np.allclose(field.halve(np.array([0.0, 1.0, 3.0])), [0, 0.5, 1, 2, 3])


def test_grid_holds_every_line():
    nodes = field.axis([1.0, 1.0 + 1e-15, 2.5], [1.0], 0.0, 4.0, 0.05, 0.5)
    for line in (0.0, 1.0, 2.5, 4.0):
        assert np.min(np.abs(nodes - line)) < 1e-12
    assert np.all(np.diff(nodes) > 0)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("boxes, message", [
    ([], "at least one"),
    ([Box("S", 1.0, 0.0, 0.0, 1.0)], "not a rectangle"),
    ([Box("S", 0.0, math.nan, 0.0, 1.0)], "finite"),
    ([Box("S", 0.0, 2.0, 0.0, 1.0), Box("G", 1.0, 3.0, 0.0, 1.0)], "touch"),
    ([Box("S", 0.0, 2.0, 0.0, 1.0), Box("G", 2.0, 3.0, 0.5, 1.5)], "touch"),
])
def test_bad_boxes_fail(boxes, message):
    with pytest.raises(FieldError, match=message):
        field.solve(boxes)


def test_conductor_under_substrate_fails():
    with pytest.raises(FieldError, match="above the substrate"):
        field.solve([Box("S", 0.0, 1.0, -1.0, 0.0)], substrate=0.0)


@pytest.mark.parametrize("arguments, message", [
    ({"fill": "middle"}, "gap fill"),
    ({"signal_width": 0.0}, "signal width"),
    ({"gap": math.inf}, "gap"),
])
def test_bad_cross_section_fails(arguments, message):
    values = {"signal_width": 20 * UM, "gap": 55 * UM, "ground_width": 25 * UM, **arguments}
    with pytest.raises(FieldError, match=message):
        field.coplanar(**values)

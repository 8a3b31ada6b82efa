# ============================================================================
# test_skrf_compare.py    plain CPW model against scikit-rf
# ============================================================================

import math

import pytest
from scipy.constants import mu_0
from scipy.special import ellipk

from venstrip.lines import conformal
from venstrip.lines.skrf_compare import compare, skrf_line

UM = 1e-6
WS, S = 20 * UM, 55 * UM
EPS_SI = 11.9
DEEP = 1.0
FREQUENCY = 24e9


@pytest.mark.parametrize("t", [None, 0.0])
def test_skrf_quasi_static_inductance(t):
    k = WS / (WS + 2 * S)
    hand = mu_0 / 4 * ellipk(1 - k * k) / ellipk(k * k)

    line = skrf_line(WS, S, t, EPS_SI, DEEP, FREQUENCY, False)
    assert line.L == pytest.approx(hand, rel=1e-3)
    assert line.Z0 == pytest.approx(math.sqrt(line.L / line.C), rel=1e-12)


def test_model_above_skrf_is_positive():
    result = compare(WS, S, 25 * UM, 0.0, EPS_SI, DEEP, FREQUENCY, 1e-10, False)
    finite = conformal.inductance(WS, S, 25 * UM, 0)
    infinite = conformal.inductance(WS, S, math.inf, 0)

    assert result.L_model > result.L_skrf
    assert result.L_difference == pytest.approx(finite / infinite - 1, abs=1e-5)
    assert result.Z0_model == pytest.approx(math.sqrt(result.L_model / 1e-10), rel=1e-12)


def test_model_below_skrf_is_negative():
    reference = skrf_line(WS, S, None, EPS_SI, DEEP, FREQUENCY, False)
    result = compare(WS, S, math.inf, 0.0, EPS_SI, DEEP, FREQUENCY, 4 * reference.C, False)

    assert result.L_difference == pytest.approx(0, abs=1e-5)
    assert result.Z0_difference == pytest.approx(-0.5, abs=1e-5)


@pytest.mark.parametrize("changes", [{"h": -1.0}, {"frequency": 0.0},
                                     {"c_per_m": 0.0}, {"t": -1 * UM}])
def test_bad_input(changes):
    arguments = {"ws": WS, "s": S, "wg": 25 * UM, "t": 3 * UM, "eps_r": EPS_SI, "h": DEEP,
                 "frequency": FREQUENCY, "c_per_m": 1e-10, "metal_backside": False}
    with pytest.raises(ValueError):
        compare(**{**arguments, **changes})


def test_gap_closed_by_widening_fails():
    # cpw_w204: Gupta's widening of a 140 um signal, 3 um thick, exceeds the
    # 7 um gap, and scikit-rf's impedance is not a number.
    with pytest.raises(ValueError, match="no finite Z0"):
        skrf_line(140 * UM, 7 * UM, 3 * UM, EPS_SI, DEEP, FREQUENCY, False)

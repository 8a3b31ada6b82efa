# ============================================================================
# test_conformal.py    conformal-mapping inductance of finite-ground CPW
# ============================================================================

import math

import pytest
from scipy.constants import epsilon_0, mu_0

from venstrip.lines import conformal

UM = 1e-6
LINE = {"ws": 20 * UM, "s": 55 * UM, "wg": 25 * UM, "t": 3 * UM}


def agm(x, y):
    for _ in range(40):
        x, y = (x + y) / 2, math.sqrt(x * y)
    return x


def inductance(**changes):
    return conformal.inductance(**{**LINE, **changes})


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------


def test_symmetric_modulus_gives_quarter_mu0():
    ws = 20 * UM
    s = ws / 2 * (math.sqrt(2) - 1)
    assert conformal.modulus(ws, s, math.inf) == pytest.approx(1 / math.sqrt(2), rel=1e-15)
    assert conformal.k_ratio(1 / math.sqrt(2)) == pytest.approx(1, rel=1e-14)
    assert conformal.inductance(ws, s, math.inf, 0) == pytest.approx(mu_0 / 4, rel=1e-14)


def test_finite_ground_against_agm():
    a, b, c = 10.0, 65.0, 90.0
    k = (a / b) * math.sqrt((1 - (b / c) ** 2) / (1 - (a / c) ** 2))
    ratio = agm(1, k) / agm(1, math.sqrt(1 - k * k))

    assert conformal.modulus(20 * UM, 55 * UM, 25 * UM) == pytest.approx(k, rel=1e-12)
    assert conformal.k_ratio(k) == pytest.approx(ratio, rel=1e-9)
    assert inductance() == pytest.approx(mu_0 / (4 * ratio + 2 * 3 / 55), rel=1e-6)


def test_thickness_term():
    added = conformal.air_capacitance(**LINE) - conformal.air_capacitance(**{**LINE, "t": 0})
    assert added == pytest.approx(2 * epsilon_0 * 3 / 55, rel=1e-9)


def test_half_space_factor():
    factor = conformal.half_space_factor(20 * UM, 55 * UM, 25 * UM)
    thin = conformal.air_capacitance(**{**LINE, "t": 0})
    assert 2 * epsilon_0 * factor == pytest.approx(thin, rel=1e-12)


def test_wide_ground_matches_infinite():
    assert inductance(wg=1e6) == pytest.approx(inductance(wg=math.inf), rel=1e-9)


# ----------------------------------------------------------------------------
# Senses
# ----------------------------------------------------------------------------
# Narrow grounds raise L. The finite-ground modulus lies below a/b, so less
# capacitance is left to the line.

SENSES = [("s",  20 * UM, 40 * UM,  +1),
          ("ws", 10 * UM, 30 * UM,  -1),
          ("t",   1 * UM,  3 * UM,  -1),
          ("wg", 10 * UM, math.inf, -1)]


SWAPPED = [(name, second, first, sense) for name, first, second, sense in SENSES]


@pytest.mark.parametrize("name, first, second, sense", SENSES + SWAPPED)
def test_sense(name, first, second, sense):
    change = inductance(**{name: second}) - inductance(**{name: first})
    assert math.copysign(1, change) == sense * math.copysign(1, second - first)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

BAD = [("ws", 0.0), ("ws", -1 * UM), ("ws", math.nan), ("ws", math.inf),
       ("s", 0.0), ("s", -1 * UM), ("s", math.nan), ("s", math.inf),
       ("wg", 0.0), ("wg", -1 * UM), ("wg", math.nan), ("wg", -math.inf),
       ("t", -1 * UM), ("t", math.nan), ("t", math.inf), ("t", "3e-6")]


@pytest.mark.parametrize("name, value", BAD)
def test_bad_input(name, value):
    with pytest.raises(ValueError, match=rf"\b{name} = "):
        inductance(**{name: value})


@pytest.mark.parametrize("k", [0.0, 1.0, 1.5, -0.5, math.nan])
def test_bad_modulus(k):
    with pytest.raises(ValueError, match="modulus k"):
        conformal.k_ratio(k)

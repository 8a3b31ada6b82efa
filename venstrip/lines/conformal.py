# ============================================================================
# conformal.py    finite-ground CPW inductance by conformal mapping
# ============================================================================
"""Quasi-TEM L per unit length of a coplanar line with finite grounds.

The finite-ground mapping is the conformal mapping named in the Finite
Ground Coplanar (FGC) Waveguide paper, section "Methods of Analysis". L is
taken from the air capacitance, because the substrate changes neither L nor
R (Quasi-TEM Model for Coplanar Waveguide on Silicon, section "Inductance
and Resistance"). The floating shield strips of a slow-wave line carry no
longitudinal current, so the same L holds for the slow-wave cells.

The thickness term is a first-order correction of this project and is not
taken from either paper. Each gap adds the parallel-plate capacitance of its
two sidewalls, epsilon_0 t / s."""

import math
from numbers import Real

from scipy.constants import epsilon_0, mu_0
from scipy.special import ellipkm1

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------


def _length(name, value, zero=False, infinite=False):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} = {value!r} must be a number in metres")
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise ValueError(f"{name} = {value!r} must be finite")
    if value < 0 or (value == 0 and not zero):
        limit = "zero or positive" if zero else "positive"
        raise ValueError(f"{name} = {value!r} must be {limit}")
    return float(value)


def _geometry(ws, s, wg):
    return (_length("signal width ws", ws),
            _length("gap s", s),
            _length("ground width wg", wg, infinite=True))


# ----------------------------------------------------------------------------
# Elliptic integrals
# ----------------------------------------------------------------------------


def modulus(ws, s, wg):
    ws, s, wg = _geometry(ws, s, wg)
    a = ws / 2
    b = a + s
    if math.isinf(wg):
        return a / b

    c = b + wg
    return (a / b) * math.sqrt((1 - (b / c) ** 2) / (1 - (a / c) ** 2))


def k_ratio(k):
    """K(k) / K(k') with k' = sqrt(1 - k^2)."""
    if isinstance(k, bool) or not isinstance(k, Real) or not 0 < k < 1:
        raise ValueError(f"modulus k = {k!r} must lie between 0 and 1")

    # Both integrals go through ellipkm1, which takes 1 - m. Forming k'^2 as
    # (1 - k)(1 + k) keeps the precision of K(k) as k approaches 1.
    complement = (1 - k) * (1 + k)
    return float(ellipkm1(complement) / ellipkm1(k * k))


# ----------------------------------------------------------------------------
# Line quantities
# ----------------------------------------------------------------------------


def air_capacitance(ws, s, wg, t):
    t = _length("thickness t", t, zero=True)
    return 4 * epsilon_0 * k_ratio(modulus(ws, s, wg)) + 2 * epsilon_0 * t / _length("gap s", s)


def inductance(ws, s, wg, t):
    return mu_0 * epsilon_0 / air_capacitance(ws, s, wg, t)


def half_space_factor(ws, s, wg):
    """A half space of permittivity eps on one side of the zero-thickness
    conductors holds eps * F per unit length."""
    return 2 * k_ratio(modulus(ws, s, wg))

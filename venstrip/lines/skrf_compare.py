# ============================================================================
# skrf_compare.py    plain CPW L and Z0 against scikit-rf
# ============================================================================
"""scikit-rf's CPW media has infinite grounds and corrects for thickness by
Gupta's effective width, while the model has finite grounds and its own
sidewall term. The two are expected to differ, and this module only reports
by how much. Relative differences are (model - skrf) / skrf, so a model
value above scikit-rf's is positive."""

import math
from dataclasses import dataclass
from numbers import Real

import numpy as np
import skrf
from scipy.constants import speed_of_light
from skrf.media import CPW

from venstrip.lines import conformal

# scikit-rf refuses a thickness without a resistivity. This one is small
# enough to keep the conductor loss out of view, and the loss is never read.
TINY_RESISTIVITY = 1e-30


@dataclass(frozen=True)
class SkrfLine:
    L: float
    C: float
    Z0: float
    eps_eff: float


@dataclass(frozen=True)
class Comparison:
    L_model: float
    L_skrf: float
    L_difference: float
    Z0_model: float
    Z0_skrf: float
    Z0_difference: float


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} = {value!r} must be a number")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be a positive finite number")
    return float(value)


# ----------------------------------------------------------------------------
# scikit-rf line
# ----------------------------------------------------------------------------


def skrf_line(ws, s, t, eps_r, h, frequency, metal_backside=False):
    ws = _positive("signal width ws", ws)
    s = _positive("gap s", s)
    h = _positive("substrate height h", h)
    frequency = _positive("frequency", frequency)
    if not isinstance(eps_r, Real) or not math.isfinite(eps_r) or eps_r < 1:
        raise ValueError(f"eps_r = {eps_r!r} must be a finite number of at least 1")
    if t is not None:
        t = _positive("thickness t", t) if t != 0 else None

    # The 'ads' mode skips scikit-rf's dispersion model, so z0 and eps_eff
    # are the quasi-static values at any frequency.
    with np.errstate(invalid="ignore"):
        media = CPW(frequency=skrf.Frequency(frequency, frequency, 1, unit="Hz"),
                    w=ws, s=s, h=h, t=t, ep_r=float(eps_r), tand=0,
                    rho=None if t is None else TINY_RESISTIVITY,
                    diel="frequencyinvariant", has_metal_backside=bool(metal_backside),
                    compatibility_mode="ads")
        impedance = float(np.real(np.squeeze(media.z0_characteristic)))
        eps_eff = float(np.real(np.squeeze(media.ep_reff_f)))
    if not (math.isfinite(impedance) and math.isfinite(eps_eff) and impedance > 0):
        # Gupta's widening of the signal can close the gap of a thick line.
        raise ValueError(f"scikit-rf gives no finite Z0 for a {ws * 1e6:g} um signal in a "
                         f"{s * 1e6:g} um gap at t = {0 if t is None else t * 1e6:g} um")

    # Lossless line
    velocity = speed_of_light / math.sqrt(eps_eff)
    return SkrfLine(L=impedance / velocity,
                    C=1 / (impedance * velocity),
                    Z0=impedance,
                    eps_eff=eps_eff)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------


def compare(ws, s, wg, t, eps_r, h, frequency, c_per_m, metal_backside=False):
    c_per_m = _positive("capacitance c_per_m", c_per_m)
    L_model = conformal.inductance(ws, s, wg, t)
    reference = skrf_line(ws, s, t, eps_r, h, frequency, metal_backside)
    Z0_model = math.sqrt(L_model / c_per_m)

    return Comparison(L_model=L_model,
                      L_skrf=reference.L,
                      L_difference=(L_model - reference.L) / reference.L,
                      Z0_model=Z0_model,
                      Z0_skrf=reference.Z0,
                      Z0_difference=(Z0_model - reference.Z0) / reference.Z0)

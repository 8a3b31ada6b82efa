# ============================================================================
# resistance.py    TopMetal2 series resistance over frequency and corner
# ============================================================================

import math
import os
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls
from scipy.special import ellipk

MU_0 = 4e-7 * math.pi
ZERO_CELSIUS = 273.15

# ----------------------------------------------------------------------------
# TopMetal2 process data
# ----------------------------------------------------------------------------
# Values are from the SG13G2 Process Specification. The thickness is given in
# Section 2.16, the sheet resistance, line-width delta and TC1 in Section 2.13,
# and the reference temperature in Attachment A (measurement condition A.af).

THICKNESS = 3.0e-6             # m
TC1 = 3800e-6                  # 1/K
REFERENCE_K = 300.0            # K

# corner    sheet (ohm/sq)    width delta (m)
CORNERS = {
    "wcs": (14.5e-3,          -340e-9),
    "typ": (11.0e-3,          -140e-9),
    "bcs": (7.5e-3,           +140e-9),
}

# ----------------------------------------------------------------------------
# Foster fit band
# ----------------------------------------------------------------------------

FIT_START = 10e6               # Hz
FIT_STOP = 60e9                # Hz
FIT_POINTS = 241
POLE_GRID = 31                 # candidate ends of the pole span
POLE_REACH = 4                 # highest pole up to this many times the top frequency


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be finite and positive")
    return value


def finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} must be finite")
    return value


def frequency_array(frequency):
    values = np.asarray(frequency, dtype=float)
    if values.size == 0:
        raise ValueError("the frequency list is empty")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("every frequency must be finite and positive")
    return values


def drawn(width, width_delta, name):
    """Width after the process delta, which must leave metal."""
    width = positive(width, name) + finite(width_delta, "width delta")
    if width <= 0:
        raise ValueError(f"{name} vanishes with a width delta of {width_delta!r} m")
    return width


# ----------------------------------------------------------------------------
# Corners and temperature
# ----------------------------------------------------------------------------

def corner_data(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown resistor corner {corner!r}, expected one of "
                         f"{', '.join(sorted(CORNERS))}")
    return CORNERS[corner]


def sheet_resistance(corner, temp_c):
    """TopMetal2 sheet resistance in ohm/sq at the corner and temperature."""
    sheet, _ = corner_data(corner)
    rise = finite(temp_c, "temperature") + ZERO_CELSIUS - REFERENCE_K
    return sheet * (1 + TC1 * rise)


def width_delta(corner):
    """Change of the drawn width of each conductor at the corner, m."""
    return corner_data(corner)[1]


def signoff_corner(environ=None):
    """Resistor corner and temperature of a signoff run, from its environment."""
    environ = os.environ if environ is None else environ
    corner, temp = environ.get("SIGNOFF_RES"), environ.get("SIGNOFF_TEMP")
    if corner is None or temp is None:
        raise ValueError("SIGNOFF_RES and SIGNOFF_TEMP must be set")
    corner_data(corner)
    try:
        temp_c = float(temp)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP = {temp!r} is not a number") from None
    return corner, finite(temp_c, "SIGNOFF_TEMP")


# ----------------------------------------------------------------------------
# Skin effect
# ----------------------------------------------------------------------------

def skin_depth(frequency, sheet):
    rho = positive(sheet, "sheet resistance") * THICKNESS
    return np.sqrt(rho / (math.pi * frequency_array(frequency) * MU_0))


def surface_resistance(frequency, sheet):
    rho = positive(sheet, "sheet resistance") * THICKNESS
    return rho / skin_depth(frequency, sheet)


# ----------------------------------------------------------------------------
# DC and high-frequency resistance
# ----------------------------------------------------------------------------

def dc_resistance(ws, wg, sheet, width_delta):
    """Signal in series with the two grounds in parallel, ohm/m."""
    sheet = positive(sheet, "sheet resistance")
    signal = drawn(ws, width_delta, "signal width")
    ground = drawn(wg, width_delta, "ground width")
    return sheet / signal + sheet / (2 * ground)


def hf_resistance(frequency, ws, s, sheet, width_delta):
    """Conductor loss of CPW with infinite grounds, ohm/m, skin effect only.

    Owyang and Wheeler closed form. Grounds narrower than about twice the
    signal raise the real loss (Finite Ground Coplanar Waveguide paper,
    FGC Waveguide Propagation Characteristics), and this form leaves that out.
    """
    half = drawn(ws, width_delta, "signal width") / 2
    gap = positive(s, "gap") - finite(width_delta, "width delta")
    if gap <= 0:
        raise ValueError(f"gap closes with a width delta of {width_delta!r} m")
    outer = half + gap
    k = half / outer

    def edge(length):
        argument = 4 * math.pi * length * (1 - k) / (THICKNESS * (1 + k))
        return (math.pi + math.log(argument)) / length

    scale = 1 / (8 * ellipk(k * k) ** 2 * (1 - k * k))
    return surface_resistance(frequency, sheet) * scale * (edge(half) + edge(outer))


# ----------------------------------------------------------------------------
# Internal impedance
# ----------------------------------------------------------------------------

def crossover(ws, s, wg, sheet, width_delta):
    """Corner f_c of Z_int where the DC and skin-effect asymptotes meet."""
    r_dc = dc_resistance(ws, wg, sheet, width_delta)
    slope = float(hf_resistance(1.0, ws, s, sheet, width_delta))
    return r_dc ** 2 / (2 * slope ** 2)


def internal_impedance(frequency, ws, s, wg, sheet, width_delta):
    """Z_int = R_dc sqrt(1 + j f / f_c) per unit length, complex ohm/m."""
    scalar = np.ndim(frequency) == 0
    values = frequency_array(frequency)
    r_dc = dc_resistance(ws, wg, sheet, width_delta)
    corner = crossover(ws, s, wg, sheet, width_delta)
    impedance = r_dc * np.sqrt(1 + 1j * values / corner)
    return complex(impedance) if scalar else impedance


# ----------------------------------------------------------------------------
# Foster network
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class FosterFit:
    r0: float
    l0: float
    branches: list             # (r_k, l_k), R_k in parallel with L_k
    error: float = math.nan

    def impedance(self, frequency):
        scalar = np.ndim(frequency) == 0
        omega = 2 * math.pi * frequency_array(frequency)
        impedance = self.r0 + 1j * omega * self.l0
        for resistance, inductance in self.branches:
            if resistance > 0 and inductance > 0:
                reactance = 1j * omega * inductance
                impedance = impedance + resistance * reactance / (resistance + reactance)
        return complex(impedance) if scalar else impedance


def fit_frequencies():
    return np.geomspace(FIT_START, FIT_STOP, FIT_POINTS)


def pole_columns(omega, poles, negative=False):
    """Columns of R0, L0 and each L_k, with R_k = pole * L_k, and with NEGATIVE
    a last column of -L0."""
    columns = [np.ones_like(omega, dtype=complex), 1j * omega]
    columns += [1j * omega * pole / (pole + 1j * omega) for pole in poles]
    if negative:
        columns.append(-1j * omega)
    return np.stack(columns, axis=1)


def fit_foster(frequencies, z_int, branches=4, negative_inductance=False):
    """R0 + j w L0 plus R_k parallel L_k fitted to z_int, every element >= 0.

    With NEGATIVE_INDUCTANCE, L0 may be below zero. The strips' eddy currents
    lower the line's inductance, and a resistance that rises as f^2 in the
    band needs R-L branches whose inductance L0 then takes back; the ladder
    adds L0 to the line's inductance, which stays positive.
    """
    values = frequency_array(frequencies).ravel()
    target = np.asarray(z_int, dtype=complex).ravel()
    if target.shape != values.shape:
        raise ValueError(f"{target.size} impedances for {values.size} frequencies")
    if not np.all(np.isfinite(target)) or np.any(target == 0):
        raise ValueError("every impedance must be finite and non-zero")
    if isinstance(branches, bool) or not isinstance(branches, int) or branches < 1:
        raise ValueError(f"branches = {branches!r} must be a positive integer")

    # rows scaled by 1/|Z|
    omega = 2 * math.pi * values
    weight = 1 / np.abs(target)
    row_weight = np.concatenate([weight, weight])[:, None]
    right = np.concatenate([target.real * weight, target.imag * weight])

    # The poles stay log-spaced, but the ends of their span are chosen from a
    # grid, because the knee of Z_int moves by a decade between corners and
    # cross-sections. Every trial is still a linear fit.
    grid = 2 * math.pi * np.geomspace(values.min(), POLE_REACH * values.max(), POLE_GRID)
    best = None
    for index, lowest in enumerate(grid):
        for highest in grid[index:]:
            poles = np.geomspace(lowest, highest, branches)
            matrix = pole_columns(omega, poles, negative_inductance)
            solution, _ = nnls(np.vstack([matrix.real, matrix.imag]) * row_weight, right)
            error = np.max(np.abs(matrix @ solution - target) * weight)
            if best is None or error < best[0]:
                best = (error, poles, solution)

    error, poles, solution = best
    l0 = solution[1] - (solution[-1] if negative_inductance else 0.0)
    return FosterFit(float(solution[0]), float(l0),
                     [(float(pole * inductance), float(inductance))
                      for pole, inductance in zip(poles, solution[2:2 + branches])],
                     float(error))

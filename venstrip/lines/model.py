# ============================================================================
# model.py    RLGC per unit length of a line cross-section
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.constants import c as LIGHT, epsilon_0

from venstrip.lines import conformal, resistance

# ----------------------------------------------------------------------------
# Substrate and oxide
# ----------------------------------------------------------------------------
# The SG13G2 Process Specification (Section 2.13) gives 50 ohm cm for the
# substrate. It gives no loss tangent for the back-end oxide, so 1e-3 is
# assumed, a usual figure for deposited SiO2 at tens of GHz. The oxide loss
# is a resistor in series with each oxide capacitance, set for that tangent
# at 24 GHz. A resistor in parallel would give the same loss there but leak
# at DC, which on a bias net moves the operating point.

SILICON_PERMITTIVITY = 11.9
SILICON_CONDUCTIVITY = 1 / 0.50          # S/m, from 50 ohm cm
OXIDE_LOSS_TANGENT = 1e-3
LOSS_FREQUENCY = 24e9
LADDER_FREQUENCY = 40e9                  # sections at most 1/40 of a wavelength here
SECTIONS_PER_WAVELENGTH = 40


@dataclass(frozen=True)
class Geometry:
    """Drawn cross-section in metres."""
    signal_width: float
    gap: float
    ground_width: float
    thickness: float = resistance.THICKNESS


@dataclass(frozen=True)
class Capacitance:
    """Per unit length, F/m, with the floating strips eliminated."""
    signal_ground: float
    signal_substrate: float
    ground_substrate: float


@dataclass(frozen=True)
class Line:
    geometry: Geometry
    capacitance: Capacitance
    sheet: float                         # ohm/sq at the corner and temperature
    width_delta: float                   # m, on every conductor
    strips: object = None                # strips.StripLoss of a slow-wave line, or None

    @classmethod
    def at_corner(cls, geometry, capacitance, corner, temp_c, strips=None):
        return cls(geometry, capacitance, resistance.sheet_resistance(corner, temp_c),
                   resistance.width_delta(corner), strips)

    def without_strip_loss(self):
        return replace(self, strips=None)

    # ------------------------------------------------------------------------
    # Series branch
    # ------------------------------------------------------------------------

    @property
    def inductance(self):
        g = self.geometry
        return conformal.inductance(g.signal_width, g.gap, g.ground_width, g.thickness)

    def conductor(self, frequency):
        """Internal impedance of the TopMetal2 signal and grounds, ohm/m."""
        g = self.geometry
        return resistance.internal_impedance(frequency, g.signal_width, g.gap, g.ground_width,
                                             self.sheet, self.width_delta)

    def internal(self, frequency):
        """The conductors' internal impedance plus the strip loss, ohm/m."""
        own = self.conductor(frequency)
        if self.strips is None:
            return own
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        z0 = np.sqrt((1j * omega * self.inductance + own) / self.shunt(frequency))
        return own + self.strips.impedance(frequency, z0)

    def series(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 1j * omega * self.inductance + self.internal(frequency)

    # ------------------------------------------------------------------------
    # Shunt branch
    # ------------------------------------------------------------------------

    @property
    def silicon(self):
        """(capacitance, conductance) per unit length of the silicon branch."""
        g = self.geometry
        factor = conformal.half_space_factor(g.signal_width, g.gap, g.ground_width)
        return SILICON_PERMITTIVITY * epsilon_0 * factor, SILICON_CONDUCTIVITY * factor

    def shunt(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        c = self.capacitance
        silicon_c, silicon_g = self.silicon

        def oxide(farad):
            if farad == 0:
                return np.zeros_like(omega, dtype=complex)
            return 1 / (1 / (1j * omega * farad) + oxide_resistance(farad))

        if c.signal_substrate <= 0 or c.ground_substrate <= 0:
            return oxide(c.signal_ground)
        chain = 1 / (1 / oxide(c.signal_substrate) + 1 / (silicon_g + 1j * omega * silicon_c)
                     + 1 / oxide(c.ground_substrate))
        return oxide(c.signal_ground) + chain

    # ------------------------------------------------------------------------
    # Line figures
    # ------------------------------------------------------------------------

    def gamma(self, frequency):
        return np.sqrt(self.series(frequency) * self.shunt(frequency))

    def impedance(self, frequency):
        return np.sqrt(self.series(frequency) / self.shunt(frequency))

    def figures(self, frequency):
        return line_figures(self.gamma(frequency), self.impedance(frequency), frequency)

    def abcd(self, frequency, length):
        """ABCD matrix of LENGTH metres of line, shape (..., 2, 2)."""
        theta = self.gamma(frequency) * length
        z0 = self.impedance(frequency)
        return np.stack([np.stack([np.cosh(theta), z0 * np.sinh(theta)], -1),
                         np.stack([np.sinh(theta) / z0, np.cosh(theta)], -1)], -2)

    def sections(self, length):
        """Ladder sections for LENGTH metres, each at most 1/40 wavelength at 40 GHz."""
        c = self.capacitance
        low = c.signal_ground
        if c.signal_substrate > 0 and c.ground_substrate > 0:
            low += 1 / (1 / c.signal_substrate + 1 / c.ground_substrate)
        eps_eff = LIGHT ** 2 * self.inductance * low
        wavelength = LIGHT / (LADDER_FREQUENCY * math.sqrt(eps_eff))
        return max(1, math.ceil(length * SECTIONS_PER_WAVELENGTH / wavelength))


def oxide_resistance(farad):
    """Series resistance of an oxide capacitance for its loss tangent at 24 GHz."""
    if not farad > 0:
        raise ValueError(f"oxide capacitance {farad!r} F must be positive")
    return OXIDE_LOSS_TANGENT / (2 * math.pi * LOSS_FREQUENCY * farad)


def line_figures(gamma, impedance, frequency):
    """Z0, eps_eff, vp/c, alpha and Q = beta / (2 alpha) from gamma per metre."""
    alpha, beta = gamma.real, gamma.imag
    omega = 2 * math.pi * frequency
    return {"z0_ohm": float(impedance.real),
            "eps_eff": float((beta * LIGHT / omega) ** 2),
            "vp_ratio": float(omega / (beta * LIGHT)),
            "alpha_db_per_mm": float(alpha * 20 / math.log(10) / 1000),
            "q": float(beta / (2 * alpha))}

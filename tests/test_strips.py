# ============================================================================
# test_strips.py    loss of the floating shield strips
# ============================================================================

import math

import numpy as np
import pytest
from scipy.constants import epsilon_0, mu_0
from scipy.interpolate import RegularGridInterpolator

from conftest import ROOT
from venstrip.lines import field, itf, ladder, library, model, resistance, strips
from venstrip.lines.strips import Shield, StripError

UM = 1e-6
DESIGN = ROOT / "design" / "rflib.toml"
TABLE = ROOT / "design" / "line_capacitance.toml"

# Metal5 of the kit's ITF: 0.49 um at 0.088 ohm/sq.
METAL5_SIGMA = 1 / (0.088 * 0.49e-6)          # 2.319e7 S/m
OMEGA = 2 * math.pi * 24e9                     # 1.508e11 1/s
FIELD = 1e4                                     # A/m, peak


@pytest.fixture(scope="module")
def stack():
    return itf.read()


@pytest.fixture(scope="module")
def w180_metal5(stack):
    return strips.strip_loss(20 * UM, 55 * UM, 25 * UM, Shield("Metal5", 1 * UM, 3 * UM), stack)


@pytest.fixture(scope="module")
def w180_line():
    """swcpw_w180 at tt with its strip loss, from the library."""
    _, _, geometry = library.design_cell("swcpw_w180_l250", DESIGN)
    entry = library.section("swcpw_w180_l250", TABLE)
    loss = library.strip_loss("swcpw_w180_l250", DESIGN)
    return model.Line.at_corner(geometry, library.capacitance(entry), "typ", 27.0, loss)


# ----------------------------------------------------------------------------
# Eddy current of one strip against hand evaluations
# ----------------------------------------------------------------------------

def test_normal_field_eddy_loss_by_hand():
    # Below the skin-depth limit, J = sigma omega mu0 H y across SL, so the
    # loss per metre of strip is sigma omega^2 mu0^2 H^2 t SL^3 / 24:
    # 2.319e7 * 2.274e22 * 1.579e-12 * 1e8 * 0.49e-6 * 1e-18 / 24 = 1.70 W/m.
    hand = METAL5_SIGMA * OMEGA ** 2 * mu_0 ** 2 * FIELD ** 2 * 0.49e-6 * (1e-6) ** 3 / 24
    assert hand == pytest.approx(1.70, rel=3e-3)
    power = strips.normal_power(24e9, 1 * UM, 0.49 * UM, METAL5_SIGMA, 4 * UM)[0] * FIELD ** 2
    assert power.real == pytest.approx(hand, rel=0.10)
    assert power.imag < 0                       # the strip pushes flux out


def test_axial_field_eddy_loss_by_hand():
    # The currents circle in the SL by t section; below the skin-depth limit
    # the loss is sigma omega^2 mu0^2 H^2 J / 8, with J the torsion constant
    # of the rectangle, a b^3 (1/3 - 0.21 (b/a)(1 - b^4 / 12 a^4)):
    # 1e-6 * 1.176e-19 * 0.2309 = 2.716e-26 m^4, so 8.327e25 * 2.716e-26 / 8
    # = 0.283 W/m.
    a, b = 1e-6, 0.49e-6
    torsion = a * b ** 3 * (1 / 3 - 0.21 * (b / a) * (1 - b ** 4 / (12 * a ** 4)))
    hand = METAL5_SIGMA * OMEGA ** 2 * mu_0 ** 2 * FIELD ** 2 * torsion / 8
    assert hand == pytest.approx(0.283, rel=3e-3)
    power = strips.axial_power(24e9, a, b, METAL5_SIGMA)[0] * FIELD ** 2
    assert power.real == pytest.approx(hand, rel=0.10)


def test_axial_field_skin_limit_by_hand():
    # A 20 by 10 um bar at 100 GHz, 30 skin depths thick: the loss tends to
    # R_s H^2 / 2 over the perimeter.
    sigma = 1 / (0.018 * 2e-6)
    depth = 1 / math.sqrt(math.pi * 100e9 * mu_0 * sigma)
    hand = 0.5 / (sigma * depth) * 2 * (20e-6 + 10e-6)
    power = strips.axial_power(100e9, 20e-6, 10e-6, sigma, orders=400)[0]
    assert power.real == pytest.approx(hand, rel=0.10)


def test_lone_strip_is_the_wide_pitch_limit():
    lone = strips.normal_power(24e9, 1 * UM, 0.49 * UM, METAL5_SIGMA)[0]
    far = strips.normal_power(24e9, 1 * UM, 0.49 * UM, METAL5_SIGMA, 400 * UM)[0]
    assert far.real == pytest.approx(lone.real, rel=1e-3)


def test_neighbours_raise_the_loss_of_a_screening_strip():
    # A row of strips keeps the mean normal flux through its plane, so a
    # strip that pushes flux out of itself crowds it at its edges, and loses
    # more than a lone strip. Below the skin-depth limit the row changes
    # nothing.
    sigma = 1 / (0.018 * 2e-6)
    near = strips.normal_power(24e9, 2 * UM, 2 * UM, sigma, 3.64 * UM)[0]
    lone = strips.normal_power(24e9, 2 * UM, 2 * UM, sigma)[0]
    assert near.real > lone.real
    near = strips.normal_power(10e6, 2 * UM, 2 * UM, sigma, 3.64 * UM)[0]
    lone = strips.normal_power(10e6, 2 * UM, 2 * UM, sigma)[0]
    assert near.real == pytest.approx(lone.real, rel=1e-3)


# ----------------------------------------------------------------------------
# Charging current against I^2 R by hand
# ----------------------------------------------------------------------------

def test_charging_loss_by_hand():
    # +q at x = 0 and -q at x = 50 um, per metre of line for 1 V: a strip of
    # pitch p carries I = omega q p over 50 um of SL t section.
    q, pitch, sl, t, sigma = 2e-11, 4e-6, 1e-6, 0.49e-6, METAL5_SIGMA
    factor = strips.charging_factor([0.0, 50e-6], [q, -q], pitch, sigma, sl, t)
    current = OMEGA * q * pitch
    strip_r = 50e-6 / (sigma * sl * t)
    per_strip = 0.5 * current ** 2 * strip_r
    assert 0.5 * OMEGA ** 2 * factor == pytest.approx(per_strip / pitch, rel=1e-12)


def test_charging_loss_in_both_orders():
    # The same charges mirrored give the same loss.
    x = [0.0, 10e-6, 30e-6, 60e-6]
    charge = [3e-11, -1e-11, -4e-11, 2e-11]
    one = strips.charging_factor(x, charge, 4e-6, METAL5_SIGMA, 1e-6, 0.49e-6)
    mirrored = strips.charging_factor([60e-6 - v for v in reversed(x)], list(reversed(charge)),
                                      4e-6, METAL5_SIGMA, 1e-6, 0.49e-6)
    assert one == pytest.approx(mirrored, rel=1e-12)


def test_net_charge_limit():
    # A floating sheet may hold 1e-6 of its largest charge per node; two
    # nodes allow 2e-6.
    x = [0.0, 50e-6]
    inside = [1e-11, -1e-11 * (1 - 1.9e-6)]
    past = [1e-11, -1e-11 * (1 - 2.1e-6)]
    assert strips.charging_factor(x, inside, 4e-6, METAL5_SIGMA, 1e-6, 0.49e-6) > 0
    with pytest.raises(StripError, match="net charge"):
        strips.charging_factor(x, past, 4e-6, METAL5_SIGMA, 1e-6, 0.49e-6)


def test_pitch_just_over_the_strip_length():
    assert strips.normal_power(24e9, 2e-6, 0.49e-6, METAL5_SIGMA, 2.01e-6)[0].real > 0
    with pytest.raises(StripError, match="must exceed"):
        strips.normal_power(24e9, 2e-6, 0.49e-6, METAL5_SIGMA, 2e-6)


@pytest.mark.parametrize("x, charge, message", [
    ([0.0, 1e-6], [1e-11, -0.5e-11], "net charge"),
    ([0.0, 1e-6], [0.0, 0.0], "no charge"),
    ([1e-6, 0.0], [1e-11, -1e-11], "rise"),
    ([0.0], [0.0], "at least two"),
    ([0.0, 1e-6, 2e-6], [1e-11, -1e-11], "one charge per position"),
    ([0.0, math.nan], [1e-11, -1e-11], "finite"),
])
def test_garbled_charge_fails(x, charge, message):
    with pytest.raises(StripError, match=message):
        strips.charging_factor(x, charge, 4e-6, METAL5_SIGMA, 1e-6, 0.49e-6)


# ----------------------------------------------------------------------------
# Fields of the cross-section
# ----------------------------------------------------------------------------

def test_magnetic_field_carries_one_ampere():
    # Ampere's law around the signal: the line integral of H = E rotated,
    # scaled by eps0 / C_air, is the flux of E out of the loop times that
    # scale, which is 1 A for 1 A on the line.
    signal, gap, ground = 20 * UM, 55 * UM, 25 * UM
    boxes, _ = field.coplanar_section(signal, gap, ground, itf.read(), "TopMetal2")
    vacuum = field.solve(boxes)
    ex, ez = vacuum.field("S")
    scale = epsilon_0 / vacuum.pair("S", "VSS")
    half, low, high = 20 * UM, 4 * UM, 20 * UM
    x = vacuum.x[(vacuum.x >= -half) & (vacuum.x <= half)]
    z = vacuum.z[(vacuum.z >= low) & (vacuum.z <= high)]

    def sample(values, xs, zs):
        return RegularGridInterpolator((vacuum.z, vacuum.x), values)(np.column_stack([zs, xs]))

    top = np.trapezoid(sample(ez, x, np.full_like(x, high)), x)
    bottom = np.trapezoid(sample(ez, x, np.full_like(x, low)), x)
    right = np.trapezoid(sample(ex, np.full_like(z, half), z), z)
    left = np.trapezoid(sample(ex, np.full_like(z, -half), z), z)
    ampere = scale * (top - bottom + right - left)
    assert ampere == pytest.approx(1.0, rel=0.02)


def test_strip_sheet_floats_between_the_grounds_and_the_signal(w180_metal5):
    assert 0 < w180_metal5.floating < 1
    assert w180_metal5.charging > 0
    assert w180_metal5.axial_field > 0 and w180_metal5.normal_field > 0


def test_strips_nearer_the_signal_see_more_field(stack, w180_metal5):
    upper = strips.strip_loss(20 * UM, 55 * UM, 25 * UM, Shield("TopMetal1", 2 * UM, 2 * UM),
                              stack)
    assert upper.axial_field > w180_metal5.axial_field
    assert upper.normal_field > w180_metal5.normal_field


# ----------------------------------------------------------------------------
# Line loss
# ----------------------------------------------------------------------------

def test_loss_grows_with_strip_length_at_fixed_coverage(w180_metal5):
    # At a quarter coverage the charging and axial parts stay, and the
    # normal part grows as SL^2.
    resistances = []
    for length in (1, 2, 4):
        shield = Shield("Metal5", length * UM, 3 * length * UM)
        loss = strips.StripLoss(shield, w180_metal5.conductor, w180_metal5.axial_field,
                                w180_metal5.normal_field, w180_metal5.charging,
                                w180_metal5.floating)
        resistances.append(loss.impedance(24e9, 100.0).real)
    assert resistances[0] < resistances[1] < resistances[2]


def test_strip_loss_lowers_q(w180_line):
    assert w180_line.figures(24e9)["q"] < w180_line.without_strip_loss().figures(24e9)["q"]
    assert library.strip_loss("cpw_w180_l250", DESIGN) is None


def test_strip_loss_is_in_the_fit(w180_line):
    fit = ladder.fit(w180_line)
    target = w180_line.internal(24e9)
    assert fit.impedance(24e9).real == pytest.approx(target.real, rel=0.02)
    assert fit.error < 0.01


def test_strip_layer_missing_from_the_itf_fails(stack):
    with pytest.raises(itf.ItfError, match="no conductor 'Metal9'"):
        strips.strip_loss(20 * UM, 55 * UM, 25 * UM, Shield("Metal9", 1 * UM, 3 * UM), stack)


def test_strip_layer_above_the_line_fails(stack):
    with pytest.raises(StripError, match="not below the line"):
        strips.strip_loss(20 * UM, 55 * UM, 25 * UM, Shield("TopMetal2", 2 * UM, 2 * UM), stack)


@pytest.mark.parametrize("call, message", [
    (lambda: strips.normal_power(24e9, 2e-6, 0.49e-6, METAL5_SIGMA, 1.5e-6), "must exceed"),
    (lambda: strips.normal_power(24e9, -1e-6, 0.49e-6, METAL5_SIGMA), "strip length"),
    (lambda: strips.axial_power([], 1e-6, 0.49e-6, METAL5_SIGMA), "frequency"),
    (lambda: strips.axial_power(24e9, 1e-6, 0.49e-6, math.inf), "conductivity"),
])
def test_bad_strip_input_fails(call, message):
    with pytest.raises(StripError, match=message):
        call()


# ----------------------------------------------------------------------------
# Foster fit with a negative L0
# ----------------------------------------------------------------------------

def test_fit_takes_back_inductance():
    # A shorted secondary, k = 1 nH/m and R = 20 ohm/m, seen from the line:
    # -j w k plus k in parallel with R. Only a negative L0 fits it.
    f = resistance.fit_frequencies()
    omega = 2 * math.pi * f
    k, r = 1e-9, 20.0
    target = 50.0 + (omega * k) ** 2 / (r + 1j * omega * k)
    fit = resistance.fit_foster(f, target, 4, negative_inductance=True)
    assert fit.error < 0.01
    assert fit.l0 == pytest.approx(-k, rel=0.05)
    plain = resistance.fit_foster(f, target, 4)
    assert plain.l0 >= 0 and plain.error > fit.error

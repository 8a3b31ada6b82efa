# ============================================================================
# test_resistance.py    TopMetal2 resistance, corners and Foster fit
# ============================================================================

import math

import numpy as np
import pytest

from venstrip.lines import resistance
from venstrip.lines.resistance import (FosterFit, dc_resistance, fit_foster, fit_frequencies,
                                       hf_resistance, internal_impedance, sheet_resistance,
                                       signoff_corner, skin_depth, surface_resistance,
                                       width_delta)

UM = 1e-6
SECTIONS = [(28, 21, 10), (20, 55, 25), (35, 7.5, 20)]      # ws, s, wg in um


def typ_line(ws, s, wg, temp_c=27):
    return (ws * UM, s * UM, wg * UM, sheet_resistance("typ", temp_c), width_delta("typ"))


def agm(x, y):
    while abs(x - y) > 1e-15 * x:
        x, y = (x + y) / 2, math.sqrt(x * y)
    return x


# ----------------------------------------------------------------------------
# Skin effect
# ----------------------------------------------------------------------------

def test_skin_depth_of_topmetal2():
    assert skin_depth(24e9, 11e-3) == pytest.approx(0.590 * UM, rel=5e-3)


def test_skin_depth_of_bulk_aluminium():
    assert skin_depth(24e9, 2.65e-8 / 3e-6) == pytest.approx(0.53 * UM, rel=1e-2)


def test_surface_resistance_is_rho_over_depth():
    assert surface_resistance(24e9, 11e-3) == pytest.approx(3.3e-8 / (0.5902 * UM), rel=1e-3)


# ----------------------------------------------------------------------------
# DC resistance
# ----------------------------------------------------------------------------

def test_dc_resistance_of_a_250um_line():
    sheet = 11e-3 * (1 + 3800e-6 * 0.15)
    expected = sheet * 250 / 19.86 + sheet * 250 / (2 * 24.86)

    ohm_per_m = dc_resistance(20 * UM, 25 * UM, sheet_resistance("typ", 27),
                              width_delta("typ"))
    assert ohm_per_m * 250 * UM == pytest.approx(expected, rel=1e-9)


def test_width_removed_by_delta_fails():
    with pytest.raises(ValueError, match="vanishes"):
        dc_resistance(0.14 * UM, 25 * UM, 11e-3, width_delta("typ"))


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, sheet, delta", [("wcs", 14.5e-3, -340e-9),
                                                  ("typ", 11e-3, -140e-9),
                                                  ("bcs", 7.5e-3, 140e-9)])
def test_corner_table_at_300k(corner, sheet, delta):
    assert sheet_resistance(corner, 26.85) == sheet
    assert width_delta(corner) == delta


@pytest.mark.parametrize("frequency", [0, 24e9])
def test_corners_order_loss(frequency):
    def loss(sheet_corner, delta_corner):
        sheet, delta = sheet_resistance(sheet_corner, 27), width_delta(delta_corner)
        if frequency == 0:
            return dc_resistance(20 * UM, 25 * UM, sheet, delta)
        return internal_impedance(frequency, 20 * UM, 55 * UM, 25 * UM, sheet, delta).real

    assert loss("wcs", "wcs") > loss("typ", "typ") > loss("bcs", "bcs")
    assert loss("wcs", "typ") > loss("typ", "typ") > loss("bcs", "typ")
    assert loss("typ", "wcs") > loss("typ", "typ") > loss("typ", "bcs")


def test_hot_above_cold():
    hot, cold = sheet_resistance("typ", 85), sheet_resistance("typ", -40)
    assert hot == pytest.approx(11e-3 * (1 + 3800e-6 * 58.15), rel=1e-12)
    assert cold == pytest.approx(11e-3 * (1 - 3800e-6 * 66.85), rel=1e-12)
    assert hot > cold


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="nocorner"):
        sheet_resistance("nocorner", 27)
    with pytest.raises(ValueError, match="nocorner"):
        width_delta("nocorner")


def test_signoff_corner_from_environment():
    assert signoff_corner({"SIGNOFF_RES": "wcs", "SIGNOFF_TEMP": "85"}) == ("wcs", 85.0)
    for environ in ({"SIGNOFF_RES": "wcs"}, {"SIGNOFF_RES": "nocorner", "SIGNOFF_TEMP": "27"},
                    {"SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "hot"}):
        with pytest.raises(ValueError):
            signoff_corner(environ)


# ----------------------------------------------------------------------------
# High-frequency resistance
# ----------------------------------------------------------------------------

def test_hf_resistance_by_hand():
    a = 9.93 * UM
    b = 65.07 * UM
    k = a / b
    elliptic = math.pi / (2 * agm(1, math.sqrt(1 - k * k)))
    rs = math.sqrt(math.pi * 24e9 * 4e-7 * math.pi * 11e-3 * 3e-6)
    bracket = ((math.pi + math.log(4 * math.pi * a * (1 - k) / (3 * UM * (1 + k)))) / a
               + (math.pi + math.log(4 * math.pi * b * (1 - k) / (3 * UM * (1 + k)))) / b)
    expected = rs / (8 * elliptic ** 2 * (1 - k * k)) * bracket

    r_hf = hf_resistance(24e9, 20 * UM, 55 * UM, 11e-3, -140e-9)
    assert r_hf == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Internal impedance
# ----------------------------------------------------------------------------
# With x = f / f_c, Z / R_dc = 1 + j x/2 + x^2/8 to second order, and at high
# frequency Re Z / R_hf = 1 + 1/(2x) with Im Z / Re Z = 1 - 1/x. The knee f_c
# is above 0.8 GHz for these lines, so x^2/8 stays under 2e-5 at 10 MHz.

def knee(ws, s, wg, sheet, delta):
    r_dc = dc_resistance(ws, wg, sheet, delta)
    r_hf = hf_resistance(24e9, ws, s, sheet, delta)
    return r_dc ** 2 * 24e9 / (2 * r_hf ** 2)


@pytest.mark.parametrize("section", SECTIONS)
def test_internal_impedance_at_low_frequency(section):
    ws, s, wg, sheet, delta = typ_line(*section)
    r_dc = dc_resistance(ws, wg, sheet, delta)
    z = internal_impedance(10e6, ws, s, wg, sheet, delta)

    assert isinstance(z, complex)
    assert z.real == pytest.approx(r_dc, rel=1e-4)
    assert z.imag == pytest.approx(r_dc * 10e6 / (2 * knee(ws, s, wg, sheet, delta)), rel=1e-4)


@pytest.mark.parametrize("section", SECTIONS)
def test_internal_impedance_at_high_frequency(section):
    ws, s, wg, sheet, delta = typ_line(*section)
    x = 60e9 / knee(ws, s, wg, sheet, delta)
    z = internal_impedance(60e9, ws, s, wg, sheet, delta)

    r_hf = hf_resistance(60e9, ws, s, sheet, delta)
    assert z.real / r_hf == pytest.approx(1 + 1 / (2 * x), abs=1e-3)
    assert z.imag / z.real == pytest.approx(1 - 1 / x, abs=2e-3)


def test_internal_impedance_within_one_percent_at_60ghz():
    ws, s, wg, sheet, delta = typ_line(35, 7.5, 20)
    z = internal_impedance(60e9, ws, s, wg, sheet, delta)
    assert z.real == pytest.approx(hf_resistance(60e9, ws, s, sheet, delta), rel=1e-2)


@pytest.mark.parametrize("section", SECTIONS)
def test_internal_resistance_rises(section):
    z = internal_impedance(fit_frequencies(), *typ_line(*section))
    assert np.all(np.diff(z.real) > 0)


# ----------------------------------------------------------------------------
# Foster fit
# ----------------------------------------------------------------------------

def test_fit_band():
    frequencies = fit_frequencies()
    assert (frequencies[0], frequencies[-1]) == pytest.approx((10e6, 60e9))
    assert len(frequencies) == resistance.FIT_POINTS


def test_foster_network_by_hand():
    network = FosterFit(1.0, 1e-9, [(2.0, 1e-9)])
    assert network.impedance(1e9 / (2 * math.pi)) == pytest.approx(1.4 + 1.8j, rel=1e-12)


@pytest.mark.parametrize("section", SECTIONS)
def test_foster_fit_of_each_section(section):
    ws, s, wg, sheet, delta = typ_line(*section)
    frequencies = fit_frequencies()
    z = internal_impedance(frequencies, ws, s, wg, sheet, delta)
    fit = fit_foster(frequencies, z)

    assert fit.error < 1e-2
    assert fit.error == pytest.approx(np.max(np.abs(fit.impedance(frequencies) - z) / np.abs(z)))
    assert len(fit.branches) == 4
    assert min([fit.r0, fit.l0] + [value for pair in fit.branches for value in pair]) >= 0
    assert fit.r0 == pytest.approx(dc_resistance(ws, wg, sheet, delta), rel=1e-2)


@pytest.mark.parametrize("frequencies, z", [([], []),
                                            ([1e9, 2e9], [1.0, math.nan]),
                                            ([1e9, math.nan], [1.0, 2.0]),
                                            ([1e9, 2e9], [1.0]),
                                            ([1e9, 2e9], [1.0, 0.0])])
def test_garbled_fit_input_fails(frequencies, z):
    with pytest.raises(ValueError):
        fit_foster(frequencies, z)


def test_fit_needs_a_branch():
    with pytest.raises(ValueError):
        fit_foster([1e9, 2e9], [1.0, 1.1], branches=0)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: skin_depth(0, 11e-3),
    lambda: skin_depth(-24e9, 11e-3),
    lambda: skin_depth(math.inf, 11e-3),
    lambda: skin_depth([], 11e-3),
    lambda: skin_depth(24e9, 0),
    lambda: sheet_resistance("typ", math.nan),
    lambda: dc_resistance(math.nan, 25 * UM, 11e-3, 0),
    lambda: dc_resistance(20 * UM, -25 * UM, 11e-3, 0),
    lambda: dc_resistance(20 * UM, 25 * UM, 11e-3, math.nan),
    lambda: hf_resistance(24e9, 20 * UM, 0, 11e-3, 0),
    lambda: hf_resistance(24e9, 20 * UM, 0.1 * UM, 11e-3, width_delta("bcs")),
    lambda: internal_impedance([1e9, math.inf], 20 * UM, 55 * UM, 25 * UM, 11e-3, 0),
])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()

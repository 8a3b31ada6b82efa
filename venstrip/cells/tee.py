# ============================================================================
# tee.py    junction of the series and stub slow-wave CPWs
# ============================================================================
"""The series cross-section runs along x from port a at x = 0 to port b,
and the stub cross-section leaves its upper side along y to port c. Each
arm is measured on its centre line from the point where the two centre
lines cross. Every ground is joined to every other one under the signal
by grounded TopMetal1 ties at the inner end of each arm."""

from dataclasses import dataclass

from venstrip.cells import bend, cpw, swcpw
from venstrip.cells.bend import Shapes, arm, half_space, slit_spans
from venstrip.cells.drawing import Drawing
from venstrip.cells.rules import RuleError

STUB_KEYS = {"stub_signal_width", "stub_gap", "stub_ground_width"}
TEE_KEYS  = bend.BEND_KEYS | STUB_KEYS


@dataclass
class Tee:
    series: cpw.CrossSection
    stub: cpw.CrossSection
    shield: bend.Shield
    arms: list
    straight: list
    drawing: Drawing = None


def tee_geometry(params):
    bend.check_keys(params, TEE_KEYS,
                    bend.SECTION_KEYS - {"slits"} | bend.SHIELD_KEYS | STUB_KEYS | {"arms"})
    series = bend.section(params)
    stub = bend.section(params, "stub_")
    shield_params = bend.shield(params)
    arms = bend.arm_lengths(params, 3)
    straight = [bend.check_arm("a", arms[0], stub.width // 2, shield_params),
                bend.check_arm("b", arms[1], stub.width // 2, shield_params),
                bend.check_arm("c", arms[2], series.width // 2, shield_params)]
    return series, stub, shield_params, arms, straight


def junction(series, stub, shield_params):
    """Conductors and strips of the W2 by W1 junction, from x = 0."""
    shapes = Shapes()
    width, ground = stub.width, stub.ground_width
    low, high = series.signal_y
    stub_low, stub_high = stub.signal_y
    top = series.width
    shapes.rects += [(cpw.LINE_LAYER, (0, 0, width, series.ground_width)),
                     (cpw.LINE_LAYER, (0, low, width, high)),
                     (cpw.LINE_LAYER, (stub_low, high, stub_high, top)),
                     (cpw.LINE_LAYER, (0, top - series.ground_width, ground, top)),
                     (cpw.LINE_LAYER, (width - ground, top - series.ground_width, width, top))]
    for x0, x1 in swcpw.strip_spans(width, shield_params.strip_length,
                                    shield_params.strip_spacing):
        shapes.strips.append((x0, 0, x1, top - half_space(shield_params)))
    return shapes


def tee_slits(series, stub, total, stub_top, offset):
    """Series columns run the whole length; stub columns come down to one
    bridge above the series signal's top column."""
    slits = []
    low, high = series.signal_y
    columns = cpw.slit_columns(series.signal_width)
    for c0, c1 in columns:
        for x0, x1 in slit_spans(total):
            slits.append((x0, low + c0, x1, low + c1))
    start = low + columns[-1][1] if columns else high
    for c0, c1 in cpw.slit_columns(stub.signal_width):
        for y0, y1 in slit_spans(stub_top - start):
            slits.append((offset + stub.signal_y[0] + c0, start + y0,
                          offset + stub.signal_y[0] + c1, start + y1))
    return slits


def build(name, params):
    series, stub, shield_params, arms, straight = tee_geometry(params)
    length_a, length_b, length_c = straight
    trim = half_space(shield_params)
    right = length_a + stub.width
    top = series.width

    def shift(rect):
        x0, y0, x1, y1 = rect
        return (x0 + length_a, y0, x1 + length_a, y1)

    def mirror(rect):
        x0, y0, x1, y1 = rect
        return (right - x1, y0, right - x0, y1)

    def turn(rect):
        x0, y0, x1, y1 = rect
        return (length_a + y0, top - x1, length_a + y1, top - x0)

    arm_a, arm_b, arm_c = Shapes(), Shapes(), Shapes()
    arm(arm_a, series, shield_params, length_a, (0, trim))
    arm(arm_b, series, shield_params, length_b, (0, trim))
    arm(arm_c, stub, shield_params, length_c, (trim, trim))
    parts = [arm_a.mapped(shift), arm_b.mapped(mirror), arm_c.mapped(turn),
             junction(series, stub, shield_params).mapped(shift)]
    if series.slits or stub.slits:
        parts[-1].slits = tee_slits(series, stub, right + length_b, top + length_c, length_a)

    drawing = Drawing(name)
    for shapes in parts:
        bend.place(drawing, shapes, shield_params)
    bend.check_slit_free(drawing)
    return Tee(series, stub, shield_params, arms, straight, drawing)


def draw(name, params):
    return build(name, params).drawing


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def centre_line_um(params):
    """Arms a, b and c, each from the crossing of the centre lines."""
    return tuple(length / 1000 for length in tee_geometry(params)[3])


def signal_area_um2(params):
    """TopMetal2 area of the signal as drawn, slits taken out."""
    return bend.net_area(build("area", params).drawing, "S")

# ============================================================================
# cpw.py    plain coplanar waveguide on TopMetal2
# ============================================================================
"""Straight CPW along x. The lower ground starts at y = 0, the signal is
labelled S at both ends and both grounds are labelled VSS at x = 0."""

import math
from dataclasses import dataclass

from venstrip.cells.drawing import Drawing
from venstrip.cells.rules import RuleError, SLIT_FREE_WIDTH, check_space, check_width, nm

LINE_LAYER = "TopMetal2"
CPW_KEYS = {"length", "signal_width", "gap", "ground_width", "slits"}

# ----------------------------------------------------------------------------
# Slits
# ----------------------------------------------------------------------------
# Slits are drawn as openings in TopMetal2, because Magic's SG13G2 technology
# has no TopMetal2:slit layer. A slit of 40 um keeps the run along it under
# the 50 um of TM2.bR, and a 10 um bridge keeps every solid patch under the
# 30 um of Slt.c. The 3 um width lies within Slt.a and Slt.b.

SLIT_WIDTH = 3_000
SLIT_PITCH = 50_000
SLIT_BRIDGE = 10_000


@dataclass(frozen=True)
class CrossSection:
    length: int
    signal_width: int
    gap: int
    ground_width: int
    slits: bool

    @property
    def width(self):
        return self.signal_width + 2 * self.gap + 2 * self.ground_width

    @property
    def signal_y(self):
        y0 = self.ground_width + self.gap
        return y0, y0 + self.signal_width


def cross_section(params, allowed=CPW_KEYS):
    unknown = set(params) - allowed
    if unknown:
        raise RuleError(f"unknown parameter(s) {', '.join(sorted(unknown))}")
    missing = {"length", "signal_width", "gap", "ground_width"} - set(params)
    if missing:
        raise RuleError(f"missing parameter(s) {', '.join(sorted(missing))}")
    slits = params.get("slits", False)
    if not isinstance(slits, bool):
        raise RuleError(f"slits = {slits!r} must be true or false")

    section = CrossSection(nm(params["length"], "length"),
                           nm(params["signal_width"], "signal width"),
                           nm(params["gap"], "gap"),
                           nm(params["ground_width"], "ground width"),
                           slits)
    if section.length <= 0:
        raise RuleError(f"length of {section.length / 1000:g} um must be positive")
    check_width(LINE_LAYER, section.signal_width, "signal width", slits)
    check_width(LINE_LAYER, section.ground_width, "ground width", slits)
    check_space(LINE_LAYER, section.gap, section.signal_width, section.ground_width, "gap")
    if slits and section.length < SLIT_BRIDGE + SLIT_WIDTH:
        raise RuleError(f"length of {section.length / 1000:g} um is too short for slits (Slt.c)")
    return section


def slit_columns(width):
    """Lateral offsets (y0, y1) of the slits in a conductor of this width."""
    if width <= SLIT_FREE_WIDTH:
        return []
    count = math.ceil((width - SLIT_FREE_WIDTH) / (SLIT_FREE_WIDTH + SLIT_WIDTH))
    finger = (width - count * SLIT_WIDTH) / (count + 1)
    columns = []
    for index in range(count):
        y0 = round((index + 1) * finger + index * SLIT_WIDTH) // 5 * 5
        columns.append((y0, y0 + SLIT_WIDTH))
    return columns


def slit_rows(length):
    """Along-line spans (x0, x1) of the slits, bridges centred on the ends."""
    count = math.ceil(length / SLIT_PITCH)
    pitch = length // count // 5 * 5
    start = (length - count * pitch) // 2 // 5 * 5
    return [(start + index * pitch + SLIT_BRIDGE // 2,
             start + (index + 1) * pitch - SLIT_BRIDGE // 2) for index in range(count)]


def conductors(section):
    """(name, y0, y1) of the lower ground, the signal and the upper ground."""
    s0, s1 = section.signal_y
    return [("VSS", 0, section.ground_width),
            ("S", s0, s1),
            ("VSS", s1 + section.gap, section.width)]


def draw_lines(drawing, section):
    length = section.length
    for name, y0, y1 in conductors(section):
        drawing.add(LINE_LAYER, 0, y0, length, y1)
        if section.slits:
            for c0, c1 in slit_columns(y1 - y0):
                for x0, x1 in slit_rows(length):
                    drawing.cut(LINE_LAYER, x0, y0 + c0, x1, y0 + c1)

    s0, s1 = section.signal_y
    drawing.label("S", LINE_LAYER, 0, s0, 0, s1, 1)
    drawing.label("S", LINE_LAYER, length, s0, length, s1, 1)
    for name, y0, y1 in conductors(section):
        if name == "VSS":
            drawing.label("VSS", LINE_LAYER, 0, y0, 0, y1, 2)


def draw(name, params):
    section = cross_section(params)
    drawing = Drawing(name)
    draw_lines(drawing, section)
    return drawing

# ============================================================================
# guard_ring.py    substrate guard ring with a full metal stack
# ============================================================================
"""A closed ring of p+ substrate tap under Metal1 to TopMetal2, joined by
via arrays on every level. The ring encloses an opening of inner_width by
inner_height; its lower left outer corner is at the origin."""

from venstrip.cells.drawing import Drawing
from venstrip.cells.rules import RuleError, check_width, metal, nm

RING_KEYS = {"inner_width", "inner_height", "ring_width"}
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Magic's contact types, bottom up: tap contact, Via1 to Via4, TopVia1, TopVia2.
# Magic keeps its cut arrays too close to the edge of the top metals, so the
# TopVia1 and TopVia2 areas are drawn inside the ring by the metals'
# enclosures (TV1.d 0.42 um, TV2.c and TV2.d 0.5 um).
CONTACTS = (("psubdiffcont", 0), ("via1", 0), ("via2", 0), ("via3", 0), ("via4", 0),
            ("via5", 420), ("via6", 500))

# The ring carries TopVia2, so it is at least TopMetal2's minimum width with
# room for one 0.9 um cut and its enclosures (TV2.a, TV2.c, TV2.d).
RING_WIDTH_MIN = 2_000


def ring(params):
    """Validated (inner width, inner height, ring width) in nm."""
    unknown = set(params) - RING_KEYS
    if unknown:
        raise RuleError(f"unknown parameter(s) {', '.join(sorted(unknown))}")
    missing = RING_KEYS - set(params)
    if missing:
        raise RuleError(f"missing parameter(s) {', '.join(sorted(missing))}")
    inner_width = nm(params["inner_width"], "inner width")
    inner_height = nm(params["inner_height"], "inner height")
    width = nm(params["ring_width"], "ring width")
    if width < RING_WIDTH_MIN:
        raise RuleError(f"ring width of {width / 1000:g} um is under "
                        f"{RING_WIDTH_MIN / 1000:g} um, the least that holds a TopVia2")
    for layer in STACK:
        check_width(layer, width, "ring width")
    for value, what in ((inner_width, "inner width"), (inner_height, "inner height")):
        if value < metal("TopMetal2").space:
            raise RuleError(f"{what} of {value / 1000:g} um is under the TopMetal2 space "
                            f"of {metal('TopMetal2').space / 1000:g} um (TM2.b)")
    return inner_width, inner_height, width


def sides(inner_width, inner_height, width):
    outer_width, outer_height = inner_width + 2 * width, inner_height + 2 * width
    return [(0, 0, outer_width, width),
            (0, outer_height - width, outer_width, outer_height),
            (0, width, width, outer_height - width),
            (outer_width - width, width, outer_width, outer_height - width)]


def draw(name, params):
    inner_width, inner_height, width = ring(params)
    drawing = Drawing(name)
    for rect in sides(inner_width, inner_height, width):
        for layer in STACK:
            drawing.add(layer, *rect)
        x0, y0, x1, y1 = rect
        for contact, inset in CONTACTS:
            drawing.contact(contact, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    drawing.label("VSS", "TopMetal2", 0, 0, width, width, 1)
    return drawing

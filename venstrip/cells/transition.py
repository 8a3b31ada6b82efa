# ============================================================================
# transition.py    via stack from a TopMetal2 signal to a pin
# ============================================================================
"""The end of a coplanar line, with the signal taken down through a full via
stack to a landing on the metal of a device pin. The line abuts at x = 0,
the stack fills the landing, centred under the signal, from x = 0 to the
landing's length, and the grounds stay on TopMetal2 beside it. The signal
is labelled S on TopMetal2 at x = 0 and on the landing metal."""

from dataclasses import dataclass

from venstrip.cells import cpw
from venstrip.cells.drawing import Drawing
from venstrip.cells.rules import GRID, RuleError, check_space, check_width, nm

TRANSITION_KEYS = {"signal_width", "gap", "ground_width",
                   "landing_metal", "landing_width", "landing_length"}
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


# ----------------------------------------------------------------------------
# Via rules
# ----------------------------------------------------------------------------
# SG13G2 Layout Rules, Sections 5.19 to 5.21 and 5.24, in nm. Magic draws
# the cuts of a via area on output (ihp-sg13g2 cifoutput): Via1 to Via4 at a
# 0.22 um space, or 0.29 um both ways once an array exceeds 3 by 3 (V1.b1,
# Vn.b1), 5 nm inside the area; TopVia1 at 0.42 um, 0.1 um inside; TopVia2
# at 1.06 um, 0.5 um inside. Each area is drawn inset from the landing so
# that the cuts keep the larger enclosure of the two metals: the 0.05 um
# endcap of V1.c1 and Vn.c1 on every side, TV1.d's 0.42 um in TopMetal1,
# and TV2.c and TV2.d's 0.5 um, which Magic's own border already keeps.
# Every area stays at least 5 nm inside, because a port label over a via
# area that fills the landing goes to the metal above.

@dataclass(frozen=True)
class Via:
    name: str                  # as in the layout rules and the kit's ITF stack
    magic: str                 # Magic's contact type
    below: str
    above: str
    size: int
    size_rule: str
    enclosure: int             # of the cut by either metal, the larger of the two
    enclosure_rule: str
    border: int                # Magic's cut margin inside the via area
    space: int                 # Magic's cut space in a large array

    @property
    def inset(self):
        """Via area inside the landing, leaving plain metal at the rim for the port."""
        return max(self.enclosure - self.border, GRID)

    @property
    def least_side(self):
        """Narrowest landing that holds one cut."""
        return self.size + 2 * (self.inset + self.border)


VIAS = (
    Via("Via1",    "via1", "Metal1",    "Metal2",    190, "V1.a",  50,  "V1.c1", 5,   290),
    Via("Via2",    "via2", "Metal2",    "Metal3",    190, "V2.a",  50,  "V2.c1", 5,   290),
    Via("Via3",    "via3", "Metal3",    "Metal4",    190, "V3.a",  50,  "V3.c1", 5,   290),
    Via("Via4",    "via4", "Metal4",    "Metal5",    190, "V4.a",  50,  "V4.c1", 5,   290),
    Via("TopVia1", "via5", "Metal5",    "TopMetal1", 420, "TV1.a", 420, "TV1.d", 100, 420),
    Via("TopVia2", "via6", "TopMetal1", "TopMetal2", 900, "TV2.a", 500, "TV2.c", 500, 1_060),
)
LANDINGS = STACK[:-1]


def vias_from(landing):
    """The vias from LANDING up to TopMetal2, bottom first."""
    return [via for via in VIAS if STACK.index(via.below) >= STACK.index(landing)]


def metals_from(landing):
    return STACK[STACK.index(landing):]


# ----------------------------------------------------------------------------
# Design entry
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Transition:
    signal_width: int
    gap: int
    ground_width: int
    landing_metal: str
    landing_width: int         # across the line
    landing_length: int        # along the line

    @property
    def width(self):
        return self.signal_width + 2 * self.gap + 2 * self.ground_width

    @property
    def landing(self):
        """(x0, y0, x1, y1) of the stack's footprint, centred on the signal."""
        y0 = self.ground_width + self.gap + (self.signal_width - self.landing_width) // 2 // 5 * 5
        return (0, y0, self.landing_length, y0 + self.landing_width)


def transition(params):
    unknown = set(params) - TRANSITION_KEYS
    if unknown:
        raise RuleError(f"unknown parameter(s) {', '.join(sorted(unknown))}")
    missing = TRANSITION_KEYS - set(params)
    if missing:
        raise RuleError(f"missing parameter(s) {', '.join(sorted(missing))}")
    landing = params["landing_metal"]
    if landing not in LANDINGS:
        raise RuleError(f"landing_metal = {landing!r} must be one of {', '.join(LANDINGS)}")

    entry = Transition(nm(params["signal_width"], "signal width"),
                       nm(params["gap"], "gap"),
                       nm(params["ground_width"], "ground width"),
                       landing,
                       nm(params["landing_width"], "landing width"),
                       nm(params["landing_length"], "landing length"))
    check(entry)
    return entry


def check(entry):
    """Every rule that the drawing depends on, as a RuleError naming it."""
    length = entry.landing_length

    # Line end on TopMetal2
    check_width(cpw.LINE_LAYER, entry.signal_width, "signal width", slits=True)
    check_width(cpw.LINE_LAYER, min(entry.signal_width, length), "signal end")
    check_width(cpw.LINE_LAYER, entry.ground_width, "ground width")
    check_space(cpw.LINE_LAYER, entry.gap, entry.signal_width, entry.ground_width, "gap")

    # Footprint, one cut of the widest via (TopVia2 in every stack)
    via = max(vias_from(entry.landing_metal), key=lambda via: via.least_side)
    for side, what in ((entry.landing_width, "landing width"), (length, "landing length")):
        if side < via.least_side:
            raise RuleError(
                f"{what} of {side / 1000:g} um holds no {via.name} cut: it needs "
                f"{via.size / 1000:g} um ({via.size_rule}) and at least "
                f"{via.enclosure / 1000:g} um on each side ({via.enclosure_rule}), "
                f"{via.least_side / 1000:g} um in all as drawn")
    for layer in metals_from(entry.landing_metal)[:-1]:
        check_width(layer, min(entry.landing_width, length), f"landing on {layer}")
    if entry.landing_width > entry.signal_width:
        raise RuleError(f"landing width of {entry.landing_width / 1000:g} um is over the "
                        f"signal width of {entry.signal_width / 1000:g} um, so TopMetal2 "
                        f"over the stack would narrow the gap")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(name, params):
    entry = transition(params)
    drawing = Drawing(name)
    length = entry.landing_length
    s0 = entry.ground_width + entry.gap
    s1 = s0 + entry.signal_width

    # line end and grounds on TopMetal2
    drawing.add(cpw.LINE_LAYER, 0, 0, length, entry.ground_width)
    drawing.add(cpw.LINE_LAYER, 0, s0, length, s1)
    drawing.add(cpw.LINE_LAYER, 0, s1 + entry.gap, length, entry.width)

    # stack
    x0, y0, x1, y1 = entry.landing
    for layer in metals_from(entry.landing_metal)[:-1]:
        drawing.add(layer, x0, y0, x1, y1)
    for via in vias_from(entry.landing_metal):
        inset = via.inset
        drawing.contact(via.magic, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    # ports
    drawing.label("S", cpw.LINE_LAYER, 0, s0, 0, s1, 1)
    drawing.label("S", entry.landing_metal, x0, y0, x1, y1, 1)
    drawing.label("VSS", cpw.LINE_LAYER, 0, 0, 0, entry.ground_width, 2)
    drawing.label("VSS", cpw.LINE_LAYER, 0, s1 + entry.gap, 0, entry.width, 2)
    return drawing

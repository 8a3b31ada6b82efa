# ============================================================================
# rules.py    SG13G2 layout rules that bind the line cells
# ============================================================================
"""Rule values from the SG13G2 Layout Rules, Sections 3.1, 5.16, 5.17, 5.22,
5.25 and 7.3. Lengths are integers in nanometres."""

from dataclasses import dataclass


class RuleError(ValueError):
    """A cell parameter that breaks a layout rule or cannot be drawn."""


GRID = 5                       # 3.1, every drawn edge on 5 nm

SLIT_FREE_WIDTH = 30_000       # Slt.c, widest metal without slits
SLIT_WIDTH_MIN = 2_800         # Slt.a
SLIT_WIDTH_MAX = 20_000        # Slt.b
SLIT_ENCLOSURE = 1_000         # Slt.f


@dataclass(frozen=True)
class MetalRules:
    name: str                  # as in the layout rules and the kit's layer map
    magic: str                 # Magic's type name
    width: int
    width_rule: str
    space: int
    space_rule: str
    wide: tuple = ()           # (width above, space, rule), widest last


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
# The wide-line spaces (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) also ask for a
# parallel run of 1, 10 or 50 um. Strips and line conductors run that far
# once cells abut, so the run condition is taken as met.

METALS = {
    "Metal1":    MetalRules("Metal1",    "metal1", 160,   "M1.a",  180,   "M1.b",
                            ((300, 220, "M1.e"), (10_000, 600, "M1.f"))),
    "Metal2":    MetalRules("Metal2",    "metal2", 200,   "Mn.a",  210,   "Mn.b",
                            ((390, 240, "Mn.e"), (10_000, 600, "Mn.f"))),
    "Metal3":    MetalRules("Metal3",    "metal3", 200,   "Mn.a",  210,   "Mn.b",
                            ((390, 240, "Mn.e"), (10_000, 600, "Mn.f"))),
    "Metal4":    MetalRules("Metal4",    "metal4", 200,   "Mn.a",  210,   "Mn.b",
                            ((390, 240, "Mn.e"), (10_000, 600, "Mn.f"))),
    "Metal5":    MetalRules("Metal5",    "metal5", 200,   "Mn.a",  210,   "Mn.b",
                            ((390, 240, "Mn.e"), (10_000, 600, "Mn.f"))),
    "TopMetal1": MetalRules("TopMetal1", "metal6", 1_640, "TM1.a", 1_640, "TM1.b"),
    "TopMetal2": MetalRules("TopMetal2", "metal7", 2_000, "TM2.a", 2_000, "TM2.b",
                            ((5_000, 5_000, "TM2.bR"),)),
}


def metal(name):
    if name not in METALS:
        raise RuleError(f"unknown layer '{name}' (known: {', '.join(METALS)})")
    return METALS[name]


def nm(value_um, what):
    """Micrometres to nanometres on the 5 nm grid, or a RuleError."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise RuleError(f"{what} = {value_um!r} is not a number")
    exact = value_um * 1000
    scaled = round(exact)
    if abs(exact - scaled) > 1e-6 or scaled % GRID:
        raise RuleError(f"{what} = {value_um} um is off the 5 nm grid (rule 3.1)")
    return scaled


def check_width(layer, width, what, slits=False):
    rules = metal(layer)
    if width < rules.width:
        raise RuleError(f"{what} of {width / 1000:g} um is under the {layer} minimum "
                        f"width of {rules.width / 1000:g} um ({rules.width_rule})")
    if width > SLIT_FREE_WIDTH and not slits:
        raise RuleError(f"{what} of {width / 1000:g} um is wider than "
                        f"{SLIT_FREE_WIDTH / 1000:g} um on {layer} without slits (Slt.c)")


def check_space(layer, space, width_a, width_b, what):
    rules = metal(layer)
    wider = max(width_a, width_b)
    needed, rule = rules.space, rules.space_rule
    for above, wide_space, wide_rule in rules.wide:
        if wider > above:
            needed, rule = wide_space, wide_rule
    if space < needed:
        raise RuleError(f"{what} of {space / 1000:g} um is under the {layer} minimum "
                        f"of {needed / 1000:g} um beside a line {wider / 1000:g} um wide ({rule})")

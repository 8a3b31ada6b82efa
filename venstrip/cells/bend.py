# ============================================================================
# bend.py    mitred 90 degree bend of a slow-wave CPW
# ============================================================================
"""Arm a enters along x at x = 0 and arm b leaves along y at the top. Each
arm is measured on the centre line from its port to the corner where the
two centre lines cross, so the bend's centre-line length is their sum.
The corner square is W by W; every conductor is cut at 45 degrees across
its outer corner so that the signal keeps its width Ws and the gap its
width S around the bend. The two grounds are joined under the signal by
grounded TopMetal1 ties at the ends of both arms."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from venstrip.cells import cpw, swcpw
from venstrip.cells.drawing import Drawing
from venstrip.cells.rules import SLIT_FREE_WIDTH, RuleError, check_width, nm

SECTION_KEYS = {"signal_width", "gap", "ground_width", "slits"}
SHIELD_KEYS  = {"strip_length", "strip_spacing", "strip_layer", "ties", "tie_width"}
BEND_KEYS    = SECTION_KEYS | SHIELD_KEYS | {"arms"}

TIE_LAYER = "TopMetal1"
VIA       = "via6"             # Magic's TopVia2 contact

# ----------------------------------------------------------------------------
# TopVia2 (SG13G2 Layout Rules, Section 5.24)
# ----------------------------------------------------------------------------
# Magic places 0.9 um cuts at 1.06 um spacing with a 0.5 um border inside
# each contact area, which is the whole tie width over the ground. Cuts of
# neighbouring ties are at least SS + 1 um apart, above TV2.b.

VIA_SIZE      = 900            # TV2.a
VIA_ENCLOSURE = 500            # TV2.c (TopMetal1), TV2.d (TopMetal2)
TIE_WIDTH_MIN = VIA_SIZE + 2 * VIA_ENCLOSURE

# Slits at the turn of a bend: each leg 20 um, so the whole slit stays
# under the 40 um of a straight one (TM2.bR), and turns at least 5 um
# inside the mitre.
CORNER_LEG   = 20_000
CORNER_CLEAR = 5_000


class Shapes:
    """Rectangles of one half of a piece, in the frame of its junction."""

    def __init__(self):
        self.rects = []        # (layer, rect)
        self.strips = []       # floating strips, rect
        self.ties = []         # grounded ties, rect
        self.vias = []         # contact areas, rect
        self.slits = []        # openings in TopMetal2, rect
        self.labels = []       # (text, rect, port)

    def mapped(self, transform):
        other = Shapes()
        other.rects = [(layer, transform(rect)) for layer, rect in self.rects]
        for name in ("strips", "ties", "vias", "slits"):
            setattr(other, name, [transform(rect) for rect in getattr(self, name)])
        other.labels = [(text, transform(rect), port) for text, rect, port in self.labels]
        return other


@dataclass(frozen=True)
class Shield:
    layer: str
    strip_length: int
    strip_spacing: int
    ties: int
    tie_width: int

    @property
    def pitch(self):
        return self.strip_length + self.strip_spacing

    @property
    def tie_pitch(self):
        return self.tie_width + self.strip_spacing


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def check_keys(params, allowed, required):
    unknown = set(params) - allowed
    if unknown:
        raise RuleError(f"unknown parameter(s) {', '.join(sorted(unknown))}")
    missing = set(required) - set(params)
    if missing:
        raise RuleError(f"missing parameter(s) {', '.join(sorted(missing))}")


def section(params, prefix=""):
    """The cross-section named by prefix, through cpw's checks."""
    keys = {key: params[prefix + key] for key in ("signal_width", "gap", "ground_width")
            if prefix + key in params}
    keys["slits"] = params.get("slits", False)
    keys["length"] = 100
    result = cpw.cross_section(keys)
    if result.width % 10:
        raise RuleError(f"{prefix}cross-section width of {result.width / 1000:g} um must be "
                        f"a multiple of 10 nm to centre it on the 5 nm grid (rule 3.1)")
    return result


def shield(params):
    layer, strip_length, strip_spacing = swcpw.shield(params)
    if layer != TIE_LAYER:
        raise RuleError(f"strip_layer = {layer!r}: the ties reach the TopMetal2 grounds "
                        f"through TopVia2, so the strips must be on {TIE_LAYER}")
    ties = params.get("ties")
    if isinstance(ties, bool) or not isinstance(ties, int) or ties < 1:
        raise RuleError(f"ties = {ties!r} must be a whole number of ties at each arm, at least 1")
    tie_width = nm(params.get("tie_width"), "tie width")
    if tie_width < TIE_WIDTH_MIN:
        raise RuleError(f"tie width of {tie_width / 1000:g} um cannot hold a TopVia2 of "
                        f"{VIA_SIZE / 1000:g} um with {VIA_ENCLOSURE / 1000:g} um of TopMetal1 "
                        f"around it (TV2.a, TV2.c)")
    check_width(TIE_LAYER, tie_width, "tie width")
    return Shield(layer, strip_length, strip_spacing, ties, tie_width)


def arm_lengths(params, count):
    arms = params.get("arms")
    if not isinstance(arms, list) or len(arms) != count:
        raise RuleError(f"arms = {arms!r} must be a list of {count} centre-line lengths in um")
    return [nm(value, f"arm {name}") for value, name in zip(arms, "abc")]


def check_arm(name, length, half_width, shield_params):
    """The arm must reach past the crossing section and hold its ties."""
    least = half_width + shield_params.ties * shield_params.tie_pitch
    if length < least:
        raise RuleError(f"arm {name} of {length / 1000:g} um is under {least / 1000:g} um: half "
                        f"the {2 * half_width / 1000:g} um width that it crosses and "
                        f"{shield_params.ties} tie(s) of {shield_params.tie_pitch / 1000:g} um")
    return length - half_width


# ----------------------------------------------------------------------------
# Arm
# ----------------------------------------------------------------------------
# A straight arm along x from u = -length to u = 0 with its conductors,
# floating strips from the port and ties next to the junction. Slits are
# left to the piece, which knows where each column ends.

def arm(shapes, cross, shield_params, length, trim=(0, 0)):
    """trim shortens the ties at v = 0 and v = W, where another arm's ties
    meet them at a corner."""
    signal_low, signal_high = cross.signal_y
    width = cross.width
    low, high = trim[0], width - trim[1]
    for name, y0, y1 in cpw.conductors(cross):
        shapes.rects.append((cpw.LINE_LAYER, (-length, y0, 0, y1)))

    spacing = shield_params.strip_spacing
    tie_zone = shield_params.ties * shield_params.tie_pitch
    for index in range(shield_params.ties):
        x1 = -half_space(shield_params) - index * shield_params.tie_pitch
        x0 = x1 - shield_params.tie_width
        shapes.ties.append((x0, low, x1, high))
        shapes.vias.append((x0, low, x1, cross.ground_width))
        shapes.vias.append((x0, width - cross.ground_width, x1, high))
    for x0, x1 in swcpw.strip_spans(length - tie_zone, shield_params.strip_length, spacing):
        shapes.strips.append((x0 - length, 0, x1 - length, width))

    shapes.labels.append(("S", (-length, signal_low, -length, signal_high), 1))
    for name, y0, y1 in cpw.conductors(cross):
        if name == "VSS":
            shapes.labels.append(("VSS", (-length, y0, -length, y1), 2))


def half_space(shield_params):
    """Half the strip spacing on the grid. Two ties trimmed by it at a
    corner are SS apart in x and in y, so at least SS apart."""
    return shield_params.strip_spacing // 2 // 5 * 5


def slit_spans(length):
    if length < cpw.SLIT_BRIDGE + cpw.SLIT_WIDTH:
        return []
    return cpw.slit_rows(length)


def snap_up(value):
    return math.ceil(value / 5) * 5


# ----------------------------------------------------------------------------
# Slt.c
# ----------------------------------------------------------------------------
# The kit's deck shrinks TopMetal2 less its slits by 3 um, then 12 um, and
# grows it by 15 um; whatever is left is wider than 30 um. The same steps
# run here on the drawn metal, so a pattern that leaves a solid patch
# anywhere, also at a mitre or a junction, is refused before Magic runs.

def metal_region(drawing, layer):
    region = db.Region()
    for name, (x0, y0, x1, y1) in drawing.paint:
        if name == layer:
            region.insert(db.Box(x0, y0, x1, y1))
    for name, points in drawing.polygons:
        if name == layer:
            region.insert(db.Polygon([db.Point(x, y) for x, y in points]))
    holes = db.Region()
    for name, (x0, y0, x1, y1) in drawing.erase:
        if name == layer:
            holes.insert(db.Box(x0, y0, x1, y1))
    return region.merged() - holes


def check_slit_free(drawing, layer=cpw.LINE_LAYER):
    acute = 3
    step = SLIT_FREE_WIDTH // 2
    wide = metal_region(drawing, layer).sized(-3_000, acute).sized(3_000 - step, acute)
    wide = wide.sized(step, acute)
    if not wide.is_empty():
        box = wide.bbox()
        raise RuleError(f"{layer} of {drawing.name} is wider than {SLIT_FREE_WIDTH / 1000:g} um "
                        f"without a slit between ({box.left / 1000:g}, {box.bottom / 1000:g}) "
                        f"and ({box.right / 1000:g}, {box.top / 1000:g}) um (Slt.c)")


# ----------------------------------------------------------------------------
# Bend
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    """The corner square's 45 degree lines, as offsets of u - v in nm."""
    mitre: int                 # signal edge
    gap: int                   # outer ground's inner edge less the signal edge
    ground: int                # outer ground's width across the mitre

    @property
    def outer(self):
        return self.mitre + self.gap + self.ground


def corner_lines(cross):
    # The signal edge keeps Ws between it and the inner corner, which lies at
    # u - v = -Ws; the ground edges follow at S and Wg, rounded outwards.
    mitre = round(cross.signal_width * (math.sqrt(2) - 1) / 5) * 5
    return Corner(mitre, snap_up(cross.gap * math.sqrt(2)),
                  snap_up(cross.ground_width * math.sqrt(2)))


@dataclass
class Bend:
    cross: cpw.CrossSection
    shield: Shield
    arms: list
    straight: list             # straight length of each arm
    drawing: Drawing = None
    shapes: list = field(default_factory=list)


def corner_strips(cross, shield_params, lines):
    """Strips of the half square on arm a's side of the diagonal u + v = W."""
    width = cross.width
    result = []
    u0 = half_space(shield_params)
    while True:
        u1 = u0 + shield_params.strip_length
        high = width - u1 - shield_params.strip_spacing
        low = max(0, u1 - lines.outer)
        if high - low < 2 * shield_params.strip_length:
            break
        result.append((u0, low, u1, high))
        u0 += shield_params.pitch
    return result


def half_bend(cross, shield_params, length, lines):
    """Arm a and its half of the corner, in the corner's frame."""
    shapes = Shapes()
    arm(shapes, cross, shield_params, length, (0, half_space(shield_params)))
    shapes.strips += corner_strips(cross, shield_params, lines)
    return shapes


def bend_slits(cross, lines, length_a, length_b):
    """Openings of the signal in the corner's frame, as nested L paths.

    Column k runs along x at v0..v1 in arm a and turns in the square where
    it meets its reflection about the diagonal, (W - v1..W - v0, v0..v1),
    to run along y in arm b. A slit with two legs of CORNER_LEG is centred
    on each turn, because a bridge there would leave a solid patch along
    the diagonal. A column that the mitre cuts stops at the mitre instead.
    """
    width, mitre = cross.width, lines.mitre
    signal_low = cross.signal_y[0]
    slits = []
    for c0, c1 in cpw.slit_columns(cross.signal_width):
        v0, v1 = signal_low + c0, signal_low + c1
        turn = width - v0
        if turn - v0 + 2 * CORNER_CLEAR <= mitre:
            slits.append((turn - CORNER_LEG, v0, turn, v1))
            slits.append((width - v1, v1, turn, v0 + CORNER_LEG))
            end_a, start_b = turn - CORNER_LEG, v0 + CORNER_LEG
        else:
            # Leg a stops short of leg b's column where the mitre only
            # just cuts the turn, so that the two legs never meet.
            end_a, start_b = min(mitre + v0, width - v1), turn - mitre
        for x0, x1 in slit_spans(end_a + length_a):
            slits.append((x0 - length_a, v0, x1 - length_a, v1))
        for y0, y1 in slit_spans(width + length_b - start_b):
            slits.append((width - v1, y0 + start_b, turn, y1 + start_b))
    return slits


def bend_geometry(params):
    check_keys(params, BEND_KEYS, SECTION_KEYS - {"slits"} | SHIELD_KEYS | {"arms"})
    cross = section(params)
    shield_params = shield(params)
    arms = arm_lengths(params, 2)
    straight = [check_arm(name, length, cross.width // 2, shield_params)
                for name, length in zip("ab", arms)]
    return cross, shield_params, arms, straight


def corner_conductors(cross, lines):
    """(net, points) of the corner square's conductors."""
    width, ground = cross.width, cross.ground_width
    low, high = cross.signal_y
    m, g, outer = lines.mitre, lines.mitre + lines.gap, lines.outer
    signal = ((0, low), (low + m, low), (high, high - m), (high, width),
              (low, width), (low, high), (0, high))
    outer_ground = ((0, 0), (outer, 0), (width, width - outer), (width, width),
                    (width - ground, width), (width - ground, width - ground - g),
                    (ground + g, ground), (0, ground))
    inner_ground = ((0, width - ground), (ground, width - ground), (ground, width),
                    (0, width))
    return [("S", signal), ("VSS", outer_ground), ("VSS", inner_ground)]


def place(drawing, shapes, shield_params):
    for layer, rect in shapes.rects:
        drawing.add(layer, *rect)
    for rect in shapes.strips + shapes.ties:
        drawing.add(shield_params.layer, *rect)
    for rect in shapes.vias:
        drawing.contact(VIA, *rect)
    for rect in shapes.slits:
        drawing.cut(cpw.LINE_LAYER, *rect)
    for text, rect, port in shapes.labels:
        drawing.label(text, cpw.LINE_LAYER, *rect, port)


def build(name, params):
    cross, shield_params, arms, straight = bend_geometry(params)
    lines = corner_lines(cross)
    width = cross.width
    length_a, length_b = straight

    # Arm b is arm a reflected about the diagonal u + v = W, which maps
    # (u, v) to (W - v, W - u); then the corner moves to x = La.
    def shift(rect):
        x0, y0, x1, y1 = rect
        return (x0 + length_a, y0, x1 + length_a, y1)

    def reflect(rect):
        x0, y0, x1, y1 = rect
        return shift((width - y1, width - x1, width - y0, width - x0))

    halves = [half_bend(cross, shield_params, length_a, lines).mapped(shift),
              half_bend(cross, shield_params, length_b, lines).mapped(reflect)]
    if cross.slits:
        halves[0].slits = [shift(rect) for rect in bend_slits(cross, lines, length_a, length_b)]

    drawing = Drawing(name)
    for net, points in corner_conductors(cross, lines):
        drawing.polygon(cpw.LINE_LAYER, [(x + length_a, y) for x, y in points])
    for shapes in halves:
        place(drawing, shapes, shield_params)
    check_slit_free(drawing)
    return Bend(cross, shield_params, arms, straight, drawing, halves)


def draw(name, params):
    return build(name, params).drawing


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def centre_line_um(params):
    """Port to port along the centre line, through the crossing point."""
    cross, shield_params, arms, straight = bend_geometry(params)
    return sum(arms) / 1000


def signal_area_um2(params):
    """TopMetal2 area of the signal as drawn, slits taken out."""
    bend = build("area", params)
    return net_area(bend.drawing, "S")


def net_area(drawing, net):
    """Area in um2 of the TopMetal2 pieces that carry the net's labels."""
    probes = db.Region()
    for text, layer, (x0, y0, x1, y1), port in drawing.labels:
        if text == net:
            probes.insert(db.Box(x0 - 1, y0 - 1, x1 + 1, y1 + 1))
    pieces = metal_region(drawing, cpw.LINE_LAYER).interacting(probes)
    return pieces.area() / 1e6

# ============================================================================
# pad.py    GSG probe pad with its taper, and DC probe pads
# ============================================================================
"""Probe pads on TopMetal2 with a passivation opening. The pads stand in a
column along y at the probe pitch, with their left edge at x = 0 and the
lowest pad's lower edge at y = 0. The GSG pad's signal tapers along x into
a line cross-section, which ends at x = size + feed."""

import math
from dataclasses import dataclass

from venstrip.cells import cpw
from venstrip.cells.drawing import Drawing
from venstrip.cells.rules import (GRID, RuleError, SLIT_FREE_WIDTH, check_space, check_width,
                                  metal, nm)

LAYER = cpw.LINE_LAYER
GSG_KEYS = {"pitch", "size", "passivation_enclosure", "feed",
            "signal_width", "gap", "ground_width", "slits"}
DC_KEYS = {"pitch", "size", "passivation_enclosure", "exit_width", "exit_length", "ports"}

# ----------------------------------------------------------------------------
# Pad rules
# ----------------------------------------------------------------------------
# SG13G2 Layout Rules, Sections 5.27 and 6.9. The pad's width in Pad.aR and
# Pad.a1 is that of its passivation opening, which Magic's glass type
# writes as Passiv (9/0) and dfpad (41/0) on one outline. The kit's deck
# checks Pad.fR as 7 um of metal beyond every edge of the opening, so the
# enclosure is held to that, which also meets Pas.c (2.1 um). With TM2.bR
# between the pads' metal, the openings are then at least 19 um apart,
# well clear of Pad.bR (8.4 um) and Pas.b (3.5 um).

PAD_WIDTH_MIN = 30_000         # Pad.aR
PAD_WIDTH_MAX = 150_000        # Pad.a1
EXIT_WIDTH = 7_000             # Pad.eR
EXIT_LENGTH = 7_000            # Pad.fR
GLASS = "glass"
PASSIV_GDS = (9, 0)
DFPAD_GDS = (41, 0)

# ----------------------------------------------------------------------------
# Taper
# ----------------------------------------------------------------------------
# The taper is a staircase of steps no longer than TAPER_STEP, each a short
# CPW whose widths move linearly from the pad's to the line's. Its slits
# take the line's columns, start SLIT_SETBACK after the pad's metal and end
# half a bridge before the line end, as the line cells' slits do. A slit
# longer than SLIT_RUN_MAX would give its two fingers a parallel run that
# TM2.bR asks 5 um for.

TAPER_STEP = 5_000
SLIT_SETBACK = 2_000
SLIT_RUN_MAX = 50_000
RESERVED_NETS = {"gnd", "0"}


@dataclass(frozen=True)
class Column:
    pitch: int
    size: int
    enclosure: int

    @property
    def opening(self):
        return self.size - 2 * self.enclosure


@dataclass(frozen=True)
class Step:
    x0: int
    x1: int
    signal_half: int           # from the centre line
    ground_inner: int          # distance of the ground's inner edge from the centre line
    ground_outer: int


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def check_keys(params, allowed):
    unknown = set(params) - allowed
    if unknown:
        raise RuleError(f"unknown parameter(s) {', '.join(sorted(unknown))}")
    missing = (allowed - {"slits"}) - set(params)
    if missing:
        raise RuleError(f"missing parameter(s) {', '.join(sorted(missing))}")


def even(value, what):
    """A width whose half lies on the grid, so the cell is symmetric."""
    if value % (2 * GRID):
        raise RuleError(f"{what} of {value / 1000:g} um has a half off the 5 nm grid (rule 3.1)")
    return value


def column(params):
    pitch = nm(params["pitch"], "pad pitch")
    size = even(nm(params["size"], "pad size"), "pad size")
    enclosure = nm(params["passivation_enclosure"], "passivation enclosure")
    pads = Column(pitch, size, enclosure)

    if enclosure < EXIT_LENGTH:
        raise RuleError(f"passivation enclosure of {enclosure / 1000:g} um is under the "
                        f"{EXIT_LENGTH / 1000:g} um of TopMetal2 beyond the opening (Pad.fR)")
    if pads.opening < PAD_WIDTH_MIN:
        raise RuleError(f"pad opening of {pads.opening / 1000:g} um is under the pad width "
                        f"of {PAD_WIDTH_MIN / 1000:g} um (Pad.aR)")
    if pads.opening > PAD_WIDTH_MAX:
        raise RuleError(f"pad opening of {pads.opening / 1000:g} um is over the pad width "
                        f"of {PAD_WIDTH_MAX / 1000:g} um (Pad.a1)")
    check_space(LAYER, pitch - size, size, size, "space between pads")
    return pads


def opening(pads, y0):
    """Passivation opening of the pad whose lower edge is at y0."""
    e = pads.enclosure
    return (e, y0 + e, pads.size - e, y0 + pads.size - e)


# ----------------------------------------------------------------------------
# GSG pad
# ----------------------------------------------------------------------------

def taper_steps(pads, section, feed):
    """Steps from the pad's metal edge to the line end, widths on the grid."""
    count = max(1, math.ceil(feed / TAPER_STEP))
    pad_half = pads.size // 2
    pad_inner = pads.pitch - pad_half
    line_half = section.signal_width // 2
    line_inner = line_half + section.gap
    line_outer = line_inner + section.ground_width

    def between(start, stop, fraction):
        return round((start + (stop - start) * fraction) / GRID) * GRID

    steps = []
    for index in range(count):
        fraction = (index + 1) / count
        steps.append(Step(pads.size + round(feed * index / count / GRID) * GRID,
                          pads.size + round(feed * (index + 1) / count / GRID) * GRID,
                          between(pad_half, line_half, fraction),
                          between(pad_inner, line_inner, fraction),
                          line_outer))
    return steps


def slit_offsets(section):
    """Slit columns of the line's signal, as distances (low, high) from its centre line."""
    half = section.signal_width // 2
    return [(c0 - half, c1 - half) for c0, c1 in cpw.slit_columns(section.signal_width)]


def check_taper(pads, section, feed, steps):
    rules = metal(LAYER)
    if steps[-1].ground_outer <= pads.pitch - pads.size // 2 + rules.width:
        raise RuleError(f"the line's grounds end {steps[-1].ground_outer / 1000:g} um from "
                        f"the centre and miss the ground pads, which start "
                        f"{(pads.pitch - pads.size // 2) / 1000:g} um from it")
    if section.slits and feed - SLIT_SETBACK - cpw.SLIT_BRIDGE // 2 > SLIT_RUN_MAX:
        raise RuleError(f"feed of {feed / 1000:g} um gives taper slits over "
                        f"{SLIT_RUN_MAX / 1000:g} um long (TM2.bR)")
    offsets = slit_offsets(section) if section.slits else []
    for step in steps:
        where = f"taper step at x = {step.x0 / 1000:g} um"
        width = 2 * step.signal_half
        check_width(LAYER, width, f"{where}: signal width", section.slits)
        check_width(LAYER, step.ground_outer - step.ground_inner, f"{where}: ground width")
        check_space(LAYER, step.ground_inner - step.signal_half, width,
                    step.ground_outer - step.ground_inner, f"{where}: gap")
        if offsets:
            finger = step.signal_half - max(high for _, high in offsets)
            check_width(LAYER, finger, f"{where}: finger outside the slits")
            if finger > SLIT_FREE_WIDTH:
                raise RuleError(f"{where}: finger outside the slits of {finger / 1000:g} um "
                                f"is wider than {SLIT_FREE_WIDTH / 1000:g} um (Slt.c)")


def gsg_parts(params):
    check_keys(params, GSG_KEYS)
    pads = column(params)
    feed = nm(params["feed"], "feed")
    if feed < EXIT_LENGTH:
        raise RuleError(f"feed of {feed / 1000:g} um is under the exit length of "
                        f"{EXIT_LENGTH / 1000:g} um (Pad.fR)")
    line = {key: params[key] for key in ("signal_width", "gap", "ground_width")}
    line.update(length=params["feed"], slits=params.get("slits", False))
    section = cpw.cross_section(line)
    even(section.signal_width, "signal width")
    steps = taper_steps(pads, section, feed)
    check_taper(pads, section, feed, steps)
    return pads, section, feed, steps


def draw_gsg(name, params):
    pads, section, feed, steps = gsg_parts(params)
    centre = pads.pitch + pads.size // 2
    drawing = Drawing(name)

    # Pads and openings
    for index, net in enumerate(("VSS", "S", "VSS")):
        y0 = index * pads.pitch
        drawing.add(LAYER, 0, y0, pads.size, y0 + pads.size)
        drawing.contact(GLASS, *opening(pads, y0))
        drawing.label(net, LAYER, *opening(pads, y0), 1 if net == "S" else 2)

    # Taper
    for step in steps:
        drawing.add(LAYER, step.x0, centre - step.signal_half, step.x1, centre + step.signal_half)
        drawing.add(LAYER, step.x0, centre - step.ground_outer, step.x1, centre - step.ground_inner)
        drawing.add(LAYER, step.x0, centre + step.ground_inner, step.x1, centre + step.ground_outer)
    if section.slits:
        x0 = pads.size + SLIT_SETBACK
        x1 = pads.size + feed - cpw.SLIT_BRIDGE // 2
        for low, high in slit_offsets(section):
            drawing.cut(LAYER, x0, centre + low, x1, centre + high)

    # Line end
    end = steps[-1]
    drawing.label("S", LAYER, end.x1, centre - end.signal_half, end.x1, centre + end.signal_half, 1)
    drawing.label("VSS", LAYER, end.x1, centre - end.ground_outer,
                  end.x1, centre - end.ground_inner, 2)
    drawing.label("VSS", LAYER, end.x1, centre + end.ground_inner,
                  end.x1, centre + end.ground_outer, 2)
    return drawing


# ----------------------------------------------------------------------------
# DC pads
# ----------------------------------------------------------------------------

def dc_ports(value):
    if not isinstance(value, list) or not value:
        raise RuleError(f"ports = {value!r} must be a list of net names")
    for port in value:
        if not isinstance(port, str) or not port.isidentifier():
            raise RuleError(f"port {port!r} must be a plain identifier")
        if port.lower() in RESERVED_NETS:
            raise RuleError(f"port {port!r} is taken by ngspice as the global ground")
    if len(set(value)) != len(value):
        raise RuleError(f"ports {value!r} name a net twice")
    return value


def dc_parts(params):
    check_keys(params, DC_KEYS)
    pads = column(params)
    ports = dc_ports(params["ports"])
    width = even(nm(params["exit_width"], "exit width"), "exit width")
    length = nm(params["exit_length"], "exit length")
    if width < EXIT_WIDTH:
        raise RuleError(f"exit width of {width / 1000:g} um is under {EXIT_WIDTH / 1000:g} um "
                        f"(Pad.eR)")
    if length < EXIT_LENGTH:
        raise RuleError(f"exit length of {length / 1000:g} um is under "
                        f"{EXIT_LENGTH / 1000:g} um (Pad.fR)")
    if width > pads.size:
        raise RuleError(f"exit width of {width / 1000:g} um is over the pad size of "
                        f"{pads.size / 1000:g} um")
    check_width(LAYER, width, "exit width")
    return pads, ports, width, length


def draw_dc(name, params):
    pads, ports, width, length = dc_parts(params)
    drawing = Drawing(name)
    for index, net in enumerate(ports):
        y0 = index * pads.pitch
        middle = y0 + pads.size // 2
        drawing.add(LAYER, 0, y0, pads.size, y0 + pads.size)
        drawing.add(LAYER, pads.size, middle - width // 2, pads.size + length, middle + width // 2)
        drawing.contact(GLASS, *opening(pads, y0))
        drawing.label(net, LAYER, *opening(pads, y0), index + 1)
        end = pads.size + length
        drawing.label(net, LAYER, end, middle - width // 2, end, middle + width // 2, index + 1)
    return drawing

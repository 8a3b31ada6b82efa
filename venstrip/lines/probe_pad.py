# ============================================================================
# probe_pad.py    capacitance and loss of a GSG probe pad
# ============================================================================
"""python -m venstrip.lines.probe_pad CELL [--design FILE] [--build DIR]

Prints the capacitance at S of a gsg_pad cell from signoff's extraction,
from Magic with a raised side halo and from the 2-D field solution, and
the pad's series resistance and substrate conductance at 24 GHz."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from scipy.constants import epsilon_0

from venstrip.cells import cpw, pad
from venstrip.cells.build import DesignError, cell_params, read_design
from venstrip.cells.rules import RuleError
from venstrip.lines import characterise, extracted, field, halo, itf, model, resistance

GENERATOR = "venstrip.lines.probe_pad"
DESIGN = Path("design/rflib.toml")
FREQUENCY = 24e9
REFERENCE_OHM = 50.0
CORNER, TEMP_C = "typ", 27.0
NM = 1e-9

# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------
# The field solution sums 2-D cross-sections along the pad and gives each
# open end the pad's own edge fringe. It fills the gaps with the stack's
# oxide and leaves the passivation over the opening in place, and Magic
# takes its fringe from the kit's tables, so the two differ by their models
# and not by a factor. CAPACITANCE_TOLERANCE bounds Magic's C at S with the
# raised halo against the field solution's.

CAPACITANCE_TOLERANCE = 0.15


class PadError(RuntimeError):
    """A pad that cannot be characterised."""


@dataclass(frozen=True)
class Segment:
    """A stretch of the cell along x with one cross-section, lengths in m."""
    length: float
    fingers: tuple             # (low, high) of each signal finger, from the centre line
    ground_inner: float
    ground_outer: float

    @property
    def metal_width(self):
        return sum(high - low for low, high in self.fingers)


@dataclass(frozen=True)
class SegmentField:
    segment: Segment
    signal_ground: float       # F/m
    signal_substrate: float
    ground_substrate: float


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def design_entry(cell, design=DESIGN):
    """The validated parts of a gsg_pad cell of the design file."""
    for entry in read_design(design):
        name, kind, params = cell_params(entry)
        if name == cell:
            if kind != "gsg_pad":
                raise PadError(f"{cell} in {design} is a {kind}, not a gsg_pad")
            return params
    raise PadError(f"no cell {cell} in {design}")


def segments(params):
    """The pad and every stretch of its taper, from the drawing's own steps."""
    pads, section, feed, steps = pad.gsg_parts(params)
    half = pads.size / 2
    result = [Segment(pads.size * NM, ((-half * NM, half * NM),),
                      (pads.pitch - half) * NM, (pads.pitch + half) * NM)]

    slits = pad.slit_offsets(section) if section.slits else []
    slit_x0 = pads.size + pad.SLIT_SETBACK
    slit_x1 = pads.size + feed - cpw.SLIT_BRIDGE // 2
    for step in steps:
        cuts = sorted({step.x0, step.x1} | {x for x in (slit_x0, slit_x1) if step.x0 < x < step.x1})
        for x0, x1 in zip(cuts[:-1], cuts[1:]):
            edges = [-step.signal_half]
            if slits and slit_x0 <= x0 and x1 <= slit_x1:
                for low, high in slits:
                    edges += [low, high]
            edges.append(step.signal_half)
            fingers = tuple((edges[i] * NM, edges[i + 1] * NM) for i in range(0, len(edges), 2))
            result.append(Segment((x1 - x0) * NM, fingers, step.ground_inner * NM,
                                  step.ground_outer * NM))
    return result


def open_ends(params):
    """Widths of the signal's two open ends in the cell alone: the pad's outer
    edge and the line end, m."""
    pads, section, _, _ = pad.gsg_parts(params)
    return pads.size * NM, section.signal_width * NM


# ----------------------------------------------------------------------------
# Field solution
# ----------------------------------------------------------------------------

def solve_segment(segment, stack):
    conductor = stack.conductor(cpw.LINE_LAYER)
    bottom, top = conductor.bottom, conductor.top
    boxes = [field.Box("S", low, high, bottom, top) for low, high in segment.fingers]
    boxes += [field.Box("VSS", -segment.ground_outer, -segment.ground_inner, bottom, top),
              field.Box("VSS", segment.ground_inner, segment.ground_outer, bottom, top)]
    layers = field.stack_layers(stack, "top", conductor)
    solution = field.solve(boxes, layers, substrate=0.0)
    return SegmentField(segment, solution.pair("S", "VSS"), solution.pair("S", field.SUBSTRATE),
                        solution.pair("VSS", field.SUBSTRATE))


def parallel_plate(area, stack):
    """Capacitance of AREA (m2) of TopMetal2 straight down to the silicon, F."""
    conductor = stack.conductor(cpw.LINE_LAYER)
    depth = 0.0
    for layer in stack.dielectrics:
        low, high = layer.bottom, min(layer.top, conductor.bottom)
        if high > low:
            depth += (high - low) / layer.permittivity
    if not depth > 0:
        raise PadError(f"{stack.path}: no dielectric under {cpw.LINE_LAYER}")
    return epsilon_0 * area / depth


@dataclass
class FieldPad:
    pieces: list               # SegmentField of the pad first, then the taper's
    edge: float                # F/m, fringe of one edge of the pad to the substrate
    ends: tuple                # m, widths of the open ends
    plate: float               # F, parallel-plate part of the signal pad alone

    def part(self, name, pieces=None):
        return sum(getattr(piece, name) * piece.segment.length
                   for piece in (self.pieces if pieces is None else pieces))

    @property
    def end_term(self):
        return self.edge * sum(self.ends)

    @property
    def line_end_term(self):
        """The fringe of the line end, which a line abutted there takes away."""
        return self.edge * self.ends[1]

    @property
    def pad_only(self):
        first = self.pieces[:1]
        return self.part("signal_ground", first) + self.part("signal_substrate", first)

    @property
    def signal_ground(self):
        return self.part("signal_ground")

    @property
    def signal_substrate(self):
        return self.part("signal_substrate") + self.end_term

    @property
    def total(self):
        return self.signal_ground + self.signal_substrate


def field_pad(params, stack=None):
    stack = stack if stack is not None else itf.read()
    cache, pieces = {}, []
    for segment in segments(params):
        key = (segment.fingers, segment.ground_inner, segment.ground_outer)
        if key not in cache:
            cache[key] = solve_segment(segment, stack)
        solved = cache[key]
        pieces.append(SegmentField(segment, solved.signal_ground, solved.signal_substrate,
                                   solved.ground_substrate))

    # One edge's fringe is what the pad's cross-section holds beyond its plate.
    first = pieces[0]
    width = first.segment.metal_width
    edge = (first.signal_substrate - parallel_plate(width, stack)) / 2
    if not edge > 0:
        raise PadError(f"the pad's field solution holds {first.signal_substrate * 1e9:.4g} fF/um, "
                       f"no more than its parallel plate")
    plate = parallel_plate(width * first.segment.length, stack)
    return FieldPad(pieces, edge, open_ends(params), plate)


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

def magic_pairs(netlist, cell):
    """(S to VSS, S to substrate) in F of an extracted pad, floating nodes eliminated."""
    network = extracted.read_subckt(netlist, cell)
    if "S" not in network.ports or "VSS" not in network.ports:
        raise PadError(f"{netlist}: ports {' '.join(network.ports)} lack S or VSS")
    pairs = extracted.line_pairs(network)
    if pairs["signal_ground"] + pairs["signal_substrate"] <= 0:
        raise PadError(f"{netlist}: no capacitance at S")
    return pairs["signal_ground"], pairs["signal_substrate"]


def halo_um(params):
    """Twice the widest gap of the cell, the pads' own or the line's."""
    pads, section, _, _ = pad.gsg_parts(params)
    return max(characterise.HALO_FLOOR_UM,
               2 * max(pads.pitch - pads.size, section.gap) / 1000)


# ----------------------------------------------------------------------------
# Loss at 24 GHz
# ----------------------------------------------------------------------------
# Every segment is a short line of the line model: its metal's internal
# impedance over its length, and its shunt admittance with the oxide
# capacitance in series with the silicon branch. The probe lands on the
# pad's centre, so half the pad carries the current into the taper.

@dataclass
class Loss:
    resistance: float          # ohm, probe point to the line end
    conductance: float         # S, shunt, at FREQUENCY
    capacitance: float         # F, Im(Y) / omega
    dissipated: float          # of the incident power, 50 ohm ports

    @property
    def q(self):
        return 2 * math.pi * FREQUENCY * self.capacitance / self.conductance


def segment_line(piece, scale=(1.0, 1.0)):
    """The line model of one segment; SCALE multiplies its S to VSS and
    S to substrate capacitance."""
    segment = piece.segment
    low = segment.fingers[0][0]
    high = segment.fingers[-1][1]
    gap = segment.ground_inner - high
    geometry = model.Geometry(high - low, gap, segment.ground_outer - segment.ground_inner)
    capacitance = model.Capacitance(piece.signal_ground * scale[0],
                                    piece.signal_substrate * scale[1],
                                    piece.ground_substrate)
    return model.Line.at_corner(geometry, capacitance, CORNER, TEMP_C)


def segment_resistance(segment, first, corner=CORNER, temp_c=TEMP_C):
    """Series R of one segment at FREQUENCY, ohm; the pad carries over half its length."""
    low = segment.fingers[0][0]
    high = segment.fingers[-1][1]
    width, gap = high - low, segment.ground_inner - high
    metal = resistance.internal_impedance(FREQUENCY, width, gap,
                                          segment.ground_outer - segment.ground_inner,
                                          resistance.sheet_resistance(corner, temp_c),
                                          resistance.width_delta(corner))
    carried = segment.length / 2 if first else segment.length
    return float(np.real(metal)) * carried * width / segment.metal_width


def series_resistance(params, corner=CORNER, temp_c=TEMP_C):
    """Probe point to line end, ohm at FREQUENCY, at a resistor corner and temperature."""
    return sum(segment_resistance(segment, index == 0, corner, temp_c)
               for index, segment in enumerate(segments(params)))


def loss(field_result, scale=(1.0, 1.0)):
    omega = 2 * math.pi * FREQUENCY
    series, shunt = 0.0, 0j
    for index, piece in enumerate(field_result.pieces):
        line = segment_line(piece, scale)
        shunt += complex(line.shunt(FREQUENCY)) * piece.segment.length
        series += segment_resistance(piece.segment, index == 0)

    # The open ends' fringe goes to the substrate through the pad's silicon branch.
    end_line = segment_line(field_result.pieces[0], scale)
    per_farad = complex(end_line.shunt(FREQUENCY)) / (1j * omega * (
        end_line.capacitance.signal_ground + end_line.capacitance.signal_substrate))
    shunt += per_farad * 1j * omega * field_result.end_term * scale[1]

    # Shunt Y at the probe, then the series R, between 50 ohm ports
    a, b = 1, series
    c, d = shunt, 1 + shunt * series
    denominator = a + b / REFERENCE_OHM + c * REFERENCE_OHM + d
    s11 = (a + b / REFERENCE_OHM - c * REFERENCE_OHM - d) / denominator
    s21 = 2 / denominator
    dissipated = 1 - abs(s11) ** 2 - abs(s21) ** 2
    return Loss(series, shunt.real, shunt.imag / omega, dissipated)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def figures(cell, design=DESIGN, build=Path("build"), stack=None):
    params = design_entry(cell, design)
    characterise.signoff_extract([cell])
    pex = magic_pairs(build / "extracted" / f"{cell}.spice", cell)
    side = halo_um(params)
    netlist = halo.extract(build / "mag" / f"{cell}.mag", cell, side,
                           build / "lines" / "halo" / f"{cell}.spice")
    full = magic_pairs(netlist, cell)
    solved = field_pad(params, stack)
    scale = (full[0] / solved.signal_ground if solved.signal_ground > 0 else 1.0,
             full[1] / solved.signal_substrate)
    return {"params": params, "halo_um": side, "pex": pex, "full": full, "field": solved,
            "loss_field": loss(solved), "loss_magic": loss(solved, scale)}


def deviation(magic_farad, field_farad):
    return magic_farad / field_farad - 1


def agrees(magic_farad, field_farad):
    return abs(deviation(magic_farad, field_farad)) <= CAPACITANCE_TOLERANCE


def report(cell, result):
    fF = 1e15
    solved = result["field"]
    pex, full = result["pex"], result["full"]
    rows = [("signoff extract", pex[0], pex[1]),
            (f"Magic, halo {result['halo_um']:g} um", full[0], full[1]),
            ("field solution", solved.signal_ground, solved.signal_substrate)]
    lines = [f"{cell}: capacitance at S (fF)",
             f"  {'source':<22} {'S-VSS':>8} {'S-sub':>8} {'total':>8}"]
    for name, ground, substrate in rows:
        ground, substrate = ground + 0.0, substrate + 0.0
        lines.append(f"  {name:<22} {ground * fF:8.2f} {substrate * fF:8.2f} "
                     f"{(ground + substrate) * fF:8.2f}")
    lines += [f"  field: signal pad alone {solved.pad_only * fF:.2f}, its parallel plate "
              f"{solved.plate * fF:.2f}, open ends {solved.end_term * fF:.2f}",
              f"  in place with a line abutted: Magic with the halo less the line end's "
              f"{solved.line_end_term * fF:.2f}, {(sum(full) - solved.line_end_term) * fF:.2f}",
              f"  Magic with the halo against the field solution: "
              f"{deviation(sum(full), solved.total) * 100:+.1f} % "
              f"(tolerance {CAPACITANCE_TOLERANCE * 100:.0f} %)",
              f"{cell}: loss at {FREQUENCY / 1e9:g} GHz, typical corner, {TEMP_C:g} degC"]
    for name, item in (("field C", result["loss_field"]), ("Magic C", result["loss_magic"])):
        lines.append(f"  {name:<8} R {item.resistance * 1e3:6.2f} mohm   G {item.conductance * 1e6:6.2f} uS"
                     f"   C {item.capacitance * fF:6.2f} fF   Q {item.q:6.1f}"
                     f"   dissipated {item.dissipated * 100:.3f} % "
                     f"({10 * math.log10(1 - item.dissipated):.4f} dB)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("cell")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        result = figures(args.cell, args.design, args.build)
    except (PadError, DesignError, RuleError, characterise.CharacteriseError,
            extracted.NetlistError, halo.ExtractionError, field.FieldError, itf.ItfError,
            FileNotFoundError) as error:
        print(f"probe_pad failed: {error}", file=sys.stderr)
        return 1
    print(report(args.cell, result))
    magic_total, field_total = sum(result["full"]), result["field"].total
    if not agrees(magic_total, field_total):
        print(f"probe_pad failed: Magic and the field solution differ by "
              f"{deviation(magic_total, field_total) * 100:+.1f} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

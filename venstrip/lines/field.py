# ============================================================================
# field.py    2-D electrostatic solution of a line cross-section
# ============================================================================

import math
from dataclasses import dataclass, field as dataclass_field

import numpy as np
from scipy.constants import epsilon_0, mu_0
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from venstrip.lines import itf

SUBSTRATE = "SUB"
FILLS = ("top", "bottom")

# ----------------------------------------------------------------------------
# Grid settings
# ----------------------------------------------------------------------------
# Steps are finest at the conductor edges and grow linearly with the distance
# from the nearest edge. The box reaches MARGIN times the conductors' span
# beyond them on every open side, where the normal field is set to zero.

FINEST = 1 / 48                # of the smallest conductor feature
GROWTH = 0.1                   # added step per unit distance from an edge
COARSEST = 0.25                # of the conductors' span
MARGIN = 12.0
SAMPLES = 400                  # per segment, for the step integral
MERGE = 1e-3                   # of the finest step: lines closer than this are one


class FieldError(ValueError):
    """A cross-section that cannot be solved."""


@dataclass(frozen=True)
class Box:
    """A conductor's rectangle in the cross-section, m. Equal bottom and top
    give a conductor of zero thickness."""
    terminal: str
    left: float
    right: float
    bottom: float
    top: float


@dataclass(frozen=True)
class Layer:
    bottom: float
    top: float
    permittivity: float


@dataclass
class Solution:
    terminals: list
    maxwell: np.ndarray        # F/m, charge on row terminal for 1 V on column terminal
    x: np.ndarray              # m
    z: np.ndarray
    potentials: dict = dataclass_field(repr=False)   # terminal: (nz, nx) array, V
    charges: dict = dataclass_field(repr=False, default_factory=dict)  # same, C/m per node

    def index(self, terminal):
        if terminal not in self.terminals:
            raise FieldError(f"no terminal {terminal!r}; the solution has "
                             f"{', '.join(self.terminals)}")
        return self.terminals.index(terminal)

    def pair(self, first, second):
        """Capacitance per unit length between two terminals, F/m."""
        return float(-self.maxwell[self.index(first), self.index(second)])

    def field(self, terminal):
        """(Ex, Ez) in V/m on the grid with TERMINAL at 1 V and the others at 0."""
        grad_z, grad_x = np.gradient(self.potentials[terminal], self.z, self.x)
        return -grad_x, -grad_z


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def axis(lines, edges, low, high, finest, coarsest):
    """Nodes from LOW to HIGH through every one of LINES, graded away from EDGES."""
    lines = np.unique(np.concatenate([[low, high], lines]))
    lines = lines[np.concatenate([[True], np.diff(lines) > MERGE * finest])]
    lines[-1] = high
    edges = np.asarray(edges, dtype=float)
    nodes = [lines[:1]]
    for start, stop in zip(lines[:-1], lines[1:]):
        samples = np.linspace(start, stop, SAMPLES)
        distance = np.min(np.abs(samples[:, None] - edges[None, :]), axis=1)
        step = np.minimum(coarsest, finest + GROWTH * distance)
        inverse = 1 / step
        reach = np.concatenate([[0], np.cumsum((inverse[1:] + inverse[:-1]) / 2
                                               * np.diff(samples))])
        count = max(1, math.ceil(reach[-1] - 1e-9))
        nodes.append(np.interp(np.linspace(0, reach[-1], count + 1)[1:], reach, samples))
    return np.concatenate(nodes)


def halve(nodes):
    """The same nodes with a midpoint in every step."""
    middle = (nodes[:-1] + nodes[1:]) / 2
    return np.insert(nodes, np.arange(1, len(nodes)), middle)


def features(boxes, substrate=None):
    """Widths, thicknesses and spaces of the conductors, m."""
    sizes = [box.right - box.left for box in boxes]
    if substrate is not None:
        sizes += [box.bottom - substrate for box in boxes]
    sizes += [box.top - box.bottom for box in boxes if box.top > box.bottom]
    for first in boxes:
        for second in boxes:
            if first is not second:
                for space in (second.left - first.right, second.bottom - first.top):
                    if space > 0:
                        sizes.append(space)
    return sizes


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

def check(boxes, layers):
    if not boxes:
        raise FieldError("a cross-section needs at least one conductor")
    for box in boxes:
        values = (box.left, box.right, box.bottom, box.top)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise FieldError(f"conductor {box.terminal}: {values} must be finite numbers")
        if not (box.right > box.left and box.top >= box.bottom):
            raise FieldError(f"conductor {box.terminal}: {values} is not a rectangle")
    for first in boxes:
        for second in boxes:
            if (first.terminal != second.terminal and first.left <= second.right
                    and second.left <= first.right and first.bottom <= second.top
                    and second.bottom <= first.top):
                raise FieldError(f"conductors {first.terminal} and {second.terminal} touch")
    for layer in layers:
        if not (layer.top > layer.bottom and layer.permittivity >= 1):
            raise FieldError(f"layer {layer} needs a positive thickness and a permittivity "
                             f"of at least 1")


def permittivity(layers, z_centres):
    values = np.ones_like(z_centres)
    for layer in layers:
        values[(z_centres > layer.bottom) & (z_centres < layer.top)] = layer.permittivity
    return values


def laplacian(x, z, eps):
    """Finite-volume matrix of div(eps grad) on the nodes, in units of eps0."""
    nx, nz = len(x), len(z)
    dx, dz = np.diff(x), np.diff(z)
    padded = np.zeros((nz + 1, nx + 1))
    padded[1:-1, 1:-1] = eps
    dx_pad = np.concatenate([[0], dx, [0]])
    dz_pad = np.concatenate([[0], dz, [0]])
    number = np.arange(nx * nz).reshape(nz, nx)

    # Each edge's weight is the flux through its half of the two cells beside it.
    horizontal = ((padded[:-1, 1:-1] * dz_pad[:-1, None] + padded[1:, 1:-1] * dz_pad[1:, None])
                  / (2 * dx[None, :]))
    vertical = ((padded[1:-1, :-1] * dx_pad[None, :-1] + padded[1:-1, 1:] * dx_pad[None, 1:])
                / (2 * dz[:, None]))
    first = np.concatenate([number[:, :-1].ravel(), number[:-1, :].ravel()])
    second = np.concatenate([number[:, 1:].ravel(), number[1:, :].ravel()])
    weight = np.concatenate([horizontal.ravel(), vertical.ravel()])
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([weight, weight, -weight, -weight])
    return coo_matrix((values, (rows, columns)), shape=(nx * nz,) * 2).tocsr()


def solve(boxes, layers=(), substrate=None, halvings=0):
    """Maxwell capacitance matrix and potentials of BOXES in LAYERS.

    SUBSTRATE is the height of a grounded plane (terminal SUB) that bounds the
    box from below, or None for open space. Each of HALVINGS halves every step.
    """
    boxes, layers = list(boxes), list(layers)
    check(boxes, layers)
    if substrate is not None and any(box.bottom <= substrate for box in boxes):
        raise FieldError("every conductor must lie above the substrate")

    # Grid
    left, right = min(b.left for b in boxes), max(b.right for b in boxes)
    bottom, top = min(b.bottom for b in boxes), max(b.top for b in boxes)
    span = max(right - left, top - bottom)
    finest, coarsest = FINEST * min(features(boxes, substrate)), COARSEST * span
    x_edges = [v for b in boxes for v in (b.left, b.right)]
    z_edges = [v for b in boxes for v in (b.bottom, b.top)]
    z_lines = z_edges + [v for layer in layers for v in (layer.bottom, layer.top)]
    if substrate is not None:
        z_lines.append(substrate)
    z_low = substrate if substrate is not None else bottom - MARGIN * span
    z_high = max([top] + [layer.top for layer in layers]) + MARGIN * span
    x = axis(x_edges, x_edges, left - MARGIN * span, right + MARGIN * span, finest, coarsest)
    z = axis([v for v in z_lines if z_low <= v <= z_high], z_edges, z_low, z_high,
             finest, coarsest)
    for _ in range(halvings):
        x, z = halve(x), halve(z)

    # Terminals
    tolerance = 1e-6 * finest
    grid_z, grid_x = np.meshgrid(z, x, indexing="ij")
    nodes = {}
    for box in boxes:
        inside = ((grid_x >= box.left - tolerance) & (grid_x <= box.right + tolerance)
                  & (grid_z >= box.bottom - tolerance) & (grid_z <= box.top + tolerance))
        nodes.setdefault(box.terminal, np.zeros_like(inside))
        nodes[box.terminal] |= inside
    if substrate is not None:
        if SUBSTRATE in nodes:
            raise FieldError(f"terminal name {SUBSTRATE} is kept for the substrate")
        nodes[SUBSTRATE] = np.zeros_like(grid_x, dtype=bool)
        nodes[SUBSTRATE][0, :] = True
    for name, mask in nodes.items():
        if not mask.any():
            raise FieldError(f"conductor {name} holds no grid node")
    terminals = list(nodes)

    # Matrix and its fixed part
    eps = permittivity(layers, (z[:-1] + z[1:]) / 2)[:, None] * np.ones(len(x) - 1)[None, :]
    matrix = laplacian(x, z, eps)
    fixed = np.zeros(len(x) * len(z), dtype=bool)
    for mask in nodes.values():
        fixed |= mask.ravel()
    free = ~fixed
    factor = splu(matrix[free][:, free].tocsc())
    coupling = matrix[free][:, fixed]

    # One solve per terminal; the charges come out of the full matrix.
    maxwell = np.zeros((len(terminals), len(terminals)))
    potentials, charges = {}, {}
    for column, name in enumerate(terminals):
        potential = nodes[name].ravel().astype(float)
        potential[free] = factor.solve(-(coupling @ potential[fixed]))
        charge = matrix @ potential
        for row, other in enumerate(terminals):
            maxwell[row, column] = charge[nodes[other].ravel()].sum() * epsilon_0
        potentials[name] = potential.reshape(len(z), len(x))
        charges[name] = (charge * epsilon_0).reshape(len(z), len(x))
    maxwell = (maxwell + maxwell.T) / 2
    return Solution(terminals, maxwell, x, z, potentials, charges)


# ----------------------------------------------------------------------------
# Coplanar line on the kit's stack
# ----------------------------------------------------------------------------

@dataclass
class CoplanarField:
    signal_ground: float       # F/m
    signal_substrate: float
    ground_substrate: float
    air: float                 # F/m, signal to grounds in vacuum, no substrate
    medium: Solution
    vacuum: Solution

    @property
    def inductance(self):
        return mu_0 * epsilon_0 / self.air

    @property
    def signal(self):
        return self.signal_ground + self.signal_substrate


def coplanar_boxes(signal_width, gap, ground_width, bottom, top):
    half = signal_width / 2
    outer = half + gap
    return [Box("S", -half, half, bottom, top),
            Box("VSS", -outer - ground_width, -outer, bottom, top),
            Box("VSS", outer, outer + ground_width, bottom, top)]


def stack_layers(stack, fill, conductor):
    """Dielectric layers of the stack. With fill 'bottom' the gaps beside the
    conductor are vacuum from its bottom to its top."""
    if fill not in FILLS:
        raise FieldError(f"gap fill {fill!r} must be one of {', '.join(FILLS)}")
    layers = []
    for d in stack.dielectrics:
        pieces = [(d.bottom, d.top)]
        if fill == "bottom":
            pieces = [(d.bottom, min(d.top, conductor.bottom)), (max(d.bottom, conductor.top), d.top)]
        layers += [Layer(low, high, d.permittivity) for low, high in pieces if high > low]
    return layers


def coplanar(signal_width, gap, ground_width, stack=None, layer="TopMetal2", fill="top",
             halvings=0):
    """Pair capacitances and air capacitance of a CPW on the stack's LAYER, per metre."""
    stack = stack if stack is not None else itf.read()
    boxes, conductor = coplanar_section(signal_width, gap, ground_width, stack, layer)
    medium = solve(boxes, stack_layers(stack, fill, conductor), substrate=0.0, halvings=halvings)
    vacuum = solve(boxes, halvings=halvings)
    return CoplanarField(medium.pair("S", "VSS"), medium.pair("S", SUBSTRATE),
                         medium.pair("VSS", SUBSTRATE), vacuum.pair("S", "VSS"),
                         medium, vacuum)


def coplanar_inductance(signal_width, gap, ground_width, stack=None, layer="TopMetal2"):
    """L per metre of a CPW from its air capacitance alone, H/m."""
    stack = stack if stack is not None else itf.read()
    boxes, _ = coplanar_section(signal_width, gap, ground_width, stack, layer)
    return mu_0 * epsilon_0 / solve(boxes).pair("S", "VSS")


def coplanar_section(signal_width, gap, ground_width, stack, layer):
    conductor = stack.conductor(layer)
    for name, value in (("signal width", signal_width), ("gap", gap),
                        ("ground width", ground_width)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FieldError(f"{name} {value!r} must be a positive length in m")
    return coplanar_boxes(signal_width, gap, ground_width, conductor.bottom,
                          conductor.top), conductor

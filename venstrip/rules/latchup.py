# ============================================================================
# latchup.py    LU.b distance from N+ Activ to a substrate tie
# ============================================================================
"""python -m venstrip.rules.latchup GDS_OR_FOLDER... [--kit KIT]

Finds, in every top cell, the point of N+ Activ in PWell farthest from a
substrate tie (P+ Activ in PWell) and compares its distance with LU.b.
Exit status 1 when a cell breaks the limit or cannot be measured."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from venstrip.rules.measure import (DEFAULT_KIT, MeasureError, drc_layer, figure, measure_files,
                                    read_layout, region, table)

RULE       = "LU.b"
LIMIT      = 20.0              # um
TOLERANCE  = 0.1               # database units, on the farthest distance
MAX_SPLITS = 4_000_000         # triangles evaluated before the search gives up
CHUNK      = 20_000


@dataclass
class Distance:
    cell: str
    distance: float = None     # um, None when there is nothing to measure
    point: tuple = None        # um
    tied: bool = True

    @property
    def measured(self):
        return self.distance is not None or not self.tied

    @property
    def margin(self):
        return None if self.distance is None else LIMIT - self.distance

    @property
    def passed(self):
        return self.tied and self.distance is not None and self.distance <= LIMIT


# ----------------------------------------------------------------------------
# Implant split
# ----------------------------------------------------------------------------
# N+ Activ is Activ outside pSD and nSD:block, P+ Activ is Activ in pSD, and
# PWell is everything outside NWell and PWell:block, as the kit's DRC derives
# them for its own LU.b.

def implant_regions(layout, cell, kit_name):
    layers = {name: region(layout, cell, drc_layer(kit_name, name))
              for name in ("Activ", "pSD", "nSD:block", "NWell", "PWell:block")}
    outside_pwell = layers["NWell"] + layers["PWell:block"]
    n_active = layers["Activ"] - layers["pSD"] - layers["nSD:block"] - outside_pwell
    ties = (layers["Activ"] & layers["pSD"]) - outside_pwell
    return n_active, ties


# ----------------------------------------------------------------------------
# Farthest point search
# ----------------------------------------------------------------------------
# Branch and bound on triangles of the N+ Activ. The distance to one tie
# edge is convex, so its maximum on a triangle sits at a corner, and the
# smallest of those corner maxima over all edges bounds the triangle from
# above. Distances are kept in database units to keep them exact on
# Manhattan shapes.

def segment_distances(points, segments):
    start, end = segments[:, :2], segments[:, 2:]
    along = end - start
    length = np.maximum((along * along).sum(axis=1), 1e-30)
    offset = points[:, None, :] - start[None, :, :]
    fraction = np.clip((offset * along[None]).sum(axis=2) / length[None], 0.0, 1.0)
    nearest = start[None] + fraction[..., None] * along[None]
    return np.hypot(*np.moveaxis(points[:, None, :] - nearest, 2, 0))


def triangles(n_active):
    corners = []
    for polygon in n_active.each():
        for trapezoid in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in trapezoid.each_point()]
            for index in range(1, len(points) - 1):
                corners.append([points[0], points[index], points[index + 1]])
    return np.array(corners, dtype=float)


def split(shapes):
    a, b, c = shapes[:, 0], shapes[:, 1], shapes[:, 2]
    ab, bc, ca = (a + b) / 2, (b + c) / 2, (c + a) / 2
    return np.concatenate([np.stack(corners, axis=1) for corners in
                           ((a, ab, ca), (ab, b, bc), (ca, bc, c), (ab, bc, ca))])


def farthest_point(n_active, ties):
    """(lower, upper, point) in database units: the farthest distance lies in [lower, upper]."""
    segments = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges()],
                        dtype=float)
    shapes = triangles(n_active)
    lower, upper, point = -1.0, -1.0, None
    evaluated = 0
    while len(shapes):
        evaluated += len(shapes)
        if evaluated > MAX_SPLITS:
            raise MeasureError(f"the farthest-point search did not settle within "
                               f"{MAX_SPLITS} triangles")
        keep = []
        for start in range(0, len(shapes), CHUNK):
            chunk = shapes[start:start + CHUNK]
            distances = segment_distances(chunk.reshape(-1, 2), segments).reshape(len(chunk), 3, -1)
            corner = distances.min(axis=2)
            bound = distances.max(axis=1).min(axis=1)
            best = np.unravel_index(corner.argmax(), corner.shape)
            if corner[best] > lower:
                lower, point = corner[best], tuple(chunk[best])
            keep.append((chunk, bound))
        survivors = []
        for chunk, bound in keep:
            settled = bound <= lower + TOLERANCE
            if settled.any():
                upper = max(upper, bound[settled].max())
            survivors.append(chunk[~settled])
        shapes = split(np.concatenate(survivors))
    return lower, max(upper, lower), point


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def measure(gds_path, kit_name=DEFAULT_KIT):
    """One Distance for every top cell of a GDS."""
    layout, cells = read_layout(gds_path)
    results = []
    for cell in cells:
        n_active, ties = implant_regions(layout, cell, kit_name)
        if n_active.is_empty():
            results.append(Distance(cell.name))
        elif ties.is_empty():
            results.append(Distance(cell.name, tied=False))
        else:
            lower, upper, (x, y) = farthest_point(n_active, ties)
            limit = LIMIT / layout.dbu
            if lower <= limit < upper:
                raise MeasureError(f"{cell.name}: the farthest N+ Activ lies between "
                                   f"{lower * layout.dbu:.4f} and {upper * layout.dbu:.4f} um "
                                   f"from a tie, too close to the {LIMIT:g} um limit to decide")
            results.append(Distance(cell.name, float(lower * layout.dbu),
                                    (float(x * layout.dbu), float(y * layout.dbu))))
    return results


def result_text(result):
    if not result.tied:
        return "FAIL, no substrate tie"
    if result.distance is None:
        return "no N+ Activ in PWell"
    return "pass" if result.passed else "FAIL"


def report(results):
    header = ("cell", "farthest N+ Activ (um)", "distance to tie (um)",
              "limit (um)", "margin (um)", "result")
    rows = []
    for result in results:
        point = "-" if result.point is None else f"({result.point[0]:.3f}, {result.point[1]:.3f})"
        rows.append((result.cell, point, figure(result.distance), f"{LIMIT:.3f}",
                     figure(result.margin), result_text(result)))
    return table(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.rules.latchup")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    args = parser.parse_args(argv)

    try:
        results, errors = measure_files(args.gds, lambda path: measure(path, args.kit))
    except MeasureError as error:
        print(f"{RULE} failed: {error}")
        return 1

    if results:
        print(report(results))
    for error in errors:
        print(f"{RULE} failed: {error}")
    broken = [result.cell for result in results if result.measured and not result.passed]
    measured = [result for result in results if result.measured]
    if broken:
        print(f"{RULE} failed: {', '.join(broken)} over {LIMIT:g} um from a substrate tie")
    if errors or broken:
        return 1
    if measured:
        worst = min(measured, key=lambda result: (result.margin, result.cell))
        print(f"{RULE} passed: {len(measured)} of {len(results)} cells measured, "
              f"worst margin {worst.margin:.3f} um in {worst.cell}")
    if len(measured) < len(results):
        print(f"{RULE}: {len(results) - len(measured)} of {len(results)} cells hold no N+ Activ "
              f"in PWell and were not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())

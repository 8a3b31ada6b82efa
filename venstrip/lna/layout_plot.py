# ============================================================================
# layout_plot.py    plot of the LNA's layout from its GDS
# ============================================================================
"""python -m venstrip.lna.layout_plot [build/gds/lna24.gds] [-o doc/lna24_layout.png]"""

import argparse
import sys
from pathlib import Path

from venstrip.rules import measure

GDS = Path("build/gds/lna24.gds")
OUT = Path("doc/lna24_layout.png")

# (layer, datatype), legend, face colour, opacity; drawn bottom first
LAYERS = (
    ((1, 0),   "Activ",            "#3a7d3a", 0.9),
    ((8, 0),   "Metal1",           "#1f4e9c", 0.6),
    ((67, 0),  "Metal5",           "#6f4fb5", 0.5),
    ((36, 0),  "MIM",              "#b5892a", 0.8),
    ((126, 0), "TopMetal1 strips", "#c0392b", 0.35),
    ((134, 0), "TopMetal2",        "#e69b3a", 0.55),
    ((9, 0),   "pad opening",      "#555555", 0.6),
)


class PlotError(ValueError):
    """A GDS that cannot be plotted."""


def polygons(path):
    try:
        layout, tops = measure.read_layout(path)
    except measure.MeasureError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if len(tops) != 1:
        raise PlotError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    found = {}
    for key, *_ in LAYERS:
        found[key] = [[(point.x * layout.dbu, point.y * layout.dbu)
                       for point in polygon.each_point_hull()]
                      for polygon in measure.region(layout, top, key).each()]
    if not found.get((134, 0)):
        raise PlotError(f"{path} has no TopMetal2")
    return top.name, top.dbbox(), found


def plot(path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    name, box, found = polygons(path)
    figure, axes = plt.subplots(figsize=(12, 6.5))
    for key, legend, colour, alpha in LAYERS:
        for points in found.get(key, []):
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none",
                                   alpha=alpha))
    axes.set_xlim(box.left - 10, box.right + 10)
    axes.set_ylim(box.bottom - 10, box.top + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}, {box.width():.0f} by {box.height():.0f} um, drawn by "
                   f"venstrip.lna.layout")
    axes.legend(handles=[Patch(facecolor=colour, alpha=alpha, label=legend)
                         for _, legend, colour, alpha in LAYERS],
                loc="lower right", fontsize=8)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lna.layout_plot")
    parser.add_argument("gds", type=Path, nargs="?", default=GDS)
    parser.add_argument("-o", "--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        plot(args.gds, args.out)
    except PlotError as error:
        print(f"venstrip.lna.layout_plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

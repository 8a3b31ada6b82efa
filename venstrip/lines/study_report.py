# ============================================================================
# study_report.py    tables and plot of the Table I study
# ============================================================================
"""python -m venstrip.lines.study_report [--table DIR] [--plot FILE]

Prints, as reStructuredText tables, the optimum of each total width and
strip column beside Table I of the High-Q Slow-Wave Coplanar Waveguides
paper, and the figures of the cross-sections proposed for the LNA at the
three corners. With --plot it writes Q and vp/c against W as a PNG, which
needs matplotlib (the project's plot extra)."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from scipy.constants import c as LIGHT

from venstrip.lines import itf, model, strips, study
from venstrip.lines.summary import rows_table

TABLE = Path("design/table1")
FREQUENCY = 24e9
UM = 1e-6

# Table I of the paper: W, Ws/S/Wg in um, Z0 near 40 ohm, SL = SS = 3 um.
PAPER = {45: (10, 7.5, 10), 90: (28, 21, 10), 135: (18, 38.5, 20),
         180: (20, 55, 25), 225: (22, 76.5, 25), 270: (24, 98, 25)}

# corner    resistor corner, temperature
CORNERS = {"tt": ("typ", 27.0), "slow_hot": ("wcs", 85.0), "fast_cold": ("bcs", -40.0)}


class ReportError(ValueError):
    """A study file that is missing or lacks a field."""


def read(folder=TABLE):
    """{width: data} of every study file, in order of width."""
    found = {}
    for width in study.WIDTHS:
        path = Path(folder) / f"w{width:03d}.toml"
        try:
            with open(path, "rb") as handle:
                found[width] = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"{path}: {error}") from None
        columns = [c.get("name") for c in found[width].get("column", [])]
        if columns != list(study.COLUMNS):
            raise ReportError(f"{path}: columns {columns}, expected {list(study.COLUMNS)}")
    return found


def optimum(data, column):
    entry = next(c for c in data["column"] if c["name"] == column)
    if entry.get("found") is True:
        return entry
    if entry.get("found") is False:
        return None
    raise ReportError(f"column {column} has no found flag")


def candidate_line(data, column, shape, corner, stack):
    """The model Line of a studied candidate (Ws, S, Wg in um) at a corner."""
    ws, s, wg = shape
    for c in data["candidate"]:
        if c["column"] == column and (c["signal_width"], c["gap"], c["ground_width"]) == shape:
            break
    else:
        raise ReportError(f"no candidate {ws}/{s}/{wg} um in column {column}")
    capacitance = model.Capacitance(*(c[f"c_{part}_ff_um"] * 1e-9 for part in ("sg", "ss", "gs")))
    layer, strip_length, strip_spacing = study.COLUMNS[column]
    loss = strips.strip_loss(ws * UM, s * UM, wg * UM,
                             strips.Shield(layer, strip_length * UM, strip_spacing * UM), stack)
    resistor, temp_c = CORNERS[corner]
    return model.Line.at_corner(model.Geometry(ws * UM, s * UM, wg * UM), capacitance,
                                resistor, temp_c, loss)


def per_degree_um(figures):
    """Length of one degree at 24 GHz, um."""
    return LIGHT / (FREQUENCY * math.sqrt(figures["eps_eff"])) / 360 / UM


def optimum_rows(found):
    rows = []
    for width, data in found.items():
        paper = "/".join(f"{v:g}" for v in PAPER[width])
        row = [str(width), paper]
        for column in study.COLUMNS:
            best = optimum(data, column)
            if best is None:
                lowest = next(c for c in data["column"] if c["name"] == column)["lowest_z0_ohm"]
                row += [f"none ({lowest:.1f})", "", "", ""]
            else:
                row += [f"{best['signal_width']:g}/{best['gap']:g}/{best['ground_width']:g}",
                        f"{best['z0_ohm']:.1f}", f"{best['q']:.1f}", f"{best['vp_ratio']:.3f}"]
        rows.append(row)
    return rows


def plot(found, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.0, 2.8), dpi=100)
    for column, marker in zip(study.COLUMNS, ("o", "s")):
        points = [(w, optimum(d, column)) for w, d in found.items()]
        points = [(w, best) for w, best in points if best is not None]
        widths = [w for w, _ in points]
        left.plot(widths, [b["q"] for _, b in points], marker=marker, label=column)
        right.plot(widths, [b["vp_ratio"] for _, b in points], marker=marker, label=column)
    left.set(xlabel="W (um)", ylabel="Q at 24 GHz", title="Q at 40 ohm")
    right.set(xlabel="W (um)", ylabel="vp / c", title="vp / c at 40 ohm")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": f"python -m venstrip.lines.study_report"})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lines.study_report")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--propose", action="append", default=[],
                        metavar="W:COLUMN:WS/S/WG", help="a cross-section to tabulate at corners")
    args = parser.parse_args(argv)
    try:
        found = read(args.table)
        print(rows_table(("W", "Paper Ws/S/Wg", "Metal5 Ws/S/Wg", "Z0", "Q", "vp/c",
                          "TopMetal1 Ws/S/Wg", "Z0", "Q", "vp/c"), optimum_rows(found)))
        if args.propose:
            stack = itf.read()
            rows = []
            for item in args.propose:
                width, column, shape = item.split(":")
                shape = tuple(float(v) for v in shape.split("/"))
                for corner in CORNERS:
                    line = candidate_line(found[int(width)], column, shape, corner, stack)
                    figures = line.figures(FREQUENCY)
                    rows.append((f"{width}:{column}", "/".join(f"{v:g}" for v in shape), corner,
                                 f"{figures['z0_ohm']:.1f}", f"{figures['q']:.1f}",
                                 f"{per_degree_um(figures):.2f}"))
            print()
            print(rows_table(("Study row", "Ws/S/Wg", "Corner", "Z0 (ohm)", "Q",
                              "um per degree"), rows))
        if args.plot:
            plot(found, args.plot)
            print(f"wrote {args.plot}")
    except (ReportError, KeyError, ValueError, StopIteration) as error:
        print(f"study report failed: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

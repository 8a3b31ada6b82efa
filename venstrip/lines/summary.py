# ============================================================================
# summary.py    line model figures and the scikit-rf comparison
# ============================================================================
"""python -m venstrip.lines.summary

Prints, as reStructuredText tables, the line model's figures at 24 GHz for
every cross-section of the characterised table at the typical corner and
27 degC, the strip loss of each slow-wave cross-section (ohm/m) with its Q
without and with it, each plain CPW's L and Z0 against scikit-rf's CPW
media, and its L and C against the field solution on the kit's stack."""

import math
import sys
import tomllib

import numpy as np
from scipy.constants import c as LIGHT

from venstrip.lines import conformal, field, itf, library, model, skrf_compare

FREQUENCY = 24e9
SKRF_HEIGHT = 1.0              # m, so that scikit-rf's substrate is a half space


def cross_sections(table=library.TABLE):
    with open(table, "rb") as handle:
        return tomllib.load(handle)["section"]


def line(entry, corner="typ", temp_c=27.0, stack=None):
    """The model of a cross-section, with its strip loss if it has strips."""
    name = entry["cells"][0]
    _, _, geometry = library.design_cell(name)
    return model.Line.at_corner(geometry, library.capacitance(entry), corner, temp_c,
                                library.strip_loss(name, stack=stack))


def strip_row(name, typical):
    """Q without and with the strip loss, and the loss's parts, at 24 GHz."""
    loss = typical.strips
    bare = typical.without_strip_loss()
    z0 = bare.impedance(FREQUENCY)
    eddy = loss.eddy(FREQUENCY)[0]
    charging = abs(z0) ** 2 * loss.conductance(FREQUENCY)[0]
    conductor = typical.conductor(FREQUENCY).real
    shield = loss.shield
    return (name, shield.layer, f"{shield.strip_length * 1e6:g}/{shield.strip_spacing * 1e6:g}",
            f"{conductor:.0f}", f"{eddy.real:.0f}", f"{charging:.0f}",
            f"{eddy.imag / (2 * math.pi * FREQUENCY) / typical.inductance * 100:+.1f}",
            f"{bare.figures(FREQUENCY)['q']:.1f}", f"{typical.figures(FREQUENCY)['q']:.1f}")


def effective_capacitance(typical):
    """C per unit length that the shunt branch presents at 24 GHz."""
    return float(np.imag(typical.shunt(FREQUENCY)) / (2 * math.pi * FREQUENCY))


def skrf_comparison(entry):
    """The plain CPW against scikit-rf with the model's own effective permittivity.

    scikit-rf takes the line as lying on a half space, whose effective
    permittivity is (eps_r + 1) / 2, so eps_r = 2 eps_eff - 1 gives both
    the same permittivity.
    """
    typical = line(entry)
    capacitance = effective_capacitance(typical)
    eps_eff = LIGHT ** 2 * typical.inductance * capacitance
    g = typical.geometry
    return skrf_compare.compare(g.signal_width, g.gap, g.ground_width, g.thickness,
                                2 * eps_eff - 1, SKRF_HEIGHT, FREQUENCY, capacitance)


def field_comparison(entry, stack):
    """The plain CPW's model L and Magic's raised-halo C against the field
    solution, for both gap fills. Returns (L model, {fill: CoplanarField})."""
    typical = line(entry)
    g = typical.geometry
    solutions = {fill: field.coplanar(g.signal_width, g.gap, g.ground_width, stack, fill=fill)
                 for fill in field.FILLS}
    return typical.inductance, solutions


def percent(value, reference):
    return f"{(value / reference - 1) * 100:+.1f}"


def rows_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(f"{item:<{w}}" for item, w in zip(header, widths)), rule]
    lines += [" ".join(f"{item:<{w}}" for item, w in zip(row, widths)) for row in rows]
    return "\n".join(line.rstrip() for line in lines + [rule])


def main():
    rows, comparisons, inductances, capacitances, losses, refused = [], [], [], [], [], []
    stack = itf.read()
    for entry in cross_sections():
        typical = line(entry, stack=stack)
        figures = typical.figures(FREQUENCY)
        name = entry["cells"][0].rsplit("_l", 1)[0]
        if typical.strips is not None:
            losses.append(strip_row(name, typical))
        total = effective_capacitance(typical) * 1e9
        rows.append((name, f"{typical.inductance * 1e6:.4f}", f"{total:.4f}",
                     f"{figures['z0_ohm']:.1f}", f"{figures['eps_eff']:.2f}",
                     f"{figures['vp_ratio']:.3f}", f"{figures['alpha_db_per_mm']:.3f}",
                     f"{figures['q']:.1f}"))
        if entry["kind"] != "cpw":
            continue

        g = typical.geometry
        infinite = conformal.inductance(g.signal_width, g.gap, math.inf, g.thickness)
        try:
            result = skrf_comparison(entry)
        except ValueError as error:
            refused.append(f"{name}: {error}")
            result = None
        if result is not None:
            comparisons.append((name, f"{result.L_model * 1e6:.4f}", f"{infinite * 1e6:.4f}",
                                f"{result.L_skrf * 1e6:.4f}",
                                f"{result.L_difference * 100:+.1f}", f"{result.Z0_model:.1f}",
                                f"{result.Z0_skrf:.1f}", f"{result.Z0_difference * 100:+.1f}"))

        inductance, solutions = field_comparison(entry, stack)
        solved = solutions["top"].inductance
        skrf_l = ("none", "none") if result is None else \
            (f"{result.L_skrf * 1e6:.4f}", percent(result.L_skrf, solved))
        inductances.append((name, f"{inductance * 1e6:.4f}", f"{solved * 1e6:.4f}",
                            percent(inductance, solved), *skrf_l))
        magic = library.capacitance(entry)
        magic_signal = (magic.signal_ground + magic.signal_substrate) * 1e9
        row = [name, f"{magic_signal:.4f}"]
        for fill in field.FILLS:
            signal = solutions[fill].signal * 1e9
            row += [f"{signal:.4f}", percent(magic_signal, signal)]
        row += [f"{magic.signal_ground * 1e9:.4f}", f"{solutions['top'].signal_ground * 1e9:.4f}",
                f"{solutions['bottom'].signal_ground * 1e9:.4f}"]
        capacitances.append(row)

    print(rows_table(("Cross-section", "L (nH/mm)", "C (fF/um)", "Z0 (ohm)", "eps_eff",
                      "vp/c", "alpha (dB/mm)", "Q"), rows))
    print()
    print(rows_table(("Cross-section", "Strips", "SL/SS (um)", "R TM2", "R eddy", "R charging",
                      "dL (%)", "Q without", "Q with"), losses))
    print()
    print(rows_table(("Cross-section", "L model", "L, wg = inf", "L skrf", "dL (%)", "Z0 model",
                      "Z0 skrf", "dZ0 (%)"), comparisons))
    for line_text in refused:
        print(f"no scikit-rf value for {line_text}")
    print()
    print(rows_table(("Cross-section", "L model", "L field", "dL (%)", "L skrf", "dL skrf (%)"),
                     inductances))
    print()
    print(rows_table(("Cross-section", "C Magic", "C top", "dC (%)", "C bottom", "dC (%)",
                      "S-VSS Magic", "S-VSS top", "S-VSS bottom"), capacitances))
    return 0


if __name__ == "__main__":
    sys.exit(main())

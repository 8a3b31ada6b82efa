# ============================================================================
# piece_bench.py    piece bench on signoff's extraction of one piece
# ============================================================================
"""python -m venstrip.lines.piece_bench CELL
Run by signoff as a command bench at every corner, with SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_RES and SIGNOFF_TEMP set. Prints, for each port besides
VSS, the capacitance that ngspice sees there with every other port held at
0, the same from the reduced network, its direct part, and how far the
committed piece table lies from this extraction. A bend or tee also prints
the series R at 24 GHz and L of its centre line at the corner, and a
transition the R and L of its via stack, and a GSG pad the series R from
the probe point to the line end."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from venstrip import kit
from venstrip.cells import bend, build, tee
from venstrip.cells.rules import RuleError
from venstrip.lines import extracted, itf, model, pieces, probe_pad, resistance, sparams, via_stack
from venstrip.lines.extracted import NetlistError

CAPACITANCE_FREQUENCY = 1e9
SERIES_FREQUENCY = 24e9
DESIGN = Path("design/rflib.toml")
NO_CAPACITANCE = model.Capacitance(0.0, 0.0, 0.0)

# Magic's resistance sets of the via stack at each of signoff's resistor corners
VIA_CORNERS = {"typ": "typical", "bcs": "fast", "wcs": "slow"}
RESULT = re.compile(r"^venstrip c_sim_ff (\S+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    """A bench that cannot run or read its own simulation."""


def deck(cell, netlist, ports, port):
    nodes = " ".join("drive" if name == port else "0" for name in ports)
    return "\n".join([
        f"* piece bench of {cell}, capacitance seen at {port}",
        f".include {netlist}",
        f"xpiece {nodes} {cell}",
        "vdrive drive 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        f"let cff = -imag(i(vdrive)) / (2 * pi * {CAPACITANCE_FREQUENCY:g}) * 1e15",
        'echo "venstrip c_sim_ff $&cff"',
        ".endc",
        ".end",
        ""])


def simulate(cell, netlist, ports, port, folder):
    name = f"piece_{cell}_{port}"
    output = sparams.run_deck(deck(cell, Path(netlist).resolve(), ports, port), folder, name)
    found = RESULT.findall(output)
    try:
        femtofarad = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        femtofarad = math.nan
    if not math.isfinite(femtofarad) or femtofarad <= 0:
        raise BenchError(f"ngspice printed no capacitance at {port} of {cell}, see {name}.ngspice.log")
    return femtofarad


def table_error_pct(own, committed):
    """Largest difference of the committed pex figures from this extraction, %."""
    worst = 0.0
    for key in ("pex_direct", "pex_strips", "pex_ground", "pex_substrate", "pex_others"):
        scale = max(abs(committed[key]), abs(own[key]), 1e-3)
        worst = max(worst, abs(own[key] - committed[key]) / scale * 100)
    return worst


def figures(cell, netlist, folder, table=pieces.TABLE):
    network = extracted.read_subckt(netlist, cell)
    result = {"floating_strips": len(extracted.floating_groups(network))}
    worst_table = 0.0
    for port in pieces.signal_ports(network):
        ground, substrate, others, direct = (value * 1e15 for value in pieces.split(network, port))
        total = ground + substrate + others
        simulated = simulate(cell, netlist, network.ports, port, folder)
        own = {"pex_direct": direct, "pex_strips": total - direct, "pex_ground": ground,
               "pex_substrate": substrate, "pex_others": others}
        worst_table = max(worst_table, table_error_pct(own, pieces.entry(cell, port, table)))
        key = port.lower()
        result[f"c_{key}_ff"] = total
        result[f"c_{key}_direct_ff"] = direct
        result[f"c_{key}_sim_ff"] = simulated
        result[f"c_{key}_sim_error_pct"] = abs(simulated - total) / total * 100
    result["table_error_pct"] = worst_table
    return result


# ----------------------------------------------------------------------------
# Series R and L
# ----------------------------------------------------------------------------
# A bend or tee arm is taken as its line's conductors over its centre-line
# length, as the LNA's ladders place it. The strips' eddy and charging loss,
# which the LNA's ladders add from the field solution, is left out here.

def design_entry(cell, design=DESIGN):
    for entry in build.read_design(design):
        name, kind, params = build.cell_params(entry)
        if name == cell:
            return kind, params
    raise pieces.PieceError(f"no cell {cell} in {design}")


def arm_series(params, prefix, length_um, corner, temp_c):
    """(R at 24 GHz in ohm, L in pH) of LENGTH_UM of the cross-section named by PREFIX."""
    section = bend.section(params, prefix)
    geometry = model.Geometry(section.signal_width * 1e-9, section.gap * 1e-9,
                              section.ground_width * 1e-9)
    line = model.Line.at_corner(geometry, NO_CAPACITANCE, corner, temp_c)
    impedance = complex(line.series(SERIES_FREQUENCY)) * length_um * 1e-6
    return impedance.real, impedance.imag / (2 * np.pi * SERIES_FREQUENCY) * 1e12


def series_figures(cell, kind, params, corner, temp_c, build_folder=Path("build")):
    if kind == "bend":
        r, l = arm_series(params, "", bend.centre_line_um(params), corner, temp_c)
        return {"r_24ghz_ohm": r, "l_ph": l}
    if kind == "tee":
        result = {}
        for arm, prefix, length in zip("abc", ("", "", "stub_"), tee.centre_line_um(params)):
            r, l = arm_series(params, prefix, length, corner, temp_c)
            result[f"r_{arm}_24ghz_ohm"], result[f"l_{arm}_ph"] = r, l
        return result
    if kind == "gsg_pad":
        return {"r_24ghz_ohm": probe_pad.series_resistance(params, corner, temp_c)}
    if kind == "transition":
        stack = via_stack.figures(cell, DESIGN, build_folder / "gds" / f"{cell}.gds",
                                  build_folder / "extracted" / f"{cell}.spice")
        return {"r_ohm": stack.resistance[VIA_CORNERS[corner]],
                "l_ph": stack.inductance * 1e12}
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lines.piece_bench")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        netlist, folder = os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_DIR")
        if not netlist or not folder:
            raise BenchError("SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        corner, temp_c = resistance.signoff_corner()
        result = figures(args.cell, netlist, folder)
        kind, params = design_entry(args.cell)
        result.update(series_figures(args.cell, kind, params, corner, temp_c))
    except (BenchError, NetlistError, pieces.PieceError, sparams.SimulationError,
            via_stack.StackError, probe_pad.PadError, kit.KitError, itf.ItfError,
            build.DesignError, RuleError, ValueError) as error:
        print(f"piece bench failed: {error}", file=sys.stderr)
        return 1

    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

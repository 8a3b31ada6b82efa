# ============================================================================
# bench.py    line bench on signoff's extraction of one line cell
# ============================================================================
"""python -m venstrip.lines.bench CELL

Run by signoff as a command bench at every corner, with SIGNOFF_NETLIST,
SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_RES and SIGNOFF_TEMP set."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from venstrip.lines import extracted, ladder, library, model, resistance, sparams
from venstrip.lines.extracted import NetlistError

SIGNAL = "S"
CAPACITANCE_FREQUENCY = 1e9
FIGURE_FREQUENCY = 24e9
RESULT = re.compile(r"^venstrip c_sim_ff (\S+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    """A bench that cannot run or read its own simulation."""


# ----------------------------------------------------------------------------
# Capacitance at S
# ----------------------------------------------------------------------------

def deck(cell, netlist):
    return "\n".join([
        f"* line bench of {cell}, capacitance seen at S",
        f".include {netlist}",
        f"xline sig 0 {cell}",
        "vs sig 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        f"let cff = -imag(i(vs)) / (2 * pi * {CAPACITANCE_FREQUENCY:g}) * 1e15",
        'echo "venstrip c_sim_ff $&cff"',
        ".endc",
        ".end",
        ""])


def simulate(cell, netlist, folder):
    """Capacitance at S in fF, from an ngspice AC run on the extraction."""
    output = sparams.run_deck(deck(cell, Path(netlist).resolve()), folder, f"line_{cell}")
    found = RESULT.findall(output)
    try:
        femtofarad = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        femtofarad = math.nan
    if not math.isfinite(femtofarad):
        raise BenchError(f"ngspice printed no capacitance for {cell}, see line_{cell}.ngspice.log")
    return femtofarad


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def cell_capacitance(network, length, entry):
    """Per unit length: the extraction's own pairs plus the table's halo correction."""
    own = extracted.line_pairs(network)
    correction = library.halo_correction(entry)
    return model.Capacitance(*(own[part] / length + getattr(correction, part)
                               for part in library.PARTS))


def ladder_figures(name, line, length, header, folder):
    """Line figures at 24 GHz from the ladder's simulated S-parameters."""
    text, foster = ladder.subckt(name, line, length)
    includes = [header] if header else []
    frequencies, s = sparams.run(sparams.deck(f"ladder of {name}", includes, text, name,
                                              [FIGURE_FREQUENCY]), folder, name)
    gamma, z0 = sparams.line_from_abcd(sparams.abcd_from_s(s), length)
    if not (gamma[0].real > 0 and gamma[0].imag > 0):
        raise BenchError(f"{name}: the ladder gives alpha {gamma[0].real:g} and "
                         f"beta {gamma[0].imag:g} per metre")
    figures = model.line_figures(gamma[0], z0[0], frequencies[0])
    figures["fit_error_pct"] = float(foster.error * 100)
    return figures


def environment():
    netlist, folder = os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not netlist or not folder or not header:
        raise BenchError("SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_HEADER must be set")
    return netlist, folder, header


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lines.bench")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        netlist, folder, header = environment()
        corner, temp_c = resistance.signoff_corner()
        network = extracted.read_subckt(netlist, args.cell)
        strips = len(extracted.floating_groups(network))
        series = extracted.signal_capacitance(network, SIGNAL) * 1e15
        simulated = simulate(args.cell, netlist, folder)

        _, length, geometry = library.design_cell(args.cell)
        capacitance = cell_capacitance(network, length, library.section(args.cell))
        loss = library.strip_loss(args.cell)
        line = model.Line.at_corner(geometry, capacitance, corner, temp_c, loss)
        figures = ladder_figures(f"tl_{args.cell}", line, length, header, folder)
        if loss is not None:
            # the same ladder without the strip loss, for the datasheet
            bare = ladder_figures(f"tl_{args.cell}_bare", line.without_strip_loss(), length,
                                  header, folder)
            figures["q_without_strip_loss"] = bare["q"]
    except (BenchError, NetlistError, library.LibraryError, sparams.SimulationError,
            ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    print(f"floating_strips = {strips}")
    print(f"c_sg_ff = {simulated:.6g}")
    print(f"c_sg_series_ff = {series:.6g}")
    for key, number in figures.items():
        print(f"{key} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

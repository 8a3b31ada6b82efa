# ============================================================================
# qbench.py    Q of a slow-wave line over a plain CPW of equal Z0
# ============================================================================
"""python -m venstrip.lines.qbench SLOW_CELL PLAIN_CELL

Run by signoff as a command bench with cell = SLOW_CELL. Only the slow-wave
cell is in the bench's netlist, so the plain CPW takes its capacitance from
the characterised table. Both ladders have SLOW_CELL's length, and the
slow-wave one carries its strip loss."""

import argparse
import sys

from venstrip.lines import bench, extracted, library, model, resistance, sparams

def mismatch_pct(slow, plain):
    """How far the plain line's Z0 lies from the slow-wave line's, either way."""
    return abs(plain / slow - 1) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lines.qbench")
    parser.add_argument("slow")
    parser.add_argument("plain")
    args = parser.parse_args(argv)

    try:
        netlist, folder, header = bench.environment()
        corner, temp_c = resistance.signoff_corner()
        slow_kind, length, slow_geometry = library.design_cell(args.slow)
        plain_kind, _, plain_geometry = library.design_cell(args.plain)
        if slow_kind != "swcpw" or plain_kind != "cpw":
            raise bench.BenchError(f"{args.slow} must be a slow-wave cell and {args.plain} a plain one")

        network = extracted.read_subckt(netlist, args.slow)
        slow_capacitance = bench.cell_capacitance(network, length, library.section(args.slow))
        plain_capacitance = library.capacitance(library.section(args.plain))
        lines = {"slow": model.Line.at_corner(slow_geometry, slow_capacitance, corner, temp_c,
                                              library.strip_loss(args.slow)),
                 "plain": model.Line.at_corner(plain_geometry, plain_capacitance, corner, temp_c)}

        figures = {}
        for label, line in lines.items():
            result = bench.ladder_figures(f"tl_{label}", line, length, header, folder)
            figures[f"q_{label}"] = result["q"]
            figures[f"z0_{label}_ohm"] = result["z0_ohm"]
    except (bench.BenchError, extracted.NetlistError, library.LibraryError,
            sparams.SimulationError, ValueError) as error:
        print(f"q bench failed: {error}", file=sys.stderr)
        return 1

    mismatch = mismatch_pct(figures["z0_slow_ohm"], figures["z0_plain_ohm"])
    for key, number in figures.items():
        print(f"{key} = {number:.6g}")
    print(f"z0_mismatch_pct = {mismatch:.6g}")
    print(f"ratio = {figures['q_slow'] / figures['q_plain']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

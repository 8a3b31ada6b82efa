# ============================================================================
# piece_bench.py    piece bench on signoff's extraction of one piece
# ============================================================================
"""python -m venstrip.lines.piece_bench CELL
Run by signoff as a command bench at every corner, with SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_HEADER set. Prints, for each port besides VSS, the
capacitance that ngspice sees there with every other port held at 0, the
same from the reduced network, its direct part, and how far the committed
piece table lies from this extraction."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from venstrip.lines import extracted, pieces, sparams
from venstrip.lines.extracted import NetlistError

CAPACITANCE_FREQUENCY = 1e9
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lines.piece_bench")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        netlist, folder = os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_DIR")
        if not netlist or not folder:
            raise BenchError("SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        result = figures(args.cell, netlist, folder)
    except (BenchError, NetlistError, pieces.PieceError, sparams.SimulationError,
            ValueError) as error:
        print(f"piece bench failed: {error}", file=sys.stderr)
        return 1

    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

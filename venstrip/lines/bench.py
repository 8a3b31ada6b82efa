# ============================================================================
# bench.py    line bench on signoff's extraction of one line cell
# ============================================================================
"""python -m venstrip.lines.bench CELL

Run by signoff as a command bench, with SIGNOFF_NETLIST and SIGNOFF_DIR set.
Prints the floating strips of the extraction and the capacitance seen at S,
both from ngspice and from eliminating the floating nodes."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from venstrip.lines.extracted import NetlistError, floating_groups, read_subckt, signal_capacitance

SIGNAL = "S"
FREQUENCY = 1e9
NGSPICE_TIMEOUT = 120
RESULT = re.compile(r"^venstrip c_sim_ff (\S+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    """A bench that cannot run or read its own simulation."""


def deck(cell, netlist):
    return "\n".join([
        f"* line bench of {cell}, capacitance seen at S",
        f".include {netlist}",
        f"xline sig 0 {cell}",
        "vs sig 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let cff = -imag(i(vs)) / (2 * pi * {FREQUENCY:g}) * 1e15",
        'echo "venstrip c_sim_ff $&cff"',
        ".endc",
        ".end",
        ""])


def simulate(cell, netlist, folder):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    path = Path(folder) / f"line_{cell}.sp"
    path.write_text(deck(cell, Path(netlist).resolve()))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took over {NGSPICE_TIMEOUT} s on {path}") from None
    output = result.stdout + result.stderr
    (Path(folder) / f"line_{cell}.ngspice.log").write_text(output)

    # ngspice drops a bad element line with a warning and goes on, so any
    # warning or error fails the run.
    found = RESULT.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1 or re.search(r"warning|error", output, re.I):
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}), see its log")
    try:
        femtofarad = float(found[0])
    except ValueError:
        femtofarad = math.nan
    if not math.isfinite(femtofarad):
        raise BenchError(f"ngspice printed '{found[0]}' for the capacitance")
    return femtofarad


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lines.bench")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        netlist, folder = os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_DIR")
        if not netlist or not folder:
            raise BenchError("SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        network = read_subckt(netlist, args.cell)
        strips = len(floating_groups(network))
        series = signal_capacitance(network, SIGNAL) * 1e15
        simulated = simulate(args.cell, netlist, folder)
    except (BenchError, NetlistError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    print(f"floating_strips = {strips}")
    print(f"c_sg_ff = {simulated:.6g}")
    print(f"c_sg_series_ff = {series:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# mim_bench.py    decoupling array bench on signoff's extraction
# ============================================================================
"""python -m venstrip.cells.mim_bench CELL [--design design/lna24.toml]

Run by signoff as a command bench at every corner, with SIGNOFF_NETLIST,
SIGNOFF_HEADER and SIGNOFF_DIR set."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from venstrip.cells import mim_array
from venstrip.lines import itf, sparams

CAPACITANCE_FREQUENCY = 1e9
RF_FREQUENCY = 24e9
LEAD_INDUCTANCE = 1e-9         # probe needle
LEAD_RESISTANCE = 0.5
LEAD_BAND = (10e6, 5e9)
SWEEP = (10e6, 100e9, 100)     # start, stop, points per decade
TABLE = "mim_bench.txt"


class BenchError(RuntimeError):
    """A bench that cannot run or read its own simulation."""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Three copies of the cell: bare for its capacitance, behind the feed
# inductance for its self-resonance, and on a 1 nH lead from an ideal supply.

def deck(cell, netlist, header, feed_henry):
    start, stop, points = SWEEP
    lines = [f"* decoupling bench of {cell}"]
    if header:
        lines.append(f".include {header}")
    lines += [f".include {netlist}",
              "vbare bare 0 dc 0 ac 1",
              f"xbare bare 0 {cell}",
              "vfed fed 0 dc 0 ac 1",
              f"lfeed fed fed_cell {feed_henry:.6g}",
              f"xfed fed_cell 0 {cell}",
              "vsupply supply 0 dc 0",
              f"rlead supply lead {LEAD_RESISTANCE:g}",
              f"llead lead probe {LEAD_INDUCTANCE:g}",
              f"llead_feed probe probe_cell {feed_henry:.6g}",
              f"xlead probe_cell 0 {cell}",
              "iprobe 0 probe dc 0 ac 1",
              ".control",
              "set num_threads=1",
              f"ac dec {points} {start:g} {stop:g}",
              "let ybare = -i(vbare)",
              "let zfed = -1 / i(vfed)",
              "let zlead = v(probe)",
              f"wrdata {TABLE} ybare zfed zlead",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def read_table(path):
    """(frequencies, ybare, zfed, zlead) from ngspice's wrdata file."""
    try:
        if Path(path).stat().st_size == 0:
            raise BenchError(f"{path}: empty, so ngspice wrote no rows")
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 9 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected rows of 9 finite columns, found shape {data.shape}")
    frequencies = data[:, 0]
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"{path}: frequencies do not rise")
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(3)]
    return (frequencies, *vectors)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def interpolate(frequencies, values, frequency):
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BenchError(f"{frequency:g} Hz is outside the sweep")
    return np.interp(np.log(frequency), np.log(frequencies), values)


def capacitance(frequencies, admittance, frequency):
    """Capacitance from the imaginary part of the admittance, F."""
    susceptance = interpolate(frequencies, admittance.imag, frequency)
    farad = susceptance / (2 * math.pi * frequency)
    if not farad > 0:
        raise BenchError(f"the cell is not capacitive at {frequency:g} Hz")
    return farad


def self_resonance(frequencies, impedance):
    """First frequency where the reactance turns from capacitive to inductive, Hz."""
    reactance = impedance.imag
    if not reactance[0] < 0:
        raise BenchError("the cell is not capacitive at the start of the sweep")
    for index in range(1, len(reactance)):
        if reactance[index] >= 0:
            low, high = reactance[index - 1], reactance[index]
            fraction = -low / (high - low)
            log_f = (np.log(frequencies[index - 1])
                     + fraction * (np.log(frequencies[index]) - np.log(frequencies[index - 1])))
            return float(np.exp(log_f))
    raise BenchError(f"no self-resonance below {frequencies[-1]:g} Hz")


def peak(frequencies, impedance, band):
    """Highest |Z| in the band and its frequency."""
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if inside.sum() < 2:
        raise BenchError(f"fewer than two points from {band[0]:g} to {band[1]:g} Hz")
    magnitude = np.abs(impedance[inside])
    index = int(np.argmax(magnitude))
    return float(magnitude[index]), float(frequencies[inside][index])


def figures(frequencies, ybare, zfed, zlead):
    lead_ohm, lead_hz = peak(frequencies, zlead, LEAD_BAND)
    return {"c_1ghz_pf": capacitance(frequencies, ybare, CAPACITANCE_FREQUENCY) * 1e12,
            "srf_ghz": self_resonance(frequencies, zfed) / 1e9,
            "z_24ghz_ohm": float(abs(interpolate(frequencies, zfed.real, RF_FREQUENCY)
                                     + 1j * interpolate(frequencies, zfed.imag, RF_FREQUENCY))),
            "lead_peak_ohm": lead_ohm,
            "lead_peak_ghz": lead_hz / 1e9}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def environment():
    netlist, folder = os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not netlist or not folder or not header:
        raise BenchError("SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_HEADER must be set")
    for path in (netlist, header):
        if not Path(path).is_file():
            raise BenchError(f"no file {path}")
    return Path(netlist).resolve(), Path(folder), Path(header).resolve()


def run(cell, netlist, header, folder, feed_henry):
    table = folder / TABLE
    table.unlink(missing_ok=True)
    sparams.run_deck(deck(cell, netlist, header, feed_henry), folder, f"mim_{cell}")
    return figures(*read_table(table))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.cells.mim_bench")
    parser.add_argument("cell")
    parser.add_argument("--design", type=Path, default=Path("design/lna24.toml"))
    args = parser.parse_args(argv)

    try:
        netlist, folder, header = environment()
        plan = mim_array.plan_cell(mim_array.read_design(args.design, args.cell))
        feed_henry = mim_array.feed_inductance(plan, itf.read())
        results = run(args.cell, netlist, header, folder, feed_henry)
    except (BenchError, mim_array.DesignError, itf.ItfError, sparams.SimulationError,
            ValueError) as error:
        print(f"decoupling bench failed: {error}", file=sys.stderr)
        return 1

    results["feed_ph"] = feed_henry * 1e12
    for key, number in results.items():
        print(f"{key} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

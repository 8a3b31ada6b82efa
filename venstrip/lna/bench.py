# ============================================================================
# bench.py    the LNA's op, op_off, sp and noise benches
# ============================================================================
"""python -m venstrip.lna.bench {op,op_off,sp,noise} [--design design/lna24.toml]

Run by signoff as command benches at every corner, with SIGNOFF_NETLIST,
SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_RES and SIGNOFF_TEMP set.
SIGNOFF_LINE_C, when set, scales every line piece's capacitance, and
SIGNOFF_LINE_FIELD = 1 takes each cross-section's to its 2-D field solution.
VENSTRIP_CELLS chooses the device cells' views: extracted (the default),
with the kit devices' parasitics, or schematic."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

from venstrip import annotate
from venstrip.lines import library, resistance
from venstrip.lines.sparams import SimulationError, run_deck
from venstrip.lna import design as lna_design
from venstrip.lna import ladders, views
from venstrip.rf import stability

# ----------------------------------------------------------------------------
# Test set-up
# ----------------------------------------------------------------------------
# The supply is fed through a probe needle of 0.5 ohm and 0.5, 1 or 3 nH.
# The op benches use the sp bench's deck with the 1 nH lead, so that both
# RF ports are terminated as there.

REFERENCE = 50.0
LEAD_OHM = 0.5
LEADS_NH = (0.5, 1.0, 3.0)
OP_LEAD_NH = 1.0
BAND = (22e9, 26e9)
BAND_POINTS = 17
WIDE = (10e6, 40e9)
WIDE_PER_DECADE = 100
SOURCE_KELVIN = 290.0
COLLECTOR, EMITTER, BASE = "col", "emit", "BASE"
FIGURE = re.compile(r"^venstrip (\w+) = (\S+)\s*$", re.MULTILINE)

# The kit's rppd (r3_cmc) warns whenever a Newton step of the operating
# point search takes a terminal past its vmax. The steps on the way are not
# the answer, so only these lines are let through; the benches print the
# operating point that the rows then hold.
TOLERATED = (r"^OSDI\(debug\) \S+: WARNING: V\(\w+,\w+\) voltage is greater than "
             r"specified by vmax$",)


class BenchError(RuntimeError):
    """A bench that cannot run or read its own simulation."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def environment(environ=None):
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD") if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} must be set")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        scale = float(environ.get("SIGNOFF_LINE_C", "1"))
        field = float(environ.get("SIGNOFF_LINE_FIELD", "0"))
    except ValueError as error:
        raise BenchError(f"bad number in the environment: {error}") from None
    if field not in (0, 1) or (field and scale != 1):
        raise BenchError(f"SIGNOFF_LINE_FIELD is {field:g} with SIGNOFF_LINE_C {scale:g}; "
                         f"the field solution takes 1, alone")
    scale = ladders.FIELD if field else scale
    view = environ.get("VENSTRIP_CELLS", views.VIEWS[0])
    if view not in views.VIEWS:
        raise BenchError(f"VENSTRIP_CELLS is {view!r}, expected one of {', '.join(views.VIEWS)}")
    corner, temp_c = resistance.signoff_corner(environ)
    return {"netlist": Path(environ["SIGNOFF_NETLIST"]), "header": Path(environ["SIGNOFF_HEADER"]),
            "folder": Path(environ["SIGNOFF_DIR"]), "vdd": vdd, "corner": corner,
            "temp": temp_c, "scale": scale, "view": view}


def rf_transistor(netlist, design):
    """Names of Q1's PCells: the npn13G2 devices whose collector is on the col node."""
    nets = annotate.node_nets(design)
    for node in (COLLECTOR, EMITTER, BASE):
        if node not in nets:
            raise BenchError(f"{design.path}: the line map has no node {node}")
    pcells = [device for device in netlist.devices if device.model == "npn13G2"
              and device.pins["c"] == nets[COLLECTOR]]
    if not pcells:
        raise BenchError(f"no npn13G2 has its collector on node {COLLECTOR}")
    wrong = [device.name for device in pcells
             if device.pins["e"] != nets[EMITTER] or device.pins["b"] != nets[BASE]]
    if wrong:
        raise BenchError(f"{', '.join(wrong)}: collector on {COLLECTOR} but emitter or base "
                         f"off nodes {EMITTER} and {BASE}")
    return [device.name for device in pcells], nets


# signoff's extraction of the LNA joins each line's ends into one net and
# holds the lines' own capacitance. Until the line map places that
# capacitance and the ladders take the lines' place, no row may be judged
# on it.
EXTRACTED = re.compile(r"^\*\s*\S+, extracted by Magic\s*$")


def check_schematic(path):
    """Stops on a netlist whose opening comments name Magic's extraction."""
    try:
        with open(path, encoding="utf-8") as handle:
            for line in handle:
                if not line.startswith("*"):
                    break
                if EXTRACTED.match(line):
                    raise BenchError(f"{path} holds signoff's extraction of the layout: the "
                                     f"extraction's line capacitance is not annotated yet")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None


def split_netlist(path, design, view=views.VIEWS[0]):
    """Split netlist text with ammeters in Q1's base and collector, and the node nets."""
    check_schematic(path)
    netlist = annotate.split(views.assemble(path, design, view), design)
    pcells, nets = rf_transistor(netlist, design)
    devices = []
    for device in netlist.devices:
        if device.name in pcells:
            pins = dict(device.pins, b="q1_base", c="q1_collector")
            device = annotate.Device(device.name, device.model, pins, device.params)
        devices.append(device)
    if lna_design.OUTPUT_GROUND not in design.nodes:
        raise BenchError(f"{design.path}: the line map has no node {lna_design.OUTPUT_GROUND}, "
                         f"the output pad's ground")
    ports = (*netlist.ports, annotate.node_nets(design)[lna_design.OUTPUT_GROUND])
    text = annotate.write(annotate.Netlist(netlist.name, ports, tuple(devices)))
    meters = [f"vq1_base {nets[BASE]} q1_base 0",
              f"vq1_collector {nets[COLLECTOR]} q1_collector 0"]
    text = text.replace(f".ends {netlist.name}", "\n".join(meters) + f"\n.ends {netlist.name}")
    return text, nets, ports


def prepare(env, design):
    """Writes the split netlist and the ladders into the run folder; returns the includes."""
    text, nets, ports = split_netlist(env["netlist"], design, env.get("view", views.VIEWS[0]))
    if tuple(ports[:-1]) != ("RFIN", "RFOUT", "VCC", "PD", "VSS"):
        raise BenchError(f"lna24's ports are {' '.join(ports[:-1])}, expected RFIN RFOUT VCC "
                         f"PD VSS")
    folder = env["folder"].resolve()
    (folder / "lna24_split.spice").write_text(text)
    (folder / "lna24_ladders.spice").write_text(
        ladders.write(design, env["corner"], env["temp"], env["scale"]))
    includes = [env["header"].resolve(), folder / "lna24_split.spice",
                folder / "lna24_ladders.spice"]
    return [f".include {path}" for path in includes], nets


# The output port, its load and its probe stand on the output pad's ground
# (OUTPUT), the input's and the supply's on node 0.
OUTPUT = "outref"


# The operating point search goes straight to gmin stepping. Its first plain
# Newton run can meet a singular matrix at the node between a damping rppd
# of the decoupling array and its MIM (fast_cold, 85 degC, 1.35 V, with some
# line lengths), and the warning would void the run. The two searches gave
# the same supply current to 0.01 % where both ran clean.
def fixture(pd_volts, lead_nh, guess=""):
    return [f"xlna RFIN RFOUT VCC PD 0 {OUTPUT} lna24", ".option noopiter",
            *([guess] if guess else []),
            f"vsupply supply 0 {{vdd}}",
            f"rlead supply lead {LEAD_OHM} noisy=0",
            f"llead lead VCC {lead_nh}n",
            f"vpd PD 0 {pd_volts}"]


# A first guess of the biased nodes. Without it the operating point search
# of some decks fails its first Newton run on a singular matrix (the
# collector node of Q1 against the thermal node of an rppd) before gmin
# stepping finds the answer, and the warning voids the run.
def nodeset(nets, vdd):
    collector = vdd - 0.25
    return (f".nodeset v(xlna.{nets[BASE]})=0.85 v(xlna.{nets[COLLECTOR]})={collector:g} "
            f"v(xlna.VDEC)={collector:g} v(VCC)={vdd:g}")


def ports():
    return [f"vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 {REFERENCE:g}",
            f"vp2 RFOUT {OUTPUT} dc 0 ac 0 portnum 2 z0 {REFERENCE:g}"]


def run(name, folder, lines):
    """Runs a deck and returns its 'venstrip NAME = VALUE' figures."""
    try:
        output = run_deck("\n".join(lines) + "\n", folder, name, TOLERATED)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    figures = {}
    for key, value in FIGURE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            raise BenchError(f"{name}: ngspice printed {key} = {value}") from None
    return figures


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def op_lines(includes, nets, pd_volts, guess=""):
    q = "xlna."
    return [f"* LNA operating point, PD at {pd_volts}", *includes,
            *fixture(pd_volts, OP_LEAD_NH, guess), *ports(),
            ".control", "set num_threads=1", "op",
            "let icc = -i(vsupply)",
            f"let vce = v({q}{nets[COLLECTOR]}) - v({q}{nets[EMITTER]})",
            f"let vbe = v({q}{nets[BASE]}) - v({q}{nets[EMITTER]})",
            f"let ib = i(v.{q}vq1_base)",
            f"let ic = i(v.{q}vq1_collector)",
            *[f'echo "venstrip {name} = $&{name}"' for name in ("icc", "vce", "vbe", "ib", "ic")],
            ".endc", ".end"]


def op(env, design):
    includes, nets = prepare(env, design)
    figures = run("lna24_op", env["folder"],
                  op_lines(includes, nets, 0, nodeset(nets, env["vdd"])))
    need(figures, ("icc", "vce", "vbe", "ib", "ic"), "op")
    return {"icc_ma": figures["icc"] * 1e3, "vce_v": figures["vce"], "vbe_v": figures["vbe"],
            "ib_ua": figures["ib"] * 1e6, "ic_ma": figures["ic"] * 1e3}


def op_off(env, design):
    includes, nets = prepare(env, design)
    figures = run("lna24_op_off", env["folder"], op_lines(includes, nets, "{vdd}"))
    need(figures, ("icc", "ic"), "op_off")
    return {"icc_off_ma": figures["icc"] * 1e3, "ic_off_ua": figures["ic"] * 1e6}


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench}: ngspice printed no {', '.join(missing)}")


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def load_table(path, columns):
    """Rows of a single-scale wrdata table with COLUMNS finite columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected rows of {columns} finite columns, "
                         f"found {data.shape}")
    return data


def read_table(path):
    """(frequencies, S of shape (n, 2, 2)) from a table of the four S."""
    data = load_table(path, 9)
    s = np.empty((len(data), 2, 2), dtype=complex)
    for column, (i, j) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, i, j] = data[:, 2 * column + 1] + 1j * data[:, 2 * column + 2]
    return data[:, 0], s


def sp_lines(includes, folder, guess=""):
    lines = ["* LNA S-parameters with three supply leads", *includes,
             *fixture(0, OP_LEAD_NH, guess), *ports(), ".control", "set num_threads=1",
             "set wr_singlescale", "set numdgt=12",
             "op", "let icc = -i(vsupply)", 'echo "venstrip icc = $&icc"']
    for index, lead in enumerate(LEADS_NH):
        lines += [f"alter llead = {lead}n",
                  f"sp dec {WIDE_PER_DECADE} {WIDE[0]:g} {WIDE[1]:g}",
                  f"wrdata {folder}/wide_{index}.txt s_1_1 s_2_1 s_1_2 s_2_2",
                  f"sp lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}",
                  f"wrdata {folder}/band_{index}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    return lines + ["echo \"venstrip done = 1\"", ".endc", ".end"]


def sp_figures(bands, wides):
    """Worst figures over the leads: band S in dB, K and mu over the whole sweep."""
    def db(values):
        # a perfect match reads -240 dB, not minus infinity
        return 20 * np.log10(np.maximum(np.abs(values), 1e-12))

    figures = {"s21_min_db": min(db(s[:, 1, 0]).min() for _, s in bands),
               "s11_max_db": max(db(s[:, 0, 0]).max() for _, s in bands),
               "s22_max_db": max(db(s[:, 1, 1]).max() for _, s in bands),
               "k_min": min(stability.rollett_k(f, s).min() for f, s in wides),
               "mu_min": min(stability.mu(s).min() for _, s in wides)}
    centre = [np.interp(24e9, f, db(s[:, 1, 0])) for f, s in bands]
    figures["s21_24ghz_db"] = float(min(centre))
    return figures


def sp(env, design):
    includes, nets = prepare(env, design)
    folder = env["folder"]
    for path in folder.glob("*_[0-9].txt"):
        path.unlink()
    figures = run("lna24_sp", folder,
                  sp_lines(includes, folder.resolve(), nodeset(nets, env["vdd"])))
    need(figures, ("done", "icc"), "sp")
    bands = [read_table(folder / f"band_{index}.txt") for index in range(len(LEADS_NH))]
    wides = [read_table(folder / f"wide_{index}.txt") for index in range(len(LEADS_NH))]
    touchstone(folder / "lna24.s2p", *wides[LEADS_NH.index(OP_LEAD_NH)])
    return sp_figures(bands, wides) | {"icc_ma": figures["icc"] * 1e3}


def touchstone(path, frequencies, s):
    """Writes the S-parameters of the 1 nH lead as a Touchstone file."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s,
                           z0=REFERENCE, name=path.stem)
    network.write_touchstone(str(path.with_suffix("")))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# The source and load resistors are noiseless, so the input-referred noise
# is the LNA's own, and F = 1 + that over 4 k T0 R with T0 = 290 K whatever
# the circuit's temperature.

def noise_lines(includes, folder, guess=""):
    floor = f"(4 * {BOLTZMANN!r} * {SOURCE_KELVIN} * {REFERENCE:g})"
    return ["* LNA noise figure, source at 290 K", *includes, *fixture(0, OP_LEAD_NH, guess),
            "vsource source 0 dc 0 ac 1",
            f"rsource source RFIN {REFERENCE:g} noisy=0",
            f"rload RFOUT {OUTPUT} {REFERENCE:g} noisy=0",
            ".control", "set num_threads=1",
            f"noise v(RFOUT, {OUTPUT}) vsource lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}",
            "setplot noise1",
            f"let nf = 10 * log10(1 + inoise_spectrum^2 / {floor})",
            "set wr_singlescale",
            f"wrdata {folder}/noise.txt nf",
            "let nf_max = vecmax(nf)",
            "let nf_mid = nf[length(nf) / 2]",
            'echo "venstrip nf_max = $&nf_max"',
            'echo "venstrip nf_mid = $&nf_mid"',
            ".endc", ".end"]


def read_noise(path):
    """(frequencies, noise figure in dB) from the noise bench's table."""
    data = load_table(path, 2)
    return data[:, 0], data[:, 1]


def noise(env, design):
    includes, nets = prepare(env, design)
    folder = env["folder"]
    (folder / "noise.txt").unlink(missing_ok=True)
    figures = run("lna24_noise", folder,
                  noise_lines(includes, folder.resolve(), nodeset(nets, env["vdd"])))
    need(figures, ("nf_max", "nf_mid"), "noise")
    return {"nf_max_db": figures["nf_max"], "nf_24ghz_db": figures["nf_mid"]}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {"op": op, "op_off": op_off, "sp": sp, "noise": noise}


def execute(name, function, design_path):
    """Runs bench NAME at signoff's corner and prints its figures; returns the exit code."""
    try:
        env = environment()
        figures = function(env, lna_design.load(design_path))
    except (BenchError, annotate.AnnotateError, lna_design.DesignError, library.LibraryError,
            ladders.LadderError, stability.StabilityError, ValueError) as error:
        print(f"lna24 {name} bench failed: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"lna24 {name} bench failed: {key} is {value}", file=sys.stderr)
            return 1
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m venstrip.lna.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--design", type=Path, default=lna_design.DESIGN)
    args = parser.parse_args(argv)
    return execute(args.bench, BENCHES[args.bench], args.design)


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# report.py    LNA figures and plots at the locked corners
# ============================================================================
"""python -m venstrip.lna.report [--out doc] [--build build/lna24/report] [--crossings | --mismatch]

Runs the sp and noise benches on the schematic's LVS netlist at the three
corners of signoff/lna24.limits.toml, prints their figures, and writes the
S-parameter and noise figure plots for the datasheet. The plots need
matplotlib (the project's plot extra). With --crossings it runs the op and
sp benches instead at the corners that the rows do not cover, slow devices
with fast passives and the reverse, at both supplies and both temperature
extremes, and prints their figures. With --mismatch it runs the sp bench
on the kit's mismatch samples 1 to 20 at each corner and prints the
highest S11 and the lowest S21 with their samples."""

import argparse
import concurrent.futures
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from venstrip import tomlfile
from venstrip.lines import library
from venstrip.lna import bench
from venstrip.lna import design as lna_design
from venstrip.lna import ladders

KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LIMITS = Path("signoff/lna24.limits.toml")
NETLIST = Path("build/schematic/lna24.spice")
GENERATOR = "python -m venstrip.lna.report"
LIBRARIES = (("cornerMOSlv", "mos_{process}"), ("cornerMOShv", "mos_{process}"),
             ("cornerRES", "res_{res}"), ("cornerCAP", "cap_{cap}"),
             ("cornerHBT", "hbt_{hbt}"), ("cornerDIO", "dio_tt"))
MISMATCH = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")
SAMPLES = 20
WORKERS = 2


class ReportError(RuntimeError):
    """A corner or run that the report cannot make."""


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# A corner without res, cap and hbt takes the kit's typical passives and
# HBT, as signoff does.

def corners(path=LIMITS):
    entries = tomlfile.read(path, ReportError).get("corner", [])
    found = {}
    for entry in entries:
        try:
            found[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                    "temp": float(entry["temp"]), "res": entry.get("res", "typ"),
                                    "cap": entry.get("cap", "typ"), "hbt": entry.get("hbt", "typ")}
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{path}: corner {entry.get('name')!r} lacks {error}") from None
    if not found:
        raise ReportError(f"{path}: no corners")
    return found


# A sample above 0 takes the kit's mismatch sections, whose draws follow
# ngspice's seed, so sample N is the same set of devices in every run.
def header(folder, name, corner, sample=0):
    """Writes the model header of CORNER into FOLDER; returns its path."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set")
    if isinstance(sample, bool) or not isinstance(sample, int) or sample < 0:
        raise ReportError(f"sample must be a whole number of at least 0, not {sample!r}")
    models = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    try:
        lines = [f"* {name}"]
        for library, section in LIBRARIES:
            suffix = "_mismatch" if sample and library in MISMATCH else ""
            lines.append(f".lib {models / library}.lib {section.format(**corner)}{suffix}")
        lines += [f".option seed={sample}"] if sample else []
        lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    except KeyError as error:
        raise ReportError(f"corner {name} lacks {error}") from None
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# Devices (MOS and HBT) against passives (rppd and MIM), outside the locked
# corners
CROSSINGS = {
    "slow_devices": {"process": "ss", "hbt": "wcs", "res": "bcs", "cap": "bcs"},
    "fast_devices": {"process": "ff", "hbt": "bcs", "res": "wcs", "cap": "wcs"},
}
SUPPLIES = (1.35, 1.65)
TEMPERATURES = (-40.0, 85.0)


def crossings():
    return {f"{name}_{vdd:g}v_{temp:g}c": dict(corner, vdd=vdd, temp=temp)
            for name, corner in CROSSINGS.items() for vdd in SUPPLIES for temp in TEMPERATURES}


# The kit's own .spiceinit finds its OSDI files through $PDK, which may name
# another kit on the user's machine, so the run folder gets one of its own
# with the paths resolved here.
def run_folder(folder):
    """FOLDER with a .spiceinit that loads the kit's OSDI models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set")
    osdi = Path(root) / KIT / "libs.tech" / "ngspice" / "osdi"
    paths = [osdi / name for name in OSDI]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ReportError(f"the kit's OSDI models are missing: {', '.join(missing)}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in paths))
    return folder


def environment(folder, name, corner, netlist=NETLIST, scale=1.0):
    return {"netlist": Path(netlist), "header": header(folder, name, corner),
            "folder": Path(folder), "vdd": corner["vdd"], "corner": corner["res"],
            "temp": corner["temp"], "scale": scale}


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

# Each sample runs the sp bench's command in a process of its own, as
# signoff does, with one thread, so that two runs share two cores.
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(text, label):
    """{name: value} of a bench's 'name = value' lines; any other line fails."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            raise ReportError(f"{label}: the bench printed {line!r}")
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise ReportError(f"{label}: the bench printed {line!r}") from None
    if not figures:
        raise ReportError(f"{label}: the bench printed no figures")
    return figures


def sample_sp(name, corner, sample, build, netlist=NETLIST, design_path=lna_design.DESIGN):
    """sp figures of one mismatch SAMPLE at CORNER, from the bench's command."""
    label = f"{name}_sample_{sample}"
    folder = run_folder(Path(build) / label).resolve()
    environ = dict(os.environ, SIGNOFF_NETLIST=str(Path(netlist).resolve()),
                   SIGNOFF_HEADER=str(header(folder, label, corner, sample)),
                   SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{corner['vdd']:g}",
                   SIGNOFF_RES=corner["res"], SIGNOFF_TEMP=f"{corner['temp']:g}",
                   OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-m", "venstrip.lna.bench", "sp",
                             "--design", str(design_path)], env=environ, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode:
        raise ReportError(f"{label}: {result.stderr.strip() or 'the bench failed'}")
    return read_figures(result.stdout, label)


def mismatch(build, netlist=NETLIST, samples=SAMPLES, workers=WORKERS,
             design_path=lna_design.DESIGN):
    """{corner: {sample: sp figures}} over mismatch samples 1 to SAMPLES."""
    def one(name, corner, sample):
        return name, sample, sample_sp(name, corner, sample, build, netlist, design_path)

    locked = corners()
    found = {name: {} for name in locked}
    runs = [(name, corner, sample) for name, corner in locked.items()
            for sample in range(1, samples + 1)]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for name, sample, figures in pool.map(lambda run: one(*run), runs):
            found[name][sample] = figures
    return found


def extreme(figures, key, highest):
    """(sample, value) of the highest or lowest KEY over {sample: figures}, the first on a tie."""
    try:
        values = {sample: float(entry[key]) for sample, entry in figures.items()}
    except KeyError:
        raise ReportError(f"a sample has no {key}") from None
    except (TypeError, ValueError) as error:
        raise ReportError(f"{key}: {error}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise ReportError(f"{key} is not finite in every sample: {values}")
    if not values:
        raise ReportError(f"no samples of {key}")
    pick = max if highest else min
    sample = pick(sorted(values), key=values.get)
    return sample, values[sample]


def above(worst, limit):
    """The corners of {corner: (sample, value)} whose value lies above LIMIT."""
    return {name: entry for name, entry in worst.items() if entry[1] > limit}


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import numpy as np
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.0, 2.8), dpi=100)
    for (name, result), style in zip(results.items(), ("-", "--", ":")):
        frequencies, s = result["wide"]
        ghz = frequencies / 1e9
        for (i, j), colour in (((1, 0), "C0"), ((0, 0), "C1"), ((1, 1), "C2")):
            left.plot(ghz, 20 * np.log10(abs(s[:, i, j])), style, color=colour,
                      label=f"S{i + 1}{j + 1} {name}")
        noise_ghz, nf = result["noise"]
        right.plot(noise_ghz / 1e9, nf, style, color="C3", label=name)
    left.axvspan(22, 26, color="0.9")
    left.set(xlim=(10, 40), ylim=(-30, 20), xlabel="frequency (GHz)", ylabel="dB")
    left.legend(fontsize=5, ncol=3)
    right.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)")
    right.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--build", type=Path, default=Path("build/lna24/report"))
    views = parser.add_mutually_exclusive_group()
    views.add_argument("--crossings", action="store_true")
    views.add_argument("--mismatch", action="store_true")
    args = parser.parse_args(argv)

    try:
        design = lna_design.load()
        if args.mismatch:
            for name, figures in mismatch(args.build).items():
                s11 = extreme(figures, "s11_max_db", True)
                s21 = extreme(figures, "s21_min_db", False)
                print(f"{name}: S11 highest {s11[1]:.2f} dB (sample {s11[0]}), "
                      f"S21 lowest {s21[1]:.2f} dB (sample {s21[0]})")
            return 0
        if not args.crossings and importlib.util.find_spec("matplotlib") is None:
            raise ReportError("the plots need matplotlib, which "
                              "build/venv/bin/pip install -e \".[plot]\" adds")
        if args.crossings:
            for name, corner in crossings().items():
                env = environment(run_folder(args.build / name), name, corner)
                figures = bench.op(env, design) | bench.sp(env, design)
                print(name, " ".join(f"{key}={value:.4g}" for key, value in figures.items()))
            return 0
        results = {}
        for name, corner in corners().items():
            folder = run_folder(args.build / name)
            env = environment(folder, name, corner)
            sp = bench.sp(env, design)
            noise = bench.noise(env, design)
            wide = bench.read_table(folder / "wide_1.txt")
            results[name] = {"figures": sp | noise, "wide": wide,
                             "noise": bench.read_noise(folder / "noise.txt")}
            print(name, " ".join(f"{key}={value:.4g}" for key, value in
                                 results[name]["figures"].items()))
        plot(results, args.out / "lna24_response.png")
    except (ReportError, bench.BenchError, lna_design.DesignError, library.LibraryError,
            ladders.LadderError, ValueError) as error:
        print(f"lna24 report failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out / 'lna24_response.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# hbt_ratio.py    hbt_pair current ratio against the emitter areas
# ============================================================================
"""python -m venstrip.cells.hbt_ratio build/extracted/hbt_pair.spice

Runs the ratio bench once at the typical corner, with the kit's models, on a
netlist of hbt_pair, and compares the ratio with the emitter area ratio of
design/lna24.toml."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from venstrip.cells import hbt_pair

KIT = "ihp-sg13g2"
DECK = Path("benches/hbt_pair/ratio.sp")
DESIGN = Path("design/lna24.toml")
FIGURES = ("ic_rf_ma", "ic_ref_ma", "ratio")
TOLERANCE = 0.10               # of the ideal ratio
NGSPICE_TIMEOUT = 120

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RatioError(RuntimeError):
    """A run that failed or printed no readable figure."""


def read_figures(text, names=FIGURES):
    """{name: value} of ngspice's 'name = value' lines; every name must be there once."""
    figures = {}
    for name in names:
        lines = [line for line in text.splitlines()
                 if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if len(lines) != 1:
            raise RatioError(f"{name}: printed {len(lines)} times, expected once")
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
        if not match:
            raise RatioError(f"{name}: unreadable line '{lines[0].strip()}'")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise RatioError(f"{name}: {value} is not a number")
        figures[name] = value
    return figures


def compare(ratio, ideal, tolerance=TOLERANCE):
    """Relative error of ratio against ideal; RatioError outside the tolerance."""
    error = ratio / ideal - 1
    if not abs(error) <= tolerance:
        raise RatioError(f"ratio {ratio:.3f} is {error:+.1%} from the area ratio {ideal:.3f}, "
                         f"allowed {tolerance:.0%}")
    return error


def models():
    root = os.environ.get("PDK_ROOT", "")
    folder = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    if not root or not (folder / "cornerHBT.lib").is_file():
        raise FileNotFoundError(f"no ngspice models of kit {KIT} under PDK_ROOT='{root}'")
    return folder


def simulate(netlist, deck=DECK):
    netlist, deck = Path(netlist), Path(deck)
    for path in (netlist, deck):
        if not path.is_file():
            raise FileNotFoundError(f"no {path}")
    if shutil.which("ngspice") is None:
        raise FileNotFoundError("ngspice is not on the PATH")

    title, *body = deck.read_text().splitlines()
    lines = [title,
             f".lib {models() / 'cornerHBT.lib'} hbt_typ",
             ".temp 27",
             f".include {netlist.resolve()}",
             *body]
    # PDK is set for a user's .spiceinit of the kit's form, which loads its
    # OSDI files from $PDK_ROOT/$PDK.
    with tempfile.TemporaryDirectory(prefix="hbt_ratio_") as folder:
        run = Path(folder) / "run.sp"
        run.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT,
                                env=dict(os.environ, PDK=KIT))
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise RatioError(f"ngspice failed ({result.returncode}):\n{log[-2000:]}")
    return read_figures(log)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python -m venstrip.cells.hbt_ratio NETLIST", file=sys.stderr)
        return 2
    try:
        rf, reference, _ = hbt_pair.read_design(DESIGN)
        ideal = hbt_pair.ideal_ratio(rf, reference)
        figures = simulate(argv[0])
        error = compare(figures["ratio"], ideal)
    except (RatioError, hbt_pair.HbtPairError, FileNotFoundError,
            subprocess.TimeoutExpired) as failure:
        print(f"venstrip.cells.hbt_ratio: {failure}", file=sys.stderr)
        return 1
    print(f"ratio {figures['ratio']:.3f} ({figures['ic_rf_ma']:.3f} over {figures['ic_ref_ma']:.3f} mA), "
          f"area ratio {ideal:.3f}, {error:+.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

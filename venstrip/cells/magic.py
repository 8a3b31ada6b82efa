# ============================================================================
# magic.py    Magic Tcl emission and headless runs
# ============================================================================

import os
import shutil
import subprocess
from pathlib import Path

from venstrip.cells.rules import metal

KIT = "ihp-sg13g2"
MAGIC_TIMEOUT = 300


def um(value):
    return f"{value / 1000:.3f}um"


def box(rect):
    x0, y0, x1, y1 = rect
    return f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def script(drawing, generator):
    """Magic Tcl that draws the cell and writes its .mag, GDS and LEF.

    Run in build/mag. A Tcl error ends Magic with exit code 1.
    """
    name = drawing.name
    lines = [f"# {name}.tcl, written by {generator}; do not edit",
             "if {[catch {",
             "drc off",
             f"load {name}",
             "units microns",
             "snap user"]

    for layer, rect in drawing.paint:
        lines += [box(rect), f"paint {metal(layer).magic}"]
    for layer, points in drawing.polygons:
        corners = " ".join(f"{um(x)} {um(y)}" for x, y in points)
        lines += [f"polygon {metal(layer).magic} {corners}"]
    for layer, rect in drawing.erase:
        lines += [box(rect), f"erase {metal(layer).magic}"]
    for magic_type, rect in drawing.contacts:
        lines += [box(rect), f"paint {magic_type}"]
    for text, layer, rect, port in drawing.labels:
        lines += [box(rect), f"label {text} c {metal(layer).magic}", f"port make {port}"]

    lines += ["select top cell",
              f"save {name}",
              f"gds write ../gds/{name}.gds",
              f"lef write ../lef/{name}.lef",
              "} message]} {",
              '    puts stderr "venstrip: magic failed: $message"',
              "    exit 1",
              "}",
              "quit -noprompt",
              ""]
    return "\n".join(lines)


def magicrc():
    root = os.environ.get("PDK_ROOT", "")
    rc = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not root or not rc.is_file():
        raise FileNotFoundError(f"no magicrc for {KIT} under PDK_ROOT='{root}'")
    return rc


def run(tcl_path, folder):
    """Runs one script headless in FOLDER; returns Magic's output."""
    if shutil.which("magic") is None:
        raise FileNotFoundError("magic is not on PATH")
    env = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(Path(tcl_path).resolve())],
            cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True,
            text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"magic took over {MAGIC_TIMEOUT} s on {tcl_path}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"magic exited {result.returncode} on {tcl_path}:\n{output[-2000:]}")
    return output

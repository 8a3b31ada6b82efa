# ============================================================================
# halo.py    Magic extraction with a raised side halo
# ============================================================================

import math
import numbers
import re
import shutil
from pathlib import Path

from venstrip.cells import magic
from venstrip.lines.extracted import NetlistError, read_subckt

GENERATOR = "venstrip.lines.halo"
PORTS     = ["S", "VSS"]
SUBSTRATE = "sub"              # ext2spice's name for the kit's sub! node
GRID_UM   = 0.005              # Magic rounds the halo to its internal grid
LOG_ERROR = ("Error", "error:")
HALO_LINE = re.compile(r"^venstrip halo (\S+)\s*$", re.MULTILINE)


class ExtractionError(RuntimeError):
    """A halo extraction that did not run or wrote no usable netlist."""


# ----------------------------------------------------------------------------
# Magic script
# ----------------------------------------------------------------------------

def script(cell, halo_um, netlist):
    # Every extraction setting stays at Magic's default with the kit's
    # magicrc, and only the side halo is raised. Signoff extract may set other
    # options, so its capacitances can differ from these by more than the
    # halo. The effect of the halo alone is seen between two runs of this
    # module.
    return "\n".join([
        f"# {cell}.tcl, written by {GENERATOR}; do not edit",
        "if {[catch {",
        "drc off",
        f"load {cell}",
        f"extract halo {halo_um:.4f}um",
        'puts "venstrip halo [extract halo]"',
        "extract all",

        # The netlist keeps couplings under 2 fF, which ext2spice drops by
        # default and which hold the S to VSS coupling across a wide gap.
        "ext2spice cthresh 0",
        "ext2spice subcircuit top on",
        f"ext2spice -o {netlist}",
        "} message]} {",
        '    puts stderr "venstrip: magic failed: $message"',
        "    exit 1",
        "}",
        "quit -noprompt",
        ""])


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_halo(halo_um):
    if (isinstance(halo_um, bool) or not isinstance(halo_um, numbers.Real)
            or not math.isfinite(halo_um) or halo_um <= 0):
        raise ExtractionError(f"side halo {halo_um!r} um must be a positive finite number")


def check_log(cell, halo_um, log, log_path):
    for word in LOG_ERROR:
        if word in log:
            raise ExtractionError(f"{cell}: magic reported '{word}', see {log_path}")

    found = HALO_LINE.findall(log)
    try:
        applied = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        applied = math.nan
    if not applied > 0 or abs(applied - halo_um) > GRID_UM:
        raise ExtractionError(f"{cell}: magic did not take a side halo of {halo_um} um, "
                              f"see {log_path}")


def check_netlist(cell, netlist, ports=PORTS):
    ports = list(ports)
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise ExtractionError(f"{cell}: magic wrote no netlist {netlist}")
    try:
        network = read_subckt(netlist, cell)
    except NetlistError as error:
        raise ExtractionError(f"{cell}: {error}") from None
    if network.ports != ports:
        raise ExtractionError(f"{cell}: netlist ports are '{' '.join(network.ports)}', "
                              f"not '{' '.join(ports)}'")

    nodes = {node for a, b, _ in network.capacitors for node in (a, b)}
    missing = [node for node in ports + [SUBSTRATE] if node not in nodes]
    if missing:
        raise ExtractionError(f"{cell}: netlist has no capacitance at {', '.join(missing)}")


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def extract(mag_path, cell, halo_um, out_path, ports=PORTS):
    """Extracts CELL from MAG_PATH with a side halo of HALO_UM into OUT_PATH.

    Magic runs on a copy of the .mag in a folder next to OUT_PATH, named
    after it with a .magic suffix. OUT_PATH is written only if every check
    passes.
    """
    mag_path, out_path = Path(mag_path), Path(out_path)
    if not mag_path.is_file():
        raise FileNotFoundError(f"no layout {mag_path}")
    check_halo(halo_um)
    if not isinstance(cell, str) or not cell.isidentifier():
        raise ExtractionError(f"cell name {cell!r} must be a plain identifier")

    # Scratch folder
    folder = out_path.parent / f"{out_path.stem}.magic"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    log_path = folder / f"{cell}.magic.log"
    for stale in (out_path, netlist, log_path, folder / f"{cell}.ext"):
        stale.unlink(missing_ok=True)
    shutil.copyfile(mag_path, folder / f"{cell}.mag")
    tcl = folder / f"{cell}.tcl"
    tcl.write_text(script(cell, halo_um, netlist.name))

    # Magic run
    try:
        log = magic.run(tcl, folder)
    except RuntimeError as error:
        raise ExtractionError(f"{cell}: {error}") from None
    log_path.write_text(log)

    # Checks and output
    check_log(cell, halo_um, log, log_path)
    check_netlist(cell, netlist, ports)
    shutil.copyfile(netlist, out_path)
    return out_path

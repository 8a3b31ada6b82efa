# ============================================================================
# sparams.py    two-port S-parameters of a ladder from ngspice
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
REFERENCE = 50.0
NGSPICE_TIMEOUT = 300


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed what cannot be read."""


def deck(title, includes, body, subckt_name, frequencies):
    """An .sp deck of SUBCKT_NAME between two 50 ohm ports."""
    start, stop = frequencies[0], frequencies[-1]
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines += [body.rstrip(),
              "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
              "vp2 p2 0 dc 0 ac 0 portnum 2 z0 50",
              f"xline p1 p2 0 {subckt_name}",
              ".control",
              "set num_threads=1",
              "set numdgt=15",
              f"sp lin {len(frequencies)} {start:.9g} {stop:.9g}" if len(frequencies) > 1
              else f"sp lin 1 {start:.9g} {start:.9g}",
              "wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def run_deck(text, folder, name, tolerated=()):
    """Runs a deck as FOLDER/NAME.sp with one thread; returns ngspice's output.

    Lines that match one of the TOLERATED patterns are left out of the
    warning check."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)

    # A .spiceinit of the kit's own form (in the folder or the user's home)
    # loads its OSDI files from $PDK_ROOT/$PDK, so PDK is set to this kit
    # for every run.
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT, stdin=subprocess.DEVNULL,
                                env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice took over {NGSPICE_TIMEOUT} s on {path}") from None
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.ngspice.log").write_text(output)

    # ngspice drops a bad element line with a warning and goes on, so any
    # warning or error fails the run.
    flagged = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)
               and not any(re.search(pattern, line) for pattern in tolerated)]
    if result.returncode != 0 or flagged:
        first = f": {flagged[0].strip()}" if flagged else ""
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}){first}, "
                              f"see its log")
    return output


def run(text, folder, name):
    """Runs an .sp deck in FOLDER; returns (frequencies, S of shape (n, 2, 2))."""
    table = Path(folder) / "sparams.txt"
    table.unlink(missing_ok=True)
    run_deck(text, folder, name)
    if not table.is_file():
        raise SimulationError(f"ngspice wrote no {table}")
    try:
        data = np.loadtxt(table, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{table}: {error}") from None
    if data.shape[1] != 12 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{table}: expected 12 finite columns, found {data.shape[1]}")
    frequencies = data[:, 0]
    s = np.empty((len(data), 2, 2), dtype=complex)
    for column, (i, j) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, i, j] = data[:, 3 * column + 1] + 1j * data[:, 3 * column + 2]
    return frequencies, s


def abcd_from_s(s, reference=REFERENCE):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    half = 2 * s21
    a = ((1 + s11) * (1 - s22) + s12 * s21) / half
    b = reference * ((1 + s11) * (1 + s22) - s12 * s21) / half
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (half * reference)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / half
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def s_from_abcd(abcd, reference=REFERENCE):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / reference + c * reference + d
    s11 = (a + b / reference - c * reference - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / reference - c * reference + d) / denominator
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def line_from_abcd(abcd, length):
    """(gamma per metre, characteristic impedance) of a symmetric line section.

    The arccosh branch is the one with a non-negative real part, which holds
    for lines shorter than half a wavelength.
    """
    a = abcd[..., 0, 0]
    theta = np.arccosh(a.astype(complex))
    theta = np.where(theta.real < 0, -theta, theta)
    z0 = np.sqrt(abcd[..., 0, 1] / abcd[..., 1, 0])
    z0 = np.where(z0.real < 0, -z0, z0)
    return theta / length, z0

# ============================================================================
# pcells.py    headless KLayout runs with the kit's PCell library
# ============================================================================

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
KLAYOUT_TIMEOUT = 300


def klayout_folder():
    """The kit's KLayout folder, which holds the SG13_dev PCells and the layer table."""
    root = os.environ.get("PDK_ROOT", "")
    folder = Path(root) / KIT / "libs.tech" / "klayout"
    if not root or not folder.is_dir():
        raise FileNotFoundError(f"no KLayout folder of kit {KIT} under PDK_ROOT='{root}'")
    return folder


def run_klayout(script):
    """Runs one KLayout Python script headless; returns its output.

    KLayout goes on after a PCell error in a script, so a traceback or an
    ERROR line in the output fails the run as well as the exit code.
    """
    if shutil.which("klayout") is None:
        raise FileNotFoundError("klayout is not on the PATH")
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_folder()))
    environment.setdefault("PYTHONPYCACHEPREFIX", "/tmp")

    # The kit's PCell library writes and then deletes one preprocessed module
    # under the temp folder by a fixed name, so two KLayout runs at once (two
    # fault copies building side by side) can delete each other's. Each run
    # gets a temp folder of its own.
    with tempfile.TemporaryDirectory(prefix="venstrip_klayout_") as private:
        environment["TMPDIR"] = private
        try:
            result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment,
                                    stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    timeout=KLAYOUT_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"klayout took over {KLAYOUT_TIMEOUT} s on {script}") from None
    log = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in log or "Traceback" in log:
        raise RuntimeError(f"klayout failed on {script} (exit {result.returncode}):\n{log[-2000:]}")
    return log


def draw(name, build, script_for):
    """Writes BUILD/gds/NAME.gds with the KLayout script that SCRIPT_FOR(gds path) returns.

    The script goes to BUILD/klayout and KLayout's output to BUILD/log.
    """
    for sub in ("gds", "klayout", "log"):
        (build / sub).mkdir(parents=True, exist_ok=True)
    gds = (build / "gds" / f"{name}.gds").resolve()
    gds.unlink(missing_ok=True)
    script_path = build / "klayout" / f"{name}.py"
    script_path.write_text(script_for(gds))
    (build / "log" / f"{name}.klayout.log").write_text(run_klayout(script_path))
    if not gds.is_file() or gds.stat().st_size == 0:
        raise RuntimeError(f"klayout wrote no {gds}")
    return gds


SCRIPT_HEAD = """\
# {name}.py, written by {generator}; do not edit
import json
import pya

data = json.loads({data!r})
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(data["name"])
"""


def script(name, generator, data, body):
    """A KLayout script that builds cell NAME from DATA with BODY, then writes data["gds"].

    BODY is plain Python that sees data, layout and top.
    """
    head = SCRIPT_HEAD.format(name=name, generator=generator, data=json.dumps(data))
    return f"{head}\n{body.strip()}\n\nlayout.write(data[\"gds\"])\n"

# ============================================================================
# test_config.py    sign-off configuration against the design file
# ============================================================================

import shutil
import subprocess
import tomllib

from conftest import ROOT
from venstrip.cells import build
from venstrip.rules.strip_count import expected_strips


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def design_cells():
    return [build.cell_params(entry) for entry in build.read_design(ROOT / "design" / "rflib.toml")]


def test_every_design_cell_is_signed_off():
    config = load("signoff/rflib.toml")
    assert config["library"]["cells"] == [name for name, _, _ in design_cells()]
    benches = {bench["name"]: bench for bench in config["bench"]}
    for cell in config["cell"]:
        bench = benches[cell["bench"]]
        assert bench["cell"] == cell["name"] and bench["command"].endswith(" " + cell["name"])


def test_strip_rows_follow_parameters():
    rows = {row["cell"]: row for row in load("signoff/rflib.toml")["spec"] if "cell" in row}
    for name, kind, params in design_cells():
        strips = expected_strips(params)[1] if kind == "swcpw" else 0
        assert rows[name]["min"] == rows[name]["max"] == strips


def test_fault_patches_apply(tmp_path):
    for fault in load("signoff/rflib.toml")["fault"]:
        patch = ROOT / fault["patch"]
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
        shutil.copytree(ROOT / "venstrip", tmp_path / fault["name"] / "venstrip")
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)],
                                cwd=tmp_path / fault["name"], capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

# ============================================================================
# test_config.py    sign-off configuration against the design file
# ============================================================================

import shutil
import subprocess
import tomllib

from conftest import ROOT
from venstrip.cells import build
from venstrip.lines import characterise, library, summary
from venstrip.rules.strip_count import expected_strips


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def design_cells():
    """The line cells of the design file, which each have a line bench and rows."""
    return [cell for cell in (build.cell_params(entry)
                              for entry in build.read_design(ROOT / "design" / "rflib.toml"))
            if cell[1] in characterise.LINE_KINDS]


def other_cells():
    return [cell for cell in (build.cell_params(entry)
                              for entry in build.read_design(ROOT / "design" / "rflib.toml"))
            if cell[1] not in characterise.LINE_KINDS]


def test_every_design_cell_is_signed_off():
    config = load("signoff/rflib.toml")
    assert config["library"]["cells"] == [name for name, _, _ in design_cells() + other_cells()]
    benches = {bench["name"]: bench for bench in config["bench"]}
    lines = {name for name, _, _ in design_cells()}
    for cell in config["cell"]:
        if cell["name"] not in lines and "bench" not in cell:
            assert cell["reason"]
            continue
        if cell["name"] not in lines:
            assert cell["bench"] == f"piece_{cell['name']}"
        bench = benches[cell["bench"]]
        assert bench["cell"] == cell["name"] and bench["command"].endswith(" " + cell["name"])


def rows(prefix):
    return {row["name"][len(prefix):]: row for row in load("signoff/rflib.toml")["spec"]
            if row["name"].startswith(prefix)}


def test_strip_rows_follow_parameters():
    strip_rows = rows("strips_")
    for name, kind, params in design_cells():
        strips = expected_strips(params)[1] if kind == "swcpw" else 0
        assert strip_rows[name]["min"] == strip_rows[name]["max"] == strips


def test_impedance_rows_follow_the_table(monkeypatch):
    # Each window is 3 % either side of the model's Z0 at the typical corner.
    monkeypatch.chdir(ROOT)
    impedance_rows = rows("z0_")
    assert set(impedance_rows) == {name for name, _, _ in design_cells()}
    for name, row in impedance_rows.items():
        target = summary.line(library.section(name)).figures(24e9)["z0_ohm"]
        assert (row["min"], row["max"]) == (round(target * 0.97, 1), round(target * 1.03, 1))
        assert row["figure"] == f"line_{name}.z0_ohm"


def q_pairs():
    """{bench name: (slow cell, plain cell)} of every q bench."""
    pairs = {}
    for bench in load("signoff/rflib.toml")["bench"]:
        words = bench["command"].split()
        if "venstrip.lines.qbench" in words:
            pairs[bench["name"]] = tuple(words[-2:])
    return pairs


def test_q_bench_holds_the_best_pair(monkeypatch):
    # The bench q, which the locked row q_ratio reads, compares the pair of
    # the highest ratio in the line model, and every pair has equal Z0.
    monkeypatch.chdir(ROOT)
    ratios = {}
    for name, (slow, plain) in q_pairs().items():
        slow_line = summary.line(library.section(slow)).figures(24e9)
        plain_line = summary.line(library.section(plain)).figures(24e9)
        assert abs(plain_line["z0_ohm"] / slow_line["z0_ohm"] - 1) < 0.02
        ratios[name] = slow_line["q"] / plain_line["q"]
    assert len(ratios) == 3
    assert max(ratios, key=ratios.get) == "q"


def test_fault_patches_apply(tmp_path):
    for fault in load("signoff/rflib.toml")["fault"]:
        patch = ROOT / fault["patch"]
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
        shutil.copytree(ROOT / "venstrip", tmp_path / fault["name"] / "venstrip")
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)],
                                cwd=tmp_path / fault["name"], capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

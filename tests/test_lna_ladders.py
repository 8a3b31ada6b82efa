# ============================================================================
# test_lna_ladders.py    strip loss cache of the LNA's line pieces
# ============================================================================

import hashlib
import os
import pickle
import shutil
import struct
from dataclasses import replace
from pathlib import Path

import pytest

from venstrip.cells.build import DesignError
from venstrip.lines import itf, library, model, pieces, strips
from venstrip.lna import design as lna_design
from venstrip.lna import ladders

ROOT = Path(__file__).resolve().parent.parent
CELL = "swcpw_tm1_s110_l250"
CODE = ("library.py", "strips.py", "field.py", "itf.py")


# ----------------------------------------------------------------------------
# Tree with its own copies
# ----------------------------------------------------------------------------
# The design file, the kit's ITF stack and the strip loss code are copied
# into a tree of the test's own, so that each can be changed. The field
# solution is replaced by a counter, whose count is the loss's floating
# potential.

class Tree:
    def __init__(self, base, monkeypatch):
        self.solved = 0
        self.cache = base / "cache"

        (base / "design").mkdir()
        self.design = base / "design" / "rflib.toml"
        shutil.copy(ROOT / library.DESIGN, self.design)
        monkeypatch.chdir(base)

        self.itf = base / "kits" / itf.ITF_FILE
        self.itf.parent.mkdir(parents=True)
        shutil.copy(itf.default_path(), self.itf)
        monkeypatch.setenv("PDK_ROOT", str(base / "kits"))

        (base / "code").mkdir()
        self.code = {}
        for path in ladders.STRIP_LOSS_CODE:
            self.code[path.name] = base / "code" / path.name
            shutil.copy(path, self.code[path.name])
        monkeypatch.setattr(ladders, "STRIP_LOSS_CODE", tuple(self.code.values()))
        monkeypatch.setattr(library, "strip_loss", self.solve)

    def solve(self, cell):
        self.solved += 1
        conductor = itf.Conductor("TopMetal1", 1e-6, 3e-6, 0.02)
        return strips.StripLoss(library.design_shield(cell), conductor, 1.0, 2.0, 3.0,
                                float(self.solved))

    def loss(self):
        return ladders.cached_strip_loss(CELL, self.cache)

    @property
    def file(self):
        return self.cache / f"{CELL}.pickle"


@pytest.fixture
def tree(tmp_path, monkeypatch):
    return Tree(tmp_path, monkeypatch)


def append(path, text):
    with open(path, "a") as handle:
        handle.write(text)


# ----------------------------------------------------------------------------
# Hits and misses
# ----------------------------------------------------------------------------

def test_strip_loss_code_is_in_the_key():
    assert sorted(path.name for path in ladders.STRIP_LOSS_CODE) == sorted(CODE)
    assert all(path.is_file() for path in ladders.STRIP_LOSS_CODE)


def test_inputs_hold_the_design_and_the_itf_stack():
    inputs = ladders.strip_loss_inputs()
    assert Path(library.DESIGN) in inputs
    assert itf.default_path() in inputs


def test_unchanged_tree_hits(tree):
    first = tree.loss()
    assert tree.solved == 1
    assert tree.loss() == first
    assert tree.solved == 1


@pytest.mark.parametrize("name", CODE)
def test_changed_code_misses(tree, name):
    tree.loss()
    append(tree.code[name], "\n# changed\n")
    assert tree.loss().floating == 2
    assert tree.loss().floating == 2
    assert tree.solved == 2


def test_changed_itf_stack_misses(tree):
    tree.loss()
    append(tree.itf, "\n$ changed\n")
    assert tree.loss().floating == 2
    assert tree.solved == 2


def test_changed_design_misses(tree):
    tree.loss()
    append(tree.design, "\n# changed\n")
    assert tree.loss().floating == 2
    assert tree.solved == 2


def test_another_cells_file_misses(tree):
    tree.loss()
    other = "swcpw_tm1_s77_l250"
    shutil.copy(tree.file, tree.cache / f"{other}.pickle")
    ladders.cached_strip_loss(other, tree.cache)
    assert tree.solved == 2


# A changed shield and back again: the loss solved for the second drawing
# must not be kept for the first.
def test_changed_shield_misses_both_ways(tree):
    original = tree.design.read_text()
    cell = original.index(f'name          = "{CELL}"')
    spacing = original.index("strip_spacing = 1.64", cell)
    changed = original[:spacing] + "strip_spacing = 2.0" + original[spacing + 20:]
    for text, spacing_um in ((original, 1.64), (changed, 2.0), (original, 1.64)):
        tree.design.write_text(text)
        solved = tree.solved
        loss = tree.loss()
        assert tree.solved == solved + 1
        assert loss.shield.strip_spacing == pytest.approx(spacing_um * 1e-6)


# ----------------------------------------------------------------------------
# Missing inputs and garbled files
# ----------------------------------------------------------------------------

def test_missing_itf_stack_fails_despite_a_cache(tree):
    tree.loss()
    tree.itf.unlink()
    with pytest.raises(ladders.LadderError, match="sg13g2_typ.itf"):
        tree.loss()
    assert tree.solved == 1


@pytest.mark.parametrize("name", CODE)
def test_missing_code_fails_despite_a_cache(tree, name):
    tree.loss()
    tree.code[name].unlink()
    with pytest.raises(ladders.LadderError, match=name):
        tree.loss()
    assert tree.solved == 1


@pytest.mark.parametrize("text", [None, "[[cell]\n"])
def test_missing_or_garbled_design_fails_despite_a_cache(tree, text):
    tree.loss()
    if text is None:
        tree.design.unlink()
    else:
        tree.design.write_text(text)
    with pytest.raises(DesignError):
        tree.loss()
    assert tree.solved == 1


def test_unset_kit_fails(tree, monkeypatch):
    tree.loss()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(itf.ItfError):
        tree.loss()


def changed_value(data):
    # the floating potential, the last field, from 1.0 to 1.5: still a valid pickle
    at = data.rfind(struct.pack(">d", 1.0))
    return data[:at] + struct.pack(">d", 1.5) + data[at + 8:]


def foreign_object(data):
    # a well-formed file under the right key that holds no StripLoss
    key = data.split(b" ", 1)[0].decode()
    payload = pickle.dumps({"floating": 1.0})
    return f"{key} {hashlib.sha256(payload).hexdigest()}\n".encode() + payload


def old_format(data):
    # the earlier cache held (geometry and shield, loss) with no digest
    return pickle.dumps(((library.design_cell(CELL)[2], library.design_shield(CELL)),
                         "stale"))


GARBLE = {
    "empty": lambda data: b"",
    "noise": lambda data: os.urandom(len(data)),
    "torn": lambda data: data[: len(data) // 2],
    "head only": lambda data: data.split(b"\n", 1)[0],
    "changed value": changed_value,
    "foreign object": foreign_object,
    "old format": old_format,
}


@pytest.mark.parametrize("garble", sorted(GARBLE))
def test_garbled_cache_is_solved_again(tree, garble):
    tree.loss()
    tree.file.write_bytes(GARBLE[garble](tree.file.read_bytes()))
    assert tree.loss().floating == 2
    assert tree.loss().floating == 2
    assert tree.solved == 2


# ----------------------------------------------------------------------------
# Drawn pad
# ----------------------------------------------------------------------------
# The pad piece holds its drawn cell's full capacitance: the feed's ladder
# its line's share, the pad node the rest.

@pytest.fixture(scope="module")
def pad_piece():
    loaded = lna_design.load(ROOT / "design" / "lna24.toml")
    return next(piece for piece in loaded.pieces if piece.kind == "pad")


@pytest.fixture(scope="module")
def series_line():
    return model.Line(model.Geometry(110.5e-6, 22.25e-6, 12.5e-6),
                      model.Capacitance(0.18e-9, 0.70e-9, 0.25e-9), 11e-3, 0.0)


def test_pad_node_and_feed_hold_the_drawn_capacitance(pad_piece, series_line):
    drawn = pieces.entry(pad_piece.cell, "S", ROOT / pieces.TABLE)
    total = (drawn["full_ground"] + drawn["full_substrate"]) * 1e-15
    feed = (0.18e-9 + 0.70e-9) * pad_piece.feed * 1e-6
    at_pad = ladders.pad_capacitance(pad_piece, series_line, ROOT / pieces.TABLE,
                                     ROOT / library.DESIGN)
    assert at_pad == pytest.approx(total - feed, rel=1e-12)
    assert at_pad + feed == pytest.approx(32.65e-15, rel=0.01)


@pytest.mark.parametrize("change, message", [
    ({"size": 60.005}, "size of 60.005 um"),
    ({"feed": 29.995}, "feed of 29.995 um"),
    ({"cell": "bend_series"}, "not a gsg_pad"),
    ({"cell": "nopad"}, "no cell nopad"),
])
def test_pad_piece_that_is_not_its_drawing_fails(pad_piece, series_line, change, message):
    with pytest.raises(ladders.LadderError, match=message):
        ladders.pad_capacitance(replace(pad_piece, **change), series_line,
                                ROOT / pieces.TABLE, ROOT / library.DESIGN)


def test_pad_without_a_table_entry_fails(pad_piece, series_line, tmp_path):
    table = tmp_path / "pieces.toml"
    text = (ROOT / pieces.TABLE).read_text().replace('cell           = "gsg_pad_s110"',
                                                      'cell           = "other_pad"')
    table.write_text(text)
    with pytest.raises(ladders.LadderError, match="no entry for gsg_pad_s110"):
        ladders.pad_capacitance(pad_piece, series_line, table, ROOT / library.DESIGN)


def test_feed_holding_more_than_the_cell_fails(pad_piece):
    heavy = model.Line(model.Geometry(110.5e-6, 22.25e-6, 12.5e-6),
                       model.Capacitance(0.5e-9, 0.6e-9, 0.25e-9), 11e-3, 0.0)
    with pytest.raises(ladders.LadderError, match="no more than its 30 um feed"):
        ladders.pad_capacitance(pad_piece, heavy, ROOT / pieces.TABLE, ROOT / library.DESIGN)

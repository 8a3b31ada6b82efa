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
from venstrip.lines import itf, ladder, library, model, pieces, strips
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


# ----------------------------------------------------------------------------
# Via transitions
# ----------------------------------------------------------------------------
# By hand, transition_m1 at the typical set: four Via1 to Via4 levels of
# 144 cuts at 9 ohm, 36 TopVia1 cuts at 2.2 ohm and 9 TopVia2 cuts at
# 1.1 ohm, 4 * 9/144 + 2.2/36 + 1.1/9 = 0.4333 ohm. The fast and slow sets
# (5, 1.0, 0.5 and 20, 4.0, 2.2 ohm) give 0.2222 and 0.9111 ohm.

M1_OHM = {"typ": 4 * 9 / 144 + 2.2 / 36 + 1.1 / 9,
          "bcs": 4 * 5 / 144 + 1.0 / 36 + 0.5 / 9,
          "wcs": 4 * 20 / 144 + 4.0 / 36 + 2.2 / 9}


def lna_piece(name):
    return lna_design.load(ROOT / "design" / "lna24.toml").piece(name)


def m1_piece():
    """A transition of the LNA's design file drawn as transition_m1, which the LNA no longer uses."""
    return replace(lna_piece("V_base"), name="V_m1", cell="transition_m1")


def gds_built(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing; make layouts builds it")
    return ROOT / "build"


@pytest.mark.parametrize("corner", sorted(M1_OHM))
def test_transition_resistance_by_hand(corner):
    piece = m1_piece()
    ohm, henry = ladders.transition_series(piece, corner, gds_built(piece.cell),
                                           ROOT / library.DESIGN)
    assert ohm == pytest.approx(M1_OHM[corner], rel=1e-3)
    assert henry == pytest.approx(3.191e-12, rel=1e-3)


def test_transition_subcircuit_holds_the_drawn_capacitance():
    piece = lna_piece("V_base")
    text = ladders.transition_subckt(piece, "wcs", gds_built(piece.cell), ROOT / library.DESIGN,
                                     ROOT / pieces.TABLE)
    drawn = pieces.entry("transition_m2", "S", ROOT / pieces.TABLE)
    farad = (drawn["full_ground"] + drawn["full_substrate"]) * 1e-15
    lines = text.splitlines()
    assert lines[1] == f".subckt {piece.ladder} a b {ladder.GROUND}"
    assert f"C0 a {ladder.GROUND} {ladder.value(farad)}" in lines
    assert "R0 a s 0.772222222" in lines
    assert farad == pytest.approx(13.757e-15, rel=1e-3)


@pytest.mark.parametrize("change, corner, message", [
    ({"cell": "bend_series"}, "typ", "is a bend, not a transition"),
    ({"cell": "notransition"}, "typ", "no cell notransition"),
    ({}, "fast", "no via resistance set for corner 'fast'"),
])
def test_refused_transitions(change, corner, message):
    piece = replace(m1_piece(), **change)
    with pytest.raises(ladders.LadderError, match=message):
        ladders.transition_series(piece, corner, gds_built("transition_m1"),
                                  ROOT / library.DESIGN)


def test_transition_without_its_gds_fails(tmp_path):
    with pytest.raises(ladders.LadderError, match="transition_m1.gds"):
        ladders.transition_series(m1_piece(), "typ", tmp_path, ROOT / library.DESIGN)


def test_transition_without_a_table_entry_fails(tmp_path):
    table = tmp_path / "pieces.toml"
    table.write_text((ROOT / pieces.TABLE).read_text().replace(
        'cell           = "transition_m1"', 'cell           = "other_m1"'))
    with pytest.raises(ladders.LadderError, match="no entry for transition_m1 port S"):
        ladders.transition_subckt(m1_piece(), "typ", gds_built("transition_m1"),
                                  ROOT / library.DESIGN, table)


# ----------------------------------------------------------------------------
# Ground pieces
# ----------------------------------------------------------------------------

def test_ground_piece_is_its_inductance():
    piece = lna_piece("G_emit")
    text = ladders.series_subckt(piece)
    assert ".subckt lp_g_emit a b\n" in text
    assert "\nR0 a s 0.0152\nL0 s b 5.31e-12\n" in text
    elements = [line for line in text.splitlines() if not line.startswith("*")]
    assert not [line for line in elements if ladder.GROUND in line.split()]


def test_wire_is_its_inductance():
    text = ladders.series_subckt(lna_piece("W_col"))
    assert text.startswith("* lp_w_col: wire of 53.7 pH and 131 mohm\n")
    assert "\nR0 a s 0.131\nL0 s b 5.37e-11\n" in text


# ----------------------------------------------------------------------------
# Drawn bends and tees
# ----------------------------------------------------------------------------

def shunt_farad(text):
    """Signal capacitance of a ladder's text: its Cg and Cs elements."""
    return sum(float(line.split()[3]) for line in text.splitlines()
               if line.startswith(("Cg", "Cs")))


def line_piece(kind):
    """The LNA's first piece of KIND; the LNA has no bend, so a bend is made up."""
    if kind == "bend":
        return lna_design.Piece("B_test", "bend", "series", ("a", "b"), length=40.0,
                                ground="vss_out")
    return next(piece for piece in lna_design.load(ROOT / "design" / "lna24.toml").pieces
                if piece.kind == kind)


@pytest.mark.parametrize("kind, change, cell", [
    ("bend", {"length": 200.0}, "bend_series"),
    ("tee", {"arms": (75.0, 75.0, 100.0)}, "tee_series_stub"),
])
def test_drawn_bend_and_tee_hold_their_cells_capacitance(series_line, kind, change, cell):
    piece = replace(line_piece(kind), cell=cell, **change)
    drawn = pieces.entry(cell, "S", ROOT / pieces.TABLE)
    farad = (drawn["full_ground"] + drawn["full_substrate"]) * 1e-15
    line = ladders.drawn_line(piece, series_line, ROOT / pieces.TABLE, ROOT / library.DESIGN)
    arms_m = sum(ladders.drawn_arms(piece, ROOT / library.DESIGN)) * 1e-6
    c = line.capacitance
    assert (c.signal_ground + c.signal_substrate) * arms_m == pytest.approx(farad, rel=1e-9, abs=0)
    assert c.signal_ground / c.signal_substrate == pytest.approx(0.18 / 0.70, rel=1e-9)

    # The subcircuit reads the committed tables from the root. A line of
    # twice the capacitance still gives the cell's.
    heavy = replace(series_line, capacitance=model.Capacitance(0.36e-9, 1.40e-9, 0.50e-9))
    foster = ladder.fit(heavy)
    drawn_text = ladders.piece_subckt(piece, heavy, foster)
    assert shunt_farad(drawn_text) == pytest.approx(farad, rel=1e-6, abs=0)
    plain = shunt_farad(ladders.piece_subckt(replace(piece, cell=""), heavy, foster))
    assert plain == pytest.approx(1.76e-9 * arms_m, rel=1e-6, abs=0)


@pytest.mark.parametrize("kind, change, message", [
    ("bend", {"length": 200.00001, "cell": "bend_series"}, "lengths 200 um, but cell"),
    ("bend", {"length": 40.0, "cell": "bend_series"}, "lengths 40 um, but cell bend_series"),
    ("tee", {"arms": (75.0, 75.0, 99.99999), "cell": "tee_series_stub"}, "drawn with 75, 75, 100"),
    ("tee", {"arms": (75.0, 75.0, 100.0), "cell": "bend_series"}, "is a bend, not a tee"),
    ("bend", {"length": 200.0, "cell": "tee_series_stub"}, "is a tee, not a bend"),
])
def test_drawn_piece_that_is_not_its_cell_fails(series_line, kind, change, message):
    with pytest.raises(ladders.LadderError, match=message):
        ladders.drawn_line(replace(line_piece(kind), **change), series_line, ROOT / pieces.TABLE,
                           ROOT / library.DESIGN)


# ----------------------------------------------------------------------------
# Field-solution capacitance
# ----------------------------------------------------------------------------
# By hand for swcpw_tm1_s110: the signal (110.5 um) faces the strip across
# 2.8 um of oxide (eps 4.1), 1.432 fF/um, and the strip (180 um) faces the
# grounds (2 x 12.5 um) across the same oxide, 0.324 fF/um, and the
# substrate across 6.83 um, 0.956 fF/um. In series that is 0.676 fF/um; the
# field solution adds the fringes and the direct part.

def test_sheet_capacitance_against_parallel_plates():
    oxide = 4.1 * 8.854e-12
    to_strip = oxide * 110.5e-6 / 2.8e-6
    strip_out = oxide * 25e-6 / 2.8e-6 + oxide * 180e-6 / 6.83e-6
    hand = to_strip * strip_out / (to_strip + strip_out)
    assert hand == pytest.approx(0.676e-9, rel=0.01)
    _, _, geometry = library.design_cell("swcpw_tm1_s110_l250", ROOT / library.DESIGN)
    shield = library.design_shield("swcpw_tm1_s110_l250", ROOT / library.DESIGN)
    solved = strips.sheet_capacitance(geometry.signal_width, geometry.gap,
                                      geometry.ground_width, shield)
    assert 1.0 < solved / hand < 1.3


def test_field_scale_of_the_lna_sections(monkeypatch):
    monkeypatch.chdir(ROOT)
    scales = {cell: ladders.field_scale(cell) for cell in
              ("swcpw_tm1_s110_l250", "swcpw_tm1_s77_l250")}
    assert scales == {"swcpw_tm1_s110_l250": pytest.approx(0.872, abs=0.01),
                      "swcpw_tm1_s77_l250": pytest.approx(0.887, abs=0.01)}
    with pytest.raises(ladders.LadderError, match="no strips"):
        ladders.field_scale("cpw_w90_l250")
    with pytest.raises(ladders.LadderError, match="must be positive or 'field'"):
        ladders.section_line("swcpw_tm1_s110_l250", "typ", 27.0, "fields")

# ============================================================================
# test_strip_count_pieces.py    strips and ties of bends and tees
# ============================================================================

import math

import gdstk
import pytest

from conftest import KIT, case, write_gds
from venstrip import kit
from venstrip.cells import bend, build, tee
from venstrip.rules import strip_count
from venstrip.rules.strip_count import StripCountError, check_piece

VIA_PITCH = bend.VIA_SIZE + 1_060


def params(name):
    return dict(case("pieces.toml")[name])


def write_piece(drawing, path, rotate=False):
    """The drawing as GDS with TopVia2 cuts in each contact area, as Magic places them."""
    write_gds(drawing, path, rotate=rotate)
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == drawing.name)
    target = next((cell for cell in library.cells if cell.name == drawing.name + "_body"), top)
    number, datatype = kit.gds_layer(KIT, "TopVia2", "VIA")
    for magic_type, (x0, y0, x1, y1) in drawing.contacts:
        inner = [value / 1000 for value in (x0 + 500, y0 + 500, x1 - 500, y1 - 500)]
        columns = max(1, int((inner[2] - inner[0] + 1.06) // (VIA_PITCH / 1000)))
        rows = max(1, int((inner[3] - inner[1] + 1.06) // (VIA_PITCH / 1000)))
        for column in range(columns):
            for row in range(rows):
                x, y = inner[0] + column * VIA_PITCH / 1000, inner[1] + row * VIA_PITCH / 1000
                target.add(gdstk.rectangle((x, y), (x + 0.9, y + 0.9), layer=number,
                                           datatype=datatype))
    library.write_gds(str(path))
    return path


def run(tmp_path, drawing, kind="bend", name="bend_series", rotate=False, kit_name=KIT):
    gds = write_piece(drawing, tmp_path / "piece.gds", rotate=rotate)
    return check_piece(gds, drawing.name, kind, params(name), kit_name)


def shapes_on(drawing, layer):
    return [index for index, (name, _) in enumerate(drawing.paint) if name == layer]


def tie_indices(drawing, built):
    ties = set()
    for shapes in built.shapes:
        ties.update(shapes.ties)
    return [index for index in shapes_on(drawing, "TopMetal1") if drawing.paint[index][1] in ties]


# ----------------------------------------------------------------------------
# Clean pieces
# ----------------------------------------------------------------------------

def test_clean_bend_passes(tmp_path):
    expected, count, problems = run(tmp_path, bend.draw("bend_series", params("bend_series")))
    assert problems == []
    assert count.figures() == expected.figures() == (20, 48, 4)


def test_clean_bend_turned_passes(tmp_path):
    expected, count, problems = run(tmp_path, bend.draw("bend_series", params("bend_series")),
                                    rotate=True)
    assert problems == [] and count.ties == 4


def test_clean_tee_passes(tmp_path):
    drawing = tee.draw("tee_series_stub", params("tee_series_stub"))
    expected, count, problems = run(tmp_path, drawing, "tee", "tee_series_stub")
    assert problems == []
    assert count.figures() == (18, 23, 6)


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

def test_tie_without_cuts_at_one_end_fails(tmp_path):
    built = bend.build("bend_series", params("bend_series"))
    drawing = built.drawing
    del drawing.contacts[0]
    expected, count, problems = run(tmp_path, drawing)
    assert count.ties == 3
    assert any("not grounded on both sides" in problem for problem in problems)
    assert "3 grounded ties on TopMetal1, the parameters give 4" in problems


def test_tie_without_cuts_floats_and_fails(tmp_path):
    built = bend.build("bend_series", params("bend_series"))
    drawing = built.drawing
    del drawing.contacts[0:2]
    expected, count, problems = run(tmp_path, drawing)
    assert (count.crossing, count.ties) == (21, 3)
    assert len(problems) == 2


def test_removed_tie_fails(tmp_path):
    built = bend.build("bend_series", params("bend_series"))
    drawing = built.drawing
    index = tie_indices(drawing, built)[0]
    (x0, y0, x1, y1) = drawing.paint[index][1]
    del drawing.paint[index]
    drawing.contacts = [item for item in drawing.contacts
                        if not (item[1][0] == x0 and item[1][2] == x1)]
    expected, count, problems = run(tmp_path, drawing)
    assert problems == ["3 grounded ties on TopMetal1, the parameters give 4"]


def test_removed_strip_fails(tmp_path):
    built = bend.build("bend_series", params("bend_series"))
    drawing = built.drawing
    corner = built.shapes[0].strips[30]
    drawing.paint.remove(("TopMetal1", corner))
    expected, count, problems = run(tmp_path, drawing)
    assert count.figures() == (20, 47, 4)
    assert problems == ["47 ending strips on TopMetal1, the parameters give 48"]


def test_removed_strips_fail(tmp_path):
    drawing = tee.draw("tee_series_stub", params("tee_series_stub"))
    drawing.paint = [item for item in drawing.paint if item[0] != "TopMetal1"]
    drawing.contacts = []
    expected, count, problems = run(tmp_path, drawing, "tee", "tee_series_stub")
    assert count.figures() == (0, 0, 0) and len(problems) == 3


def test_cut_under_signal_fails(tmp_path):
    drawing = bend.draw("bend_series", params("bend_series"))
    drawing.add("TopMetal1", 20_000, 60_000, 22_000, 62_000)
    drawing.contact("via6", 20_000, 60_000, 22_000, 62_000)
    expected, count, problems = run(tmp_path, drawing)
    assert any("TopVia2 under the signal" in problem for problem in problems)


# ----------------------------------------------------------------------------
# Input that cannot be read
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(StripCountError, match="no GDS"):
        check_piece(tmp_path / "none.gds", "bend_series", "bend", params("bend_series"), KIT)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "piece.gds"
    gds.write_bytes(b"not a stream file at all")
    with pytest.raises(StripCountError, match="unreadable GDS"):
        check_piece(gds, "bend_series", "bend", params("bend_series"), KIT)


def test_wrong_cell_name_fails(tmp_path):
    gds = write_piece(bend.draw("other", params("bend_series")), tmp_path / "piece.gds")
    with pytest.raises(StripCountError, match="no cell named bend_series"):
        check_piece(gds, "bend_series", "bend", params("bend_series"), KIT)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(StripCountError, match="nokit"):
        run(tmp_path, bend.draw("bend_series", params("bend_series")), kit_name="nokit")


def test_garbled_entry_fails(tmp_path):
    gds = write_piece(bend.draw("bend_series", params("bend_series")), tmp_path / "piece.gds")
    broken = dict(params("bend_series"), ties="two")
    with pytest.raises(StripCountError, match="whole number"):
        check_piece(gds, "bend_series", "bend", broken, KIT)


def test_missing_signal_label_fails(tmp_path):
    drawing = bend.draw("bend_series", params("bend_series"))
    drawing.labels = [item for item in drawing.labels if item[0] != "S"]
    with pytest.raises(StripCountError, match="no 'S' label"):
        run(tmp_path, drawing)


# ----------------------------------------------------------------------------
# Command line, on pieces built by Magic
# ----------------------------------------------------------------------------

def test_command_on_magic_pieces(tmp_path, capsys):
    design = tmp_path / "design.toml"
    narrow = ('signal_width = 20\ngap = 10\nground_width = 10\nstrip_length = 1.64\n'
              'strip_spacing = 1.64\nstrip_layer = "TopMetal1"\nties = 1\ntie_width = 2\n')
    design.write_text('[[cell]]\nname = "trial_sw"\nkind = "swcpw"\nlength = 40\n'
                      'signal_width = 28\ngap = 21\nground_width = 10\n'
                      'strip_length = 1\nstrip_spacing = 3\n'
                      '[[cell]]\nname = "trial_bend"\nkind = "bend"\narms = [45, 45]\n' + narrow +
                      '[[cell]]\nname = "trial_tee"\nkind = "tee"\narms = [45, 45, 45]\n' + narrow +
                      'stub_signal_width = 20\nstub_gap = 10\nstub_ground_width = 10\n')
    assert build.main([str(design), "--build", str(tmp_path)]) == 0
    assert strip_count.main([str(design), "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "trial_bend: " in out and "2 grounded ties" in out
    assert "trial_tee: " in out and "3 grounded ties" in out

    (tmp_path / "gds" / "trial_tee.gds").unlink()
    assert strip_count.main([str(design), "--build", str(tmp_path)]) == 1
    assert "no GDS" in capsys.readouterr().out

# ============================================================================
# test_strip_count.py    shield strip count read from the GDS
# ============================================================================

import pytest

from conftest import KIT, case, write_gds
from venstrip import kit
from venstrip.cells import build, swcpw
from venstrip.rules import strip_count
from venstrip.rules.strip_count import StripCountError, check_cell

NAME = "line"


def params(**changes):
    result = dict(case("cells.toml")["swcpw_w90"])
    result.update(changes)
    return result


def strips(drawing):
    return [index for index, (layer, _) in enumerate(drawing.paint) if layer == "Metal5"]


def problems(tmp_path, drawing, cell_params=None, kit_name=KIT, rotate=False):
    gds = write_gds(drawing, tmp_path / "line.gds", rotate=rotate)
    return check_cell(gds, NAME, cell_params or params(), kit_name)


# ----------------------------------------------------------------------------
# Clean and faulty layouts
# ----------------------------------------------------------------------------

def test_clean_line_passes(tmp_path):
    expected, count, found = problems(tmp_path, swcpw.draw(NAME, params()))
    assert (expected, count.crossing, found) == (62, 62, [])


def test_line_along_y_passes(tmp_path):
    expected, count, found = problems(tmp_path, swcpw.draw(NAME, params()), rotate=True)
    assert (count.crossing, found) == (62, [])


def test_one_strip_missing_fails(tmp_path):
    drawing = swcpw.draw(NAME, params())
    del drawing.paint[strips(drawing)[30]]
    expected, count, found = problems(tmp_path, drawing)
    assert count.crossing == 61
    assert found == ["61 strips on Metal5 cross the signal, the parameters give 62"]


def test_one_strip_extra_fails(tmp_path):
    drawing = swcpw.draw(NAME, params())
    drawing.add("Metal5", 248_000, 0, 249_000, 90_000)
    expected, count, found = problems(tmp_path, drawing)
    assert count.crossing == 63 and len(found) == 1


def test_strip_short_of_signal_fails_with_right_count(tmp_path):
    # One strip stops 5 nm short of the signal's far edge and one extra strip
    # keeps the count at 62, so only the crossing test can fail it.
    drawing = swcpw.draw(NAME, params())
    index = strips(drawing)[10]
    layer, (x0, y0, x1, y1) = drawing.paint[index]
    drawing.paint[index] = (layer, (x0, y0, x1, 58_995))
    drawing.add("Metal5", 248_000, 0, 249_000, 90_000)
    expected, count, found = problems(tmp_path, drawing)
    assert count.crossing == 62
    assert len(found) == 1 and "does not cross the whole signal" in found[0]


def test_strip_short_at_near_edge_fails(tmp_path):
    drawing = swcpw.draw(NAME, params())
    index = strips(drawing)[10]
    layer, (x0, y0, x1, y1) = drawing.paint[index]
    drawing.paint[index] = (layer, (x0, 31_005, x1, y1))
    expected, count, found = problems(tmp_path, drawing)
    assert count.crossing == 61 and len(count.partial) == 1


def test_strip_ending_at_signal_edges_passes(tmp_path):
    drawing = swcpw.draw(NAME, params())
    index = strips(drawing)[10]
    layer, (x0, y0, x1, y1) = drawing.paint[index]
    drawing.paint[index] = (layer, (x0, 31_000, x1, 59_000))
    assert problems(tmp_path, drawing)[2] == []


def test_strip_broken_under_signal_fails(tmp_path):
    drawing = swcpw.draw(NAME, params())
    index = strips(drawing)[5]
    layer, (x0, y0, x1, y1) = drawing.paint[index]
    drawing.paint[index] = (layer, (x0, y0, x1, 40_000))
    drawing.add(layer, x0, 40_300, x1, y1)
    expected, count, found = problems(tmp_path, drawing)
    assert count.crossing == 61 and len(count.partial) == 2


def test_removed_strips_fail(tmp_path):
    drawing = swcpw.draw(NAME, params())
    drawing.paint = [item for item in drawing.paint if item[0] != "Metal5"]
    expected, count, found = problems(tmp_path, drawing)
    assert count.crossing == 0 and found


def test_other_layer_is_not_counted(tmp_path):
    drawing = swcpw.draw(NAME, params(strip_layer="Metal4"))
    expected, count, found = problems(tmp_path, drawing)
    assert count.crossing == 0 and "on Metal5" in found[0]


# ----------------------------------------------------------------------------
# Input that cannot be read
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(StripCountError, match="no GDS"):
        check_cell(tmp_path / "none.gds", NAME, params(), KIT)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "line.gds"
    gds.write_bytes(b"not a stream file at all")
    with pytest.raises(StripCountError, match="unreadable GDS"):
        check_cell(gds, NAME, params(), KIT)


def test_truncated_gds_fails(tmp_path):
    gds = write_gds(swcpw.draw(NAME, params()), tmp_path / "line.gds")
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    with pytest.raises(StripCountError, match="unreadable GDS"):
        check_cell(gds, NAME, params(), KIT)


def test_wrong_cell_name_fails(tmp_path):
    gds = write_gds(swcpw.draw("other", params()), tmp_path / "line.gds")
    with pytest.raises(StripCountError, match="no cell named line"):
        check_cell(gds, NAME, params(), KIT)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(StripCountError, match="nokit"):
        problems(tmp_path, swcpw.draw(NAME, params()), kit_name="nokit")


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(StripCountError, match="Metal9"):
        problems(tmp_path, swcpw.draw(NAME, params()), cell_params=params(strip_layer="Metal9"))
    with pytest.raises(kit.KitError, match="Metal9"):
        kit.gds_layer(KIT, "Metal9")


def test_missing_signal_label_fails(tmp_path):
    drawing = swcpw.draw(NAME, params())
    drawing.labels = [item for item in drawing.labels if item[0] != "S"]
    with pytest.raises(StripCountError, match="no 'S' label"):
        problems(tmp_path, drawing)


def test_signal_label_on_ground_fails(tmp_path):
    drawing = swcpw.draw(NAME, params())
    drawing.label("S", "TopMetal2", 0, 0, 0, 10_000, 1)
    with pytest.raises(StripCountError, match="2 pieces"):
        problems(tmp_path, drawing)


# ----------------------------------------------------------------------------
# Command line, on a cell built by Magic
# ----------------------------------------------------------------------------

def test_command_on_magic_cell(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text('[[cell]]\nname = "trial_sw"\nkind = "swcpw"\nlength = 40\n'
                      'signal_width = 28\ngap = 21\nground_width = 10\n'
                      'strip_length = 1\nstrip_spacing = 3\n'
                      '[[cell]]\nname = "trial_cpw"\nkind = "cpw"\nlength = 40\n'
                      'signal_width = 28\ngap = 21\nground_width = 10\n')
    assert build.main([str(design), "--build", str(tmp_path)]) == 0
    assert strip_count.main([str(design), "--build", str(tmp_path)]) == 0
    assert "trial_sw: 10 of 10 strips" in capsys.readouterr().out

    assert strip_count.main([str(design), "--build", str(tmp_path), "--kit", "nokit"]) == 1
    assert "strip count failed" in capsys.readouterr().out

    (tmp_path / "gds" / "trial_sw.gds").unlink()
    assert strip_count.main([str(design), "--build", str(tmp_path)]) == 1
    assert "no GDS" in capsys.readouterr().out


def test_command_without_slow_wave_cell_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text('[[cell]]\nname = "trial_cpw"\nkind = "cpw"\nlength = 40\n'
                      'signal_width = 28\ngap = 21\nground_width = 10\n')
    assert strip_count.main([str(design), "--build", str(tmp_path)]) == 1
    assert "no slow-wave cell" in capsys.readouterr().out

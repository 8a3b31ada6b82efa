# ============================================================================
# test_guard_ring.py    substrate guard ring generator
# ============================================================================

import pytest

from venstrip.cells import guard_ring
from venstrip.cells.rules import RuleError

RING = {"inner_width": 40, "inner_height": 30, "ring_width": 4}


def test_ring_area_by_hand():
    # (48 x 38) - (40 x 30) = 624 um2 on every metal of the stack
    drawing = guard_ring.draw("ring", RING)
    for layer in guard_ring.STACK:
        area = sum(polygon.area() for polygon in drawing.region(layer))
        assert area == pytest.approx(624.0)
    assert drawing.layers() == sorted(guard_ring.STACK)


def test_ring_is_closed():
    drawing = guard_ring.draw("ring", RING)
    (polygon,) = [p for p in drawing.region("TopMetal2")]
    assert polygon.bounding_box() == ((0, 0), (48, 38))
    assert polygon.area() < 48 * 38


def test_top_vias_sit_inside_their_enclosures():
    drawing = guard_ring.draw("ring", RING)
    insets = dict(guard_ring.CONTACTS)
    for magic_type, (x0, y0, x1, y1) in drawing.contacts:
        assert x0 >= insets[magic_type] and y0 >= insets[magic_type]
        assert x1 <= 48_000 - insets[magic_type] and y1 <= 38_000 - insets[magic_type]


def test_one_ground_port_on_topmetal2():
    labels = guard_ring.draw("ring", RING).labels
    assert [(text, layer, port) for text, layer, _, port in labels] == [("VSS", "TopMetal2", 1)]


@pytest.mark.parametrize("change, message", [
    ({"ring_width": 1.995}, "least that holds a TopVia2"),
    ({"ring_width": 31}, "Slt.c"),
    ({"inner_width": 1.995}, "TM2.b"),
    ({"inner_height": 0.5}, "TM2.b"),
    ({"inner_width": 40.001}, "5 nm grid"),
    ({"ring_width": "4"}, "not a number"),
    ({"slits": True}, "unknown parameter"),
])
def test_bad_ring_is_refused(change, message):
    with pytest.raises(RuleError, match=message):
        guard_ring.draw("ring", {**RING, **change})


def test_ring_just_at_the_limits_draws():
    drawing = guard_ring.draw("ring", {"inner_width": 2, "inner_height": 2, "ring_width": 2})
    assert drawing.layers()


def test_missing_parameter_is_refused():
    with pytest.raises(RuleError, match="missing parameter"):
        guard_ring.draw("ring", {"inner_width": 40, "inner_height": 30})

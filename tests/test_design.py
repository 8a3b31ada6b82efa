# ============================================================================
# test_design.py    LNA design file reader and its checks
# ============================================================================

import pytest

from conftest import CASES, ROOT
from venstrip.lna import design
from venstrip.lna.design import DesignError


def test_lna_design_file_loads():
    lna = design.load(ROOT / "design" / "lna24.toml")
    assert list(lna.nets()) == ["RFIN", "BASE", "VSS", "VDEC", "RFOUT"]
    assert lna.piece("TL_e").nodes == ("emit",)


def test_small_line_map_loads():
    small = design.load(CASES / "split.toml")
    assert [node.name for node in small.nets()["VSS"]] == ["emit", "VSS"]


@pytest.mark.parametrize("name, message", [
    ("design_kind.toml", "unknown kind 'taper'"),
    ("design_lost_node.toml", "ends on col, which the line map does not hold"),
    ("design_two_nets.toml", "joins nets VCC, VDEC"),
    ("design_two_others.toml", "more than one node with others"),
    ("design_unnamed_net.toml", "no node named VDEC"),
    ("design_length.toml", "length must be positive"),
    ("design_garbled.toml", "line 10"),
])
def test_refused_design_files(name, message):
    with pytest.raises(DesignError, match=message):
        design.load(CASES / name)


def test_missing_design_file():
    with pytest.raises(DesignError, match="none.toml"):
        design.load(CASES / "none.toml")

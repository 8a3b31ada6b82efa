# ============================================================================
# test_transition.py    via transition generator and its R, L and C
# ============================================================================

import math

import gdstk
import pytest

from venstrip import kit
from venstrip.cells import build, transition
from venstrip.cells.rules import RuleError
from venstrip.lines import itf, via_stack

from conftest import CASES, KIT, ROOT


def entry(**changes):
    params = {"signal_width": 110.5, "gap": 22.25, "ground_width": 12.5,
              "landing_metal": "Metal2", "landing_width": 6, "landing_length": 6}
    params.update(changes)
    return params


def design_file(path, *cells):
    lines = []
    for cell in cells:
        lines.append("[[cell]]")
        for key, value in cell.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
        lines.append("")
    path.write_text("\n".join(lines))
    return path


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_design_file_draws_one_cell_per_landing_and_section():
    cells = build.read_design(ROOT / "design" / "rflib.toml")
    transitions = [entry for entry in cells if entry.get("kind") == "transition"]
    series = {entry["landing_metal"] for entry in transitions if entry["signal_width"] == 110.5}
    assert series == {"Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1"}
    stub = [entry["landing_metal"] for entry in transitions if entry["signal_width"] == 77.5]
    assert stub == ["TopMetal1"]
    names = [entry["name"] for entry in transitions]
    assert len(build.drawings(cells, names)) == 6


def test_stack_is_centred_under_the_signal():
    drawing = transition.draw("t", entry())
    # signal from 34.75 to 145.25 um, centre 90 um
    layers = {layer: rect for layer, rect in drawing.paint if layer != "TopMetal2"}
    assert set(layers) == {"Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"}
    assert set(layers.values()) == {(0, 87_000, 6_000, 93_000)}
    assert [magic for magic, _ in drawing.contacts] == ["via2", "via3", "via4", "via5", "via6"]


def test_via_areas_keep_enclosures():
    drawing = transition.draw("t", entry(landing_metal="Metal1"))
    insets = {magic: rect[0] for magic, rect in drawing.contacts}
    # Magic's own border (5, 5, 5, 5, 100, 500 nm) plus the inset reaches
    # V1.c1 0.05, TV1.d 0.42 and TV2.c 0.5 um
    assert insets == {"via1": 45, "via2": 45, "via3": 45, "via4": 45, "via5": 320, "via6": 5}


def test_one_signal_port_at_both_ends_and_grounds_on_topmetal2():
    labels = transition.draw("t", entry(landing_metal="Metal3")).labels
    assert [(text, layer, port) for text, layer, _, port in labels] == [
        ("S", "TopMetal2", 1), ("S", "Metal3", 1), ("VSS", "TopMetal2", 2), ("VSS", "TopMetal2", 2)]


# ----------------------------------------------------------------------------
# Rules, each just past its limit
# ----------------------------------------------------------------------------

def test_landing_that_holds_one_topvia2():
    # 0.9 um cut, 0.5 um enclosure and 5 nm of plain metal each side; along
    # the line the TopMetal2 end's 2 um (TM2.a) binds first
    transition.draw("t", entry(landing_width=1.91, landing_length=2))
    with pytest.raises(RuleError, match=r"landing width .* TopVia2 .*TV2\.a.*TV2\.c"):
        transition.draw("t", entry(landing_width=1.905))
    with pytest.raises(RuleError, match=r"signal end .*TM2\.a"):
        transition.draw("t", entry(landing_length=1.995))


def test_landing_without_slits():
    transition.draw("t", entry(landing_width=30, landing_length=30))
    with pytest.raises(RuleError, match="Slt.c"):
        transition.draw("t", entry(landing_width=30.005, landing_length=30.005))


def test_signal_end_without_slits():
    transition.draw("t", entry(landing_length=30))
    with pytest.raises(RuleError, match="signal end .*Slt.c"):
        transition.draw("t", entry(landing_length=30.005))


def test_topmetal2_widths():
    transition.draw("t", entry(signal_width=2, landing_width=1.91, gap=2, ground_width=2))
    with pytest.raises(RuleError, match="signal width .*TM2.a"):
        transition.draw("t", entry(signal_width=1.995, landing_width=1.91, gap=2, ground_width=2))
    with pytest.raises(RuleError, match="ground width .*TM2.a"):
        transition.draw("t", entry(ground_width=1.995))


def test_gaps():
    transition.draw("t", entry(gap=5))
    with pytest.raises(RuleError, match="TM2.bR"):
        transition.draw("t", entry(gap=4.995))
    transition.draw("t", entry(signal_width=4, landing_width=4, landing_length=4,
                               gap=2, ground_width=4))
    with pytest.raises(RuleError, match=r"TM2\.b\)"):
        transition.draw("t", entry(signal_width=4, landing_width=4, landing_length=4,
                                   gap=1.995, ground_width=4))


def test_landing_within_the_signal():
    transition.draw("t", entry(signal_width=6, gap=5))
    with pytest.raises(RuleError, match="over the signal width"):
        transition.draw("t", entry(signal_width=6, gap=5, landing_width=6.005))


@pytest.mark.parametrize("changes, message", [
    ({"landing_metal": "TopMetal2"}, "landing_metal"),
    ({"landing_metal": "nokit_metal"}, "landing_metal"),
    ({"landing_metal": 2}, "landing_metal"),
    ({"landing_width": "6"}, "not a number"),
    ({"landing_length": True}, "not a number"),
    ({"landing_width": 6.001}, "5 nm grid"),
    ({"strips": 3}, "unknown parameter"),
])
def test_garbled_entries(changes, message):
    with pytest.raises(RuleError, match=message):
        transition.draw("t", entry(**changes))


def test_missing_entry_key():
    params = entry()
    del params["landing_metal"]
    with pytest.raises(RuleError, match="missing parameter.*landing_metal"):
        transition.draw("t", params)


def test_refused_entry_writes_nothing(tmp_path, capsys):
    design = design_file(tmp_path / "design.toml",
                         {"name": "trial_tr", "kind": "transition", **entry(landing_width=1.9)})
    assert build.main([str(design), "--build", str(tmp_path / "build")]) == 1
    assert "TV2.a" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Built cell and its resistance
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transition")
    design = design_file(folder / "design.toml",
                         {"name": "trial_m1", "kind": "transition",
                          **entry(landing_metal="Metal1")})
    assert build.main([str(design), "--build", str(folder)]) == 0
    return folder, design


def test_cuts_in_the_gds(built):
    folder, design = built
    cell = via_stack.cell_entry(design, "trial_m1")
    counts = via_stack.count_cuts(folder / "gds" / "trial_m1.gds", "trial_m1", cell)
    # 6 um landing: Via1 to Via4 at a 0.48 um pitch over 5.9 um, 12 a side;
    # TopVia1 at 0.84 um over 5.16 um, 6 a side; TopVia2 at 1.96 um over 4.99 um, 3 a side
    assert counts == {"Via1": 144, "Via2": 144, "Via3": 144, "Via4": 144,
                      "TopVia1": 36, "TopVia2": 9}


def test_resistance_against_hand_sum(built):
    folder, design = built
    cell = via_stack.cell_entry(design, "trial_m1")
    counts = via_stack.count_cuts(folder / "gds" / "trial_m1.gds", "trial_m1", cell)
    # ITF per cut: 9 ohm for Via1 to Via4, 2.2 ohm TopVia1, 1.1 ohm TopVia2
    hand = 4 * 9 / 144 + 2.2 / 36 + 1.1 / 9
    assert hand == pytest.approx(0.43333, abs=1e-5)
    got = via_stack.resistance(counts, via_stack.itf_resistances())
    assert got == pytest.approx(hand, rel=1e-9)
    # slow corner of Magic's extraction rules: 20, 4 and 2.2 ohm
    slow = via_stack.magic_resistances()["slow"]
    assert via_stack.resistance(counts, slow) == pytest.approx(
        4 * 20 / 144 + 4 / 36 + 2.2 / 9, rel=1e-9)


def cut_gds(path, cuts):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("trial")
    for name, side, count in cuts:
        layer, datatype = kit.gds_layer(KIT, name, "VIA")
        for index in range(count):
            x = 2 * index
            top.add(gdstk.rectangle((x, 0), (x + side, side), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def tm1_cell():
    return transition.transition(entry(landing_metal="TopMetal1"))


def test_cut_count_of_a_written_gds(tmp_path):
    gds = cut_gds(tmp_path / "trial.gds", [("TopVia2", 0.9, 5)])
    assert via_stack.count_cuts(gds, "trial", tm1_cell()) == {"TopVia2": 5}


@pytest.mark.parametrize("cuts, message", [
    ([], "no TopVia2 cut"),
    ([("TopVia2", 0.9, 4), ("TopVia1", 0.42, 1)], "below the landing"),
    ([("TopVia2", 0.905, 1)], "905 by 905 nm"),
])
def test_cut_count_refuses(tmp_path, cuts, message):
    gds = cut_gds(tmp_path / "trial.gds", cuts)
    with pytest.raises(via_stack.StackError, match=message):
        via_stack.count_cuts(gds, "trial", tm1_cell())


def test_unreadable_gds(tmp_path):
    (tmp_path / "trial.gds").write_text("not a GDS")
    with pytest.raises(via_stack.StackError, match="cannot read"):
        via_stack.count_cuts(tmp_path / "trial.gds", "trial", tm1_cell())


def test_cell_entry_refusals(tmp_path):
    design = design_file(tmp_path / "design.toml",
                         {"name": "trial_cpw", "kind": "cpw", "length": 20, "signal_width": 10,
                          "gap": 10, "ground_width": 10},
                         {"name": "trial_bad", "kind": "transition", **entry(landing_width=1)})
    with pytest.raises(via_stack.StackError, match="not of kind transition"):
        via_stack.cell_entry(design, "trial_cpw")
    with pytest.raises(via_stack.StackError, match="TV2"):
        via_stack.cell_entry(design, "trial_bad")
    with pytest.raises(via_stack.StackError, match="0 .* entries named 'nothing'"):
        via_stack.cell_entry(design, "nothing")
    (tmp_path / "garbled.toml").write_text("[[cell]\nname = ")
    with pytest.raises(via_stack.StackError):
        via_stack.cell_entry(tmp_path / "garbled.toml", "trial_bad")


# ----------------------------------------------------------------------------
# Per-cut resistance files
# ----------------------------------------------------------------------------

def test_kit_files_per_cut():
    typical = via_stack.itf_resistances()
    assert typical == {"Via1": 9, "Via2": 9, "Via3": 9, "Via4": 9, "TopVia1": 2.2, "TopVia2": 1.1}
    corners = via_stack.magic_resistances()
    assert corners["typical"] == typical
    assert corners["fast"]["Via1"] == 5 and corners["fast"]["TopVia2"] == 0.5
    assert corners["slow"]["Via1"] == 20 and corners["slow"]["TopVia2"] == 2.2


def test_itf_without_a_via(tmp_path):
    text = (CASES / "three_layers.itf").read_text()
    path = tmp_path / "stack.itf"
    path.write_text(text + "\nVIA TopVia2 { FROM=TopMetal1 TO=TopMetal2 AREA=0.81 RPV=1.1 }\n")
    with pytest.raises(via_stack.StackError, match="no VIA entry for Via1"):
        via_stack.itf_resistances(path)
    path.write_text(text + "\nVIA TopVia2 { FROM=TopMetal1 TO=TopMetal2 RPV=one }\n")
    with pytest.raises(via_stack.StackError, match="RPV=one"):
        via_stack.itf_resistances(path)
    with pytest.raises(via_stack.StackError, match="cannot read"):
        via_stack.itf_resistances(tmp_path / "none.itf")


def test_magic_rules_without_a_corner(tmp_path):
    path = tmp_path / "extract.tech"
    body = "".join(f" contact {via.magic} 1000\n" for via in transition.VIAS)
    path.write_text("variants (),(lvs)\n" + body + "variants (hrhc),(hrlc)\n" + body)
    with pytest.raises(via_stack.StackError, match=r"\(lrhc\)"):
        via_stack.magic_resistances(path)
    path.write_text("variants ()\n contact via1 nine\n")
    with pytest.raises(via_stack.StackError, match="not a number"):
        via_stack.magic_resistances(path)


# ----------------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------------

def test_long_bar_against_grover():
    # 1 mm of 1 x 1 um: 0.2 l (ln(2l / (a + b)) + 1/2 + 0.2235 (a + b) / l) nH/mm
    hand = 2e-7 * 1e-3 * (math.log(2e-3 / 2e-6) + 0.5 + 0.2235 * 2e-6 / 1e-3)
    assert hand == pytest.approx(1.4816e-9, rel=1e-4)
    assert via_stack.bar_inductance(1e-6, 1e-6, 1e-3) == pytest.approx(hand, rel=2e-3)


def test_metal2_stack_against_hand_calculation():
    # TopMetal2 mid-plane 13.13 um, Metal2's 2.645 um: h = 10.485 um. A
    # filament at the 6 x 6 um square's mean distance g = 0.2235 (6 + 6) =
    # 2.682 um: 0.2 (h ln((h + sqrt(h2 + g2)) / g) - sqrt(h2 + g2) + g) =
    # 0.2 (10.485 x 2.0725 - 10.8226 + 2.682) nH/mm = 2.718 pH
    cell = transition.transition(entry())
    stack = itf.read()
    assert via_stack.stack_height(cell, stack) == pytest.approx(10.485e-6, rel=1e-9)
    assert via_stack.inductance(cell, stack) == pytest.approx(2.718e-12, rel=0.05)


def test_taller_stack_has_more_inductance():
    stack = itf.read()
    low = via_stack.inductance(transition.transition(entry(landing_metal="Metal1")), stack)
    high = via_stack.inductance(transition.transition(entry(landing_metal="TopMetal1")), stack)
    assert low > 3 * high


def test_flat_bar_refused():
    with pytest.raises(via_stack.StackError, match="no volume"):
        via_stack.bar_inductance(1e-6, 0, 1e-6)


# ----------------------------------------------------------------------------
# Capacitance from the extraction
# ----------------------------------------------------------------------------

def test_capacitance_parts():
    parts = via_stack.capacitance(CASES / "transition_extracted.spice", "trial_m2")
    assert parts["signal_ground"] == pytest.approx(2e-15)
    assert parts["signal_substrate"] == pytest.approx(11e-15)
    assert parts["direct"] == pytest.approx(13e-15)
    assert parts["total"] == pytest.approx(13e-15)


def test_capacitance_refusals(tmp_path):
    with pytest.raises(via_stack.StackError, match="no subcircuit nothing"):
        via_stack.capacitance(CASES / "transition_extracted.spice", "nothing")
    with pytest.raises(via_stack.StackError, match="cannot read"):
        via_stack.capacitance(tmp_path / "none.spice", "trial_m2")
    (tmp_path / "garbled.spice").write_text(".subckt trial_m2 S VSS\nC0 S VSS twelve\n.ends\n")
    with pytest.raises(via_stack.StackError, match="not a number"):
        via_stack.capacitance(tmp_path / "garbled.spice", "trial_m2")


def test_command_fails_without_extraction(built, capsys):
    folder, design = built
    code = via_stack.main(["trial_m1", "--design", str(design), "--build", str(folder)])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err

# ============================================================================
# test_hbt_pair.py    HBT pair placement, schematic and current ratio
# ============================================================================

import os
import re
import shutil
from pathlib import Path

import pytest

from venstrip.cells import hbt_pair, hbt_ratio
from venstrip.cells.hbt_pair import HbtPairError
from venstrip.cells.hbt_ratio import RatioError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "hbt_pair.spice"
DESIGN = "design/lna24.toml"
PRINTED = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ic_rf_ma = 4.696094e+00
ic_ref_ma = 7.417241e-01
ratio = 6.331301e+00
vbe_mv = 8.622800e+02
"""

# ----------------------------------------------------------------------------
# Design entry
# ----------------------------------------------------------------------------


def test_design_file_holds_six_pcells_and_one():
    assert hbt_pair.read_design(ROOT / "design" / "lna24.toml") == (6, 1, 6)


@pytest.mark.parametrize("rf, reference, devices", [
    (0, 1, 2), (6, 0, 2), (21, 1, 2), (6, 11, 2), (6.0, 1, 2), (True, 1, 2),
    (6, 1, 0), (6, 1, 7), (6, 1, 4), (6, 1, 2.0), (33, 1, 3)])
def test_counts_refused(rf, reference, devices):
    with pytest.raises(HbtPairError):
        hbt_pair.counts(rf, reference, devices)


def test_counts_at_the_pcell_limits():
    assert hbt_pair.counts(20, 10) == (20, 10, 2)
    assert hbt_pair.counts(30, 10, 3) == (30, 10, 3)
    assert hbt_pair.counts(6, 1, 6) == (6, 1, 6)


@pytest.mark.parametrize("text", ["", "[hbt_pair]\nrf_emitters = 6\n",
                                  "[hbt_pair]\nrf_emitters = 6\nreference_emitters = 1\nratio = 6\n",
                                  "[hbt_pair\nrf_emitters = 6\n"])
def test_design_entry_refused(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(HbtPairError):
        hbt_pair.read_design(path)


def test_missing_design_file(tmp_path):
    with pytest.raises(HbtPairError):
        hbt_pair.read_design(tmp_path / "none.toml")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# By hand: an Nx = 3 outline is 6.7 + 2 x 1.85 = 10.4 um wide, so with 1 um
# between outlines QREF's emitter sits at 10.4 + 1 + 3.35 = 14.75 um and Q1B's
# first at 14.75 + 3.35 + 1 + 3.35 = 22.45 um.


def test_six_and_one_is_common_centroid():
    devices = hbt_pair.placement(6, 1)
    assert [(d.name, d.role, d.emitters) for d in devices] == [
        ("Q1A", "rf", 3), ("QREF", "reference", 1), ("Q1B", "rf", 3)]
    assert [d.x for d in devices] == [3_350, 14_750, 22_450]
    assert hbt_pair.centroid_offset(devices) == 0


def test_odd_count_is_one_pitch_off():
    devices = hbt_pair.placement(5, 1)
    assert [d.emitters for d in devices] == [3, 1, 2]
    assert hbt_pair.centroid_offset(devices) != 0


# By hand: an Nx = 1 outline is 6.7 um wide, so with 1 um between outlines
# the emitters sit 7.7 um apart, QREF's at 3 x 7.7 + 3.35 = 26.45 um.
def test_six_pcells_either_side_of_the_reference():
    devices = hbt_pair.placement(6, 1, 6)
    assert [(d.name, d.emitters) for d in devices] == [
        ("Q1A1", 1), ("Q1A2", 1), ("Q1A3", 1), ("QREF", 1), ("Q1B1", 1), ("Q1B2", 1),
        ("Q1B3", 1)]
    assert [d.x for d in devices] == [3_350 + 7_700 * index for index in range(7)]
    assert hbt_pair.centroid_offset(devices) == 0
    for left, right in zip(devices, devices[1:]):
        assert right.outline()[0] - left.outline()[2] == hbt_pair.DEVICE_SPACE


def test_single_rf_emitter_has_no_right_half():
    assert [d.name for d in hbt_pair.placement(1, 1)] == ["Q1A", "QREF"]


def test_outlines_do_not_touch():
    devices = hbt_pair.placement(6, 1)
    for left, right in zip(devices, devices[1:]):
        assert right.outline()[0] - left.outline()[2] == hbt_pair.DEVICE_SPACE


def test_vias_on_the_5_nm_grid():
    layout = hbt_pair.draw(6, 1)
    vias = [rect for layer, _, rect in layout.rects if layer == "Via1"]
    assert vias
    assert all(value % hbt_pair.GRID == 0 for rect in vias for value in rect)


def test_every_port_labelled_once():
    layout = hbt_pair.draw(6, 1)
    assert sorted(text for text, _, _ in layout.labels) == sorted(
        port for port, _ in hbt_pair.PORTS)


# ----------------------------------------------------------------------------
# Emitter wiring
# ----------------------------------------------------------------------------

def touching(first, second):
    return (first[0] <= second[2] and second[0] <= first[2]
            and first[1] <= second[3] and second[1] <= first[3])


def joined(layout, layer, start):
    """Drawn boxes of one layer that reach start through each other."""
    boxes = [rect for name, purpose, rect in layout.rects
             if name == layer and purpose == "drawing"]
    found, frontier = set(), [start]
    while frontier:
        rect = frontier.pop()
        for box in boxes:
            if box not in found and touching(rect, box):
                found.add(box)
                frontier.append(box)
    return found


def label(layout, text):
    (found,) = [(layer, rect) for name, layer, rect in layout.labels if name == text]
    return found


@pytest.mark.parametrize("rf, devices", [(6, 2), (5, 2), (2, 2), (6, 6), (6, 3)])
def test_rf_emitters_meet_on_e_rf_only(rf, devices):
    layout = hbt_pair.draw(rf, 1, devices)
    layer, rect = label(layout, "E_RF")
    assert layer == "Metal3"
    rf_metal = joined(layout, "Metal3", rect)
    for device in layout.devices:
        bar = device.bar(hbt_pair.EMITTER_BAR)
        assert (bar in rf_metal) == (device.role == "rf")


@pytest.mark.parametrize("rf, devices", [(6, 2), (5, 2), (6, 6)])
def test_ground_island_keeps_its_gap(rf, devices):
    layout = hbt_pair.draw(rf, 1, devices)
    (reference,) = [device for device in layout.devices if device.role == "reference"]
    island = reference.bar(hbt_pair.EMITTER_BAR)
    rf_metal = joined(layout, "Metal3", label(layout, "E_RF")[1])
    assert not any(touching(hbt_pair.grown(island, hbt_pair.RING_GAP - 1), box)
                   for box in rf_metal)


@pytest.mark.parametrize("devices", [2, 6])
def test_ring_is_centred_on_the_reference(devices):
    layout = hbt_pair.draw(6, 1, devices)
    (reference,) = [device for device in layout.devices if device.role == "reference"]
    x0, _, x1, _ = label(layout, "E_RF")[1]
    assert (x0 + x1) // 2 == reference.x
    rf_metal = joined(layout, "Metal3", label(layout, "E_RF")[1])
    left = min(box[0] for box in rf_metal)
    right = max(box[2] for box in rf_metal)
    assert reference.x - left == right - reference.x


def test_single_rf_emitter_labels_its_bar():
    layout = hbt_pair.draw(1, 1)
    assert label(layout, "E_RF") == ("Metal3", layout.devices[0].bar(hbt_pair.EMITTER_BAR))


def test_ground_reaches_both_ties_and_the_reference():
    layout = hbt_pair.draw(6, 1)
    (strip,) = [rect for name, _, rect in layout.rects if name == "Metal4"
                and rect[2] - rect[0] > hbt_pair.TAP_WIDTH]
    (reference,) = [device for device in layout.devices if device.role == "reference"]
    island = reference.bar(hbt_pair.EMITTER_BAR)
    via3 = [rect for name, _, rect in layout.rects if name == "Via3"]
    assert any(touching(island, via) for via in via3)
    ties = [rect for name, _, rect in layout.rects if name == "Activ"]
    assert len(ties) == 2
    assert all(strip[0] <= tie[0] and tie[2] <= strip[2] for tie in ties)


# ----------------------------------------------------------------------------
# Schematic and symbol
# ----------------------------------------------------------------------------

def test_schematic_has_one_instance_per_pcell():
    text = hbt_pair.schematic(hbt_pair.placement(6, 1), DESIGN)
    assert text.count("sg13g2_pr/npn13G2.sym") == 3
    assert "name=QREF\nmodel=npn13G2\nspiceprefix=X\nNx=1" in text
    assert text.count("Nx=3") == 2
    assert " m=" not in text


def test_schematic_emitters():
    text = hbt_pair.schematic(hbt_pair.placement(6, 1), DESIGN)
    emitters = dict(re.findall(r"name=l_(\w+)_E lab=(\w+)", text))
    assert emitters == {"Q1A": "E_RF", "QREF": "VSS", "Q1B": "E_RF"}
    substrates = set(re.findall(r"name=l_\w+_S lab=(\w+)", text))
    assert substrates == {"VSS"}


def test_halved_design_halves_the_schematic():
    text = hbt_pair.schematic(hbt_pair.placement(3, 1), DESIGN)
    assert re.findall(r"Nx=(\d+)", text) == ["2", "1", "1"]


def test_six_pcells_in_the_schematic():
    text = hbt_pair.schematic(hbt_pair.placement(6, 1, 6), DESIGN)
    emitters = dict(re.findall(r"name=l_(\w+)_E lab=(\w+)", text))
    assert emitters == {"Q1A1": "E_RF", "Q1A2": "E_RF", "Q1A3": "E_RF", "QREF": "VSS",
                        "Q1B1": "E_RF", "Q1B2": "E_RF", "Q1B3": "E_RF"}
    assert re.findall(r"Nx=(\d+)", text) == ["1"] * 7


def test_committed_schematic_is_generated():
    design = hbt_pair.read_design(ROOT / DESIGN)
    committed = (ROOT / "xschem" / "hbt_pair.sch").read_text()
    assert committed == hbt_pair.schematic(hbt_pair.placement(*design), DESIGN)


def test_symbol_pins_in_port_order():
    pins = re.findall(r"\{name=(\w+) dir=", (ROOT / "xschem" / "hbt_pair.sym").read_text())
    assert pins == [port for port, _ in hbt_pair.PORTS]


# ----------------------------------------------------------------------------
# Ratio by hand
# ----------------------------------------------------------------------------
# Equal Vbe gives collector currents in the ratio of the emitter areas:
# 6 x 0.07 x 0.9 um2 over 1 x 0.07 x 0.9 um2 = 6.


def test_ideal_ratio_by_hand():
    assert hbt_pair.emitter_area(1) == pytest.approx(0.063)
    assert hbt_pair.ideal_ratio(6, 1) == pytest.approx(6.0)


@pytest.mark.parametrize("ratio", [6.0 * 1.099, 6.0 * 0.901, 6.0])
def test_compare_inside(ratio):
    hbt_ratio.compare(ratio, 6.0)


@pytest.mark.parametrize("ratio", [6.0 * 1.101, 6.0 * 0.899, 12.0, 3.0, 1 / 6, float("nan")])
def test_compare_outside(ratio):
    with pytest.raises(RatioError):
        hbt_ratio.compare(ratio, 6.0)


def test_figures_read():
    figures = hbt_ratio.read_figures(PRINTED)
    assert figures == {"ic_rf_ma": 4.696094, "ic_ref_ma": 0.7417241, "ratio": 6.331301}


@pytest.mark.parametrize("text", [
    PRINTED.replace("ratio = 6.331301e+00\n", ""),
    PRINTED.replace("6.331301e+00", "nan"),
    PRINTED.replace("6.331301e+00", "6.33.1"),
    PRINTED.replace("6.331301e+00", "6.331301e+00 mA"),
    PRINTED + "ratio = 6.0\n",
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(RatioError):
        hbt_ratio.read_figures(text)


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        hbt_ratio.simulate(tmp_path / "hbt_pair.spice", ROOT / hbt_ratio.DECK)


def test_extracted_emitters():
    assert EXTRACTED.is_file(), f"no {EXTRACTED}"
    text = EXTRACTED.read_text()
    assert re.search(r"^\.subckt hbt_pair C_RF B_RF E_RF C_REF B_REF VSS$", text, re.MULTILINE)
    devices = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) npn13g2 nx=(\d+)$", text,
                         re.MULTILINE | re.IGNORECASE)
    assert sorted(devices) == sorted([("C_RF", "B_RF", "E_RF", "VSS", "1")] * 6
                                     + [("C_REF", "B_REF", "VSS", "VSS", "1")])


def test_extracted_ratio_against_hand_calculation():
    assert EXTRACTED.is_file(), \
        f"no {EXTRACTED}: build the layout and run signoff extract signoff/lna24.toml hbt_pair"
    figures = hbt_ratio.simulate(EXTRACTED, ROOT / hbt_ratio.DECK)
    rf, reference, _ = hbt_pair.read_design(ROOT / "design" / "lna24.toml")
    ideal = hbt_pair.ideal_ratio(rf, reference)
    hbt_ratio.compare(figures["ratio"], ideal)
    assert figures["ic_rf_ma"] > figures["ic_ref_ma"]


# The kit's own .spiceinit in the user's home reads $PDK, which may name
# another kit.
def test_ratio_runs_beside_a_kit_spiceinit_with_nokit(tmp_path, monkeypatch):
    assert EXTRACTED.is_file(), f"no {EXTRACTED}"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    monkeypatch.setenv("HOME", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    figures = hbt_ratio.simulate(EXTRACTED, ROOT / hbt_ratio.DECK)
    assert figures["ic_rf_ma"] > figures["ic_ref_ma"]


# The extracted netlist with the reference's emitter count doubled, and with
# three of Q1's six PCells removed.
@pytest.mark.parametrize("change", ["reference_doubled", "halved"])
def test_extracted_faults_caught(tmp_path, change):
    assert EXTRACTED.is_file(), f"no {EXTRACTED}"
    lines = EXTRACTED.read_text().splitlines()
    rf = [index for index, line in enumerate(lines)
          if line.startswith("X") and line.split()[1] == "C_RF"]
    reference = [index for index, line in enumerate(lines)
                 if line.startswith("X") and line.split()[1] == "C_REF"]
    assert len(rf) == 6 and len(reference) == 1
    assert lines[reference[0]].lower().endswith("nx=1")
    if change == "reference_doubled":
        lines[reference[0]] = lines[reference[0]][:-4] + "nx=2"
    else:
        for index in reversed(rf[:3]):
            del lines[index]
    netlist = tmp_path / "hbt_pair.spice"
    netlist.write_text("\n".join(lines) + "\n")
    figures = hbt_ratio.simulate(netlist, ROOT / hbt_ratio.DECK)
    with pytest.raises(RatioError):
        hbt_ratio.compare(figures["ratio"], 6.0)

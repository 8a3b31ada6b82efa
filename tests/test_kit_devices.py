# ============================================================================
# test_kit_devices.py    kit device cells and their parasitics
# ============================================================================

import math
import tomllib

import gdstk
import pytest

from conftest import CASES, ROOT
from venstrip.cells import kit_devices, kit_parasitics
from venstrip.cells.kit_devices import DesignError, Device
from venstrip.cells.kit_parasitics import ParasiticsError
from venstrip.lines import itf

DESIGN = ROOT / "design" / "lna24.toml"
CONFIG = ROOT / "signoff" / "lna24.toml"
TABLE = ROOT / "design" / "device_parasitics.toml"


def design(*entries, arrays=()):
    return {"device": list(entries), "cell": list(arrays)}


def cmim(name, width, length):
    return {"name": name, "model": "cap_cmim", "width": width, "length": length}


def rppd(name, width, length):
    return {"name": name, "model": "rppd", "width": width, "length": length}


# ----------------------------------------------------------------------------
# Devices of the design file
# ----------------------------------------------------------------------------

def test_design_file_gives_six_cells():
    found = kit_devices.read_design(DESIGN)
    names = {device.name: device.users for device in found}
    assert names == {"mim_10p5x10p5": ("C_dc",), "mim_40x40": ("C_st",),
                     "mim_60x60": ("C_in", "C_bias"), "mim_75x75": ("mim_array.unit",),
                     "rppd_2x1p7": ("R_st",), "rppd_10x2p1": ("R_feed",)}


def test_cells_without_a_model_are_left_out():
    entries = design(cmim("C1", 10, 10), {"name": "Q1", "cell": "hbt_pair"},
                     rppd("R1", 1, 2))
    assert [device.name for device in kit_devices.devices(entries)] == ["mim_10x10", "rppd_1x2"]


def test_smallest_sizes_are_accepted():
    kit_devices.devices(design(cmim("C1", 1.14, 1.14), rppd("R1", 0.5, 0.5),
                               cmim("C2", 75, 75)))


@pytest.mark.parametrize("entry, message", [
    (cmim("C1", 1.135, 10), "MIM.a"),
    (cmim("C1", 75, 75.005), "MIM.g"),
    (rppd("R1", 0.495, 2), "0.5 x 0.5"),
    (rppd("R1", 2, 0.495), "0.5 x 0.5"),
    (cmim("C1", 60.002, 60), "grid"),
    (cmim("C1", "60", 60), "number"),
    (cmim("C1", 0, 60), "positive"),
    ({"name": "C1", "model": "cap_cmim", "width": 60}, "width and length"),
    ({"model": "rppd", "width": 1, "length": 1}, "without a name"),
])
def test_refused_entries(entry, message):
    with pytest.raises(DesignError, match=message):
        kit_devices.devices(design(entry))


def test_array_unit_is_a_cell_and_needs_its_size():
    array = {"name": "mim_array", "kind": "mim_array", "unit_width": 75, "unit_length": 75}
    found = kit_devices.devices(design(arrays=[array]))
    assert [device.name for device in found] == ["mim_75x75"]
    with pytest.raises(DesignError, match="unit_width"):
        kit_devices.devices(design(arrays=[{"name": "mim_array", "kind": "mim_array"}]))


def test_design_without_devices_fails(tmp_path):
    with pytest.raises(DesignError, match="no cap_cmim or rppd"):
        kit_devices.devices(design({"name": "Q1", "cell": "hbt_pair"}))
    path = tmp_path / "design.toml"
    path.write_text("[[device]\nname = ")
    with pytest.raises(DesignError):
        kit_devices.read_design(path)
    with pytest.raises(DesignError):
        kit_devices.read_design(tmp_path / "none.toml")


def test_main_fails_on_a_garbled_design(tmp_path, capsys):
    path = tmp_path / "design.toml"
    path.write_text('[[device]]\nname = "C1"\nmodel = "cap_cmim"\nwidth = 0.5\nlength = 10\n')
    assert kit_devices.main([str(path), "--build", str(tmp_path / "build")]) == 1
    assert "MIM.a" in capsys.readouterr().err
    assert not (tmp_path / "build" / "gds").exists()


# ----------------------------------------------------------------------------
# Sign-off configuration and committed views
# ----------------------------------------------------------------------------

def test_signoff_lists_every_cell_with_its_ports():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    found = kit_devices.read_design(DESIGN)
    cells = config["library"]["cells"]
    entries = {entry["name"]: entry for entry in config["cell"]}
    for device in found:
        assert device.name in cells
        assert entries[device.name]["ports"] == " ".join(device.ports)
    listed = [cell for cell in cells if cell.startswith(("mim_", "rppd_")) and cell != "mim_array"]
    assert sorted(listed) == sorted(device.name for device in found)


def test_committed_schematics_are_generated():
    for device in kit_devices.read_design(DESIGN):
        committed = (ROOT / "xschem" / f"{device.name}.sch").read_text()
        assert committed == kit_devices.schematic(device, "design/lna24.toml")


def test_schematic_puts_the_top_plate_first():
    device = Device("cap_cmim", 60_000, 60_000, ("C_in",))
    text = kit_devices.schematic(device, "design.toml")
    assert "cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6" in text
    assert "0 -30 0 0 {name=l0 sig_type=std_logic lab=PLUS}" in text
    resistor = kit_devices.schematic(Device("rppd", 2_000, 1_700, ("R_st",)), "design.toml")
    assert "w=2e-6 l=1.7e-6 model=rppd body=SUB" in resistor


# ----------------------------------------------------------------------------
# Labels and the GDS check
# ----------------------------------------------------------------------------

def test_labels_lie_on_their_plates():
    device = Device("cap_cmim", 10_500, 10_500, ("C_dc",))
    places = {text: (layer, place) for text, layer, place in kit_devices.labels(device)}
    layer, (x, y) = places["MINUS"]
    assert layer == "Metal5" and -kit_devices.BOTTOM_ENCLOSURE < x < 0 and 0 < y < 10_500
    layer, (x, y) = places["PLUS"]
    assert layer == "TopMetal1" and 0 < x < 10_500 and 0 < y < 10_500


def mim_gds(path, name, width, texts=("PLUS", "MINUS"), bodies=1):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    for index in range(bodies):
        top.add(gdstk.rectangle((index * 100, 0), (index * 100 + width, 60),
                                layer=kit_devices.MIM_LAYER[0],
                                datatype=kit_devices.MIM_LAYER[1]))
    for text in texts:
        top.add(gdstk.Label(text, (1, 1), layer=126, texttype=25))
    library.write_gds(str(path))
    return path


def test_gds_check_passes_a_whole_cell(tmp_path):
    device = Device("cap_cmim", 60_000, 60_000, ("C_in",))
    kit_devices.check_gds(device, mim_gds(tmp_path / "a.gds", device.name, 60))


@pytest.mark.parametrize("changes, message", [
    ({"texts": ("PLUS",)}, "no MINUS label"),
    ({"bodies": 2}, "2 device bodies"),
    ({"bodies": 0}, "0 device bodies"),
    ({"width": 59.99}, "MIM of"),
    ({"name": "other"}, "no single top cell"),
])
def test_gds_check_refuses(tmp_path, changes, message):
    device = Device("cap_cmim", 60_000, 60_000, ("C_in",))
    arguments = {"name": device.name, "width": 60, **changes}
    path = mim_gds(tmp_path / "a.gds", arguments.pop("name"), arguments.pop("width"),
                   **arguments)
    with pytest.raises(RuntimeError, match=message):
        kit_devices.check_gds(device, path)


# ----------------------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------------------
# Written in the form that signoff extract gives, with the figures of
# mim_60x60 and rppd_10x2p1 from its run on this tree.

MIM = """\
* mim_60x60, extracted by Magic
.subckt mim_60x60 PLUS MINUS
X0 PLUS MINUS cap_cmim l=60u w=60u
Cw0 MINUS PLUS 3.77774e-15
Cw1 MINUS untied_substrate 3.34661e-14
Cw2 PLUS untied_substrate 8.47559e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mim_60x60
"""

RPPD = """\
* rppd_10x2p1, extracted by Magic
.subckt rppd_10x2p1 A B
X0 B A untied_substrate rppd l=2.1u w=10u b=0
Cw0 A B 1.3303e-16
Cw1 A net_0_0 3.4169e-16
Cw2 A untied_substrate 1.27744e-15
Cw3 B net_0_0 3.4169e-16
Cw4 B untied_substrate 1.27744e-15
Cw5 net_0_0 untied_substrate 2.02315e-15
Rfloat0 net_0_0 0 1e15
Rsubstrate untied_substrate 0 1m
.ends rppd_10x2p1
"""

MIM60 = Device("cap_cmim", 60_000, 60_000, ("C_in",))
RPPD10 = Device("rppd", 10_000, 2_100, ("R_feed",))


def netlist(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_mim_terminals_to_the_substrate(tmp_path):
    network = kit_parasitics.read_netlist(netlist(tmp_path, MIM), MIM60)
    pairs = kit_parasitics.capacitances(network, MIM60)
    assert pairs[("MINUS", "SUB")] == pytest.approx((33.4661e-15, 33.4661e-15))
    assert pairs[("PLUS", "SUB")] == pytest.approx((8.47559e-15, 8.47559e-15))
    assert pairs[("PLUS", "MINUS")] == pytest.approx((3.77774e-15, 3.77774e-15))


def test_rppd_body_node_is_eliminated_by_hand(tmp_path):
    # A body node with a to each end and s to the substrate adds a s / (2a + s)
    # from each end to the substrate and a a / (2a + s) across the resistor.
    network = kit_parasitics.read_netlist(netlist(tmp_path, RPPD), RPPD10)
    pairs = kit_parasitics.capacitances(network, RPPD10)
    a, s = 3.4169e-16, 2.02315e-15
    assert pairs[("A", "SUB")] == pytest.approx((1.27744e-15, 1.27744e-15 + a * s / (2 * a + s)))
    assert pairs[("B", "SUB")] == pytest.approx(pairs[("A", "SUB")])
    assert pairs[("A", "B")] == pytest.approx((1.3303e-16, 1.3303e-16 + a * a / (2 * a + s)))


@pytest.mark.parametrize("old, new, message", [
    (".ends mim_60x60\n", "", "no .ends"),
    (".subckt mim_60x60 PLUS MINUS", ".subckt mim_60x60 MINUS PLUS", "ports"),
    (".subckt mim_60x60", ".subckt other", "not mim_60x60"),
    ("X0 PLUS MINUS cap_cmim l=60u w=60u\n", "", "0 devices"),
    ("X0 PLUS MINUS cap_cmim l=60u w=60u\n",
     "X0 PLUS MINUS cap_cmim l=60u w=60u\nX1 PLUS MINUS cap_cmim l=60u w=60u\n", "2 devices"),
    ("cap_cmim l=60u", "cap_rfcmim l=60u", "not a cap_cmim"),
    ("w=60u", "w=59u", "w=59u"),
    ("l=60u w=60u", "w=60u", "no l"),
    ("3.34661e-14", "3.3x4661e-14", "not a number"),
    ("3.34661e-14", "-3.34661e-14", "not positive"),
    ("Cw0 MINUS PLUS 3.77774e-15", "L0 MINUS PLUS 1n", "no two-terminal"),
    ("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate MINUS 1m", "substrate"),
    ("Cw1 MINUS untied_substrate", "Cw1 MINUS PLUS", "no capacitance to the substrate"),
    ("* mim_60x60, extracted by Magic\n", "V1 a b 1\n", "outside"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    assert old in MIM
    path = netlist(tmp_path, MIM.replace(old, new))
    with pytest.raises(ParasiticsError, match=message):
        network = kit_parasitics.read_netlist(path, MIM60)
        kit_parasitics.capacitances(network, MIM60)


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="cannot read"):
        kit_parasitics.read_netlist(tmp_path / "none.spice", MIM60)
    with pytest.raises(ParasiticsError, match="no subcircuit"):
        kit_parasitics.read_netlist(netlist(tmp_path, ""), MIM60)


# ----------------------------------------------------------------------------
# Bottom plate by hand
# ----------------------------------------------------------------------------

def test_plate_density_of_a_hand_stack():
    # lower sits on 2 um of ER 3.9, upper on 3 um of ER 4 above that
    stack = itf.read(CASES / "three_layers.itf")
    epsilon0 = 8.8541878128e-12
    assert kit_parasitics.plate_density(stack, "lower") == pytest.approx(
        epsilon0 * 3.9 / 2e-6, rel=1e-9)
    assert kit_parasitics.plate_density(stack, "upper") == pytest.approx(
        epsilon0 / (2e-6 / 3.9 + 3e-6 / 4.0), rel=1e-9)


def test_plate_density_of_the_kit_stack():
    # Trench, field oxide, nitride, dummy oxide and ox1 to ox4 under Metal5:
    # 0.4/8.85 + 0.4/3.95 + 0.04/6.5 + (0.64 + 0.92 + 3 x 1.03)/4.1 = 1.28676 um
    density = kit_parasitics.plate_density(itf.read())
    assert density == pytest.approx(8.8541878128e-12 / 1.286765e-6, rel=1e-5)


def plates(density=7.136e-6, fringe=27.527e-12):
    found = []
    for side in (10.5, 40, 60, 75):
        area = ((side + 1.2) * 1e-6) ** 2
        perimeter = 4 * (side + 1.2) * 1e-6
        found.append((area, perimeter, density * area + fringe * perimeter))
    return found


def test_fit_returns_area_and_fringe():
    density, fringe = kit_parasitics.fit_plates(plates())
    assert density == pytest.approx(7.136e-6) and fringe == pytest.approx(27.527e-12)


@pytest.mark.parametrize("hand, passes", [
    (7.136e-6 / 1.099, True), (7.136e-6 / 1.101, False),
    (7.136e-6 / 0.901, True), (7.136e-6 / 0.899, False),
    (7.136e-6 * 2, False), (7.136e-6 / 2, False),
])
def test_area_term_against_hand_just_past_the_limit(hand, passes):
    if passes:
        kit_parasitics.check_plates(plates(), hand)
    else:
        with pytest.raises(ParasiticsError, match="by hand"):
            kit_parasitics.check_plates(plates(), hand)


def test_plate_off_the_fit_fails():
    found = plates()
    area, perimeter, farad = found[2]
    found[2] = (area, perimeter, farad * 1.1)
    density, _ = kit_parasitics.fit_plates(found)
    with pytest.raises(ParasiticsError, match="off the fit"):
        kit_parasitics.check_plates(found, density)


def test_fit_of_one_size_fails():
    with pytest.raises(ParasiticsError, match="two MIM sizes"):
        kit_parasitics.fit_plates(plates()[:1] * 3)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

SMALL = """\
[[device]]
name   = "C_big"
model  = "cap_cmim"
width  = 60
length = 60

[[device]]
name   = "C_small"
model  = "cap_cmim"
width  = 10.5
length = 10.5

[[device]]
name   = "R_feed"
model  = "rppd"
width  = 10
length = 2.1
"""

SMALL_MIM = """\
.subckt mim_10p5x10p5 PLUS MINUS
X0 PLUS MINUS cap_cmim l=10.5u w=10.5u
Cw0 MINUS PLUS 7.2311e-16
Cw1 MINUS untied_substrate 2.26511e-15
Cw2 PLUS untied_substrate 1.44248e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mim_10p5x10p5
"""


def small_case(tmp_path):
    (tmp_path / "design.toml").write_text(SMALL)
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "mim_60x60.spice").write_text(MIM)
    (folder / "mim_10p5x10p5.spice").write_text(SMALL_MIM)
    (folder / "rppd_10x2p1.spice").write_text(RPPD)
    return tmp_path / "design.toml", folder


def run(design_path, folder, output):
    return kit_parasitics.main([str(design_path), "--extracted", str(folder), "-o", str(output)])


def test_table_holds_each_terminal(tmp_path):
    design_path, folder = small_case(tmp_path)
    output = tmp_path / "table.toml"
    assert run(design_path, folder, output) == 0
    text = output.read_text()
    assert "Generated by python -m venstrip.cells.kit_parasitics" in text
    table = tomllib.loads(text)
    rows = {row["cell"]: row for row in table["device"]}
    assert rows["mim_60x60"]["minus_sub_ff"] == 33.466
    assert rows["mim_60x60"]["users"] == ["C_big"]
    assert rows["mim_60x60"]["hand_plate_ff"] == pytest.approx(61.2 ** 2 * 6.881e-3, rel=1e-3)
    assert rows["rppd_10x2p1"]["a_sub_ff"] > rows["rppd_10x2p1"]["a_sub_direct_ff"]
    assert table["plate"]["fitted_af_um2"] == pytest.approx(7.136, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_netlist_leaves_no_table(tmp_path, damage):
    design_path, folder = small_case(tmp_path)
    target = folder / "rppd_10x2p1.spice"
    if damage == "missing":
        target.unlink()
    else:
        target.write_text(RPPD.replace("Cw5 net_0_0", "Cw5 net_0_0 net_0_0 x"))
    output = tmp_path / "table.toml"
    output.write_text("stale\n")
    assert run(design_path, folder, output) == 1
    assert not output.exists()
    assert not list(tmp_path.glob(".table.toml.part"))


def test_halved_plate_fails_the_hand_check(tmp_path):
    design_path, folder = small_case(tmp_path)
    (folder / "mim_60x60.spice").write_text(MIM.replace("3.34661e-14", "1.67330e-14"))
    (folder / "mim_10p5x10p5.spice").write_text(SMALL_MIM.replace("2.26511e-15",
                                                                  "1.13256e-15"))
    assert run(design_path, folder, tmp_path / "table.toml") == 1


def test_committed_table_matches_the_design():
    table = tomllib.loads(TABLE.read_text())
    found = kit_devices.read_design(DESIGN)
    assert [row["cell"] for row in table["device"]] == [device.name for device in found]
    hand = table["plate"]["hand_af_um2"]
    for row in table["device"]:
        if row["model"] == "cap_cmim":
            assert row["hand_plate_ff"] == pytest.approx(row["plate_um2"] * hand / 1000,
                                                         abs=2e-3)
            assert row["minus_sub_ff"] > row["hand_plate_ff"]
            assert math.isfinite(row["plus_sub_ff"])

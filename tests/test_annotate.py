# ============================================================================
# test_annotate.py    LVS netlist split at the LNA's line map
# ============================================================================

import pytest

from conftest import CASES, ROOT
from venstrip import annotate
from venstrip.annotate import (AmbiguousTerminalError, MissingNetError, NameClashError,
                               NetlistError, PlaceCountError, PlainElementError,
                               StrayTerminalError)
from venstrip.lna import design

NPN_B = ("npn13G2", "b")
NPN_C = ("npn13G2", "c")
NPN_E = ("npn13G2", "e")
CAP_PLUS = ("cap_cmim", "PLUS")
CAP_MINUS = ("cap_cmim", "MINUS")


def small():
    return design.load(CASES / "split.toml")


def split_small(top="lna24", name="split.spice", line_map="split.toml"):
    return annotate.split(annotate.read(CASES / name, top), design.load(CASES / line_map))


# ----------------------------------------------------------------------------
# Small line map
# ----------------------------------------------------------------------------

def test_emitters_reach_ground_only_through_their_line():
    line_map = small()
    netlist = annotate.split(annotate.read(CASES / "split.spice"), line_map)
    pieces = annotate.piece_pins(line_map)
    devices = [device for device in netlist.devices if device.model not in pieces]
    lines = [device for device in netlist.devices if device.model in pieces]

    emitters = {device.pins["e"] for device in devices if device.model == "npn13G2"}
    assert emitters == {"ln_emit"}
    on_emitters = [(device.name, pin) for device in devices
                   for pin, net in device.pins.items() if net == "ln_emit"]
    assert on_emitters == [("XQ1_XQ1A", "e"), ("XQ1_XQ1B", "e")]
    assert [line.pins for line in lines if "ln_emit" in line.pins.values()] == \
        [{"a": "ln_emit", "ground": "ln_vss_q1"}]
    q1_ground = (CAP_MINUS, ("npn13G2", "bn"), ("rppd", "bn"))
    assert annotate.line_graph(netlist, line_map) == {
        "TL_b": {"a": (CAP_MINUS,), "b": (NPN_B,), "ground": ()},
        "TL_e": {"a": (NPN_E,), "ground": q1_ground},
        "TL_c": {"a": (NPN_C,), "b": (CAP_PLUS, ("rppd", "2")), "ground": ()},
        "G_q1": {"a": q1_ground, "b": ()},
    }


def test_written_netlist_reads_back(tmp_path):
    line_map = small()
    netlist = annotate.split(annotate.read(CASES / "split.spice"), line_map)
    path = tmp_path / "split.spice"
    path.write_text(annotate.write(netlist))
    again = annotate.read(path, pieces=annotate.piece_pins(line_map))
    assert again == netlist
    assert "XR_feed VCC VDEC ln_vss_q1 rppd w=10e-6 l=2e-6 b=0\n" in path.read_text()
    assert "xtl_e ln_emit ln_vss_q1 lp_tl_e\n" in path.read_text()
    assert "xg_q1 ln_vss_q1 VSS lp_g_q1\n" in path.read_text()


def test_plain_element_off_the_line_nets_is_kept():
    netlist = split_small("plain_off_line", "split_variants.spice")
    assert netlist.devices[-5] == annotate.Device("C_par", "C", {"1": "RFIN", "2": "VCC"},
                                                  ("2f",))
    assert "C_par RFIN VCC 2f" in annotate.write(netlist)


@pytest.mark.parametrize("top, error, message", [
    ("stray", StrayTerminalError, "net BASE: XC_base pin PLUS .* no others node"),
    ("no_feed", PlaceCountError, "net VDEC: node VDEC place rppd pin 2 .* found 0: none"),
    ("twin_feed", PlaceCountError, "node VDEC place rppd pin 2 .* found 2: XR_feed, XR_twin"),
    ("no_vdec", MissingNetError, "net VDEC of nodes col, VDEC is not in no_vdec"),
    ("plain_on_line", PlainElementError, "net VSS: plain element R_bleed"),
    ("clash", NameClashError, "node col would become ln_col, .* LN_COL"),
])
def test_refused_splits(top, error, message):
    with pytest.raises(error, match=message):
        split_small(top, "split_variants.spice")


def test_terminal_matching_two_places_fails():
    with pytest.raises(AmbiguousTerminalError, match="XQ1_XQ1A pin c .* node col .* node tap"):
        split_small(line_map="split_overlap.toml")


@pytest.mark.parametrize("top, message", [
    ("nokit", "nokit_rppd, which is neither"),
    ("short_pins", r"XR_feed \(rppd\) has 2 nodes, expected 3"),
    ("short_instance", "gives 3 nodes to pair, which has 4 ports"),
    ("case", "net vss clashes with net VSS"),
    ("global", "net gnd is ngspice's global ground"),
    ("other", "no subcircuit other"),
])
def test_refused_netlists(top, message):
    with pytest.raises(NetlistError, match=message):
        annotate.read(CASES / "split_variants.spice", top)


@pytest.mark.parametrize("name, message", [
    ("none.spice", "cannot read"),
    (".", "cannot read"),
    ("split_unreadable.spice", "cannot read"),
    ("split_garbled.spice", "subcircuit lna24 has no .ends"),
    ("split_include.spice", r"\.include is not followed"),
])
def test_refused_files(name, message):
    with pytest.raises(NetlistError, match=message):
        annotate.read(CASES / name)


# ----------------------------------------------------------------------------
# LNA
# ----------------------------------------------------------------------------

def test_lna_splits_where_the_map_says():
    lna = design.load(ROOT / "design" / "lna24.toml")
    netlist = annotate.split(annotate.read(CASES / "lna24_lvs.spice"), lna)
    pins = {device.name: device.pins for device in netlist.devices}
    assert netlist.ports == ("RFIN", "RFOUT", "VCC", "PD", "VSS")
    assert len(netlist.devices) == 25 + len(lna.pieces)

    for name in ("XQ1_XQ1A1", "XQ1_XQ1A2", "XQ1_XQ1A3", "XQ1_XQ1B1", "XQ1_XQ1B2", "XQ1_XQ1B3"):
        assert pins[name] == {"c": "ln_col", "b": "BASE", "e": "ln_emit", "bn": "ln_vss_q1"}
    assert pins["XQ1_XQREF"] == {"c": "REF", "b": "REF", "e": "ln_vss_q1", "bn": "ln_vss_q1"}
    assert pins["Xbias_XR_ballast"] == {"1": "REF", "2": "ln_bias_cap", "bn": "ln_vss_core"}
    assert pins["Xbias_XM_pd"] == {"d": "REF", "g": "PD", "s": "ln_vss_core",
                                   "b": "ln_vss_core"}
    assert pins["XC_bias"] == {"PLUS": "ln_bias_cap", "MINUS": "ln_vss_bias"}
    assert pins["XC_in"] == {"PLUS": "ln_in_feed", "MINUS": "ln_in"}
    assert pins["XC_dc"] == {"PLUS": "ln_out", "MINUS": "ln_out_feed"}
    assert pins["XR_st"] == {"1": "ln_col", "2": "ST", "bn": "ln_vss_st"}
    assert pins["XC_st"] == {"PLUS": "ST", "MINUS": "ln_vss_st"}
    assert pins["XR_feed"] == {"1": "VCC", "2": "VDEC", "bn": "ln_vss_emit"}
    assert pins["Xbias_XR_ref"] == {"1": "VDEC", "2": "REF", "bn": "ln_vss_core"}
    assert {pins[f"XC_dec_XC{unit}"]["PLUS"] for unit in range(1, 7)} == {"VDEC"}
    assert {pins[f"XC_dec_XC{unit}"]["MINUS"] for unit in range(4, 7)} == {"ln_vss_dec"}
    pieces = annotate.piece_pins(lna)
    assert [device.name for device in netlist.devices if device.model in pieces
            and "VSS" in device.pins.values()] == \
        ["xp_in", "xv_in_feed", "xg_in"]
    assert not [device.name for device in netlist.devices if device.model not in pieces
                and "VSS" in device.pins.values()]

    # Every device terminal sits behind its transition and wire, and every
    # piece's ground port on its run's ground node.
    none = {"a": (), "b": (), "ground": ()}
    q1 = (("npn13G2", "bn"), NPN_E)
    core = (("rppd", "bn"), ("sg13_lv_nmos", "b"), ("sg13_lv_nmos", "s"))
    assert annotate.line_graph(netlist, lna) == {
        "P_in":       none,
        "V_in_feed":  {**none, "b": (CAP_PLUS,)},
        "V_in":       {**none, "b": (CAP_MINUS,)},
        "TL_in":      none,
        "T_in":       {**none, "c": ()},
        "ST_in":      none,
        "V_bias_cap": {**none, "b": (CAP_PLUS, ("rppd", "2"))},
        "TL_b":       none,
        "V_base":     none,
        "W_base":     {"a": (), "b": (NPN_B,)},
        "V_emit":     {**none, "ground": (("rppd", "bn"),)},
        "W_emit":     {"a": (), "b": (NPN_E,)},
        "TL_e":       {"a": (), "ground": (("rppd", "bn"),)},
        "V_col":      none,
        "W_col":      {"a": (), "b": (NPN_C, ("rppd", "1"))},
        "TL_c":       none,
        "T_c":        {**none, "c": ()},
        "ST_c":       {**none, "b": (CAP_PLUS, ("rppd", "1"), ("rppd", "2"))},
        "TL_out":     none,
        "V_out":      {**none, "b": (CAP_PLUS,)},
        "V_out_feed": {**none, "b": (CAP_MINUS,)},
        "P_out":      none,
        "G_in":       {"a": (), "b": ()},
        "G_emit":     {"a": (("rppd", "bn"),), "b": ()},
        "G_base":     {"a": (), "b": ()},
        "G_st":       {"a": (), "b": (CAP_MINUS, ("rppd", "bn"))},
        "G_core":     {"a": (CAP_MINUS, ("rppd", "bn")), "b": core},
        "G_q1":       {"a": core, "b": q1},
        "G_col_w":    {"a": (), "b": (("rppd", "bn"),)},
        "G_col_e":    {"a": (), "b": ()},
        "G_out":      {"a": (), "b": ()},
        "G_bias":     {"a": (CAP_MINUS,), "b": ()},
        "G_dec":      {"a": (), "b": (CAP_MINUS, ("rppd", "2"), ("rppd", "bn"))},
    }


def test_ground_pieces_are_no_ladders():
    lna = design.load(ROOT / "design" / "lna24.toml")
    pins = annotate.piece_pins(lna)
    assert pins["lp_g_emit"] == ("a", "b")
    assert pins["lp_tl_e"] == ("a", "ground")
    assert pins["lp_v_base"] == ("a", "b", "ground")
    netlist = annotate.split(annotate.read(CASES / "lna24_lvs.spice"), lna)
    lines = annotate.write(netlist)
    assert "\nxg_emit ln_vss_emit ln_vss_hub lp_g_emit\n" in lines
    assert "\nxtl_e ln_emit_line ln_vss_emit lp_tl_e\n" in lines
    assert "\nxp_in RFIN ln_in_pad VSS lp_p_in\n" in lines


def test_small_netlist_lacks_the_lna_nets():
    with pytest.raises(MissingNetError, match="net RFOUT of nodes out_feed, out_pad, RFOUT"):
        annotate.split(annotate.read(CASES / "split.spice"),
                       design.load(ROOT / "design" / "lna24.toml"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_writes_the_split_netlist(tmp_path):
    output = tmp_path / "lna24.spice"
    assert annotate.main([str(CASES / "lna24_lvs.spice"), "--design",
                          str(ROOT / "design" / "lna24.toml"), "-o", str(output)]) == 0
    text = output.read_text()
    assert "\n.subckt lna24 RFIN RFOUT VCC PD VSS\n" in text
    assert "\nxt_c ln_col_tee ln_t_c_b ln_t_c_c ln_vss_out lp_t_c\n" in text
    assert text.endswith(".ends lna24\n")


@pytest.mark.parametrize("arguments", [
    ["split_garbled.spice", "--design", "split.toml"],
    ["split.spice", "--design", "none.toml"],
    ["split_variants.spice", "--design", "split.toml", "--top", "stray"],
])
def test_command_fails_clearly(capsys, arguments):
    arguments = [str(CASES / argument) if argument.endswith((".spice", ".toml")) else argument
                 for argument in arguments]
    assert annotate.main(arguments) == 1
    assert capsys.readouterr().err.startswith("annotate: ")

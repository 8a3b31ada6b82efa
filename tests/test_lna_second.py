# ============================================================================
# test_lna_second.py    LNA bench figures against second simulations
# ============================================================================
# Each runs the kit's models on the schematic's netlists from make
# schematics: the LVS view, which the benches split at the line map, and
# xschem's simulation view, which places the same ladders itself.

import dataclasses
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from venstrip import annotate
from venstrip.lines import ladder
from venstrip.lna import bench, design, ladders, report
from venstrip.rf import stability

ROOT = Path(__file__).resolve().parent.parent
LVS = ROOT / "build" / "schematic" / "lna24.spice"
SIMULATION = ROOT / "build" / "schematic" / "lna24_sim.spice"
CORNERS = report.corners(ROOT / "signoff" / "lna24.limits.toml")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for path in (LVS, SIMULATION):
        if not path.exists():
            pytest.fail(f"{path} is missing; make schematics builds the netlists")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.chdir(ROOT)
    return report.run_folder(tmp_path)


def environment(folder, corner):
    return report.environment(folder, corner, CORNERS[corner], LVS)


def s_at_24ghz(folder, name):
    frequencies, s = bench.read_table(folder / name)
    index = int(np.argmin(abs(frequencies - 24e9)))
    assert frequencies[index] == pytest.approx(24e9)
    return s[index]


def db(value):
    return 20 * np.log10(abs(value))


# ----------------------------------------------------------------------------
# Split netlist against xschem's simulation netlist
# ----------------------------------------------------------------------------

# xschem's netlist holds the cells' schematics, so the split takes them too.
# xschem's view puts every rppd body on VSS, where the split puts each on
# its map node, so S11 at 24 GHz differs by about a tenth of a dB.
def test_bench_s_parameters_match_the_simulation_netlist(run_folder):
    lna = design.load()
    env = environment(run_folder, "tt") | {"view": "schematic"}
    includes, _ = bench.prepare(env, lna)
    bench.run("split", run_folder, [line.replace("band_", "split_band_").replace(
        "wide_", "split_wide_") for line in bench.sp_lines(includes, run_folder)])

    # xschem's netlist carries its cells; only the ladders and models are added.
    # The output pad's ground is a label there, and the bench's fixture
    # needs it as a port.
    simulation = run_folder / "lna24_sim.spice"
    text = SIMULATION.read_text()
    line = ".subckt lna24 RFIN RFOUT VCC PD VSS\n"
    assert line in text
    simulation.write_text(text.replace(line, f"{line[:-1]} {design.OUTPUT_GROUND}\n"))
    direct = [f".include {env['header']}", f".include {simulation}",
              f".include {run_folder / 'lna24_ladders.spice'}"]
    bench.run("direct", run_folder, bench.sp_lines(direct, run_folder))

    split = s_at_24ghz(run_folder, "split_band_1.txt")
    xschem = s_at_24ghz(run_folder, "band_1.txt")
    assert db(split[1, 0]) == pytest.approx(db(xschem[1, 0]), abs=0.2)
    assert db(split[0, 0]) == pytest.approx(db(xschem[0, 0]), abs=0.2)
    assert db(split[1, 0]) > 10


# ----------------------------------------------------------------------------
# Noise figure from .noise against the .sp noise analysis
# ----------------------------------------------------------------------------
# ngspice's .sp with noise gives NF against a source at 290 K directly.

def test_noise_figure_matches_the_sp_noise_analysis(run_folder):
    lna = design.load()
    env = environment(run_folder, "tt")
    includes, _ = bench.prepare(env, lna)
    figures = bench.run("noise", run_folder, bench.noise_lines(includes, run_folder))

    lines = [*includes, *bench.fixture(0, bench.OP_LEAD_NH), *bench.ports(),
             ".control", "set num_threads=1", "sp lin 1 24e9 24e9 1",
             "let nf_sp = real(nf)", 'echo "venstrip nf_sp = $&nf_sp"', ".endc", ".end"]
    sp = bench.run("sp_noise", run_folder, ["* LNA noise from .sp", *lines])
    assert figures["nf_mid"] == pytest.approx(sp["nf_sp"], abs=0.2)
    assert 1 < figures["nf_mid"] < 5


# ----------------------------------------------------------------------------
# K from the written Touchstone file
# ----------------------------------------------------------------------------

def test_k_from_the_touchstone_file(run_folder):
    lna = design.load()
    env = environment(run_folder, "tt")
    figures = bench.sp(env, lna)
    network = skrf.Network(str(run_folder / "lna24.s2p"))
    k_file = np.asarray(network.stability).ravel()
    frequencies, s = bench.read_table(run_folder / "wide_1.txt")
    k_bench = stability.rollett_k(frequencies, s)
    assert np.allclose(network.f, frequencies, rtol=1e-9)
    assert np.allclose(k_file, k_bench, rtol=1e-6)
    assert figures["k_min"] <= k_bench.min() + 1e-12


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
# Finding 1: the op bench and the sp bench's operating point, both ports
# terminated, agree within 1 %.

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_op_bench_matches_the_sp_operating_point(run_folder, corner):
    lna = design.load()
    env = environment(run_folder, corner)
    op = bench.op(env, lna)
    sp = bench.sp(env, lna)
    assert sp["icc_ma"] == pytest.approx(op["icc_ma"], rel=0.01)
    assert 0.7 < op["vbe_v"] < 1.0


# Q1's current gain. The kit's npn13G2 (Nx=3) alone at Vce 1.2 V and
# 2.25 mA, half of Q1's 4.5 mA, has a beta of 659 at hbt_typ and 27 degC,
# 259 at hbt_wcs and 85 degC, and 2313 at hbt_bcs and -40 degC. At each
# corner's own bias from the op bench it is 658 (tt), 282 (slow_hot) and
# 2044 (fast_cold). The window holds all three and refuses ten times or a
# tenth of any of them.
BETA_WINDOW = (250.0, 2500.0)


def beta(figures):
    ic_ua, ib_ua = figures["ic_ma"] * 1e3, figures["ib_ua"]
    if not (np.isfinite(ic_ua) and np.isfinite(ib_ua) and ic_ua > 0 and ib_ua > 0):
        raise ValueError(f"ic_ma = {figures['ic_ma']}, ib_ua = {ib_ua}: no current gain")
    return ic_ua / ib_ua


def in_beta_window(figures):
    low, high = BETA_WINDOW
    return low <= beta(figures) <= high


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_op_bench_beta_in_window(run_folder, corner):
    op = bench.op(environment(run_folder, corner), design.load())
    assert in_beta_window(op)
    for factor in (10, 0.1):
        assert not in_beta_window(dict(op, ib_ua=op["ib_ua"] * factor))


@pytest.mark.parametrize("gain, inside", [(249.9, False), (250.1, True),
                                          (2499.9, True), (2500.1, False)])
def test_beta_window_ends(gain, inside):
    assert in_beta_window({"ic_ma": 4.5, "ib_ua": 4500 / gain}) is inside


@pytest.mark.parametrize("figures", [{"ic_ma": 4.5}, {"ib_ua": 6.8},
                                     {"ic_ma": 4.5, "ib_ua": 0.0},
                                     {"ic_ma": 4.5, "ib_ua": -6.8},
                                     {"ic_ma": 4.5, "ib_ua": float("nan")},
                                     {"ic_ma": 0.0, "ib_ua": 6.8}])
def test_beta_of_missing_or_garbled_currents_fails(figures):
    with pytest.raises((KeyError, ValueError)):
        in_beta_window(figures)


# Finding 8 asks the op bench to agree within 0.5 % with the LVS netlist,
# where every line is a short. TL_e's own resistance (0.064 ohm, below),
# V_emit's via stack (0.308 ohm), W_emit's 0.172 ohm and G_emit's 15 mohm
# sit in Q1's emitter and lower the supply current by a few per cent, so
# the case fails and is a listed miss; the next two tests hold the ladders
# open at DC and their resistance to a hand calculation.
@pytest.mark.xfail(strict=True, reason="venstrip:miss:lna_op_shorted, the DC resistance of "
                                       "TL_e, V_emit, W_emit and G_emit moves icc by a few "
                                       "per cent")
def test_ladders_leave_the_operating_point_alone(run_folder):
    lna = design.load()
    env = environment(run_folder, "tt")
    op = bench.op(env, lna)

    # The LVS netlist has no output pad's ground of its own, so the output
    # port's reference is tied to node 0.
    shorted = [f".include {env['header']}", f".include {LVS}"]
    fixture = [line.replace(f" 0 {bench.OUTPUT} lna24", " 0 lna24")
               for line in bench.fixture(0, bench.OP_LEAD_NH)]
    lines = ["* LNA with every line a short", *shorted, *fixture, f"vtie {bench.OUTPUT} 0 0",
             *bench.ports(), ".control", "set num_threads=1", "op", "let icc = -i(vsupply)",
             'echo "venstrip icc = $&icc"', ".endc", ".end"]
    figures = bench.run("shorted", run_folder, lines)
    assert figures["icc"] * 1e3 == pytest.approx(op["icc_ma"], rel=0.005)


def piece_dc(folder, text, piece):
    """Current out of node a with 1 V on it and every other end open, A."""
    ends = {"line": "a far", "bend": "a far", "pad": "a far", "open": "a",
            "tee": "a far other", "short": "a", "transition": "a far"}[piece.kind]
    lines = [f"* DC of {piece.name}", text, f"xpiece {ends} 0 {piece.ladder}",
             "vtest a 0 1", ".control", "op", "let leak = -i(vtest)",
             'echo "venstrip leak = $&leak"', ".endc", ".end"]
    return bench.run(f"dc_{piece.name}", folder, lines)["leak"]


def test_lna_ladders_are_open_at_dc(run_folder):
    lna = design.load()
    text = ladders.write(lna, "typ", 27.0)
    for piece in lna.pieces:
        if piece.kind in ("short", *design.GROUNDLESS):
            continue
        assert abs(piece_dc(run_folder, text, piece)) < 1e-12, piece.name


def test_emitter_line_resistance_by_hand(run_folder):
    # TopMetal2 at 11 mohm/sq: signal 110.5 um and two 12.5 um grounds in
    # series along 117.8 um, 117.8 * 0.011 * (1/110.5 + 1/25) = 0.0636 ohm,
    # with the kit's width delta of -0.14 um on each conductor
    lna = design.load()
    piece = lna.piece("TL_e")
    assert piece.length == 117.8
    hand = 117.8 * 0.011 * (1 / (110.5 - 0.14) + 1 / (2 * (12.5 - 0.14)))
    current = piece_dc(run_folder, ladders.write(lna, "typ", 27.0), piece)
    assert 1 / current == pytest.approx(hand, rel=0.02)


# ----------------------------------------------------------------------------
# Kit variable
# ----------------------------------------------------------------------------
# A user's PDK may name another kit or none. The report's own set-up must
# still load this kit's models.

@pytest.mark.parametrize("kit", ["nokit", None])
def test_report_runs_whatever_pdk_names(run_folder, monkeypatch, kit):
    if kit is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", kit)
    folder = report.run_folder(run_folder / "report")
    env = report.environment(folder, "tt", CORNERS["tt"], LVS)
    figures = bench.op(env, design.load())
    assert 4 < figures["icc_ma"] < 7
    assert "$PDK" not in (folder / ".spiceinit").read_text()


# The kit's own .spiceinit reads $PDK; a deck that needs rppd's OSDI model
# must still run beside it.
def test_kit_spiceinit_runs_with_nokit(run_folder, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    folder = run_folder / "kit_init"
    folder.mkdir()
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    lines = ["* rppd from the kit's start-up file",
             f".lib {kit / 'models' / 'cornerRES.lib'} res_typ",
             "xr a 0 0 rppd w=1e-6 l=10e-6 m=1 b=0", "vtest a 0 1",
             ".control", "op", "let r = -1 / i(vtest)", 'echo "venstrip r = $&r"', ".endc", ".end"]
    assert 2000 < bench.run("kit_init", folder, lines)["r"] < 3500


# ----------------------------------------------------------------------------
# Ground return of a ladder
# ----------------------------------------------------------------------------
# 30 pH more between TL_e's ladder ground and its ground node lies in Q1's
# emitter return, so it must cost S21. With the ladders' ground port named
# gnd, ngspice takes the port for the global ground, so the 30 pH and every
# ground piece are shorted out.

RETURN_HENRY = 30e-12
RETURN_NET = "tl_e_return"


def with_return(text, lna, piece, henry):
    """Split netlist text with HENRY between PIECE's ladder ground and its ground node."""
    instance, model = annotate.piece_instance(piece)
    ground = annotate.node_nets(lna)[piece.ground]
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    assert len(found) == 1
    fields = lines[found[0]].split()
    assert fields[-2:] == [ground, model]
    lines[found[0]] = " ".join(fields[:-2] + [RETURN_NET, model])
    lines.insert(lines.index(".ends lna24"), f"l{RETURN_NET} {RETURN_NET} {ground} {henry!r}")
    return "\n".join(lines) + "\n"


def s21_24ghz_db(folder, env, lna, henry=0.0, ground_port=ladder.GROUND):
    """S21 at 24 GHz on the 1 nH lead from the sp bench's deck."""
    includes, nets = bench.prepare(env, lna)
    if henry:
        split = folder / "lna24_split.spice"
        split.write_text(with_return(split.read_text(), lna, lna.piece("TL_e"), henry))
    if ground_port != ladder.GROUND:
        text = folder / "lna24_ladders.spice"
        text.write_text(re.sub(rf"\b{ladder.GROUND}\b", ground_port, text.read_text()))
    bench.run("ground_return", folder,
              bench.sp_lines(includes, folder, bench.nodeset(nets, env["vdd"])))
    return db(s_at_24ghz(folder, f"band_{bench.LEADS_NH.index(bench.OP_LEAD_NH)}.txt")[1, 0])


def test_inductance_in_a_ladder_ground_return_moves_s21(run_folder):
    lna = design.load()
    env = environment(run_folder, "slow_hot")
    plain = s21_24ghz_db(run_folder, env, lna)
    returned = s21_24ghz_db(run_folder, env, lna, RETURN_HENRY)
    hidden = s21_24ghz_db(run_folder, env, lna, RETURN_HENRY, ground_port="gnd")
    bare = s21_24ghz_db(run_folder, env, lna, ground_port="gnd")
    assert plain - returned > 0.5
    assert hidden == pytest.approx(bare, abs=0.01)
    assert bare - plain > 0.5


# ----------------------------------------------------------------------------
# Ground pieces of a shorted stub
# ----------------------------------------------------------------------------
# TL_e's grounds reach the rest of the ground through G_emit at the bar
# under Q1 and through G_col_w and the output run's grounds at the bridge
# north of it. Taking both out grounds TL_e and V_emit straight on the
# bar's node, so their few pH leave the emitter's return; raising both to
# the 20 pH of a stand-in return must take S21 down by more than 0.3 dB,
# which the design review's 0.71 dB for 20 pH on the bare schematic
# (finding 20) leaves room for.

EMITTER_RETURN_DB = 0.3


def without_ground_piece(lna, name):
    """LNA with ground piece NAME taken out and its first node merged into its second."""
    piece = lna.piece(name)
    lone, kept = piece.nodes

    def moved(other):
        if other.ground == lone:
            other = dataclasses.replace(other, ground=kept)
        if other.kind == "ground" and lone in other.nodes:
            other = dataclasses.replace(other, nodes=tuple(kept if node == lone else node
                                                           for node in other.nodes))
        return other

    pieces = tuple(moved(other) for other in lna.pieces if other.name != name)
    nodes = {key: node for key, node in lna.nodes.items() if key != lone}
    stripped = dataclasses.replace(lna, pieces=pieces, nodes=nodes)
    design.check(stripped)
    return stripped


def with_returns(lna, henry, names):
    return dataclasses.replace(lna, pieces=tuple(
        dataclasses.replace(piece, inductance=henry) if piece.name in names else piece
        for piece in lna.pieces))


def test_ground_pieces_of_a_shorted_stub_move_s21(run_folder):
    lna = design.load()
    assert lna.piece("G_emit").nodes == ("vss_emit", "vss_hub")
    assert lna.piece("G_col_w").nodes == ("vss_out", "vss_emit")
    assert lna.piece("TL_e").ground == "vss_emit"
    env = environment(run_folder, "slow_hot")
    drawn = s21_24ghz_db(run_folder, env, lna)
    raised = s21_24ghz_db(run_folder, env, with_returns(lna, 20e-12, ("G_emit", "G_col_w")))
    print(f"S21 at 24 GHz, slow_hot: {drawn:.3f} dB as drawn, {raised:.3f} dB with G_emit and "
          f"G_col_w at 20 pH")
    assert drawn - raised > EMITTER_RETURN_DB


def test_ground_piece_removal_keeps_the_map_whole():
    stripped = without_ground_piece(design.load(), "G_emit")
    assert "lp_g_emit" not in annotate.piece_pins(stripped)
    assert {piece.ground for piece in stripped.pieces if piece.name in ("TL_e", "V_emit")} == \
        {"vss_hub"}
    assert stripped.piece("G_col_w").nodes == ("vss_out", "vss_hub")


# ----------------------------------------------------------------------------
# No global ground inside a subcircuit
# ----------------------------------------------------------------------------

def element_nodes(fields, where):
    letter = fields[0][0].lower()
    if letter in "xrc":
        return annotate.element(where, fields)[2]
    if letter in "lvi":
        return tuple(fields[1:3])
    raise AssertionError(f"{where}: no node rule for element {fields[0]}")


def global_grounds(text, source):
    """(subcircuit, element, node) of every gnd or 0 inside a subcircuit."""
    found, current = [], None
    for where, line in annotate.logical_lines(text, source):
        fields = annotate.tokens(line, where)
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1]
            nodes = [(".subckt", port) for port in fields[2:]
                     if "=" not in port and port.lower() != "params:"]
        elif head == ".ends":
            current = None
            continue
        elif current is None or head.startswith("."):
            continue
        else:
            nodes = [(fields[0], node) for node in element_nodes(fields, where)]
        found += [(current, name, node) for name, node in nodes
                  if node.lower() == "gnd" or node == "0"]
    return found


def test_global_ground_check_finds_both_names():
    text = ".subckt t a GND\nR1 a 0 1\nC1 a b 1f\nXc a b gnd cell w=1\n.ends t\nR2 a 0 1\n"
    assert global_grounds(text, "t") == [("t", ".subckt", "GND"), ("t", "R1", "0"),
                                         ("t", "Xc", "gnd")]


def test_no_subcircuit_of_the_lna_names_a_global_ground(run_folder):
    lna = design.load()
    texts = {path.name: path.read_text()
             for path in sorted((ROOT / "build" / "schematic").glob("*.spice"))}
    assert {LVS.name, SIMULATION.name} <= set(texts)
    texts["split"] = bench.split_netlist(LVS, lna)[0]
    texts["ladders"] = ladders.write(lna, "typ", 27.0)
    for name, text in texts.items():
        assert global_grounds(text, name) == [], name


# ----------------------------------------------------------------------------
# Operating point search
# ----------------------------------------------------------------------------
# With these lengths, a plain first Newton run met a singular matrix at the
# node between a damping rppd and its MIM in the decoupling array, at
# fast_cold, 85 degC and 1.35 V. The benches now go straight to gmin
# stepping, and the run must be clean.

def test_operating_point_that_met_a_singular_matrix_runs_clean(run_folder):
    lengths = {"TL_in": 69.16, "ST_in": 162.92, "TL_b": 357.72, "TL_e": 98.83,
               "ST_c": 348.83, "TL_out": 22.41}
    lna = design.load()
    lna = dataclasses.replace(lna, pieces=tuple(
        dataclasses.replace(piece, length=lengths[piece.name]) if piece.name in lengths
        else piece for piece in lna.pieces))
    corner = dict(CORNERS["fast_cold"], temp=85, vdd=1.35)
    env = report.environment(run_folder, "fast_cold_85", corner, LVS)
    figures = bench.sp(env, lna)
    assert 4 < figures["icc_ma"] < 7
    log = (run_folder / "lna24_sp.ngspice.log").read_text()
    assert "singular" not in log.lower() and "gmin stepping completed" in log

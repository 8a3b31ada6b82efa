# ============================================================================
# test_lna_compression.py    P1dB bench against second simulations
# ============================================================================
# Each runs the kit's models on the schematic's LVS netlist at tt. The
# bench's own run serves every test, and the runs with twice the time steps
# and twice the settling repeat only its least tone.

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from venstrip.lna import bench, design, p1db, report
from venstrip.rf import compression

ROOT = Path(__file__).resolve().parent.parent
LVS = ROOT / "build" / "schematic" / "lna24.spice"
CORNERS = report.corners(ROOT / "signoff" / "lna24.limits.toml")


def environment(folder):
    if not LVS.exists():
        pytest.fail(f"{LVS} is missing; make schematics builds the netlists")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return report.environment(report.run_folder(folder), "tt", CORNERS["tt"], LVS)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """The bench at tt: its environment and tones."""
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        env = environment(tmp_path_factory.mktemp("p1db_tt"))
        return env, p1db.run_tones(env, design.load())


def least_tone(tones):
    points = {tone.frequency: compression.input_p1db(tone.powers, tone.gains)[0]
              for tone in tones}
    return compression.least(points)


def rerun(tmp_path, monkeypatch, frequency, **change):
    monkeypatch.chdir(ROOT)
    env = environment(tmp_path)
    tone, = p1db.run_tones(env, design.load(), (frequency,), **change)
    return compression.input_p1db(tone.powers, tone.gains)[0]


# ----------------------------------------------------------------------------
# Small-signal gain against S21 of the sp bench
# ----------------------------------------------------------------------------
# The staircase's first step at -30 dBm is the bench's small-signal gain.
# The sp bench's band table of the 1 nH lead holds 22, 24 and 26 GHz.

def test_small_signal_gain_matches_s21(tt, tmp_path, monkeypatch):
    env, tones = tt
    monkeypatch.chdir(ROOT)
    sp_env = environment(tmp_path)
    bench.sp(sp_env, design.load())
    frequencies, s = bench.read_table(tmp_path / "band_1.txt")
    for tone in tones:
        index = int(np.argmin(abs(frequencies - tone.frequency)))
        assert frequencies[index] == pytest.approx(tone.frequency)
        s21_db = 20 * math.log10(abs(s[index, 1, 0]))
        assert tone.gains[0] == pytest.approx(s21_db, abs=0.3), tone.frequency


def test_supply_current_at_small_signal_matches_the_op_bench(tt, tmp_path, monkeypatch):
    _, tones = tt
    monkeypatch.chdir(ROOT)
    op = bench.op(environment(tmp_path), design.load())
    for tone in tones:
        assert tone.icc[0] == pytest.approx(op["icc_ma"], rel=0.02)


# ----------------------------------------------------------------------------
# Time steps and settling
# ----------------------------------------------------------------------------

def test_p1db_with_twice_the_time_steps(tt, tmp_path, monkeypatch):
    _, tones = tt
    frequency, p1db_dbm = least_tone(tones)
    finer = rerun(tmp_path, monkeypatch, frequency,
                  steps_per_period=2 * p1db.STEPS_PER_PERIOD)
    assert finer == pytest.approx(p1db_dbm, abs=0.3)


def test_p1db_with_twice_the_settling(tt, tmp_path, monkeypatch):
    _, tones = tt
    frequency, p1db_dbm = least_tone(tones)
    settled = rerun(tmp_path, monkeypatch, frequency, settle_ns=2 * p1db.SETTLE_NS)
    assert settled == pytest.approx(p1db_dbm, abs=0.3)


# ----------------------------------------------------------------------------
# Collector swing against a small-signal run
# ----------------------------------------------------------------------------
# At -20 dBm the gain is within about 0.1 dB of its small-signal value, so
# Q1's Vce peaks above its mean by about the AC swing that the same source
# EMF drives. The drive raises the supply current, which moves the mean, so
# the peak is taken from the window's own mean.

def test_vce_swing_at_minus_20_dbm_matches_a_small_signal_run(tt, tmp_path, monkeypatch):
    _, tones = tt
    tone = next(tone for tone in tones if tone.frequency == 24e9)
    index = tone.powers.index(p1db.SWING_DBM)
    swing = tone.vce_peaks[index] - tone.vce_means[index]

    monkeypatch.chdir(ROOT)
    env = environment(tmp_path)
    includes, nets = bench.prepare(env, design.load())
    q = "xlna."
    amplitude = compression.source_amplitude(p1db.SWING_DBM)
    lines = ["* LNA collector swing, small signal", *includes,
             *bench.fixture(0, bench.OP_LEAD_NH, bench.nodeset(nets, env["vdd"])),
             f"vsource source 0 dc 0 ac {amplitude!r}",
             f"rsource source RFIN {bench.REFERENCE:g}",
             f"rload RFOUT {bench.OUTPUT} {bench.REFERENCE:g}",
             ".control", "set num_threads=1",
             "ac lin 1 24e9 24e9",
             f"let swing = mag(v({q}{nets[bench.COLLECTOR]}) - v({q}{nets[bench.EMITTER]}))",
             'echo "venstrip swing = $&swing"', ".endc", ".end"]
    figures = bench.run("swing", tmp_path, lines)
    assert 0.03 < figures["swing"] < 0.5
    assert swing == pytest.approx(figures["swing"], rel=0.1)


# ----------------------------------------------------------------------------
# Base impedance at low frequency by hand
# ----------------------------------------------------------------------------
# At 1 kHz the base sees the ballast and, behind it, the reference node:
# Qref's 1/gm at about 0.75 mA (25.9 mV / 0.75 mA = 34.5 ohm) plus its
# emitter resistance (7.13 ohm times 4 / Nx for one emitter, 28.5 ohm), in
# parallel with R_ref (378 ohm) and R_feed (61.5 ohm) to the supply. With the
# ballast's 1054 ohm at tt that is 1054 + (63.0 || 439.5) = 1109 ohm; C_bias
# is 29 Mohm there, and C_dec 4.7 Mohm.

def test_base_impedance_at_low_frequency_by_hand(tt, monkeypatch):
    env, _ = tt
    monkeypatch.chdir(ROOT)
    figures = p1db.base_impedance(env, design.load())
    reference = 25.9e-3 / 0.75e-3 + 7.13 * 4
    feed = 378 + 61.5
    hand = 1054 + reference * feed / (reference + feed)
    assert figures["zbase_low_ohm"] == pytest.approx(hand, rel=0.03)
    assert 20 < figures["zbase_24ghz_re_ohm"] < 150

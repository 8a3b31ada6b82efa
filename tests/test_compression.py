# ============================================================================
# test_compression.py    compression search and the P1dB bench's reader
# ============================================================================

import math

import numpy as np
import pytest

from venstrip.lna import bench, p1db
from venstrip.rf import compression

# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def test_source_amplitude_by_hand():
    # 0 dBm available from 50 ohm: A^2 / (8 * 50) = 1 mW, so A = 0.63246 V
    assert compression.source_amplitude(0.0) == pytest.approx(0.632456, rel=1e-5)
    assert compression.source_amplitude(-20.0) == pytest.approx(0.0632456, rel=1e-5)


def test_fundamental_ignores_offset_and_harmonics():
    periods, per = 24, 20
    phase = 2 * np.pi * np.arange(periods * per) / per
    wave = 0.7 + 0.3 * np.sin(phase + 0.4) + 0.1 * np.sin(3 * phase) + 0.05 * np.cos(2 * phase)
    tone = compression.fundamental(wave, periods)
    assert abs(tone) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("samples, periods", [
    (np.ones(100), 24),                     # under 8 samples a period
    (np.full(480, np.nan), 24),             # garbled
    (np.ones(480), 0),
    (np.ones(480), 2.5),
    (np.ones((24, 20)), 24),
])
def test_garbled_waveform_fails(samples, periods):
    with pytest.raises(compression.CompressionError):
        compression.fundamental(samples, periods)


# ----------------------------------------------------------------------------
# Compression search
# ----------------------------------------------------------------------------

def test_crossing_between_steps_by_hand():
    # target 12.0 - 1 = 11.0 lies between 11.6 dB at -15 dBm and 10.8 dB at
    # -10 dBm: (11.6 - 11.0) / (11.6 - 10.8) = 0.75 of the 5 dB step
    p1db_dbm, small_signal, past = compression.input_p1db(
        [-30, -20, -15, -10, -5], [12.0, 11.9, 11.6, 10.8, 9.0])
    assert p1db_dbm == pytest.approx(-11.25)
    assert small_signal == 12.0
    assert past == 3


def test_crossing_just_past_the_limit():
    p1db_dbm, _, past = compression.input_p1db([-30, -20, -10], [12.0, 11.5, 10.999])
    assert past == 2
    assert p1db_dbm == pytest.approx(-10.020, abs=1e-3)


def test_curve_that_never_compresses_fails():
    with pytest.raises(compression.CompressionError, match="never reaches"):
        compression.input_p1db([-30, -20, -10], [12.0, 11.5, 11.001])


def test_expansion_before_compression():
    # the gain rises 0.8 dB first; compression is still counted from the
    # small-signal gain: (12.2 - 11.0) / (12.2 - 10.6) = 0.75 of -8 to -4 dBm
    p1db_dbm, small_signal, _ = compression.input_p1db(
        [-30, -16, -12, -8, -4], [12.0, 12.5, 12.8, 12.2, 10.6])
    assert small_signal == 12.0
    assert p1db_dbm == pytest.approx(-5.0)


@pytest.mark.parametrize("powers, gains", [
    ([-30, -20, -10], [12.0, math.nan, 9.0]),
    ([-30, -10, -20], [12.0, 11.0, 9.0]),
    ([-30, -20], [12.0, 11.0, 9.0]),
    ([-30], [12.0]),
    ([], []),
])
def test_garbled_curve_fails(powers, gains):
    with pytest.raises(compression.CompressionError):
        compression.input_p1db(powers, gains)


def test_value_at_power_inside_the_sweep_only():
    assert compression.at_power([-30, -20, -10], [1.0, 1.2, 1.6], -15) == pytest.approx(1.4)
    with pytest.raises(compression.CompressionError):
        compression.at_power([-30, -20, -10], [1.0, 1.2, 1.6], -9.9)


# ----------------------------------------------------------------------------
# Least of the tones
# ----------------------------------------------------------------------------

def tone(frequency, p1db_dbm):
    """A tone whose gain falls 0.5 dB a dB from 12 dB, 2 dB before P1DB_DBM."""
    powers = (-30.0, p1db_dbm - 2, p1db_dbm + 2)
    return p1db.Tone(frequency, powers, (12.0, 12.0, 10.0), (1.2, 1.3, 1.5), (1.1, 1.1, 1.1),
                     (4.0, 4.5, 5.0), (6.0, 6.5, 7.0), 0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_least_p1db_in_either_order(order):
    tones = [tone(22e9, -9.0), tone(24e9, -14.0), tone(26e9, -11.0)][::order]
    figures = p1db.figures(tones)
    assert figures["ip1db_min_dbm"] == pytest.approx(-14.0)
    assert figures["ip1db_22ghz_dbm"] == pytest.approx(-9.0)
    assert figures["ip1db_26ghz_dbm"] == pytest.approx(-11.0)
    assert figures["gain_ss_24ghz_db"] == 12.0


def test_no_tones_fail():
    with pytest.raises(compression.CompressionError):
        p1db.figures([])


# ----------------------------------------------------------------------------
# Reading the bench's waveforms
# ----------------------------------------------------------------------------
# A synthetic table of a three-step staircase: each step has its own gain
# and Vce peak, and the next step's level starts during the ramp, so a
# window placed on the wrong step or edge reads the wrong figures.

GAINS = (10.0, 9.4, 8.6)
PEAKS = (1.25, 1.31, 1.42)


def synthetic(path, stair, gains=GAINS, peaks=PEAKS):
    count = round(stair.stop / stair.step) + 1
    time = np.arange(count) * stair.step
    times, levels = zip(*stair.levels())
    amplitude = np.interp(time, times, levels)
    step = np.minimum(time // (stair.hold * stair.period), len(gains) - 1).astype(int)
    phase = 2 * np.pi * stair.frequency * time
    source = amplitude * np.sin(phase)
    gain = 10 ** (np.asarray(gains)[step] / 20) / 2
    output = gain * source + 0.01 * np.sin(2 * phase)
    vce = 1.1 + (np.asarray(peaks)[step] - 1.1) * np.sin(phase + 1.0)
    icc = 4e-3 + 1e-3 * step
    ib = (6 + step) * 1e-6
    np.savetxt(path, np.column_stack([time, source, output, vce, icc, ib]))
    return path


@pytest.fixture
def stair():
    return p1db.staircase(24e9, (-30.0, -20.0, -10.0), settle_ns=2.0, steps_per_period=10)


def test_reader_takes_each_step_from_its_own_window(tmp_path, stair):
    result = p1db.read_tone(synthetic(tmp_path / "tone.txt", stair), stair)
    assert result.gains == pytest.approx(GAINS, abs=1e-6)
    assert result.vce_peaks == pytest.approx(PEAKS, abs=2e-3)
    assert result.vce_means == pytest.approx((1.1, 1.1, 1.1), abs=1e-6)
    assert result.icc == pytest.approx((4.0, 5.0, 6.0))
    assert result.ib == pytest.approx((6.0, 7.0, 8.0))
    assert result.drift == pytest.approx(0.0, abs=1e-6)


def test_reader_refuses_a_source_off_its_level(tmp_path, stair):
    path = synthetic(tmp_path / "tone.txt", stair)
    data = np.loadtxt(path)
    data[:, 1] *= 1.05
    np.savetxt(path, data)
    with pytest.raises(bench.BenchError, match="source's tone"):
        p1db.read_tone(path, stair)


def test_reader_refuses_a_short_table(tmp_path, stair):
    path = synthetic(tmp_path / "tone.txt", stair)
    np.savetxt(path, np.loadtxt(path)[:-50])
    with pytest.raises(bench.BenchError, match="samples"):
        p1db.read_tone(path, stair)


@pytest.mark.parametrize("text", ["", "garbled\n", "0 1 2 3 4\n1 2 3 4 5\n"])
def test_reader_refuses_a_garbled_table(tmp_path, stair, text):
    path = tmp_path / "tone.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        p1db.read_tone(path, stair)


def test_reader_refuses_a_missing_table(tmp_path, stair):
    with pytest.raises(bench.BenchError):
        p1db.read_tone(tmp_path / "tone.txt", stair)


def test_staircase_holds_whole_periods():
    stair = p1db.staircase(22e9)
    assert stair.hold == 440
    assert stair.stop == pytest.approx(len(p1db.POWERS_DBM) * 440 / 22e9)
    with pytest.raises(bench.BenchError):
        p1db.staircase(24e9, settle_ns=1.0)

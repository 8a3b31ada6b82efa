# ============================================================================
# compression.py    fundamental tones and the input 1 dB compression point
# ============================================================================

import math

import numpy as np

REFERENCE = 50.0
SAMPLES_PER_PERIOD = 8


class CompressionError(ValueError):
    """A waveform or gain curve that gives no compression point."""


def source_amplitude(dbm, reference=REFERENCE):
    """Peak EMF of a source of REFERENCE ohm whose available power is DBM, V."""
    if not math.isfinite(dbm):
        raise CompressionError(f"input power {dbm!r} dBm is not finite")
    return math.sqrt(8 * reference * 1e-3 * 10 ** (dbm / 10))


def fundamental(samples, periods):
    """Complex peak amplitude of the fundamental of uniform SAMPLES spanning
    exactly PERIODS periods."""
    samples = np.asarray(samples, dtype=float)
    if not (isinstance(periods, int) and periods > 0):
        raise CompressionError(f"a window of {periods!r} periods")
    if samples.ndim != 1 or len(samples) < SAMPLES_PER_PERIOD * periods:
        raise CompressionError(f"{samples.size} samples for {periods} periods, "
                               f"fewer than {SAMPLES_PER_PERIOD} a period")
    if not np.all(np.isfinite(samples)):
        raise CompressionError("the waveform holds a value that is not finite")
    return 2 * np.fft.rfft(samples)[periods] / len(samples)


def _curve(powers, values, what):
    powers = np.asarray(powers, dtype=float)
    values = np.asarray(values, dtype=float)
    if powers.ndim != 1 or powers.shape != values.shape or len(powers) < 2:
        raise CompressionError(f"{powers.size} powers for {values.size} {what}")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(values))):
        raise CompressionError(f"the powers or {what} hold a value that is not finite")
    if not np.all(np.diff(powers) > 0):
        raise CompressionError("the input powers do not rise step by step")
    return powers, values


def input_p1db(powers, gains, drop=1.0):
    """Input power at which the gain first falls DROP dB under its value at
    the lowest power, interpolated in dB between the two steps around it.

    Returns (P1dB in dBm, small-signal gain in dB, index of the first step
    past compression)."""
    if not drop > 0:
        raise CompressionError(f"a compression of {drop!r} dB")
    powers, gains = _curve(powers, gains, "gains")
    small_signal = gains[0]
    target = small_signal - drop
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise CompressionError(f"the gain falls {small_signal - gains.min():.2f} dB at most up "
                               f"to {powers[-1]:g} dBm, so the sweep never reaches "
                               f"{drop:g} dB of compression")
    past = int(below[0])
    fraction = (gains[past - 1] - target) / (gains[past - 1] - gains[past])
    p1db = powers[past - 1] + fraction * (powers[past] - powers[past - 1])
    return float(p1db), float(small_signal), past


def at_power(powers, values, dbm):
    """VALUES interpolated linearly at input power DBM within the sweep."""
    powers, values = _curve(powers, values, "values")
    if not powers[0] <= dbm <= powers[-1]:
        raise CompressionError(f"{dbm:g} dBm lies outside the sweep, {powers[0]:g} to "
                               f"{powers[-1]:g} dBm")
    return float(np.interp(dbm, powers, values))


def least(results):
    """(key, value) of the least value of a mapping."""
    if not results:
        raise CompressionError("no compression points to compare")
    key = min(results, key=results.get)
    return key, results[key]

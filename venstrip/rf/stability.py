# ============================================================================
# stability.py    Rollett K from scikit-rf and the mu factor
# ============================================================================

import numpy as np
import skrf


class StabilityError(ValueError):
    """S-parameters that give no stability figure."""


def check(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or len(s) == 0:
        raise StabilityError(f"expected S of shape (n, 2, 2), found {s.shape}")
    if not np.all(np.isfinite(s)):
        raise StabilityError("S-parameters hold a value that is not finite")
    return s


def rollett_k(frequencies, s, z0=50.0):
    """K at each frequency, by scikit-rf's Network.stability."""
    s = check(s)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (len(s),):
        raise StabilityError(f"{len(frequencies)} frequencies for {len(s)} S matrices")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=z0)
    k = np.asarray(network.stability, dtype=float).ravel()
    if not np.all(np.isfinite(k)):
        raise StabilityError("scikit-rf gives a K that is not finite (S21 or S12 is zero)")
    return k


def mu(s):
    """Edwards-Sinsky mu of the input, at each frequency; above 1 is unconditional."""
    s = check(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise StabilityError("mu has a zero denominator")
    return (1 - np.abs(s11) ** 2) / denominator

"""Receiver noise figure by Friis: a two-port's noise figure and available gain ahead of a second stage."""

import numpy as np

from amrova.errors import MeasureError

_REL = 1e-9


def at_point(f, values, f0):
    """values at the sweep point f0 itself, since complex S-parameters are not interpolated."""
    f = np.asarray(f, dtype=float)
    found = np.flatnonzero(np.abs(f - f0) <= _REL * f0)
    if found.size != 1:
        raise MeasureError(f"the sweep has {found.size} points at {f0:.6g} Hz, one needed")
    return np.asarray(values)[found[0]]


def available_gain(s, gamma_s=0.0):
    """Available power gain of a two-port, s[i-1, j-1] = S_ij, from a source of reflection gamma_s.

    G_A = |S21|^2 (1 - |gamma_s|^2) / (|1 - S11 gamma_s|^2 (1 - |gamma_out|^2)),
    gamma_out = S22 + S12 S21 gamma_s / (1 - S11 gamma_s).
    """
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise MeasureError(f"a 2x2 finite S-matrix is needed, not shape {s.shape}")
    if not abs(gamma_s) < 1:
        raise MeasureError(f"source reflection {gamma_s} is not passive")
    gamma_out = s[1, 1] + s[0, 1] * s[1, 0] * gamma_s / (1 - s[0, 0] * gamma_s)
    if not abs(gamma_out) < 1:
        raise MeasureError(f"|gamma_out| = {abs(gamma_out):.4f}: the output is not passive, "
                           "its available gain is undefined")
    gain = abs(s[1, 0]) ** 2 * (1 - abs(gamma_s) ** 2) / (abs(1 - s[0, 0] * gamma_s) ** 2 * (1 - abs(gamma_out) ** 2))
    if not gain > 0:
        raise MeasureError("the two-port passes no power forward")
    return float(gain)


def transducer_gain(s):
    """|S21|^2: power gain between 50 ohm terminations."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise MeasureError(f"a 2x2 finite S-matrix is needed, not shape {s.shape}")
    return float(abs(s[1, 0]) ** 2)


def cascade_nf_db(nf_first_db, gain_first, nf_second_db):
    """NF (dB) of two stages: F = F1 + (F2 - 1) / G_A1, gain_first linear."""
    values = (nf_first_db, gain_first, nf_second_db)
    if not all(np.isfinite(v) for v in values):
        raise MeasureError(f"NF or gain not finite: {values}")
    if nf_first_db < 0 or nf_second_db < 0:
        raise MeasureError(f"a noise figure below 0 dB: {nf_first_db}, {nf_second_db}")
    if not gain_first > 0:
        raise MeasureError(f"first stage gain {gain_first} is not positive")
    factor = 10 ** (nf_first_db / 10) + (10 ** (nf_second_db / 10) - 1) / gain_first
    return float(10 * np.log10(factor))

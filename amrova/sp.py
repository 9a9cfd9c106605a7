"""S-parameter figures from ngspice .sp raw files."""

import numpy as np
import skrf

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw

_REL = 1e-9


def _frequency(raw):
    f = raw.real(names.FREQ)
    if f.size < 1 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError(f"{raw.path}: frequencies not positive and strictly increasing")
    return f


def load_sparams(path):
    """Frequency (Hz) and the 2x2 S-matrix per point, s[k, i-1, j-1] = S_ij."""
    raw = read_raw(path)
    f = _frequency(raw)
    s = np.empty((f.size, 2, 2), dtype=complex)
    for (i, j), vec in names.S_VECTORS.items():
        s[:, i - 1, j - 1] = raw.vector(vec)
    return f, s


def load_s(path, i, j):
    """Frequency (Hz) and S_ij alone."""
    raw = read_raw(path)
    return _frequency(raw), raw.vector(names.S_VECTORS[(i, j)])


def _covers(f, lo, hi, what):
    if f[0] > lo * (1 + _REL) or f[-1] < hi * (1 - _REL):
        raise MeasureError(f"{what}: data spans {f[0]:.6g}..{f[-1]:.6g} Hz, {lo:.6g}..{hi:.6g} Hz needed")


def db(x):
    return 20 * np.log10(np.abs(x))


def db_at(f, x, f0, what="S"):
    """|x| in dB at f0, interpolated linearly in dB between points."""
    _covers(f, f0, f0, what)
    return float(np.interp(f0, f, db(x)))


def max_db_over(f, x, lo, hi, what="S"):
    """Largest |x| in dB over lo..hi, band edges interpolated."""
    _covers(f, lo, hi, what)
    inside = (f >= lo) & (f <= hi)
    values = list(db(x[inside])) + [db_at(f, x, lo, what), db_at(f, x, hi, what)]
    return float(max(values))


def rollett(s):
    """Rollett K and |Delta| of each 2x2 S-matrix (K from scikit-rf; Delta is the determinant)."""
    net = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, len(s) + 1), unit="hz"), s=s, z0=names.Z0_OHM)
    k = np.asarray(net.stability, dtype=float)
    delta = np.abs(np.linalg.det(net.s))
    if np.any(np.isnan(k)):
        raise MeasureError("Rollett K undefined (NaN)")
    return k, delta


def sp_figures(wide_path, band_path, f0=names.F0_HZ, band=names.BAND_HZ, wide=names.WIDE_HZ):
    fw, sw = load_sparams(wide_path)
    fb, sb = load_sparams(band_path)
    _covers(fw, *wide, f"{wide_path}")
    out = {
        "s21_db": db_at(fb, sb[:, 1, 0], f0, f"{band_path}"),
        "s11_max_db": max_db_over(fb, sb[:, 0, 0], *band, f"{band_path}"),
        "s12_db": db_at(fb, sb[:, 0, 1], f0, f"{band_path}"),
        "s22_db": db_at(fb, sb[:, 1, 1], f0, f"{band_path}"),
    }
    f = np.concatenate([fw, fb])
    s = np.concatenate([sw, sb])
    keep = (f >= wide[0] * (1 - _REL)) & (f <= wide[1] * (1 + _REL))
    k, delta = rollett(s[keep])
    out["k_min"] = float(np.min(k))
    out["delta_max"] = float(np.max(delta))
    return out

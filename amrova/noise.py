"""Noise figure from an ngspice .noise raw file."""

import numpy as np

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw

BOLTZMANN = 1.380649e-23


def _density(path):
    raw = read_raw(path)
    f = raw.real(names.FREQ)
    vn = raw.real(names.INOISE)
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: frequencies not strictly increasing")
    if np.any(vn < 0):
        raise MeasureError(f"{path}: negative noise density")
    return f, vn


def _nf(v2, rs, t0):
    return 10 * np.log10(1 + v2 / (4 * BOLTZMANN * t0 * rs))


def nf_db(path, f0=names.F0_HZ, rs=names.Z0_OHM, t0=names.T0_K):
    """NF at f0 from the input-referred noise density (V/sqrt(Hz)) of a deck whose source and load are noiseless."""
    f, vn = _density(path)
    if f.size == 1:
        if abs(f[0] - f0) > 1e-9 * f0:
            raise MeasureError(f"{path}: one point at {f[0]:.6g} Hz, {f0:.6g} Hz needed")
        v2 = vn[0] ** 2
    else:
        if f[0] > f0 * (1 + 1e-9) or f[-1] < f0 * (1 - 1e-9):
            raise MeasureError(f"{path}: data spans {f[0]:.6g}..{f[-1]:.6g} Hz, {f0:.6g} Hz needed")
        v2 = float(np.interp(f0, f, vn**2))
    return float(_nf(v2, rs, t0))


def nf_spectrum(path, rs=names.Z0_OHM, t0=names.T0_K, least_points=names.NF_SWEEP_MIN_POINTS):
    """Frequency (Hz) and NF (dB) at every point of a .noise sweep, same reference as nf_db."""
    f, vn = _density(path)
    if f.size < least_points:
        raise MeasureError(f"{path}: {f.size} noise points, a sweep needs at least {least_points}")
    return f, _nf(vn**2, rs, t0)


def nf_minimum(f, nf):
    """Frequency and value of the lowest NF of a sweep."""
    f, nf = np.asarray(f, dtype=float), np.asarray(nf, dtype=float)
    if f.ndim != 1 or f.shape != nf.shape or f.size == 0:
        raise MeasureError("frequency and NF must be two vectors of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(nf))):
        raise MeasureError("NaN or infinite value in the NF sweep")
    k = int(np.argmin(nf))
    return float(f[k]), float(nf[k])

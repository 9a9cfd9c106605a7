"""Noise figure from an ngspice .noise raw file."""

import numpy as np

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw

BOLTZMANN = 1.380649e-23


def nf_db(path, f0=names.F0_HZ, rs=names.Z0_OHM, t0=names.T0_K):
    """NF at f0 from the input-referred noise density (V/sqrt(Hz)) of a deck whose source and load are noiseless."""
    raw = read_raw(path)
    f = raw.real(names.FREQ)
    vn = raw.real(names.INOISE)
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: frequencies not strictly increasing")
    if np.any(vn < 0):
        raise MeasureError(f"{path}: negative noise density")
    if f.size == 1:
        if abs(f[0] - f0) > 1e-9 * f0:
            raise MeasureError(f"{path}: one point at {f[0]:.6g} Hz, {f0:.6g} Hz needed")
        v2 = vn[0] ** 2
    else:
        if f[0] > f0 * (1 + 1e-9) or f[-1] < f0 * (1 - 1e-9):
            raise MeasureError(f"{path}: data spans {f[0]:.6g}..{f[-1]:.6g} Hz, {f0:.6g} Hz needed")
        v2 = float(np.interp(f0, f, vn**2))
    return float(10 * np.log10(1 + v2 / (4 * BOLTZMANN * t0 * rs)))

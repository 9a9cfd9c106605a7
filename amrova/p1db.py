"""Input 1-dB compression point."""

from pathlib import Path

import numpy as np

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw
from amrova.tran import available_dbm, gain_db


def ip1db_dbm(points):
    """Input power where the gain first falls 1 dB below its value at the lowest input power (interpolated)."""
    pts = np.asarray(points, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 2 or len(pts) < names.P1DB_MIN_POINTS:
        raise MeasureError(f"need at least {names.P1DB_MIN_POINTS} (pin_dbm, gain_db) points")
    if not np.all(np.isfinite(pts)):
        raise MeasureError("NaN or infinite point in the power sweep")
    pts = pts[np.argsort(pts[:, 0])]
    pin, gain = pts[:, 0], pts[:, 1]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("repeated input power in the sweep")
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasureError(f"gain never falls 1 dB below {gain[0]:.4g} dB up to {pin[-1]:.4g} dBm")
    k = below[0]
    frac = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(pin[k - 1] + frac * (pin[k] - pin[k - 1]))


def sweep_points(folder, pattern=names.P1DB_GLOB, f0=names.F0_HZ, periods=names.TRAN_PERIODS):
    """(pin_dbm, gain_db) of each transient raw file of a power sweep; pin is the source's available power."""
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise MeasureError(f"{folder}: no raw files matching {pattern}")
    out = []
    for path in files:
        raw = read_raw(path)
        t = raw.real(names.TIME)
        emf = raw.real(names.V_EMF)
        out.append((available_dbm(t, emf, f0, periods), gain_db(t, emf, raw.real(names.V_OUT), f0, periods)))
    return out

"""Complex amplitudes of chosen tones in a transient waveform, by coherent DFT bins."""

import numpy as np

from amrova.errors import MeasureError
from amrova.raw import read_raw

# a tone's bin index may miss a whole number by this much
BIN_TOLERANCE = 1e-6
# rounding allowed at the window's start, in windows
TIME_TOLERANCE = 1e-9
# the run's largest time step inside the window, in periods of the highest tone
MAX_STEP_PER_PERIOD = 1 / 16


def check_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise MeasureError("time vector missing or not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time not strictly increasing")
    return t


def bins(tones, window_s):
    """Each tone's DFT bin over a window of window_s seconds; fails on a tone between bins."""
    out = []
    for f in tones:
        k = f * window_s
        if f <= 0 or abs(k - round(k)) > BIN_TOLERANCE * max(1.0, k):
            raise MeasureError(f"tone {f:.9g} Hz is not on a bin of a {window_s:.6g} s window")
        out.append(int(round(k)))
    return out


def phasors(t, x, tones, spacing, periods, settle, points):
    """Complex amplitude of x at each tone over the last `periods` periods of `spacing`.

    x is resampled to `points` uniform samples over the window, which must start no earlier
    than `settle` seconds into the run. A tone A cos(2 pi f t + phi) gives A exp(j phi),
    phi taken at the window's start.
    """
    t = check_time(t)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape or not np.all(np.isfinite(x)):
        raise MeasureError(f"waveform of {x.size} points against {t.size} time points, or not finite")
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"periods must be a whole number >= 1, not {periods}")
    window = periods / spacing
    start = t[-1] - window
    if start < t[0] + settle - TIME_TOLERANCE * window:
        raise MeasureError(f"run of {t[-1] - t[0]:.6g} s is shorter than {settle:.6g} s of start-up "
                           f"and a window of {window:.6g} s")
    ks = bins(tones, window)
    if max(ks) >= points / 2:
        raise MeasureError(f"{points} samples cannot resolve {max(tones):.6g} Hz")
    inside = t[max(np.searchsorted(t, start, side="right") - 1, 0):]
    if np.max(np.diff(inside)) > MAX_STEP_PER_PERIOD / max(tones):
        raise MeasureError(f"time step up to {np.max(np.diff(inside)):.3g} s is too coarse for {max(tones):.6g} Hz")
    grid = start + np.arange(points) * (window / points)
    xu = np.interp(grid, t, x)
    spectrum = np.fft.rfft(xu) * (2 / points)
    return [complex(spectrum[k]) for k in ks]


def raw_phasors(path, vector, tones, spacing, periods, settle, points, time="time"):
    """phasors() of one vector of an ngspice transient raw file."""
    raw = read_raw(path)
    return phasors(raw.real(time), raw.real(vector), tones, spacing, periods, settle, points)

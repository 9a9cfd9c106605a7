"""Figures from a transient raw file: tone gain, supply power, peak Vce, mean current."""

import numpy as np

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw

SAMPLES_PER_PERIOD = 64
MAX_STEP_PER_PERIOD = 1 / 16


def _check_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time vector not increasing")
    return t


def last_periods(t, f0=names.F0_HZ, periods=names.TRAN_PERIODS):
    """The window (start, stop) of the last `periods` whole periods of f0."""
    t = _check_time(t)
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"periods must be a whole number >= 1, not {periods}")
    start = t[-1] - periods / f0
    if start < t[0]:
        raise MeasureError(f"run of {t[-1] - t[0]:.4g} s is shorter than {periods} periods of {f0:.6g} Hz")
    return start, t[-1]


def _window(t, x, start, stop):
    """Samples of x inside start..stop, with interpolated end points."""
    t = _check_time(t)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape:
        raise MeasureError(f"waveform has {x.size} points, time has {t.size}")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[inside], [stop]])
    xw = np.concatenate([[np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]])
    return tw, xw


def tone_phasor(t, x, f0=names.F0_HZ, periods=names.TRAN_PERIODS):
    """Complex amplitude of x at f0 over the last whole periods (single-bin DFT of a uniform resample)."""
    start, stop = last_periods(t, f0, periods)
    tw, _ = _window(t, x, start, stop)
    if np.max(np.diff(tw)) > MAX_STEP_PER_PERIOD / f0:
        raise MeasureError(f"time step up to {np.max(np.diff(tw)):.3g} s is too coarse for {f0:.6g} Hz")
    n = periods * SAMPLES_PER_PERIOD
    tu = start + np.arange(n) / (n * f0 / periods)
    xu = np.interp(tu, np.asarray(t, dtype=float), np.asarray(x, dtype=float))
    return complex(2 / n * np.sum(xu * np.exp(-2j * np.pi * f0 * (tu - start))))


def gain_db(t, v_emf, v_out, f0=names.F0_HZ, periods=names.TRAN_PERIODS):
    """Transducer gain, 50 ohm source and load: 20 log10(2 |Vout(f0)| / |Vemf(f0)|)."""
    a_in = abs(tone_phasor(t, v_emf, f0, periods))
    a_out = abs(tone_phasor(t, v_out, f0, periods))
    if a_in <= 0:
        raise MeasureError("no tone at the source")
    if a_out <= 0:
        raise MeasureError("no tone at the output")
    return float(20 * np.log10(2 * a_out / a_in))


def available_dbm(t, v_emf, f0=names.F0_HZ, periods=names.TRAN_PERIODS, rs=names.Z0_OHM):
    """Available power of the source, in dBm, from its EMF amplitude at f0."""
    a = abs(tone_phasor(t, v_emf, f0, periods))
    if a <= 0:
        raise MeasureError("no tone at the source")
    return float(10 * np.log10(a * a / (8 * rs) / 1e-3))


def _mean(t, x, start, stop):
    tw, xw = _window(t, x, start, stop)
    return float(np.trapezoid(xw, tw) / (stop - start))


def supply_power_mw(t, v_supply, i_supply, window):
    """Mean power delivered by the supply over window (start, stop); ngspice's i(v) flows into the + node."""
    t = _check_time(t)
    p = -np.asarray(v_supply, dtype=float) * np.asarray(i_supply, dtype=float)
    mean = _mean(t, p, *window)
    if mean < 0:
        raise MeasureError(f"the supply absorbs {-mean * 1e3:.4g} mW: wrong vector or sign")
    return mean * 1e3


def max_over(t, waves, window):
    """Largest value of any of the waveforms inside window (start, stop)."""
    if not waves:
        raise MeasureError("no waveform given")
    return float(max(np.max(_window(t, w, *window)[1]) for w in waves))


def mean_ma(t, current, window):
    """Time-weighted mean of a current waveform over window (start, stop), in mA."""
    return _mean(t, current, *window) * 1e3


def tran_figures(path, f0=names.F0_HZ, periods=names.TRAN_PERIODS, quiet=names.TRAN_QUIET_WINDOW_S,
                 v_emf=names.V_EMF, v_out=names.V_OUT, v_supply=names.V_SUPPLY, i_supply=names.I_SUPPLY,
                 ic1=names.IC1, vce=names.VCE):
    raw = read_raw(path)
    t = raw.real(names.TIME)
    window = last_periods(t, f0, periods)
    return {
        "gain_db": gain_db(t, raw.real(v_emf), raw.real(v_out), f0, periods),
        "vce_max_v": max_over(t, [raw.real(n) for n in vce], window),
        "p_mw": supply_power_mw(t, raw.real(v_supply), raw.real(i_supply), quiet or window),
        "ic1_ma": mean_ma(t, raw.real(ic1), window),
    }

"""I and Q baseband figures of the mixer's transient: conversion gain, I/Q balance, offset and LO leak."""

import numpy as np

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw
from amrova.spectrum import MAX_STEP_PER_PERIOD, TIME_TOLERANCE, bins, check_time

F_IF_HZ = 2e6
SETTLE_S = 100e-9
PERIODS = 1
# vectors written by the mixer_tran bench
EMF = "v(src)"
RFIN = "v(rfin)"
I_OUT = "bbi"
Q_OUT = "bbq"
# a balanced circuit can leave exactly nothing at f_LO
FLOOR_W = 1e-30


def window(t, f_if=F_IF_HZ, periods=PERIODS, settle=SETTLE_S):
    """The last whole IF periods of the run, (start, stop), starting no earlier than settle."""
    t = check_time(t)
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"periods must be a whole number >= 1, not {periods}")
    span = periods / f_if
    start = t[-1] - span
    if start < t[0] + settle - TIME_TOLERANCE * span:
        raise MeasureError(f"run of {t[-1] - t[0]:.6g} s is shorter than {settle:.6g} s of settling "
                           f"and {periods} IF period(s)")
    return max(start, t[0]), float(t[-1])


def _inside(t, x, span):
    """The samples inside span with interpolated end points."""
    t = check_time(t)
    x = np.asarray(x)
    if x.shape != t.shape or not np.all(np.isfinite(x)):
        raise MeasureError(f"waveform of {x.size} points against {t.size} time points, or not finite")
    start, stop = span
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s outside the run {t[0]:.6g}..{t[-1]:.6g} s")
    keep = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[keep], [stop]])
    xw = np.concatenate([[np.interp(start, t, x)], x[keep], [np.interp(stop, t, x)]])
    return tw, xw


def _segments(theta):
    """Integrals over u in 0..1 of exp(-j theta u) and of u exp(-j theta u)."""
    # short steps lose their digits to cancellation in the closed forms, so they take the series
    small = np.abs(theta) < 1e-3
    safe = np.where(small, 1.0, theta)
    e = np.exp(-1j * safe)
    whole = np.where(small, 1 - 1j * theta / 2 - theta**2 / 6 + 1j * theta**3 / 24, (1 - e) / (1j * safe))
    ramp = np.where(small, 0.5 - 1j * theta / 3 - theta**2 / 8 + 1j * theta**3 / 30,
                    (e * (1 + 1j * safe) - 1) / safe**2)
    return whole, ramp


def _project(tw, xw, f):
    """Integral of the piecewise-linear waveform times exp(-j 2 pi f t)."""
    step = np.diff(tw)
    whole, ramp = _segments(2 * np.pi * f * step)
    edge = step * np.exp(-2j * np.pi * f * tw[:-1])
    return np.sum(edge * (xw[:-1] * (whole - ramp) + xw[1:] * ramp))


def phasor(t, x, f, span):
    """Complex amplitude of x at f over span (start, stop): A cos(2 pi f t + theta) gives A exp(j theta).

    The samples are joined by straight lines and the product with the tone is integrated
    exactly over each step, so uneven steps need no resampling. The result is divided by the
    same integral of a pure tone on the same steps, which removes the lines' own loss at f.
    """
    start, stop = span
    bins([f], stop - start)
    tw, xw = _inside(t, x, span)
    largest = np.max(np.diff(tw))
    if largest > MAX_STEP_PER_PERIOD / f:
        raise MeasureError(f"time step up to {largest:.3g} s is too coarse for {f:.6g} Hz")
    measured = _project(tw, xw, f)
    own = _project(tw, np.exp(2j * np.pi * f * tw), f)
    return complex(2 * measured / own)


def mean(t, x, span):
    tw, xw = _inside(t, x, span)
    return float(np.trapezoid(xw, tw) / (tw[-1] - tw[0]))


def cg_db(output, emf):
    """Conversion gain against the available source voltage, half the EMF."""
    if abs(emf) <= 0:
        raise MeasureError("no tone at the source")
    if abs(output) <= 0:
        raise MeasureError("no tone at the output")
    return float(20 * np.log10(2 * abs(output) / abs(emf)))


def iq_gain_db(i, q):
    """Q over I in dB, positive when Q is the larger."""
    if abs(i) <= 0 or abs(q) <= 0:
        raise MeasureError("no tone at the I or the Q output")
    return float(20 * np.log10(abs(q) / abs(i)))


def iq_phase_deg(i, q, expected=90.0):
    """Phase of Q relative to I less the expected 90 deg, in (-180, 180], positive when Q leads by more.

    With Q's LO lagging I's and the RF above the LO, Q leads I by 90 deg.
    """
    if abs(i) <= 0 or abs(q) <= 0:
        raise MeasureError("no tone at the I or the Q output")
    error = np.degrees(np.angle(q / i)) - expected
    return float(180 - (180 - error) % 360)


def power_dbm(v, r=names.Z0_OHM):
    """Power of a tone of complex amplitude v (V) into r, in dBm."""
    return float(10 * np.log10(max(abs(v) ** 2 / (2 * r), FLOOR_W) / 1e-3))


def worse_gain_db(*gains):
    """The smaller gain, for rows that hold for I and Q alike."""
    return float(min(gains))


def worse_offset_mv(*offsets):
    """The larger offset magnitude."""
    return float(max(abs(x) for x in offsets))


def tran_iq_figures(path, f_lo=names.F0_HZ, f_if=F_IF_HZ, periods=PERIODS, settle=SETTLE_S,
                    emf=EMF, rfin=RFIN, i_out=I_OUT, q_out=Q_OUT):
    """The mixer_tran figures of I and Q from a transient raw file, RF at f_lo + f_if."""
    raw = read_raw(path)
    t = raw.real(names.TIME)
    span = window(t, f_if, periods, settle)
    bins([f_lo, f_lo + f_if], span[1] - span[0])
    source = phasor(t, raw.real(emf), f_lo + f_if, span)
    i, q = (phasor(t, raw.real(v), f_if, span) for v in (i_out, q_out))
    cg_i, cg_q = cg_db(i, source), cg_db(q, source)
    offsets = [1e3 * mean(t, raw.real(v), span) for v in (i_out, q_out)]
    return {
        "cg_i_db": cg_i,
        "cg_q_db": cg_q,
        "cg_db": worse_gain_db(cg_i, cg_q),
        "iq_gain_db": abs(iq_gain_db(i, q)),
        "iq_phase_deg": abs(iq_phase_deg(i, q)),
        "offset_mv": worse_offset_mv(*offsets),
        "lo_leak_dbm": power_dbm(phasor(t, raw.real(rfin), f_lo, span)),
    }

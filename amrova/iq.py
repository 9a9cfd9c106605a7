"""I and Q baseband figures of the mixer's transient: conversion gain, I/Q balance, offset and LO leak."""

from dataclasses import dataclass

import numpy as np

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw
from amrova.spectrum import TIME_TOLERANCE, check_time

F_IF_HZ = 2e6
# the output pole settles the I/Q phase to a few thousandths of a degree by then
SETTLE_S = 80e-9
# a quarter IF period. The four outputs lie a quarter IF period apart, so one of them passes
# its IF peak and one its trough inside it, and the RF slips a quarter LO period against the
# LO, once through every alignment with the X ripple.
WINDOW_S = 125e-9
# vectors written by the mixer benches
EMF = "v(src)"
RFIN = "v(rfin)"
I_OUT = "bbi"
Q_OUT = "bbq"
# a balanced circuit can leave exactly nothing at f_LO
FLOOR_W = 1e-30
# tones closer than the window resolves make the fit ill-conditioned
CONDITION_MAX = 50.0
# largest rms misfit, as a share of the largest component fitted. What is left is mostly the
# outputs' settling tail, up to 2.3e-4 of the largest component at ss_cold and 3.9e-3 with a
# quad's collectors swapped there; a tone left out of the fit shows above 1 %.
RESIDUAL_MAX = 1e-2
# the RF and the image beside each LO harmonic
SIDEBANDS = (-1, 0, 1)


@dataclass
class Fit:
    dc: float
    tones: dict
    residual: float

    def __getitem__(self, f):
        for tone, amplitude in self.tones.items():
            if abs(tone - f) <= 1e-12 * max(abs(f), 1.0):
                return amplitude
        raise MeasureError(f"no tone at {f:.9g} Hz in the fit")


def window(t, span=WINDOW_S, settle=SETTLE_S):
    """The last `span` seconds of the run, (start, stop), starting no earlier than settle."""
    t = check_time(t)
    start = t[-1] - span
    slack = TIME_TOLERANCE * span + np.max(np.diff(t))
    if start < t[0] - slack or start < settle - TIME_TOLERANCE * span:
        raise MeasureError(f"run of {t[0]:.6g}..{t[-1]:.6g} s does not hold {settle:.6g} s of settling "
                           f"and a window of {span:.6g} s")
    return max(start, float(t[0])), float(t[-1])


def _inside(t, x, span):
    t = check_time(t)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape or not np.all(np.isfinite(x)):
        raise MeasureError(f"waveform of {x.size} points against {t.size} time points, or not finite")
    start, stop = span
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s outside the run {t[0]:.6g}..{t[-1]:.6g} s")
    keep = (t >= start) & (t <= stop)
    return t[keep], x[keep]


def mean(t, x, span):
    """Time average of x over span, the samples joined by straight lines."""
    tw, xw = _inside(t, x, span)
    return float(np.trapezoid(xw, tw) / (tw[-1] - tw[0]))


def lo_products(f_lo, f_if, t, span):
    """Every k f_lo + m f_if, m in SIDEBANDS, that the run's steps inside span can carry."""
    tw, _ = _inside(t, t, span)
    nyquist = 0.5 / np.max(np.diff(tw))
    out, k = [], 1
    while k * f_lo + max(SIDEBANDS) * f_if < nyquist:
        out += [k * f_lo + m * f_if for m in SIDEBANDS]
        k += 1
    if not out:
        raise MeasureError(f"time steps up to {1 / (2 * nyquist):.3g} s cannot carry {f_lo:.6g} Hz")
    return out


def fit(t, x, tones, span):
    """DC and the complex amplitude of each tone in x over span, by least squares.

    A cos(2 pi f t + theta) gives A exp(j theta), t being the run's own time. Each sample
    weighs as the time it stands for, so uneven steps need no resampling.
    """
    tw, xw = _inside(t, x, span)
    tones = [float(f) for f in tones]
    step = np.max(np.diff(tw))
    for f in tones:
        if not (np.isfinite(f) and 0 < f < 0.5 / step):
            raise MeasureError(f"tone {f:.6g} Hz is not one that steps up to {step:.3g} s carry")
    if len(set(tones)) != len(tones):
        raise MeasureError("a tone is listed twice")
    if tw.size < 4 * (2 * len(tones) + 1):
        raise MeasureError(f"{tw.size} samples are too few for {len(tones)} tones")

    # trapezoid weights
    gaps = np.diff(tw)
    weight = np.zeros(tw.size)
    weight[:-1] += gaps / 2
    weight[1:] += gaps / 2
    root = np.sqrt(weight / weight.sum())

    phase = 2 * np.pi * np.outer(tw, tones)
    columns = np.concatenate([np.ones((tw.size, 1)), np.cos(phase), np.sin(phase)], axis=1) * root[:, None]
    scale = np.linalg.norm(columns, axis=0)
    singular = np.linalg.svd(columns / scale, compute_uv=False)
    if singular[-1] <= 0 or singular[0] / singular[-1] > CONDITION_MAX:
        raise MeasureError(f"a window of {tw[-1] - tw[0]:.4g} s cannot separate tones "
                           f"{min(tones):.6g}..{max(tones):.6g} Hz (condition {singular[0] / singular[-1]:.3g})")
    solution = np.linalg.lstsq(columns / scale, xw * root, rcond=None)[0] / scale

    count = len(tones)
    dc = float(solution[0])
    amplitudes = solution[1:1 + count] - 1j * solution[1 + count:]
    residual = float(np.linalg.norm(columns @ solution - xw * root))
    largest = max(abs(dc), float(np.max(np.abs(amplitudes))))
    if residual > RESIDUAL_MAX * largest:
        raise MeasureError(f"the fit leaves {residual:.3g} rms unexplained beside {largest:.3g}: "
                           "a tone is missing or off its frequency")
    return Fit(dc, {f: complex(a) for f, a in zip(tones, amplitudes)}, residual)


def lo_instants(t, lo_i, lo_q, f_lo, span):
    """Times of the LO's peaks and crossings inside span, from the I and Q LO differences.

    A peak is where one of the four LO phases is at its top; a crossing lies midway in phase
    between two peaks, where the highest base hands the X node's current to the next.
    """
    others = lo_products(f_lo, F_IF_HZ, t, span)
    phases = []
    for x in (lo_i, lo_q):
        found = fit(t, x, others, span)[f_lo]
        if abs(found) <= 0:
            raise MeasureError("no LO at the quads' bases")
        phases += [np.angle(found), np.angle(found) + np.pi]
    period = 1 / f_lo
    offsets = np.sort(np.mod(-np.array(phases) / (2 * np.pi), 1.0)) * period
    if np.min(np.diff(np.append(offsets, offsets[0] + period))) < period / 8:
        raise MeasureError("the I and Q LO are not in quadrature at the quads' bases")
    middles = (offsets + np.append(offsets[1:], offsets[0] + period)) / 2
    start, stop = span
    cycles = np.arange(np.floor(start / period) - 1, np.ceil(stop / period) + 1) * period
    peaks = (cycles[:, None] + offsets).ravel()
    crossings = (cycles[:, None] + middles).ravel()
    return (peaks[(peaks >= start) & (peaks <= stop)],
            crossings[(crossings >= start) & (crossings <= stop)])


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


def source_dbm(path, f_rf, emf=EMF, span=WINDOW_S, settle=SETTLE_S):
    """Available power of the bench's source at f_rf, from its EMF."""
    raw = read_raw(path)
    t = raw.real(names.TIME)
    found = fit(t, raw.real(emf), [f_rf], window(t, span, settle))[f_rf]
    return power_dbm(found / 2)


def tran_iq_figures(path, f_lo=names.F0_HZ, f_if=F_IF_HZ, span=WINDOW_S, settle=SETTLE_S,
                    emf=EMF, rfin=RFIN, i_out=I_OUT, q_out=Q_OUT):
    """The mixer_tran figures of I and Q from a transient raw file, RF at f_lo + f_if.

    The LO's harmonics and their sidebands enter every fit, so that they cannot lean on the
    tones read; the LO leak is read jointly with the RF and its image beside it, and only
    when rfin is named.
    """
    raw = read_raw(path)
    t = raw.real(names.TIME)
    within = window(t, span, settle)
    others = lo_products(f_lo, f_if, t, within)
    f_rf = f_lo + f_if
    reference = fit(t, raw.real(emf), others, within)
    fits = {name: fit(t, raw.real(name), [f_if] + others, within) for name in (i_out, q_out)}
    i, q = fits[i_out][f_if], fits[q_out][f_if]
    cg_i, cg_q = cg_db(i, reference[f_rf]), cg_db(q, reference[f_rf])
    out = {
        "cg_i_db": cg_i,
        "cg_q_db": cg_q,
        "cg_db": worse_gain_db(cg_i, cg_q),
        "iq_gain_db": abs(iq_gain_db(i, q)),
        "iq_phase_deg": abs(iq_phase_deg(i, q)),
        "offset_mv": worse_offset_mv(*(1e3 * fits[name].dc for name in (i_out, q_out))),
    }
    if rfin:
        leak = reference[f_lo] if emf == rfin else fit(t, raw.real(rfin), others, within)[f_lo]
        out["lo_leak_dbm"] = power_dbm(leak)
    return out

"""Figures of the bias from its operating point, its loop injections and its kick run."""

import numpy as np

from amrova.errors import MeasureError


def worst_margin(mos):
    """The MOS with the smallest saturation margin: {name: (|Vds|, Vdsat)} -> (name, |Vds| - Vdsat)."""
    if not mos:
        raise MeasureError("no MOS current source to judge")
    margins = {name: vds - vdsat for name, (vds, vdsat) in mos.items()}
    name = min(margins, key=margins.get)
    return name, margins[name]


def worst_vbc(hbts):
    """The HBT with the largest base-collector forward voltage: {name: Vbc} -> (name, Vbc)."""
    if not hbts:
        raise MeasureError("no HBT to judge")
    name = max(hbts, key=hbts.get)
    return name, hbts[name]


def tian_ratio(v1, i1, v2, i2):
    """Tian's return ratio from a series voltage injection (v1, i1) and a shunt current one (v2, i2).

    v is the driving node's voltage, i the current through the series source towards the
    driven input. Positive at low frequency for a negative-feedback loop.
    """
    ratio = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("the return ratio is not finite")
    return ratio


def phase_margin(freq, ratio):
    """Phase margin at the first unity crossing, the phase unwrapped from the lowest frequency.

    Returns None when the low-frequency return ratio is negative: the broken loop is then
    unstable by itself, and no wrap of the phase turns that into a margin.
    """
    freq, ratio = np.asarray(freq, dtype=float), np.asarray(ratio, dtype=complex)
    if freq.ndim != 1 or freq.shape != ratio.shape or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency and return ratio do not form one increasing sweep")
    if ratio[0].real <= 0:
        return None
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasureError(f"the return ratio is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("the return ratio never falls below 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    share = np.log(magnitude[k - 1]) / np.log(magnitude[k - 1] / magnitude[k])
    return 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])


def settling_us(time, current, kick_end, band):
    """Time after kick_end until the current stays within band (a fraction) of its first value."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 10 or np.any(np.diff(time) < 0):
        raise MeasureError("the kick run is not one increasing time sweep")
    if not time[0] <= kick_end < time[-1]:
        raise MeasureError(f"the kick ends at {kick_end:.3g} s, outside the run")
    start = current[0]
    if start == 0:
        raise MeasureError("the current is zero before the kick")
    outside = np.nonzero(np.abs(current - start) > band * abs(start))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError(f"the current is still {100 * (current[-1] / start - 1):.3f} % off at the end of the run")
    if not len(outside):
        return 0.0
    return max(0.0, time[outside[-1] + 1] - kick_end) * 1e6

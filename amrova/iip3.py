"""Third-order intercept from a two-tone power sweep, and the cubic term's own intercept."""

from dataclasses import dataclass

import numpy as np

from amrova import model, names
from amrova.errors import MeasureError

# points fitted: the fundamental's gain within this of its value at the lowest power
FIT_GAIN_DROP_DB = 0.1
FIT_MIN_POINTS = 3
# fitted slopes, dB per dB
FUNDAMENTAL_SLOPE = (1.0, 0.05)
IM3_SLOPE = (3.0, 0.1)
# extrapolated against the cubic term's intercept
FORMULA_TOLERANCE_DB = 0.5


@dataclass
class Intercept:
    iip3_dbm: float
    oip3_dbm: float
    fundamental_slope: float
    im3_slope: float
    fitted: int
    failures: list


def _sorted(points):
    pts = np.asarray(points, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 3 or len(pts) < FIT_MIN_POINTS:
        raise MeasureError(f"need at least {FIT_MIN_POINTS} (pin_dbm, fundamental_dbm, im3_dbm) points")
    if not np.all(np.isfinite(pts)):
        raise MeasureError("NaN or infinite point in the two-tone sweep")
    pts = pts[np.argsort(pts[:, 0])]
    if np.any(np.diff(pts[:, 0]) <= 0):
        raise MeasureError("repeated input power in the two-tone sweep")
    return pts


def low_power(points, drop_db=FIT_GAIN_DROP_DB):
    """The points from the lowest power up to the last whose fundamental gain stays within drop_db."""
    pts = _sorted(points)
    gain = pts[:, 1] - pts[:, 0]
    keep = np.abs(gain - gain[0]) <= drop_db
    n = len(pts) if keep.all() else int(np.argmin(keep))
    if n < FIT_MIN_POINTS:
        raise MeasureError(f"only {n} points within {drop_db} dB of the small-signal gain, "
                           f"{FIT_MIN_POINTS} needed")
    return pts[:n]


def intercept(points):
    """IIP3 (per-tone input power, dBm) where the lines fitted to the fundamental and IM3 meet.

    points: (per-tone available input power, fundamental output, IM3 output), all dBm. The
    slopes are checked against 1 and 3; a slope out of its range is listed in failures.
    """
    pts = low_power(points)
    pin = pts[:, 0]
    s1, a1 = np.polyfit(pin, pts[:, 1], 1)
    s3, a3 = np.polyfit(pin, pts[:, 2], 1)
    failures = []
    for name, slope, (target, tolerance) in (("fundamental", s1, FUNDAMENTAL_SLOPE), ("IM3", s3, IM3_SLOPE)):
        if abs(slope - target) > tolerance:
            failures.append(f"{name} slope {slope:.3f} dB/dB, not within {tolerance} of {target}")
    if s3 - s1 <= 0:
        raise MeasureError(f"the fitted lines do not meet (slopes {s1:.3f} and {s3:.3f})")
    iip3 = (a1 - a3) / (s3 - s1)
    return Intercept(float(iip3), float(a1 + s1 * iip3), float(s1), float(s3), len(pts), failures)


def worst(intercepts):
    """The intercept with the lowest IIP3."""
    if not intercepts:
        raise MeasureError("no intercept to choose from")
    return min(intercepts, key=lambda x: x.iip3_dbm)


def formula_dbm(p, f0=names.F0_HZ, z0=names.Z0_OHM):
    """sqrt(4/3 |g1/g3|) at c_in, referred to the source's available power through drive()."""
    return model.emf_dbm(model.iip3_amplitude(p["g1"], p["g3"]) / abs(complex(model.drive(p, f0, z0))), z0)


def compare(extrapolated_dbm, formula, tolerance_db=FORMULA_TOLERANCE_DB):
    """A failure message when the extrapolated IIP3 misses the formula's, else None."""
    miss = extrapolated_dbm - formula
    if not np.isfinite(miss) or abs(miss) > tolerance_db:
        return (f"extrapolated IIP3 {extrapolated_dbm:.2f} dBm is {miss:+.2f} dB from the formula's "
                f"{formula:.2f} dBm (limit {tolerance_db} dB)")
    return None

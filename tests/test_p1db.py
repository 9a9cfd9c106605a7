import math

import numpy as np
import pytest

from amrova import MeasureError
from amrova.p1db import ip1db_dbm


def soft_curve(pin, g0=15.0, pc=-10.0):
    return g0 - 10 * np.log10(1 + 10 ** ((pin - pc) / 10))


def test_piecewise_linear_exact():
    points = [(-30, 10.0), (-20, 10.0), (-10, 9.5), (0, 8.5), (10, 5.0)]
    assert ip1db_dbm(points) == pytest.approx(-5.0, abs=1e-12)


def test_soft_compression_known_answer():
    pin = np.arange(-50, 0.01, 0.5)
    expected = -10 + 10 * math.log10(10**0.1 - 1)  # -15.87 dBm
    points = list(zip(pin, soft_curve(pin)))
    assert ip1db_dbm(points) == pytest.approx(expected, abs=0.02)
    assert ip1db_dbm(points[::-1]) == pytest.approx(expected, abs=0.02)
    rng = np.random.default_rng(1)
    assert ip1db_dbm([points[k] for k in rng.permutation(len(points))]) == pytest.approx(expected, abs=0.02)


def test_reference_is_the_lowest_power_gain():
    # expansion of 0.5 dB before compression: the 1 dB point is taken from the small-signal gain
    points = [(-40, 10.0), (-30, 10.5), (-20, 10.2), (-10, 9.0), (0, 7.0)]
    assert ip1db_dbm(points) == pytest.approx(-10.0, abs=1e-12)


def test_never_compressed_fails():
    pin = np.arange(-50, -30, 1.0)
    with pytest.raises(MeasureError, match="never"):
        ip1db_dbm(list(zip(pin, soft_curve(pin))))


@pytest.mark.parametrize("points", [
    [],
    [(-30, 10.0), (-20, 8.0)],
    [(-30, 10.0), (-30, 9.0), (-20, 8.0)],
    [(-30, 10.0), (-20, float("nan")), (-10, 8.0)],
    [(-30, 10.0, 1.0), (-20, 9.0, 1.0), (-10, 8.0, 1.0)],
])
def test_bad_sweep_fails(points):
    with pytest.raises(MeasureError):
        ip1db_dbm(points)

import numpy as np
import pytest

from amrova import MeasureError
from amrova.sp import db_at, max_db_over, rollett


def textbook(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def random_s(n, seed):
    rng = np.random.default_rng(seed)
    s = 0.6 * (rng.normal(size=(n, 2, 2)) + 1j * rng.normal(size=(n, 2, 2)))
    s[:, 1, 0] *= 5  # an amplifier: S21 large, S12 small
    s[:, 0, 1] *= 0.1
    return s


def test_rollett_matches_textbook():
    s = random_s(200, 7)
    k, delta = rollett(s)
    kt, dt = textbook(s)
    assert np.allclose(k, kt, rtol=1e-12) and np.allclose(delta, dt, rtol=1e-12)
    assert np.any(k < 1) and np.any(k > 1) and np.any(delta > 1)


def test_rollett_unchanged_by_port_swap():
    s = random_s(50, 3)
    swapped = s[:, ::-1, ::-1]
    assert not np.allclose(s, swapped)
    assert np.allclose(rollett(s)[0], rollett(swapped)[0]) and np.allclose(rollett(s)[1], rollett(swapped)[1])


def test_rollett_known_values():
    # unilateral matched amplifier: K infinite, Delta = 0; a reflection-free thru: K = 1, |Delta| = 1
    k, delta = rollett(np.array([[[0, 0], [3, 0]], [[0, 1], [1, 0]]], dtype=complex))
    assert np.isinf(k[0]) and delta[0] == 0
    assert k[1] == pytest.approx(1) and delta[1] == pytest.approx(1)


def test_db_at_and_band_max():
    f = np.linspace(5.8e9, 6.0e9, 21)
    peak_db = -20 + 10 * (1 - abs(f - 5.88e9) / 0.1e9)
    x = 10 ** (peak_db / 20) * np.exp(1j * f / 1e8)
    assert db_at(f, x, 5.9e9) == pytest.approx(-20 + 8)
    assert db_at(f, x, 5.905e9) == pytest.approx(-20 + 7.5)
    assert max_db_over(f, x, 5.85e9, 5.925e9) == pytest.approx(-10)
    # rising to the band edge: the edge counts, what lies beyond does not
    rising = 10 ** ((f - 5.8e9) / 1e9)
    assert max_db_over(f, rising, 5.85e9, 5.925e9) == pytest.approx(20 * 0.125, abs=1e-9)
    with pytest.raises(MeasureError):
        db_at(f, x, 6.1e9)
    with pytest.raises(MeasureError):
        max_db_over(f[6:], x[6:], 5.85e9, 5.925e9)

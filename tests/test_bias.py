import numpy as np
import pytest

from amrova import MeasureError
from amrova.bias import phase_margin, settling_us, tian_ratio, worst_margin, worst_vbc


def test_worst_margin_in_both_orders():
    assert worst_margin({"a": (0.50, 0.30), "b": (0.55, 0.41)}) == ("b", pytest.approx(0.14))
    assert worst_margin({"b": (0.55, 0.41), "a": (0.50, 0.30)}) == ("b", pytest.approx(0.14))
    assert worst_margin({"a": (0.38, 0.41)})[1] == pytest.approx(-0.03)


def test_worst_vbc_in_both_orders():
    assert worst_vbc({"q1": 0.15, "qh": -0.27}) == ("q1", 0.15)
    assert worst_vbc({"qh": -0.27, "q1": 0.15}) == ("q1", 0.15)
    with pytest.raises(MeasureError):
        worst_vbc({})


def ideal_injections(loop):
    """An ideal break (zero-ohm driver, open input): v1 = T / (1 + T), nothing else."""
    return loop / (1 + loop), np.zeros_like(loop), np.zeros_like(loop), np.zeros_like(loop)


def two_poles(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_tian_ratio_of_an_ideal_break():
    loop = np.array([100.0, 25 - 40j, -3.0])
    assert tian_ratio(*ideal_injections(loop)) == pytest.approx(loop)


def test_phase_margin_of_two_poles():
    freq = np.logspace(0, 11, 441)
    loop = two_poles(freq, 1000, 1e3, 2e6)
    fine = np.logspace(5, 7, 200001)
    crossing = fine[np.argmin(np.abs(np.abs(two_poles(fine, 1000, 1e3, 2e6)) - 1))]
    exact = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 2e6))
    margin = phase_margin(freq, tian_ratio(*ideal_injections(loop)))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 60 < margin < 70


def test_negative_low_frequency_ratio_gives_no_margin():
    freq = np.logspace(0, 11, 441)
    assert phase_margin(freq, two_poles(freq, -1000, 1e3, 2e6)) is None


def test_ratio_below_one_fails():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(freq, two_poles(freq, 0.5, 1e3, 1e4))


def test_ratio_that_never_crosses_fails():
    freq = np.logspace(0, 3, 100)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(freq, two_poles(freq, 1e6, 1e9, 1e10))


def test_settling_of_an_exponential_tail():
    time = np.linspace(0, 100e-6, 200001)
    end, tau = 3e-6, 2e-6
    current = np.where(time < end, 5e-3, 5e-3 * (1 + 0.02 * np.exp(-(time - end) / tau)))
    assert settling_us(time, current, end, 1e-3) == pytest.approx(tau * np.log(20) * 1e6, abs=0.01)
    falling = np.where(time < end, 5e-3, 5e-3 * (1 - 0.02 * np.exp(-(time - end) / tau)))
    assert settling_us(time, falling, end, 1e-3) == pytest.approx(tau * np.log(20) * 1e6, abs=0.01)


def test_a_current_that_stays_off_fails():
    time = np.linspace(0, 100e-6, 1001)
    current = np.where(time < 3e-6, 5e-3, 5.05e-3)
    with pytest.raises(MeasureError, match="still"):
        settling_us(time, current, 3e-6, 1e-3)


def test_a_garbled_kick_run_fails():
    with pytest.raises(MeasureError):
        settling_us([0, 1e-6, 0.5e-6] * 4, [1e-3] * 12, 0.2e-6, 1e-3)
    with pytest.raises(MeasureError, match="outside"):
        settling_us(np.linspace(0, 1e-6, 20), np.ones(20), 2e-6, 1e-3)

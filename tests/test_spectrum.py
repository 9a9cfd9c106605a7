import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError
from amrova.spectrum import phasors, raw_phasors

CASES = Path(__file__).parent / "cases"
F1, F2 = 5.9e9, 5.905e9
SPACING = F2 - F1
SETTLE = 20e-9
STEP = 1.25e-12
POINTS = 160000


def two_tones(a1, a2, phase1=0.4, phase2=-1.1, jitter=0.0, stop=SETTLE + 1 / SPACING, step=STEP):
    """Two cosines behind a start-up transient and an offset, on a time grid moved by up to jitter steps."""
    n = int(round(stop / step))
    t = np.arange(n + 1) * step
    rng = np.random.default_rng(7)
    t[1:-1] += rng.uniform(-jitter, jitter, n - 1) * step
    x = 0.02 + a1 * np.cos(2 * np.pi * F1 * t + phase1) + a2 * np.cos(2 * np.pi * F2 * t + phase2)
    x += 0.5 * np.exp(-t / 2e-9) * np.sin(2 * np.pi * 1e9 * t)
    return t, x


def expected(a, f, phase, stop=SETTLE + 1 / SPACING):
    return a * np.exp(1j * (phase + 2 * np.pi * f * (stop - 1 / SPACING)))


@pytest.mark.parametrize("a1, a2", [(1.0, 0.3), (0.3, 1.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_unequal_tones_recovered(a1, a2, order):
    t, x = two_tones(a1, a2)
    tones = [F1, F2][::order]
    found = dict(zip(tones, phasors(t, x, tones, SPACING, 1, SETTLE, POINTS)))
    for f, a, phase in ((F1, a1, 0.4), (F2, a2, -1.1)):
        assert abs(found[f]) == pytest.approx(a, rel=1e-6)
        assert found[f] == pytest.approx(expected(a, f, phase), abs=1e-6)


@pytest.mark.parametrize("a1, a2", [(1.0, 0.3), (0.3, 1.0)])
def test_uneven_steps_resampled(a1, a2):
    t, x = two_tones(a1, a2, jitter=0.3)
    p1, p2 = phasors(t, x, [F1, F2], SPACING, 1, SETTLE, POINTS)
    assert abs(p1) == pytest.approx(a1, rel=2e-3)
    assert abs(p2) == pytest.approx(a2, rel=2e-3)
    assert np.angle(p1 / expected(a1, F1, 0.4)) == pytest.approx(0, abs=2e-3)
    assert np.angle(p2 / expected(a2, F2, -1.1)) == pytest.approx(0, abs=2e-3)


def test_empty_bin_is_empty():
    t, x = two_tones(1.0, 0.3)
    (im3,) = phasors(t, x, [2 * F1 - F2], SPACING, 1, SETTLE, POINTS)
    assert abs(im3) < 1e-7


def test_tone_between_bins_fails():
    t, x = two_tones(1.0, 0.3)
    with pytest.raises(MeasureError, match="not on a bin"):
        phasors(t, x, [F1, F1 + SPACING / 2], SPACING, 1, SETTLE, POINTS)


def test_short_run_fails():
    t, x = two_tones(1.0, 0.3, stop=SETTLE + 0.9 / SPACING)
    with pytest.raises(MeasureError, match="shorter"):
        phasors(t, x, [F1, F2], SPACING, 1, SETTLE, POINTS)


def test_two_periods_need_twice_the_run():
    t, x = two_tones(1.0, 0.3)
    with pytest.raises(MeasureError, match="shorter"):
        phasors(t, x, [F1, F2], SPACING, 2, SETTLE, POINTS)


def test_time_not_increasing_fails():
    t, x = two_tones(1.0, 0.3)
    t[5000] = t[4999]
    with pytest.raises(MeasureError, match="increasing"):
        phasors(t, x, [F1, F2], SPACING, 1, SETTLE, POINTS)
    with pytest.raises(MeasureError, match="increasing"):
        phasors(t[::-1], x, [F1, F2], SPACING, 1, SETTLE, POINTS)


def test_coarse_step_fails():
    t, x = two_tones(1.0, 0.3, step=20e-12)
    with pytest.raises(MeasureError, match="coarse"):
        phasors(t, x, [F1, F2], SPACING, 1, SETTLE, POINTS)


def test_too_few_points_fail():
    t, x = two_tones(1.0, 0.3)
    with pytest.raises(MeasureError, match="resolve"):
        phasors(t, x, [F1, F2], SPACING, 1, SETTLE, 2000)


def test_waveform_length_mismatch_fails():
    t, x = two_tones(1.0, 0.3)
    with pytest.raises(MeasureError):
        phasors(t, x[:-1], [F1, F2], SPACING, 1, SETTLE, POINTS)


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tones")
    shutil.copy(CASES / "two_tones.cir", folder)
    done = subprocess.run(["ngspice", "-b", "two_tones.cir"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "two_tones.raw"


@pytest.mark.parametrize("tones", [(10e6, 11e6), (11e6, 10e6)])
def test_raw_file_tones(raw_file, tones):
    # the divider halves 0.3 V at 10 MHz and 0.1 V at 11 MHz
    found = dict(zip(tones, raw_phasors(raw_file, "v(b)", tones, 1e6, 1, 1e-6, 4000)))
    assert abs(found[10e6]) == pytest.approx(0.15, rel=2e-3)
    assert abs(found[11e6]) == pytest.approx(0.05, rel=2e-3)
    # sin with a 30 degree phase, as a cosine at the window's start (t = 2 us)
    assert np.angle(found[11e6]) == pytest.approx(np.angle(np.exp(1j * (np.pi / 6 - np.pi / 2 + 2 * np.pi * 11e6 * 2e-6))), abs=5e-3)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        raw_phasors(tmp_path / "none.raw", "v(b)", [10e6, 11e6], 1e6, 1, 1e-6, 4000)


def test_truncated_raw_file_fails(raw_file, tmp_path):
    data = raw_file.read_bytes()
    for cut in (len(data) // 2, len(data) - 7):
        (tmp_path / "cut.raw").write_bytes(data[:cut])
        with pytest.raises(MeasureError):
            raw_phasors(tmp_path / "cut.raw", "v(b)", [10e6, 11e6], 1e6, 1, 1e-6, 4000)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "garbled.raw").write_text("Title: nothing\nValues:\n1 2 3\n")
    with pytest.raises(MeasureError):
        raw_phasors(tmp_path / "garbled.raw", "v(b)", [10e6, 11e6], 1e6, 1, 1e-6, 4000)


def test_missing_vector_fails(raw_file):
    with pytest.raises(MeasureError, match="no vector"):
        raw_phasors(raw_file, "v(c)", [10e6, 11e6], 1e6, 1, 1e-6, 4000)

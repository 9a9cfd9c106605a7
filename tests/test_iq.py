import subprocess
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError, iq
from amrova.raw import read_raw

CASES = Path(__file__).parent / "cases"
F_LO, F_IF = 5.9e9, 2e6
STEP = 1 / F_LO / 25
STOP = iq.SETTLE_S + 1 / F_IF


def grid(jitter=0.0, stop=STOP, step=STEP):
    t = np.arange(int(round(stop / step)) + 1) * step
    t[1:-1] += np.random.default_rng(3).uniform(-jitter, jitter, t.size - 2) * step
    return t


def baseband(t, amplitude=0.1, gain_db=0.0, phase_deg=0.0, offsets=(0.004, -0.009)):
    """I and Q, Q leading by 90 deg plus phase_deg and larger by gain_db, behind a start-up tail and LO ripple."""
    w = 2 * np.pi * F_IF
    tail = 0.05 * np.exp(-t / 10e-9)
    ripple = 0.01 * np.cos(2 * np.pi * (2 * F_LO + F_IF) * t)
    i = offsets[0] + amplitude * np.cos(w * t + 0.3) + tail + ripple
    q = (offsets[1] + amplitude * 10 ** (gain_db / 20) * np.cos(w * t + 0.3 + np.radians(90 + phase_deg))
         - tail + ripple)
    return i, q


def phasors(t, i, q):
    span = iq.window(t)
    return iq.phasor(t, i, F_IF, span), iq.phasor(t, q, F_IF, span)


@pytest.mark.parametrize("gain_db", [0.25, -0.25])
@pytest.mark.parametrize("phase_deg", [1.5, -1.5])
@pytest.mark.parametrize("jitter", [0.0, 0.3])
def test_errors_recovered_in_both_orders(gain_db, phase_deg, jitter):
    t = grid(jitter)
    i, q = phasors(t, *baseband(t, gain_db=gain_db, phase_deg=phase_deg))
    assert abs(i) == pytest.approx(0.1, rel=1e-5)
    assert np.angle(i) == pytest.approx(0.3, abs=1e-5)
    assert iq.iq_gain_db(i, q) == pytest.approx(gain_db, abs=1e-4)
    assert iq.iq_phase_deg(i, q) == pytest.approx(phase_deg, abs=1e-3)

    # I and Q swapped: the gain changes sign and the phase error is near 180 deg
    assert iq.iq_gain_db(q, i) == pytest.approx(-gain_db, abs=1e-4)
    assert iq.iq_phase_deg(q, i) == pytest.approx(np.sign(phase_deg) * 180 - phase_deg, abs=1e-3)


def test_quadrature_of_ideal_multipliers():
    # RF above the LO, Q's LO a quarter period behind I's: Q leads I by 90 deg
    t = grid()
    w_lo = 2 * np.pi * F_LO
    rf = np.cos((w_lo + 2 * np.pi * F_IF) * t + 0.7)
    i, q = phasors(t, rf * np.cos(w_lo * t), rf * np.cos(w_lo * t - np.pi / 2))
    assert abs(i) == pytest.approx(0.5, rel=1e-5)
    assert iq.iq_gain_db(i, q) == pytest.approx(0, abs=1e-4)
    assert iq.iq_phase_deg(i, q) == pytest.approx(0, abs=1e-3)


def test_gain_offset_and_lo_leak():
    t = grid(jitter=0.2)
    span = iq.window(t)
    emf = 0.02 * np.cos(2 * np.pi * (F_LO + F_IF) * t)
    rfin = emf / 2 + 1e-4 * np.cos(2 * np.pi * F_LO * t + 1.0)
    i, q = baseband(t, amplitude=0.04)
    source = iq.phasor(t, emf, F_LO + F_IF, span)
    assert abs(source) == pytest.approx(0.02, rel=1e-4)
    assert iq.cg_db(iq.phasor(t, i, F_IF, span), source) == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert 1e3 * iq.mean(t, i, span) == pytest.approx(4.0, abs=1e-3)
    assert 1e3 * iq.mean(t, q, span) == pytest.approx(-9.0, abs=1e-3)
    # 0.1 mV into 50 ohm is -70 dBm, beside an RF tone 40 dB larger one bin away
    assert iq.power_dbm(iq.phasor(t, rfin, F_LO, span)) == pytest.approx(-70, abs=0.01)


def test_worse_of_i_and_q():
    assert iq.worse_gain_db(11.2, 10.9) == 10.9
    assert iq.worse_gain_db(10.9, 11.2) == 10.9
    assert iq.worse_offset_mv(4.0, -9.0) == 9.0
    assert iq.worse_offset_mv(-12.0, 9.0) == 12.0


def test_nothing_at_the_lo_is_a_floor_not_a_failure():
    assert iq.power_dbm(0j) == pytest.approx(10 * np.log10(iq.FLOOR_W / 1e-3))


@pytest.mark.parametrize("bad", ["short", "off_bin", "coarse", "order", "shape", "nan", "no_tone"])
def test_bad_waveforms_fail(bad):
    t = grid()
    i, q = baseband(t)
    f, span = F_IF, None
    if bad == "short":
        t, i = t[t > 0.2e-6], i[t > 0.2e-6]
    elif bad == "off_bin":
        f = F_IF * 1.01
    elif bad == "coarse":
        t, i, f = t[::4], i[::4], F_LO
    elif bad == "order":
        t = t[::-1].copy()
    elif bad == "shape":
        i = i[:-1]
    elif bad == "nan":
        i[1000] = np.nan
    with pytest.raises(MeasureError):
        if bad == "no_tone":
            iq.iq_gain_db(0j, 1 + 0j)
        else:
            span = iq.window(t)
            iq.phasor(t, i, f, span)


@pytest.fixture(scope="module")
def tones(tmp_path_factory):
    """iq_tones.cir run with Q 0.25 dB larger and 1.5 deg behind its quadrature."""
    folder = tmp_path_factory.mktemp("iq")
    text = (CASES / "iq_tones.cir").read_text()
    (folder / "iq_tones.cir").write_text(text.replace("q_gain_db=0 q_phase_deg=0", "q_gain_db=0.25 q_phase_deg=-1.5"))
    done = subprocess.run(["ngspice", "-b", "iq_tones.cir"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "iq_tones.raw"


def test_figures_of_a_transient(tones):
    found = iq.tran_iq_figures(tones, f_lo=200e6)
    rc = abs(1 / (1 + 2j * np.pi * F_IF * 1e3 * 8e-12))
    assert found["cg_i_db"] == pytest.approx(20 * np.log10(2 * 0.02 * rc / 0.02), abs=1e-3)
    assert found["cg_q_db"] == pytest.approx(found["cg_i_db"] + 0.25, abs=1e-3)
    assert found["cg_db"] == found["cg_i_db"]
    assert found["iq_gain_db"] == pytest.approx(0.25, abs=1e-3)
    assert found["iq_phase_deg"] == pytest.approx(1.5, abs=1e-3)
    assert found["offset_mv"] == pytest.approx(15.0, abs=1e-3)
    # 2 uA/V of 1 V LO into 25 ohm: 50 uV at rfin
    assert found["lo_leak_dbm"] == pytest.approx(10 * np.log10(50e-6**2 / 100 / 1e-3), abs=0.01)


def test_signs_of_a_transient(tones):
    raw = read_raw(tones)
    t = raw.real("time")
    span = iq.window(t)
    i, q = (iq.phasor(t, raw.real(v), F_IF, span) for v in ("bbi", "bbq"))
    assert iq.iq_gain_db(i, q) == pytest.approx(0.25, abs=1e-3)
    assert iq.iq_phase_deg(i, q) == pytest.approx(-1.5, abs=1e-3)
    swapped = iq.tran_iq_figures(tones, f_lo=200e6, i_out="bbq", q_out="bbi")
    assert swapped["iq_phase_deg"] == pytest.approx(178.5, abs=1e-3)


def test_missing_truncated_and_garbled_raw(tones, tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        iq.tran_iq_figures(tmp_path / "none.raw", f_lo=200e6)
    data = tones.read_bytes()
    for cut in (len(data) // 2, len(data) - 3):
        (tmp_path / "cut.raw").write_bytes(data[:cut])
        with pytest.raises(MeasureError):
            iq.tran_iq_figures(tmp_path / "cut.raw", f_lo=200e6)
    header = data[:data.index(b"Binary:")]
    points = header.split(b"No. Points:")[1].split()[0]
    garbled = data.replace(b"No. Points: " + points, b"No. Points: " + str(int(points) + 1).encode(), 1)
    (tmp_path / "garbled.raw").write_bytes(garbled)
    with pytest.raises(MeasureError):
        iq.tran_iq_figures(tmp_path / "garbled.raw", f_lo=200e6)
    with pytest.raises(MeasureError, match="no vector"):
        iq.tran_iq_figures(tones, f_lo=200e6, i_out="bbx")


def test_lo_off_the_window_fails(tones):
    with pytest.raises(MeasureError, match="not on a bin"):
        iq.tran_iq_figures(tones, f_lo=200.1e6)

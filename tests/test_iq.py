import subprocess
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError, iq
from amrova.raw import read_raw

CASES = Path(__file__).parent / "cases"
F_LO, F_IF = 5.9e9, 2e6
STEP = 1 / F_LO / 20
START, STOP = iq.SETTLE_S, iq.SETTLE_S + iq.WINDOW_S


def grid(jitter=0.0, start=START, stop=STOP, step=STEP):
    t = start + np.arange(int(round((stop - start) / step)) + 1) * step
    t[1:-1] += np.random.default_rng(3).uniform(-jitter, jitter, t.size - 2) * step
    return t


def baseband(t, amplitude=0.1, gain_db=0.0, phase_deg=0.0, offsets=(0.004, -0.009)):
    """I and Q, Q leading by 90 deg plus phase_deg and larger by gain_db, with LO ripple on both."""
    w = 2 * np.pi * F_IF
    ripple = 0.01 * np.cos(2 * np.pi * (2 * F_LO + F_IF) * t) + 0.003 * np.cos(2 * np.pi * 4 * F_LO * t + 0.4)
    i = offsets[0] + amplitude * np.cos(w * t + 0.3) + ripple
    q = offsets[1] + amplitude * 10 ** (gain_db / 20) * np.cos(w * t + 0.3 + np.radians(90 + phase_deg)) + ripple
    return i, q


def tones(t):
    return [F_IF] + iq.lo_products(F_LO, F_IF, t, (t[0], t[-1]))


def phasors(t, i, q):
    span = (t[0], t[-1])
    return iq.fit(t, i, tones(t), span)[F_IF], iq.fit(t, q, tones(t), span)[F_IF]


def test_a_known_dc_and_tone_recovered():
    t = grid(jitter=0.3)
    i, _ = baseband(t)
    found = iq.fit(t, i, tones(t), (t[0], t[-1]))
    assert found.dc == pytest.approx(0.004, abs=1e-7)
    assert abs(found[F_IF]) == pytest.approx(0.1, rel=1e-6)
    assert np.angle(found[F_IF]) == pytest.approx(0.3, abs=1e-6)
    assert abs(found[2 * F_LO + F_IF]) == pytest.approx(0.01, rel=1e-6)
    assert np.angle(found[4 * F_LO]) == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("gain_db", [0.25, -0.25])
@pytest.mark.parametrize("phase_deg", [1.5, -1.5])
@pytest.mark.parametrize("jitter", [0.0, 0.3])
def test_errors_recovered_in_both_orders(gain_db, phase_deg, jitter):
    t = grid(jitter)
    i, q = phasors(t, *baseband(t, gain_db=gain_db, phase_deg=phase_deg))
    assert iq.iq_gain_db(i, q) == pytest.approx(gain_db, abs=1e-5)
    assert iq.iq_phase_deg(i, q) == pytest.approx(phase_deg, abs=1e-4)

    # I and Q swapped: the gain changes sign and the phase error is near 180 deg
    assert iq.iq_gain_db(q, i) == pytest.approx(-gain_db, abs=1e-5)
    assert iq.iq_phase_deg(q, i) == pytest.approx(np.sign(phase_deg) * 180 - phase_deg, abs=1e-4)


def test_quadrature_of_ideal_multipliers():
    # RF above the LO, Q's LO a quarter period behind I's: Q leads I by 90 deg
    t = grid()
    w_lo = 2 * np.pi * F_LO
    rf = np.cos((w_lo + 2 * np.pi * F_IF) * t + 0.7)
    i, q = phasors(t, rf * np.cos(w_lo * t), rf * np.cos(w_lo * t - np.pi / 2))
    assert abs(i) == pytest.approx(0.5, rel=1e-6)
    assert iq.iq_gain_db(i, q) == pytest.approx(0, abs=1e-5)
    assert iq.iq_phase_deg(i, q) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("leak_dbm", [-70.0, -100.0])
def test_lo_leak_beside_the_rf_and_its_image(leak_dbm):
    # the leak, 2 MHz from an RF tone 40 to 70 dB larger, with the image and the X ripple beside it
    t = grid(jitter=0.2)
    leak = np.sqrt(2 * 50 * 1e-3 * 10 ** (leak_dbm / 10))
    rfin = (3e-3 * np.cos(2 * np.pi * (F_LO + F_IF) * t + 0.2) + 2e-5 * np.cos(2 * np.pi * (F_LO - F_IF) * t)
            + leak * np.cos(2 * np.pi * F_LO * t + 1.0) + 5e-5 * np.cos(2 * np.pi * 4 * F_LO * t))
    found = iq.fit(t, rfin, iq.lo_products(F_LO, F_IF, t, (t[0], t[-1])), (t[0], t[-1]))
    assert abs(found[F_LO + F_IF]) == pytest.approx(3e-3, rel=1e-6)
    assert iq.power_dbm(found[F_LO]) == pytest.approx(leak_dbm, abs=0.01)
    assert np.angle(found[F_LO]) == pytest.approx(1.0, abs=1e-3)


def test_gain_against_the_source():
    t = grid()
    span = (t[0], t[-1])
    emf = 0.02 * np.cos(2 * np.pi * (F_LO + F_IF) * t)
    i, _ = baseband(t, amplitude=0.04)
    source = iq.fit(t, emf, iq.lo_products(F_LO, F_IF, t, span), span)[F_LO + F_IF]
    assert abs(source) == pytest.approx(0.02, rel=1e-6)
    assert iq.cg_db(iq.fit(t, i, tones(t), span)[F_IF], source) == pytest.approx(20 * np.log10(4), abs=1e-4)


def test_mean_of_a_ramp_on_uneven_steps():
    t = grid(jitter=0.4)
    assert iq.mean(t, 2 + 1e6 * (t - t[0]), (t[0], t[-1])) == pytest.approx(2 + 0.5e6 * (t[-1] - t[0]), rel=1e-12)


def test_window_is_the_last_quarter_if_period():
    t = grid(start=0.0)
    start, stop = iq.window(t)
    assert stop == t[-1]
    assert stop - start == pytest.approx(iq.WINDOW_S, rel=1e-9)
    with pytest.raises(MeasureError, match="settling"):
        iq.window(grid(start=0.0, stop=iq.WINDOW_S + 20e-9))
    with pytest.raises(MeasureError, match="settling"):
        iq.window(grid(start=iq.SETTLE_S + 10e-9, stop=iq.SETTLE_S + 10e-9 + iq.WINDOW_S / 2))


def test_lo_products_stop_below_the_steps_nyquist():
    t = grid()
    found = iq.lo_products(F_LO, F_IF, t, (t[0], t[-1]))
    assert len(found) == 9 * len(iq.SIDEBANDS)
    assert max(found) == pytest.approx(9 * F_LO + F_IF)
    coarse = t[::10]
    with pytest.raises(MeasureError, match="cannot carry"):
        iq.lo_products(F_LO, F_IF, coarse, (coarse[0], coarse[-1]))


def test_lo_instants_of_a_known_lo():
    t = grid()
    w, lead = 2 * np.pi * F_LO, 0.6
    # I's LO peaks where w t + lead = 0, Q's a quarter period later
    lo_i = 0.3 * np.cos(w * t + lead) + 0.01 * np.cos(2 * w * t)
    lo_q = 0.3 * np.sin(w * t + lead)
    peaks, crossings = iq.lo_instants(t, lo_i, lo_q, F_LO, (t[0], t[-1]))
    quarter = 1 / F_LO / 4
    assert np.all(np.abs(np.diff(peaks) - quarter) < 1e-16)
    assert np.all(np.abs(crossings[:4] - peaks[:4] - quarter / 2) < 1e-16) or \
        np.all(np.abs(peaks[:4] - crossings[:4] - quarter / 2) < 1e-16)
    first = peaks[np.argmin(np.abs(np.cos(w * peaks + lead) - 1))]
    assert np.cos(w * first + lead) == pytest.approx(1, abs=1e-9)
    assert peaks.size == pytest.approx(4 * F_LO * (t[-1] - t[0]), abs=2)


def test_lo_out_of_quadrature_fails():
    t = grid()
    lo = 0.3 * np.cos(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError, match="quadrature"):
        iq.lo_instants(t, lo, 0.9 * lo, F_LO, (t[0], t[-1]))


def test_worse_of_i_and_q():
    assert iq.worse_gain_db(11.2, 10.9) == 10.9
    assert iq.worse_gain_db(10.9, 11.2) == 10.9
    assert iq.worse_offset_mv(4.0, -9.0) == 9.0
    assert iq.worse_offset_mv(-12.0, 9.0) == 12.0


def test_nothing_at_the_lo_is_a_floor_not_a_failure():
    assert iq.power_dbm(0j) == pytest.approx(10 * np.log10(iq.FLOOR_W / 1e-3))


@pytest.mark.parametrize("bad", ["wrong_lo", "above_nyquist", "short", "twice", "order", "shape", "nan",
                                 "no_tone", "outside"])
def test_bad_fits_fail(bad):
    t = grid()
    i, _ = baseband(t)
    span = (t[0], t[-1])
    wanted = tones(t)
    match = None
    if bad == "wrong_lo":
        # the deck's LO moved and the post was not told: the ripple is left unexplained
        wanted = [F_IF] + iq.lo_products(5.8e9, F_IF, t, span)
        match = "unexplained"
    elif bad == "above_nyquist":
        wanted = [F_IF, 10.5 * F_LO]
        match = "carry"
    elif bad == "short":
        # 20 ns cannot tell 2 MHz from DC
        t, i = t[:2361], i[:2361]
        span = (t[0], t[-1])
        match = "cannot separate"
    elif bad == "twice":
        wanted = [F_IF, F_IF] + wanted[1:]
        match = "twice"
    elif bad == "order":
        t = t[::-1].copy()
    elif bad == "shape":
        i = i[:-1]
    elif bad == "nan":
        i[1000] = np.nan
    elif bad == "outside":
        span = (t[0] - 1e-9, t[-1])
        match = "outside"
    with pytest.raises(MeasureError, match=match):
        if bad == "no_tone":
            iq.iq_gain_db(0j, 1 + 0j)
        else:
            iq.fit(t, i, wanted, span)


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """iq_tones.cir run with Q 0.25 dB larger and 1.5 deg behind its quadrature."""
    folder = tmp_path_factory.mktemp("iq")
    text = (CASES / "iq_tones.cir").read_text()
    (folder / "iq_tones.cir").write_text(text.replace("q_gain_db=0 q_phase_deg=0", "q_gain_db=0.25 q_phase_deg=-1.5"))
    done = subprocess.run(["ngspice", "-b", "iq_tones.cir"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "iq_tones.raw"


def test_figures_of_a_transient(case):
    found = iq.tran_iq_figures(case, f_lo=200e6)
    rc = abs(1 / (1 + 2j * np.pi * F_IF * 1e3 * 8e-12))
    assert found["cg_i_db"] == pytest.approx(20 * np.log10(2 * 0.02 * rc / 0.02), abs=1e-3)
    assert found["cg_q_db"] == pytest.approx(found["cg_i_db"] + 0.25, abs=1e-3)
    assert found["cg_db"] == found["cg_i_db"]
    assert found["iq_gain_db"] == pytest.approx(0.25, abs=1e-3)
    assert found["iq_phase_deg"] == pytest.approx(1.5, abs=1e-3)
    assert found["offset_mv"] == pytest.approx(15.0, abs=1e-3)
    # 2 uA/V of 1 V LO into 25 ohm: 50 uV at rfin
    assert found["lo_leak_dbm"] == pytest.approx(10 * np.log10(50e-6**2 / 100 / 1e-3), abs=0.01)
    assert iq.source_dbm(case, 202e6) == pytest.approx(10 * np.log10(0.01**2 / 100 / 1e-3), abs=1e-3)


def test_signs_of_a_transient(case):
    raw = read_raw(case)
    t = raw.real("time")
    span = iq.window(t)
    wanted = [F_IF] + iq.lo_products(200e6, F_IF, t, span)
    i, q = (iq.fit(t, raw.real(v), wanted, span)[F_IF] for v in ("bbi", "bbq"))
    assert iq.iq_gain_db(i, q) == pytest.approx(0.25, abs=1e-3)
    assert iq.iq_phase_deg(i, q) == pytest.approx(-1.5, abs=1e-3)
    swapped = iq.tran_iq_figures(case, f_lo=200e6, i_out="bbq", q_out="bbi")
    assert swapped["iq_phase_deg"] == pytest.approx(178.5, abs=1e-3)


def test_missing_truncated_and_garbled_raw(case, tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        iq.tran_iq_figures(tmp_path / "none.raw", f_lo=200e6)
    data = case.read_bytes()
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
        iq.tran_iq_figures(case, f_lo=200e6, i_out="bbx")


def test_lo_off_its_frequency_fails(case):
    # 5 % off: the RF and the leak land between the tones fitted
    with pytest.raises(MeasureError, match="unexplained"):
        iq.tran_iq_figures(case, f_lo=190e6)

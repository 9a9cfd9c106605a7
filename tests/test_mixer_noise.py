import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError
from amrova.mixer_noise import (BOLTZMANN, cg_db, check_conducting, conducting_fraction, harmonic, nf_dsb_estimate,
                                read_levels, read_noise, read_points, worst)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
S = 1e-22
WHITE = {1: S, 3: S, 5: S}
SILENT = {1: 0.0, 3: 0.0, 5: 0.0}
PI2_OVER_8_DB = 10 * np.log10(np.pi**2 / 8)
VT = 25.85e-3

spec = importlib.util.spec_from_file_location("mixer_noise_bench", ROOT / "benches" / "mixer_noise.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def uniform(count):
    return 2 * np.pi * (np.arange(count) + 0.5) / count


def half(phase):
    """An ideal 50 % switch."""
    return np.sign(np.cos(phase))


def quarter(phase, width=np.pi / 4):
    """An ideal switch that conducts within width of 0 and of pi, with opposite signs."""
    near = np.angle(np.exp(1j * phase))
    return np.where(np.abs(near) < width, 1.0, 0.0) - np.where(np.pi - np.abs(near) < width, 1.0, 0.0)


def weights(phase, amplitude):
    """Shares of a node current over four bases at a cos, -a cos, a sin and -a sin."""
    bases = amplitude * np.array([np.cos(phase), -np.cos(phase), np.sin(phase), -np.sin(phase)]) / VT
    shares = np.exp(bases - bases.max(axis=0))
    return shares / shares.sum(axis=0)


def steered(phase, amplitude):
    """A bipolar 25 % quad's switching function, normalised to its fully switched value."""
    a, b, _, _ = weights(phase, amplitude)
    a0, b0, _, _ = weights(np.zeros(1), amplitude)
    return (a - b) / (a0 - b0)


def crossings(phase, amplitude):
    """The I/Q crossing weight of the stand-in's quad noise, 1 where I and Q share a node."""
    a, b, c, d = weights(phase, amplitude)
    return 4 * (a + b) * (c + d)


@pytest.mark.parametrize("switch", [half, quarter])
@pytest.mark.parametrize("count, tolerance", [(128, 2e-3), (1024, 2e-5)])
def test_ideal_switch_with_white_source_is_pi_squared_over_8(switch, count, tolerance):
    phase = uniform(count)
    nf, parts = nf_dsb_estimate(phase, switch(phase), np.zeros(count), SILENT, WHITE)
    assert nf == pytest.approx(PI2_OVER_8_DB, abs=tolerance)
    assert parts["devices"] == parts["quad"] == parts["load"] == 0


@pytest.mark.parametrize("switch", [half, quarter])
def test_ideal_band_pass_ahead_of_the_switch_is_0_db(switch):
    phase = uniform(128)
    nf, _ = nf_dsb_estimate(phase, switch(phase), np.zeros(128), SILENT, {1: S, 3: 0.0, 5: 0.0})
    assert nf == pytest.approx(0, abs=1e-12)


def test_quarter_switch_has_the_fundamental_of_its_width():
    phase = uniform(1024)
    assert abs(harmonic(phase, quarter(phase), 1)) == pytest.approx(np.sqrt(2) / np.pi, rel=1e-5)
    assert abs(harmonic(phase, half(phase), 1)) == pytest.approx(2 / np.pi, rel=1e-5)
    assert np.mean(quarter(phase) ** 2) == pytest.approx(0.5)


@pytest.mark.parametrize("switch", [half, quarter])
def test_each_harmonic_reading_has_its_place(switch):
    # a pass band to 3 f_LO adds the third harmonic's 1/9 and nothing of the white part
    phase = uniform(1024)
    nf, _ = nf_dsb_estimate(phase, switch(phase), np.zeros(1024), SILENT, {1: S, 3: S, 5: 0.0})
    assert nf == pytest.approx(10 * np.log10(10 / 9), abs=1e-4)
    # the harmonics alone, without the white part, are the 0.61 dB that the method must not give
    nf, _ = nf_dsb_estimate(phase, switch(phase), np.zeros(1024), SILENT, WHITE)
    assert nf - 10 * np.log10(1 + 1 / 9 + 1 / 25) > 0.29


def test_device_noise_counts_like_the_source():
    phase = uniform(128)
    p = quarter(phase)
    nf, parts = nf_dsb_estimate(phase, p, p**2 * S, WHITE, WHITE)
    assert nf == pytest.approx(PI2_OVER_8_DB + 10 * np.log10(2), abs=2e-3)
    assert parts["devices"] == pytest.approx(parts["source"])
    assert parts["quad"] == pytest.approx(0, abs=1e-9 * S)


def test_smooth_switch_and_quad_noise_at_the_crossings():
    amplitude, quad = 0.224, 3 * S
    phase = uniform(128)
    p = steered(phase, amplitude)
    frozen = p**2 * S + quad * crossings(phase, amplitude) ** 2
    nf, parts = nf_dsb_estimate(phase, p, frozen, WHITE, WHITE)
    dense = uniform(1 << 16)
    exact = (np.mean(steered(dense, amplitude) ** 2) * 2 * S + quad * np.mean(crossings(dense, amplitude) ** 2)) / (
        2 * abs(harmonic(dense, steered(dense, amplitude), 1)) ** 2 * S)
    assert nf == pytest.approx(10 * np.log10(exact), abs=1e-5)
    assert parts["quad"] > 0


def test_too_few_phases_misread_the_quad():
    # 16 phases step 0.39 rad across I/Q crossings about 0.08 rad wide
    amplitude, quad = 0.224, 3 * S
    readings = []
    for count in (16, 128):
        phase = uniform(count)
        frozen = quad * crossings(phase, amplitude) ** 2
        readings.append(nf_dsb_estimate(phase, steered(phase, amplitude), frozen, SILENT, WHITE)[1]["quad"])
    true = quad * np.mean(crossings(uniform(1 << 16), amplitude) ** 2)
    assert abs(readings[0] / true - 1) > 0.2
    assert readings[1] == pytest.approx(true, rel=1e-4)


def test_load_adds_over_the_source_sidebands():
    phase = uniform(1024)
    p = quarter(phase)
    nf, parts = nf_dsb_estimate(phase, p, np.zeros(1024), SILENT, WHITE, load=S)
    p1 = abs(harmonic(phase, p, 1))
    assert 10 ** (nf / 10) == pytest.approx((np.mean(p**2) + 1) / (2 * p1**2), rel=1e-9)
    assert parts["load"] == S


def test_conversion_gain_against_the_voltage_at_rfin():
    phase = uniform(1024)
    transfer = 0.02 * quarter(phase) * np.exp(0.4j)
    # rfin rides on the phase; only its average is the voltage at the RF frequency
    rfin = 0.6 * np.exp(-0.3j) * (1 + 0.1 * np.cos(2 * phase))
    expected = 20 * np.log10((np.sqrt(2) / np.pi) * 0.02 * abs(500 - 80j) / 0.6)
    assert cg_db(phase, transfer, rfin, 500 - 80j) == pytest.approx(expected, abs=1e-4)
    assert cg_db(phase, transfer, 0.5 * rfin, 500 - 80j) == pytest.approx(expected + 20 * np.log10(2), abs=1e-4)
    shifted = 0.02 * quarter(phase - np.pi / 2)
    assert cg_db(phase, shifted, rfin, 500) == pytest.approx(cg_db(phase, transfer, rfin, 500), abs=1e-9)


@pytest.mark.parametrize("bad", ["harmonic", "rfin", "load"])
def test_no_conversion_is_no_gain(bad):
    phase = uniform(128)
    transfer, rfin, z = 0.02 * quarter(phase), np.full(128, 0.5), 500
    if bad == "harmonic":
        transfer = np.cos(2 * phase)
    elif bad == "rfin":
        rfin = np.cos(phase)
    else:
        z = 0
    with pytest.raises(MeasureError, match="no conversion"):
        cg_db(phase, transfer, rfin, z)


def test_conducting_fraction_of_known_switches():
    phase = uniform(128)
    assert conducting_fraction(phase, quarter(phase)) == pytest.approx(0.25)
    assert conducting_fraction(phase, -quarter(phase)) == pytest.approx(0.25)
    assert conducting_fraction(phase, half(phase)) == pytest.approx(0.5)
    assert conducting_fraction(phase, quarter(phase, np.pi / 8)) == pytest.approx(0.125)
    assert conducting_fraction(phase, steered(phase, 0.224) * np.exp(0.2j)) == pytest.approx(0.25)
    assert conducting_fraction(phase, np.tanh(8.7 * np.cos(phase))) == pytest.approx(0.5, abs=0.03)
    with pytest.raises(MeasureError, match="never conducts"):
        conducting_fraction(phase, np.zeros(128))


@pytest.mark.parametrize("width, passes", [(np.pi / 4, True), (np.pi / 2, False), (np.pi / 8, False),
                                           (0.3 * np.pi, False), (0.2 * np.pi, False)])
def test_conducting_check_refuses_either_side(width, passes):
    phase = uniform(128)
    fraction = conducting_fraction(phase, quarter(phase, width))
    if passes:
        assert check_conducting(fraction, bench.CONDUCTING, bench.CONDUCTING_TOLERANCE) == fraction
    else:
        with pytest.raises(MeasureError, match="not 25 %"):
            check_conducting(fraction, bench.CONDUCTING, bench.CONDUCTING_TOLERANCE)


def test_worst_of_the_channels_in_either_order():
    low = {"nf_dsb_db": 8.5, "cg_db": 15.7, "conducting": 0.26}
    high = {"nf_dsb_db": 9.1, "cg_db": 15.2, "conducting": 0.23}
    for figures in ({"i": low, "q": high}, {"i": high, "q": low}):
        assert worst(figures, 0.25) == {"nf_dsb_db": 9.1, "cg_db": 15.2, "conducting": 0.23}
    mixed = {"i": {"nf_dsb_db": 9.1, "cg_db": 15.7, "conducting": 0.24},
             "q": {"nf_dsb_db": 8.5, "cg_db": 15.2, "conducting": 0.27}}
    assert worst(mixed, 0.25) == {"nf_dsb_db": 9.1, "cg_db": 15.2, "conducting": 0.27}
    with pytest.raises(MeasureError):
        worst({}, 0.25)


@pytest.mark.parametrize("bad", ["length", "nan", "order", "span", "uneven", "harmonic", "negative", "dead",
                                 "frozen_low", "load"])
def test_unusable_inputs_fail(bad):
    phase = uniform(128)
    p, frozen, device, source, load = quarter(phase), np.full(128, S), dict(WHITE), dict(WHITE), 0.0
    if bad == "length":
        frozen = frozen[:-1]
    elif bad == "nan":
        p = p.copy()
        p[5] = np.nan
    elif bad == "order":
        phase = phase[::-1]
    elif bad == "span":
        phase = np.linspace(0, 2 * np.pi, 128)
    elif bad == "uneven":
        phase = np.sort(np.concatenate([uniform(64), np.pi / 2 + np.linspace(-0.2, 0.2, 64)]))
    elif bad == "harmonic":
        del device[5]
    elif bad == "negative":
        source[3] = -S
    elif bad == "dead":
        p = np.zeros(128)
    elif bad == "frozen_low":
        frozen = 0.5 * p**2 * S
    else:
        load = -S
    with pytest.raises(MeasureError):
        nf_dsb_estimate(phase, p, frozen, device, source, load)


def test_lo_level_from_its_parameter():
    assert bench.lo_dbm({}) == 0
    assert bench.lo_dbm({"SIGNOFF_LO_DBM": "-3"}) == -3
    assert bench.lo_emf_v(0) == pytest.approx(0.4472, abs=1e-4)
    assert bench.lo_emf_v(-3) == pytest.approx(0.3166, abs=1e-4)
    assert bench.lo_emf_v(3) == pytest.approx(0.6317, abs=1e-4)
    for text in ("", "minus3", "-3 dBm", "nan", "inf"):
        with pytest.raises(MeasureError, match="SIGNOFF_LO_DBM"):
            bench.lo_dbm({"SIGNOFF_LO_DBM": text})


def test_deck_sets_the_lo_and_holds_the_outputs():
    text = bench.deck("header.sp", "cells.sp", "top.sp", bench.LO_CM, bench.lo_emf_v(-3)).splitlines()
    first = bench.phases()[0]
    assert f"alter vloip dc = {bench.lo_emf_v(-3) * np.cos(first):.9e}" in text
    assert f"alter vloqn dc = {-bench.lo_emf_v(-3) * np.sin(first):.9e}" in text
    for name in ("ip", "in", "qp", "qn"):
        assert f"rh{name} h{name} hs{name} 1e12 noisy=0" in text
        assert text.index(f"alter vh{name} dc = $&level_{name}") < text.index(f"alter rh{name} = 1e-3")
    # the levels are read before the first frozen phase
    assert text.index("alter rhqn = 1e-3") < text.index(f"alter vloip dc = {bench.lo_emf_v(-3) * np.cos(first):.9e}")


STANDIN = """* stand-in for the mixer: both quads on one node pair, each node's current steered to the
* highest of four bases, behind a noiseless Gm, with band-limited input noise, quad noise at the
* I/Q crossings, a noisy R_L || C_L load and a gain that follows each output's DC level
.subckt amrova_mixer rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc vss
.param gm=40m gi=30m gq=20m vt=25.85m i0=1.2m level=2.11 knee=0.5

* noiseless terminations, the input off 50 ohm
rterm rfin vss 75 noisy=0
rtip loip vss 50 noisy=0
rtin loin vss 50 noisy=0
rtqp loqp vss 50 noisy=0
rtqn loqn vss 50 noisy=0

* steering weights
bwa wa vss v = exp(v(loip) / vt) / (exp(v(loip) / vt) + exp(v(loin) / vt) + exp(v(loqp) / vt) + exp(v(loqn) / vt))
bwb wb vss v = exp(v(loin) / vt) / (exp(v(loip) / vt) + exp(v(loin) / vt) + exp(v(loqp) / vt) + exp(v(loqn) / vt))
bwc wc vss v = exp(v(loqp) / vt) / (exp(v(loip) / vt) + exp(v(loin) / vt) + exp(v(loqp) / vt) + exp(v(loqn) / vt))
bwd wd vss v = exp(v(loqn) / vt) / (exp(v(loip) / vt) + exp(v(loin) / vt) + exp(v(loqp) / vt) + exp(v(loqn) / vt))

* node currents in amperes as volts, input noise 2.65 GHz wide on each node
rnp np vss 200
cnp np vss 0.3p
rnn nn vss 200
cnn nn vss 0.3p
bxp xp vss v = i0 + 0.5 * gm * v(rfin) + gi * v(np)
bxn xn vss v = i0 - 0.5 * gm * v(rfin) + gi * v(nn)

* quad noise
rqi qi vss 100
rqq qq vss 100
bci ci vss v = 0.5 * gq * v(qi) * 4 * (v(wa) + v(wb)) * (v(wc) + v(wd))
bcq cq vss v = 0.5 * gq * v(qq) * 4 * (v(wa) + v(wb)) * (v(wc) + v(wd))

* each output's DC level, far below every analysis
rdip bbip dip 1g noisy=0
rdin bbin din 1g noisy=0
rdqp bbqp dqp 1g noisy=0
rdqn bbqn dqn 1g noisy=0
cdip dip vss 1
cdin din vss 1
cdqp dqp vss 1
cdqn dqn vss 1

* quads
bip bbip vss i = (v(wa) * v(xp) + v(wb) * v(xn) + v(ci)) * (1 + (v(dip) - level) / knee)
bin bbin vss i = (v(wb) * v(xp) + v(wa) * v(xn) - v(ci)) * (1 + (v(din) - level) / knee)
bqp bbqp vss i = (v(wc) * v(xp) + v(wd) * v(xn) + v(cq)) * (1 + (v(dqp) - level) / knee)
bqn bbqn vss i = (v(wd) * v(xp) + v(wc) * v(xn) - v(cq)) * (1 + (v(dqn) - level) / knee)

* load
rlip vcc bbip 650
rlin vcc bbin 650
rlqp vcc bbqp 650
rlqn vcc bbqn 650
clip vcc bbip 12p
clin vcc bbin 12p
clqp vcc bbqp 12p
clqn vcc bbqn 12p
.ends amrova_mixer
"""
CONSTANTS = dict(gm=40e-3, gi=30e-3, gq=20e-3, i0=1.2e-3, r_load=650.0, c_load=13e-12, r_bb=10e3, rfin=75 / 125,
                 t=300.15)
INPUT_RC = (200.0, 0.3e-12)


def ideal_standin():
    # a steering 25 times sharper leaves the nearest phase to a crossing 4e-4 of the node current
    text = STANDIN.replace("vt=25.85m", "vt=1m").replace("gi=30m gq=20m", "gi=0 gq=0")
    for name in ("ip", "in", "qp", "qn"):
        text = text.replace(f"rl{name} vcc bb{name} 650\n", f"rl{name} vcc bb{name} 650 noisy=0\n")
    assert text.count("vt=1m") == 1 and text.count("650 noisy=0") == 4
    return text


def run_bench(folder, text=STANDIN, script="benches/mixer_noise.py", **environ):
    netlist = folder / "standin.sp"
    if text is not None:
        netlist.write_text(text)
    env = dict(os.environ, SIGNOFF_HEADER=str(CASES / "mixer_header.sp"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_LO_DBM", None)
    env.update(environ)
    done = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def standin_expected(ideal=False, dbm=0.0):
    """The estimate's own arithmetic on the stand-in's equations, by dense quadrature, and the exact NF."""
    c = CONSTANTS
    f = bench.F_LO_HZ
    amplitude = bench.lo_emf_v(dbm) / 2
    phase = uniform(1 << 16)
    a, b, _, _ = weights(phase, amplitude)
    a0, b0, _, _ = weights(np.zeros(1), amplitude)
    if ideal:
        a, b, a0, b0 = (quarter(phase) > 0).astype(float), (quarter(phase) < 0).astype(float), 1.0, 0.0
    p = (a - b) / (a0 - b0)
    swing = float(np.squeeze(a0 - b0))
    kt = BOLTZMANN * c["t"]
    source = 4 * BOLTZMANN * 290 * 50 * (swing * c["gm"] * c["rfin"]) ** 2
    r, cap = INPUT_RC
    gi = 0.0 if ideal else c["gi"] * swing
    load = 0.0 if ideal else 8 * kt / c["r_load"]
    quad = 0.0 if ideal else c["gq"] ** 2 * 4 * kt * 100 * crossings(phase, amplitude) ** 2

    def band(m):
        return gi**2 * 2 * 4 * kt * r / (1 + (2 * np.pi * m * f * r * cap) ** 2)

    coefficient = {m: np.mean(p * np.exp(-1j * m * phase)) for m in range(-301, 302, 2)}
    orders = (-5, -3, -1, 1, 3, 5)
    white = np.mean(p**2) - sum(abs(coefficient[m]) ** 2 for m in orders)
    device = {m: band(m) + load for m in (1, 3, 5)}
    total = (sum(abs(coefficient[m]) ** 2 * (device[abs(m)] + source) for m in orders)
             + white * (device[5] + source) + np.mean(quad) + load * (1 - np.mean(p**2)))
    exact = (sum(abs(value) ** 2 * (band(abs(m)) + source) for m, value in coefficient.items())
             + load + np.mean(quad))
    signal = (abs(coefficient[1]) ** 2 + abs(coefficient[-1]) ** 2) * source
    w = 2 * np.pi * bench.F_IF_HZ
    z = 1 / (1 / c["r_load"] + 2 / c["r_bb"] + 1j * w * c["c_load"] + 1 / (1j * w * bench.HOLD_H))
    cg = 20 * np.log10(abs(coefficient[-1]) * swing * c["gm"] * abs(z))
    return 10 * np.log10(total / signal), 10 * np.log10(exact / signal), cg


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixer_noise")
    done, figures = run_bench(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, done, figures


def test_bench_gives_the_standin_its_known_answer(standin_run):
    _, done, figures = standin_run
    estimate, exact, cg = standin_expected()
    assert set(figures) == {"nf_dsb_db", "cg_db", "conducting_pct"}
    assert figures["nf_dsb_db"] == pytest.approx(estimate, abs=2e-3)
    assert figures["cg_db"] == pytest.approx(cg, abs=2e-3)
    assert figures["conducting_pct"] == pytest.approx(25, abs=0.01)
    # the white remainder at 5 f_LO stands in for a band that still falls above it
    assert 0 < figures["nf_dsb_db"] - exact < 0.01
    assert "DSB NF estimate" in done.stderr
    # vcc less R_L times half of i0
    assert "outputs held at bbip 2.1100 V, bbin 2.1100 V, bbqp 2.1100 V, bbqn 2.1100 V" in done.stderr


def test_bench_reads_the_lo_level(tmp_path):
    done, figures = run_bench(tmp_path, SIGNOFF_LO_DBM="-3")
    assert done.returncode == 0, done.stdout + done.stderr
    estimate, _, cg = standin_expected(dbm=-3)
    assert estimate - standin_expected()[0] > 0.05
    assert figures["nf_dsb_db"] == pytest.approx(estimate, abs=2e-3)
    assert figures["cg_db"] == pytest.approx(cg, abs=2e-3)
    assert "LO -3 dBm" in done.stderr

    done, figures = run_bench(tmp_path, SIGNOFF_LO_DBM="low")
    assert done.returncode == 1 and not figures
    assert "SIGNOFF_LO_DBM" in done.stderr


def test_bench_gives_an_ideal_switch_pi_squared_over_8(tmp_path):
    done, figures = run_bench(tmp_path, ideal_standin())
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["nf_dsb_db"] == pytest.approx(PI2_OVER_8_DB, abs=2e-3)
    assert figures["cg_db"] == pytest.approx(standin_expected(ideal=True)[2], abs=2e-3)
    assert figures["conducting_pct"] == 25


def test_bench_refuses_a_50_percent_switch(tmp_path):
    done, figures = run_bench(tmp_path, (CASES / "mixer_standin.sp").read_text())
    assert done.returncode == 1 and not figures
    assert "not 25 %" in done.stderr


def test_bench_fails_on_a_broken_netlist(tmp_path):
    done, figures = run_bench(tmp_path, STANDIN.replace(".ends amrova_mixer", ""))
    assert done.returncode == 1 and not figures
    assert "mixer_noise:" in done.stderr


def test_bench_needs_the_quad_or_a_stand_in(tmp_path):
    done, figures = run_bench(tmp_path, STANDIN.replace("amrova_mixer", "other_mixer"))
    assert done.returncode == 1 and not figures
    assert "neither the mixer_quad cell nor an amrova_mixer" in done.stderr
    (tmp_path / "standin.sp").unlink()
    done, figures = run_bench(tmp_path, None)
    assert done.returncode == 1 and not figures
    assert "standin.sp" in done.stderr


def test_damaged_raw_files_fail(standin_run, tmp_path):
    folder, _, _ = standin_run
    for name in bench.RAWS:
        (tmp_path / f"{name}.raw").write_bytes((folder / f"{name}.raw").read_bytes())
    assert bench.estimate(tmp_path)["i"]["nf_dsb_db"] == pytest.approx(bench.estimate(folder)["i"]["nf_dsb_db"])

    readers = {"frozen_noise_i": lambda: bench.estimate(tmp_path), "frozen_ac": lambda: bench.estimate(tmp_path),
               "hold": lambda: read_levels(tmp_path / "hold.raw", ["v(bbip)"])}
    for name, read in readers.items():
        data = (folder / f"{name}.raw").read_bytes()
        target = tmp_path / f"{name}.raw"
        for damaged in (data[: len(data) - 5], data[: len(data) // 2],
                        data.replace(b"No. Points: 1", b"No. Points: 2", 1), data + data[: data.index(b"Binary:")]):
            target.write_bytes(damaged)
            with pytest.raises(MeasureError):
                read()
        target.unlink()
        with pytest.raises(MeasureError, match="missing"):
            read()
        target.write_bytes(data)


def test_held_levels_are_read_from_one_operating_point(standin_run):
    folder, _, _ = standin_run
    levels = read_levels(folder / "hold.raw", ["v(bbip)", "v(bbqn)"])
    assert levels == pytest.approx({"v(bbip)": 2.11, "v(bbqn)": 2.11}, abs=1e-6)
    with pytest.raises(MeasureError, match="single value"):
        read_levels(folder / "hold.raw", ["v(bbx)"])
    with pytest.raises(MeasureError, match="one operating point"):
        read_levels(folder / "load.raw", ["v(bbip)"])


def test_raw_readers_check_every_plot(standin_run):
    folder, _, _ = standin_run
    f = bench.F_LO_HZ
    path = folder / "full_noise_i.raw"
    density = read_noise(path, [f, 3 * f, 5 * f])
    assert density.shape == (3,) and np.all(density > 0)
    full = read_points(folder / "full_ac_i.raw", "v(iout_i)", [f, 3 * f, 5 * f])
    assert np.iscomplexobj(full) and np.all(np.abs(full) > 0)
    with pytest.raises(MeasureError, match="plots"):
        read_noise(path, [f, 3 * f])
    with pytest.raises(MeasureError, match="single point"):
        read_noise(path, [f, 2 * f, 5 * f])
    with pytest.raises(MeasureError, match="no vector"):
        read_points(folder / "frozen_ac.raw", "v(iout_x)", [f] * bench.PHASES)


def test_bench_refuses_an_lo_that_does_not_switch(tmp_path):
    # a DC-blocking capacitor between the LO pins and the steering leaves it frozen at one state
    blocked = STANDIN.replace("exp(v(lo", "exp(v(lb")
    blocks = [f"cb{pin} lo{pin} lb{pin} 2.4p\nrb{pin} lb{pin} vss 50" for pin in ("ip", "in", "qp", "qn")]
    blocked = blocked.replace(".ends amrova_mixer", "\n".join(blocks) + "\n.ends amrova_mixer")
    assert blocked.count("exp(v(lb") == 20
    done, figures = run_bench(tmp_path, blocked)
    assert done.returncode == 1 and not figures
    assert "does not switch the quad" in done.stderr


QUAD = """.subckt mixer_quad x_p x_n lop lon bbp bbn lo_cm vcc vss
XQSW1A bbp lo_base_p x_p vss npn13G2 Nx=1
XCLOP lop lo_base_p cap_cmim w=40u l=40u m=1
XCLON lo_base_n lon cap_cmim w=40u l=40u m=1
XRTP lo_base_p lo_cm vss rppd w=6u l=0.88u m=1 b=0
XRLP vcc bbp vss rppd w=4u l=11.3u m=1 b=0
XCLP bbp vcc cap_cmim w=86u l=86u m=1
XCLN vcc bbn cap_cmim w=20u l=10u m=1
XCX x_p vss cap_cmim w=10u l=10u m=1
.ends
.subckt other a b
XC lop b cap_cmim w=40u l=40u m=1
.ends
"""


def test_frozen_quad_shorts_the_lo_capacitors_and_idealises_the_load():
    frozen = bench.frozen_quad(QUAD).lower().splitlines()
    assert "rclop_short lop lo_base_p 1e-3" in frozen
    assert "rclon_short lo_base_n lon 1e-3" in frozen
    assert "cclp_ideal bbp vcc 1.109400e-11" in frozen
    assert "ccln_ideal vcc bbn 3.000000e-13" in frozen
    assert "xrlp vcc bbp vss rppd w=4u l=11.3u m=1 b=0" in frozen
    assert "xcx x_p vss cap_cmim w=10u l=10u m=1" in frozen
    assert not any(line.startswith("xc ") or line.startswith(".subckt other") for line in frozen)


@pytest.mark.parametrize("broken", [("XCLN vcc bbn", "XCLN vss bbn"), ("XCLOP lop", "XCLOP lo_cm"),
                                    ("w=86u l=86u", "w=86u"), (".subckt mixer_quad", ".subckt gilbert")])
def test_frozen_quad_needs_all_four_capacitors(broken):
    with pytest.raises(MeasureError):
        bench.frozen_quad(QUAD.replace(*broken))

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError
from amrova.mixer_noise import BOLTZMANN, cg_qs_db, harmonic, nf_dsb_estimate, read_noise, read_points

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
S = 1e-22
WHITE = {1: S, 3: S, 5: S}
SILENT = {1: 0.0, 3: 0.0, 5: 0.0}
PI2_OVER_8_DB = 10 * np.log10(np.pi**2 / 8)

spec = importlib.util.spec_from_file_location("mixer_noise_bench", ROOT / "benches" / "mixer_noise.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def uniform(count):
    return 2 * np.pi * (np.arange(count) + 0.5) / count


def switch(phase, steepness):
    """A bipolar quad's switching function, normalised to its fully switched value."""
    return np.tanh(steepness * np.cos(phase)) / np.tanh(steepness)


def exact_white_nf_db(steepness, device=0.0, quad=0.0, count=1 << 16):
    """NF of a switch with white source and device noise and a quad noise quad * sech^4, by dense quadrature."""
    phase = uniform(count)
    p = switch(phase, steepness)
    p1 = np.mean(p * np.exp(-1j * phase))
    extra = quad * np.mean(np.cosh(steepness * np.cos(phase)) ** -4)
    return 10 * np.log10((np.mean(p**2) * (S + device) + extra) / (2 * abs(p1) ** 2 * S))


@pytest.mark.parametrize("count, tolerance", [(128, 2e-3), (1024, 2e-5)])
def test_ideal_switch_with_white_source_is_pi_squared_over_8(count, tolerance):
    phase = uniform(count)
    nf, parts = nf_dsb_estimate(phase, np.sign(np.cos(phase)), np.zeros(count), SILENT, WHITE)
    assert nf == pytest.approx(PI2_OVER_8_DB, abs=tolerance)
    assert parts["devices"] == parts["quad"] == parts["load"] == 0


def test_ideal_band_pass_ahead_of_the_switch_is_0_db():
    phase = uniform(128)
    nf, _ = nf_dsb_estimate(phase, np.sign(np.cos(phase)), np.zeros(128), SILENT, {1: S, 3: 0.0, 5: 0.0})
    assert nf == pytest.approx(0, abs=1e-12)


def test_each_harmonic_reading_has_its_place():
    # a pass band to 3 f_LO adds the third harmonic's 1/9 and nothing of the white part
    phase = uniform(1024)
    nf, _ = nf_dsb_estimate(phase, np.sign(np.cos(phase)), np.zeros(1024), SILENT, {1: S, 3: S, 5: 0.0})
    assert nf == pytest.approx(10 * np.log10(10 / 9), abs=1e-4)
    # the harmonics alone, without the white part, are the 0.61 dB that the method must not give
    nf, _ = nf_dsb_estimate(phase, np.sign(np.cos(phase)), np.zeros(1024), SILENT, WHITE)
    assert nf - 10 * np.log10(1 + 1 / 9 + 1 / 25) > 0.29


def test_device_noise_counts_like_the_source():
    phase = uniform(128)
    p = np.sign(np.cos(phase))
    nf, parts = nf_dsb_estimate(phase, p, p**2 * S, WHITE, WHITE)
    assert nf == pytest.approx(PI2_OVER_8_DB + 10 * np.log10(2), abs=2e-3)
    assert parts["devices"] == pytest.approx(parts["source"])
    assert parts["quad"] == pytest.approx(0, abs=1e-9 * S)


def test_smooth_switch_and_quad_noise_at_the_crossings():
    # 0.447 V of differential LO on a bipolar pair: crossings about +-0.12 rad wide
    steepness, quad = 0.447 / (2 * 0.02585), 3 * S
    phase = uniform(128)
    p = switch(phase, steepness)
    frozen = p**2 * S + quad * np.cosh(steepness * np.cos(phase)) ** -4
    nf, parts = nf_dsb_estimate(phase, p, frozen, WHITE, WHITE)
    assert nf == pytest.approx(exact_white_nf_db(steepness, device=S, quad=quad), abs=1e-6)
    assert parts["quad"] > 0


def test_too_few_phases_misread_the_quad():
    # 32 phases step 0.2 rad across crossings 0.12 rad wide (review M4)
    steepness, quad = 0.447 / (2 * 0.02585), 3 * S
    readings = []
    for count in (32, 128):
        phase = uniform(count)
        p = switch(phase, steepness)
        frozen = quad * np.cosh(steepness * np.cos(phase)) ** -4
        readings.append(nf_dsb_estimate(phase, p, frozen, SILENT, WHITE)[1]["quad"])
    true = quad * np.mean(np.cosh(steepness * np.cos(uniform(1 << 16))) ** -4)
    assert abs(readings[0] / true - 1) > 0.2
    assert readings[1] == pytest.approx(true, rel=1e-5)


def test_load_adds_over_the_source_sidebands():
    phase = uniform(1024)
    p = np.sign(np.cos(phase))
    nf, parts = nf_dsb_estimate(phase, p, np.zeros(1024), SILENT, WHITE, load=S)
    p1 = abs(harmonic(phase, p, 1))
    assert 10 ** (nf / 10) == pytest.approx((np.mean(p**2) + 1) / (2 * p1**2), rel=1e-9)
    assert parts["load"] == S


def test_conversion_gain_of_an_ideal_switch():
    phase = uniform(1024)
    transfer = 0.02 * np.sign(np.cos(phase)) * np.exp(0.4j)
    assert cg_qs_db(phase, transfer, 500 - 80j) == pytest.approx(
        20 * np.log10(2 * (2 / np.pi) * 0.02 * abs(500 - 80j)), abs=1e-4)
    shifted = 0.02 * np.sign(np.cos(phase - np.pi / 2))
    assert cg_qs_db(phase, shifted, 500) == pytest.approx(cg_qs_db(phase, transfer, 500), abs=1e-9)


@pytest.mark.parametrize("bad", ["length", "nan", "order", "span", "uneven", "harmonic", "negative", "dead",
                                 "frozen_low", "load"])
def test_unusable_inputs_fail(bad):
    phase = uniform(128)
    p, frozen, device, source, load = np.sign(np.cos(phase)), np.full(128, S), dict(WHITE), dict(WHITE), 0.0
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


def test_no_fundamental_is_no_gain():
    phase = uniform(128)
    with pytest.raises(MeasureError, match="no conversion"):
        cg_qs_db(phase, np.cos(2 * phase), 500)


STANDIN = dict(gm=40e-3, gi=30e-3, gq=20e-3, vt=25.85e-3, r_load=650.0, c_load=13e-12, r_bb=10e3, t=300.15)
INPUT_RC = (200.0, 0.3e-12)


def run_bench(folder, netlist=CASES / "mixer_standin.sp"):
    env = dict(os.environ, SIGNOFF_HEADER=str(CASES / "mixer_header.sp"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "benches/mixer_noise.py"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def standin_expected(ideal=False):
    """The estimate's own arithmetic on the stand-in's equations, by dense quadrature, and the exact NF."""
    c = STANDIN
    f = bench.F_LO_HZ
    steepness = bench.LO_EMF_V / (2 * c["vt"])
    phase = uniform(1 << 16)
    x = steepness * np.cos(phase)
    p = np.sign(x) if ideal else np.tanh(x) / np.tanh(steepness)
    full = c["gm"] / 2 * (1.0 if ideal else np.tanh(steepness))
    kt = BOLTZMANN * c["t"]
    source = 4 * BOLTZMANN * 290 * 50 * full**2
    r, cap = INPUT_RC
    gi = 0.0 if ideal else c["gi"] * np.tanh(steepness)
    load = 0.0 if ideal else 8 * kt / c["r_load"]
    quad = 0.0 if ideal else c["gq"] ** 2 * 4 * kt * 100 * np.cosh(x) ** -4

    def band(m):
        return gi**2 * 4 * kt * r / (1 + (2 * np.pi * m * f * r * cap) ** 2)

    coefficient = {m: np.mean(p * np.exp(-1j * m * phase)) for m in range(-301, 302, 2)}
    orders = (-5, -3, -1, 1, 3, 5)
    white = np.mean(p**2) - sum(abs(coefficient[m]) ** 2 for m in orders)
    device = {m: band(m) + load for m in (1, 3, 5)}
    total = (sum(abs(coefficient[m]) ** 2 * (device[abs(m)] + source) for m in orders)
             + white * (device[5] + source) + np.mean(quad) + load * (1 - np.mean(p**2)))
    exact = (sum(abs(a) ** 2 * (band(abs(m)) + source) for m, a in coefficient.items())
             + load + np.mean(quad))
    signal = (abs(coefficient[1]) ** 2 + abs(coefficient[-1]) ** 2) * source
    z = 1 / (1 / c["r_load"] + 2 / c["r_bb"] + 2j * np.pi * bench.F_IF_HZ * c["c_load"])
    cg = 20 * np.log10(2 * abs(coefficient[-1]) * full * abs(z))
    return 10 * np.log10(total / signal), 10 * np.log10(exact / signal), cg


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixer_noise")
    done, figures = run_bench(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, done, figures


def test_bench_gives_the_standin_its_known_answer(standin_run):
    _, done, figures = standin_run
    assert ".param gm=40m gi=30m gq=20m vt=25.85m" in (CASES / "mixer_standin.sp").read_text()
    estimate, exact, cg = standin_expected()
    assert set(figures) == {"nf_dsb_db", "cg_qs_db"}
    assert figures["nf_dsb_db"] == pytest.approx(estimate, abs=2e-3)
    assert figures["cg_qs_db"] == pytest.approx(cg, abs=2e-3)
    # the white remainder at 5 f_LO stands in for a band that still falls above it
    assert 0 < figures["nf_dsb_db"] - exact < 0.01
    assert "DSB NF estimate" in done.stderr


def test_bench_gives_an_ideal_switch_pi_squared_over_8(tmp_path):
    text = (CASES / "mixer_standin.sp").read_text()
    ideal = (text.replace("tanh(", "sgn(").replace("gi=30m gq=20m", "gi=0 gq=0")
             .replace(" 650\n", " 650 noisy=0\n"))
    assert ideal.count("sgn(") == 4 and ideal.count("noisy=0\n") == 9
    (tmp_path / "ideal.sp").write_text(ideal)
    done, figures = run_bench(tmp_path, tmp_path / "ideal.sp")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["nf_dsb_db"] == pytest.approx(PI2_OVER_8_DB, abs=2e-3)
    assert figures["cg_qs_db"] == pytest.approx(standin_expected(ideal=True)[2], abs=2e-3)


def test_bench_fails_on_a_broken_netlist(tmp_path):
    broken = (CASES / "mixer_standin.sp").read_text().replace(".ends amrova_mixer", "")
    (tmp_path / "broken.sp").write_text(broken)
    done, figures = run_bench(tmp_path, tmp_path / "broken.sp")
    assert done.returncode == 1 and not figures
    assert "mixer_noise:" in done.stderr


def test_damaged_raw_files_fail(standin_run, tmp_path):
    folder, _, _ = standin_run
    for name in bench.RAWS:
        (tmp_path / f"{name}.raw").write_bytes((folder / f"{name}.raw").read_bytes())
    assert bench.estimate(tmp_path)["i"][0] == pytest.approx(bench.estimate(folder)["i"][0])

    data = (folder / "frozen_noise_i.raw").read_bytes()
    target = tmp_path / "frozen_noise_i.raw"
    for damaged in (data[: len(data) - 5], data[: len(data) // 2], data.replace(b"No. Points: 1", b"No. Points: 2", 1),
                    data + data[: data.index(b"Binary:")]):
        target.write_bytes(damaged)
        with pytest.raises(MeasureError):
            bench.estimate(tmp_path)
    target.unlink()
    with pytest.raises(MeasureError, match="missing"):
        bench.estimate(tmp_path)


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
    # a DC-blocking capacitor between the LO pins and the quad leaves it frozen at one state
    blocked = (CASES / "mixer_standin.sp").read_text().replace("(v(loip) - v(loin))", "(v(lbip) - v(lbin))")
    blocked = blocked.replace(".ends amrova_mixer", "cbip loip lbip 2.4p\ncbin loin lbin 2.4p\n"
                              "rbip lbip vss 50\nrbin lbin vss 50\n.ends amrova_mixer")
    (tmp_path / "blocked.sp").write_text(blocked)
    done, figures = run_bench(tmp_path, tmp_path / "blocked.sp")
    assert done.returncode == 1 and not figures
    assert "does not switch the quad" in done.stderr


GILBERT = """.subckt gilbert e_p e_n lop lon bbp bbn v_cb lo_cm vcc vss
XCLOP lop lo_base_p cap_cmim w=40u l=40u m=1
XCLON lon lo_base_n cap_cmim w=40u l=40u m=1
XRLP vcc bbp rppd w=4u l=11.3u m=1 b=0
XCLP bbp vcc cap_cmim w=86u l=86u m=1
XCLN bbn vcc cap_cmim w=20u l=10u m=1
.ends
.subckt other a b
XC a b cap_cmim w=40u l=40u m=1
.ends
"""


def test_frozen_gilbert_shorts_the_lo_capacitors_and_idealises_the_load():
    frozen = bench.frozen_gilbert(GILBERT).lower().splitlines()
    assert "rclop_short lop lo_base_p 1e-3" in frozen
    assert "rclon_short lon lo_base_n 1e-3" in frozen
    assert "cclp_ideal bbp vcc 1.109400e-11" in frozen
    assert "ccln_ideal bbn vcc 3.000000e-13" in frozen
    assert "xrlp vcc bbp rppd w=4u l=11.3u m=1 b=0" in frozen
    assert not any(line.startswith("xc ") or line.startswith(".subckt other") for line in frozen)


def test_frozen_gilbert_needs_all_four_capacitors():
    with pytest.raises(MeasureError):
        bench.frozen_gilbert(GILBERT.replace("XCLN bbn vcc", "XCLN bbn vss"))

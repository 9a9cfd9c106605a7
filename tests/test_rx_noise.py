import importlib.util
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError
from amrova.rx_noise import at_point, available_gain, cascade_nf_db, transducer_gain

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("rx_noise_bench", ROOT / "benches" / "rx_noise.py")
mixer_cases = load("mixer_noise_cases", ROOT / "tests" / "test_mixer_noise.py")


def series_resistor(r, z0=50.0):
    return np.array([[r / (r + 2 * z0), 2 * z0 / (r + 2 * z0)], [2 * z0 / (r + 2 * z0), r / (r + 2 * z0)]])


def test_series_resistor_passes_its_divider():
    # a 50 ohm source through 50 ohm leaves half its available power, a 100 ohm source two thirds
    assert available_gain(series_resistor(50.0)) == pytest.approx(0.5, rel=1e-12)
    assert available_gain(series_resistor(50.0), gamma_s=1 / 3) == pytest.approx(2 / 3, rel=1e-12)
    assert transducer_gain(series_resistor(50.0)) == pytest.approx(4 / 9, rel=1e-12)


def test_available_gain_reads_s21_and_s22_from_a_50_ohm_source():
    forward = np.array([[0.0, 0.1], [10.0, 0.6]])
    assert available_gain(forward) == pytest.approx(100 / 0.64, rel=1e-12)
    assert available_gain(forward.T) == pytest.approx(0.01 / (1 - 0.36), rel=1e-12)

    # S11 and S22 swapped: S11 does not count from a matched source, S22 does
    output = np.array([[0.0, 0.0], [10.0, 0.6]])
    swapped = np.array([[0.6, 0.0], [10.0, 0.0]])
    assert available_gain(output) == pytest.approx(156.25, rel=1e-12)
    assert available_gain(swapped) == pytest.approx(100.0, rel=1e-12)


def test_available_gain_from_a_mismatched_source():
    # gamma_out = 0.2 + 0.1 * 10 * 0.5 = 0.7
    s = np.array([[0.0, 0.1], [10.0, 0.2]])
    assert available_gain(s, gamma_s=0.5) == pytest.approx(100 * 0.75 / 0.51, rel=1e-12)

    # a unilateral two-port from its input's conjugate has the largest unilateral gain
    s = np.array([[0.3 + 0.4j, 0.0], [4.0 - 3.0j, 0.5j]])
    best = 25 / ((1 - 0.25) * (1 - 0.25))
    assert available_gain(s, gamma_s=0.3 - 0.4j) == pytest.approx(best, rel=1e-12)
    assert available_gain(s, gamma_s=0.3 + 0.4j) < best


@pytest.mark.parametrize("s, gamma_s", [
    (np.array([[0.0, 0.0], [10.0, 1.0]]), 0.0),
    (np.array([[0.0, 0.0], [10.0, 1.2j]]), 0.0),
    (np.array([[0.0, 0.5], [10.0, 0.5]]), 0.5),
    (np.array([[0.0, 0.0], [10.0, 0.5]]), 1.0),
    (np.array([[0.0, 0.0], [0.0, 0.5]]), 0.0),
    (np.array([[0.0, 0.0], [np.nan, 0.5]]), 0.0),
    (np.array([10.0, 0.5]), 0.0),
])
def test_available_gain_refuses_what_has_none(s, gamma_s):
    with pytest.raises(MeasureError):
        available_gain(s, gamma_s=gamma_s)


def test_friis_on_known_numbers():
    # F = 2 + (11 - 1) / 10 = 3
    nf = cascade_nf_db(10 * np.log10(2), 10.0, 10 * np.log10(11))
    assert nf == pytest.approx(10 * np.log10(3), abs=1e-12)
    assert cascade_nf_db(10 * np.log10(2), 20.0, 10 * np.log10(11)) == pytest.approx(10 * np.log10(2.5), abs=1e-12)

    # the stages taken the other way round
    assert cascade_nf_db(10 * np.log10(11), 10.0, 10 * np.log10(2)) == pytest.approx(10 * np.log10(11.1), abs=1e-12)

    # a lossless first stage leaves the second stage's figure
    assert cascade_nf_db(0.0, 1.0, 7.0) == pytest.approx(7.0, abs=1e-12)


@pytest.mark.parametrize("args", [(-0.1, 10.0, 8.0), (2.0, 10.0, -0.1), (2.0, 0.0, 8.0), (2.0, -10.0, 8.0),
                                  (np.nan, 10.0, 8.0), (2.0, np.inf, 8.0)])
def test_friis_refuses_impossible_stages(args):
    with pytest.raises(MeasureError):
        cascade_nf_db(*args)


def test_point_is_taken_at_f0_itself():
    f = np.array([5.89e9, 5.9e9, 5.91e9])
    assert at_point(f, np.array([1, 2, 3]), 5.9e9) == 2
    assert at_point(np.array([5.9e9, 5.89e9, 5.91e9]), np.array([7, 8, 9]), 5.9e9) == 7
    with pytest.raises(MeasureError):
        at_point(np.array([5.89e9, 5.91e9]), np.array([1, 3]), 5.9e9)
    with pytest.raises(MeasureError):
        at_point(np.array([5.9e9, 5.9e9]), np.array([1, 3]), 5.9e9)


def test_decks_hold_the_package():
    sp, noise = bench.lna_decks("header.sp", "cells.sp", "top.sp")
    for deck in (sp, noise):
        lines = deck.splitlines()
        assert "lground vss 0 100p" in lines and "lsupply supply vcc 1n" in lines
        assert "vsupply supply 0 dc {vdd}" in lines
    assert ".options sparse" in noise.splitlines() and ".options sparse" not in sp
    assert "xdut p1 p2 vcc vss amrova" in sp and "xdut rfin rfout vcc vss amrova" in noise


# a unilateral LNA with a matched noisy input resistor and a VCCS into a noisy 150 ohm output. Its
# currents return to node 0 itself, so that the package's 100 pH leaves the known answer alone.
GM = 40e-3
R_OUT = 150.0
LNA_STANDIN = f"""* stand-in for the LNA, the IP's ports
.subckt amrova rfin rfout vcc vss
rin rfin 0 50
gout 0 rfout rfin 0 {GM}
rout rfout 0 {R_OUT}
.ends amrova
"""


def lna_expected(t=300.15):
    """NF (dB) of the stand-in LNA from a 50 ohm source at 290 K, and its available gain."""
    load = R_OUT * 50 / (R_OUT + 50)
    gain = GM * load / 2

    # densities in 4kT, rin's across 25 ohm and half the EMF at rfin, then rout's across the load
    input_referred = 25**2 / 50 / 0.5**2 + load**2 / R_OUT / gain**2
    nf = 10 * np.log10(1 + input_referred * t / (50 * 290))
    available = GM**2 * R_OUT * 50 / 4
    return nf, available


def run_bench(folder, text, **environ):
    return mixer_cases.run_bench(folder, text, script="benches/rx_noise.py", **environ)


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx_noise")
    done, figures = run_bench(folder, LNA_STANDIN + mixer_cases.STANDIN)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, done, figures


def test_stand_in_lna_by_hand():
    nf, available = lna_expected()
    # 1 + (50 + 16.67) / 50 * 300.15 / 290
    assert nf == pytest.approx(10 * np.log10(2.38), abs=1e-4)
    assert available == pytest.approx(3.0, rel=1e-12)


def test_bench_gives_the_stand_ins_their_known_answer(standin_run):
    _, done, figures = standin_run
    nf_lna, available = lna_expected()
    nf_mixer = mixer_cases.standin_expected()[0]
    assert set(figures) == {"nf_db", "lna_nf_db", "lna_ga_db", "lna_s22_db", "mixer_nf_db"}
    assert figures["lna_nf_db"] == pytest.approx(nf_lna, abs=1e-3)
    assert figures["lna_ga_db"] == pytest.approx(10 * np.log10(available), abs=1e-3)
    assert figures["lna_s22_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert figures["mixer_nf_db"] == pytest.approx(nf_mixer, abs=2e-3)
    assert figures["nf_db"] == pytest.approx(cascade_nf_db(nf_lna, available, nf_mixer), abs=2e-3)
    # twice the gain, or |S21|^2 in its place, lies well outside the tolerance
    assert abs(figures["nf_db"] - cascade_nf_db(nf_lna, 2 * available, nf_mixer)) > 0.1
    assert abs(figures["nf_db"] - cascade_nf_db(nf_lna, 2.25, nf_mixer)) > 0.1
    assert "LO 0 dBm" in done.stderr


def test_bench_reads_the_lo_level(tmp_path):
    done, figures = run_bench(tmp_path, LNA_STANDIN + mixer_cases.STANDIN, SIGNOFF_LO_DBM="-3")
    assert done.returncode == 0, done.stdout + done.stderr
    nf_lna, available = lna_expected()
    nf_mixer = mixer_cases.standin_expected(dbm=-3)[0]
    assert figures["mixer_nf_db"] == pytest.approx(nf_mixer, abs=2e-3)
    assert figures["nf_db"] == pytest.approx(cascade_nf_db(nf_lna, available, nf_mixer), abs=2e-3)
    assert "LO -3 dBm" in done.stderr


@pytest.mark.parametrize("text, message", [
    (LNA_STANDIN.replace(".ends amrova", "") + mixer_cases.STANDIN, "rx_noise:"),
    (mixer_cases.STANDIN, "rx_noise:"),
    (LNA_STANDIN + mixer_cases.STANDIN.replace("amrova_mixer", "other_mixer"), "neither the mixer_quad"),
    (LNA_STANDIN + (CASES / "mixer_standin.sp").read_text(), "not 25 %"),
    (None, "standin.sp"),
])
def test_bench_fails_without_both_stages(tmp_path, text, message):
    done, figures = run_bench(tmp_path, text)
    assert done.returncode == 1 and not figures
    assert message in done.stderr


def test_damaged_raw_files_fail(standin_run, tmp_path):
    folder, _, _ = standin_run
    for name in ("lna_sp", "lna_noise"):
        (tmp_path / f"{name}.raw").write_bytes((folder / f"{name}.raw").read_bytes())
    s, nf = bench.lna_figures(tmp_path)
    assert nf == pytest.approx(lna_expected()[0], abs=1e-3)
    assert abs(s[1, 0]) == pytest.approx(1.5, rel=1e-4) and abs(s[0, 1]) < 1e-9

    for name in ("lna_sp", "lna_noise"):
        data = (folder / f"{name}.raw").read_bytes()
        target = tmp_path / f"{name}.raw"
        for damaged in (data[: len(data) - 5], data[: len(data) // 2], data.replace(b"No. Points: 3", b"No. Points: 4", 1),
                        b"", data.replace(b"Variables:", b"Varia bles:", 1)):
            target.write_bytes(damaged)
            with pytest.raises(MeasureError):
                bench.lna_figures(tmp_path)
        target.unlink()
        with pytest.raises(MeasureError, match="missing"):
            bench.lna_figures(tmp_path)
        target.write_bytes(data)

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError, model
from amrova.noise import nf_db
from amrova.sp import load_sparams

sys.path.insert(0, str(Path(__file__).parent.parent / "model"))
import fit_cubic  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
OSDI = ROOT / "build" / "model" / "amrova_lna.osdi"
COILS = {"lb_l": 2.0e-9, "le_l": 60e-12, "l_strap": 20e-12, "l_return": 15e-12, "lc_l": 2.5e-9, "lc_rs": 5.0}
KNOWN = dict(COILS, r_in=42.0, c_in=0.35e-12, g1=0.15, r_out=90.0, c_out=0.2e-12, c_o=1.5e-12)
PADS = {"c_pad": 50e-15, "g_pad": 1e-4, "c_plate": 37e-15, "r_sub": 1562.5}
NOISE = {"s_v": 2e-19, "s_i": 5e-23}
F = np.linspace(5.5e9, 6.3e9, 33)


def run_case(deck, folder, extra=()):
    for name in (deck, *extra):
        shutil.copy(CASES / name if not Path(name).is_absolute() else name, folder)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def compiled(folder):
    # the model is built by make; a missing build is a failure, not a skip
    assert OSDI.exists(), f"{OSDI} is missing: make model"
    shutil.copy(OSDI, folder)


def noise_of(p):
    return {rs: model.nf_db(p, rs) for rs in (50, 100)}


def assert_recovered(p, known, rel=1e-6):
    for key, value in known.items():
        assert p[key] == pytest.approx(value, rel=rel, abs=0), key


def test_read_params_of_the_case():
    assert model.coils(model.read_params(CASES / "model_twoport_params.sp")) == pytest.approx(COILS)


def test_characterise_recovers_the_equations():
    p = dict(KNOWN, **NOISE)
    found = model.characterise(F, model.s_matrix(p, F), noise_of(p), COILS)
    assert_recovered(found, dict(KNOWN, **NOISE))


def test_characterise_recovers_a_spice_two_port(tmp_path):
    run_case("model_twoport.cir", tmp_path, ["model_twoport_params.sp"])
    f, s = load_sparams(tmp_path / "model_twoport.raw")
    found = model.characterise(f, s, noise_of(dict(KNOWN, **NOISE)), COILS)
    assert_recovered(found, KNOWN, rel=1e-4)


def test_characterise_refuses_swapped_ports():
    s = model.s_matrix(KNOWN, F)
    with pytest.raises(MeasureError, match="swapped"):
        model.characterise(F, s[:, ::-1, ::-1], noise_of(dict(KNOWN, **NOISE)), COILS)


@pytest.mark.parametrize("how", ["nan", "short", "order", "no_f0"])
def test_characterise_refuses_bad_data(how):
    f, s = F.copy(), model.s_matrix(KNOWN, F)
    if how == "nan":
        s[3, 1, 1] = np.nan
    elif how == "short":
        s = s[:-1]
    elif how == "order":
        f = f[::-1]
    else:
        f = f + 3e6
    with pytest.raises(MeasureError):
        model.characterise(f, s, noise_of(dict(KNOWN, **NOISE)), COILS)


def test_input_too_inductive_for_the_coils_fails():
    # a loop that needs more inductance than the coils give has no positive c_in
    s = model.s_matrix(dict(KNOWN, c_in=10e-12), F)
    with pytest.raises(MeasureError, match="resonate"):
        model.characterise(F, s, noise_of(dict(KNOWN, **NOISE)), dict(COILS, lb_l=0.5e-9))


def test_noise_sources_known_and_in_either_order():
    p = dict(KNOWN, **NOISE)
    nf = noise_of(p)
    assert nf[50] != pytest.approx(nf[100])
    assert model.noise_sources(nf) == pytest.approx(NOISE)
    assert model.noise_sources(dict(reversed(list(nf.items())))) == pytest.approx(NOISE)


@pytest.mark.parametrize("noise", [{50: 1.5}, {50: 2.0, 100: 0.2}, {50: float("nan"), 100: 1.0}, {0: 1.0, 50: 1.0}])
def test_noise_sources_refuse_unusable_figures(noise):
    with pytest.raises(MeasureError):
        model.noise_sources(noise)


def test_compiled_model_matches_its_equations(tmp_path):
    compiled(tmp_path)
    run_case("model_sp.cir", tmp_path)
    f, s = load_sparams(tmp_path / "model_sp.raw")
    expected = model.s_matrix(dict(KNOWN, **PADS), f)
    assert np.allclose(s, expected, rtol=1e-6, atol=1e-9)
    assert 20 * np.log10(abs(s[16, 1, 0])) > 10


def test_pads_are_a_shunt_at_each_port():
    bare, padded = model.s_matrix(KNOWN, F), model.s_matrix(dict(KNOWN, **PADS), F)
    z0 = 50.0
    w = 2 * np.pi * F
    # the junctions and the resistor, beside the plate in series with the substrate
    y_pad = PADS["g_pad"] + 1j * w * PADS["c_pad"] + 1 / (PADS["r_sub"] + 1 / (1j * w * PADS["c_plate"]))
    assert np.allclose(model.pad_admittance(PADS, F), y_pad, rtol=1e-12)
    z_in = z0 * (1 + bare[:, 0, 0]) / (1 - bare[:, 0, 0])
    z_shunted = 1 / (1 / z_in + y_pad)
    assert np.allclose(padded[:, 0, 0], (z_shunted - z0) / (z_shunted + z0), rtol=1e-9)
    assert np.all(np.abs(padded[:, 1, 0]) < np.abs(bare[:, 1, 0]))
    assert np.allclose(padded[:, 0, 1], 0)


def padded_nf_db(p, rs, f=5.9e9, t_pad=300.15, t0=290.0):
    """NF of the model with its pads: the input pad's noise beside s_i, the output pad's through the load."""
    k = 1.380649e-23
    w = 2 * np.pi * f
    y_pad = p["g_pad"] + 1j * w * p["c_pad"] + 1 / (p["r_sub"] + 1 / (1j * w * p["c_plate"]))
    # a passive shunt at one temperature: its noise current is 4 k T Re(Y)
    i_pad = 4 * k * t_pad * y_pad.real

    # the input's sources as one EMF in series with the source
    emf_in = rs**2 * (i_pad + p["s_i"] + abs(1 / rs + y_pad) ** 2 * p["s_v"])

    # the output pad's current through the node's impedance, over the gain from the EMF
    v_out_per_emf = model.s_matrix(p, [f], z0=rs)[0, 1, 0] / 2 if rs == 50 else None
    z_core = model.z_out(p, f)
    z_node = 1 / (1 / 50 + y_pad + 1 / z_core)
    emf_out = i_pad * abs(z_node) ** 2 / abs(v_out_per_emf) ** 2
    return 10 * math.log10(1 + (emf_in + emf_out) / (4 * k * t0 * rs))


def test_compiled_model_noise_figure(tmp_path):
    compiled(tmp_path)
    run_case("model_noise.cir", tmp_path)
    p = dict(KNOWN, **NOISE, **PADS)
    assert nf_db(tmp_path / "model_noise_50.raw", rs=50) == pytest.approx(padded_nf_db(p, 50), abs=1e-3)
    assert padded_nf_db(p, 50) > model.nf_db(p, 50) + 0.01
    assert model.nf_db(p, 50) == pytest.approx(10 * math.log10(1 + (2e-19 + 5e-23 * 2500) / (4 * 1.380649e-23 * 290 * 50)))


def cubic_points(a3_a1, powers):
    # gain of the fundamental of i = a1 A + a3 A^3: a1 + 3/4 a3 A^2
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(powers) / 10))
    return list(zip(powers, 20 * np.log10(3.0 * (1 + 0.75 * a3_a1 * amplitude**2))))


def test_compression_fit_recovers_a_cubic():
    powers = np.arange(-40.0, -9.0, 2.0)
    points = cubic_points(-11.0, powers)
    assert model.compression_fit(points) == pytest.approx(-11.0, rel=1e-9)
    assert model.compression_fit(points[::-1]) == pytest.approx(-11.0, rel=1e-9)
    # a second cubic four times as strong is not mistaken for the first
    assert model.compression_fit(cubic_points(-44.0, powers[powers < -18])) == pytest.approx(-44.0, rel=1e-9)


def test_compression_fit_takes_only_the_low_points():
    # a fifth-order term past 0.3 dB of compression must not move the cubic much
    powers = np.arange(-40.0, -9.0, 2.0)
    amplitude2 = 8 * 50 * 1e-3 * 10 ** (powers / 10)
    gain = 1 + 0.75 * -11.0 * amplitude2 + 40.0 * amplitude2**2
    points = list(zip(powers, 20 * np.log10(gain)))
    assert model.compression_fit(points) == pytest.approx(-11.0, rel=0.05)


@pytest.mark.parametrize("points", [
    [(-40, 10.0), (-30, 10.0)],
    [(-40, 10.0), (-40, 9.9), (-30, 9.8)],
    [(-40, 10.0), (-30, float("nan")), (-20, 9.8)],
    [(-40, 10.0), (-30, 8.0), (-20, 6.0)],
])
def test_compression_fit_refuses_bad_sweeps(points):
    with pytest.raises(MeasureError):
        model.compression_fit(points)


def test_intercept_of_a_cubic():
    g1, g3 = 0.12, -1.7
    a = model.iip3_amplitude(g1, g3)
    assert a == pytest.approx(math.sqrt(4 / 3 * 0.12 / 1.7))
    # where the linear fundamental meets the third-order product's extrapolation
    assert g1 * a == pytest.approx(0.75 * abs(g3) * a**3)
    assert model.iip3_amplitude(g1, -4 * g3) == pytest.approx(a / 2)
    assert model.emf_dbm(1.0) == pytest.approx(10 * math.log10(2.5))
    with pytest.raises(MeasureError):
        model.iip3_amplitude(g1, 0.0)


def test_generator_refers_the_cubic_to_v():
    powers = np.arange(-40.0, -9.0, 2.0)
    s = model.s_matrix(KNOWN, F)
    result = fit_cubic.cubic(cubic_points(-11.0, powers), F, s, COILS)
    drive = abs(complex(model.drive(KNOWN, 5.9e9)))
    assert result["drive"] == pytest.approx(drive, rel=1e-9)
    assert result["g3_per_g1"] == pytest.approx(-11.0 / drive**2, rel=1e-9)


def test_generator_fails_on_a_missing_run(tmp_path, capsys):
    assert fit_cubic.main([str(tmp_path / "none"), str(tmp_path / "sp_band.raw"), str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("text", ["* nothing\n.param lb_l=2n\n", ".param lb_l=1e-9 le_l\n", ".param lb_l=abc\n"])
def test_bad_parameter_files_fail(tmp_path, text):
    path = tmp_path / "params.sp"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.coils(model.read_params(path))
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "missing.sp")


@pytest.mark.parametrize("text", ["g3_per_g1 = \n", "g3_per_g1 = 'x'\n", "other = 1.0\n", "g3_per_g1 = nan\n"])
def test_bad_cubic_files_fail(tmp_path, text):
    path = tmp_path / "cubic.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_toml(path, ["g3_per_g1"])


def test_committed_cubic_file_reads():
    value = model.read_toml(ROOT / "model" / "amrova_lna_cubic.toml", ["g3_per_g1"])["g3_per_g1"]
    assert value < 0

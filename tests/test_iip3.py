import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError, iip3, model

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
OSDI = ROOT / "build" / "model" / "amrova_lna.osdi"
TYPICAL = CASES / "model_params_tt.toml"
KEYS = model.COILS + model.PADS + model.CHARACTERISED + ("g3",)
RS = 50.0


def dbm(amplitude, r=RS):
    return 10 * np.log10(amplitude**2 / (2 * r) / 1e-3)


def cubic_sweep(g1, g3, pins, floor_dbm=None):
    """Two equal tones of EMF amplitude a straight into i = g1 v + g3 v^3, the current into RS."""
    a = np.sqrt(8 * RS * 1e-3 * 10 ** (np.asarray(pins, dtype=float) / 10))
    fund = dbm(RS * np.abs(g1 * a + 9 / 4 * g3 * a**3))
    im3 = dbm(RS * 3 / 4 * abs(g3) * a**3)
    if floor_dbm is not None:
        im3 = 10 * np.log10(10 ** (im3 / 10) + 10 ** (floor_dbm / 10))
    return list(zip(pins, fund, im3))


def known_iip3(g1, g3):
    return model.emf_dbm(math.sqrt(4 / 3 * abs(g1 / g3)))


PINS = np.arange(-50.0, -4.0, 2.5)


@pytest.mark.parametrize("g1, g3", [(0.1, -0.5), (0.1, -1.0), (0.05, -0.5)])
def test_known_cubic(g1, g3):
    found = iip3.intercept(cubic_sweep(g1, g3, PINS))
    assert found.failures == []
    assert found.im3_slope == pytest.approx(3.0, abs=1e-6)
    assert found.fundamental_slope == pytest.approx(1.0, abs=0.01)
    # the fitted points hold up to 0.1 dB of compression, which pulls the line about 0.05 dB
    assert found.iip3_dbm == pytest.approx(known_iip3(g1, g3), abs=0.1)
    assert found.oip3_dbm == pytest.approx(known_iip3(g1, g3) + dbm(RS * g1) - model.emf_dbm(1.0), abs=0.3)


def test_twice_the_cubic_is_3_db_lower():
    one = iip3.intercept(cubic_sweep(0.1, -0.5, PINS)).iip3_dbm
    two = iip3.intercept(cubic_sweep(0.1, -1.0, PINS)).iip3_dbm
    assert one - two == pytest.approx(10 * math.log10(2), abs=0.02)
    assert one == pytest.approx(-1.76, abs=0.1)


def test_order_of_points_does_not_matter():
    points = cubic_sweep(0.1, -0.5, PINS)
    forward = iip3.intercept(points)
    backward = iip3.intercept(points[::-1])
    assert backward.iip3_dbm == forward.iip3_dbm
    assert backward.fitted == forward.fitted


def test_only_points_below_compression_fitted():
    points = cubic_sweep(0.1, -0.5, PINS)
    kept = iip3.low_power(points)
    gains = [fund - pin for pin, fund, _ in points]
    assert len(kept) < len(points)
    assert all(abs(fund - pin - gains[0]) <= iip3.FIT_GAIN_DROP_DB for pin, fund, _ in kept)
    first_out = points[len(kept)]
    assert abs(first_out[1] - first_out[0] - gains[0]) > iip3.FIT_GAIN_DROP_DB


def test_numerical_floor_breaks_the_im3_slope():
    found = iip3.intercept(cubic_sweep(0.1, -0.5, PINS, floor_dbm=-120))
    assert any("IM3 slope" in text for text in found.failures)
    assert found.im3_slope < iip3.IM3_SLOPE[0] - iip3.IM3_SLOPE[1]


def test_wrong_fundamental_slope_listed():
    points = [(pin, 0.9 * pin + 10, 3 * pin + 20) for pin in (-50, -49.8, -49.6, -49.4)]
    found = iip3.intercept(points)
    assert any("fundamental slope" in text for text in found.failures)
    assert not any("IM3" in text for text in found.failures)
    # 0.9 p + 10 = 3 p + 20
    assert found.iip3_dbm == pytest.approx(-10 / 2.1, abs=1e-9)


def test_lines_that_never_meet_fail():
    points = [(pin, pin + 10, 0.5 * pin - 60) for pin in (-50, -45, -40)]
    with pytest.raises(MeasureError, match="do not meet"):
        iip3.intercept(points)


@pytest.mark.parametrize("points", [
    [],
    [(-40, -20, -90), (-35, -15, -75)],
    [(-40, -20, -90), (-40, -20, -90), (-35, -15, -75)],
    [(-40, -20, -90), (-35, float("nan"), -75), (-30, -10, -60)],
    [(-40, -20), (-35, -15), (-30, -10)],
])
def test_bad_sweep_fails(points):
    with pytest.raises(MeasureError):
        iip3.intercept(points)


def test_compressed_from_the_start_fails():
    # gain falls 1 dB a step: fewer than three points to fit
    points = [(pin, pin + 10 - k, 3 * pin) for k, pin in enumerate((-40, -35, -30, -25))]
    with pytest.raises(MeasureError, match="only 1 points"):
        iip3.intercept(points)


def intercept_at(value):
    return iip3.Intercept(value, value + 15, 1.0, 3.0, 4, [])


@pytest.mark.parametrize("values", [(-3.0, -1.0), (-1.0, -3.0)])
def test_worst_is_the_lowest(values):
    assert iip3.worst([intercept_at(v) for v in values]).iip3_dbm == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        iip3.worst([])


def test_formula_of_the_typical_case():
    p = model.read_toml(TYPICAL, KEYS)
    # by hand: sqrt(4/3 0.1223/0.75) = 0.46629 V at c_in
    w = 2 * math.pi * 5.9e9
    l_in = p["lb_l"] + p["le_l"] + p["l_strap"] + p["l_return"]
    z = p["r_in"] + 1j * w * l_in + 1 / (1j * w * p["c_in"])

    # the source and the input pad as one Thevenin source
    y_pad = p["g_pad"] + 1j * w * p["c_pad"] + 1 / (p["r_sub"] + 1 / (1j * w * p["c_plate"]))
    z_source = RS / (1 + RS * y_pad)
    emf = math.sqrt(4 / 3 * 0.1223 / 0.75) * abs((1 + RS * y_pad) * (z_source + z) * 1j * w * p["c_in"])
    assert iip3.formula_dbm(p) == pytest.approx(10 * math.log10(emf**2 / (8 * RS) / 1e-3), abs=1e-9)
    assert iip3.formula_dbm(p) == pytest.approx(-2.13, abs=0.01)
    assert iip3.formula_dbm(dict(p, g3=-1.5)) == pytest.approx(-2.13 - 3.01, abs=0.01)
    assert iip3.formula_dbm(dict(p, c_pad=0.0, g_pad=0.0, c_plate=0.0)) == pytest.approx(-2.27, abs=0.01)


@pytest.mark.parametrize("miss", [0.6, -0.6])
def test_compare_beyond_the_limit(miss):
    assert "from the formula" in iip3.compare(-2.0 + miss, -2.0)


@pytest.mark.parametrize("miss", [0.4, -0.4, 0.0])
def test_compare_within_the_limit(miss):
    assert iip3.compare(-2.0 + miss, -2.0) is None


def test_compare_not_a_number():
    assert iip3.compare(float("nan"), -2.0) is not None


# the whole chain on the compiled model

def run_script(params, folder, powers=("-45", "-40", "-35", "-30")):
    record = folder / "iip3.md"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "iip3.py"), str(params), str(record),
                           "--folder", str(folder / "run"), "--powers", *powers],
                          cwd=ROOT, capture_output=True, text=True)
    return done, record


def test_chain_on_the_compiled_model(tmp_path):
    # the model is built by make; a missing build is a failure, not a skip
    assert OSDI.exists(), f"{OSDI} is missing: make model"
    done, record = run_script(TYPICAL, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    result = tomllib.loads((tmp_path / "run" / "iip3.toml").read_text())
    assert result["failures"] == 0
    assert result["formula_dbm"] == pytest.approx(-2.13, abs=0.01)
    assert result["worst_iip3_dbm"] == pytest.approx(result["formula_dbm"], abs=0.5)
    assert result["worst_iip3_dbm"] == pytest.approx(-2.17, abs=0.1)
    for side in ("lower", "upper"):
        assert result[f"{side}_im3_slope"] == pytest.approx(3.0, abs=0.01)
        assert result[f"{side}_fundamental_slope"] == pytest.approx(1.0, abs=0.01)
    assert result["floor_margin_db"] > 100
    lines = record.read_text().splitlines()
    assert lines[0] == "# Two-tone IIP3 of the behavioural model"
    assert lines[2].startswith("Generated by scripts/iip3.py")
    assert "tests/cases/model_params_tt.toml" in record.read_text()
    assert "None." in lines[lines.index("## Failures") + 2]


def test_missing_params_fail_with_a_record(tmp_path):
    done, record = run_script(tmp_path / "none.toml", tmp_path)
    assert done.returncode == 1
    assert "no such file" in record.read_text()
    assert "failures = 1" in (tmp_path / "run" / "iip3.toml").read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("g3 = -0.75\n", ""), "no number for g3"),
    (lambda text: text.replace("c_in = 2.95e-13", "c_in = 2.95e-13 F"), "params.toml: "),
    (lambda text: text.replace("g1 = 0.1223", "g1 = \"0.1223\""), "no number for g1"),
])
def test_garbled_params_fail_with_a_record(tmp_path, change, message):
    params = tmp_path / "params.toml"
    params.write_text(change(TYPICAL.read_text()))
    done, record = run_script(params, tmp_path)
    assert done.returncode == 1
    assert message in record.read_text()


def test_failed_simulation_fails_with_a_record(tmp_path):
    # a negative c_in is outside the model's parameter range
    params = tmp_path / "params.toml"
    params.write_text(TYPICAL.read_text().replace("c_in = 2.95e-13", "c_in = -2.95e-13"))
    done, record = run_script(params, tmp_path, powers=("-40", "-35", "-30"))
    assert done.returncode == 1
    text = record.read_text()
    assert "-40 dBm per tone" in text and "No point was measured." in text

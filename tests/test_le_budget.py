import importlib.util
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_params", ROOT / "scripts" / "gen_params.py")
gen_params = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_params)


def design():
    return tomllib.loads((ROOT / "design" / "amrova.toml").read_text())


def gmd_inductance(length_um, width_um, thickness_um, points=60):
    """Partial self-inductance from the numerically computed geometric mean distance of the section."""
    rng = np.random.default_rng(7)
    first = rng.random((points * points, 2)) * [width_um, thickness_um]
    second = rng.random((points * points, 2)) * [width_um, thickness_um]
    log_gmd = np.mean(np.log(np.hypot(*(first - second).T)))
    l = length_um * 1e-6
    gmd = math.exp(log_gmd) * 1e-6
    return 2e-7 * l * (math.log(2 * l / gmd) - 1 + gmd / l)


def test_bar_of_known_inductance():
    # 1 mm by 10 um by 1 um: about 1.14 nH, the textbook figure of roughly 1 nH per mm
    assert gen_params.bar_inductance(1000, 10, 1) == pytest.approx(1.1412e-9, rel=2e-3)


@pytest.mark.parametrize("length, width", [(1000, 10), (200, 20), (60, 10)])
def test_bar_formula_against_mean_distance(length, width):
    assert gen_params.bar_inductance(length, width, 3) == pytest.approx(gmd_inductance(length, width, 3), rel=0.02)


def test_le_target_meets_the_resonance_equation():
    values = design()
    target = gen_params.le_target(values["match"], 3e-9)
    w = 2 * math.pi * 5.9e9
    match = values["match"]
    real = match["gm_s"] * target / (match["cbe_pF"] * 1e-12) + w * (3e-9 + target) / match["q_coil"] + match["rb_re_ohm"]
    assert real == pytest.approx(50.0, rel=1e-6)


def test_budget_adds_up():
    values = gen_params.budget(design())
    assert values["l_wire"] == pytest.approx(values["l_strap"] + values["l_return"])
    assert values["l_coil"] + values["l_strap"] + design()["match"]["return_share"] * values["l_return"] == pytest.approx(values["le_target"])
    assert values["l_wire"] <= values["le_target"] / 2


def test_guard_fails_on_a_long_strap():
    values = design()
    values["strap"]["length_um"] = 150.0
    with pytest.raises(gen_params.BudgetError, match="exceeds half"):
        gen_params.budget(values)


def test_guard_fails_on_a_coil_too_small():
    values = design()
    values["match"]["cbe_pF"] = 0.3
    with pytest.raises(gen_params.BudgetError):
        gen_params.budget(values)


def test_generator_output_is_committed(tmp_path):
    output = tmp_path / "params.sp"
    assert gen_params.main([str(ROOT / "design" / "amrova.toml"), str(output)]) == 0
    committed = (ROOT / "spice" / "amrova_params.sp").read_text()
    assert output.read_text().splitlines()[1:] == committed.splitlines()[1:]


@pytest.mark.parametrize("name", ["lb", "lc", "le"])
def test_coil_values_hold_q(name):
    values = gen_params.budget(design())[name]
    quality = gen_params.coil_quality(5.9e9, values["l"], values["rs"], values["cs"], values["cox"], values["rsub"])
    assert quality == pytest.approx(10.0, rel=1e-4)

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


# four equal paths from e1 to Q1's stacks, as a measured strap table holds them
PATHS = [{"length_um": 37.2, "inductance_ph": 21.9}] * 4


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
    assert values["l_coil"] + values["l_strap"] + values["return_share"] * values["l_return"] == pytest.approx(values["le_target"])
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


def test_load_resistance_of_the_rppd_load():
    # 260 ohm/sq x 2.8 / 10 plus two ends of 35 ohm um / 10 um
    assert gen_params.load_resistance(design()["load"]) == pytest.approx(79.8, abs=0.01)


def test_return_share_is_the_port_side_of_the_split():
    # 120 ohm beside 600 ohm is 100 ohm against 50 ohm: two thirds leave through the port
    assert gen_params.return_share(120.0, 600.0, 50.0) == pytest.approx(2 / 3, rel=1e-9)
    assert gen_params.return_share(600.0, 120.0, 50.0) == pytest.approx(2 / 3, rel=1e-9)
    assert gen_params.return_share(30.0, 1e12, 50.0) == pytest.approx(0.375, rel=1e-9)


def test_return_share_of_the_design():
    values = gen_params.budget(design())
    # Lc of 3 nH at Q = 10 is about 1.1 kohm in parallel at 5.9 GHz
    assert values["r_lc"] == pytest.approx(1175.0, rel=0.01)
    assert values["return_share"] == pytest.approx(0.599, abs=0.003)


def test_measured_strap_replaces_the_planned_bar():
    planned = gen_params.budget(design())
    measured = gen_params.budget(design(), {"bar": [{"length_um": 25.0, "width_um": 10.0, "thickness_um": 3.0},
                                                    {"length_um": 40.0, "width_um": 10.0, "thickness_um": 3.0}],
                                            "path": PATHS})
    assert measured["l_strap"] == pytest.approx(28.93e-12, rel=2e-3, abs=0)
    assert measured["l_return"] == planned["l_return"]
    assert measured["l_coil"] == pytest.approx(planned["l_coil"] - (28.93e-12 - 26.85e-12), rel=2e-3, abs=0)


def test_long_measured_strap_fails():
    with pytest.raises(gen_params.BudgetError, match="exceeds half"):
        gen_params.budget(design(), {"bar": [{"length_um": 150.0, "width_um": 20.0, "thickness_um": 3.0}], "path": PATHS})


@pytest.mark.parametrize("table", [{}, {"bar": []}, {"bar": [{"length_um": 60.0, "width_um": 20.0}]},
                                   {"bar": [{"length_um": -60.0, "width_um": 20.0, "thickness_um": 3.0}]}])
def test_garbled_strap_table_fails(table):
    with pytest.raises(gen_params.BudgetError):
        gen_params.budget(design(), table)


def test_header_names_the_strap_source(tmp_path):
    output = tmp_path / "params.sp"
    assert gen_params.main([str(ROOT / "design" / "amrova.toml"), str(output)]) == 0
    assert "* strap: the planned bar of" in output.read_text()
    table = tmp_path / "strap.toml"
    table.write_text("[[bar]]\nlength_um = 60.0\nwidth_um = 20.0\nthickness_um = 3.0\n"
                     + "[[path]]\nlength_um = 37.2\ninductance_ph = 21.9\n" * 4)
    assert gen_params.main([str(ROOT / "design" / "amrova.toml"), str(output), "--strap", str(table)]) == 0
    assert "* strap: measured from the drawn core" in output.read_text()
    assert gen_params.main([str(ROOT / "design" / "amrova.toml"), str(output), "--strap", str(tmp_path / "absent.toml")]) == 1


def test_generator_output_is_committed(tmp_path):
    committed = (ROOT / "spice" / "amrova_params.sp").read_text()
    arguments = [str(ROOT / "design" / "amrova.toml"), str(tmp_path / "params.sp")]
    source = committed.splitlines()[1]
    if "measured from the drawn core" in source:
        arguments += ["--strap", str(ROOT / source.split("core, ")[1].split(";")[0])]
    assert gen_params.main(arguments) == 0
    assert (tmp_path / "params.sp").read_text().splitlines()[2:] == committed.splitlines()[2:]


@pytest.mark.parametrize("name", ["lb", "lc", "le"])
def test_coil_values_hold_q(name):
    values = gen_params.budget(design())[name]
    quality = gen_params.coil_quality(5.9e9, values["l"], values["rs"], values["cs"], values["cox"], values["rsub"])
    assert quality == pytest.approx(10.0, rel=1e-4)


def test_plate_of_known_capacitance():
    # 100 um square, 10 um up in eps_r 4.1: 36.30 fF of plate, and Sakurai's edge term
    # 1.40 (3/10)^0.222 eps on each of the 400 um of its edge, 15.56 fF
    eps = 8.854e-12 * 4.1
    assert gen_params.plate_capacitance(100, 10, 3) == pytest.approx(eps * 1e-8 / 1e-5 + eps * 1.40 * 0.3**0.222 * 4e-4, rel=1e-9, abs=0)
    assert gen_params.plate_capacitance(100, 10, 3) == pytest.approx(51.86e-15, rel=1e-3, abs=0)


def test_junction_capacitance_at_zero_and_reverse_bias():
    diode = {"area": 10.0, "cj0": 1e-15, "vj": 0.5, "m": 0.5}
    assert gen_params.junction_capacitance(diode, 0.0) == pytest.approx(10e-15, rel=1e-9, abs=0)
    assert gen_params.junction_capacitance(diode, 1.5) == pytest.approx(5e-15, rel=1e-9, abs=0)


def test_core_and_pad_make_the_target():
    f = 5.9e9
    y = 2e-4 + 2j * math.pi * f * 88e-15
    z = gen_params.core_impedance(50.0, y)
    assert 1 / (1 / z + y) == pytest.approx(50.0, rel=1e-12)
    assert z.real < 50 and z.imag > 0


def test_budget_matches_with_the_pads():
    values = gen_params.budget(design())
    pad = values["pad"]
    assert 60e-15 < pad["c"] < 120e-15
    assert pad["c_plate"] < pad["c"]

    # Lb grows by what turns the pad's capacitance into the core's series reactance
    w = 2 * math.pi * 5.9e9
    added = values["lb"]["l"] - design()["coil"]["lb"]["l_nh"] * 1e-9
    assert w * added == pytest.approx(values["z_core"].imag, rel=1e-9, abs=0)

    # the Le target solves the resonance equation for the core's real part
    match = design()["match"]
    real = (match["gm_s"] * values["le_target"] / (match["cbe_pF"] * 1e-12) + w * (values["lb"]["l"] + values["le_target"]) / match["q_coil"]
            + match["rb_re_ohm"])
    assert real == pytest.approx(values["z_core"].real, rel=1e-6)


def test_pad_resistor_length():
    # 10 kohm of rhigh 0.5 um wide: (10000 - 2 x 160) / 1360 squares of 0.46 um
    pad = gen_params.pad_values({"side_um": 80, "thickness_um": 3, "rdc_ohm": 10000, "rdc_width_um": 0.5}, 2.5)
    assert pad["rdc_l_um"] == pytest.approx((10000 - 320) / 1360 * 0.46, rel=1e-9, abs=0)
    # the substrate under the 80 um plate at 1e-7 S/um^2: 1 / (1e-7 x 6400)
    assert pad["r_sub"] == pytest.approx(1562.5, rel=1e-9, abs=0)
    assert pad["c"] == pytest.approx(pad["c_plate"] + pad["c_junction"], rel=1e-12)


def test_pad_admittance_is_the_plate_in_series_with_the_substrate():
    pad = {"r": 1e4, "c_junction": 50e-15, "c_plate": 40e-15, "r_sub": 1500.0}
    f = 5.9e9
    w = 2 * math.pi * f
    y = gen_params.pad_admittance(pad, f)
    # at 5.9 GHz the plate's 674 ohm against 1500 ohm: most of its susceptance is lost to conductance
    z_plate = 1500.0 - 1j / (w * 40e-15)
    assert y == pytest.approx(1e-4 + 1j * w * 50e-15 + 1 / z_plate, rel=1e-12)
    assert y.real > 1e-4 + 1e-4
    assert y.imag < w * 90e-15
    with pytest.raises(gen_params.BudgetError):
        gen_params.pad_values({"side_um": 80, "thickness_um": 3, "rdc_ohm": 200, "rdc_width_um": 0.5}, 2.5)

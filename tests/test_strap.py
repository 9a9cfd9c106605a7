import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

import drawing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("strap_inductance", ROOT / "scripts" / "strap_inductance.py")
strap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strap)
import gen_params
import strap_paths

TOPVIA2, TOPMETAL2, TEXT, PIN = (133, 0), (134, 0), (134, 25), (134, 2)
CASES = tomllib.loads((ROOT / "tests" / "cases" / "strap_paths.toml").read_text())["case"]


class Drawing(drawing.Drawing):
    def cuts(self, centres, y):
        for x in centres:
            self.box(TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)

    def pin(self, x, y, name="e1"):
        self.box(PIN, x - 1, y - 1, x + 1, y + 1)
        self.top.shapes(self.layout.layer(*TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def straight(cut_centres=(2.0, 4.0, 6.0, 8.0)):
    """A 20 um wide bar, the cuts centred at x = 5 um and the pin at x = 65 um: a 60 um path."""
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 70, 20)
    drawing.cuts(cut_centres, 10)
    drawing.pin(65, 10)
    return drawing


def l_shaped():
    """25 um along x at 10 um width, then 40 um along y at 10 um width."""
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 40, 10)
    drawing.box(TOPMETAL2, 30, 0, 40, 50)
    drawing.cuts((8.0, 10.0, 12.0), 5)
    drawing.pin(35, 45)
    return drawing


def centre_fed():
    """Four via arrays at x = 10, 30, 50 and 70 um, two pair bars, two 25 um stubs and the feed bar, pin at x = 40 um."""
    drawing = Drawing()
    drawing.box(TOPMETAL2, 4, 0, 36, 10)
    drawing.box(TOPMETAL2, 44, 0, 76, 10)
    drawing.box(TOPMETAL2, 15, 0, 25, 35)
    drawing.box(TOPMETAL2, 55, 0, 65, 35)
    drawing.box(TOPMETAL2, 15, 25, 65, 35)
    for x in (10.0, 30.0, 50.0, 70.0):
        drawing.cuts((x - 1.0, x + 1.0), 5)
    drawing.pin(40, 30)
    return drawing


def end_fed():
    """The same four via arrays on one 80 um bar, the pin at its right end."""
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 80, 10)
    for x in (10.0, 30.0, 50.0, 70.0):
        drawing.cuts((x - 1.0, x + 1.0), 5)
    drawing.pin(78, 5)
    return drawing


def measure(drawing, tmp_path):
    return strap.measure(drawing.write(tmp_path / "core.gds"), "lna_core", 3.0)


def legs_of(path):
    return [(bar["length_um"], bar["width_um"]) for bar in path["bars"]]


def neumann(first, second, distance, points=4000):
    """Mutual inductance of two parallel filaments along x, by the midpoint rule on Neumann's integral."""
    x = np.linspace(*first, points + 1)
    y = np.linspace(*second, points + 1)
    x, y = (x[1:] + x[:-1]) / 2, (y[1:] + y[:-1]) / 2
    step = (first[1] - first[0]) * (second[1] - second[0]) / points**2
    return 1e-7 * np.sum(1 / np.hypot(x[:, None] - y[None, :], distance)) * step * 1e-6


# single path


def test_straight_bar(tmp_path):
    result = measure(straight(), tmp_path)
    assert [legs_of(path) for path in result["paths"]] == [[(60.0, 20.0)]]
    # 2e-7 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l) for 60 x 20 x 3 um
    assert result["inductance"] == pytest.approx(26.85e-12, rel=2e-3, abs=0)


def test_path_starts_at_the_cuts_centre(tmp_path):
    result = measure(straight(cut_centres=(22.0, 24.0, 26.0, 28.0)), tmp_path)
    assert result["paths"][0]["length_um"] == pytest.approx(40.0)


def test_l_shaped_path(tmp_path):
    result = measure(l_shaped(), tmp_path)
    assert legs_of(result["paths"][0]) == [(25.0, 10.0), (40.0, 10.0)]
    # 9.82 pH + 19.12 pH; one 65 um bar would give 37.0 pH
    assert result["inductance"] == pytest.approx(28.93e-12, rel=2e-3, abs=0)


def test_collinear_rectangles_make_one_bar(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 30, 20)
    drawing.box(TOPMETAL2, 30, 0, 70, 20)
    drawing.cuts((2.0, 4.0, 6.0, 8.0), 10)
    drawing.pin(65, 10)
    result = measure(drawing, tmp_path)
    assert legs_of(result["paths"][0]) == [(60.0, 20.0)]


def test_shapes_of_other_nets_are_left_out(tmp_path):
    drawing = straight()
    drawing.box(TOPMETAL2, 0, 30, 200, 50)
    drawing.cuts((100.0,), 40)
    result = measure(drawing, tmp_path)
    assert result["cuts"] == 4
    assert result["inductance"] == pytest.approx(26.85e-12, rel=2e-3, abs=0)


def test_folded_path_counts_its_opposed_legs(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 40, 10)
    drawing.box(TOPMETAL2, 30, 0, 40, 50)
    drawing.box(TOPMETAL2, 0, 40, 40, 50)
    drawing.cuts((5.0,), 5)
    drawing.pin(5, 45)
    result = measure(drawing, tmp_path)
    assert legs_of(result["paths"][0]) == [(30.0, 10.0), (40.0, 10.0), (30.0, 10.0)]
    # 12.76 + 19.12 + 12.76 pH, less twice the 2.16 pH between the two 30 um legs 40 um apart,
    # which carry opposite currents (Grover's equal parallel filaments)
    assert result["inductance"] == pytest.approx(40.31e-12, rel=2e-3, abs=0)


def test_l_shape_as_abutting_strips(tmp_path):
    # the same L written as maximal horizontal strips, as Magic writes it
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 40, 10)
    drawing.box(TOPMETAL2, 30, 10, 40, 50)
    drawing.cuts((8.0, 10.0, 12.0), 5)
    drawing.pin(35, 45)
    result = measure(drawing, tmp_path)
    assert legs_of(result["paths"][0]) == [(25.0, 10.0), (40.0, 10.0)]


def test_square_corner_piece(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 30, 10)
    drawing.box(TOPMETAL2, 30, 0, 40, 10)
    drawing.box(TOPMETAL2, 30, 10, 40, 50)
    drawing.cuts((8.0, 10.0, 12.0), 5)
    drawing.pin(35, 45)
    result = measure(drawing, tmp_path)
    assert legs_of(result["paths"][0]) == [(25.0, 10.0), (40.0, 10.0)]


def test_label_on_the_pin_purpose(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 70, 20)
    drawing.cuts((2.0, 4.0, 6.0, 8.0), 10)
    drawing.top.shapes(drawing.layout.layer(*PIN)).insert(db.DText("e1", db.DTrans(db.DVector(65, 10))))
    assert measure(drawing, tmp_path)["inductance"] == pytest.approx(26.85e-12, rel=2e-3, abs=0)


# mutual terms


def test_mutual_of_equal_parallel_filaments():
    # Grover: 2e-7 l (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l) = 29.85 pH for l = 100 um, d = 20 um
    first = (True, 0.0, 0.0, 100.0, 1.0)
    second = (True, 20.0, 0.0, 100.0, 1.0)
    assert strap_paths.mutual_inductance(first, second, 1.0) == pytest.approx(29.85e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("second, distance", [((30.0, 50.0), 8.0), ((-10.0, 15.0), 12.0), ((20.0, 40.0), 0.0)])
def test_mutual_against_neumanns_integral(second, distance):
    first_leg = (True, 0.0, 0.0, 20.0, 5.0)
    second_leg = (True, distance, *second, 5.0)
    # collinear legs are taken at the section's geometric mean distance, 0.2235 (w + t)
    used = max(distance, 0.2235 * (5.0 + 3.0))
    expected = neumann((0.0, 20.0), second, used)
    assert strap_paths.mutual_inductance(first_leg, second_leg, 3.0) == pytest.approx(expected, rel=1e-4, abs=0)


def test_crossed_legs_do_not_couple():
    assert strap_paths.mutual_inductance((True, 0.0, 0.0, 20.0, 5.0), (False, 10.0, -5.0, 15.0, 5.0), 3.0) == 0.0


def test_two_taps_share_the_stub():
    # two taps 40 um apart on one bar, a 40 um stub from the middle to the pin: each tap's
    # half carries half the current and the stub all of it, so a tap sees
    # L_half - M(half, other half) + 2 L_stub (the halves carry opposite currents)
    routes = [[(True, 5.0, 10.0, 30.0, 10.0), (False, 30.0, 5.0, 45.0, 10.0)],
              [(True, 5.0, 50.0, 30.0, 10.0), (False, 30.0, 5.0, 45.0, 10.0)]]
    paths = strap_paths.path_inductances(routes, 3.0)
    half = gen_params.bar_inductance(20.0, 10.0, 3.0)
    stub = gen_params.bar_inductance(40.0, 10.0, 3.0)
    between = neumann((10.0, 30.0), (30.0, 50.0), 0.2235 * 13.0)
    for path in paths:
        assert path["length_um"] == pytest.approx(60.0)
        assert path["inductance"] == pytest.approx(half - between + 2 * stub, rel=1e-4, abs=0)
    assert strap_paths.parallel(paths) == pytest.approx((half - between + 2 * stub) / 2, rel=1e-4, abs=0)


def test_equivalent_bar_has_the_inductance():
    length = strap_paths.equivalent_length(5.48e-12, 5.0, 3.0)
    assert gen_params.bar_inductance(length, 5.0, 3.0) == pytest.approx(5.48e-12, rel=1e-9, abs=0)


# four taps


def test_centre_feed_gives_four_equal_paths(tmp_path):
    result = measure(centre_fed(), tmp_path)
    paths = result["paths"]
    assert [path["tap_um"] for path in paths] == [(10.0, 5.0), (30.0, 5.0), (50.0, 5.0), (70.0, 5.0)]
    # 10 um along the pair bar, 25 um up the stub, 20 um along the feed bar
    assert [legs_of(path) for path in paths] == [[(10.0, 10.0), (25.0, 10.0), (20.0, 10.0)]] * 4
    inductance = [path["inductance"] for path in paths]
    assert inductance[0] == pytest.approx(inductance[3], rel=1e-9, abs=0)
    assert inductance[1] == pytest.approx(inductance[2], rel=1e-9, abs=0)
    # the outer taps' pair legs run with the feed bar's current, the inner ones against it
    assert inductance[1] < inductance[0] < 1.1 * inductance[1]
    assert result["inductance"] == pytest.approx(1 / sum(1 / value for value in inductance), rel=1e-9, abs=0)


def test_end_feed_gives_unequal_paths(tmp_path):
    result = measure(end_fed(), tmp_path)
    assert [path["length_um"] for path in result["paths"]] == pytest.approx([68.0, 48.0, 28.0, 8.0])
    inductance = [path["inductance"] for path in result["paths"]]
    assert inductance == sorted(inductance, reverse=True)


def test_written_table_feeds_the_generator(tmp_path, capsys):
    gds = centre_fed().write(tmp_path / "core.gds")
    table = tmp_path / "strap.toml"
    assert strap.main([str(gds), str(table)]) == 0
    measured = strap.measure(gds, "lna_core", 3.0)
    values = tomllib.loads(table.read_text())
    assert [path["length_um"] for path in values["path"]] == pytest.approx([55.0] * 4)
    assert values["l_strap_ph"] == pytest.approx(measured["inductance"] * 1e12, rel=1e-4)
    bar = values["bar"][0]
    assert gen_params.bar_inductance(bar["length_um"], bar["width_um"], bar["thickness_um"]) == \
        pytest.approx(measured["inductance"], rel=1e-3, abs=0)
    params = tmp_path / "params.sp"
    assert gen_params.main([str(ROOT / "design" / "amrova.toml"), str(params), "--strap", str(table)]) == 0
    written = float(re.search(r"l_strap=(\S+)", params.read_text()).group(1))
    assert written == pytest.approx(measured["inductance"], rel=1e-3, abs=0)


def test_generator_refuses_the_end_feed(tmp_path, capsys):
    gds = end_fed().write(tmp_path / "core.gds")
    table = tmp_path / "strap.toml"
    assert strap.main([str(gds), str(table)]) == 0
    capsys.readouterr()
    assert gen_params.main([str(ROOT / "design" / "amrova.toml"), str(tmp_path / "params.sp"), "--strap", str(table)]) == 1
    assert "differ by 750.0 % in length_um" in capsys.readouterr().err


# the 10 % rule


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_ten_percent_rule(case, tmp_path, capsys):
    paths = [{"length_um": length, "inductance_ph": inductance}
             for length, inductance in zip(case["length_um"], case["inductance_ph"])]
    table = tmp_path / "strap.toml"
    table.write_text("[[bar]]\nlength_um = 14.4\nwidth_um = 5.0\nthickness_um = 3.0\n" + "".join(
        f"[[path]]\nlength_um = {path['length_um']}\ninductance_ph = {path['inductance_ph']}\n" for path in paths))
    code = gen_params.main([str(ROOT / "design" / "amrova.toml"), str(tmp_path / "params.sp"), "--strap", str(table)])
    if "error" in case:
        assert code == 1
        assert case["error"] in capsys.readouterr().err
        with pytest.raises(gen_params.BudgetError, match=case["error"]):
            gen_params.equal_paths({"path": paths})
    else:
        assert code == 0
        gen_params.equal_paths({"path": paths})


# failures


def test_no_label_fails(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 70, 20)
    drawing.cuts((5.0,), 10)
    drawing.pin(65, 10, name="e2")
    with pytest.raises(strap.StrapError, match="no e1 label"):
        measure(drawing, tmp_path)


def test_no_cut_fails(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 70, 20)
    drawing.pin(65, 10)
    drawing.cuts((5.0,), 40)
    with pytest.raises(strap.StrapError, match="no TopVia2 on e1"):
        measure(drawing, tmp_path)


def test_polygon_that_is_no_rectangle_fails(tmp_path):
    drawing = Drawing()
    outline = [db.DPoint(x, y) for x, y in ((0, 0), (40, 0), (40, 50), (30, 50), (30, 10), (0, 10))]
    drawing.top.shapes(drawing.layout.layer(*TOPMETAL2)).insert(db.DPolygon(outline))
    drawing.cuts((6.0,), 5)
    drawing.pin(35, 45)
    with pytest.raises(strap.StrapError, match="no rectangle"):
        measure(drawing, tmp_path)


def test_missing_gds_fails(tmp_path, capsys):
    assert strap.main([str(tmp_path / "absent.gds")]) == 2
    assert "no GDS" in capsys.readouterr().err

import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

import drawing

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("kit_rules", ROOT / "scripts" / "kit_rules.py")
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


class Drawing(drawing.Drawing):
    def n_plus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left, bottom, right, top)

    def write(self, path):
        # a tie, an N+ area 1 um from it and a Metal1 square, far from the shapes under test
        self.tie(-202, -200, -200, -199)
        self.n_plus(-199, -200, -198, -199)
        self.box(kit_rules.METAL1, -200, -190, -199.5, -189.5)
        options = db.SaveLayoutOptions()
        options.select_cell(self.top.cell_index())
        self.layout.write(str(path), options)
        return path


def run(drawing, tmp_path, capsys):
    code = kit_rules.main([str(drawing.write(tmp_path / "core.gds"))])
    return code, capsys.readouterr().out.splitlines()


def figure(lines, rule, key):
    for line in lines:
        if line.startswith(f"{rule}: {key} = "):
            return line.split(" = ")[1].split()[0].rstrip(",")
    raise AssertionError(f"{rule} {key} not printed")


def lub(drawing):
    return kit_rules.latchup(drawing.layout, drawing.top)


# LU.b

@pytest.mark.parametrize("distance, fails", [(19.0, False), (21.0, True)])
def test_lub_on_both_sides_of_20_um(tmp_path, capsys, distance, fails):
    drawing = Drawing()
    drawing.tie(-2, 0, 0, 1)
    drawing.n_plus(distance - 1, 0, distance, 1)
    code, lines = run(drawing, tmp_path, capsys)
    assert float(figure(lines, "LU.b", "lub_max_um")) == pytest.approx(distance, abs=0.01)
    assert int(figure(lines, "LU.b", "violations")) == int(fails)
    assert code == int(fails)


def test_lub_takes_the_farthest_point_of_an_area():
    drawing = Drawing()
    drawing.tie(-2, 0, 0, 1)
    drawing.n_plus(1, 0, 21, 1)
    result = lub(drawing)
    assert result["max"] == pytest.approx(21.0, abs=0.01)
    assert result["violations"] == 1


def test_lub_is_euclidean():
    drawing = Drawing()
    drawing.tie(-1, -1, 0, 0)
    drawing.n_plus(0, 0, 12, 16)
    assert lub(drawing)["max"] == pytest.approx(20.0, abs=0.01)


def test_lub_inside_a_tie_ring():
    drawing = Drawing()
    ring = db.Region(db.Box(-40000, -40000, 40000, 40000)) - db.Region(db.Box(-39000, -39000, 39000, 39000))
    for layer in (ACTIV, PSD):
        drawing.top.shapes(drawing.layout.layer(*layer)).insert(ring)
    drawing.n_plus(-25, -1, 25, 1)
    result = lub(drawing)
    # the centre, 39 um from every side
    assert result["max"] == pytest.approx(39.0, abs=0.01)
    assert result["violations"] == 1


def test_lub_worst_of_two_areas_in_both_orders():
    for right, left in ((5.0, 17.0), (17.0, 5.0)):
        drawing = Drawing()
        drawing.tie(-1, 0, 0, 1)
        drawing.n_plus(right - 1, 0, right, 1)
        drawing.n_plus(-1 - left, 0, -left, 1)
        assert lub(drawing)["max"] == pytest.approx(17.0, abs=0.01)


def test_lub_ignores_n_plus_in_a_well_and_p_plus_in_a_well_is_no_tie():
    drawing = Drawing()
    drawing.tie(-2, 0, 0, 1)
    drawing.n_plus(40, 0, 41, 1)
    drawing.box(NWELL, 39, -1, 42, 2)
    drawing.n_plus(10, 0, 11, 1)
    assert lub(drawing)["max"] == pytest.approx(11.0, abs=0.01)

    drawing = Drawing()
    drawing.tie(-2, 0, 0, 1)
    drawing.tie(24, 0, 26, 1)
    drawing.box(NWELL, 23, -1, 27, 2)
    drawing.n_plus(21, 0, 22, 1)
    assert lub(drawing)["max"] == pytest.approx(22.0, abs=0.01)


def test_lub_without_any_tie_fails():
    drawing = Drawing()
    drawing.n_plus(0, 0, 1, 1)
    result = lub(drawing)
    assert result["max"] == float("inf")
    assert result["violations"] == 1


@pytest.fixture(scope="module")
def kit_cells():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "/nonexistent") / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
    assert path.is_file(), "the kit's sg13g2_pr.gds is needed (PDK_ROOT)"
    return path


def hbt_drawing(kit_cells):
    drawing = Drawing()
    drawing.layout.read(str(kit_cells))
    hbt = drawing.layout.cell("npn13G2")
    assert hbt is not None
    drawing.top.insert(db.DCellInstArray(hbt.cell_index(), db.DTrans()))
    return drawing


def test_hbt_ring_is_a_tie(kit_cells, tmp_path, capsys):
    drawing = hbt_drawing(kit_cells)
    code, lines = run(drawing, tmp_path, capsys)
    # collector stripe 0.98 to 1.28 um, ring's inner edges at -2.63 and 3.08 um: its near
    # edge is 1.80 um from the ring, its far edge 2.10 um
    worst = float(figure(lines, "LU.b", "lub_max_um"))
    assert worst == pytest.approx(2.10, abs=0.01)
    assert code == 0


def test_n_plus_beyond_an_hbt_ring(kit_cells):
    drawing = hbt_drawing(kit_cells)
    drawing.n_plus(3.15 + 20.5, 0, 3.15 + 21, 1)
    result = lub(drawing)
    assert result["max"] == pytest.approx(21.0, abs=0.01)
    assert result["violations"] == 1


# spacing beside a wide line

RULES = {rule.name: rule for rule in kit_rules.SPACING_RULES}


def wide_pair(rule, width, run, space, offset=0.0):
    """A wide line and a narrow neighbour beside it over the given run."""
    drawing = Drawing()
    length = max(run, rule.run_um) * 2 + 10
    neighbour = max(2.0, rule.space_um) if rule.layer == kit_rules.TOPMETAL2 else 0.25
    drawing.box(rule.layer, 0, 0, width, length)
    drawing.box(rule.layer, width + space, offset, width + space + neighbour, offset + run)
    return drawing


def facing_wide_pair(rule, space):
    """Two lines, each wider than the rule's width, facing each other over more than its run."""
    drawing = Drawing()
    width, length = rule.width_um + 0.01, rule.run_um + 5
    drawing.box(rule.layer, 0, 0, width, length)
    drawing.box(rule.layer, width + space, 0, 2 * width + space, length + 3)
    return drawing


def margins(rule):
    step = 0.01 if rule.space_um < 1 else 0.1
    return rule.space_um - step, rule.space_um + step


@pytest.mark.parametrize("name", sorted(RULES))
def test_space_on_both_sides(name, tmp_path, capsys):
    rule = RULES[name]
    width, length = rule.width_um + 0.5, rule.run_um + 0.5
    below, above = margins(rule)
    code, lines = run(wide_pair(rule, width, length, below), tmp_path, capsys)
    assert float(figure(lines, name, "min_space_um")) == pytest.approx(below, abs=1e-6)
    assert int(figure(lines, name, "violations")) == 1
    assert code == 1
    code, lines = run(wide_pair(rule, width, length, above), tmp_path, capsys)
    assert float(figure(lines, name, "min_space_um")) == pytest.approx(above, abs=1e-6)
    assert int(figure(lines, name, "violations")) == 0
    assert code == 0


@pytest.mark.parametrize("name", sorted(RULES))
def test_two_wide_lines_facing_each_other(name, tmp_path, capsys):
    rule = RULES[name]
    below, above = margins(rule)
    code, lines = run(facing_wide_pair(rule, below), tmp_path, capsys)
    assert float(figure(lines, name, "min_space_um")) == pytest.approx(below, abs=1e-6)
    assert int(figure(lines, name, "violations")) == 1
    width = rule.width_um + 0.01
    assert f"{name}: violation at ({width + below / 2:.3f}, {(rule.run_um + 5) / 2:.3f}) um" in lines
    assert code == 1
    code, lines = run(facing_wide_pair(rule, above), tmp_path, capsys)
    assert float(figure(lines, name, "min_space_um")) == pytest.approx(above, abs=1e-6)
    assert int(figure(lines, name, "violations")) == 0
    assert code == 0


@pytest.mark.parametrize("name", sorted(RULES))
def test_width_threshold(name):
    rule = RULES[name]
    below, _ = margins(rule)
    step = 0.02 if rule.width_um < 1 else 0.2
    narrow = kit_rules.spacing(*layout_of(wide_pair(rule, rule.width_um - step, rule.run_um + 0.5, below)), rule)
    wide = kit_rules.spacing(*layout_of(wide_pair(rule, rule.width_um + step, rule.run_um + 0.5, below)), rule)
    assert narrow["violations"] == 0
    assert wide["violations"] == 1


@pytest.mark.parametrize("name", sorted(RULES))
def test_run_threshold(name):
    rule = RULES[name]
    below, _ = margins(rule)
    step = 0.1 if rule.run_um < 20 else 1.0
    short = kit_rules.spacing(*layout_of(wide_pair(rule, rule.width_um + 0.5, rule.run_um - step, below, offset=3)), rule)
    long = kit_rules.spacing(*layout_of(wide_pair(rule, rule.width_um + 0.5, rule.run_um + step, below, offset=3)), rule)
    assert short["violations"] == 0
    assert long["violations"] == 1


def layout_of(drawing):
    return drawing.layout, drawing.top


def test_ten_micron_rule_against_the_one_micron_rule():
    # 0.5 um beside a 12 um wide Metal3 line: fine under M3.e, short of M3.f's 0.6 um
    drawing = wide_pair(RULES["M3.f"], 12.0, 11.0, 0.5)
    assert kit_rules.spacing(drawing.layout, drawing.top, RULES["M3.e"])["violations"] == 0
    assert kit_rules.spacing(drawing.layout, drawing.top, RULES["M3.f"])["violations"] == 1
    drawing = wide_pair(RULES["M3.f"], 12.0, 9.0, 0.5)
    assert kit_rules.spacing(drawing.layout, drawing.top, RULES["M3.f"])["violations"] == 0


def test_smallest_space_in_both_orders():
    rule = RULES["M2.e"]
    for first, second in ((0.30, 0.25), (0.25, 0.30)):
        drawing = Drawing()
        drawing.box(rule.layer, 0, 0, 1, 20)
        drawing.box(rule.layer, 1 + first, 0, 1.3 + first, 2)
        drawing.box(rule.layer, -0.3 - second, 5, -second, 7)
        result = kit_rules.spacing(drawing.layout, drawing.top, rule)
        assert result["min"] == pytest.approx(0.25, abs=1e-6)
        assert result["violations"] == 0


def test_lone_wide_line_is_clean():
    drawing = Drawing()
    drawing.box(kit_rules.TOPMETAL2, 0, 0, 20, 200)
    result = kit_rules.spacing(drawing.layout, drawing.top, RULES["TM2.bR"])
    assert result["min"] is None
    assert result["violations"] == 0


# inputs that must fail

def test_missing_gds_fails(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no GDS" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 10)
    assert kit_rules.main([str(path)]) == 2


def test_gds_without_activ_fails(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("lna_core")
    top.shapes(layout.layer(*kit_rules.METAL1)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "core.gds"))
    assert kit_rules.main([str(tmp_path / "core.gds")]) == 2
    assert "no Activ" in capsys.readouterr().err


def test_missing_top_cell_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    path = drawing.write(tmp_path / "core.gds")
    assert kit_rules.main([str(path), "--top", "nokit_core"]) == 2

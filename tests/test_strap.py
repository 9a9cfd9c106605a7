import importlib.util
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import drawing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("strap_inductance", ROOT / "scripts" / "strap_inductance.py")
strap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strap)

TOPVIA2, TOPMETAL2, TEXT, PIN = (133, 0), (134, 0), (134, 25), (134, 2)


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
    drawing.cuts((6.0, 8.0, 12.0, 14.0), 5)
    drawing.pin(35, 45)
    return drawing


def measure(drawing, tmp_path):
    return strap.measure(drawing.write(tmp_path / "core.gds"), "lna_core", 3.0)


def test_straight_bar(tmp_path):
    result = measure(straight(), tmp_path)
    assert [(bar["length_um"], bar["width_um"]) for bar in result["bars"]] == [(60.0, 20.0)]
    # 2e-7 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l) for 60 x 20 x 3 um
    assert result["inductance"] == pytest.approx(26.85e-12, rel=2e-3)


def test_path_starts_at_the_cuts_centre(tmp_path):
    result = measure(straight(cut_centres=(22.0, 24.0, 26.0, 28.0)), tmp_path)
    assert result["bars"][0]["length_um"] == pytest.approx(40.0)


def test_l_shaped_path(tmp_path):
    result = measure(l_shaped(), tmp_path)
    assert [(bar["length_um"], bar["width_um"]) for bar in result["bars"]] == [(25.0, 10.0), (40.0, 10.0)]
    # 9.82 pH + 19.12 pH; one 65 um bar would give 37.0 pH
    assert result["inductance"] == pytest.approx(28.93e-12, rel=2e-3)


def test_collinear_rectangles_make_one_bar(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 30, 20)
    drawing.box(TOPMETAL2, 30, 0, 70, 20)
    drawing.cuts((2.0, 4.0, 6.0, 8.0), 10)
    drawing.pin(65, 10)
    result = measure(drawing, tmp_path)
    assert [(bar["length_um"], bar["width_um"]) for bar in result["bars"]] == [(60.0, 20.0)]


def test_shapes_of_other_nets_are_left_out(tmp_path):
    drawing = straight()
    drawing.box(TOPMETAL2, 0, 30, 200, 50)
    drawing.cuts((100.0,), 40)
    result = measure(drawing, tmp_path)
    assert result["cuts"] == 4
    assert result["inductance"] == pytest.approx(26.85e-12, rel=2e-3)


def test_written_table_feeds_the_generator(tmp_path, capsys):
    gds = straight().write(tmp_path / "core.gds")
    table = tmp_path / "strap.toml"
    assert strap.main([str(gds), str(table)]) == 0
    assert "l_strap_ph = 26.85" in capsys.readouterr().out
    values = tomllib.loads(table.read_text())
    assert values["bar"][0]["length_um"] == pytest.approx(60.0)
    assert values["l_strap_ph"] == pytest.approx(26.85, rel=2e-3)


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


def test_folded_path_fails(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 40, 10)
    drawing.box(TOPMETAL2, 30, 0, 40, 50)
    drawing.box(TOPMETAL2, 0, 40, 40, 50)
    drawing.cuts((6.0,), 5)
    drawing.pin(5, 45)
    with pytest.raises(strap.StrapError, match="3 bars"):
        measure(drawing, tmp_path)


def test_missing_gds_fails(tmp_path, capsys):
    assert strap.main([str(tmp_path / "absent.gds")]) == 2
    assert "no GDS" in capsys.readouterr().err


def test_l_shape_as_abutting_strips(tmp_path):
    # the same L written as maximal horizontal strips, as Magic writes it
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 40, 10)
    drawing.box(TOPMETAL2, 30, 10, 40, 50)
    drawing.cuts((6.0, 8.0, 12.0, 14.0), 5)
    drawing.pin(35, 45)
    result = measure(drawing, tmp_path)
    assert [(bar["length_um"], bar["width_um"]) for bar in result["bars"]] == [(25.0, 10.0), (40.0, 10.0)]


def test_square_corner_piece(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 30, 10)
    drawing.box(TOPMETAL2, 30, 0, 40, 10)
    drawing.box(TOPMETAL2, 30, 10, 40, 50)
    drawing.cuts((6.0, 8.0, 12.0, 14.0), 5)
    drawing.pin(35, 45)
    result = measure(drawing, tmp_path)
    assert [(bar["length_um"], bar["width_um"]) for bar in result["bars"]] == [(25.0, 10.0), (40.0, 10.0)]


def test_label_on_the_pin_purpose(tmp_path):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 70, 20)
    drawing.cuts((2.0, 4.0, 6.0, 8.0), 10)
    drawing.top.shapes(drawing.layout.layer(*PIN)).insert(db.DText("e1", db.DTrans(db.DVector(65, 10))))
    assert measure(drawing, tmp_path)["inductance"] == pytest.approx(26.85e-12, rel=2e-3)

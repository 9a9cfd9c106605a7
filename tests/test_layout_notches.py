"""The layout generator's Metal2 joins and stops beside wide straps (kit rules M2.b and M2.e)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lna_core_layout", ROOT / "layout" / "lna_core.py")
lna_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lna_core)


class Boxes:
    def __init__(self):
        self.boxes = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, x0, y0, x1, y1))


def strap(net, left, width, bottom=0.0, top=6.0):
    return (net, left, bottom, left + width, top)


@pytest.mark.parametrize("gap, joined", [(0.23, True), (0.25, False)])
def test_one_net_beside_a_wide_strap(gap, joined):
    drawing = Boxes()
    lna_core.fill_notches(drawing, [strap("vcc", 0.0, 0.40), strap("vcc", 0.40 + gap, 0.40)])
    if joined:
        assert drawing.boxes == [("metal2", 0.0, 0.0, pytest.approx(0.80 + gap), 6.0)]
    else:
        assert drawing.boxes == []


def test_one_net_narrow_straps_need_only_the_plain_space():
    # 0.23 um between two 0.30 um straps meets M2.b; M2.e does not apply below 0.39 um
    drawing = Boxes()
    lna_core.fill_notches(drawing, [strap("vcc", 0.0, 0.30), strap("vcc", 0.53, 0.30)])
    assert drawing.boxes == []


def test_one_net_short_run_needs_only_the_plain_space():
    # a parallel run of 0.9 um beside a wide strap: M2.e does not apply
    drawing = Boxes()
    lna_core.fill_notches(drawing, [strap("vcc", 0.0, 0.40), strap("vcc", 0.63, 0.40, bottom=5.1, top=8.0)])
    assert drawing.boxes == []


@pytest.mark.parametrize("gap, stops", [(0.23, True), (0.25, False)])
def test_two_nets_beside_a_wide_strap(gap, stops):
    drawing = Boxes()
    pieces = [strap("vcc", 0.0, 0.40), strap("vss", 0.40 + gap, 0.40)]
    if stops:
        with pytest.raises(SystemExit, match="metal2 of vcc and vss 0.230 um apart"):
            lna_core.fill_notches(drawing, pieces)
    else:
        lna_core.fill_notches(drawing, pieces)
    assert drawing.boxes == []

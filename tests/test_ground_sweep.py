import importlib.util
from pathlib import Path

import pytest

from amrova import MeasureError

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("ground_sweep", ROOT / "scripts" / "ground_sweep.py")
ground_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ground_sweep)

Criterion = ground_sweep.Criterion

CRITERIA = {
    "s21_db": Criterion("s21_db", "package_s21", 12, None),
    "s11_max_db": Criterion("s11_max_db", "package_s11", None, -8),
    "nf_db": Criterion("nf_db", "package_nf", None, 4.0),
    "k_min": Criterion("k_min", "package_rollett_k", 1.0, None),
    "delta_max": Criterion("delta_max", "package_delta", None, 1.0),
}

SP_POST = """s21_db = 14.8865
s11_max_db = -16.5601
s12_db = -30.1617
s22_db = -9.91779
k_min = 1.9976
delta_max = 0.957505
"""
SP_NAMES = ground_sweep.BENCHES["package_sp"]
EXTRACTED_CELLS = "* The cells of bench package_sp\n* lna_core, extracted by Magic\n.subckt lna_core rfin\n"


def point(s21=15.0, s11=-15.0, nf=2.0, k=2.0, delta=0.9):
    return {"s21_db": s21, "s11_max_db": s11, "nf_db": nf, "k_min": k, "delta_max": delta}


def fake_run(out, bench, corner, post, cells=EXTRACTED_CELLS):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    (folder / "cells.spice").write_text(cells)
    return out


# parsing

def test_figures_read_as_printed():
    figures = ground_sweep.parse_figures(SP_POST, SP_NAMES, "post.log")
    assert figures == {"s21_db": 14.8865, "s11_max_db": -16.5601, "k_min": 1.9976, "delta_max": 0.957505}


@pytest.mark.parametrize("text", [
    SP_POST.replace("k_min = 1.9976\n", ""),
    SP_POST.replace("1.9976", "nan"),
    SP_POST.replace("1.9976", "inf"),
    SP_POST.replace("1.9976", ""),
    SP_POST.replace("1.9976", "abc"),
    SP_POST.replace("1.9976", "1.9976 dB"),
    SP_POST + "k_min = 2.1\n",
], ids=["missing", "nan", "inf", "empty", "word", "unit", "twice"])
def test_bad_figure_fails(text):
    with pytest.raises(MeasureError, match="k_min"):
        ground_sweep.parse_figures(text, SP_NAMES, "post.log")


def test_run_folder_is_read(tmp_path):
    out = fake_run(tmp_path / "run", "package_sp", "tt_l_ground_100p", SP_POST)
    assert ground_sweep.read_run(out, "package_sp")["s21_db"] == 14.8865


def test_run_without_post_log_fails(tmp_path):
    (tmp_path / "run" / "spec" / "package_noise").mkdir(parents=True)
    with pytest.raises(MeasureError, match="0 found"):
        ground_sweep.read_run(tmp_path / "run", "package_noise")


def test_run_with_two_folders_fails(tmp_path):
    out = fake_run(tmp_path / "run", "package_noise", "tt_l_ground_0p", "nf_db = 1.58\n")
    fake_run(tmp_path / "stale", "package_noise", "tt_l_ground_100p", "nf_db = 1.62\n")
    (tmp_path / "stale" / "spec" / "package_noise" / "tt_l_ground_100p").rename(
        out / "spec" / "package_noise" / "tt_l_ground_100p")
    with pytest.raises(MeasureError, match="2 found"):
        ground_sweep.read_run(out, "package_noise")


def test_schematic_run_fails(tmp_path):
    out = fake_run(tmp_path / "run", "package_noise", "tt", "nf_db = 1.58\n",
                   cells="* The cells of bench package_noise\n* lna_core, its schematic\n")
    with pytest.raises(MeasureError, match="not the extracted core"):
        ground_sweep.read_run(out, "package_noise")


def test_noise_run_with_empty_figure_fails(tmp_path):
    out = fake_run(tmp_path / "run", "package_noise", "tt", "nf_db = \n")
    with pytest.raises(MeasureError, match="nf_db"):
        ground_sweep.read_run(out, "package_noise")


# the configuration's rows

def test_criteria_of_the_package_configuration():
    criteria = ground_sweep.read_criteria(ROOT / "signoff" / "package.toml")
    assert criteria == CRITERIA


def test_configuration_without_a_row_fails(tmp_path):
    config = tmp_path / "package.toml"
    config.write_text((ROOT / "signoff" / "package.toml").read_text().replace("package_noise.nf_db", "noise.nf_db"))
    with pytest.raises(MeasureError, match="nf_db"):
        ground_sweep.read_criteria(config)


# largest inductance

def test_limit_between_points():
    points = [(0, point(s21=16)), (100, point(s21=14)), (200, point(s21=10))]
    found = ground_sweep.limit(points, CRITERIA["s21_db"])
    assert (found.l_ph, found.bound) == (pytest.approx(150), "interpolated")


def test_limit_of_an_upper_bound():
    points = [(0, point(s11=-20)), (100, point(s11=-9)), (200, point(s11=-5))]
    assert ground_sweep.limit(points, CRITERIA["s11_max_db"]).l_ph == pytest.approx(125)


def test_limit_at_the_first_miss():
    points = [(0, point(k=2.0)), (100, point(k=0.9)), (200, point(k=1.5))]
    assert ground_sweep.limit(points, CRITERIA["k_min"]).l_ph == pytest.approx(100 / 1.1)


def test_limit_beyond_the_sweep():
    found = ground_sweep.limit([(0, point()), (250, point())], CRITERIA["nf_db"])
    assert (found.l_ph, found.bound, found.text()) == (250, "at least", "at least 250")


def test_limit_below_the_sweep():
    found = ground_sweep.limit([(0, point(delta=1.02)), (100, point())], CRITERIA["delta_max"])
    assert (found.l_ph, found.bound) == (0, "below")


def test_missing_figure_at_a_point_fails():
    with pytest.raises(MeasureError, match="k_min missing at 100 pH"):
        ground_sweep.limit([(0, point()), (100, {"s21_db": 14.0})], CRITERIA["k_min"])


def test_limit_is_rounded_down():
    assert ground_sweep.Limit(125.9, "interpolated").text() == "125"


SWEEP = {
    "tt": [(0, point(s21=16, s11=-20)), (100, point(s21=14, s11=-12)), (200, point(s21=13, s11=-10))],
    "ff_cold": [(0, point(s21=16, s11=-20)), (100, point(s21=14, s11=-9)), (200, point(s21=10, s11=-5))],
    "ss_hot": [(0, point(s21=14, nf=3.0)), (100, point(s21=13, nf=3.5)), (200, point(s21=11, nf=4.5))],
}


def test_worst_corner():
    worst, corners = ground_sweep.overall_limit(SWEEP, CRITERIA)
    assert (worst.corner, worst.figure, worst.bound) == ("ff_cold", "s11_max_db", "interpolated")
    assert worst.l_ph == pytest.approx(125)
    assert corners["tt"].bound == "at least"
    assert corners["ss_hot"].l_ph == pytest.approx(150)
    assert corners["ss_hot"].figure == "s21_db"


def test_a_miss_at_the_first_point_is_the_worst():
    sweep = dict(SWEEP, ss_cold=[(0, point(k=0.95)), (100, point())])
    worst, _ = ground_sweep.overall_limit(sweep, CRITERIA)
    assert (worst.corner, worst.bound, worst.figure) == ("ss_cold", "below", "k_min")


def test_record_names_the_limit_and_its_runs(tmp_path):
    text = ground_sweep.record(SWEEP, CRITERIA, ["doc/ground_inductance.md"], ROOT / "build" / "ground_sweep",
                               "commit 0123abc")
    lines = text.splitlines()
    assert lines[2].startswith("Generated by scripts/ground_sweep.py")
    assert "at the worst corner (ff_cold) is **125 pH**, set by S11." in text
    assert "--at l_ground=VALUEp --out build/ground_sweep/BENCH-CORNER-VALUEph" in text
    assert "commit 0123abc" in text
    assert "| ff_cold | 125 | S11 |" in lines
    assert "| tt | at least 200 | - |" in lines
    assert "| 200 | 10.00 | -5.00 | 2.00 | 2.000 | 0.900 | S21, S11 |" in lines

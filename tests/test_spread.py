import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from amrova import MeasureError, names
from amrova.spread import check_vbe_distinct, s21_spread_db, spread_figures

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_case(deck, folder):
    shutil.copy(CASES / deck, folder)
    r = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return folder


def post(folder):
    return subprocess.run([sys.executable, "-m", "amrova.post", "spread"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})


def s21_db(shunt, first=5.0, second=120.0, z0=50.0):
    zm = shunt * (second + z0) / (shunt + second + z0)
    return 20 * math.log10(2 * zm / (z0 + first + zm) * z0 / (second + z0))


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return run_case("spread_pad.cir", tmp_path_factory.mktemp("spread"))


@pytest.fixture(scope="module")
def stuck(tmp_path_factory):
    return run_case("spread_pad_stuck.cir", tmp_path_factory.mktemp("stuck"))


def test_spread_of_a_warming_resistor(good):
    s21 = [s21_db(30 * (1 + 3e-3 * (t - 27))) for t in (-40, 27, 125)]
    expected = max(s21) - min(s21)
    assert expected > 2
    figures, rows = spread_figures(good)
    assert figures["s21_spread_db"] == pytest.approx(expected, abs=1e-6)
    assert [r[1] for r in rows] == pytest.approx(s21, abs=1e-6)
    vbe = [r[2] for r in rows]
    assert vbe[0] > vbe[1] + 0.05 and vbe[1] > vbe[2] + 0.05
    r = post(good)
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == [f"s21_spread_db = {expected:.6g}"]


def test_spread_fails_when_the_temperature_did_not_take(stuck):
    with pytest.raises(MeasureError, match="temperature did not change"):
        spread_figures(stuck)
    r = post(stuck)
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("vbe", [
    (0.80, 0.80, 0.80),
    (0.80, 0.7995, 0.70),
    (0.70, 0.80, 0.8009),
    (0.80, 0.70, 0.7991),
    (0.8, 0.8009, 0.9),
])
def test_close_vbe_fails(vbe):
    with pytest.raises(MeasureError):
        check_vbe_distinct(vbe)
    with pytest.raises(MeasureError):
        s21_spread_db([10.0, 11.0, 12.0], vbe)


def test_distinct_vbe_passes():
    assert s21_spread_db([12.0, 10.5, 11.0], [0.90, 0.80, 0.7985]) == pytest.approx(1.5)
    assert s21_spread_db([11.0, 10.5, 12.0], [0.7985, 0.80, 0.90]) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        s21_spread_db([12.0, 10.5], [0.9, 0.8, 0.7])


@pytest.mark.parametrize("damaged", [names.SPREAD_SP_RAW, names.SPREAD_OP_RAW])
@pytest.mark.parametrize("how", ["missing", "truncated"])
def test_spread_fails_on_bad_file(good, tmp_path, damaged, how):
    for f in good.glob("*.raw"):
        shutil.copy(f, tmp_path)
    path = tmp_path / damaged.format(t=125)
    if how == "missing":
        path.unlink()
    else:
        data = path.read_bytes()
        start = data.index(b"Values:")
        path.write_bytes(data[: start + (len(data) - start) // 2])
    with pytest.raises(MeasureError):
        spread_figures(tmp_path)
    assert post(tmp_path).returncode != 0

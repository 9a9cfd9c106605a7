import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError, names
from amrova.noise import nf_db
from amrova.p1db import ip1db_dbm, sweep_points
from amrova.sp import sp_figures
from amrova.tran import last_periods, max_over, mean_ma, supply_power_mw, tran_figures
from amrova.raw import read_raw

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
RA, RSHUNT, RB = 5.0, 30.0, 120.0
Z0 = 50.0
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = [-+]?[0-9.]+(e[-+]?[0-9]+)?$")


def run_case(deck, folder):
    for name in ("pad.lib", "amp.lib", deck):
        shutil.copy(CASES / name, folder)
    r = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return folder


def post(bench, folder):
    return subprocess.run([sys.executable, "-m", "amrova.post", bench], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})


def figures_of(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(FIGURE.match(line) for line in lines), result.stdout
    return {k: float(v) for k, v in (line.split(" = ") for line in lines)}


def par(a, b):
    return a * b / (a + b)


def pad(first, shunt, second):
    """S11, S21 (= S12), S22 of a resistive tee between 50 ohm ports, from circuit analysis."""
    zin = first + par(shunt, second + Z0)
    zout = second + par(shunt, first + Z0)
    zm = par(shunt, second + Z0)
    s21 = 2 * zm / (Z0 + first + zm) * Z0 / (second + Z0)
    return (zin - Z0) / (zin + Z0), s21, (zout - Z0) / (zout + Z0)


def db(x):
    return 20 * math.log10(abs(x))


FWD = pad(RA, RSHUNT, RB)
REV = pad(RB, RSHUNT, RA)


def truncate(path):
    data = path.read_bytes()
    start = data.index(b"Values:") if b"Values:" in data else data.index(b"Binary:")
    path.write_bytes(data[: start + (len(data) - start) // 2])


def copy_run(src, dst):
    for f in src.glob("*.raw"):
        shutil.copy(f, dst)
    return dst


def damage(path, how):
    if how == "missing":
        path.unlink()
    else:
        truncate(path)


@pytest.fixture(scope="module", params=["fwd", "rev"])
def sp_run(request, tmp_path_factory):
    return request.param, run_case(f"pad_sp_{request.param}.cir", tmp_path_factory.mktemp("sp"))


def test_analytic_pad_is_unequal():
    s11, s21, s22 = FWD
    assert abs(s11 - s22) > 0.3 and abs(s11 - REV[2]) < 1e-12 and abs(s21 - REV[1]) < 1e-12


def test_sp_figures_match_analysis(sp_run):
    order, folder = sp_run
    s11, s21, s22 = FWD if order == "fwd" else REV
    fig = sp_figures(folder / names.SP_WIDE_RAW, folder / names.SP_BAND_RAW)
    delta = s11 * s22 - s21 * s21
    k = (1 - s11**2 - s22**2 + delta**2) / (2 * s21 * s21)
    assert fig["s21_db"] == pytest.approx(db(s21), abs=1e-6)
    assert fig["s12_db"] == pytest.approx(db(s21), abs=1e-6)
    assert fig["s11_max_db"] == pytest.approx(db(s11), abs=1e-6)
    assert fig["s22_db"] == pytest.approx(db(s22), abs=1e-6)
    assert fig["k_min"] == pytest.approx(k, rel=1e-6)
    assert fig["delta_max"] == pytest.approx(abs(delta), rel=1e-6)


def test_sp_ports_swap(tmp_path_factory):
    fwd = run_case("pad_sp_fwd.cir", tmp_path_factory.mktemp("f"))
    rev = run_case("pad_sp_rev.cir", tmp_path_factory.mktemp("r"))
    a = sp_figures(fwd / names.SP_WIDE_RAW, fwd / names.SP_BAND_RAW)
    b = sp_figures(rev / names.SP_WIDE_RAW, rev / names.SP_BAND_RAW)
    assert a["s11_max_db"] == pytest.approx(b["s22_db"], abs=1e-6)
    assert a["s22_db"] == pytest.approx(b["s11_max_db"], abs=1e-6)
    assert abs(a["s11_max_db"] - a["s22_db"]) > 5


def amp_s(order):
    """S of the transconductor two-port from its Y matrix: S = (I - Z0 Y)(I + Z0 Y)^-1."""
    ga, gb, gf, gm = 1 / 150, 1 / 80, 1 / 400, 0.08
    y = np.array([[ga + gf, -gf], [gm - gf, gb + gf]])
    if order == "rev":
        y = y[::-1, ::-1]
    return (np.eye(2) - Z0 * y) @ np.linalg.inv(np.eye(2) + Z0 * y)


@pytest.mark.parametrize("order", ["fwd", "rev"])
def test_sp_of_a_non_reciprocal_two_port(order, tmp_path):
    folder = run_case(f"amp_sp_{order}.cir", tmp_path)
    s = amp_s(order)
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    k = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[0, 1] * s[1, 0]))
    assert abs(db(s[1, 0]) - db(s[0, 1])) > 10 and abs(db(s[0, 0]) - db(s[1, 1])) > 1
    fig = figures_of(post("sp", folder))
    assert fig["s21_db"] == pytest.approx(db(s[1, 0]), abs=1e-4)
    assert fig["s12_db"] == pytest.approx(db(s[0, 1]), abs=1e-4)
    assert fig["s11_max_db"] == pytest.approx(db(s[0, 0]), abs=1e-4)
    assert fig["s22_db"] == pytest.approx(db(s[1, 1]), abs=1e-4)
    assert fig["k_min"] == pytest.approx(k, rel=1e-5)
    assert fig["delta_max"] == pytest.approx(abs(delta), rel=1e-5)


def test_sp_post(sp_run):
    order, folder = sp_run
    fig = figures_of(post("sp", folder))
    assert set(fig) == {"s21_db", "s11_max_db", "s12_db", "s22_db", "k_min", "delta_max"}
    s11, s21, s22 = FWD if order == "fwd" else REV
    assert fig["s21_db"] == pytest.approx(db(s21), abs=1e-4)
    assert fig["s11_max_db"] == pytest.approx(db(s11), abs=1e-4)


@pytest.mark.parametrize("damaged", [names.SP_WIDE_RAW, names.SP_BAND_RAW])
@pytest.mark.parametrize("how", ["missing", "truncated"])
def test_sp_fails_on_bad_file(sp_run, tmp_path, damaged, how):
    folder = copy_run(sp_run[1], tmp_path)
    damage(folder / damaged, how)
    with pytest.raises(MeasureError):
        sp_figures(folder / names.SP_WIDE_RAW, folder / names.SP_BAND_RAW)
    r = post("sp", folder)
    assert r.returncode != 0 and r.stdout == ""


def test_sp_fails_when_band_misses_f0(sp_run):
    folder = sp_run[1]
    with pytest.raises(MeasureError):
        sp_figures(folder / names.SP_WIDE_RAW, folder / names.SP_BAND_RAW, f0=6.0e9)


@pytest.fixture(scope="module", params=["fwd", "rev"])
def noise_run(request, tmp_path_factory):
    return request.param, run_case(f"pad_noise_{request.param}.cir", tmp_path_factory.mktemp("noise"))


def test_nf_of_pad_is_its_available_loss(noise_run):
    order, folder = noise_run
    s11, s21, s22 = FWD if order == "fwd" else REV
    available_loss_db = -10 * math.log10(s21**2 / (1 - s22**2))
    assert nf_db(folder / names.NOISE_RAW) == pytest.approx(available_loss_db, abs=1e-4)
    assert figures_of(post("noise", folder))["nf_db"] == pytest.approx(available_loss_db, abs=1e-4)


def test_nf_orders_differ(noise_run):
    loss = {o: -10 * math.log10(s[1] ** 2 / (1 - s[2] ** 2)) for o, s in (("fwd", FWD), ("rev", REV))}
    assert abs(loss["fwd"] - loss["rev"]) > 0.5


@pytest.mark.parametrize("how", ["missing", "truncated"])
def test_noise_fails_on_bad_file(noise_run, tmp_path, how):
    folder = copy_run(noise_run[1], tmp_path)
    damage(folder / names.NOISE_RAW, how)
    with pytest.raises(MeasureError):
        nf_db(folder / names.NOISE_RAW)
    assert post("noise", folder).returncode != 0


@pytest.fixture(scope="module", params=["fwd", "rev"])
def tran_run(request, tmp_path_factory):
    return request.param, run_case(f"pad_tran_{request.param}.cir", tmp_path_factory.mktemp("tran"))


def test_tran_figures(tran_run):
    order, folder = tran_run
    s21 = (FWD if order == "fwd" else REV)[1]
    fig = tran_figures(folder / names.TRAN_RAW)
    assert fig["gain_db"] == pytest.approx(db(s21), abs=0.01)
    assert fig["p_mw"] == pytest.approx(2.5**2 / 1e3 * 1e3 + 2.5**2 / 2.5e3 * 1e3, rel=1e-6)
    assert fig["ic1_ma"] == pytest.approx(2.5, abs=1e-4)
    assert fig["vce_max_v"] == pytest.approx(1 + 0.05 * s21, abs=1e-4)
    assert figures_of(post("tran", folder)) == pytest.approx(fig, rel=1e-5)


def test_tran_parts(tran_run):
    raw = read_raw(tran_run[1] / names.TRAN_RAW)
    t = raw.real("time")
    window = last_periods(t)
    assert window[1] - window[0] == pytest.approx(names.TRAN_PERIODS / names.F0_HZ)
    q1, q2 = raw.real("vce_q1"), raw.real("vce_q2")
    assert max_over(t, [q2], window) == pytest.approx(1.005, abs=1e-9)
    assert max_over(t, [q1, q2], window) == max_over(t, [q2, q1], window) > 1.005
    # the tone has not started before 0.3 ns: the quiet window sees the same power
    assert supply_power_mw(t, raw.real("v(vcc)"), raw.real("i(vcc)"), (0.0, 0.3e-9)) == pytest.approx(8.75)
    with pytest.raises(MeasureError):
        supply_power_mw(t, raw.real("v(vcc)"), -raw.real("i(vcc)"), window)
    # the tone on ic1 is 5 |S21| mA: half a period more would move the mean
    half = (window[0] - 0.5 / names.F0_HZ, window[1])
    assert abs(mean_ma(t, raw.real("ic1"), half) - 2.5) > 1e-3


@pytest.mark.parametrize("how", ["missing", "truncated"])
def test_tran_fails_on_bad_file(tran_run, tmp_path, how):
    folder = copy_run(tran_run[1], tmp_path)
    damage(folder / names.TRAN_RAW, how)
    with pytest.raises(MeasureError):
        tran_figures(folder / names.TRAN_RAW)
    assert post("tran", folder).returncode != 0


def test_tran_fails_when_run_too_short(tran_run):
    with pytest.raises(MeasureError):
        tran_figures(tran_run[1] / names.TRAN_RAW, periods=100)


@pytest.fixture(scope="module")
def p1db_run(tmp_path_factory):
    return run_case("pad_p1db.cir", tmp_path_factory.mktemp("p1db"))


def test_p1db_sweep_points(p1db_run):
    points = sorted(sweep_points(p1db_run))
    assert [p for p, _ in points] == pytest.approx([-30, -20, -10], abs=0.01)
    assert [g for _, g in points] == pytest.approx([db(FWD[1])] * 3, abs=0.01)


def test_p1db_fails_on_a_linear_pad(p1db_run):
    with pytest.raises(MeasureError, match="never"):
        ip1db_dbm(sweep_points(p1db_run))
    r = post("p1db", p1db_run)
    assert r.returncode != 0 and r.stdout == ""


@pytest.mark.parametrize("how", ["missing", "truncated"])
def test_p1db_fails_on_bad_file(p1db_run, tmp_path, how):
    folder = copy_run(p1db_run, tmp_path)
    if how == "missing":
        for f in folder.glob(names.P1DB_GLOB):
            f.unlink()
    else:
        truncate(folder / "p1db_1.raw")
    with pytest.raises(MeasureError):
        sweep_points(folder)


def test_post_rejects_unknown_bench(tmp_path):
    r = post("nokit", tmp_path)
    assert r.returncode != 0 and r.stdout == ""

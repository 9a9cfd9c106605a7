import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError, names
from amrova.noise import nf_db, nf_minimum, nf_spectrum

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
RS, RP, L, C = 50.0, 200.0, 2e-9, 0.351808e-12


def expected_nf_db(f):
    x = 2 * np.pi * f * L - 1 / (2 * np.pi * f * C)
    return 10 * np.log10(1 + (RS**2 + x**2) / (RS * RP))


def post(folder):
    return subprocess.run([sys.executable, "-m", "amrova.post", "nf_sweep"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nf_sweep")
    shutil.copy(CASES / "tank_nf_sweep.cir", folder)
    r = subprocess.run(["ngspice", "-b", "tank_nf_sweep.cir"], cwd=folder, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return folder


def test_spectrum_follows_the_tank(sweep):
    f, nf = nf_spectrum(sweep / names.NF_SWEEP_RAW)
    assert f.size == 111
    assert f[0] == pytest.approx(1e9) and f[-1] == pytest.approx(12e9)
    assert nf == pytest.approx(expected_nf_db(f), abs=1e-4)
    # the tank's reactance raises NF well away from resonance
    assert nf[0] > 10 and nf[-1] > 3


def test_minimum_at_resonance(sweep):
    f_min, nf_min = nf_minimum(*nf_spectrum(sweep / names.NF_SWEEP_RAW))
    assert f_min == pytest.approx(6e9, rel=1e-6)
    assert nf_min == pytest.approx(10 * math.log10(1 + RS / RP), abs=1e-4)


def test_post_figures(sweep):
    result = post(sweep)
    assert result.returncode == 0, result.stderr
    figures = {k: float(v) for k, v in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["nf_min_ghz"] == pytest.approx(6.0, rel=1e-6)
    assert figures["nf_min_db"] == pytest.approx(10 * math.log10(1.25), abs=1e-4)
    assert figures["nf_db"] == pytest.approx(float(expected_nf_db(np.array(names.F0_HZ))), abs=1e-4)
    assert figures["nf_db"] == pytest.approx(nf_db(sweep / names.NF_SWEEP_RAW), abs=1e-6)


@pytest.mark.parametrize("nf, k", [([1.0, 2.0, 3.0], 0), ([3.0, 2.0, 1.0], 2), ([2.0, 0.5, 3.0], 1),
                                   ([3.0, 0.5, 2.0], 1)])
def test_minimum_picks_the_lowest(nf, k):
    f = [1e9, 2e9, 3e9]
    assert nf_minimum(f, nf) == (f[k], nf[k])


@pytest.mark.parametrize("f, nf", [([], []), ([1e9, 2e9], [1.0]), ([1e9, 2e9], [1.0, float("nan")]),
                                   ([[1e9, 2e9]], [[1.0, 2.0]])])
def test_minimum_refuses_bad_vectors(f, nf):
    with pytest.raises(MeasureError):
        nf_minimum(f, nf)


@pytest.mark.parametrize("how", ["missing", "truncated"])
def test_bad_file_fails(sweep, tmp_path, how):
    path = tmp_path / names.NF_SWEEP_RAW
    if how == "truncated":
        data = (sweep / names.NF_SWEEP_RAW).read_bytes()
        start = data.index(b"Values:")
        path.write_bytes(data[: start + (len(data) - start) // 2])
    with pytest.raises(MeasureError):
        nf_spectrum(path)
    assert post(tmp_path).returncode != 0


def test_too_few_points_fail(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad")
    for name in ("pad.lib", "pad_noise_fwd.cir"):
        shutil.copy(CASES / name, folder)
    r = subprocess.run(["ngspice", "-b", "pad_noise_fwd.cir"], cwd=folder, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    with pytest.raises(MeasureError, match="at least"):
        nf_spectrum(folder / names.NOISE_RAW)

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amrova import MeasureError
from amrova.raw import read_raw

CASES = Path(__file__).parent / "cases"


def run_case(deck, folder, binary=False):
    shutil.copy(CASES / "pad.lib", folder)
    text = (CASES / deck).read_text()
    if binary:
        text = text.replace("set filetype=ascii", "set filetype=binary")
    (folder / deck).write_text(text)
    r = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return folder


@pytest.fixture(scope="module")
def ascii_run(tmp_path_factory):
    return run_case("pad_sp_fwd.cir", tmp_path_factory.mktemp("ascii"))


@pytest.fixture(scope="module")
def binary_run(tmp_path_factory):
    return run_case("pad_sp_fwd.cir", tmp_path_factory.mktemp("binary"), binary=True)


def test_ascii_and_binary_agree(ascii_run, binary_run):
    a = read_raw(ascii_run / "sp_band.raw")
    b = read_raw(binary_run / "sp_band.raw")
    assert b"Binary:" in (binary_run / "sp_band.raw").read_bytes()
    assert a.names() == b.names() == ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    for n in a.names():
        assert np.allclose(a.vector(n), b.vector(n), rtol=1e-12, atol=0)
    assert a.real("frequency")[0] == 5.85e9 and a.real("frequency").size == 16
    assert np.iscomplexobj(a.vector("S_2_1"))


def test_vector_aliases(tmp_path_factory):
    folder = shutil.copytree(CASES, tmp_path_factory.mktemp("alias") / "c")
    r = subprocess.run(["ngspice", "-b", "pad_tran_fwd.cir"], cwd=folder, capture_output=True, timeout=300)
    assert r.returncode == 0
    raw = read_raw(folder / "tran.raw")
    assert np.array_equal(raw.vector("i(vcc)"), raw.vector("vcc#branch"))
    assert np.array_equal(raw.vector("v(vout)"), raw.vector("VOUT"))
    with pytest.raises(MeasureError, match="no vector"):
        raw.vector("v(nowhere)")
    with pytest.raises(MeasureError):
        read_raw(folder / "sp_band.raw")


@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_every_cut_fails(kind, ascii_run, binary_run, tmp_path):
    src = (ascii_run if kind == "ascii" else binary_run) / "sp_band.raw"
    data = src.read_bytes()
    start = data.index(b"Values:" if kind == "ascii" else b"Binary:")
    # an ascii file without its closing blank line is still whole
    end = len(data) - 1 if kind == "ascii" else len(data)
    cuts = sorted(set(range(0, start + 10)) | set(range(start + 10, end, 7)) | set(range(end - 60, end)))
    target = tmp_path / "cut.raw"
    for cut in cuts:
        target.write_bytes(data[:cut])
        with pytest.raises(MeasureError):
            read_raw(target)


def test_missing_empty_and_garbled(ascii_run, tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "text.raw")
    good = (ascii_run / "sp_band.raw").read_text()
    for bad in (good.replace("No. Points: 16", "No. Points: 15"),
                good.replace("No. Points: 16", "No. Points: 17"),
                good.replace("No. Variables: 5", "No. Variables: 4"),
                good.replace("5.850000000000000e+09", "nan", 1)):
        assert bad != good
        (tmp_path / "bad.raw").write_text(bad)
        with pytest.raises(MeasureError):
            read_raw(tmp_path / "bad.raw")

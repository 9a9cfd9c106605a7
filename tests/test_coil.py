import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amrova.raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def parameters():
    text = (ROOT / "spice" / "amrova_params.sp").read_text()
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", text)}


def coil_quality(tmp_path, name, celsius):
    values = parameters()
    deck = (CASES / "coil_y11.sp").read_text()
    deck = deck.replace("../../spice/", str(ROOT / "spice") + "/")
    deck = re.sub(r"\.param which_.*", " ".join(
        [".param"] + [f"which_{part}={{{name}_{part}}}" for part in ("l", "rs", "cs", "cox", "rsub")]), deck)
    deck = deck.replace(".control", f".temp {celsius}\n.control")
    (tmp_path / "coil.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "coil.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    raw = read_raw(tmp_path / "coil_y11.raw")
    frequency, y11 = raw.real("frequency"), raw.vector("y11")
    y = np.interp(5.9e9, frequency, y11.real) + 1j * np.interp(5.9e9, frequency, y11.imag)
    return -y.imag / y.real, values



@pytest.mark.parametrize("name", ["lb", "lc", "le"])
def test_coil_q_is_ten_at_f0(tmp_path, name):
    quality, _ = coil_quality(tmp_path, name, 27)
    assert quality == pytest.approx(10.0, rel=0.02)


def test_coil_q_falls_when_hot(tmp_path):
    cold, _ = coil_quality(tmp_path, "lb", 27)
    hot, _ = coil_quality(tmp_path, "lb", 125)
    assert hot < cold * 0.9

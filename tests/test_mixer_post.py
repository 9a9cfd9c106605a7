import numpy as np
import pytest

from amrova import post
from amrova.errors import MeasureError


def ascii_raw(path, columns):
    """An ngspice ASCII raw file of one real transient plot, time first."""
    names = list(columns)
    count = len(columns[names[0]])
    lines = ["Title: test case", "Date: -", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for i in range(count):
        lines.append(f" {i}\t{columns[names[0]][i]:.12e}")
        lines += [f"\t{columns[name][i]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def vce_case(tmp_path, first, second):
    # 600 ns: 100 ns of settling, then the 500 ns window of one IF period at 2 MHz
    t = np.linspace(0, 600e-9, 601)
    flat = np.full(t.size, 1.0)
    peaked = np.full(t.size, 1.2)
    peaked[50] = 2.0      # before the window: ignored
    peaked[300] = 1.4     # inside it
    columns = {"time": t, first: flat, second: peaked}
    return ascii_raw(tmp_path / "case.raw", columns)


@pytest.mark.parametrize("first, second", [("vce_a", "vce_b"), ("vce_b", "vce_a")])
def test_vce_max_takes_the_window_of_every_vce_vector(tmp_path, first, second):
    assert post._vce_max_v(vce_case(tmp_path, first, second)) == pytest.approx(1.4, abs=1e-9)


def test_vce_max_needs_vce_vectors(tmp_path):
    with pytest.raises(MeasureError):
        post._vce_max_v(vce_case(tmp_path, "other_a", "other_b"))


def mixer_case(tmp_path, rfin_share):
    """A mixer run with known figures: the outputs at 4 times half the EMF, rfin at rfin_share of the EMF."""
    f_lo, f_if = 5.9e9, 2e6
    t = np.linspace(0, 600e-9, 96001)
    emf = 0.02 * np.cos(2 * np.pi * (f_lo + f_if) * t)
    columns = {"time": t, "v(src)": emf, "v(rfin)": rfin_share * emf,
               "bbi": 0.04 * np.cos(2 * np.pi * f_if * t), "bbq": 0.04 * np.sin(2 * np.pi * f_if * t),
               "i_vcc": np.full(t.size, 2e-3), "v(vcc)": np.full(t.size, 2.5), "vce_a": np.full(t.size, 1.1)}
    folder = tmp_path / "run"
    folder.mkdir()
    ascii_raw(folder / "mixer_tran.raw", columns)
    return folder


@pytest.mark.parametrize("rfin_share, cg", [(0.5, 20 * np.log10(4)), (0.4, 20 * np.log10(5))])
def test_mixer_cg_is_taken_against_the_rf_at_rfin(tmp_path, rfin_share, cg):
    out = post.figures("mixer_tran", mixer_case(tmp_path, rfin_share))
    assert out["cg_db"] == pytest.approx(cg, abs=0.01)
    assert out["p_mw"] == pytest.approx(5.0, rel=1e-6)
    assert out["vce_max_v"] == pytest.approx(1.1, abs=1e-9)

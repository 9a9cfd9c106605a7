import numpy as np
import pytest

from amrova import iq, post
from amrova.errors import MeasureError
from amrova.raw import read_raw

F_LO, F_IF = 5.9e9, 2e6
# five points a LO period carry the LO and its second harmonic, enough for these cases; the
# run starts 0.4 ns before the window, the last quarter IF period
T = np.linspace(iq.SETTLE_S - 0.4e-9, iq.SETTLE_S + iq.WINDOW_S, int(round((iq.WINDOW_S + 0.4e-9) * F_LO * 5)) + 1)


def ascii_raw(path, columns):
    """An ngspice ASCII raw file of one real transient plot, time first."""
    names = list(columns)
    count = len(columns[names[0]])
    lines = ["Title: test case", "Date: -", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for i in range(count):
        lines.append(f" {i}\t{columns[names[0]][i]:.15e}")
        lines += [f"\t{columns[name][i]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(value, t=T):
    return np.full(t.size, value)


def peaked(base, top, at, t=T):
    """base everywhere, top at the sample nearest `at` (s)."""
    x = flat(base, t)
    x[np.argmin(np.abs(t - at))] = top
    return x


def headroom(first="a", second="b", t=T):
    """HBT and MOS vectors with known extremes; first and second name which device holds them."""
    before = t[0] + 0.1e-9
    inside = t[0] + 60e-9
    return {
        "lo_i": 0.3 * np.cos(2 * np.pi * F_LO * t), "lo_q": 0.3 * np.sin(2 * np.pi * F_LO * t),
        "vce_cb_p": peaked(0.9, 2.0, before, t), "vce_cb_n": flat(0.95, t),
        f"vce_qi_{first}": peaked(1.0, 1.3, inside, t), f"vce_qi_{second}": flat(1.1, t),
        "vce_qq_1": flat(1.05, t), "v(vce_bias_qa)": peaked(0.75, 1.4, inside + 1e-9, t),
        "vbc_cb_p": flat(-0.2, t), "vbc_cb_n": peaked(-0.2, 0.5, before, t),
        f"vbc_qi_{first}": peaked(-0.05, 0.21, inside, t), f"vbc_qi_{second}": flat(0.1, t),
        "vbc_qq_1": flat(-0.1, t), "vbc_bias_qb": flat(-0.3, t),
        f"vds_m{first}": peaked(1.2, 0.5, inside, t), f"vdss_m{first}": flat(0.27, t),
        f"vds_m{second}": flat(-0.9, t), f"vdss_m{second}": flat(0.4, t),
    }


def write(tmp_path, name, columns):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    ascii_raw(folder / name, {"time": T, **columns})
    return folder


def raw_of(tmp_path, columns, t=T):
    return read_raw(ascii_raw(tmp_path / "case.raw", {"time": t, **columns}))


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_largest_vce_and_vbc_inside_the_window(tmp_path, first, second):
    raw = raw_of(tmp_path, headroom(first, second))
    span = iq.window(T)
    # the v(...) name that ngspice gives a copied node voltage counts too
    assert post._largest(raw, "vce", post.MIXER_HBTS, span) == (pytest.approx(1.4, abs=1e-12), "vce_bias_qa")
    assert post._largest(raw, "vbc", post.MIXER_HBTS, span) == (pytest.approx(0.21, abs=1e-12), f"vbc_qi_{first}")


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_smallest_mos_margin(tmp_path, first, second):
    raw = raw_of(tmp_path, headroom(first, second))
    # 0.5 - 0.27 against |-0.9| - 0.4
    assert post._mos_margin_v(raw, iq.window(T)) == pytest.approx(0.23, abs=1e-12)


@pytest.mark.parametrize("drop, read", [
    ("vce_qq_1", lambda raw, span: post._largest(raw, "vce", post.MIXER_HBTS, span)),
    ("v(vce_bias_qa)", lambda raw, span: post._largest(raw, "vce", post.MIXER_HBTS, span)),
    ("vbc_bias_qb", lambda raw, span: post._largest(raw, "vbc", post.MIXER_HBTS, span)),
    ("vdss_mb", post._mos_margin_v),
    ("lo_q", post._at_lo_instants)])
def test_a_missing_vector_fails(tmp_path, drop, read):
    columns = headroom()
    del columns[drop]
    with pytest.raises(MeasureError):
        read(raw_of(tmp_path, columns), iq.window(T))


def source(dbm):
    """The EMF of a source of dbm available into 50 ohm, at f_LO + f_IF."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10)) * np.cos(2 * np.pi * (F_LO + F_IF) * T)


def mixer_case(tmp_path, rfin_share, dbm=-40.0):
    """A mixer run with known figures: each output 4 times half the EMF, rfin at rfin_share of the EMF."""
    emf = source(dbm)
    amplitude = 2 * np.max(np.abs(emf))
    columns = {"v(src)": emf, "v(rfin)": rfin_share * emf,
               "bbi": 0.003 + amplitude * np.cos(2 * np.pi * F_IF * T),
               "bbq": -0.008 + amplitude * 10 ** (0.1 / 20) * np.sin(2 * np.pi * F_IF * T),
               "i_vcc": flat(2e-3), "v(vcc)": flat(2.5), **headroom()}
    return write(tmp_path, "mixer_tran.raw", columns)


@pytest.mark.parametrize("rfin_share, cg", [(0.5, 20 * np.log10(4)), (0.4, 20 * np.log10(5))])
def test_mixer_cg_is_taken_against_the_rf_at_rfin(tmp_path, rfin_share, cg):
    out = post.figures("mixer_tran", mixer_case(tmp_path, rfin_share))
    assert out["cg_db"] == pytest.approx(cg, abs=1e-4)
    assert out["cg_q_db"] - out["cg_i_db"] == pytest.approx(0.1, abs=1e-4)
    assert out["iq_gain_db"] == pytest.approx(0.1, abs=1e-4)
    # sin lags cos: Q is 180 deg off the quadrature that the RF above the LO gives
    assert out["iq_phase_deg"] == pytest.approx(180, abs=1e-3)
    assert out["offset_mv"] == pytest.approx(8.0, abs=1e-4)
    assert out["p_mw"] == pytest.approx(5.0, rel=1e-9)
    assert out["vce_max_v"] == pytest.approx(1.4, abs=1e-12)
    assert out["vbc_max_v"] == pytest.approx(0.21, abs=1e-12)
    assert out["mos_margin_v"] == pytest.approx(0.23, abs=1e-12)


def test_large_signal_reads_headroom_only(tmp_path, capsys):
    out = post.figures("mixer_tran", mixer_case(tmp_path, 0.5, dbm=-10.0))
    assert "cg_db" not in out and "offset_mv" not in out
    assert out["vce_max_v"] == pytest.approx(1.4, abs=1e-12)
    assert "-10.0 dBm at the source" in capsys.readouterr().err


def test_margins_at_the_lo_instants(tmp_path, capsys):
    # 40 points a LO period, so that straight lines between samples follow 4 f_LO
    t = np.linspace(iq.SETTLE_S, iq.SETTLE_S + iq.WINDOW_S, int(round(iq.WINDOW_S * F_LO * 40)) + 1)
    columns = headroom(t=t)
    # the CB's Vce rides at 4 f_LO, highest at the LO's peaks and lowest at its crossings
    columns["vce_cb_n"] = 1.0 + 0.02 * np.cos(2 * np.pi * 4 * F_LO * t)
    raw = raw_of(tmp_path, columns, t)
    post._at_lo_instants(raw, (t[0], t[-1]))
    err = capsys.readouterr().err
    assert "CB Vce 0.9000..1.0200 V at the LO peaks, 0.9000..0.9800 V at the crossings" in err


def test_rx_reads_the_lna_vce_and_the_gain(tmp_path):
    emf = source(-60.0)
    amplitude = 50 * np.max(np.abs(emf))
    columns = {"v(src)": emf, "v(rfin)": emf / 2,
               "bbi": amplitude * np.cos(2 * np.pi * F_IF * T), "bbq": amplitude * np.sin(2 * np.pi * F_IF * T),
               "lna_vce_q1": peaked(1.1, 1.45, T[0] + 50e-9), "lna_vce_q2": peaked(1.2, 1.9, T[0] + 0.1e-9),
               "lna_vce_xn": flat(0.8), "lna_vce_qref": flat(0.8), "lna_vce_helper": flat(0.7)}
    out = post.figures("rx_tran", write(tmp_path, "rx_tran.raw", columns))
    assert out["gain_db"] == pytest.approx(20 * np.log10(2 * 50), abs=1e-4)
    assert out["lna_vce_max_v"] == pytest.approx(1.45, abs=1e-12)


def test_rx_without_the_lna_vce_fails(tmp_path):
    emf = source(-60.0)
    columns = {"v(src)": emf, "v(rfin)": emf / 2, "bbi": np.cos(2 * np.pi * F_IF * T),
               "bbq": np.sin(2 * np.pi * F_IF * T), "lna_vce_q1": flat(1.1)}
    with pytest.raises(MeasureError, match="lna_vce_q2"):
        post.figures("rx_tran", write(tmp_path, "rx_tran.raw", columns))

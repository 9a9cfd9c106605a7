"""Post step of a bench run: its figures as `name = value` lines on stdout, diagnostics on stderr."""

import math
import os
import sys
from pathlib import Path

from amrova import names
from amrova.errors import MeasureError
from amrova.noise import nf_db, nf_minimum, nf_spectrum
from amrova.p1db import ip1db_dbm, sweep_points
from amrova.sp import sp_figures
from amrova.spread import spread_figures
from amrova.tran import tran_figures
from amrova import iq
from amrova.raw import read_raw


def _sp(folder):
    return sp_figures(folder / names.SP_WIDE_RAW, folder / names.SP_BAND_RAW)


def _noise(folder):
    return {"nf_db": nf_db(folder / names.NOISE_RAW)}


def _nf_sweep(folder):
    path = folder / names.NF_SWEEP_RAW
    f_min, nf_min = nf_minimum(*nf_spectrum(path))
    return {"nf_db": nf_db(path), "nf_min_db": nf_min, "nf_min_ghz": f_min / 1e9}


def _tran(folder):
    return tran_figures(folder / names.TRAN_RAW)


def _p1db(folder):
    points = sweep_points(folder)
    for pin, gain in sorted(points):
        print(f"p1db sweep: pin {pin:.3f} dBm, gain {gain:.4f} dB", file=sys.stderr)
    return {"ip1db_dbm": ip1db_dbm(points)}


def _spread(folder):
    figures, rows = spread_figures(folder)
    for t, s21, vbe in rows:
        print(f"spread: {t} C, S21 {s21:.4f} dB, Vbe(Q1) {vbe:.5f} V", file=sys.stderr)
    return figures


def _supply_mw(path):
    raw = read_raw(path)
    t = raw.real(names.TIME)
    span = iq.window(t)
    return 1e3 * iq.mean(t, raw.real("v(vcc)") * raw.real("i_vcc"), span)


def _vce_max_v(path):
    """The largest collector-emitter voltage over the window, of every vce_ vector in the file."""
    raw = read_raw(path)
    t = raw.real(names.TIME)
    start, stop = iq.window(t)
    inside = (t >= start) & (t <= stop)
    found = [name for name in raw.names() if name.lower().startswith("vce_")]
    if not found:
        raise MeasureError(f"{path}: no vce_ vectors")
    return max(float(raw.real(name)[inside].max()) for name in found)


def _mixer_tran(folder):
    """The mixer's figures; its CG is taken against the RF amplitude at its own rfin."""
    path = folder / "mixer_tran.raw"
    out = iq.tran_iq_figures(path, emf=iq.RFIN)
    # tran_iq_figures takes its reference as an EMF, twice the voltage across a matched input
    for name in ("cg_i_db", "cg_q_db", "cg_db"):
        out[name] -= 20 * math.log10(2)
    return dict(out, p_mw=_supply_mw(path), vce_max_v=_vce_max_v(path))


SPREAD_TEMPS_C = (-40, 27, 125)


def _mixer_cg_db(path):
    """The smaller of I's and Q's CG against the RF amplitude at the mixer's rfin."""
    # tran_iq_figures takes its reference as an EMF, twice the voltage across a matched input
    return iq.tran_iq_figures(path, emf=iq.RFIN)["cg_db"] - 20 * math.log10(2)


def _mixer_spread(folder):
    cg = []
    for t in SPREAD_TEMPS_C:
        cg.append(_mixer_cg_db(folder / f"mixer_spread_{t}.raw"))
        print(f"mixer_spread: {t} C, CG {cg[-1]:.4f} dB", file=sys.stderr)
    return {"cg_spread_db": max(cg) - min(cg)}


def _rx_tran(folder):
    path = folder / "rx_tran.raw"
    return {"gain_db": iq.tran_iq_figures(path)["cg_db"]}


BENCHES = {"sp": _sp, "noise": _noise, "nf_sweep": _nf_sweep, "tran": _tran, "p1db": _p1db, "spread": _spread,
           "mixer_tran": _mixer_tran, "rx_tran": _rx_tran, "mixer_spread": _mixer_spread}


def figures(bench, folder):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench!r} (known: {', '.join(BENCHES)})")
    out = BENCHES[bench](Path(folder))
    for name, value in out.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m amrova.post BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("amrova.post: no folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        out = figures(argv[0], folder)
    except MeasureError as exc:
        print(f"amrova.post {argv[0]}: {exc}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Post step of a bench run: its figures as `name = value` lines on stdout, diagnostics on stderr."""

import math
import os
import sys
from pathlib import Path

# one BLAS thread, set before numpy loads: the fits are small, and OpenBLAS's idle threads
# spun about 28 CPU-seconds a mixer_tran run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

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


# above these source levels the outputs compress and carry IF harmonics that a quarter IF
# period cannot tell from the tone, so such runs read headroom and power alone
MIXER_LINEAR_DBM = -30.0
RX_LINEAR_DBM = -45.0
MIXER_HBTS = ("cb", "qi", "qq", "bias")
LNA_HBTS = ("q1", "q2", "xn", "qref", "helper")
SPREAD_TEMPS_C = (-40, 27, 125)


def _bare(name):
    """A vector's own name: ngspice writes a copied node voltage as v(name)."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def _member(name, prefix, group):
    return name == f"{prefix}_{group}" or name.startswith(f"{prefix}_{group}_")


def _family(raw, prefix, groups):
    """The vectors PREFIX_GROUP and PREFIX_GROUP_*, by bare name; every group must be there."""
    found = {_bare(name): raw.real(name) for name in raw.names() if _bare(name).startswith(prefix + "_")}
    for group in groups:
        if not any(_member(name, prefix, group) for name in found):
            raise MeasureError(f"{raw.path}: no {prefix}_{group} vectors")
    return found


def _largest(raw, prefix, groups, span):
    """The largest value over span of the family, and the vector that holds it."""
    t = raw.real(names.TIME)
    inside = (t >= span[0]) & (t <= span[1])
    tops = {name: float(x[inside].max()) for name, x in _family(raw, prefix, groups).items()}
    worst = max(tops, key=tops.get)
    return tops[worst], worst


def _supply_mw(raw, span):
    t = raw.real(names.TIME)
    return 1e3 * iq.mean(t, raw.real("v(vcc)") * raw.real("i_vcc"), span)


def _mos_margin_v(raw, span):
    """The smallest |Vds| - Vdsat over span of the vds_ and vdss_ pairs."""
    t = raw.real(names.TIME)
    inside = (t >= span[0]) & (t <= span[1])
    vds, vdss = _family(raw, "vds", ()), _family(raw, "vdss", ())
    devices = sorted(name[len("vds_"):] for name in vds)
    if not devices or sorted(name[len("vdss_"):] for name in vdss) != devices:
        raise MeasureError(f"{raw.path}: vds_ and vdss_ vectors do not pair up")
    smallest = {}
    for device in devices:
        margin = np.abs(vds[f"vds_{device}"][inside]) - vdss[f"vdss_{device}"][inside]
        k = int(np.argmin(margin))
        smallest[device] = margin[k]
        print(f"mixer_tran margins: {device.upper()} |Vds| {abs(vds[f'vds_{device}'][inside][k]):.4f} V, "
              f"Vdsat {vdss[f'vdss_{device}'][inside][k]:.4f} V, margin {margin[k]:.4f} V at its smallest",
              file=sys.stderr)
    return float(min(smallest.values()))


def _at_lo_instants(raw, span):
    """The CB's and the quads' junction voltages at the LO's peaks and crossings, on stderr."""
    t = raw.real(names.TIME)
    peaks, crossings = iq.lo_instants(t, raw.real("lo_i"), raw.real("lo_q"), names.F0_HZ, span)
    if peaks.size < 4 or crossings.size < 4:
        raise MeasureError(f"{raw.path}: the window holds {peaks.size} LO peaks and {crossings.size} crossings")

    def at(prefix, groups, instants):
        family = {name: x for name, x in _family(raw, prefix, groups).items()
                  if any(_member(name, prefix, group) for group in groups)}
        return np.concatenate([np.interp(instants, t, x) for x in family.values()])

    cb_vce_peak, cb_vce_cross = at("vce", ("cb",), peaks), at("vce", ("cb",), crossings)
    cb_vbc_peak, cb_vbc_cross = at("vbc", ("cb",), peaks), at("vbc", ("cb",), crossings)
    quad_vbc_peak = at("vbc", ("qi", "qq"), peaks)
    quad_vbc_cross = at("vbc", ("qi", "qq"), crossings)
    print(f"mixer_tran margins: {peaks.size} LO peaks and {crossings.size} crossings, "
          "placed by the fundamental of the I and Q LO at the quads' bases", file=sys.stderr)
    print(f"mixer_tran margins: CB Vce {cb_vce_peak.min():.4f}..{cb_vce_peak.max():.4f} V at the LO peaks, "
          f"{cb_vce_cross.min():.4f}..{cb_vce_cross.max():.4f} V at the crossings", file=sys.stderr)
    print(f"mixer_tran margins: CB Vbc {cb_vbc_peak.min():.4f}..{cb_vbc_peak.max():.4f} V at the LO peaks, "
          f"{cb_vbc_cross.min():.4f}..{cb_vbc_cross.max():.4f} V at the crossings", file=sys.stderr)
    print(f"mixer_tran margins: quad Vbc up to {quad_vbc_peak.max():.4f} V at the LO peaks, "
          f"up to {quad_vbc_cross.max():.4f} V at the crossings", file=sys.stderr)


def _conversion(path, linear_dbm, bench, **given):
    """The I and Q figures, or None above the source level that the window can read."""
    level = iq.source_dbm(path, names.F0_HZ + iq.F_IF_HZ)
    if level > linear_dbm:
        print(f"{bench}: {level:.1f} dBm at the source is above {linear_dbm:.0f} dBm; "
              "conversion figures are read at the small-signal level only", file=sys.stderr)
        return None
    return iq.tran_iq_figures(path, **given)


def _mixer_tran(folder):
    """The mixer's figures; its CG is taken against the RF amplitude at its own rfin."""
    path = folder / "mixer_tran.raw"
    out = _conversion(path, MIXER_LINEAR_DBM, "mixer_tran", emf=iq.RFIN) or {}
    # tran_iq_figures takes its reference as an EMF, twice the voltage across a matched input
    for name in ("cg_i_db", "cg_q_db", "cg_db"):
        if name in out:
            out[name] -= 20 * math.log10(2)

    raw = read_raw(path)
    span = iq.window(raw.real(names.TIME))
    vce, vce_at = _largest(raw, "vce", MIXER_HBTS, span)
    vbc, vbc_at = _largest(raw, "vbc", MIXER_HBTS, span)
    print(f"mixer_tran margins: largest Vce {vce:.4f} V ({vce_at}), largest Vbc {vbc:.4f} V ({vbc_at})",
          file=sys.stderr)
    _at_lo_instants(raw, span)
    return dict(out, p_mw=_supply_mw(raw, span), vce_max_v=vce, vbc_max_v=vbc, mos_margin_v=_mos_margin_v(raw, span))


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
    raw = read_raw(path)
    span = iq.window(raw.real(names.TIME))
    vce, vce_at = _largest(raw, "lna_vce", LNA_HBTS, span)
    print(f"rx_tran: the LNA's largest Vce {vce:.4f} V ({vce_at})", file=sys.stderr)
    out = _conversion(path, RX_LINEAR_DBM, "rx_tran", rfin=None)
    return dict({"gain_db": out["cg_db"]} if out else {}, lna_vce_max_v=vce)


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

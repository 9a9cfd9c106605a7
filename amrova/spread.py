"""Spread of S21 over temperature, guarded by Q1's Vbe."""

from itertools import combinations
from pathlib import Path

import numpy as np

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw
from amrova.sp import db_at, load_s


def check_vbe_distinct(vbe, min_step=names.SPREAD_MIN_VBE_STEP_V):
    """Raise unless every two Vbe values differ by more than min_step (the temperature really changed)."""
    vbe = [float(v) for v in vbe]
    if len(vbe) < 2 or not np.all(np.isfinite(vbe)):
        raise MeasureError(f"need finite Vbe values at two or more temperatures, got {vbe}")
    for a, b in combinations(range(len(vbe)), 2):
        if abs(vbe[a] - vbe[b]) <= min_step:
            raise MeasureError(
                f"Vbe {vbe[a]:.6f} V and {vbe[b]:.6f} V differ by {abs(vbe[a] - vbe[b]) * 1e3:.3f} mV "
                f"(not more than {min_step * 1e3:g} mV): the temperature did not change")


def s21_spread_db(s21_db, vbe):
    """max - min of S21 in dB over the temperatures, after checking that their Vbe differ."""
    if len(s21_db) != len(vbe):
        raise MeasureError(f"{len(s21_db)} S21 values but {len(vbe)} Vbe values")
    check_vbe_distinct(vbe)
    return float(max(s21_db) - min(s21_db))


def read_vbe(path, name=names.VBE_Q1):
    v = read_raw(path).real(name)
    if v.size != 1:
        raise MeasureError(f"{path}: {name} has {v.size} points, one operating point expected")
    return float(v[0])


def spread_figures(folder, temps=names.SPREAD_TEMPS_C, f0=names.F0_HZ):
    folder = Path(folder)
    s21, vbe = [], []
    for t in temps:
        f, s = load_s(folder / names.SPREAD_SP_RAW.format(t=t), 2, 1)
        s21.append(db_at(f, s, f0, f"S21 at {t} C"))
        vbe.append(read_vbe(folder / names.SPREAD_OP_RAW.format(t=t)))
    return {"s21_spread_db": s21_spread_db(s21, vbe)}, list(zip(temps, s21, vbe))

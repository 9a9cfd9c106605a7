"""The Verilog-A model's equations, its characterisation from a two-port and its cubic term."""

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from amrova import names
from amrova.errors import MeasureError

BOLTZMANN = 1.380649e-23

# coil values that the model reads from the circuit's parameter file
COILS = ("lb_l", "le_l", "l_strap", "l_return", "lc_l", "lc_rs")
CHARACTERISED = ("r_x", "c_in", "g1", "r_out", "c_out", "c_o", "s_v")

# search range of the output coupling capacitance
C_O_RANGE_F = (0.05e-12, 50e-12)
C_O_GRID = 401

_PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.I)
_ASSIGN = re.compile(r"(\w+)\s*=\s*(\S+)")
_REL = 1e-9


def read_params(path):
    """The numeric .param values of a SPICE parameter file, as {name: float}."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such parameter file")
    out = {}
    for line in path.read_text().splitlines():
        found = _PARAM.match(line)
        if not found:
            continue
        body = found[1].strip()
        pairs = _ASSIGN.findall(body)
        if not pairs or _ASSIGN.sub("", body).strip():
            raise MeasureError(f"{path}: garbled .param line: {line}")
        for name, text in pairs:
            try:
                out[name.lower()] = float(text)
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number: {text}") from None
    return out


def coils(params):
    """The model's coil values out of a parameter file's values."""
    missing = [name for name in COILS if name not in params]
    if missing:
        raise MeasureError(f"the parameter file has no {', '.join(missing)}")
    out = {name: params[name] for name in COILS}
    if out["lb_l"] <= 0 or out["lc_l"] <= 0 or min(out.values()) < 0:
        raise MeasureError(f"coil values out of range: {out}")
    return out


def l_emitter(p):
    return p["le_l"] + p["l_strap"] + p["l_return"]


def l_input(p):
    return p["lb_l"] + l_emitter(p)


def r_input(p):
    return p["r_x"] + p["g1"] / p["c_in"] * l_emitter(p)


def z_in(p, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return r_input(p) + 1j * w * l_input(p) + 1 / (1j * w * p["c_in"])


def y_coil(p, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / (p["lc_rs"] + 1j * w * p["lc_l"])


def y_collector(p, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / p["r_out"] + 1j * w * p["c_out"] + y_coil(p, f)


def z_out(p, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / (1j * w * p["c_o"]) + 1 / y_collector(p, f)


def drive(p, f, z0=names.Z0_OHM):
    """v across c_in per volt of source EMF, through z0."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / ((z0 + z_in(p, f)) * 1j * w * p["c_in"])


def s_matrix(p, f, z0=names.Z0_OHM):
    """The model's small-signal S-matrix, s[k, i-1, j-1] = S_ij (S12 = 0)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f
    zin, zout = z_in(p, f), z_out(p, f)
    z_co = 1 / (1j * w * p["c_o"])
    v_c = -p["g1"] * drive(p, f, z0) / (y_collector(p, f) + 1 / (z_co + z0))
    s = np.zeros((f.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (zin - z0) / (zin + z0)
    s[:, 1, 1] = (zout - z0) / (zout + z0)
    s[:, 1, 0] = 2 * v_c * z0 / (z_co + z0)
    return s


def _at(f, f0):
    k = int(np.argmin(np.abs(f - f0)))
    if abs(f[k] - f0) > _REL * f0:
        raise MeasureError(f"no point at {f0:.6g} Hz (nearest {f[k]:.6g} Hz)")
    return k


def _impedance(s, z0=names.Z0_OHM):
    return z0 * (1 + s) / (1 - s)


def fit_output(f, zout, p, f0=names.F0_HZ):
    """r_out, c_out and c_o: exact at f0, c_o chosen so that the tank is a plain R and C over the band."""
    k0 = _at(f, f0)
    w = 2 * np.pi * f
    if f.size < 3:
        raise MeasureError("the output fit needs at least 3 frequencies")

    def tank(c_o):
        y_tank = 1 / (zout - 1 / (1j * w * c_o)) - y_coil(p, f)
        g, c = y_tank[k0].real, y_tank[k0].imag / w[k0]
        miss = np.sum(np.abs(y_tank - (g + 1j * w * c)) ** 2) if g > 0 else np.inf
        return miss, g, c

    # a coarse grid, then two finer ones around the best point
    grid = np.geomspace(*C_O_RANGE_F, C_O_GRID)
    for _ in range(3):
        misses = np.array([tank(c_o)[0] for c_o in grid])
        k = int(np.argmin(misses))
        if not np.isfinite(misses[k]):
            raise MeasureError("no coupling capacitance gives the tank a positive conductance")
        if k in (0, len(grid) - 1):
            raise MeasureError(f"the coupling capacitance fit ends at its range limit ({grid[k]:.3g} F)")
        grid = np.linspace(grid[k - 1], grid[k + 1], C_O_GRID)
    c_o = grid[int(np.argmin([tank(c_o)[0] for c_o in grid]))]
    _, g, c = tank(c_o)
    return {"r_out": 1 / g, "c_out": c, "c_o": c_o}


def characterise(f, s, nf_db, coil_values, f0=names.F0_HZ, z0=names.Z0_OHM, t0=names.T0_K):
    """The model's parameters from the two-port's S-matrix (s[k, i, j] at f) and its NF at f0.

    The model meets the two-port's S11, S22 and |S21| at f0 exactly; the coils set the slopes.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (f.size, 2, 2) or not np.all(np.isfinite(s)) or not np.all(np.isfinite(f)):
        raise MeasureError("the S-matrix is not a finite 2x2 per frequency")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies not strictly increasing")
    if not math.isfinite(nf_db) or nf_db < 0:
        raise MeasureError(f"noise figure {nf_db} dB is not usable")
    k0 = _at(f, f0)
    w0 = 2 * np.pi * f0
    p = dict(coil_values)

    # input loop: c_in resonates l_in with what is left of Im(Z_in)
    zin = _impedance(s[k0, 0, 0], z0)
    slack = w0 * l_input(p) - zin.imag
    if slack <= 0 or zin.real <= 0:
        raise MeasureError(f"the coils cannot resonate the input (Z_in {zin:.4g} ohm, w l_in {w0 * l_input(p):.4g} ohm)")
    p["c_in"] = 1 / (w0 * slack)

    # output tank
    p.update(fit_output(f, _impedance(s[:, 1, 1], z0), p, f0))

    # g1 from |S21| at f0 through the fitted networks
    p["g1"], p["r_x"] = 1.0, 0.0
    unit = abs(s_matrix(dict(p, r_x=zin.real - l_emitter(p) / p["c_in"]), f0, z0)[0, 1, 0])
    p["g1"] = abs(s[k0, 1, 0]) / unit
    p["r_x"] = zin.real - p["g1"] / p["c_in"] * l_emitter(p)

    # series noise voltage that gives the NF from a noiseless model
    p["s_v"] = 4 * BOLTZMANN * t0 * z0 * (10 ** (nf_db / 10) - 1)
    return p


def nf_from_sv(s_v, z0=names.Z0_OHM, t0=names.T0_K):
    return 10 * math.log10(1 + s_v / (4 * BOLTZMANN * t0 * z0))


# cubic term

def compression_fit(points, rs=names.Z0_OHM):
    """a3/a1 (1/V^2, source EMF) from (pin_dbm, gain_db) points below 1 dB of compression.

    The fundamental's gain is a1 + 3/4 a3 A^2 + c A^4 in the EMF amplitude A; the A^4 term
    takes up what is not cubic when there are points enough.
    """
    pts = np.asarray(points, dtype=float)
    if pts.ndim != 2 or pts.shape[1] != 2 or len(pts) < 3:
        raise MeasureError("need at least 3 (pin_dbm, gain_db) points")
    if not np.all(np.isfinite(pts)):
        raise MeasureError("NaN or infinite point in the compression sweep")
    pts = pts[np.argsort(pts[:, 0])]
    if np.any(np.diff(pts[:, 0]) <= 0):
        raise MeasureError("repeated input power in the compression sweep")
    keep = pts[:, 1] > pts[0, 1] - 1.0
    pts = pts[: int(np.argmin(keep)) if not keep.all() else len(pts)]
    if len(pts) < 3:
        raise MeasureError("fewer than 3 points before 1 dB of compression")
    amplitude2 = 8 * rs * 1e-3 * 10 ** (pts[:, 0] / 10)
    gain = 10 ** (pts[:, 1] / 20)
    order = 3 if len(pts) >= 5 else 2
    design = np.vander(amplitude2, order, increasing=True)
    coef, *_ = np.linalg.lstsq(design, gain, rcond=None)
    if coef[0] <= 0:
        raise MeasureError("the fit gives no small-signal gain")
    return float(4 / 3 * coef[1] / coef[0])


def iip3_amplitude(g1, g3):
    """Amplitude of v at the third-order intercept of i = g1 v + g3 v^3."""
    if g3 == 0 or g1 == 0:
        raise MeasureError("no cubic term, so no intercept")
    return math.sqrt(4 / 3 * abs(g1 / g3))


def emf_dbm(amplitude, rs=names.Z0_OHM):
    """Available power in dBm of a source whose EMF has this amplitude."""
    return 10 * math.log10(amplitude**2 / (8 * rs) / 1e-3)


def read_toml(path, keys):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise MeasureError(f"{path}: {exc}") from None
    missing = [key for key in keys if not isinstance(data.get(key), (int, float)) or isinstance(data.get(key), bool)]
    if missing:
        raise MeasureError(f"{path}: no number for {', '.join(missing)}")
    out = {key: float(data[key]) for key in keys}
    if not all(math.isfinite(value) for value in out.values()):
        raise MeasureError(f"{path}: a value is not finite")
    return out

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
# each RF pad's shunt, from the same file: the diodes' junctions, the DC-level resistor, and the
# plate in series with the substrate under it
PADS = ("c_pad", "g_pad", "c_plate", "r_sub")
CHARACTERISED = ("r_in", "c_in", "g1", "r_out", "c_out", "c_o", "s_v", "s_i")

# search range of the output coupling capacitance
C_O_RANGE_F = (0.05e-12, 50e-12)
C_O_GRID = 401

# the cubic is the small-signal limit: points past 0.3 dB of compression carry the fifth
# order term too, and a fit to 1 dB reads a3 about a quarter low
COMPRESSION_FIT_DB = 0.3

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


def pads(params):
    """The model's pad values out of a parameter file's values."""
    missing = [name for name in ("pad_cj", "pad_r", "pad_c", "pad_rsub") if name not in params]
    if missing:
        raise MeasureError(f"the parameter file has no {', '.join(missing)}")
    if min(params["pad_cj"], params["pad_c"]) < 0 or params["pad_r"] <= 0 or params["pad_rsub"] <= 0:
        raise MeasureError(f"pad values out of range: {params['pad_cj']} F, {params['pad_c']} F, "
                           f"{params['pad_r']} ohm, {params['pad_rsub']} ohm")
    return {"c_pad": params["pad_cj"], "g_pad": 1 / params["pad_r"], "c_plate": params["pad_c"],
            "r_sub": params["pad_rsub"]}


def pad_admittance(p, f):
    """The pad's shunt to vss: g_pad + j w c_pad + j w c_plate / (1 + j w c_plate r_sub); zero where
    p has no pad."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    y = p.get("g_pad", 0.0) + 1j * w * p.get("c_pad", 0.0)
    c_plate = p.get("c_plate", 0.0)
    if c_plate > 0:
        y = y + 1j * w * c_plate / (1 + 1j * w * c_plate * p["r_sub"])
    return y


def l_emitter(p):
    return p["le_l"] + p["l_strap"] + p["l_return"]


def l_input(p):
    return p["lb_l"] + l_emitter(p)


def z_in(p, f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return p["r_in"] + 1j * w * l_input(p) + 1 / (1j * w * p["c_in"])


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
    """v across c_in per volt of source EMF, through z0 and the input pad's shunt."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    y_pad = pad_admittance(p, f)
    z_source = z0 / (1 + z0 * y_pad)
    return 1 / ((1 + z0 * y_pad) * (z_source + z_in(p, f)) * 1j * w * p["c_in"])


def bare(p):
    return dict(p, c_pad=0.0, g_pad=0.0, c_plate=0.0)


def with_pads(s, p, f, z0=names.Z0_OHM):
    """The S-matrix s with each port shunted by the pad's admittance (none where p has none)."""
    y_pad = pad_admittance(p, f)
    one = np.eye(2)
    y = np.linalg.solve(z0 * (one + s), one - s)
    y[:, 0, 0] += y_pad
    y[:, 1, 1] += y_pad
    return np.linalg.solve(one + z0 * y, one - z0 * y)


def s_matrix(p, f, z0=names.Z0_OHM):
    """The model's small-signal S-matrix with its pads, s[k, i-1, j-1] = S_ij (S12 = 0)."""
    return with_pads(core_s_matrix(p, f, z0), p, f, z0)


def core_s_matrix(p, f, z0=names.Z0_OHM):
    """The small-signal S-matrix without the pads."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f
    zin, zout = z_in(p, f), z_out(p, f)
    z_co = 1 / (1j * w * p["c_o"])
    v_c = -p["g1"] * drive(bare(p), f, z0) / (y_collector(p, f) + 1 / (z_co + z0))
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


def fit_output(f, zout, p):
    """r_out, c_out and c_o that make Z_out a plain tank behind c_o over the sweep, least squares."""
    if f.size < 3:
        raise MeasureError("the output fit needs at least 3 frequencies")
    w = 2 * np.pi * f

    def tank(c_o):
        y_tank = 1 / (zout - 1 / (1j * w * c_o)) - y_coil(p, f)
        g, c = np.mean(y_tank.real), np.sum(w * y_tank.imag) / np.sum(w * w)
        miss = np.sum(np.abs(y_tank - (g + 1j * w * c)) ** 2) if g > 0 else np.inf
        return miss, g, c

    # a coarse grid, then finer ones around the best point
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


def fit_input(f, zin, p):
    """r_in and c_in that, with the coils' l_in, make Z_in a series loop over the sweep, least squares."""
    w = 2 * np.pi * f
    # Im(Z_in) = w l_in - 1 / (w c_in)
    inverse = np.sum((w * l_input(p) - zin.imag) / w) / np.sum(1 / w**2)
    r_in = float(np.mean(zin.real))
    if inverse <= 0 or r_in <= 0:
        raise MeasureError(f"the coils cannot resonate the input (Z_in {np.mean(zin):.4g} ohm, l_in {l_input(p):.4g} H)")
    return r_in, 1 / inverse


def _checked(f, s):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if f.ndim != 1 or f.size < 1 or s.shape != (f.size, 2, 2):
        raise MeasureError("the S-matrix is not a 2x2 per frequency")
    if not np.all(np.isfinite(s)) or not np.all(np.isfinite(f)):
        raise MeasureError("the S-matrix holds a NaN or infinite value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies not positive and strictly increasing")
    return f, s


def input_network(f, s, coil_values, z0=names.Z0_OHM):
    """The input loop alone (r_in and c_in), from S11."""
    f, s = _checked(f, s)
    p = dict(coil_values)
    p["r_in"], p["c_in"] = fit_input(f, _impedance(s[:, 0, 0], z0), p)
    return p


def characterise(f, s, noise, coil_values, f0=names.F0_HZ, z0=names.Z0_OHM):
    """The model's parameters from the core's two-port, without pads (s[k, i, j] at f), and its noise.

    noise: {source resistance: NF in dB at f0} at two source resistances. The small-signal
    parameters are least-squares fits over the whole sweep, so the model's S21 at f0 is a
    test of its equations, not a copy of the point it was fitted to.
    """
    f, s = _checked(f, s)
    if f.size < 3:
        raise MeasureError("the characterisation needs at least 3 frequencies")
    _at(f, f0)
    if not np.all(np.abs(s[:, 1, 0]) > 10 * np.abs(s[:, 0, 1])):
        raise MeasureError("S21 is not above S12 by 20 dB: the ports are swapped or the two-port does not amplify")
    p = dict(coil_values)
    p["r_in"], p["c_in"] = fit_input(f, _impedance(s[:, 0, 0], z0), p)
    p.update(fit_output(f, _impedance(s[:, 1, 1], z0), p))

    # g1 from |S21| through the fitted networks, least squares in dB
    p["g1"] = 1.0
    unit = np.abs(core_s_matrix(p, f, z0)[:, 1, 0])
    p["g1"] = float(np.exp(np.mean(np.log(np.abs(s[:, 1, 0]) / unit))))

    p.update(noise_sources(noise))
    return p


def noise_sources(noise, t0=names.T0_K):
    """s_v and s_i (uncorrelated) that give the NF at each of two source resistances."""
    if len(noise) != 2:
        raise MeasureError(f"need the NF at two source resistances, got {len(noise)}")
    (r1, nf1), (r2, nf2) = sorted(noise.items())
    if not (0 < r1 < r2) or not all(math.isfinite(x) and x >= 0 for x in (nf1, nf2)):
        raise MeasureError(f"noise figures {noise} are not usable")
    # (F - 1) 4 k T0 R_s = s_v + s_i R_s^2 at each source resistance
    e1 = (10 ** (nf1 / 10) - 1) * 4 * BOLTZMANN * t0 * r1
    e2 = (10 ** (nf2 / 10) - 1) * 4 * BOLTZMANN * t0 * r2
    s_i = (e2 - e1) / (r2**2 - r1**2)
    s_v = e1 - s_i * r1**2
    if s_v < 0 or s_i < 0:
        raise MeasureError(f"the noise figures need a negative source (s_v {s_v:.3g}, s_i {s_i:.3g}): they are correlated")
    return {"s_v": s_v, "s_i": s_i}


def nf_db(p, rs=names.Z0_OHM, t0=names.T0_K):
    """The NF of the model's core, without the pads, from a source rs."""
    return 10 * math.log10(1 + (p["s_v"] + p["s_i"] * rs**2) / (4 * BOLTZMANN * t0 * rs))


# cubic term

def compression_fit(points, limit_db=COMPRESSION_FIT_DB, rs=names.Z0_OHM):
    """a3/a1 (1/V^2, source EMF) from (pin_dbm, gain_db) points up to limit_db of compression.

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
    keep = pts[:, 1] >= pts[0, 1] - limit_db
    pts = pts[: int(np.argmin(keep)) if not keep.all() else len(pts)]
    if len(pts) < 3:
        raise MeasureError(f"fewer than 3 points within {limit_db} dB of compression")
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

"""Double-sideband noise figure estimate and conversion gain of a switching mixer, from analyses with the LO frozen."""

import numpy as np

from amrova.errors import MeasureError
from amrova.raw import read_raw

BOLTZMANN = 1.380649e-23
HARMONICS = (1, 3, 5)
ORDERS = (-5, -3, -1, 1, 3, 5)
# rounding allowed before a density that must not be negative is refused, relative to the total
NEGATIVE_TOLERANCE = 1e-6
# a fundamental this small against the transfer itself is rounding, not conversion
TINY = 1e-9


def _grid(phase, *arrays):
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 4 or not np.all(np.isfinite(phase)):
        raise MeasureError("phases missing, fewer than four, or not finite")
    # a coarse stretch between clustered phases would alias the fifth harmonic, so only an even grid is taken
    if not np.allclose(np.diff(phase), 2 * np.pi / phase.size, rtol=1e-9, atol=0):
        raise MeasureError(f"the {phase.size} phases must step evenly over exactly one LO period")
    out = []
    for values in arrays:
        values = np.asarray(values)
        if values.shape != phase.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"{values.size} values against {phase.size} phases, or not finite")
        out.append(values)
    return phase, out


def harmonic(phase, values, order):
    """Fourier coefficient c_m of a periodic function, values = sum c_m exp(j m phase)."""
    phase, (values,) = _grid(phase, values)
    return complex(np.mean(values * np.exp(-1j * order * phase)))


def _harmonic_densities(name, densities):
    missing = [m for m in HARMONICS if m not in densities]
    if missing:
        raise MeasureError(f"{name} density missing at {', '.join(f'{m} f_LO' for m in missing)}")
    values = {m: float(densities[m]) for m in HARMONICS}
    if not all(np.isfinite(v) and v >= 0 for v in values.values()):
        raise MeasureError(f"{name} density negative or not finite: {values}")
    return values


def nf_dsb_estimate(phase, p, frozen, device, source, load=0.0):
    """DSB noise figure estimate (dB) and the output density's parts (A^2/Hz).

    phase: LO phase of each frozen analysis (rad); p: the switching function there (transfer over
    the fully switched transfer); frozen: output density at f_LO there, with the source noiseless.
    device and source: {m: output density at m f_LO} for m = 1, 3, 5 with the quad fully switched,
    of the mixer's devices (source noiseless) and of the source alone. load: stationary density
    that the frozen analyses do not see, referred to the same output.
    """
    phase, (p, frozen) = _grid(phase, p, frozen)
    device = _harmonic_densities("device", device)
    source = _harmonic_densities("source", source)
    if not (np.isfinite(load) and load >= 0):
        raise MeasureError(f"load density {load} negative or not finite")
    power = np.abs(p) ** 2
    mean_power = float(np.mean(power))
    c = {m: harmonic(phase, p, m) for m in ORDERS}

    # odd harmonics read at their own frequency, the rest white at 5 f_LO
    white = mean_power - sum(abs(c[m]) ** 2 for m in ORDERS)
    if white < -NEGATIVE_TOLERANCE * mean_power:
        raise MeasureError(f"harmonics of p exceed its mean square by {-white:.3g}")
    white = max(white, 0.0)
    folded = {name: sum(abs(c[m]) ** 2 * density[abs(m)] for m in ORDERS) + white * density[5]
              for name, density in (("source", source), ("device", device))}

    # the quad's own noise is what the frozen reading holds beyond the steered input
    quad = float(np.mean(frozen - power * device[1]))
    total = folded["source"] + folded["device"] + quad + load
    if quad < -NEGATIVE_TOLERANCE * total:
        raise MeasureError(f"frozen noise lies {-quad:.3g} A^2/Hz below the steered input's: "
                           "the fully switched reading does not belong to this sweep")

    conversion = abs(c[1]) ** 2 + abs(c[-1]) ** 2
    signal = conversion * source[1]
    if conversion <= TINY**2 * mean_power or signal <= 0:
        raise MeasureError("the source reaches the output at no sideband")
    parts = {"source": folded["source"], "devices": folded["device"], "quad": max(quad, 0.0), "load": float(load)}
    return float(10 * np.log10(total / signal)), parts


def cg_db(phase, transfer, rfin, z_load):
    """Conversion gain (dB) from the fundamental of the frozen transfer, as the transient's CG is taken.

    transfer: output current per volt of source EMF at each phase; rfin: the RF voltage at the
    mixer's rfin per volt of EMF from the same analyses, whose average over the phases is the
    voltage at the RF frequency itself. The upper sideband, RF above the LO, converts through
    c_-1 when phase is the LO's phase w_LO t. z_load is the transimpedance from the output
    current to the baseband voltage at f_IF.
    """
    fundamental = harmonic(phase, transfer, -1)
    drive = abs(harmonic(phase, rfin, 0))
    gain = abs(fundamental) * abs(z_load) / drive if drive > TINY * np.max(np.abs(rfin)) else 0.0
    if abs(fundamental) <= TINY * np.max(np.abs(transfer)) or not gain > 0:
        raise MeasureError("no conversion: the frozen transfer has no fundamental, rfin no drive "
                           "or the load no impedance")
    return float(20 * np.log10(gain))


def conducting_fraction(phase, p):
    """Fraction of the LO period in which p lies above half its positive peak."""
    phase, (p,) = _grid(phase, p)
    p = np.real(p)
    peak = float(np.max(p))
    if not peak > 0:
        raise MeasureError("p never conducts")
    return float(np.mean(p > peak / 2))


def check_conducting(fraction, expected, tolerance):
    if not abs(fraction - expected) <= tolerance:
        raise MeasureError(f"p conducts for {100 * fraction:.1f} % of the LO period, not {100 * expected:.0f} %")
    return fraction


def worst(figures, conducting):
    """The largest NF, the smallest CG and the conducting fraction farthest from conducting, over the channels."""
    if not figures:
        raise MeasureError("no channel measured")
    return {"nf_dsb_db": max(f["nf_dsb_db"] for f in figures.values()),
            "cg_db": min(f["cg_db"] for f in figures.values()),
            "conducting": max((f["conducting"] for f in figures.values()),
                              key=lambda fraction: abs(fraction - conducting))}


def source_density(gain_squared, rs, t0=290.0):
    """Output density of a source resistor at t0 from the squared gain of its EMF."""
    return 4 * BOLTZMANN * t0 * rs * np.asarray(gain_squared, dtype=float)


def read_points(path, vector, frequencies):
    """One value of vector from each plot of a raw file that analyses append, one plot a frequency."""
    raw = read_raw(path)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if len(raw.plots) != frequencies.size:
        raise MeasureError(f"{path}: {len(raw.plots)} plots, {frequencies.size} expected")
    out = []
    for k, (plot, f) in enumerate(zip(raw.plots, frequencies)):
        found = plot.vectors.get("frequency")
        if found is None or found.size != 1 or abs(found[0].real - f) > 1e-9 * f:
            raise MeasureError(f"{path}: plot {k} is not a single point at {f:.6g} Hz")
        if vector not in plot.vectors:
            raise MeasureError(f"{path}: plot {k} has no vector {vector!r}")
        out.append(plot.vectors[vector][0])
    return np.array(out)


def read_levels(path, vectors):
    """{vector: value} from a raw file that holds one operating point."""
    raw = read_raw(path)
    if len(raw.plots) != 1:
        raise MeasureError(f"{path}: {len(raw.plots)} plots, one operating point expected")
    out = {}
    for vector in vectors:
        found = raw.plots[0].vectors.get(vector)
        if found is None or found.size != 1:
            raise MeasureError(f"{path}: no single value of {vector!r}")
        out[vector] = float(found[0].real)
    return out


def read_noise(path, frequencies):
    """Output density (squared units per Hz), one plot a frequency."""
    onoise = read_points(path, "onoise_spectrum", frequencies).real
    if np.any(onoise < 0):
        raise MeasureError(f"{path}: negative noise density")
    return onoise**2

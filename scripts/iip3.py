#!/usr/bin/env python3
"""Two-tone IIP3 of the behavioural model: runs the power sweep in ngspice and writes its record."""

import argparse
import math
import os
import re
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amrova import iip3, model, names  # noqa: E402
from amrova.errors import MeasureError  # noqa: E402
from amrova.ngspice import run  # noqa: E402
from amrova.raw import read_raw  # noqa: E402
from amrova.spectrum import phasors  # noqa: E402

KEYS = model.COILS + model.PADS + model.CHARACTERISED + ("g3",)
OSDI = ROOT / "build/model/amrova_lna.osdi"
FOLDER = ROOT / "build/iip3"

F1_HZ = names.F0_HZ
SPACING_HZ = 5e6
F2_HZ = F1_HZ + SPACING_HZ
LOWER_HZ = 2 * F1_HZ - F2_HZ
UPPER_HZ = 2 * F2_HZ - F1_HZ
# one period of the spacing after the start-up, on a fixed step
PERIODS = 1
SETTLE_S = 20e-9
STEP_S = 1.25e-12
POINTS = round(PERIODS / SPACING_HZ / STEP_S)
# the simulator must keep the step: cut steps can move the products by a dB
STEP_SPREAD = 1e-6
POWERS_DBM = (-45, -40, -35, -30, -25, -20, -15, -10)
# IM3 at the lowest power above the products of the same run with g3 = 0
FLOOR_MARGIN_DB = 40
# measured source power against the asked one
PIN_TOLERANCE_DB = 0.05
VECTORS = ("v(emf)", "v(rfout)")
BENCH_PARAMS = re.compile(r"build/signoff/(.+)\.sim\.model/spec/model/([^/]+)/model_params\.toml$")


def amplitude(pin_dbm, rs=names.Z0_OHM):
    """EMF amplitude of a source of this available power."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (pin_dbm / 10))


def dbm(phasor, r=names.Z0_OHM):
    return 10 * math.log10(abs(phasor) ** 2 / (2 * r) / 1e-3) if phasor else -math.inf


def deck(p, pin_dbm, raw_name):
    values = " ".join(f"{key}={p[key]:.12g}" for key in KEYS)
    a = amplitude(pin_dbm)
    return f"""two tones of {pin_dbm:g} dBm each on the behavioural model
.model amrova amrova_lna {values}
v1 emf mid 0 sin(0 {a:.12g} {F1_HZ:.12g})
v2 mid 0 sin(0 {a:.12g} {F2_HZ:.12g})
rs emf rfin {names.Z0_OHM:g}
n1 rfin rfout 0 amrova
rl rfout 0 {names.Z0_OHM:g}
.options method=trap reltol=1e-3
.control
pre_osdi {OSDI}
set num_threads=1
set filetype=binary
save {' '.join(VECTORS)}
tran {STEP_S:.6g} {SETTLE_S + PERIODS / SPACING_HZ:.6g} 0 {STEP_S:.6g}
write {raw_name}
.endc
.end
"""


def simulate(p, pin_dbm, folder, name):
    """Runs one deck; returns (time, emf, rfout) or raises MeasureError."""
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    run(deck(p, pin_dbm, raw.name), folder, name)
    data = read_raw(raw)
    return data.real("time"), data.real(VECTORS[0]), data.real(VECTORS[1])


def check_step(t):
    """The fixed step throughout the window; only the run's last step may be shorter."""
    steps = np.diff(t[t >= t[-1] - PERIODS / SPACING_HZ])
    inner = steps[:-1]
    if (np.max(np.abs(inner / STEP_S - 1)) > STEP_SPREAD or steps[-1] > STEP_S * (1 + STEP_SPREAD)):
        raise MeasureError(f"the time step in the window is {steps.min():.6g} to {steps.max():.6g} s, "
                           f"not the fixed {STEP_S:.6g} s")


def measure(t, emf, out):
    """Per-tone available power, then fundamentals and IM3 products at rfout (dBm)."""
    common = (SPACING_HZ, PERIODS, SETTLE_S, POINTS)
    e1, e2 = phasors(t, emf, (F1_HZ, F2_HZ), *common)
    o1, o2, lower, upper = phasors(t, out, (F1_HZ, F2_HZ, LOWER_HZ, UPPER_HZ), *common)
    check_step(t)
    if not (abs(e1) > 0 and abs(e2) > 0):
        raise MeasureError("no tone at the source")
    return {"pin1": model.emf_dbm(abs(e1)), "pin2": model.emf_dbm(abs(e2)),
            "fund1": dbm(o1), "fund2": dbm(o2), "lower": dbm(lower), "upper": dbm(upper)}


def sweep(p, powers, folder):
    """Measured rows {pin_dbm: figures}, and the failures met on the way."""
    rows, failures = {}, []
    for pin in powers:
        name = f"tones_{'m' if pin < 0 else 'p'}{abs(pin):g}".replace(".", "p")
        try:
            figures = measure(*simulate(p, pin, folder, name))
        except MeasureError as exc:
            failures.append(f"{pin:g} dBm per tone: {exc}")
            continue
        for key in ("pin1", "pin2"):
            if abs(figures[key] - pin) > PIN_TOLERANCE_DB:
                failures.append(f"{pin:g} dBm per tone: the source gives {figures[key]:.3f} dBm at one tone")
        rows[pin] = figures
    return rows, failures


def floor(p, pin, folder):
    """The products at the IM3 frequencies of a run with g3 = 0."""
    figures = measure(*simulate(dict(p, g3=0.0), pin, folder, "floor"))
    return max(figures["lower"], figures["upper"])


def analyse(p, rows, floor_dbm):
    """Both sides' intercepts, the chosen one, the formula's and the failures."""
    out, failures = {}, []
    sides = {"lower": ("pin1", "fund1", "lower"), "upper": ("pin2", "fund2", "upper")}
    for side, (pin, fund, im3) in sides.items():
        points = [(row[pin], row[fund], row[im3]) for row in rows.values()]
        try:
            out[side] = iip3.intercept(points)
        except MeasureError as exc:
            failures.append(f"{side} side: {exc}")
            continue
        failures += [f"{side} side: {text}" for text in out[side].failures]
    try:
        out["formula"] = iip3.formula_dbm(p)
    except MeasureError as exc:
        failures.append(f"formula: {exc}")
    if "lower" in out and "upper" in out:
        out["worst"] = iip3.worst([out["lower"], out["upper"]])
        if "formula" in out:
            miss = iip3.compare(out["worst"].iip3_dbm, out["formula"])
            if miss:
                failures.append(miss)
    if floor_dbm is not None and rows:
        low = rows[min(rows)]
        margin = min(low["lower"], low["upper"]) - floor_dbm
        out["floor_margin"] = margin
        if not margin >= FLOOR_MARGIN_DB:
            failures.append(f"IM3 at {min(rows):g} dBm is only {margin:.1f} dB above the run with g3 = 0 "
                            f"(at least {FLOOR_MARGIN_DB} dB)")
    return out, failures


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def command(argv):
    python = Path(os.path.abspath(sys.executable))
    words = [str(python.relative_to(ROOT)) if python.is_relative_to(ROOT) else python.name, "scripts/iip3.py"]
    for word in argv:
        words.append(str(relative(word)) if word.endswith((".toml", ".md")) or Path(word).is_dir() else word)
    return " ".join(shlex.quote(w) for w in words)


def origin(params):
    """How the model bench made the parameter file, when it is one of its run folders."""
    found = BENCH_PARAMS.search(Path(params).as_posix())
    if not found:
        return ""
    return f", written by the model bench: `signoff sim signoff/{found[1]}.toml model --corner {found[2]} --samples 0`"


def f(value, digits=2):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def record(params, argv, p, rows, floor_dbm, out, failures, folder):
    lines = [
        "# Two-tone IIP3 of the behavioural model",
        "",
        "Generated by scripts/iip3.py; every run rewrites it.",
        "",
        f"- Command: `{command(argv)}`",
        f"- Parameters: {relative(params)}{origin(params)}",
        f"- Run folder: {relative(folder)}",
        "- Source of every figure: the behavioural model (model/amrova_lna.va, compiled by OpenVAF) in "
        "an ngspice transient; not the schematic, not the extracted layout",
        f"- Tones: {F1_HZ / 1e9:g} and {F2_HZ / 1e9:g} GHz, equal, from an EMF through {names.Z0_OHM:g} ohm into "
        f"rfin, {names.Z0_OHM:g} ohm from rfout to ground; IM3 at {LOWER_HZ / 1e9:g} and {UPPER_HZ / 1e9:g} GHz",
        f"- Transient: trapezoidal, fixed step {STEP_S * 1e12:g} ps, {SETTLE_S * 1e9:g} ns of start-up dropped, "
        f"a window of {PERIODS / SPACING_HZ * 1e9:g} ns ({PERIODS} period of the spacing), one DFT bin a tone",
        "- Powers: available power of each tone at the source; outputs: power into the load",
    ]
    if p is not None:
        lines.append("- Model parameters: " + ", ".join(f"{key} {p[key]:.6g}" for key in KEYS))
    lines += [
        "",
        "## Sweep",
        "",
    ]
    if rows:
        lines += ["| Pin per tone (dBm) | Pout f1 (dBm) | Pout f2 (dBm) | IM3 2f1-f2 (dBm) | IM3 2f2-f1 (dBm) | "
                  "gain f1 (dB) |",
                  "|---:|---:|---:|---:|---:|---:|"]
        for pin in sorted(rows):
            r = rows[pin]
            lines.append(f"| {f(r['pin1'])} | {f(r['fund1'])} | {f(r['fund2'])} | {f(r['lower'])} | "
                         f"{f(r['upper'])} | {f(r['fund1'] - r['pin1'])} |")
    else:
        lines.append("No point was measured.")
    lines += ["", "## Intercept", ""]
    sides = [side for side in ("lower", "upper") if side in out]
    if sides:
        lines += ["| side | points fitted | fundamental slope | IM3 slope | IIP3 (dBm) | OIP3 (dBm) |",
                  "|---|---:|---:|---:|---:|---:|"]
        for side in sides:
            x = out[side]
            lines.append(f"| {side} | {x.fitted} | {f(x.fundamental_slope, 3)} | {f(x.im3_slope, 3)} | "
                         f"{f(x.iip3_dbm)} | {f(x.oip3_dbm)} |")
        lines.append("")
    fit = (f"Fitted: the points whose f1 gain stays within {iip3.FIT_GAIN_DROP_DB} dB of the lowest power's; "
           f"slopes within {iip3.FUNDAMENTAL_SLOPE[1]} of {iip3.FUNDAMENTAL_SLOPE[0]:g} and "
           f"{iip3.IM3_SLOPE[1]} of {iip3.IM3_SLOPE[0]:g}.")
    lines += [fit, ""]
    if "worst" in out:
        lines.append(f"- IIP3, the lower of the two sides: **{f(out['worst'].iip3_dbm)} dBm**")
    if "formula" in out:
        amplitude_v = model.iip3_amplitude(p["g1"], p["g3"])
        gain = abs(complex(model.drive(p, F1_HZ)))
        lines.append(f"- Cubic term: sqrt(4/3 |g1/g3|) = {amplitude_v:.4g} V across c_in (g1 {p['g1']:.4g} S, "
                     f"g3 {p['g3']:.4g} A/V^3); c_in takes {gain:.4f} V per volt of EMF at "
                     f"{F1_HZ / 1e9:g} GHz, so {f(out['formula'])} dBm at the source")
    if "worst" in out and "formula" in out:
        lines.append(f"- Extrapolated minus formula: {out['worst'].iip3_dbm - out['formula']:+.2f} dB "
                     f"(limit {iip3.FORMULA_TOLERANCE_DB} dB)")
    if "formula" in out:
        lines.append(f"- The cubic is a small-signal term: two tones cancel its fundamental where 9/4 g3 v^2 = -g1, "
                     f"4.8 dB below the intercept ({f(out['formula'] - 10 * math.log10(3))} dBm), so the rows from "
                     f"there up are the polynomial's, not the circuit's")
    if floor_dbm is not None and "floor_margin" in out:
        lines.append(f"- Numerical floor: with g3 = 0 at {min(rows):g} dBm the IM3 frequencies hold "
                     f"{f(floor_dbm, 1)} dBm, {f(out['floor_margin'], 1)} dB below the IM3 there "
                     f"(at least {FLOOR_MARGIN_DB} dB)")
    lines += ["", "## Failures", ""]
    lines += [f"- {text}" for text in failures] if failures else ["None."]
    return "\n".join(lines) + "\n"


def summary(rows, out, failures):
    table = [f"{'pin':>8} {'fund1':>8} {'fund2':>8} {'im3 low':>8} {'im3 up':>8}"]
    for pin in sorted(rows):
        r = rows[pin]
        table.append(f"{r['pin1']:8.2f} {r['fund1']:8.2f} {r['fund2']:8.2f} {r['lower']:8.2f} {r['upper']:8.2f}")
    for side in ("lower", "upper"):
        if side in out:
            x = out[side]
            table.append(f"{side}: slopes {x.fundamental_slope:.3f} {x.im3_slope:.3f}, iip3 {x.iip3_dbm:.2f} dBm")
    if "worst" in out:
        table.append(f"iip3 {out['worst'].iip3_dbm:.2f} dBm")
    if "formula" in out:
        table.append(f"formula {out['formula']:.2f} dBm")
    table += [f"FAIL {text}" for text in failures]
    return "\n".join(table)


def result_toml(out, failures):
    lines = []
    for side in ("lower", "upper", "worst"):
        if side in out:
            x = out[side]
            lines += [f"{side}_iip3_dbm = {x.iip3_dbm!r}", f"{side}_fundamental_slope = {x.fundamental_slope!r}",
                      f"{side}_im3_slope = {x.im3_slope!r}"]
    for key in ("formula", "floor_margin"):
        if key in out:
            lines.append(f"{key}{'_dbm' if key == 'formula' else '_db'} = {out[key]!r}")
    lines.append(f"failures = {len(failures)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="the model's parameters, key = value lines")
    parser.add_argument("record", help="the markdown record to write")
    parser.add_argument("--powers", type=float, nargs="+", default=POWERS_DBM, help="per-tone powers, dBm")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()

    p, rows, floor_dbm, out, failures = None, {}, None, {}, []
    try:
        p = model.read_toml(args.params, KEYS)
    except MeasureError as exc:
        failures.append(str(exc))
    if p is not None and not OSDI.exists():
        failures.append(f"{relative(OSDI)} is missing: run make model")
        p = None
    if p is not None:
        rows, failures = sweep(p, sorted(args.powers), folder)
        if rows:
            try:
                floor_dbm = floor(p, min(rows), folder)
            except MeasureError as exc:
                failures.append(f"run with g3 = 0: {exc}")
            out, more = analyse(p, rows, floor_dbm)
            failures += more
    Path(args.record).write_text(record(args.params, argv, p, rows, floor_dbm, out, failures, folder))
    (folder / "iip3.toml").write_text(result_toml(out, failures))
    print(summary(rows, out, failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

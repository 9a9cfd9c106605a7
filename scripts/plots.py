import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from amrova import le_error, names  # noqa: E402
from amrova.errors import MeasureError  # noqa: E402
from amrova.noise import nf_db, nf_spectrum  # noqa: E402
from amrova.p1db import ip1db_dbm, sweep_points  # noqa: E402
from amrova.sp import db, load_sparams  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/datasheet/sweeps.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
EXTRACTED = "extracted by Magic"
MAX_BYTES = 300_000
DPI = 100

# a run older than any of these is stale
SOURCES = ("build/layout/lna_core.gds", "build/cells/lna_core.spice", "spice/amrova.sp", "spice/amrova_params.sp",
           "spice/coil.sp", "spice/lna_core.sp")
BENCH_SOURCES = {"sp": "benches/sp.sp", "nf_sweep": "benches/nf_sweep.sp", "p1db": "benches/p1db.sp",
                 "le_error": "benches/le_error.py"}

S21_MIN_DB = 12.0
NF_MAX_DB = 4.0


class Run:
    """One signoff sim run of a bench at one corner, as make datasheet-runs lays it out."""

    def __init__(self, runs, bench, corner, schematic=False):
        self.bench, self.corner = bench, corner
        self.netlist = "schematic" if schematic else "extracted core"
        self.command = f"signoff sim {CONFIG} {bench} --corner {corner}" + (" --schematic" if schematic else "")
        self.folder = Path(runs) / f"{bench}-{corner}{'-schematic' if schematic else ''}" / "spec" / bench / corner
        if not self.folder.is_dir():
            raise MeasureError(f"{self.folder}: no run; make datasheet-runs first")
        self._check_netlist(schematic)
        self._check_fresh()

    def _check_netlist(self, schematic):
        cells = self.folder / "cells.spice"
        if not cells.is_file():
            raise MeasureError(f"{cells}: missing, so the netlist of the run is unknown")
        head = "\n".join(cells.read_text().splitlines()[:3])
        if (EXTRACTED in head) == schematic:
            raise MeasureError(f"{cells}: the run did not simulate the {self.netlist}")

    def _check_fresh(self):
        logs = [self.folder / name for name in ("run.log", "command.log") if (self.folder / name).is_file()]
        if not logs:
            raise MeasureError(f"{self.folder}: no simulation log")
        made = max(log.stat().st_mtime for log in logs)
        for source in (*SOURCES, BENCH_SOURCES[self.bench]):
            path = ROOT / source
            if not path.exists():
                raise MeasureError(f"{source}: missing; make all first")
            if path.stat().st_mtime > made:
                raise MeasureError(f"{self.folder}: older than {source}; make datasheet-runs again")


def corner_runs(runs, bench):
    return [Run(runs, bench, corner) for corner in CORNERS]


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, ha="left", va="bottom", wrap=True)


def each_corner(runs):
    return (f"{runs[0].netlist}; runs: signoff sim {CONFIG} {runs[0].bench} --corner CORNER, "
            f"CORNER = {', '.join(run.corner for run in runs)}")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"plots: wrote {path} ({size // 1000} kB)")


def s_params(runs_folder, out):
    runs = corner_runs(runs_folder, "sp")
    figure, axes = plt.subplots(2, 3, figsize=(12, 7), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    figure.suptitle("S-parameters of Amrova at the five corners, 50 ohm ports (extracted core)")
    for run in runs:
        for row, raw in enumerate((names.SP_WIDE_RAW, names.SP_BAND_RAW)):
            f, s = load_sparams(run.folder / raw)
            for column, (i, j) in enumerate(((1, 0), (0, 0), (1, 1))):
                axes[row, column].plot(f / 1e9, db(s[:, i, j]), color=COLOURS[run.corner], lw=1.2, label=run.corner)
    for column, label in enumerate(("S21", "S11", "S22")):
        axes[0, column].set_xscale("log")
        axes[0, column].set_xlim(names.WIDE_HZ[0] / 1e9, names.WIDE_HZ[1] / 1e9)
        axes[1, column].set_xlim(names.BAND_HZ[0] / 1e9, names.BAND_HZ[1] / 1e9)
        for row, where in enumerate(("0.1 to 20 GHz", "5.85 to 5.925 GHz")):
            axis = axes[row, column]
            axis.set_title(f"{label}, {where}", fontsize=10)
            axis.set_xlabel("frequency (GHz)")
            axis.set_ylabel(f"{label} (dB)")
            axis.axvline(names.F0_HZ / 1e9, color="gray", lw=0.6, ls=":")
            axis.grid(True, lw=0.3)
    for row in range(2):
        axes[row, 0].axhline(S21_MIN_DB, color="gray", ls="--", lw=0.8)
    axes[1, 1].axhline(names.S11_LIMIT_DB, color="gray", ls="--", lw=0.8)
    axes[1, 1].set_ylim(top=names.S11_LIMIT_DB + 2)
    axes[0, 0].legend(fontsize=8, loc="lower left")
    footnote(figure, f"dashed: specification limits (S21 >= 12 dB at 5.9 GHz, S11 <= -8 dB in band); "
                     f"{each_corner(runs)}")
    save(figure, out / "s_params.png")


def noise_figure(runs_folder, out):
    runs = corner_runs(runs_folder, "nf_sweep")
    figure, axis = plt.subplots(figsize=(8, 5), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.05, 1, 0.95))
    for run in runs:
        path = run.folder / names.NF_SWEEP_RAW
        f, nf = nf_spectrum(path)
        at_f0 = nf_db(path)
        axis.plot(f / 1e9, nf, color=COLOURS[run.corner], lw=1.2, label=f"{run.corner}: {at_f0:.2f} dB at 5.9 GHz")
        axis.plot([names.F0_HZ / 1e9], [at_f0], "o", color=COLOURS[run.corner], ms=3)
    axis.axhline(NF_MAX_DB, color="gray", ls="--", lw=0.8)
    axis.axvline(names.F0_HZ / 1e9, color="gray", lw=0.6, ls=":")
    axis.set_xlim(f[0] / 1e9, f[-1] / 1e9)
    axis.set_ylim(0, None)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure of Amrova, source referred to 290 K, .noise (extracted core)", fontsize=10)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8, loc="upper right")
    footnote(figure, f"dashed: specification limit at 5.9 GHz (NF <= 4.0 dB); {each_corner(runs)}")
    save(figure, out / "nf.png")


def compression(runs_folder, out):
    runs = [Run(runs_folder, "p1db", "tt", schematic=True), Run(runs_folder, "p1db", "tt")]
    figure, axis = plt.subplots(figsize=(8, 5), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.06, 1, 0.94))
    for run, colour in zip(runs, ("black", "tab:red")):
        points = np.array(sorted(sweep_points(run.folder)))
        point = ip1db_dbm(points)
        axis.plot(points[:, 0], points[:, 1], "o-", color=colour, ms=3, lw=1.2,
                  label=f"{run.netlist}: input P1dB {point:.1f} dBm")
        axis.axhline(points[0, 1] - 1, color=colour, ls=":", lw=0.7)
        axis.axvline(point, color=colour, ls=":", lw=0.7)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("transducer gain (dB)")
    axis.set_title("Gain compression of Amrova at 5.9 GHz, tt, 2.5 V, 27 C (transient)", fontsize=10)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8, loc="lower left")
    footnote(figure, "dotted: gain 1 dB below its value at the lowest input power, and the input P1dB; runs: "
                     + "; ".join(f"{run.command} ({run.netlist})" for run in runs))
    save(figure, out / "compression.png")


def le_sweep(runs_folder, out):
    run = Run(runs_folder, "le_error", "tt")
    table = le_error.read_csv(run.folder / names.LE_ERROR_CSV)
    error = table["le_error_pct"]
    wire = float(np.mean(table["le_total_ph"] - table["le_coil_ph"]))
    coil = float(np.interp(0, error, table["le_coil_ph"]))
    match = le_error.match_range(error, table["s11_max_db"], names.S11_LIMIT_DB)

    figure, axes = plt.subplots(1, 3, figsize=(12, 4.5), layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.06, 1, 0.94))
    figure.suptitle(f"Amrova against an error of the Le coil ({coil:.1f} pH nominal, "
                    f"{coil + wire:.1f} pH with the emitter wiring), tt (extracted core)")
    for axis, key, label in zip(axes, ("s11_max_db", "s21_db", "nf_db"),
                                ("largest S11, 5.85 to 5.925 GHz (dB)", "S21 at 5.9 GHz (dB)",
                                 "NF at 5.9 GHz (dB)")):
        axis.plot(error, table[key], "o-", color="black", ms=3, lw=1.2)
        axis.set_xlabel("Le coil error (%)")
        axis.set_ylabel(label)
        axis.grid(True, lw=0.3)
        top = axis.secondary_xaxis("top", functions=(lambda e: coil * (1 + e / 100) + wire,
                                                     lambda le: (le - wire) / coil * 100 - 100))
        top.set_xlabel("Le with wiring (pH)", fontsize=8)
    axes[0].axhline(names.S11_LIMIT_DB, color="gray", ls="--", lw=0.8)
    axes[0].set_ylim(top=names.S11_LIMIT_DB + 2)
    if match.low_open and match.high_open:
        held = f"S11 <= -8 dB over the whole sweep, {match.low:+.0f} to {match.high:+.0f} %"
    else:
        ends = [f"beyond {value:+.0f} %" if open_end else f"{value:+.1f} %"
                for value, open_end in ((match.low, match.low_open), (match.high, match.high_open))]
        held = f"S11 <= -8 dB from {ends[0]} to {ends[1]}"
    axes[0].text(0.03, 0.86, held, transform=axes[0].transAxes, fontsize=8, va="top")
    footnote(figure, f"dashed: specification limit (S11 <= -8 dB in band); run: {run.command} ({run.netlist})")
    save(figure, out / "le_error.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from the runs of make datasheet-runs")
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    if not args.runs.is_dir():
        print(f"plots: {args.runs}: no runs; make datasheet-runs first", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (s_params, noise_figure, compression, le_sweep):
            plot(args.runs, args.out)
    except MeasureError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    layout = args.out / "lna_core_layout.png"
    if layout.exists() and layout.stat().st_size > MAX_BYTES:
        print(f"plots: {layout}: over {MAX_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

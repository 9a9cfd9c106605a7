#!/usr/bin/env python3
"""Ground-inductance sweep of the package benches: signoff sim at each corner and l_ground, and its record."""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from amrova.errors import MeasureError  # noqa: E402

CONFIG = "signoff/package.toml"
FOLDER = ROOT / "build/ground_sweep"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
L_GROUND_PH = tuple(range(0, 501, 25))
L_SUPPLY = "1 nH"
# two simulations at once at most; the machine is shared
JOBS = 2

BENCHES = {"package_sp": ("s21_db", "s11_max_db", "k_min", "delta_max"), "package_noise": ("nf_db",)}
ORDER = ("s21_db", "s11_max_db", "nf_db", "k_min", "delta_max")
LABELS = {"s21_db": "S21 (dB)", "s11_max_db": "S11 (dB)", "nf_db": "NF (dB)", "k_min": "K min",
          "delta_max": "|Delta| max"}
DIGITS = {"s21_db": 2, "s11_max_db": 2, "nf_db": 2, "k_min": 3, "delta_max": 3}
SHORT = {"s21_db": "S21", "s11_max_db": "S11", "nf_db": "NF", "k_min": "K", "delta_max": "|Delta|"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
# signoff writes this line into a run's cells when it simulates the drawn core
EXTRACTED = re.compile(r"^\*\s*lna_core, extracted\b", re.MULTILINE)


@dataclass(frozen=True)
class Criterion:
    figure: str
    row: str
    low: float | None
    high: float | None

    def margin(self, value):
        """How far a value is inside the limit; negative when it misses."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts)


@dataclass(frozen=True)
class Limit:
    """Largest l_ground meeting a criterion: a crossing, every point met ('at least'), or none met ('below')."""
    l_ph: float
    bound: str
    figure: str = ""
    corner: str = ""

    def key(self):
        return (self.l_ph, {"below": 0, "interpolated": 1, "at least": 2}[self.bound])

    def text(self):
        if self.bound == "below":
            return f"below {self.l_ph:g}"
        if self.bound == "at least":
            return f"at least {self.l_ph:g}"
        return f"{math.floor(self.l_ph)}"


def read_criteria(config):
    """The package rows of a configuration, by figure name."""
    data = tomllib.loads(Path(config).read_text())
    criteria = {}
    for row in data.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench not in BENCHES or figure not in BENCHES[bench]:
            continue
        if row.get("stretch") or "samples" in row or "corners" in row:
            continue
        if figure in criteria:
            raise MeasureError(f"{config}: two rows judge {row['figure']}")
        criteria[figure] = Criterion(figure, row["name"], row.get("min"), row.get("max"))
    missing = [name for name in ORDER if name not in criteria]
    if missing:
        raise MeasureError(f"{config}: no row judges {', '.join(missing)}")
    return criteria


def parse_figures(text, names, source):
    """The named figures from a post step's `name = value` lines; each must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        name, word = match[1], match[2].strip()
        if name in found:
            raise MeasureError(f"{source}: {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{source}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return found


def only(paths, what):
    if len(paths) != 1:
        raise MeasureError(f"{what}: {len(paths)} found, exactly one expected")
    return paths[0]


def read_run(out, bench):
    """Figures of one signoff sim run folder, after checking that it simulated the extracted core."""
    post = only(sorted(Path(out).glob(f"spec/{bench}/*/post.log")), f"{out}: post.log of {bench}")
    cells = post.parent / "cells.spice"
    if not cells.is_file() or not EXTRACTED.search(cells.read_text()):
        raise MeasureError(f"{cells}: lna_core is not the extracted core")
    return parse_figures(post.read_text(), BENCHES[bench], post)


def limit(points, criterion):
    """Largest l_ground before the first point that misses, linear in the figure between sweep points."""
    points = sorted(points)
    if not points:
        raise MeasureError(f"{criterion.figure}: no sweep point")
    previous = None
    for l_ph, figures in points:
        if criterion.figure not in figures:
            raise MeasureError(f"{criterion.figure} missing at {l_ph:g} pH")
        margin = criterion.margin(figures[criterion.figure])
        if margin < 0:
            if previous is None:
                return Limit(l_ph, "below", criterion.figure)
            l_met, m_met = previous
            return Limit(l_met + (l_ph - l_met) * m_met / (m_met - margin), "interpolated", criterion.figure)
        previous = (l_ph, margin)
    return Limit(points[-1][0], "at least", criterion.figure)


def corner_limit(points, criteria, corner):
    """The smallest of the criteria's limits at one corner."""
    found = [limit(points, criteria[name]) for name in ORDER]
    worst = min(found, key=Limit.key)
    return Limit(worst.l_ph, worst.bound, worst.figure, corner)


def overall_limit(sweep, criteria):
    """The worst corner's limit and every corner's."""
    corners = {corner: corner_limit(points, criteria, corner) for corner, points in sweep.items()}
    if not corners:
        raise MeasureError("no corner was swept")
    return min(corners.values(), key=Limit.key), corners


def misses(figures, criteria):
    return [SHORT[name] for name in ORDER if criteria[name].margin(figures[name]) < 0]


def cell(text):
    return text.replace("|", "\\|")


def folder_name(bench, corner, l_ph):
    return f"{bench}-{corner}-{l_ph:g}ph"


def sim_command(bench, corner, l_ph, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
            "--at", f"l_ground={l_ph:g}p", "--out", str(out)]


def simulate(bench, corner, l_ph, folder):
    """One signoff sim run; signoff exits 1 when a row is missed, which the sweep expects."""
    out = folder / folder_name(bench, corner, l_ph)
    if out.exists():
        subprocess.run(["rm", "-rf", str(out)], check=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(sim_command(bench, corner, l_ph, out), cwd=ROOT, env=env, capture_output=True,
                          text=True)
    (folder / f"{out.name}.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise MeasureError(f"{out.name}: signoff sim exited {done.returncode}")
    return read_run(out, bench)


def sweep(corners, values, folder, jobs):
    """{corner: [(l_ph, figures)]} over every bench."""
    folder.mkdir(parents=True, exist_ok=True)
    tasks = [(bench, corner, l_ph) for corner in corners for l_ph in values for bench in BENCHES]
    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = [pool.submit(simulate, *task, folder) for task in tasks]
    try:
        results = [future.result() for future in futures]
    finally:
        pool.shutdown(cancel_futures=True)
    merged = {corner: {l_ph: {} for l_ph in values} for corner in corners}
    for (bench, corner, l_ph), figures in zip(tasks, results):
        merged[corner][l_ph].update(figures)
    return {corner: sorted(points.items()) for corner, points in merged.items()}


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def command(argv):
    python = Path(os.path.abspath(sys.executable))
    words = [str(python.relative_to(ROOT)) if python.is_relative_to(ROOT) else python.name,
             "scripts/ground_sweep.py"]
    words += [str(relative(word)) if word.endswith(".md") else word for word in argv]
    return " ".join(shlex.quote(word) for word in words)


def tree():
    """The commit the sweep ran on, and whether the tree had local changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return "a tree outside git"
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    changes = " with local changes" if status.stdout.strip() else ""
    return f"commit {head.stdout.strip()}{changes}"


def steps(values):
    values = sorted(values)
    gaps = {b - a for a, b in zip(values, values[1:])}
    if len(gaps) == 1:
        return f"from {values[0]:g} to {values[-1]:g} pH in {gaps.pop():g} pH steps"
    return "at " + ", ".join(f"{v:g}" for v in values) + " pH"


def record(sweep_data, criteria, argv, folder, origin):
    worst, corners = overall_limit(sweep_data, criteria)
    values = [l_ph for l_ph, _ in next(iter(sweep_data.values()))]
    template = " ".join(sim_command("BENCH", "CORNER", 0, relative(folder) / "BENCH-CORNER-VALUEph"))
    template = template.replace("l_ground=0p", "l_ground=VALUEp")
    lines = [
        "# Ground inductance of the package",
        "",
        "Generated by scripts/ground_sweep.py (make ground-sweep); every run rewrites it.",
        "",
        "In the package benches the IP's vss reaches the bench ground through l_ground, and vcc is "
        f"fed through l_supply ({L_SUPPLY}). The ground inductance is in series with Q1's emitter "
        "and with the input's return, so it lowers S21, moves the input match and erodes K. "
        "This record sweeps l_ground at each corner and gives the largest value that keeps every "
        "package row.",
        "",
        "## Runs",
        "",
        f"The sweep ran on {origin} with `{command(argv)}`. Each point is one "
        f"run of `{template}` "
        "for the benches package_sp and package_noise, with VALUE in pH. "
        "Every figure comes from the extracted layout: lna_core as Magic extracts "
        "build/layout/lna_core.gds (confirmed in each run's netlist), inside spice/amrova.sp with its "
        f"coils. l_ground runs {steps(values)}, and l_supply is not changed.",
        "",
        "The figures are those that amrova/post.py prints. S21 is taken at 5.9 GHz, S11 is the "
        "largest from 5.85 to 5.925 GHz, NF is at 5.9 GHz, and K and |Delta| are the smallest and "
        "largest from 0.1 to 20 GHz.",
        "",
        "## Limits",
        "",
        "| Figure | Row | Limit |",
        "|---|---|---|",
    ]
    lines += [f"| {cell(LABELS[name])} | {criteria[name].row} | {criteria[name].text()} |" for name in ORDER]
    lines += [
        "",
        "## Largest ground inductance",
        "",
        "| Corner | Largest l_ground (pH) | Set by |",
        "|---|---:|---|",
    ]
    for corner, found in corners.items():
        cause = cell(SHORT[found.figure]) if found.bound != "at least" else "-"
        lines.append(f"| {corner} | {found.text()} | {cause} |")
    lines.append("")
    if worst.bound == "interpolated":
        lines.append(f"The largest ground inductance that keeps every row at the worst corner ({worst.corner}) "
                     f"is **{worst.text()} pH**, set by {SHORT[worst.figure]}.")
    elif worst.bound == "at least":
        lines.append(f"Every row holds at every corner up to {worst.l_ph:g} pH, the end of the sweep.")
    else:
        lines.append(f"A row misses at {worst.corner} at the first point of the sweep ({worst.l_ph:g} pH), "
                     f"set by {SHORT[worst.figure]}.")
    lines += [
        "",
        "A limit between sweep points is interpolated linearly in the figure (dB for S21, S11 and NF) "
        "between the last point that meets the row and the first that misses it, rounded down to whole "
        "picohenries, and is not simulated. "
        "A row that misses and recovers at a larger inductance is limited at its first miss.",
    ]
    for corner, points in sweep_data.items():
        lines += [
            "",
            f"## Sweep at {corner}",
            "",
            "| l_ground (pH) | " + " | ".join(cell(LABELS[name]) for name in ORDER) + " | Missed |",
            "|---:|" + "---:|" * len(ORDER) + "---|",
        ]
        for l_ph, figures in points:
            cells = [f"{figures[name]:.{DIGITS[name]}f}" for name in ORDER]
            missed = cell(", ".join(misses(figures, criteria))) or "-"
            lines.append(f"| {l_ph:g} | " + " | ".join(cells) + f" | {missed} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="the markdown record to write")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--values", type=float, nargs="+", default=L_GROUND_PH, help="l_ground values, pH")
    parser.add_argument("--folder", default=str(FOLDER), help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2), help="simulations at once")
    args = parser.parse_args(argv)

    criteria = read_criteria(ROOT / CONFIG)
    origin = tree()
    values = sorted(set(args.values))
    try:
        data = sweep(args.corners, values, Path(args.folder), args.jobs)
        text = record(data, criteria, argv, Path(args.folder), origin)
    except MeasureError as exc:
        print(f"ground_sweep: {exc}", file=sys.stderr)
        return 1
    Path(args.record).write_text(text)
    worst, corners = overall_limit(data, criteria)
    for corner, found in corners.items():
        cause = f" ({SHORT[found.figure]})" if found.bound != "at least" else ""
        print(f"{corner}: {found.text()} pH{cause}")
    print(f"worst: {worst.corner}, {worst.text()} pH")
    return 0


if __name__ == "__main__":
    sys.exit(main())

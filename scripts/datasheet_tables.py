"""Types out the datasheet's tables from one whole run of signoff/amrova.toml."""

import argparse
import csv
import re
import sys
from pathlib import Path

from amrova import names
from amrova.errors import MeasureError
from amrova.raw import read_raw
from amrova.tran import last_periods, max_over, tran_figures

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
HBTS = {"vce_q1": "Q1 (input)", "vce_q2": "Q2 (cascode)", "vce_xn": "xN (PTAT cell)",
        "vce_qref": "Qref (mirror)", "vce_helper": "helper"}
# the configuration simulates the drawn core's extraction wherever the cell has a layout
SOURCE = "extracted"
SOURCES = {"model_s21": "model against extracted"}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$")


def table_rows(folder):
    """Rows of signoff's spec/table.md: about, limit, worst, unit, where, status."""
    path = folder / "spec" / "table.md"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise MeasureError(f"{path}: unparsed line: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        rows.append({"about": about.replace("\\|", "|"), "limit": limit, "worst": worst, "unit": unit,
                     "where": where, "status": status})
    return rows


def values(folder):
    """{row: {where: value}}, rows in the order of the run's table."""
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    out = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            out.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            if record["netlist"] != "configured":
                raise MeasureError(f"{path}: row {record['row']} ran on the {record['netlist']} netlist")
    return out


def row_table(folder, figures):
    rows = table_rows(folder)
    if len(rows) != len(figures):
        raise MeasureError(f"the table has {len(rows)} rows and values.csv {len(figures)}")
    lines = ["| Row | Name | Limit | Typical | Worst | Where | Source |", "|---|---|---|---|---|---|---|"]
    for row, (name, where) in zip(rows, figures.items()):
        unit = f" {row['unit']}" if row["unit"] else ""
        typical = [value for place, value in where.items() if place.split()[0] == "tt" and "sample" not in place]
        pick = min if row["limit"].startswith("at least") else max
        typical = f"{pick(typical):.4g}{unit}" if typical else ""
        about = row["about"].replace("|", "\\|")
        lines.append(f"| {about} | {name} | {row['limit']}{unit} | {typical} | {row['worst']}{unit} |"
                     f" {row['where']} | {SOURCES.get(name, SOURCE)} |")
    return "\n".join(lines)


def printed(log):
    """The `name = value` figures that a command bench printed."""
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    out = {}
    for line in log.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            out[found[1]] = float(found[2])
    return out


def vce_table(folder):
    lines = ["| Corner | " + " | ".join(HBTS.values()) + " |", "|---" * (len(HBTS) + 1) + "|"]
    for corner in CORNERS:
        raw = read_raw(folder / "spec" / "tran" / f"{corner}_pin_dbm_-20" / names.TRAN_RAW)
        t = raw.real(names.TIME)
        window = last_periods(t)
        cells = [f"{max_over(t, [raw.real(key)], window):.3f}" for key in HBTS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def split_table(folder):
    split = re.compile(r"R_D drops ([-0-9.]+) V to vl, vcas ([-0-9.]+) V under vl")
    lines = ["| Corner | vcc - vl, R_D's drop (V) | vl - vcas (V) |", "|---|---|---|"]
    for corner in CORNERS:
        log = folder / "spec" / "margins" / corner / "command.log"
        found = split.search(log.read_text()) if log.exists() else None
        if not found:
            raise MeasureError(f"{log}: no supply split printed")
        lines.append(f"| {corner} | {float(found[1]):.3f} | {float(found[2]):.3f} |")
    return "\n".join(lines)


def fom_table(folder, figures):
    lines = ["| Corner | S21 (dB) | NF (dB) | P (mW) | G / ((F - 1) P) (1/mW) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        s21, nf = figures["s21"][corner], figures["nf"][corner]
        power = tran_figures(folder / "spec" / "tran" / corner / names.TRAN_RAW)["p_mw"]
        fom = 10 ** (s21 / 10) / ((10 ** (nf / 10) - 1) * power)
        lines.append(f"| {corner} | {s21:.2f} | {nf:.2f} | {power:.2f} | {fom:.2f} |")
    return "\n".join(lines)


def model_table(folder):
    lines = ["| Corner | S21, circuit (dB) | S21, model (dB) | s21_err_db | over the band (dB) | NF, circuit (dB) |"
             " NF, model (dB) |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        got = printed(folder / "spec" / "model" / corner / "command.log")
        keys = ("circuit_s21_db", "model_s21_db", "s21_err_db", "s21_err_band_db", "circuit_nf_db", "model_nf_db")
        if any(key not in got for key in keys):
            raise MeasureError(f"the model bench printed no {', '.join(k for k in keys if k not in got)} at {corner}")
        lines.append(f"| {corner} | " + " | ".join(f"{got[key]:.3f}" for key in keys) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run's folder, build/signoff/amrova")
    args = parser.parse_args(argv)
    try:
        figures = values(args.run)
        print("## rows\n")
        print(row_table(args.run, figures))
        print("\n## Vce with -20 dBm at the input\n")
        print(vce_table(args.run))
        print("\n## supply split, operating point\n")
        print(split_table(args.run))
        print("\n## figure of merit\n")
        print(fom_table(args.run, figures))
        print("\n## model\n")
        print(model_table(args.run))
    except MeasureError as exc:
        print(f"datasheet_tables: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

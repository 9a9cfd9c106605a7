"""The Le coil's error sweep: its table of figures and the error range that keeps the match."""

import csv
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from amrova.errors import MeasureError

COLUMNS = ("le_error_pct", "le_coil_ph", "le_total_ph", "s11_max_db", "s21_db", "nf_db")
MIN_ROWS = 3


class MatchRange(NamedTuple):
    """Coil errors (%) between which S11 stays within its limit; an end flagged open held to the sweep's end."""
    low: float
    high: float
    low_open: bool
    high_open: bool


def write_csv(path, rows):
    """One line per error, columns as COLUMNS."""
    with Path(path).open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        for row in rows:
            if set(row) != set(COLUMNS):
                raise MeasureError(f"row with columns {sorted(row)}, {list(COLUMNS)} needed")
            writer.writerow([f"{row[name]:.6g}" for name in COLUMNS])


def read_csv(path):
    """The sweep's columns as arrays; fails on a missing, short or garbled table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: table missing")
    with path.open(newline="") as source:
        lines = list(csv.reader(source))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise MeasureError(f"{path}: header is not {','.join(COLUMNS)}")
    body = lines[1:]
    if len(body) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(body)} rows, at least {MIN_ROWS} needed")
    values = []
    for number, line in enumerate(body, 2):
        if len(line) != len(COLUMNS):
            raise MeasureError(f"{path}: line {number} has {len(line)} fields, {len(COLUMNS)} needed")
        try:
            row = [float(text) for text in line]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {','.join(line)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds NaN or infinite values")
        values.append(row)
    table = {name: np.array(column) for name, column in zip(COLUMNS, zip(*values))}
    if np.any(np.diff(table["le_error_pct"]) <= 0):
        raise MeasureError(f"{path}: errors not strictly increasing")
    return table


def match_range(errors, s11_db, limit_db):
    """The error range around 0 % where S11 stays at or below limit_db, its ends interpolated linearly."""
    errors = np.asarray(errors, dtype=float)
    s11 = np.asarray(s11_db, dtype=float)
    if errors.ndim != 1 or errors.shape != s11.shape or errors.size < 2:
        raise MeasureError("errors and S11 must be two vectors of one length, two points at least")
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("errors not strictly increasing")
    if not np.all(np.isfinite(s11)):
        raise MeasureError("NaN or infinite S11")
    centre = np.nonzero(errors == 0)[0]
    if centre.size != 1:
        raise MeasureError("the sweep has no point at 0 % error")
    k = int(centre[0])
    if s11[k] > limit_db:
        raise MeasureError(f"S11 is {s11[k]:.3f} dB at 0 % error, above {limit_db} dB")

    def edge(step):
        j = k
        while 0 <= j + step < errors.size:
            if s11[j + step] > limit_db:
                share = (limit_db - s11[j]) / (s11[j + step] - s11[j])
                return float(errors[j] + share * (errors[j + step] - errors[j])), False
            j += step
        return float(errors[j]), True

    low, low_open = edge(-1)
    high, high_open = edge(1)
    return MatchRange(low, high, low_open, high_open)

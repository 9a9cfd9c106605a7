"""Reading ngspice raw files (ASCII or binary) through spicelib, with strict checks."""

import logging
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

from amrova.errors import MeasureError

logging.getLogger("spicelib").setLevel(logging.CRITICAL)

_COUNT = re.compile(rb"^No\. (Variables|Points):\s*(\d+)\s*$", re.MULTILINE)


@dataclass
class Plot:
    name: str
    vectors: dict[str, np.ndarray] = field(default_factory=dict)


@dataclass
class Raw:
    path: Path
    plots: list[Plot]

    def names(self) -> list[str]:
        return [n for p in self.plots for n in p.vectors]

    def vector(self, name: str) -> np.ndarray:
        """The vector `name` from the first plot that has it (case-insensitive, v(x) or x, i(x) or x#branch)."""
        wanted = _aliases(name)
        for plot in self.plots:
            for alias in wanted:
                if alias in plot.vectors:
                    return plot.vectors[alias]
        raise MeasureError(f"{self.path}: no vector {name!r} (has {', '.join(self.names())})")

    def real(self, name: str) -> np.ndarray:
        v = self.vector(name)
        if np.iscomplexobj(v):
            if np.any(v.imag != 0):
                raise MeasureError(f"{self.path}: vector {name!r} is complex where a real one is needed")
            v = v.real
        return np.asarray(v, dtype=float)


def _aliases(name: str) -> list[str]:
    n = name.strip().lower()
    out = [n]
    m = re.fullmatch(r"v\((.+)\)", n)
    out.append(m.group(1) if m else f"v({n})")
    m = re.fullmatch(r"i\((.+)\)", n)
    if m:
        out += [f"{m.group(1)}#branch", m.group(1)]
    elif n.endswith("#branch"):
        out.append(f"i({n[:-7]})")
    else:
        # ngspice writes a let vector made from a current as i(name)
        out.append(f"i({n})")
    return out


def _check_ascii_layout(path, data):
    """Each plot's data holds exactly points x variables values, one a line."""
    parts = data.split(b"Values:")
    for k in range(len(parts) - 1):
        counts = dict((key.decode(), int(v)) for key, v in _COUNT.findall(parts[k].split(b"Title:")[-1]))
        if len(counts) != 2:
            raise MeasureError(f"{path}: plot {k} has no variable or point count")
        body = parts[k + 1].split(b"\nTitle:")[0]
        lines = [ln for ln in body.splitlines() if ln.strip()]
        if len(lines) != counts["Variables"] * counts["Points"]:
            raise MeasureError(f"{path}: plot {k} holds {len(lines)} values, header says "
                               f"{counts['Points']} points x {counts['Variables']} variables")


def read_raw(path) -> Raw:
    """Read every plot of an ngspice raw file; raise MeasureError if it is missing, empty or cut short."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: raw file missing")
    data = path.read_bytes()
    if not data.strip():
        raise MeasureError(f"{path}: raw file empty")
    counts = _COUNT.findall(data)
    if not counts:
        raise MeasureError(f"{path}: not an ngspice raw file (no variable or point count)")
    if b"Binary:" not in data and not data.endswith(b"\n"):
        # a cut inside the last number would otherwise still parse, to a wrong value
        raise MeasureError(f"{path}: raw file truncated (data does not end with a complete line)")
    if b"Binary:" not in data:
        _check_ascii_layout(path, data)
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as exc:  # spicelib raises several types for a damaged file
        raise MeasureError(f"{path}: unreadable raw file: {exc}") from exc
    expected = {"Variables": [], "Points": []}
    for key, value in counts:
        expected[key.decode()].append(int(value))
    if len(raw.plots) != len(expected["Points"]) or len(raw.plots) != len(expected["Variables"]):
        raise MeasureError(f"{path}: {len(raw.plots)} plots read, header announces {len(expected['Points'])}")
    plots = []
    for k, p in enumerate(raw.plots):
        names = p.get_trace_names()
        if len(names) != expected["Variables"][k]:
            raise MeasureError(f"{path}: plot {k} has {len(names)} vectors, header says {expected['Variables'][k]}")
        vectors = {}
        for n in names:
            try:
                w = np.asarray(p.get_wave(n))
            except Exception as exc:
                raise MeasureError(f"{path}: vector {n!r} unreadable: {exc}") from exc
            if w.shape != (expected["Points"][k],):
                raise MeasureError(f"{path}: vector {n!r} has {w.size} points, header says {expected['Points'][k]}")
            if not np.all(np.isfinite(w)):
                raise MeasureError(f"{path}: vector {n!r} holds NaN or infinite values")
            vectors[n.lower()] = w
        if expected["Points"][k] == 0:
            raise MeasureError(f"{path}: plot {k} holds no points")
        plots.append(Plot(p.get_plot_name(), vectors))
    return Raw(path, plots)


"""Reading one top cell of a GDS file with KLayout's Python module."""

from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


def read_top(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    top = layout.cell(top_name)
    if top is None:
        raise LayoutError(f"{path} has no cell {top_name}")
    return layout, top

import importlib.util
import os
from pathlib import Path

import pytest

from amrova import MeasureError

SCRIPT = Path(__file__).parent.parent / "scripts" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def fake_run(runs, bench, corner, header, suffix=""):
    folder = runs / f"{bench}-{corner}{suffix}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n.subckt lna_core\n")
    (folder / "run.log").write_text("")
    return folder


def test_missing_runs_fail_and_write_nothing(tmp_path):
    out = tmp_path / "out"
    assert plots.main([str(tmp_path / "none"), str(out)]) == 1
    (tmp_path / "runs").mkdir()
    assert plots.main([str(tmp_path / "runs"), str(out)]) == 1
    assert not list(out.glob("*.png"))


def test_run_names_its_command(tmp_path):
    fake_run(tmp_path, "p1db", "tt", "* lna_core", "-schematic")
    run = plots.Run(tmp_path, "p1db", "tt", schematic=True)
    assert run.command == "signoff sim signoff/datasheet/sweeps.toml p1db --corner tt --schematic"
    assert run.netlist == "schematic"


@pytest.mark.parametrize("header, schematic", [("* lna_core", False), ("* lna_core, extracted by Magic", True)])
def test_wrong_netlist_fails(tmp_path, header, schematic):
    fake_run(tmp_path, "p1db", "tt", header, "-schematic" if schematic else "")
    with pytest.raises(MeasureError, match="did not simulate"):
        plots.Run(tmp_path, "p1db", "tt", schematic=schematic)


def test_stale_run_fails(tmp_path):
    folder = fake_run(tmp_path, "sp", "tt", "* lna_core, extracted by Magic")
    os.utime(folder / "run.log", (0, 0))
    with pytest.raises(MeasureError, match="older than"):
        plots.Run(tmp_path, "sp", "tt")

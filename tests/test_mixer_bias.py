import importlib.util
import re
import sys
from pathlib import Path

import pytest

from amrova import netlist
from amrova.netlist import Netlist, NetlistError

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the cell script imports bias_cells from its own folder
cells_folder = str(ROOT / "cells")
sys.path.insert(0, cells_folder)
cell_script = load("mixer_bias_cell", ROOT / "cells" / "mixer_bias_cell.py")
sys.path.remove(cells_folder)
loop_bench = load("mixer_loop_bench", ROOT / "benches" / "mixer_loop.py")

MODELS = {"npn": "npn13G2", "rppd": "rppd", "rhigh": "rhigh", "cap": "cap_cmim",
          "pmos": "sg13_hv_pmos", "nmos": "sg13_hv_nmos"}
ORDER = {"npn": "CBES", "rppd": ("P", "M"), "rhigh": ("P", "M"), "cap": ("c0", "c1"), "pmos": "DGSB", "nmos": "DGSB"}


def spice(fingers=1):
    """The device list as xschem netlists it; fingers > 1 splits every MOS into fingers, every
    other one with its ends named the other way round, as an extraction writes them."""
    name, ports, devices = cell_script.mixer_bias()
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        pins = [device["pins"][pin] for pin in ORDER[device["kind"]]]
        size = device["size"]
        if device["kind"] == "npn":
            lines.append(f"X{device['name']} {' '.join(pins)} npn13G2 Nx={size['Nx']}")
        elif device["kind"] in ("rppd", "rhigh"):
            lines.append(f"X{device['name']} {' '.join(pins)} vss {device['kind']} w={size['w']} l={size['l']} m=1 b=0")
        elif device["kind"] == "cap":
            lines.append(f"X{device['name']} {' '.join(pins)} cap_cmim w={size['w']} l={size['l']} m=1")
        else:
            drain, gate, source, body = pins
            for k in range(fingers):
                ends = (drain, source) if k % 2 == 0 else (source, drain)
                lines.append(f"X{device['name']}f{k} {ends[0]} {gate} {ends[1]} {body} {MODELS[device['kind']]} "
                             f"w={size['w']} l={size['l']} ng=1 m=1")
    if fingers > 1:
        lines.append("Cw1 vss ra 10f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def flat(fingers=1):
    deck = spice(fingers) + "\n".join(loop_bench.DUT)
    return Netlist(deck).flatten("mixer_bias", loop_bench.INSTANCE)


def test_ports_and_instances():
    cell = cell_script.mixer_bias()
    name, ports, devices = cell
    assert (name, ports) == ("mixer_bias", ["tap", "v_cb", "lo_cm", "vcc", "vss"])
    names = [d["name"] for d in devices]
    assert len(names) == len(set(names))
    assert all(d["size"]["Nx"] == 1 for d in devices if d["kind"] == "npn")
    assert set(re.findall(r"\bm=([^\s}]+)", cell_script.schematic(cell))) == {"1"}


def test_every_group_gives_its_reason():
    _, _, devices = cell_script.mixer_bias()
    groups = {}
    for device in devices:
        groups.setdefault(re.sub(r"\d+$", "", device["name"]), []).append(device)
    for members in groups.values():
        assert members[0]["note"], f"{members[0]['name']} has no reason"


def test_tail_is_one_resistor_and_v_cb_has_a_resistive_path_to_vss():
    circuit = flat()
    assert [(d.kind, d["p"], d["m"]) for d, _ in circuit.on("tap")] == [("rppd", "tap", "vss")]
    assert not [d for d, _ in circuit.on("tap") if d.kind in netlist.PMOS + netlist.NMOS]
    bleed = [d for d, _ in circuit.on("v_cb") if d.kind in netlist.RESISTORS and netlist.other_end(d, "v_cb") == "vss"]
    assert len(bleed) == 1 and bleed[0].kind == "rhigh"


@pytest.mark.parametrize("fingers", [1, 4])
def test_loop_breaks_the_x1_side(fingers):
    circuit = flat(fingers)
    found = loop_bench.ptat_feedback(circuit)
    assert found["d"] == "ra" and found["g"] == "pg"
    broken = loop_bench.broken_cell(circuit, found, "g", ["vloop pg loop_y dc 0 ac 1"])
    moved = [line for line in broken.splitlines() if " loop_y " in line and not line.startswith("vloop")]
    assert len(moved) == fingers
    assert all(line.startswith("xxmpaf") for line in moved)


def test_loop_finder_needs_the_diode_at_the_string_end():
    text = spice().replace("XQA1 bl bl vss", "XQA1 bl qa_base vss").replace(
        "XQA2 bl bl vss", "XQA2 bl qa_base vss")
    circuit = Netlist(text + "\n".join(loop_bench.DUT)).flatten("mixer_bias", loop_bench.INSTANCE)
    with pytest.raises(NetlistError, match="0 found"):
        loop_bench.ptat_feedback(circuit)


def test_probes_reach_the_cell_in_the_deck():
    paths = loop_bench.probes(flat())
    assert paths["pg"] == "xbias.pg"
    assert paths["v_cb"] == "v_cb"
    assert "vss" not in paths

import importlib.util
import re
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


loop_bench = load("mixer_loop_bench", ROOT / "benches" / "mixer_loop.py")

# the drawn cell as xschem netlists it (make netlist)
CELL = ROOT / "build" / "cells" / "mixer_bias.spice"


def spice(fingers=1):
    """The cell's netlist; fingers > 1 splits every MOS into fingers, every other one with its
    ends named the other way round, as an extraction writes them."""
    lines = []
    for line in CELL.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if len(words) > 5 and words[5].startswith("sg13_hv_") and fingers > 1:
            name, drain, gate, source, body, model = words[:6]
            size = [w for w in words[6:] if not w.startswith(("ng=", "m="))]
            for k in range(fingers):
                ends = (drain, source) if k % 2 == 0 else (source, drain)
                lines.append(f"{name}f{k} {ends[0]} {gate} {ends[1]} {body} {model} {' '.join(size)} ng=1 m=1")
            continue
        if words[0].lower() == ".ends" and fingers > 1:
            lines.append("Cw1 vss ra 10f")
        lines.append(line)
    return "\n".join(lines) + "\n"


def flat(fingers=1):
    deck = spice(fingers) + "\n".join(loop_bench.DUT)
    return Netlist(deck).flatten("mixer_bias", loop_bench.INSTANCE)


def test_ports_and_instances():
    text = spice()
    assert text.splitlines()[0].split() == [".subckt", "mixer_bias", "tap", "v_cb", "lo_cm", "vcc", "vss"]
    names = [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]
    assert len(names) == len(set(names)) and len(names) == 46
    assert set(re.findall(r"\bNx=(\S+)", text)) == {"1"}
    assert set(re.findall(r"\bm=(\S+)", text)) == {"1"}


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
    assert all(line.startswith("xxmpa") for line in moved)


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

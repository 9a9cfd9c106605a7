from pathlib import Path

import pytest

from amrova import netlist
from amrova.netlist import Netlist, NetlistError

CASES = Path(__file__).parent / "cases"
SOURCES = {"xmpa": "xbias_ra", "xmpi": "iref", "xmpn": "xbias_nd", "xmnc": "vcas"}


def hierarchical():
    return Netlist((CASES / "core_hier.sp").read_text()).flatten("lna_core")


def flat():
    return Netlist((CASES / "core_flat.sp").read_text()).flatten("lna_core")


def test_nets_flatten_as_an_extraction_names_them():
    circuit = hierarchical()
    helper = circuit.one("helper", netlist.NPN, b="iref")
    assert helper.path == ("xmirror", "xqh")
    assert helper.pins == {"c": "xmirror_hc", "b": "iref", "e": "xmirror_he", "s": "vss"}
    assert circuit.probe("xmirror_he") == "xmirror.he"
    assert circuit.probe("b1") == "b1"
    resistor = circuit.one("split line", "rppd", p="xbias_ra")
    assert resistor.params == {"w": "1u", "l": "22u", "m": "1", "b": "0"}


def test_probes_follow_the_deck():
    deck = (CASES / "core_hier.sp").read_text() + ".subckt top a b vcc vss\nxcore a b c2 vl vcc vss lna_core\n.ends\n"
    circuit = Netlist(deck, "xdut in out vdd 0 top").flatten("lna_core", ("xdut", "xcore"))
    assert circuit.probe("b1") == "in"
    assert circuit.probe("e1") == "out"
    assert circuit.probe("vl") == "xdut.vl"
    assert circuit.probe("vss") == "0"
    assert circuit.voltage("vss") == "0"
    assert circuit.probe("xmirror_he") == "xdut.xcore.xmirror.he"
    mpi = netlist.iref_source(circuit)
    assert circuit.element(mpi) == "@n.xdut.xcore.xbias.xmpi.nsg13_hv_pmos"


@pytest.mark.parametrize("build", [hierarchical, flat])
def test_current_sources_are_the_mirror_outputs(build):
    circuit = build()
    found = {d["d"] for d in netlist.current_sources(circuit)}
    assert found == set(SOURCES.values())


@pytest.mark.parametrize("build", [hierarchical, flat])
def test_loop_devices_found_by_terminals(build):
    circuit = build()
    assert netlist.helper(circuit).pins == {"c": "xmirror_hc", "b": "iref", "e": "xmirror_he", "s": "vss"}
    assert netlist.iref_source(circuit)["g"] == "xbias_pg"
    assert netlist.ptat_feedback(circuit)["d"] == "xbias_ra"
    assert len(netlist.input_transistor(circuit)) == 2
    assert netlist.startup_injector(circuit).pins == {"d": "xbias_pg", "g": "xbias_st", "s": "vss", "b": "vss"}


def test_flat_and_hierarchical_agree():
    def signature(circuit):
        return sorted((d.kind, tuple(sorted(d.pins.items()))) for d in circuit.devices if d.kind != "c")
    assert signature(hierarchical()) == signature(flat())


def test_written_core_reads_back_alike():
    circuit = hierarchical()
    again = Netlist(netlist.write_subckt(circuit, renumber=True)).flatten("lna_core")
    assert [d.pins for d in again.devices] == [d.pins for d in circuit.devices]
    assert [d.params for d in again.devices] == [d.params for d in circuit.devices]
    assert again.devices[0].path == ("x0",)


def test_sources_keep_their_values():
    circuit = Netlist(".subckt top a b\nvkick a 0 dc 0 ac 1\nikick 0 b pulse(0 20u 1u 1n 1n 2u 1)\n"
                      "c1 a b 5f m=1\n.ends\n").flatten("top")
    assert [d.value for d in circuit.devices] == ["dc 0 ac 1", "pulse(0 20u 1u 1n 1n 2u 1)", "5f"]
    assert "vvkick a 0 dc 0 ac 1" in netlist.write_subckt(circuit)


def test_a_missing_helper_fails():
    text = "\n".join(line for line in (CASES / "core_flat.sp").read_text().splitlines()
                     if not line.startswith("X0 "))
    circuit = Netlist(text).flatten("lna_core")
    with pytest.raises(NetlistError, match="helper"):
        netlist.helper(circuit)


def test_two_helpers_fail():
    text = (CASES / "core_flat.sp").read_text().replace(
        ".ends", "X99 xmirror_hc iref xmirror_he2 vss npn13G2 Nx=1\n.ends", 1)
    with pytest.raises(NetlistError, match="2 HBTs"):
        netlist.helper(Netlist(text).flatten("lna_core"))


def test_a_missing_mirror_source_fails():
    text = (CASES / "core_flat.sp").read_text().replace("X11 iref xbias_pg", "X11 iref xbias_other")
    with pytest.raises(NetlistError, match="iref source"):
        netlist.iref_source(Netlist(text).flatten("lna_core"))


@pytest.mark.parametrize("line, message", [
    ("X30 a b npn13G2 Nx=1", "2 nodes"),
    ("X31 a b c d foo w=1u", "unknown subcircuit"),
    ("Z1 a b 1k", "unknown element"),
    ("X32 a w=1u b sg13_hv_nmos", "after parameters"),
    ("R1 a", "needs 2 nodes"),
    (".bogus x", "unknown control"),
])
def test_garbled_lines_fail(line, message):
    text = (CASES / "core_flat.sp").read_text().replace(".ends", line + "\n.ends", 1)
    with pytest.raises(NetlistError, match=message):
        Netlist(text).flatten("lna_core")


def test_a_subckt_without_ends_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        Netlist(".subckt a x y\nR1 x y 1k\n")


def test_no_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        Netlist((CASES / "core_flat.sp").read_text()).flatten("lna_stage")


def test_ip_text_drops_the_netlists_own_cells(tmp_path):
    (tmp_path / "part.sp").write_text(".subckt inner a b\nR1 a b 1k\n.ends inner\n")
    (tmp_path / "top.sp").write_text(".include part.sp\n.subckt lna_core a b\nR1 a b 2k\n.ends lna_core\n"
                                     ".subckt amrova a b\nxcore a b lna_core\n.ends\n")
    given = Netlist(".subckt lna_core a b\nR9 a b 3k\n.ends\n")
    text = netlist.ip_text(tmp_path / "top.sp", given)
    assert ".subckt inner" in text and "R1 a b 1k" in text
    assert "2k" not in text and ".subckt amrova" in text
    replaced = netlist.ip_text(tmp_path / "top.sp", Netlist(""), {"lna_core": ".subckt lna_core a b\nR7 a b 7k\n.ends\n"})
    assert "7k" in replaced and "2k" not in replaced


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text(".include gone.sp\n")
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.ip_text(tmp_path / "top.sp", Netlist(""))


ROOT = Path(__file__).resolve().parents[1]


def run_bench(bench, tmp_path, netlist_text):
    import os
    import subprocess
    import sys
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist_text)
    (tmp_path / "header.spice").write_text("* no models\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(cells), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("bench", ["margins", "loop"])
def test_benches_stop_on_a_garbled_netlist(bench, tmp_path):
    text = (CASES / "core_flat.sp").read_text().replace("X0 xmirror_hc iref", "X0 xmirror_hc")
    done = run_bench(bench, tmp_path, text)
    assert done.returncode == 1
    assert "nodes" in done.stderr


@pytest.mark.parametrize("bench", ["margins", "loop"])
def test_benches_stop_without_the_helper(bench, tmp_path):
    text = "\n".join(line for line in (CASES / "core_flat.sp").read_text().splitlines() if not line.startswith("X0 "))
    done = run_bench(bench, tmp_path, text)
    assert done.returncode == 1
    assert "helper: 0 HBTs" in done.stderr


def fingered():
    """core_flat.sp as Magic extracts it: each MOS finger its own device, every other one with
    its ends named the other way round, and wiring capacitance on the PTAT cell's x1 drain."""
    lines = []
    for line in (CASES / "core_flat.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_hv"):
            name, drain, gate, source, body, model = words[:6]
            fingers = int(dict(word.split("=") for word in words[6:])["ng"])
            for k in range(min(fingers, 4)):
                ends = (drain, source) if k % 2 == 0 else (source, drain)
                lines.append(f"{name}f{k} {ends[0]} {gate} {ends[1]} {body} {model} w=5u l=2u ng=1 m=1")
        elif words[:1] == [".ends"]:
            lines += ["Cw1 vss xbias_ra 10f", "Cw2 iref xbias_ra 38f", line]
        else:
            lines.append(line)
    return Netlist("\n".join(lines)).flatten("lna_core")


def test_fingers_count_as_their_device():
    circuit = fingered()
    assert netlist.iref_source(circuit)["d"] == "iref"
    assert netlist.ptat_feedback(circuit)["d"] == "xbias_ra"
    assert {d["d"] for d in netlist.current_sources(circuit)} == set(SOURCES.values())
    assert all(d["s"] in netlist.RAILS for d in circuit.devices if d.kind in netlist.PMOS + netlist.NMOS)
    mpa = netlist.ptat_feedback(circuit)
    assert len(circuit.parallel(mpa)) == 4
    assert len(netlist.distinct(circuit.find(netlist.PMOS, d="iref"))) == 1
    assert netlist.startup_injector(circuit)["g"] == "xbias_st"


def test_an_open_start_up_injector_is_not_found():
    text = (CASES / "core_flat.sp").read_text().replace("X18 xbias_pg xbias_st", "X18 start_open xbias_st")
    with pytest.raises(NetlistError, match="start-up injector"):
        netlist.startup_injector(Netlist(text).flatten("lna_core"))


def test_the_x1_side_is_found_through_a_split_resistor():
    text = (CASES / "core_flat.sp").read_text().replace(
        "X7 xbias_ra xbias_bl vss rppd w=1u l=22u m=1 b=0",
        "X7 xbias_ra xbias_sa vss rppd w=1u l=11u m=1 b=0\nX7b xbias_sa xbias_bl vss rppd w=1u l=11u m=1 b=0")
    circuit = Netlist(text).flatten("lna_core")
    assert len(circuit.find("rppd", p="xbias_sa")) == 1
    assert netlist.ptat_feedback(circuit)["d"] == "xbias_ra"


def test_coupled_windings_read_as_elements_without_nodes():
    text = """.subckt pair a b vss
Lone a vss 1n
Ltwo b vss 2n
Kab Lone Ltwo 0.7
.ends pair
"""
    pair = Netlist(text).subckts["pair"]
    coupling = [element for element in pair.elements if element.name.lower() == "kab"]
    assert len(coupling) == 1
    assert coupling[0].nodes == []
    assert coupling[0].model.split() == ["lone", "ltwo", "0.7"]

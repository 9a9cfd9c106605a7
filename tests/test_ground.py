import subprocess
from pathlib import Path

import pytest

from amrova.netlist import Netlist, NetlistError

ROOT = Path(__file__).resolve().parents[1]

# every netlist of the IP: the SPICE levels, the leaves and the core as xschem and the
# flattener write them, and the core as Magic extracts it (make extract)
IP_NETLISTS = sorted((ROOT / "spice").glob("*.sp")) + [
    ROOT / "build" / "cells" / "lna_stage.spice",
    ROOT / "build" / "cells" / "ptat_bias.spice",
    ROOT / "build" / "cells" / "bias_mirror.spice",
    ROOT / "build" / "cells" / "lna_core.spice",
    ROOT / "build" / "extracted" / "lna_core.spice",
    ROOT / "build" / "cells" / "mixer_cb.spice",
    ROOT / "build" / "cells" / "mixer_quad.spice",
    ROOT / "build" / "cells" / "mixer_bias.spice",
]

# ngspice makes these node 0 wherever they stand, subcircuit ports included
GLOBAL_GROUNDS = {"0", "gnd"}


# signoff's extraction ties each net that only wiring capacitors touch to node 0 through
# 1e15 ohm (Rfloat0, Rfloat1, ...), so that ngspice finds a DC path; such a keeper carries no
# current worth naming, and only it is let through
KEEPER_OHM = 1e15


def keeper(element):
    if not (element.name.startswith("rfloat") and element.name[6:].isdigit()):
        return False
    try:
        return float(element.model) >= KEEPER_OHM
    except ValueError:
        return False


def ground_nodes(text):
    """(subcircuit, element or port, node) for every node named as global ground."""
    netlist = Netlist(text)
    found = []
    for cell in netlist.subckts.values():
        found += [(cell.name, "port", port) for port in cell.ports if port in GLOBAL_GROUNDS]
        for element in cell.elements:
            if keeper(element):
                continue
            found += [(cell.name, element.name, node) for node in element.nodes if node in GLOBAL_GROUNDS]
    found += [("", element.name, node) for element in netlist.top for node in element.nodes
              if node in GLOBAL_GROUNDS]
    return found


@pytest.mark.parametrize("path", IP_NETLISTS, ids=lambda p: p.relative_to(ROOT).as_posix())
def test_no_ip_netlist_names_a_global_ground(path):
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make all extract"
    text = path.read_text()
    assert text.strip(), f"{path.relative_to(ROOT)} is empty"
    assert ground_nodes(text) == []


def test_a_port_or_node_named_gnd_is_found():
    text = ".subckt cell a gnd\nR1 a gnd 1k\nR2 a 0 1k\nR3 a vss 1k\n.ends\nX1 in 0 cell\n"
    assert ground_nodes(text) == [("cell", "port", "gnd"), ("cell", "r1", "gnd"), ("cell", "r2", "0"),
                                  ("", "x1", "0")]


def test_only_the_extraction_keeper_may_reach_node_0():
    text = (".subckt cell a vss\nRfloat0 a 0 1e15\nRfloat1 a 0 1k\nRfloatx a 0 1e15\nR1 a 0 1e15\n"
            "Rfloat2 a gnd 1e16\n.ends\n")
    assert ground_nodes(text) == [("cell", "rfloat1", "0"), ("cell", "rfloatx", "0"), ("cell", "r1", "0")]


def test_vss_alone_is_clean():
    assert ground_nodes(".subckt cell a vss\nR1 a vss 1k\n.ends\n") == []


def test_a_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        ground_nodes(".subckt cell a vss\nR1 a vss 1k\n")


# the hazard itself: a port named gnd returns its current to node 0 although the instance ties
# that port to a node held only by 1 Tohm
GROUND_DECK = """port named {port}
.subckt load a {port}
R1 a {port} 1k
.ends
V1 in 0 1
X1 in floating load
Rhold floating 0 1e12
.control
op
print i(v1) v(floating)
.endc
.end
"""


def ngspice_op(port, folder):
    deck = folder / f"{port}.cir"
    deck.write_text(GROUND_DECK.format(port=port))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("i(v1)", "v(floating)"):
            values[words[0]] = float(words[1])
    assert set(values) == {"i(v1)", "v(floating)"}, result.stdout
    return values


def test_ngspice_takes_a_port_named_gnd_as_node_0(tmp_path):
    gnd = ngspice_op("gnd", tmp_path)
    assert gnd["i(v1)"] == pytest.approx(-1e-3, rel=1e-3)
    assert abs(gnd["v(floating)"]) < 1e-6
    vss = ngspice_op("vss", tmp_path)
    assert abs(vss["i(v1)"]) < 1e-9
    assert vss["v(floating)"] == pytest.approx(1.0, abs=1e-6)

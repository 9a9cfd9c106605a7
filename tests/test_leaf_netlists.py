from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# the drawn leaves and the netlists of the typed-out grids they replace
LEAVES = ["lna_stage", "ptat_bias", "bias_mirror", "mixer_bias"]


def parse(text):
    """(ports, {instance: (nets and model, params)}) of one .subckt; comments left out."""
    ports, devices = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[1:]
            continue
        if words[0].startswith("."):
            continue
        name = words[0].lower()
        if name in devices:
            raise ValueError(f"instance {words[0]} twice")
        positional = tuple(w.lower() for w in words[1:] if "=" not in w)
        params = {k.lower(): v.lower() for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        devices[name] = (positional, params)
    if ports is None or not devices:
        raise ValueError("no .subckt line or no device")
    return ports, devices


def differences(drawn, replaced):
    ports, devices = parse(drawn)
    old_ports, old_devices = parse(replaced)
    found = []
    if ports != old_ports:
        found.append(f"ports {ports} against {old_ports}")
    for name in sorted(set(devices) | set(old_devices)):
        if devices.get(name) != old_devices.get(name):
            found.append(f"{name}: {devices.get(name)} against {old_devices.get(name)}")
    return found


@pytest.mark.parametrize("leaf", LEAVES)
def test_drawn_leaf_is_the_circuit_it_replaces(leaf):
    drawn = (ROOT / "build" / "cells" / f"{leaf}.spice").read_text()
    assert differences(drawn, (CASES / f"{leaf}.replaced.spice").read_text()) == []


def test_a_moved_wire_a_size_and_a_lost_device_are_seen():
    replaced = (CASES / "ptat_bias.replaced.spice").read_text()
    moved = replaced.replace("XMNI pg st", "XMNI start_open st")
    assert moved != replaced
    assert [line.split(":")[0] for line in differences(moved, replaced)] == ["xmni"]
    resized = replaced.replace("w=60u l=2u ng=6", "w=60u l=1u ng=6", 1)
    assert len(differences(resized, replaced)) == 1
    lost = "\n".join(line for line in replaced.splitlines() if not line.startswith("XRE "))
    assert differences(lost, replaced) == ["xre: None against (('eb', 'vss', 'vss', 'rppd'), "
                                           "{'w': '2u', 'l': '6.68u', 'm': '1', 'b': '0'})"]
    swapped = replaced.replace(".subckt ptat_bias iref vcas", ".subckt ptat_bias vcas iref")
    assert differences(swapped, replaced)[0].startswith("ports")


def test_an_empty_or_headless_netlist_fails():
    with pytest.raises(ValueError):
        parse("")
    with pytest.raises(ValueError):
        parse("XR1 a b vss rppd w=1u l=1u\n")

import os
import sys
from pathlib import Path

import numpy as np

from amrova import bias, netlist
from amrova.errors import MeasureError
from amrova.ngspice import bench_folder, bench_main, run, values

ROOT = Path(__file__).resolve().parents[1]
CORE = "lna_core"
INSTANCE = ("xdut", "xcore")
DUT = ["vcc vcc 0 dc {vdd}", "rsrc rfin 0 50", "rload rfout 0 50", "xdut rfin rfout vcc 0 amrova"]
ALIVE_A = 1e-3

# kick: 20 uA into iref for 2 us from the operating point
KICK_A = 20e-6
KICK_START_S = 1e-6
KICK_LENGTH_S = 2e-6
KICK_STOP_S = 103e-6
KICK_STEP_S = 20e-9
SETTLE_BAND = 0.001


def broken_core(circuit, device, pin, extra):
    """The core, flat, with one device pin (on every finger of it) moved from its driving net to loop_y."""
    fingers = circuit.parallel(device)
    moved = []
    for other in circuit.devices:
        if any(other is finger for finger in fingers):
            other = netlist.Device(other.path, other.kind, dict(other.pins, **{pin: "loop_y"}), other.params,
                                   other.value)
        moved.append(other)
    flat = netlist.Circuit(circuit.top, circuit.ports, moved, circuit.nets)
    return netlist.write_subckt(flat, extra)


def header(folder):
    """The corner's models, and the netlist's cells less its own core, which the deck's copy replaces."""
    cells = folder / "cells_without_core.spice"
    cells.write_text(netlist.drop_subckts(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), {CORE}))
    return [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}", f".include {cells}"]


def flat_probes(circuit):
    """Every net of the deck's flat core and its probe path: inner nets sit right under xcore."""
    probes = {net: f"xdut.xcore.{net}" for net in circuit.nets if net not in circuit.ports}
    probes.update({port: circuit.probe(port) for port in circuit.ports if circuit.probe(port) != "0"})
    return probes


def op_deck(head, top, core, probes):
    """The unbroken core's operating point, every net echoed for the broken decks' node sets."""
    lines = ["* operating point of the whole IP, for node sets", *head, top, core, *DUT, ".control", "op"]
    # nets by number: ngspice reads a word gnd as node 0 even in an echo
    for n, (net, path) in enumerate(sorted(probes.items())):
        lines += [f"let node{n} = v({path})", f'echo "node {n} $&node{n}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def node_sets(voltages, probes, driver=None):
    """.nodeset lines at the unbroken operating point; the broken input starts where its driver sits.

    Without them the broken PTAT deck's operating point failed at ss with bcs passives, 125 C.
    """
    lines = [f".nodeset v({probes[net]})={value[0]:.6g}" for net, value in sorted(voltages.items())]
    if driver:
        lines.append(f".nodeset v(xdut.xcore.loop_y)={voltages[driver][0]:.6g}")
    return lines


def tian_deck(head, top, core, probe, voltage_ac, current_ac):
    """One of Tian's two injections: a series voltage at the break, or a current into the driver."""
    return "\n".join([
        f"* loop gain, Tian's injection (voltage {voltage_ac}, current {current_ac})",
        *head, top, core, *DUT,
        # the broken PTAT deck of the extracted core found no operating point at ss_hot and at
        # ss with bcs passives, 125 C, though started from the unbroken operating point: more
        # iterations, and gmin stepping from the start, which converged in both cases. With the
        # ground on vss the netlist's order changed and the same deck failed at tt until every
        # node got 1 Tohm to ground (rshunt), 1e-12 S against the loop's microsiemens
        ".options itl1=1000 noopiter rshunt=1e12",
        ".control", "op",
        "let q1 = i(l.xdut.lstrap)",
        'echo "current q1 $&q1"',
        "ac dec 40 1 100g",
        f"let vx = v({probe})",
        "let ix = i(v.xdut.xcore.vloop)",
        "wrdata tian.txt vx ix",
        ".endc", ".end"]) + "\n"


def kick_deck(head, top, core):
    return "\n".join([
        "* helper loop: a current kick into iref from the operating point",
        *head, top, core, *DUT,
        ".options method=gear reltol=1e-4",
        f".tran {KICK_STEP_S} {KICK_STOP_S} 0 {KICK_STEP_S}",
        ".control", "run",
        "let q1 = i(l.xdut.lstrap)",
        "wrdata kick.txt q1",
        ".endc", ".end"]) + "\n"


def tian_table(path):
    """wrdata of two complex vectors: frequency, re, im, repeated for each vector."""
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or len(data) < 50 or not np.array_equal(data[:, 0], data[:, 3]):
        raise MeasureError(f"{path} is not the expected table ({data.shape})")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def return_ratio(folder, head, top, circuit, device, pin, start):
    """Tian's return ratio T(f) of the loop broken at the device's pin, T > 0 for negative feedback."""
    driver = device[pin]
    head = head + node_sets(*start, driver)
    runs = {}
    for name, (voltage_ac, current_ac) in {"voltage": (1, 0), "current": (0, 1)}.items():
        extra = [f"vloop {driver} loop_y dc 0 ac {voltage_ac}", f"iloop 0 {driver} dc 0 ac {current_ac}"]
        work = folder / name
        core = broken_core(circuit, device, pin, extra)
        log = run(tian_deck(head, top, core, flat_probes(circuit)[driver], voltage_ac, current_ac), work, "tian")
        current = values(log, "current").get("q1")
        if not current or not current[0] > ALIVE_A:
            raise MeasureError(f"the bias is dead at the operating point of {work} (Q1 {current})")
        runs[name] = tian_table(work / "tian.txt")
    freq, v1, i1 = runs["voltage"]
    other, v2, i2 = runs["current"]
    if not np.array_equal(freq, other):
        raise MeasureError("the two injections have different frequencies")
    return freq, bias.tian_ratio(v1, i1, v2, i2)


def main():
    folder = bench_folder()
    folder.mkdir(parents=True, exist_ok=True)
    given = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    head = header(folder)
    ip = ROOT / "spice" / "amrova.sp"
    top = netlist.ip_text(ip, netlist.Netlist(given), {CORE: ""})
    circuit = netlist.Netlist(netlist.ip_text(ip, netlist.Netlist(given)), given, "\n".join(DUT)).flatten(CORE, INSTANCE)

    helper = netlist.helper(circuit)
    feedback = netlist.ptat_feedback(circuit)
    probes = flat_probes(circuit)
    log = run(op_deck(head, top, netlist.write_subckt(circuit), probes), folder / "op", "op")
    numbered = values(log, "node")
    voltages = {net: numbered.get(str(n)) for n, net in enumerate(sorted(probes))}
    if None in voltages.values() or len(numbered) != len(probes):
        raise MeasureError("the operating point printed fewer nets than the core has")
    start = (voltages, probes)

    freq, ratio = return_ratio(folder / "helper", head, top, circuit, helper, "b", start)
    print(f"loop: helper return ratio {ratio[0].real:.4g}{ratio[0].imag:+.4g}j at {freq[0]:.3g} Hz, "
          f"broken at {helper.flat_name} base", file=sys.stderr)
    margin = bias.phase_margin(freq, ratio)

    kick = [f"ikick 0 {helper['b']} dc 0 pulse(0 {KICK_A} {KICK_START_S} 1n 1n {KICK_LENGTH_S} 1)"]
    core = netlist.write_subckt(circuit, kick)
    run(kick_deck(head + node_sets(*start), top, core), folder / "kick", "kick")
    path = folder / "kick" / "kick.txt"
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2:
        raise MeasureError(f"{path} is not the expected table ({data.shape})")
    if len(data) < 100 or data[-1, 0] < KICK_STOP_S * 0.99:
        raise MeasureError("the kick run stopped early")
    if not abs(data[0, 1]) > ALIVE_A:
        raise MeasureError(f"the bias is dead before the kick (Q1 {data[0, 1]:.3g} A)")
    settle = bias.settling_us(data[:, 0], data[:, 1], KICK_START_S + KICK_LENGTH_S, SETTLE_BAND)
    print(f"loop: Q1 {data[0, 1] * 1e3:.4f} mA before the kick, {data[-1, 1] * 1e3:.4f} mA at the end",
          file=sys.stderr)

    _, ptat = return_ratio(folder / "ptat", head, top, circuit, feedback, "g", start)
    print(f"loop: PTAT cell broken at {feedback.flat_name} gate", file=sys.stderr)

    print(f"helper_settle_us = {settle:.3f}")
    print(f"ptat_peak_db = {20 * np.log10(np.max(np.abs(ptat))):.2f}")
    if margin is None:
        # the kick settled, so the closed loop is stable; a phase margin would prove nothing
        print("loop: the helper's low-frequency return ratio is negative: no phase margin printed",
              file=sys.stderr)
    else:
        print(f"helper_pm_deg = {margin:.2f}")


if __name__ == "__main__":
    bench_main("loop", main)

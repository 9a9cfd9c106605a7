import os
import sys
from pathlib import Path

import numpy as np

from amrova import bias, netlist
from amrova.errors import MeasureError
from amrova.ngspice import bench_folder, bench_main, run, values

ROOT = Path(__file__).resolve().parents[1]
CELL = "mixer_bias"
INSTANCE = ("xbias",)
INPUT = ROOT / "spice" / "mixer_input.sp"
ALIVE_A = 0.5e-3

# mixer_core's three instances wired as in mixer_startup.sp, each cell's supply through its own probe
DUT = ["vcc vcc 0 dc {vdd}", "rsrc rfin 0 50", "xinput rfin e_p e_n tap 0 mixer_input",
       "vcelli vcc vcci 0", "vcellq vcc vccq 0",
       "xcb e_p e_n x_p x_n v_cb 0 mixer_cb",
       "xqi x_p x_n loip loin bbip bbin lo_cm vcci 0 mixer_quad",
       "xqq x_p x_n loqp loqn bbqp bbqn lo_cm vccq 0 mixer_quad",
       "xbias tap v_cb lo_cm vcc 0 mixer_bias",
       "rlip loip 0 50", "rlin loin 0 50", "rlqp loqp 0 50", "rlqn loqn 0 50",
       "ri bbip bbin 10k", "rq bbqp bbqn 10k",
       "cip bbip 0 1p", "cin bbin 0 1p", "cqp bbqp 0 1p", "cqn bbqn 0 1p"]

# as in loop.py: the broken deck starts from the unbroken operating point, with gmin stepping
# from the start and 1 Tohm on every node
OPTIONS = ".options itl1=1000 noopiter rshunt=1e12"


def ptat_feedback(circuit):
    """The delta-Vbe cell's x1-side PMOS: a mirror output whose drain leads through a string of
    resistors to a diode-connected HBT."""
    mirrors = netlist.diode_gates(circuit)
    found = []
    for device in circuit.find(netlist.PMOS, s="vcc"):
        if device["g"] not in mirrors or device["d"] == device["g"]:
            continue
        # wiring capacitance of an extraction is no load here
        loads = [d for d, p in circuit.on(device["d"]) if d.kind != "c" and d not in circuit.parallel(device)]
        if len(loads) != 1 or loads[0].kind not in netlist.RESISTORS:
            continue
        far = netlist.string_end(circuit, loads[0], device["d"])
        if any(d["b"] == d["c"] == far for d in circuit.find(netlist.NPN)):
            found.append(device)
    found = netlist.distinct(found)
    if len(found) != 1:
        raise netlist.NetlistError(f"x1-side PMOS of {CELL}: {len(found)} found, not one")
    return found[0]


def broken_cell(circuit, device, pin, extra):
    """The cell, flat, with one pin of the device (on every finger of it) moved to loop_y."""
    fingers = circuit.parallel(device)
    moved = [netlist.Device(d.path, d.kind, dict(d.pins, **{pin: "loop_y"}), d.params, d.value)
             if any(d is finger for finger in fingers) else d for d in circuit.devices]
    return netlist.write_subckt(netlist.Circuit(circuit.top, circuit.ports, moved, circuit.nets), extra)


def probes(circuit):
    """Every net of the flat cell and its path in the deck."""
    found = {net: f"{'.'.join(INSTANCE)}.{net}" for net in circuit.nets if net not in circuit.ports}
    found.update({port: circuit.probe(port) for port in circuit.ports if circuit.probe(port) != "0"})
    return found


def op_deck(head, top, cell, paths):
    lines = ["* operating point of the mixer's bias, for node sets", *head, top, cell, *DUT, ".control", "op"]
    # nets by number: ngspice reads a word gnd as node 0 even in an echo
    for n, (net, path) in enumerate(sorted(paths.items())):
        lines += [f"let node{n} = v({path})", f'echo "node {n} $&node{n}"']
    lines += ["let celli = i(vcelli)", "let cellq = i(vcellq)", 'echo "current cells $&celli $&cellq"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def tian_deck(head, top, cell, probe):
    return "\n".join([
        "* delta-Vbe loop of the mixer's bias, one of Tian's two injections",
        *head, top, cell, *DUT, OPTIONS,
        ".control", "op",
        "let celli = i(vcelli)", "let cellq = i(vcellq)", 'echo "current cells $&celli $&cellq"',
        "ac dec 40 1 100g",
        f"let vx = v({probe})",
        f"let ix = i(v.{'.'.join(INSTANCE)}.vloop)",
        "wrdata tian.txt vx ix",
        ".endc", ".end"]) + "\n"


def tian_table(path):
    """wrdata of two complex vectors: frequency, re, im, repeated for each vector."""
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or len(data) < 50 or not np.array_equal(data[:, 0], data[:, 3]):
        raise MeasureError(f"{path} is not the expected table ({data.shape})")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def alive(log, where):
    currents = values(log, "current").get("cells")
    if not currents or min(currents) < ALIVE_A:
        raise MeasureError(f"the bias is dead at the operating point of {where} (cells {currents} A)")
    return currents


def main():
    folder = bench_folder()
    folder.mkdir(parents=True, exist_ok=True)
    given = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = folder / "cells_without_bias.spice"
    cells.write_text(netlist.drop_subckts(given, {CELL}))
    head = [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}", f".include {cells}"]
    top = netlist.ip_text(INPUT, netlist.Netlist(given), {CELL: ""})
    circuit = netlist.Netlist(given, "\n".join(DUT)).flatten(CELL, INSTANCE)

    feedback = ptat_feedback(circuit)
    paths = probes(circuit)
    log = run(op_deck(head, top, netlist.write_subckt(circuit), paths), folder / "op", "op")
    before = alive(log, folder / "op")
    numbered = values(log, "node")
    voltages = {net: numbered.get(str(n)) for n, net in enumerate(sorted(paths))}
    if None in voltages.values() or len(numbered) != len(paths):
        raise MeasureError("the operating point printed fewer nets than the cell has")

    driver = feedback["g"]
    # without node sets the broken LNA cell found no operating point at one crossing (loop.py)
    head += [f".nodeset v({paths[net]})={value[0]:.6g}" for net, value in sorted(voltages.items())]
    head.append(f".nodeset v({'.'.join(INSTANCE)}.loop_y)={voltages[driver][0]:.6g}")
    runs = {}
    for name, (voltage_ac, current_ac) in {"voltage": (1, 0), "current": (0, 1)}.items():
        extra = [f"vloop {driver} loop_y dc 0 ac {voltage_ac}", f"iloop 0 {driver} dc 0 ac {current_ac}"]
        work = folder / name
        log = run(tian_deck(head, top, broken_cell(circuit, feedback, "g", extra), paths[driver]), work, "tian")
        after = alive(log, work)
        if max(abs(a / b - 1) for a, b in zip(after, before)) > 1e-3:
            raise MeasureError(f"the broken deck of {work} sits at another operating point ({after} against {before} A)")
        runs[name] = tian_table(work / "tian.txt")
    freq, v1, i1 = runs["voltage"]
    other, v2, i2 = runs["current"]
    if not np.array_equal(freq, other):
        raise MeasureError("the two injections have different frequencies")
    ratio = bias.tian_ratio(v1, i1, v2, i2)

    peak = np.argmax(np.abs(ratio))
    print(f"mixer_loop: broken at {feedback.flat_name} gate; return ratio {ratio[0].real:.4g}{ratio[0].imag:+.4g}j "
          f"at {freq[0]:.3g} Hz, largest magnitude at {freq[peak]:.3g} Hz; cells {before[0] * 1e3:.4f} and "
          f"{before[1] * 1e3:.4f} mA", file=sys.stderr)
    print(f"loop_peak_db = {20 * np.log10(np.abs(ratio[peak])):.2f}")


if __name__ == "__main__":
    bench_main("mixer_loop", main)

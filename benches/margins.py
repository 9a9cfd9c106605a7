import os
import sys
from pathlib import Path

from amrova import bias, netlist
from amrova.errors import MeasureError
from amrova.ngspice import bench_folder, bench_main, run, values

ROOT = Path(__file__).resolve().parents[1]
CORE = "lna_core"
ALIVE_A = 1e-3
DUT = ["vcc vcc 0 dc {vdd}", "rsrc rfin 0 50", "rload rfout 0 50", "xdut rfin rfout vcc 0 amrova"]


def deck(top, circuit, sources, hbts, injector, diode):
    lines = ["* amrova operating point: saturation margins and base-collector voltages",
             f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}",
             f".include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}",
             top, *DUT,
             ".control", "op",
             "let q1 = i(l.xdut.lstrap)",
             "let supply = -i(vcc)",
             'echo "current q1 $&q1"',
             'echo "current supply $&supply"']

    # the supply split: R_D's PTAT drop to vl, and vcas under vl
    volt = circuit.voltage
    lines += [f"let drop = v(vcc) - {volt('vl')}", f"let under = {volt('vl')} - {volt('vcas')}",
              'echo "split rd $&drop"', 'echo "split vcas $&under"']
    for n, device in enumerate(sources):
        element = circuit.element(device)
        lines += [f"let vds{n} = abs({volt(device['d'])} - {volt(device['s'])})",
                  f"let vdss{n} = abs({element}[vdss])",
                  f'echo "mos {device.flat_name} $&vds{n} $&vdss{n}"']
    for n, device in enumerate(injector):
        lines += [f"let inj{n} = abs({circuit.element(device)}[ids])",
                  f'echo "injector {device.flat_name} $&inj{n}"']
    for n, device in enumerate(diode):
        lines += [f"let dio{n} = abs({circuit.element(device)}[ids])",
                  f'echo "diode {device.flat_name} $&dio{n}"']
    for n, device in enumerate(hbts):
        lines += [f"let vbc{n} = {volt(device['b'])} - {volt(device['c'])}",
                  f"let vce{n} = {volt(device['c'])} - {volt(device['e'])}",
                  f'echo "hbt {device.flat_name} $&vbc{n} $&vce{n}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = bench_folder()
    given = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = netlist.ip_text(ROOT / "spice" / "amrova.sp", netlist.Netlist(given))
    circuit = netlist.Netlist(top, given, "\n".join(DUT)).flatten(CORE, ("xdut", "xcore"))

    # current sources only: diodes, switches and the start-up detector carry no headroom budget
    sources = netlist.current_sources(circuit)
    hbts = circuit.some("HBTs", netlist.NPN)
    netlist.input_transistor(circuit)
    helper = netlist.helper(circuit).flat_name
    injector = circuit.parallel(netlist.startup_injector(circuit))
    gate = netlist.iref_source(circuit)["g"]
    diode = circuit.parallel(circuit.one("mirror diode", netlist.PMOS, d=gate, g=gate, s="vcc"))
    log = run(deck(top, circuit, sources, hbts, injector, diode), folder / "margins", "margins")

    currents, split = values(log, "current"), values(log, "split")
    mos, vbc = values(log, "mos"), values(log, "hbt")
    injected, mirrored = values(log, "injector"), values(log, "diode")
    if set(currents) != {"q1", "supply"} or set(split) != {"rd", "vcas"} or len(mos) != len(sources) or len(vbc) != len(hbts) \
            or len(injected) != len(injector) or len(mirrored) != len(diode):
        raise MeasureError("the operating point printed fewer values than the devices found")
    if not currents["q1"][0] > ALIVE_A:
        raise MeasureError(f"the bias is dead at the operating point (Q1 {currents['q1'][0]:.3g} A)")

    for name, (vds, vdss) in sorted(mos.items()):
        print(f"margins: {name} |Vds| {vds:.4f} V, Vdsat {vdss:.4f} V, margin {vds - vdss:.4f} V", file=sys.stderr)
    for name, (value, vce) in sorted(vbc.items(), key=lambda item: -item[1][0])[:6]:
        print(f"margins: {name} Vbc {value:.4f} V, Vce {vce:.4f} V", file=sys.stderr)
    print(f"margins: helper {helper} Vbc {vbc[helper][0]:.4f} V, Vce {vbc[helper][1]:.4f} V", file=sys.stderr)
    print(f"margins: supply split: R_D drops {split['rd'][0]:.4f} V to vl, vcas {split['vcas'][0]:.4f} V under vl",
          file=sys.stderr)
    highest = max(vbc, key=lambda name: vbc[name][1])
    print(f"margins: highest Vce {highest} {vbc[highest][1]:.4f} V (no signal)", file=sys.stderr)
    worst_mos, margin = bias.worst_margin(mos)
    worst_hbt, forward = bias.worst_vbc({name: pair[0] for name, pair in vbc.items()})
    print(f"margins: worst MOS {worst_mos}, worst HBT {worst_hbt}", file=sys.stderr)
    print(f"mos_margin_v = {margin:.4f}")
    print(f"vbc_max_v = {forward:.4f}")
    print(f"q1_ma = {currents['q1'][0] * 1e3:.4f}")
    bias_a = currents["supply"][0] - currents["q1"][0]
    print(f"bias_ma = {bias_a * 1e3:.4f}")
    # once running, the start-up injector must take almost nothing from the mirror's diode:
    # whatever it sinks there is copied into every branch of the bias
    reference = sum(value[0] for value in mirrored.values())
    if not reference > 0:
        raise MeasureError("the mirror's diode carries no current")
    print(f"startup_pct = {100 * sum(value[0] for value in injected.values()) / reference:.4f}")


if __name__ == "__main__":
    bench_main("margins", main)

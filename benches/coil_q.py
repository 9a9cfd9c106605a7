import os
import sys
from pathlib import Path

from amrova import names, netlist
from amrova.errors import MeasureError
from amrova.ngspice import bench_folder, bench_main, run
from amrova.noise import nf_db
from amrova.sp import db_at, load_sparams

ROOT = Path(__file__).resolve().parents[1]
COIL_RESISTOR = "Rcoil mid b {rs} tc1=3.8e-3 noisy=1"

# the coils as built (Q = 10), at the published part's better Q, and with their series
# resistors kept but noiseless: the last shows the share of NF that the coils' loss costs
# without moving the match
CASES = {"q10": ("1", "1"), "q40": ("0.25", "1"), "q10_noiseless": ("1", "0")}


def coil_text(top, scale, noisy):
    if top.count(COIL_RESISTOR) != 1:
        raise MeasureError(f"the coil's series resistor is not the line {COIL_RESISTOR!r}")
    return top.replace(COIL_RESISTOR, f"Rcoil mid b {{rs*{scale}}} tc1=3.8e-3 noisy={noisy}")


def deck(top, name):
    head = [f"* amrova coil Q: {name}", f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}",
            f".include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}", top, ".options sparse",
            "vcc vcc 0 dc {vdd}"]
    return "\n".join([*head, "vsrc vin 0 dc 0 ac 1", "rsrc vin rfin 50 noisy=0", "xdut rfin rfout vcc 0 amrova",
                      "rload rfout 0 50 noisy=0", "v1 p1 0 dc 0 ac 1 portnum 1 z0 50",
                      "v2 p2 0 dc 0 ac 1 portnum 2 z0 50", "xsp p1 p2 vcc 0 amrova", ".control",
                      "noise v(rfout) vsrc lin 3 5.89G 5.91G", "setplot noise1", f"write {name}_noise.raw",
                      "sp lin 3 5.89G 5.91G", f"write {name}_sp.raw", ".endc", ".end"]) + "\n"


def main():
    folder = bench_folder()
    top = netlist.ip_text(ROOT / "spice" / "amrova.sp", netlist.Netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    out = {}
    for name, (scale, noisy) in CASES.items():
        run(deck(coil_text(top, scale, noisy), name), folder, name)
        f, s = load_sparams(folder / f"{name}_sp.raw")
        out[name] = (nf_db(folder / f"{name}_noise.raw"), db_at(f, s[:, 1, 0], names.F0_HZ),
                     db_at(f, s[:, 0, 0], names.F0_HZ))
        print(f"coil_q: {name}: NF {out[name][0]:.4f} dB, S21 {out[name][1]:.4f} dB, S11 {out[name][2]:.4f} dB",
              file=sys.stderr)
    print(f"nf_q10_db = {out['q10'][0]:.4f}")
    print(f"nf_q40_db = {out['q40'][0]:.4f}")
    print(f"nf_coil_share_db = {out['q10'][0] - out['q10_noiseless'][0]:.4f}")
    print(f"s21_q40_gain_db = {out['q40'][1] - out['q10'][1]:.4f}")


if __name__ == "__main__":
    bench_main("coil_q", main)

import os
import sys
from pathlib import Path

import numpy as np

from amrova import model, names, netlist
from amrova.errors import MeasureError
from amrova.ngspice import bench_folder, bench_main, run
from amrova.noise import nf_db
from amrova.sp import db, load_sparams

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "amrova_lna.osdi"
CUBIC = ROOT / "model" / "amrova_lna_cubic.toml"
PARAMS = ROOT / "spice" / "amrova_params.sp"

# one grid for every run: 5.5 to 6.3 GHz in 25 MHz steps holds 5.9 GHz and the band edges
SWEEP = "sp lin 33 5.5G 6.3G"
NOISE = "noise v(rfout) vsrc lin 3 5.89G 5.91G"
SOURCES_OHM = (50, 100)

# the model's own view of the IP: the drawn core in the coils of the parameter file, wired
# as the model's equations have them, without the pads that the model adds from the same
# file; the transistor reference is the IP's top level itself
VIEW = """.subckt amrova_view rfin rfout vcc vss
xcore rfin lb1 b1 e1 c2 vl rfout vcc gl lna_core
xlb lb1 b1 gl coil l={lb_l} rs={lb_rs} cs={lb_cs} cox={lb_cox} rsub={lb_rsub}
xlc vl c2 gl coil l={lc_l} rs={lc_rs} cs={lc_cs} cox={lc_cox} rsub={lc_rsub}
xle e1c gl gl coil l={le_l} rs={le_rs} cs={le_cs} cox={le_cox} rsub={le_rsub}
lstrap e1 e1c {l_strap}
lreturn gl vss {l_return}
.ends amrova_view
"""

SP_DUT = ["v1 p1 0 dc 0 ac 1 portnum 1 z0 50", "v2 p2 0 dc 0 ac 1 portnum 2 z0 50"]
NOISE_DUT = ["vsrc vin 0 dc 0 ac 1", "rsrc vin rfin {rs} noisy=0", "rload rfout 0 50 noisy=0"]


def noise_control(name):
    """Noise at each source resistance; each analysis adds two plots, the spectrum first."""
    lines = []
    for n, rs in enumerate(SOURCES_OHM):
        lines += [f"alter rsrc = {rs}", NOISE, f"setplot noise{2 * n + 1}", f"write {name}_noise_{rs}.raw"]
    return lines


def circuit_decks(top, subckt, name):
    head = [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}",
            f".include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}", top, VIEW, "vcc vcc 0 dc {vdd}"]
    sp = [f"* amrova model bench: S-parameters of {subckt}", *head, *SP_DUT,
          f"xdut p1 p2 vcc 0 {subckt}", ".control", SWEEP, f"write {name}_sp.raw", ".endc", ".end"]
    noise = [f"* amrova model bench: noise of {subckt}", *head, ".options sparse",
             *[line.format(rs=SOURCES_OHM[0]) for line in NOISE_DUT],
             f"xdut rfin rfout vcc 0 {subckt}", ".control", *noise_control(name), ".endc", ".end"]
    return "\n".join(sp) + "\n", "\n".join(noise) + "\n"


def model_card(p):
    keys = model.COILS + model.PADS + model.CHARACTERISED + ("g3",)
    return ".model amrova_lna_model amrova_lna\n" + "\n".join(f"+ {key}={p[key]:.9e}" for key in keys)


def model_decks(p):
    load = f"pre_osdi {OSDI}"
    sp = ["* amrova model bench: S-parameters of the model", model_card(p), *SP_DUT,
          "n1 p1 p2 0 amrova_lna_model", ".control", load, SWEEP, "write model_sp.raw", ".endc", ".end"]
    noise = ["* amrova model bench: noise of the model", model_card(p),
             *[line.format(rs=SOURCES_OHM[0]) for line in NOISE_DUT], "n1 rfin rfout 0 amrova_lna_model",
             ".control", load, *noise_control("model"), ".endc", ".end"]
    return "\n".join(sp) + "\n", "\n".join(noise) + "\n"


def simulate(decks, folder, name):
    """Runs an S-parameter and a noise deck; the S-matrix and {source ohm: NF dB} at 5.9 GHz."""
    sp, noise = decks
    run(sp, folder, f"{name}_sp")
    run(noise, folder, f"{name}_noise")
    f, s = load_sparams(folder / f"{name}_sp.raw")
    return f, s, {rs: nf_db(folder / f"{name}_noise_{rs}.raw", rs=rs) for rs in SOURCES_OHM}


def band_error(f, s_model, s_circuit, band=names.BAND_HZ):
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError("the sweep has no points in the band")
    return float(np.max(np.abs(db(s_model[inside, 1, 0]) - db(s_circuit[inside, 1, 0]))))


def main():
    if not OSDI.exists():
        raise MeasureError(f"{OSDI} is missing: make model")
    folder = bench_folder()
    params = model.read_params(PARAMS)
    coil_values = model.coils(params)
    g3_per_g1 = model.read_toml(CUBIC, ["g3_per_g1"])["g3_per_g1"]
    top = netlist.ip_text(ROOT / "spice" / "amrova.sp", netlist.Netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    # the core characterised in the parameter file's coils, and the IP as it is built
    f, s_view, nf_view = simulate(circuit_decks(top, "amrova_view", "view"), folder, "view")
    f_ip, s_ip, nf_ip = simulate(circuit_decks(top, "amrova", "circuit"), folder, "circuit")
    p = model.characterise(f, s_view, nf_view, coil_values)
    p.update(model.pads(params))
    p["g3"] = g3_per_g1 * p["g1"]
    (folder / "model_params.toml").write_text("".join(f"{key} = {value:.9e}\n" for key, value in p.items()))
    for key in model.CHARACTERISED + ("g3",):
        print(f"model: {key} {p[key]:.5g}", file=sys.stderr)

    f_model, s_model, nf_model = simulate(model_decks(p), folder, "model")
    if not (np.array_equal(f_model, f) and np.array_equal(f_ip, f)):
        raise MeasureError("the model's and the circuit's sweeps differ")
    k0 = int(np.argmin(np.abs(f - names.F0_HZ)))
    s21_model, s21_circuit = float(db(s_model[k0, 1, 0])), float(db(s_ip[k0, 1, 0]))
    print(f"model: NF at 100 ohm: model {nf_model[100]:.4f} dB, core in the file's coils {nf_view[100]:.4f} dB",
          file=sys.stderr)
    print(f"s21_err_db = {abs(s21_model - s21_circuit):.4f}")
    print(f"s21_err_band_db = {band_error(f, s_model, s_ip):.4f}")
    print(f"model_s21_db = {s21_model:.4f}")
    print(f"circuit_s21_db = {s21_circuit:.4f}")
    print(f"model_nf_db = {nf_model[50]:.4f}")
    print(f"circuit_nf_db = {nf_ip[50]:.4f}")


if __name__ == "__main__":
    bench_main("model", main)

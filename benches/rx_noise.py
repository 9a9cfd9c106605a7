import importlib.util
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from amrova import names, netlist
from amrova.errors import MeasureError
from amrova.noise import nf_db
from amrova.ngspice import bench_folder, bench_main, run
from amrova.rx_noise import at_point, available_gain, cascade_nf_db, transducer_gain
from amrova.sp import load_sparams

ROOT = Path(__file__).resolve().parents[1]
LNA_TOP = ROOT / "spice" / "amrova.sp"

# the package of benches/package_sp.sp and benches/package_noise.sp
L_GROUND = "100p"
L_SUPPLY = "1n"

POINTS = "lin 3 5.89G 5.91G"


def load_bench(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mixer = load_bench("mixer_noise_bench", ROOT / "benches" / "mixer_noise.py")

HEAD = """.include {header}
.include {cells}
.include {top}

* package
lground vss 0 {l_ground}
vsupply supply 0 dc {{vdd}}
lsupply supply vcc {l_supply}
"""

SP_DECK = """* amrova receiver noise bench: S-parameters of the LNA in its package
{head}
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 vcc vss amrova
.control
sp {points}
write lna_sp.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
"""

NOISE_DECK = """* amrova receiver noise bench: noise of the LNA in its package
{head}
.options sparse
vsrc vin 0 dc 0 ac 1
rsrc vin rfin 50 noisy=0
xdut rfin rfout vcc vss amrova
rload rfout 0 50 noisy=0
.control
noise v(rfout) vsrc {points}
setplot noise1
write lna_noise.raw inoise_spectrum
.endc
.end
"""


def lna_decks(header, cells, top):
    head = HEAD.format(header=header, cells=cells, top=top, l_ground=L_GROUND, l_supply=L_SUPPLY)
    return SP_DECK.format(head=head, points=POINTS), NOISE_DECK.format(head=head, points=POINTS)


def defined(text):
    """The netlist's subcircuit names, which the IP's own SPICE levels give way to."""
    subckts = [line.split()[1].lower() for line in text.splitlines()
               if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    return SimpleNamespace(subckts=dict.fromkeys(subckts))


def lna_figures(folder):
    """The S-matrix and NF (dB, source referred to 290 K) of the LNA at f0 from the two raw files."""
    f, s = load_sparams(folder / "lna_sp.raw")
    return at_point(f, s, names.F0_HZ), nf_db(folder / "lna_noise.raw")


def lna(folder, header, cells):
    top = netlist.ip_text(LNA_TOP, defined(cells.read_text()))
    (folder / "lna_top.spice").write_text(top)
    sp, noise = lna_decks(header, cells, folder / "lna_top.spice")
    for name in ("lna_sp", "lna_noise"):
        (folder / f"{name}.raw").unlink(missing_ok=True)
    run(sp, folder, "lna_sp")
    run(noise, folder, "lna_noise")
    return lna_figures(folder)


def mixer_estimate(folder, header, dbm):
    """The mixer's worst DSB NF estimate (dB) over I and Q at 50 ohm, by the mixer_noise bench's own steps."""
    folder.mkdir(parents=True, exist_ok=True)
    return mixer.measure(folder, header, dbm)[0]["nf_dsb_db"]


def db(power):
    return float(10 * np.log10(power))


def main():
    folder = bench_folder()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    if not cells.is_file():
        raise MeasureError(f"{cells}: netlist missing")
    dbm = mixer.lo_dbm()

    s, nf_lna = lna(folder, header, cells)
    gain = available_gain(s)
    nf_mixer = mixer_estimate(folder / "mixer", header, dbm)

    # the mixer's figure from a 50 ohm source stands for its figure behind the LNA. Its rfin is
    # matched to 50 ohm, and the LNA's output is near 88 - j11 ohm (S22 about -11 dB at every
    # corner). An 88 ohm source moves the mixer's estimate by less than 0.01 dB. Left out are the
    # LNA's output pad, which the receiver drops, the planned line, and the LNA's output noise at
    # 3 and 5 f_LO.
    nf = cascade_nf_db(nf_lna, gain, nf_mixer)

    s22_db = float(20 * np.log10(abs(s[1, 1])))
    print(f"rx_noise: LO {dbm:g} dBm; LNA in its package: NF {nf_lna:.3f} dB, available gain {db(gain):.3f} dB, "
          f"|S21|^2 {db(transducer_gain(s)):.3f} dB, S22 {s22_db:.3f} dB; mixer DSB NF estimate {nf_mixer:.3f} dB",
          file=sys.stderr)
    print(f"nf_db = {nf:.4f}")
    print(f"lna_nf_db = {nf_lna:.4f}")
    print(f"lna_ga_db = {db(gain):.4f}")
    print(f"lna_s22_db = {s22_db:.4f}")
    print(f"mixer_nf_db = {nf_mixer:.4f}")


if __name__ == "__main__":
    bench_main("rx_noise", main)

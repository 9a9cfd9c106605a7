import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from amrova import names, netlist
from amrova.errors import MeasureError
from amrova.mixer_noise import HARMONICS, cg_qs_db, nf_dsb_estimate, read_noise, read_points, source_density
from amrova.ngspice import bench_folder, bench_main, run

F_LO_HZ = names.F0_HZ
F_IF_HZ = 2e6
PHASES = 128
# 0 dBm available from 100 ohm differential: 0.447 V of EMF a side, 0.224 V across each 50 ohm termination
LO_EMF_V = float(np.sqrt(8 * 100 * 1e-3) / 2)
RS_OHM = names.Z0_OHM
# each cell's outputs and the phase at which its quad is fully switched
CELLS = {"i": ("bbip", "bbin", 0.0), "q": ("bbqp", "bbqn", np.pi / 2)}
RAWS = ["frozen_ac", "load"] + [f"{kind}_{cell}" for kind in ("frozen_noise", "full_ac", "full_noise")
                                for cell in CELLS]
# p must swing at least this far over the phases (2 for a quad that switches fully)
LEAST_SWING = 1.0

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "amrova_mixer.sp"
# the cells' common LO level, which the frozen LO rides on
LO_CM = "xdut.xcore.lo_cm"

DECK = """* amrova mixer bench: noise and conversion gain with the LO frozen
.include {header}
.include {netlist}
.include {top}
.options sparse
vcc vcc 0 dc {{vdd}}
vsrc vin 0 dc 0 ac 1
rsrc vin rfin {rs} noisy=0

* LO sources on the cells' lo_cm, set at each phase by the control section
elocm lo_ref 0 {lo_cm} 0 1
vloip lo_ip lo_ref dc 0
vloin lo_in lo_ref dc 0
vloqp lo_qp lo_ref dc 0
vloqn lo_qn lo_ref dc 0
rloip lo_ip loip 50
rloin lo_in loin 50
rloqp lo_qp loqp 50
rloqn lo_qn loqn 50
xdut rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc 0 amrova_mixer

* baseband load
rbbi bbip bbin 10k noisy=0
rbbq bbqp bbqn 10k noisy=0
cbbip bbip 0 1p
cbbin bbin 0 1p
cbbqp bbqp 0 1p
cbbqn bbqn 0 1p

* every output shorted at RF through a probe; 1 uF carries no bias and is 27 uohm at f_LO
vpip bbip sip 0
vpin bbin sin 0
vpqp bbqp sqp 0
vpqn bbqn sqn 0
csip sip 0 1u
csin sin 0 1u
csqp sqp 0 1u
csqn sqn 0 1u
hip iout_i mid_i vpip 1
hin mid_i 0 vpin -1
hqp iout_q mid_q vpqp 1
hqn mid_q 0 vpqn -1

* load transimpedance, each drive a unit differential current
iinji bbin bbip dc 0 ac 0
iinjq bbqn bbqp dc 0 ac 0
.control
{control}
.endc
.end
"""


def phases(count=PHASES):
    """Uniform over one period, offset half a step so that no phase sits on a crossing."""
    return 2 * np.pi * (np.arange(count) + 0.5) / count


def lo(phase):
    """I at cos(phase), Q a quarter period behind."""
    i, q = LO_EMF_V * np.cos(phase), LO_EMF_V * np.sin(phase)
    return [f"alter vloip dc = {i:.9e}", f"alter vloin dc = {-i:.9e}",
            f"alter vloqp dc = {q:.9e}", f"alter vloqn dc = {-q:.9e}"]


def at(f):
    return f"lin 1 {f:.9e} {f:.9e}"


def control():
    # one frequency an analysis, so that each writes exactly one plot
    lines = ["set appendwrite"]
    for phase in phases():
        lines += lo(phase) + [f"ac {at(F_LO_HZ)}", "write frozen_ac.raw v(iout_i) v(iout_q)"]
        for cell in CELLS:
            lines += [f"noise v(iout_{cell}) vsrc {at(F_LO_HZ)}", f"write frozen_noise_{cell}.raw onoise_spectrum"]

    for cell, (_, _, full) in CELLS.items():
        lines += lo(full)
        for m in HARMONICS:
            lines += [f"ac {at(m * F_LO_HZ)}", f"write full_ac_{cell}.raw v(iout_{cell})",
                      f"noise v(iout_{cell}) vsrc {at(m * F_LO_HZ)}", f"write full_noise_{cell}.raw onoise_spectrum"]

    # the shorts opened for the load's own impedance
    lines += [f"alter cs{side} = 1e-21" for side in ("ip", "in", "qp", "qn")] + ["alter @vsrc[acmag] = 0"]
    for cell, (_, _, full) in CELLS.items():
        lines += lo(full) + [f"alter @iinj{cell}[acmag] = 0.5", f"ac {at(F_IF_HZ)}",
                             "write load.raw v(bbip) v(bbin) v(bbqp) v(bbqn)", f"alter @iinj{cell}[acmag] = 0"]
    return "\n".join(lines)


def deck(header, cells, top, lo_cm=LO_CM):
    return DECK.format(header=header, netlist=cells, top=top, lo_cm=lo_cm, rs=RS_OHM, control=control())


# the kit's MIM, per unit area; its edges are left out
MIM_F_PER_UM2 = 1.5e-15


def mim_farad(params):
    size = dict(word.split("=", 1) for word in params if "=" in word)
    try:
        w, l = (float(size[key].lower().rstrip("u")) for key in ("w", "l"))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"cannot read a MIM's w and l from {params}") from error
    return MIM_F_PER_UM2 * w * l


def frozen_gilbert(text):
    """The gilbert cell with its LO coupling capacitors shorted, so that a DC LO reaches the quad,
    and its load capacitors made noiseless.

    The capacitors are found by their terminals: a cap_cmim from an LO port, and one from an
    output to vcc. The MIM's series resistance is shorted by the probes at f_LO, where its noise
    would be read in full, while at f_IF it lies under the capacitor's own reactance.
    """
    out, inside, shorted, ideal = [], False, 0, 0
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "gilbert"]:
            inside = True
        if inside and len(words) > 3 and words[0].startswith("x") and words[3] == "cap_cmim" and words[1] in ("lop", "lon"):
            line = f"r{words[0][1:]}_short {words[1]} {words[2]} 1e-3"
            shorted += 1
        elif inside and len(words) > 3 and words[0].startswith("x") and words[3] == "cap_cmim" and {words[1], words[2]} in (
                {"bbp", "vcc"}, {"bbn", "vcc"}):
            line = f"c{words[0][1:]}_ideal {words[1]} {words[2]} {mim_farad(words[4:]):.6e}"
            ideal += 1
        if inside:
            out.append(line)
        if inside and words[:1] == [".ends"]:
            inside = False
    if shorted != 2 or ideal != 2:
        raise MeasureError(f"expected two LO coupling and two load capacitors in gilbert, found {shorted} and {ideal}")
    return "\n".join(out) + "\n"


def views(folder):
    """The cells with a frozen gilbert, the mixer's SPICE levels above them, and the node that the
    LO rides on. A netlist that defines amrova_mixer itself (a stand-in) is taken as it is, its LO
    on the bench's ground."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    given = SimpleNamespace(subckts=dict.fromkeys(
        line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1))
    top = netlist.ip_text(TOP, given)
    if "gilbert" in given.subckts:
        cells, lo_cm = netlist.drop_subckts(text, {"gilbert"}) + frozen_gilbert(text), LO_CM
    elif "amrova_mixer" in given.subckts:
        cells, lo_cm = text, "0"
    else:
        raise MeasureError("the netlist has neither the gilbert cell nor an amrova_mixer")
    (folder / "cells_frozen.spice").write_text(cells)
    (folder / "mixer_top.spice").write_text(top)
    return folder / "cells_frozen.spice", folder / "mixer_top.spice", lo_cm


def estimate(folder):
    """{cell: (NF estimate dB, CG dB, noise parts)} from the raw files of one run."""
    phase = phases()
    frozen_ac = folder / "frozen_ac.raw"
    out = {}
    harmonics = [m * F_LO_HZ for m in HARMONICS]
    for k, (cell, (plus, minus, _)) in enumerate(CELLS.items()):
        transfer = read_points(frozen_ac, f"v(iout_{cell})", [F_LO_HZ] * phase.size)
        full = read_points(folder / f"full_ac_{cell}.raw", f"v(iout_{cell})", harmonics)
        if not abs(full[0]) > 0 or np.ptp((transfer / full[0]).real) < LEAST_SWING:
            raise MeasureError(f"{cell}: the DC LO does not switch the quad (a coupling capacitor in the LO path?)")
        frozen = read_noise(folder / f"frozen_noise_{cell}.raw", [F_LO_HZ] * phase.size)
        device = dict(zip(HARMONICS, read_noise(folder / f"full_noise_{cell}.raw", harmonics)))
        source = dict(zip(HARMONICS, source_density(np.abs(full) ** 2, RS_OHM)))
        nf, parts = nf_dsb_estimate(phase, transfer / full[0], frozen, device, source)

        load = folder / "load.raw"
        z = (read_points(load, f"v({plus})", [F_IF_HZ] * len(CELLS))[k]
             - read_points(load, f"v({minus})", [F_IF_HZ] * len(CELLS))[k])
        out[cell] = nf, cg_qs_db(phase, transfer, z), parts
    return out


def main():
    folder = bench_folder()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells, top, lo_cm = views(folder)
    for name in RAWS:
        # every write appends, so a file left by an earlier run would be read as this one's
        (folder / f"{name}.raw").unlink(missing_ok=True)
    run(deck(header, cells, top, lo_cm), folder, "mixer_noise")

    found = estimate(folder)
    for cell, (nf, cg, parts) in found.items():
        print(f"mixer_noise: {cell.upper()}: DSB NF estimate {nf:.3f} dB, CG {cg:.3f} dB; output noise (A^2/Hz) "
              f"of the source {parts['source']:.4g}, of the devices with the quad switched {parts['devices']:.4g}, "
              f"added at the crossings {parts['quad']:.4g}", file=sys.stderr)
    print(f"nf_dsb_db = {max(nf for nf, _, _ in found.values()):.4f}")
    print(f"cg_qs_db = {min(cg for _, cg, _ in found.values()):.4f}")


if __name__ == "__main__":
    bench_main("mixer_noise", main)

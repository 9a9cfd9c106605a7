import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from amrova import names, netlist
from amrova.errors import MeasureError
from amrova.mixer_noise import (HARMONICS, cg_db, check_conducting, conducting_fraction, nf_dsb_estimate, read_levels,
                                read_noise, read_points, source_density, worst)
from amrova.ngspice import bench_folder, bench_main, run

F_LO_HZ = names.F0_HZ
F_IF_HZ = 2e6
PHASES = 128
RS_OHM = names.Z0_OHM
# each channel's outputs and the phase at which its quad takes the whole node current
CHANNELS = {"i": ("bbip", "bbin", 0.0), "q": ("bbqp", "bbqn", np.pi / 2)}
OUTPUTS = ("bbip", "bbin", "bbqp", "bbqn")
RAWS = ["hold", "frozen_ac", "load"] + [f"{kind}_{channel}" for kind in ("frozen_noise", "full_ac", "full_noise")
                                        for channel in CHANNELS]
# p must swing at least this far over the phases (2 for a quad that switches fully)
LEAST_SWING = 1.0
# four devices share each of x_p and x_n, so each output conducts for a quarter of the period
CONDUCTING = 0.25
CONDUCTING_TOLERANCE = 0.03
HOLD_H = 1.0

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "amrova_mixer.sp"
# the quads' common LO level, which the frozen LO rides on
LO_CM = "xdut.xcore.lo_cm"

DECK = """* amrova mixer bench: noise and conversion gain with the LO frozen
.include {header}
.include {netlist}
.include {top}
.options sparse
vcc vcc 0 dc {{vdd}}
vsrc vin 0 dc 0 ac 1
rsrc vin rfin {rs} noisy=0

* LO sources on the quads' lo_cm, set at each phase by the control section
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

{nodesets}

* baseband load
rbbi bbip bbin 10k noisy=0
rbbq bbqp bbqn 10k noisy=0
cbbip bbip 0 1p
cbbin bbin 0 1p
cbbqp bbqp 0 1p
cbbqn bbqn 0 1p

* output holds
* a frozen phase sends a node's whole current, twice its time average, into one output, so each
* output is held at DC through {hold} H to its level with the LO balanced, where the current splits
* equally over the node's four devices and which is the time average to first order. the holds stay
* open (1e12) until the control section has read that level.
{holds}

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


def side(output):
    return output[2:]


def holds():
    lines = []
    for output in OUTPUTS:
        name = side(output)
        lines += [f"lh{name} {output} h{name} {HOLD_H}", f"rh{name} h{name} hs{name} 1e12 noisy=0",
                  f"vh{name} hs{name} 0 dc 0"]
    return "\n".join(lines)


def lo_dbm(environ=os.environ):
    """The LO's available power a pair (dBm), from signoff's lo_dbm parameter; 0 dBm when unset."""
    text = environ.get("SIGNOFF_LO_DBM")
    if text is None:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LO_DBM={text!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"SIGNOFF_LO_DBM={text!r} is not finite")
    return value


def lo_emf_v(dbm):
    """EMF a side from dbm available from 100 ohm differential (0.447 V at 0 dBm, 0.224 V across each 50 ohm)."""
    return float(np.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10)) / 2)


def phases(count=PHASES):
    """Uniform over one period, offset half a step so that no phase sits on a crossing."""
    return 2 * np.pi * (np.arange(count) + 0.5) / count


def lo(phase, emf):
    """I at cos(phase), Q a quarter period behind."""
    i, q = emf * np.cos(phase), emf * np.sin(phase)
    return [f"alter vloip dc = {i:.9e}", f"alter vloin dc = {-i:.9e}",
            f"alter vloqp dc = {q:.9e}", f"alter vloqn dc = {-q:.9e}"]


def at(f):
    return f"lin 1 {f:.9e} {f:.9e}"


def control(emf):
    lines = ["set appendwrite"]

    # hold levels with the LO balanced
    lines += ["op", f"write hold.raw {' '.join(f'v({output})' for output in OUTPUTS)}"]
    for output in OUTPUTS:
        name = side(output)
        lines += [f"let level_{name} = v({output})", f"alter vh{name} dc = $&level_{name}", f"alter rh{name} = 1e-3"]

    # one frequency an analysis, so that each writes exactly one plot
    for phase in phases():
        lines += lo(phase, emf) + [f"ac {at(F_LO_HZ)}", "write frozen_ac.raw v(iout_i) v(iout_q) v(rfin)"]
        for channel in CHANNELS:
            lines += [f"noise v(iout_{channel}) vsrc {at(F_LO_HZ)}",
                      f"write frozen_noise_{channel}.raw onoise_spectrum"]

    for channel, (_, _, full) in CHANNELS.items():
        lines += lo(full, emf)
        for m in HARMONICS:
            lines += [f"ac {at(m * F_LO_HZ)}", f"write full_ac_{channel}.raw v(iout_{channel})",
                      f"noise v(iout_{channel}) vsrc {at(m * F_LO_HZ)}",
                      f"write full_noise_{channel}.raw onoise_spectrum"]

    # the shorts opened for the load's own impedance
    lines += [f"alter cs{side(output)} = 1e-21" for output in OUTPUTS] + ["alter @vsrc[acmag] = 0"]
    for channel, (_, _, full) in CHANNELS.items():
        lines += lo(full, emf) + [f"alter @iinj{channel}[acmag] = 0.5", f"ac {at(F_IF_HZ)}",
                                  f"write load.raw {' '.join(f'v({output})' for output in OUTPUTS)}",
                                  f"alter @iinj{channel}[acmag] = 0"]
    return "\n".join(lines)


# bias levels for the operating point of the real cells; a stand-in has none of these nodes.
# without them Newton from the kit's junction guesses needs gmin stepping at 27 C and prints the
# self-heating limiter's NaN. at 125 C even a lone npn13G2 needs gmin stepping, nodesets or not
NODESETS = """.nodeset v(xdut.xcore.xbias.pg)={vdd-1.02} v(xdut.xcore.xbias.nd)=0.79 v(xdut.xcore.xbias.st)=0.02
.nodeset v(xdut.xcore.xbias.bl)=0.74 v(xdut.xcore.xbias.cb)={vdd-1.42} v(xdut.xcore.xbias.ra)=1.16
.nodeset v(xdut.xcore.v_cb)=1.0 v(xdut.xcore.lo_cm)={0.387*vdd+0.86}
"""


def deck(header, cells, top, lo_cm, emf):
    return DECK.format(header=header, netlist=cells, top=top, lo_cm=lo_cm, rs=RS_OHM, hold=f"{HOLD_H:g}",
                       holds=holds(), control=control(emf), nodesets=NODESETS if lo_cm == LO_CM else "")


# the kit's MIM, per unit area; its edges are left out
MIM_F_PER_UM2 = 1.5e-15


def mim_farad(params):
    size = dict(word.split("=", 1) for word in params if "=" in word)
    try:
        w, l = (float(size[key].lower().rstrip("u")) for key in ("w", "l"))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"cannot read a MIM's w and l from {params}") from error
    return MIM_F_PER_UM2 * w * l


def frozen_quad(text):
    """The mixer_quad cell with its LO coupling capacitors shorted, so that a DC LO reaches the
    bases, and its load capacitors made noiseless.

    The capacitors are found by their terminals: a cap_cmim on an LO port, and one from an
    output to vcc. The MIM's series resistance is shorted by the probes at f_LO, where its noise
    would be read in full, while at f_IF it lies under the capacitor's own reactance.
    """
    out, inside, shorted, ideal = [], False, 0, 0
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "mixer_quad"]:
            inside = True
        mim = inside and len(words) > 3 and words[0].startswith("x") and words[3] == "cap_cmim"
        if mim and {words[1], words[2]} & {"lop", "lon"}:
            line = f"r{words[0][1:]}_short {words[1]} {words[2]} 1e-3"
            shorted += 1
        elif mim and {words[1], words[2]} in ({"bbp", "vcc"}, {"bbn", "vcc"}):
            line = f"c{words[0][1:]}_ideal {words[1]} {words[2]} {mim_farad(words[4:]):.6e}"
            ideal += 1
        if inside:
            out.append(line)
        if inside and words[:1] == [".ends"]:
            inside = False
    if shorted != 2 or ideal != 2:
        raise MeasureError("expected two LO coupling and two load capacitors in mixer_quad, "
                           f"found {shorted} and {ideal}")
    return "\n".join(out) + "\n"


def views(folder):
    """The cells with a frozen mixer_quad, the mixer's SPICE levels above them, and the node that
    the LO rides on. A netlist that defines amrova_mixer itself (a stand-in) is taken as it is,
    its LO on the bench's ground."""
    path = Path(os.environ["SIGNOFF_NETLIST"])
    if not path.is_file():
        raise MeasureError(f"{path}: netlist missing")
    text = path.read_text()
    given = SimpleNamespace(subckts=dict.fromkeys(
        line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1))
    top = netlist.ip_text(TOP, given)
    if "mixer_quad" in given.subckts:
        cells, lo_cm = netlist.drop_subckts(text, {"mixer_quad"}) + frozen_quad(text), LO_CM
    elif "amrova_mixer" in given.subckts:
        cells, lo_cm = text, "0"
    else:
        raise MeasureError("the netlist has neither the mixer_quad cell nor an amrova_mixer")
    (folder / "cells_frozen.spice").write_text(cells)
    (folder / "mixer_top.spice").write_text(top)
    return folder / "cells_frozen.spice", folder / "mixer_top.spice", lo_cm


def estimate(folder):
    """{channel: figures} from the raw files of one run: NF estimate, CG, conducting fraction, noise parts."""
    phase = phases()
    frozen_ac = folder / "frozen_ac.raw"
    rfin = read_points(frozen_ac, "v(rfin)", [F_LO_HZ] * phase.size)
    out = {}
    harmonics = [m * F_LO_HZ for m in HARMONICS]
    for k, (channel, (plus, minus, _)) in enumerate(CHANNELS.items()):
        transfer = read_points(frozen_ac, f"v(iout_{channel})", [F_LO_HZ] * phase.size)
        full = read_points(folder / f"full_ac_{channel}.raw", f"v(iout_{channel})", harmonics)
        if not abs(full[0]) > 0 or np.ptp((transfer / full[0]).real) < LEAST_SWING:
            raise MeasureError(f"{channel}: the DC LO does not switch the quad (a coupling capacitor in the LO path?)")
        p = transfer / full[0]
        fraction = conducting_fraction(phase, p)
        frozen = read_noise(folder / f"frozen_noise_{channel}.raw", [F_LO_HZ] * phase.size)
        device = dict(zip(HARMONICS, read_noise(folder / f"full_noise_{channel}.raw", harmonics)))
        source = dict(zip(HARMONICS, source_density(np.abs(full) ** 2, RS_OHM)))
        nf, parts = nf_dsb_estimate(phase, p, frozen, device, source)

        load = folder / "load.raw"
        z = (read_points(load, f"v({plus})", [F_IF_HZ] * len(CHANNELS))[k]
             - read_points(load, f"v({minus})", [F_IF_HZ] * len(CHANNELS))[k])
        out[channel] = {"nf_dsb_db": nf, "cg_db": cg_db(phase, transfer, rfin, z), "conducting": fraction,
                        "parts": parts}
    return out


def measure(folder, header, dbm):
    """Runs the frozen-LO deck in folder at dbm of LO; the channels' figures and the held levels.
    Fails unless each channel's p conducts for a quarter of the period."""
    cells, top, lo_cm = views(folder)
    for name in RAWS:
        # every write appends, so a file left by an earlier run would be read as this one's
        (folder / f"{name}.raw").unlink(missing_ok=True)
    run(deck(header, cells, top, lo_cm, lo_emf_v(dbm)), folder, "mixer_noise")

    levels = read_levels(folder / "hold.raw", [f"v({output})" for output in OUTPUTS])
    found = estimate(folder)
    for channel, figures in found.items():
        parts = figures["parts"]
        print(f"mixer_noise: {channel.upper()}: DSB NF estimate {figures['nf_dsb_db']:.3f} dB, "
              f"CG {figures['cg_db']:.3f} dB, "
              f"p above half its peak for {100 * figures['conducting']:.1f} % of the period; output noise (A^2/Hz) "
              f"of the source {parts['source']:.4g}, of the devices with the quad switched {parts['devices']:.4g}, "
              f"added at the crossings {parts['quad']:.4g}", file=sys.stderr)
    for channel, figures in found.items():
        try:
            check_conducting(figures["conducting"], CONDUCTING, CONDUCTING_TOLERANCE)
        except MeasureError as error:
            raise MeasureError(f"{channel.upper()}: {error}") from None
    return worst(found, CONDUCTING), levels


def main():
    folder = bench_folder()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    dbm = lo_dbm()
    figures, levels = measure(folder, header, dbm)
    print(f"mixer_noise: LO {dbm:g} dBm; outputs held at "
          + ", ".join(f"{output} {levels[f'v({output})']:.4f} V" for output in OUTPUTS), file=sys.stderr)
    print(f"nf_dsb_db = {figures['nf_dsb_db']:.4f}")
    print(f"cg_db = {figures['cg_db']:.4f}")
    print(f"conducting_pct = {100 * figures['conducting']:.2f}")


if __name__ == "__main__":
    bench_main("mixer_noise", main)

#!/usr/bin/env python3
"""Types out the xschem schematics of the two bias leaves, ptat_bias and bias_mirror, from their device lists."""

import sys
from pathlib import Path

CHOKE_UNITS = 4          # R1 one unit, then C_F, then R2 three units
CHOKE_R1_UNITS = 1
MIRROR_RATIO = 5         # Q1 twenty Nx units against Qref's four
UNIT = ("1u", "1.4u")    # rhigh unit segment of the choke and of Qref's base string


def npn(name, c, b, e, note=""):
    return dict(name=name, kind="npn", pins=dict(C=c, B=b, E=e, S="vss"), size=dict(Nx=1), note=note)


def res(name, model, p, m, w, l, note=""):
    return dict(name=name, kind=model, pins=dict(P=p, M=m), size=dict(w=w, l=l), note=note)


def cap(name, top, bottom, w, l, note=""):
    return dict(name=name, kind="cap", pins=dict(c0=top, c1=bottom), size=dict(w=w, l=l), note=note)


def mos(name, kind, d, g, s, b, w, l, ng, note=""):
    return dict(name=name, kind=kind, pins=dict(D=d, G=g, S=s, B=b), size=dict(w=w, l=l, ng=ng), note=note)


def ptat_bias():
    devices = [
        mos("MPB", "pmos", "pg", "pg", "vcc", "vcc", "60u", "2u", 6, "mirror diode on the xN side, 60 uA"),
        mos("MPA", "pmos", "ra", "pg", "vcc", "vcc", "60u", "2u", 6, "x1 side, long l for matching"),
        res("RSB1", "rppd", "pg", "sb", "1u", "12.5u", "6.6 kohm in two units keeps Vce of xN under 1.5 V at ff, wcs"),
        res("RSB2", "rppd", "sb", "cb", "1u", "12.5u"),
        res("RSA1", "rppd", "ra", "sa", "1u", "12.5u", "matches the x1 drain to the xN side, units interleaved with RSB"),
        res("RSA2", "rppd", "sa", "bl", "1u", "12.5u"),
    ]
    devices += [npn(f"QA{i + 1}", "bl", "bl", "vss", "x1 side, two instances" if i == 0 else "") for i in range(2)]
    devices += [npn(f"QB{i + 1}", "cb", "bl", "eb", "xN side, sixteen instances, N = 8" if i == 0 else "") for i in range(16)]
    devices += [
        res("RSH", "rhigh", "bl", "vss", "0.5u", "67u", "200 kohm: leakage cannot start the cell"),
        res("RE", "rppd", "eb", "vss", "2u", "6.68u", "I = Vt ln 8 / RE, 60 uA at 27 C"),
        mos("MPI", "pmos", "iref", "pg", "vcc", "vcc", "1280u", "2u", 64, "1.27 mA for Qref and RIB; Vdsat 0.35 V at ss_hot"),
        mos("MPN", "pmos", "nd", "pg", "vcc", "vcc", "10u", "2u", 1, "feeds the sink diode"),
        mos("MND", "nmos", "nd", "nd", "vss", "vss", "10u", "2u", 2, "sink diode"),
        mos("MNC", "nmos", "vcas", "nd", "vss", "vss", "40u", "2u", 8, "vcas sink, about 60 uA PTAT"),
        res("RC", "rppd", "vl", "vcas", "1u", "10.5u", "2.8 kohm: vcas 0.20 V under vl at 27 C"),
        mos("MNS", "nmos", "st", "nd", "vss", "vss", "20u", "2u", 2, "holds start-up off when running: 2 x MND against MPS's few uA at ff_cold"),
        mos("MPS", "pmos", "st", "vss", "vcc", "vcc", "0.3u", "10u", 1, "weak pull-up, a few uA: st up within 0.1 us"),
        mos("MNI", "nmos", "pg", "st", "vss", "vss", "2u", "1u", 1, "start-up injector, pulls MPI's gate down fast"),
        mos("MNK", "nmos", "vcas", "st", "vss", "vss", "2u", "1u", 1, "dead state: vcas low, so Q1 sees under 1.6 V"),
    ]
    return "ptat_bias", ["iref", "vcas", "vl", "vcc", "vss"], devices


def bias_mirror():
    devices = [
        cap("CC", "iref", "vss", "25.8u", "25.8u", "1 pF helper loop compensation"),
        res("RLS", "rppd", "iref", "qc", "4u", "5.5u", "375 ohm level shift: Vce of Qref under 1.5 V"),
    ]
    devices += [npn(f"QR{i + 1}", "qc", "qb", "vss", "Qref, four instances, Q1 / 5" if i == 0 else "") for i in range(4)]
    devices += [npn(f"QDUMMY{i + 1}", "vss", "vss", "vss", "end dummies of Qref's row, held off: every pin on vss" if i == 0 else "")
                for i in range(2)]
    string = MIRROR_RATIO * CHOKE_UNITS
    for i in range(string):
        start = "he" if i == 0 else f"rb{i}"
        end = "qb" if i == string - 1 else f"rb{i + 1}"
        devices.append(res(f"RB{i + 1}", "rhigh", start, end, *UNIT, "5 x choke, same unit segments" if i == 0 else ""))
    devices += [
        cap("CS", "he", "qb", "8u", "8u", "0.1 pF across the base string for phase margin"),
        npn("QH", "hc", "iref", "he", "beta helper"),
        res("RHC", "rppd", "vcc", "hc", "1u", "63.5u", "17 kohm feeds the helper collector when cold"),
        npn("QD", "vcc", "vcc", "hc", "clamps the drop to a Vbe when hot"),
        res("RBL", "rhigh", "he", "vss", "1u", "20u", "28 kohm bleed: Q1's base path when dead"),
    ]
    for i in range(CHOKE_UNITS):
        start = "he" if i == 0 else ("cf" if i == CHOKE_R1_UNITS else f"ch{i}")
        end = "b1" if i == CHOKE_UNITS - 1 else ("cf" if i == CHOKE_R1_UNITS - 1 else f"ch{i + 1}")
        devices.append(res(f"RK{i + 1}", "rhigh", start, end, *UNIT, "choke: R1 one unit, R2 three" if i == 0 else ""))
    devices.append(cap("CF", "cf", "vss", "40u", "40u", "RF bypass outside the helper loop"))
    devices.append(res("RIB", "rhigh", "iref", "vss", "0.5u", "7.4u", "20 kohm outweighs Qref's thermal gout when hot"))
    return "bias_mirror", ["iref", "b1", "vcc", "vss"], devices


PINS = {"npn": dict(C=(20, -30), B=(-20, 0), E=(20, 30), S=(20, 0)),
        "rppd": dict(P=(0, -30), M=(0, 30)), "rhigh": dict(P=(0, -30), M=(0, 30)),
        "cap": dict(c0=(0, -30), c1=(0, 30)),
        "pmos": dict(D=(20, 30), G=(-20, 0), S=(20, -30), B=(20, 0)),
        "nmos": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0))}
SYMBOLS = {"npn": "sg13g2_pr/npn13G2.sym", "rppd": "sg13g2_pr/rppd.sym", "rhigh": "sg13g2_pr/rhigh.sym",
           "cap": "sg13g2_pr/cap_cmim.sym", "pmos": "sg13g2_pr/sg13_hv_pmos.sym", "nmos": "sg13g2_pr/sg13_hv_nmos.sym"}


def attributes(device):
    kind, size = device["kind"], device["size"]
    if kind == "npn":
        return f"name={device['name']} model=npn13G2 spiceprefix=X Nx={size['Nx']}"
    if kind in ("rppd", "rhigh"):
        return f"name={device['name']} w={size['w']} l={size['l']} model={kind} body=vss spiceprefix=X b=0 m=1"
    if kind == "cap":
        return f"name={device['name']} model=cap_cmim w={size['w']} l={size['l']} m=1 spiceprefix=X"
    return f"name={device['name']} l={size['l']} w={size['w']} ng={size['ng']} m=1 model=sg13_hv_{kind} spiceprefix=X"


def schematic(cell):
    name, ports, devices = cell
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {typed out by cells/bias_cells.py from its device list; edit that script} -400 -160 0 0 0.2 0.2 {}",
             "T {MOS junction areas: as=ad=0 lets the sg13_hv model compute them from w and ng} -400 -120 0 0 0.2 0.2 {}"]
    lines += [f"C {{iopin.sym}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={port}}}" for i, port in enumerate(ports)]
    label = 0
    for n, device in enumerate(devices):
        x, y = (n % 8) * 300, (n // 8) * 260
        lines.append(f"C {{{SYMBOLS[device['kind']]}}} {x} {y} 0 0 {{{attributes(device)}}}")
        for pin, (dx, dy) in PINS[device["kind"]].items():
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx < 0 else 0} "
                         f"{{name=l{label} sig_type=std_logic lab={device['pins'][pin]}}}")
        if device["note"]:
            lines.append(f"T {{{device['note']}}} {x - 60} {y + 60} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(__file__).parent
    for cell in (ptat_bias(), bias_mirror()):
        (folder / f"{cell[0]}.sch").write_text(schematic(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())

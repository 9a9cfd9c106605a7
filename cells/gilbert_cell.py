#!/usr/bin/env python3
"""Types out the xschem schematic of the mixer's gilbert cell from its device list."""

import sys
from pathlib import Path

BRANCH_DEVICES = 4       # CB instances a branch, each its own area draw
QUAD_NX = 2


def npn(name, c, b, e, nx=1, note=""):
    return dict(name=name, kind="npn", pins=dict(C=c, B=b, E=e, S="vss"), size=dict(Nx=nx), note=note)


def res(name, p, m, w, l, note=""):
    return dict(name=name, kind="rppd", pins=dict(P=p, M=m), size=dict(w=w, l=l), note=note)


def cap(name, top, bottom, w, l, note=""):
    return dict(name=name, kind="cap", pins=dict(c0=top, c1=bottom), size=dict(w=w, l=l), note=note)


def gilbert():
    devices = []

    # common-base branches
    for side in ("p", "n"):
        devices.append(res(f"RE{side.upper()}", f"e_{side}", f"emitter_{side}", "8u", "2.38u",
                           "R_E 86 ohm: sets R_in and swamps the CB area draw" if side == "p" else ""))
        devices += [npn(f"QCB{side.upper()}{i + 1}", f"cascode_{side}", "v_cb", f"emitter_{side}",
                        note="four Nx=1 a branch average four draws, 0.15 mA each" if side == "p" and i == 0 else "")
                    for i in range(BRANCH_DEVICES)]

    # switching quad
    devices += [
        npn("QSW1", "bbp", "lo_base_p", "cascode_p", QUAD_NX, "Nx=2 halves rb, whose noise the quad adds at the LO crossings"),
        npn("QSW2", "bbn", "lo_base_n", "cascode_p", QUAD_NX),
        npn("QSW3", "bbn", "lo_base_p", "cascode_n", QUAD_NX),
        npn("QSW4", "bbp", "lo_base_n", "cascode_n", QUAD_NX),
    ]

    # LO coupling and terminations
    devices += [
        cap("CLOP", "lop", "lo_base_p", "40u", "40u", "2.4 pF, 11 ohm at 5.9 GHz beside the 50 ohm termination"),
        cap("CLON", "lon", "lo_base_n", "40u", "40u"),
        res("RTP", "lo_base_p", "lo_cm", "6u", "0.88u", "50 ohm LO termination"),
        res("RTN", "lo_base_n", "lo_cm", "6u", "0.88u"),
    ]

    # baseband load
    devices += [
        res("RLP", "vcc", "bbp", "4u", "11.3u", "R_L 750 ohm, 45 um2 for a low offset"),
        res("RLN", "vcc", "bbn", "4u", "11.3u"),
        cap("CLP", "bbp", "vcc", "86u", "86u", "C_L 11.1 pF: 20 MHz pole with the baseband load"),
        cap("CLN", "bbn", "vcc", "86u", "86u"),
    ]
    return "gilbert", ["e_p", "e_n", "lop", "lon", "bbp", "bbn", "v_cb", "lo_cm", "vcc", "vss"], devices


PINS = {"npn": dict(C=(20, -30), B=(-20, 0), E=(20, 30), S=(20, 0)),
        "rppd": dict(P=(0, -30), M=(0, 30)),
        "cap": dict(c0=(0, -30), c1=(0, 30))}
SYMBOLS = {"npn": "sg13g2_pr/npn13G2.sym", "rppd": "sg13g2_pr/rppd.sym", "cap": "sg13g2_pr/cap_cmim.sym"}


def attributes(device):
    kind, size = device["kind"], device["size"]
    if kind == "npn":
        return f"name={device['name']} model=npn13G2 spiceprefix=X Nx={size['Nx']}"
    if kind == "rppd":
        return f"name={device['name']} w={size['w']} l={size['l']} model=rppd body=vss spiceprefix=X b=0 m=1"
    return f"name={device['name']} model=cap_cmim w={size['w']} l={size['l']} m=1 spiceprefix=X"


def schematic(cell):
    name, ports, devices = cell
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {typed out by cells/gilbert_cell.py from its device list; edit that script} -400 -160 0 0 0.2 0.2 {}"]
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
    cell = gilbert()
    (folder / f"{cell[0]}.sch").write_text(schematic(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())

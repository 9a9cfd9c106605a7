#!/usr/bin/env python3
"""Types out the xschem schematic of mixer_bias, the mixer's bias leaf, from its device list."""

import sys
from pathlib import Path

import bias_cells
from bias_cells import cap, mos, npn, res

PORTS = ["tap", "v_cb", "lo_cm", "vcc", "vss"]


def ptat_core():
    devices = [
        mos("MPB", "pmos", "pg", "pg", "vcc", "vcc", "60u", "2u", 6, "mirror diode on the xN side, 60 uA"),
        mos("MPA", "pmos", "ra", "pg", "vcc", "vcc", "60u", "2u", 6, "x1 side, long l for matching"),
        res("RSB1", "rppd", "pg", "sb", "1u", "12.5u", "6.6 kohm in two units keeps Vce of xN under 1.5 V at ff_cold"),
        res("RSB2", "rppd", "sb", "cb", "1u", "12.5u"),
        res("RSA1", "rppd", "ra", "sa", "1u", "12.5u", "matches the x1 drain to the xN side, units interleaved with RSB"),
        res("RSA2", "rppd", "sa", "bl", "1u", "12.5u"),
    ]
    devices += [npn(f"QA{i + 1}", "bl", "bl", "vss", "x1 side, two instances" if i == 0 else "") for i in range(2)]
    devices += [npn(f"QB{i + 1}", "cb", "bl", "eb", "xN side, sixteen instances, N = 8" if i == 0 else "") for i in range(16)]
    devices += [
        res("RSH", "rhigh", "bl", "vss", "0.5u", "67u", "200 kohm: leakage cannot start the cell"),
        res("RE", "rppd", "eb", "vss", "2u", "6.68u", "I = Vt ln 8 / RE, 60 uA at 27 C"),
    ]
    return devices


def startup():
    return [
        mos("MPN", "pmos", "nd", "pg", "vcc", "vcc", "10u", "2u", 1, "MPB / 6, 10 uA into the sink diode"),
        mos("MND", "nmos", "nd", "nd", "vss", "vss", "10u", "2u", 2, "sink diode for MNL and the detector"),
        mos("MNS", "nmos", "st", "nd", "vss", "vss", "20u", "2u", 2, "detector, twice MND: holds st low against RST at ff_cold"),
        res("RST", "rhigh", "vcc", "st", "0.5u", "200u",
            "540 kohm pull-up: a resistor, not a current source, so st settles on a slow ramp"),
        mos("MNI", "nmos", "pg", "st", "vss", "vss", "2u", "1u", 1, "injector, pulls the mirror gate down while the cell is dead"),
    ]


def cb_bias():
    # QR runs at the density of one CB device (0.15 mA, a quarter of a branch), so its resistors
    # are R_E and RTAIL made 4 and 16 times narrower at the same length, which scales their heads too
    return [
        mos("MPR", "pmos", "v_cb", "pg", "vcc", "vcc", "160u", "2u", 16,
            "MPB x 8/3: 0.15 mA into QR once the CB bases and RBL have taken theirs"),
        npn("QR", "v_cb", "v_cb", "rr", "replica of one CB device at 0.15 mA"),
        res("RRE", "rppd", "rr", "rt", "2u", "2.38u", "R_E x 4 (w / 4, same l), 344 ohm"),
        res("RRT", "rppd", "rt", "vss", "1.25u", "4.56u", "RTAIL x 16 (w / 16, same l), 1 kohm"),
        res("RBL", "rhigh", "v_cb", "vss", "0.5u", "73.5u", "200 kohm: v_cb's DC path to vss when the bias is dead"),
        cap("CCB", "v_cb", "vss", "50u", "50u", "3.75 pF, the CB bases' RF ground"),
        res("RTAIL", "rppd", "tap", "vss", "20u", "4.54u", "62.5 ohm: 0.15 V at the four branches' 2.4 mA, 27 C"),
    ]


def lo_level():
    # lo_cm = 0.4 vcc + 0.6 (2 Vbe) - I_MNL (RLT || RLB): two Vbe less a PTAT drop follow
    # 1.25 V less the load's PTAT drop from -40 to 125 C within 15 mV
    return [
        res("RLT", "rppd", "vcc", "lo_cm", "1u", "17.2u", "upper arm, 4.5 kohm: lo_cm moves 0.4 V a volt of vcc"),
        res("RLB", "rppd", "lo_cm", "ld", "1u", "8.6u", "lower arm, 2.3 kohm"),
        npn("QL1", "ld", "ld", "lm", "two diodes, the arm's CTAT end"),
        npn("QL2", "lm", "lm", "vss"),
        mos("MNL", "nmos", "lo_cm", "nd", "vss", "vss", "50u", "2u", 10, "MND x 5, 50 uA PTAT: the load's drop"),
        mos("MNK", "nmos", "lo_cm", "st", "lk", "vss", "6u", "1u", 1, "dead state: lo_cm down to RK, on only while st is high"),
        res("RK", "rppd", "lk", "vss", "1u", "34.55u",
            "9 kohm: the dead lo_cm splits vcc between quad and CB, each under 1.5 V"),
        cap("CLO", "lo_cm", "vss", "50u", "50u", "3.75 pF, return of the LO terminations"),
    ]


def mixer_bias():
    return "mixer_bias", PORTS, ptat_core() + startup() + cb_bias() + lo_level()


def schematic(cell):
    return bias_cells.schematic(cell).replace("cells/bias_cells.py", "cells/mixer_bias_cell.py")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(__file__).parent
    cell = mixer_bias()
    (folder / f"{cell[0]}.sch").write_text(schematic(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())

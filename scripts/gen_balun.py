#!/usr/bin/env python3
"""Writes the mixer balun's parameter file: the two windings from the coil formulas of
gen_params.py, and the two matching MIMs that take the pair closest to its loss bound."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_params import EPS0, EPS_OX, coil_values  # noqa: E402

F0_HZ = 5.9e9
BAND_HZ = (5.85e9, 5.925e9)
Q_COIL = 10.0
R_SOURCE = 50.0

# primary to the whole secondary; the secondary's halves are interleaved with each other
K_WINDINGS = 0.7
K_HALVES = 0.8

# At the bound the secondary's load must be its own loss resistance times sqrt(1 + k^2 Q^2),
# its reactance tuned out. C_s across R_in does most of the step-up, so the secondary is only
# 1.4 times the primary. 2.2 nH is within 0.01 dB of the bound. A larger secondary seems to gain
# up to 0.1 dB, but only because its substrate loss then takes over from its series resistance.
L_SECONDARY = 2.2e-9

# both windings on TopMetal2, interleaved turn by turn
TURNS = 3
WIDTH_UM = 8.0
SPACE_UM = 2.0
THICKNESS_UM = 3.0

# the common-base pairs seen differentially at the secondary, from a .ac of the first cut's
# cells at tt and 0.6 mA a branch; tying the I and Q collectors left it (S11 -31.4 dB at tt);
# each end loads vss with half of it
Z_LOAD_DIFF = complex(139.8, -1.72)
# centre tap to vss in mixer_bias, 0.15 V at 2.4 mA
R_TAIL = 62.0

# kit MIM: area and edge capacitance, and its plate resistance
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18
MIM_R = 55e-3


def interwinding_capacitance(primary):
    """Side walls of the 2N - 1 gaps between interleaved turns, each a turn of the primary long."""
    d_avg_um = (primary["d_out_um"] + primary["d_in_um"]) / 2
    gaps = 2 * TURNS - 1
    return EPS0 * EPS_OX * THICKNESS_UM / SPACE_UM * gaps * 4 * d_avg_um * 1e-6


def windings(l1, l2):
    primary = coil_values(l1, TURNS, WIDTH_UM, SPACE_UM, F0_HZ, Q_COIL)
    secondary = coil_values(l2, TURNS, WIDTH_UM, SPACE_UM, F0_HZ, Q_COIL)
    return primary, secondary, interwinding_capacitance(primary)


def mim_side_um(c_farad):
    """Side of a square cap_cmim of the given capacitance."""
    a, b, c = MIM_AREA_F_PER_UM2, 4 * MIM_EDGE_F_PER_UM, -c_farad
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


class Network:
    """Nodal analysis of source, C_m, balun, C_s and the CB load at one frequency."""

    NODES = ("rfin", "p", "pm", "sub1", "s_p", "ma", "tap", "mb", "s_n", "sub2p", "sub2n")

    def __init__(self, l1, l2, c_m, c_s):
        self.primary, self.secondary, self.c_pw = windings(l1, l2)
        self.c_m, self.c_s = c_m, c_s

    def solve(self, f_hz):
        w = 2 * math.pi * f_hz
        index = {name: i for i, name in enumerate(self.NODES)}
        n = len(self.NODES)
        y = np.zeros((n + 3, n + 3), dtype=complex)

        def admittance(a, b, value):
            for node, sign in ((a, 1), (b, -1)):
                if node is None:
                    continue
                y[index[node], index[node]] += value
                other = b if sign == 1 else a
                if other is not None:
                    y[index[node], index[other]] -= value

        def capacitor(a, b, c, r=0.0):
            admittance(a, b, 1 / (r + 1 / (1j * w * c)))

        pri, sec = self.primary, self.secondary
        admittance("rfin", None, 1 / R_SOURCE)
        capacitor("rfin", "p", self.c_m, MIM_R)

        admittance("pm", None, 1 / pri["rs"])
        capacitor("p", None, pri["cs"])
        capacitor("p", "sub1", pri["cox"])
        admittance("sub1", None, 1 / pri["rsub"])

        admittance("ma", "tap", 2 / sec["rs"])
        admittance("mb", "s_n", 2 / sec["rs"])
        capacitor("s_p", "tap", 2 * sec["cs"])
        capacitor("tap", "s_n", 2 * sec["cs"])
        for end, sub in (("s_p", "sub2p"), ("s_n", "sub2n")):
            capacitor(end, sub, sec["cox"])
            admittance(sub, None, 1 / sec["rsub"])

        capacitor("p", "s_p", self.c_pw / 2)
        capacitor("s_n", None, self.c_pw / 2)
        capacitor("s_p", "s_n", self.c_s, MIM_R)
        for end in ("s_p", "s_n"):
            admittance(end, None, 2 / Z_LOAD_DIFF)
        admittance("tap", None, 1 / R_TAIL)

        # inductor branches: primary, secondary's upper and lower half
        half = half_inductance(sec["l"])
        inductors = [("p", "pm", pri["l"]), ("s_p", "ma", half), ("tap", "mb", half)]
        k_half = K_WINDINGS * math.sqrt((1 + K_HALVES) / 2)
        coupling = np.array([[1, k_half, k_half], [k_half, 1, K_HALVES], [k_half, K_HALVES, 1]])
        values = np.array([l for _, _, l in inductors])
        mutual = coupling * np.sqrt(np.outer(values, values))
        for j, (a, b, _) in enumerate(inductors):
            y[index[a], n + j] += 1
            y[index[b], n + j] -= 1
            y[n + j, index[a]] += 1
            y[n + j, index[b]] -= 1
            for i in range(3):
                y[n + j, n + i] -= 1j * w * mutual[j, i]

        drive = np.zeros(n + 3, dtype=complex)
        drive[index["rfin"]] = 1 / R_SOURCE
        v = np.linalg.solve(y, drive)
        v_rfin = v[index["rfin"]]
        # source EMF 1 V behind 50 ohm: the current into the network is (1 - v_rfin) / 50
        z_in = v_rfin / ((1 - v_rfin) / R_SOURCE)
        p_load = sum(abs(v[index[end]]) ** 2 / 2 * (2 / Z_LOAD_DIFF).real for end in ("s_p", "s_n"))
        p_available = 1 / (8 * R_SOURCE)
        return z_in, p_load / p_available


def half_inductance(l_secondary):
    """Each half of the centre-tapped secondary, so that the two in series make l_secondary."""
    return l_secondary / (2 * (1 + K_HALVES))


def s11_db(z):
    return 20 * math.log10(abs((z - R_SOURCE) / (z + R_SOURCE)))


def bound_db():
    x = K_WINDINGS**2 * Q_COIL**2
    return -10 * math.log10(x / (1 + math.sqrt(1 + x)) ** 2)


def nelder_mead(cost, start, step=0.1, rounds=4000):
    points = [np.array(start, dtype=float)]
    for i in range(len(start)):
        point = np.array(start, dtype=float)
        point[i] += step
        points.append(point)
    values = [cost(p) for p in points]
    for _ in range(rounds):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if values[-1] - values[0] < 1e-12:
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        cost_reflected = cost(reflected)
        if cost_reflected < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            cost_expanded = cost(expanded)
            points[-1], values[-1] = (expanded, cost_expanded) if cost_expanded < cost_reflected else (reflected, cost_reflected)
        elif cost_reflected < values[-2]:
            points[-1], values[-1] = reflected, cost_reflected
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            cost_contracted = cost(contracted)
            if cost_contracted < values[-1]:
                points[-1], values[-1] = contracted, cost_contracted
            else:
                for i in range(1, len(points)):
                    points[i] = points[0] + 0.5 * (points[i] - points[0])
                    values[i] = cost(points[i])
    best = int(np.argmin(values))
    return points[best]


def design():
    """L1, C_m and C_s for the largest transducer gain at F0, which is also the match."""
    def unpack(x):
        l1, c_m, c_s = np.exp(x) * np.array([1e-9, 1e-12, 1e-12])
        return l1, L_SECONDARY, c_m, c_s

    def cost(x):
        _, gain = Network(*unpack(x)).solve(F0_HZ)
        return -gain

    return unpack(nelder_mead(cost, np.log([1.6, 0.6, 0.25])))


def parameter_text(l1, l2, c_m, c_s):
    network = Network(l1, l2, c_m, c_s)
    primary, secondary = network.primary, network.secondary
    z0, gain = network.solve(F0_HZ)
    band = [s11_db(network.solve(f)[0]) for f in np.linspace(*BAND_HZ, 16)]
    k_half = K_WINDINGS * math.sqrt((1 + K_HALVES) / 2)
    lines = [
        "* written by scripts/gen_balun.py; edit that script, not this file",
        f"* windings: {TURNS} turns of TopMetal2, {WIDTH_UM:g} um wide, {SPACE_UM:g} um apart, interleaved; "
        f"Q = {Q_COIL:g} at {F0_HZ / 1e9:g} GHz",
        f"* primary {primary['d_out_um']:.1f} um outside, secondary {secondary['d_out_um']:.1f} um outside",
        f"* k = {K_WINDINGS:g} from the primary to the whole secondary, {K_HALVES:g} between the secondary's halves",
        f"* into the CB pairs ({Z_LOAD_DIFF.real:.1f} {Z_LOAD_DIFF.imag:+.2f}j ohm): loss {-10 * math.log10(gain):.3f} dB "
        f"against the {bound_db():.3f} dB bound, S11 {s11_db(z0):.1f} dB at {F0_HZ / 1e9:g} GHz, "
        f"worst {max(band):.1f} dB over {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz",
        " ".join([f".param balun_l1={primary['l']:.6e}", f"balun_rs1={primary['rs']:.6e}",
                  f"balun_cs1={primary['cs']:.6e}", f"balun_cox1={primary['cox']:.6e}",
                  f"balun_rsub1={primary['rsub']:.6e}"]),
        " ".join([f".param balun_l2h={half_inductance(secondary['l']):.6e}", f"balun_rs2h={secondary['rs'] / 2:.6e}",
                  f"balun_cs2h={2 * secondary['cs']:.6e}", f"balun_cox2={secondary['cox']:.6e}",
                  f"balun_rsub2={secondary['rsub']:.6e}"]),
        f".param balun_k={k_half:.6f} balun_khalves={K_HALVES:.6f} balun_cpw={network.c_pw:.6e}",
        f"* matching MIMs: C_m {c_m * 1e15:.1f} fF in series at rfin, C_s {c_s * 1e15:.1f} fF across the secondary",
        f".param mixer_cm_side={mim_side_um(c_m) * 1e-6:.4e} mixer_cs_side={mim_side_um(c_s) * 1e-6:.4e}",
    ]
    return "\n".join(lines) + "\n", gain, z0, band


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    l1, l2, c_m, c_s = design()
    text, gain, z0, band = parameter_text(l1, l2, c_m, c_s)
    args.output.write_text(text)
    print(f"L1 = {l1 * 1e9:.3f} nH, L2 = {l2 * 1e9:.3f} nH, C_m = {c_m * 1e15:.1f} fF, C_s = {c_s * 1e15:.1f} fF",
          file=sys.stderr)
    print(f"loss = {-10 * math.log10(gain):.3f} dB (bound {bound_db():.3f} dB), z_in = {z0.real:.2f} {z0.imag:+.2f}j ohm, "
          f"worst S11 in band = {max(band):.1f} dB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

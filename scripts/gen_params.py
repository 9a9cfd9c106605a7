#!/usr/bin/env python3
"""Writes the coil and emitter-inductance parameter file from design/amrova.toml."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12

# TopMetal2 coil stack
EPS_OX = 4.1
T_OX_UM = 9.5
T_UNDERPASS_UM = 2.8
G_SUB_S_PER_UM2 = 1.0e-7
SMALLEST_COIL_PH = 20.0
TC_TOPMETAL2 = 3.8e-3

# kit ESD diodes (diodevdd_2kv, diodevss_2kv): junction area in its unit, cj0 per unit, vj, m
DIODE_VDD = {"area": 35.0, "cj0": 8.716e-16, "vj": 0.6621, "m": 0.3294}
DIODE_VSS = {"area": 35.0, "cj0": 9.42e-16, "vj": 0.6684, "m": 0.3012}

# kit rhigh: sheet, width loss and each end's resistance times width
RHIGH_SHEET_OHM = 1360.0
RHIGH_DW_UM = 0.04
RHIGH_END_OHM_UM = 80.0


class BudgetError(Exception):
    pass


def bar_inductance(length_um, width_um, thickness_um):
    """Partial self-inductance of a flat rectangular bar, in henries."""
    l = length_um * 1e-6
    wt = (width_um + thickness_um) * 1e-6
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / wt) + 0.5 + 0.2235 * wt / l)


def wheeler_inductance(turns, d_out_um, d_in_um):
    """Modified Wheeler formula for a square spiral, in henries."""
    d_avg = (d_out_um + d_in_um) / 2 * 1e-6
    fill = (d_out_um - d_in_um) / (d_out_um + d_in_um)
    return 2.34 * MU0 * turns**2 * d_avg / (1 + 2.75 * fill)


def spiral_geometry(l_henry, turns, width_um, space_um):
    """Inner and outer size of a square spiral of the given inductance, by bisection on the inner size."""
    ring = 2 * turns * width_um + 2 * (turns - 1) * space_um
    low, high = 0.0, 2000.0
    if wheeler_inductance(turns, ring + high, high) < l_henry:
        raise BudgetError(f"no square spiral of {turns} turns reaches {l_henry * 1e9:.3f} nH")
    if wheeler_inductance(turns, ring + low, low) > l_henry:
        raise BudgetError(f"{l_henry * 1e12:.1f} pH is below a {turns}-turn spiral of this width")
    for _ in range(200):
        middle = (low + high) / 2
        if wheeler_inductance(turns, ring + middle, middle) > l_henry:
            high = middle
        else:
            low = middle
    d_in = (low + high) / 2
    return d_in, d_in + ring


def coil_quality(f_hz, l, rs, cs, cox, rsub):
    """Q = -Im(Y11)/Re(Y11) of the lumped coil with its far end grounded."""
    y = coil_admittance(f_hz, l, rs, cs, cox, rsub)
    return -y.imag / y.real


def coil_values(l_henry, turns, width_um, space_um, f_hz, q_target):
    """Lumped model of one coil: parasitics from its geometry, rs solved for the Q target at 27 C."""
    d_in, d_out = spiral_geometry(l_henry, turns, width_um, space_um)
    length_um = 4 * turns * (d_out + d_in) / 2
    area_um2 = length_um * width_um
    cox = EPS0 * EPS_OX * area_um2 * 1e-12 / (T_OX_UM * 1e-6) / 2
    cs = EPS0 * EPS_OX * turns * (width_um * 1e-6) ** 2 / (T_UNDERPASS_UM * 1e-6)
    rsub = 2 / (G_SUB_S_PER_UM2 * area_um2)
    if coil_quality(f_hz, l_henry, 1e-9, cs, cox, rsub) <= q_target:
        raise BudgetError(f"the parasitics of a {l_henry * 1e9:.3f} nH coil alone hold Q below {q_target}")
    low, high = 1e-9, 2 * math.pi * f_hz * l_henry
    for _ in range(200):
        middle = (low + high) / 2
        if coil_quality(f_hz, l_henry, middle, cs, cox, rsub) > q_target:
            low = middle
        else:
            high = middle
    return {"l": l_henry, "rs": (low + high) / 2, "cs": cs, "cox": cox, "rsub": rsub, "d_out_um": d_out, "d_in_um": d_in}


def le_target(match, lb_henry, r_core=None):
    """Le from Re(Zin) = gm Le / C_be + w Le / Q + R(Lb) + rb + re = R_core at resonance.

    With Lb + Le resonating C_be alone, gm / C_be is the gm w^2 (Lb + Le) of the usual form.
    """
    w = 2 * math.pi * match["f0_ghz"] * 1e9
    q = match["q_coil"]
    r_core = match["r_target_ohm"] if r_core is None else r_core
    rest = r_core - w * lb_henry / q - match["rb_re_ohm"]
    if rest <= 0:
        raise BudgetError("the losses of Lb and Q1 alone exceed the input's target resistance")
    return rest / (match["gm_s"] / (match["cbe_pF"] * 1e-12) + w / q)


def plate_capacitance(side_um, height_um, thickness_um):
    """Square plate over the substrate: the parallel plate plus Sakurai's edge term on its perimeter."""
    eps = EPS0 * EPS_OX
    plate = eps * (side_um * 1e-6) ** 2 / (height_um * 1e-6)
    edge_per_m = eps * 2.80 / 2 * (thickness_um / height_um) ** 0.222
    return plate + edge_per_m * 4 * side_um * 1e-6


def junction_capacitance(diode, reverse_v):
    return diode["area"] * diode["cj0"] / (1 + reverse_v / diode["vj"]) ** diode["m"]


def pad_values(pad, vdd):
    """One RF pad at 0 V DC: the plate over the substrate's resistance to vss, diodevdd reverse
    biased by the supply, diodevss at zero, and the DC-level resistor."""
    c_plate = plate_capacitance(pad["side_um"], T_OX_UM, pad["thickness_um"])
    # the substrate under the plate, with the coils' sheet conductance; the pad is not shielded
    r_sub = 1 / (G_SUB_S_PER_UM2 * pad["side_um"] ** 2)
    c_junction = junction_capacitance(DIODE_VDD, vdd) + junction_capacitance(DIODE_VSS, 0.0)
    width = pad["rdc_width_um"]
    squares = (pad["rdc_ohm"] - 2 * RHIGH_END_OHM_UM / width) / RHIGH_SHEET_OHM
    if squares <= 0:
        raise BudgetError(f"an rhigh {width} um wide cannot be as low as {pad['rdc_ohm']} ohm")
    return {"c_plate": c_plate, "r_sub": r_sub, "c_junction": c_junction, "c": c_plate + c_junction,
            "r": pad["rdc_ohm"], "rdc_l_um": squares * (width - RHIGH_DW_UM), "rdc_w_um": width}


def pad_admittance(pad, f_hz):
    """The pad's shunt to vss: the DC-level resistor, the diodes' junctions, and the plate in
    series with the substrate."""
    w = 2 * math.pi * f_hz
    return 1 / pad["r"] + 1j * w * pad["c_junction"] + 1 / (pad["r_sub"] + 1 / (1j * w * pad["c_plate"]))


def core_impedance(r_target, y_shunt):
    """Z that the core must show so that it, beside the pad's shunt admittance, is r_target."""
    return 1 / (1 / r_target - y_shunt)


def coil_admittance(f_hz, l, rs, cs, cox, rsub):
    w = 2 * math.pi * f_hz
    return 1 / complex(rs, w * l) + complex(0, w * cs) + 1 / complex(rsub, -1 / (w * cox))


def load_resistance(load):
    """R_L of rppd: body from the sheet resistance plus the kit model's two end resistances."""
    body = load["sheet_ohm_sq"] * load["length_um"] / load["width_um"]
    return body + 2 * load["end_ohm_um"] / load["width_um"]


def return_share(r_load, r_coil, r_port):
    """Share of Q1's signal current that leaves through the 50 ohm port and so crosses the return.

    The collector current splits between the collector load (R_L beside the Lc tank's parallel
    resistance at resonance), which closes locally, and the output port, which returns through vss.
    """
    r_collector = 1 / (1 / r_load + 1 / r_coil)
    return r_collector / (r_collector + r_port)


def strap_bars(table):
    bars = table.get("bar")
    if not bars:
        raise BudgetError("the strap table holds no bar")
    for bar in bars:
        for key in ("length_um", "width_um", "thickness_um"):
            if not isinstance(bar.get(key), (int, float)) or bar[key] <= 0:
                raise BudgetError(f"strap bar without a positive {key}")
    return bars


def equal_paths(table, spread=0.10):
    """The measured strap's paths from e1 to Q1's emitter stacks, largest against smallest, in length and inductance."""
    paths = table.get("path")
    if not paths:
        raise BudgetError("the strap table holds no path from e1 to Q1's emitter stacks")
    for key in ("length_um", "inductance_ph"):
        values = [path.get(key) for path in paths]
        if not all(isinstance(value, (int, float)) and value > 0 for value in values):
            raise BudgetError(f"strap path without a positive {key}")
        if max(values) > (1 + spread) * min(values):
            raise BudgetError(f"the {len(values)} strap paths from e1 to Q1 differ by {(max(values) / min(values) - 1) * 100:.1f} % "
                              f"in {key} ({min(values):g} to {max(values):g}), over {spread * 100:g} %")


def budget(design, strap_table=None):
    match = design["match"]
    f_hz = match["f0_ghz"] * 1e9
    q = match["q_coil"]
    coils = design["coil"]
    pad = pad_values(design["pad"], design["pad"]["vdd_v"])
    z_core = core_impedance(match["r_target_ohm"], pad_admittance(pad, f_hz))
    lb = coils["lb"]["l_nh"] * 1e-9 + z_core.imag / (2 * math.pi * f_hz)
    target = le_target(match, lb, z_core.real)

    # perpendicular bars have no mutual partial inductance
    bars = strap_bars(strap_table) if strap_table is not None else [design["strap"]]
    if strap_table is not None:
        equal_paths(strap_table)
    strap = sum(bar_inductance(bar["length_um"], bar["width_um"], bar["thickness_um"]) for bar in bars)
    ground = bar_inductance(design["return"]["length_um"], design["return"]["width_um"], design["return"]["thickness_um"])
    wire = strap + ground
    if wire > target / 2:
        raise BudgetError(f"L_wire {wire * 1e12:.1f} pH exceeds half of Le_target {target * 1e12:.1f} pH")

    lc = coils["lc"]
    lc_values = coil_values(lc["l_nh"] * 1e-9, lc["turns"], lc["width_um"], lc["space_um"], f_hz, q)
    r_lc = 1 / coil_admittance(f_hz, lc_values["l"], lc_values["rs"], lc_values["cs"], lc_values["cox"], lc_values["rsub"]).real
    r_load = load_resistance(design["load"])
    share = return_share(r_load, r_lc, design["load"]["port_ohm"])

    coil = target - strap - share * ground
    if coil * 1e12 < SMALLEST_COIL_PH:
        raise BudgetError(f"L_coil {coil * 1e12:.1f} pH is below the smallest coil the lumped model covers ({SMALLEST_COIL_PH} pH)")
    values = {"le_target": target, "l_strap": strap, "l_return": ground, "l_wire": wire, "l_coil": coil,
              "r_load": r_load, "r_lc": r_lc, "r_port": design["load"]["port_ohm"], "return_share": share, "strap_bars": bars,
              "pad": pad, "z_core": z_core}
    for name, entry in coils.items():
        l = coil if name == "le" else lb if name == "lb" else entry["l_nh"] * 1e-9
        values[name] = coil_values(l, entry["turns"], entry["width_um"], entry["space_um"], f_hz, q)
    return values


def parameter_text(values, source, strap_source):
    lines = [f"* generated by scripts/gen_params.py from {source}; edit that file, not this one",
             f"* strap: {strap_source}; return: the planned bar of {source}",
             f"* return share {values['return_share']:.4f}: R_L {values['r_load']:.2f} ohm beside Lc's "
             f"{values['r_lc']:.1f} ohm against the {values['r_port']:g} ohm port",
             f".param le_target={values['le_target']:.6e} l_strap={values['l_strap']:.6e} "
             f"l_return={values['l_return']:.6e} l_wire={values['l_wire']:.6e} l_coil={values['l_coil']:.6e}",
             f"* pad: plate {values['pad']['c_plate'] * 1e15:.1f} fF over {values['pad']['r_sub']:.0f} ohm of substrate, "
             f"diodes {values['pad']['c_junction'] * 1e15:.1f} fF; the core matches to "
             f"{values['z_core'].real:.2f} {values['z_core'].imag:+.2f}j ohm",
             f".param pad_c={values['pad']['c_plate']:.6e} pad_rsub={values['pad']['r_sub']:.6e} "
             f"pad_cj={values['pad']['c_junction']:.6e} "
             f"pad_r={values['pad']['r']:.6e} pad_rdc_w={values['pad']['rdc_w_um'] * 1e-6:.6e} "
             f"pad_rdc_l={values['pad']['rdc_l_um'] * 1e-6:.6e}"]
    for name in ("lb", "lc", "le"):
        coil = values[name]
        lines.append(f"* {name}: square spiral {coil['d_out_um']:.1f} um outside, {coil['d_in_um']:.1f} um inside")
        lines.append(" ".join([f".param {name}_l={coil['l']:.6e}", f"{name}_rs={coil['rs']:.6e}", f"{name}_cs={coil['cs']:.6e}",
                               f"{name}_cox={coil['cox']:.6e}", f"{name}_rsub={coil['rsub']:.6e}"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--strap", type=Path, help="strap measured from the drawn core (scripts/strap_inductance.py)")
    args = parser.parse_args(argv)
    try:
        strap_table = None
        strap_source = f"the planned bar of {args.design.as_posix()}"
        if args.strap is not None:
            try:
                strap_table = tomllib.loads(args.strap.read_text())
            except (OSError, tomllib.TOMLDecodeError) as error:
                raise BudgetError(f"cannot read the measured strap: {error}") from error
            strap_source = f"measured from the drawn core, {args.strap.as_posix()}"
        design = tomllib.loads(args.design.read_text())
        values = budget(design, strap_table)
    except BudgetError as error:
        print(f"gen_params: {error}", file=sys.stderr)
        return 1
    args.output.write_text(parameter_text(values, args.design.as_posix(), strap_source))
    print(f"strap: {strap_source}", file=sys.stderr)
    for key in ("le_target", "l_strap", "l_return", "l_coil"):
        print(f"{key} = {values[key] * 1e12:.2f} pH", file=sys.stderr)
    y_pad = pad_admittance(values["pad"], design["match"]["f0_ghz"] * 1e9)
    print(f"pad at f0 = {1 / y_pad.real:.0f} ohm beside {y_pad.imag / (2 * math.pi * design['match']['f0_ghz'] * 1e9) * 1e15:.1f} fF, lb = {values['lb']['l'] * 1e9:.4f} nH, "
          f"z_core = {values['z_core'].real:.2f} {values['z_core'].imag:+.2f}j ohm", file=sys.stderr)
    print(f"r_load = {values['r_load']:.2f} ohm, r_lc = {values['r_lc']:.1f} ohm, return_share = {values['return_share']:.4f}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

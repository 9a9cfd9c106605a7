import os
import re
import sys
from pathlib import Path

from amrova import le_error, names, netlist
from amrova.errors import MeasureError
from amrova.model import read_params
from amrova.ngspice import bench_folder, bench_main, run, values
from amrova.noise import nf_db
from amrova.sp import db_at, load_sparams, max_db_over

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "spice" / "amrova_params.sp"
LE_COIL = re.compile(r"^(xle\s.*\sl=)\{le_l\}", re.I | re.M)
SCALED = r"\1{le_l*(1+le_error_pct/100)}"
PROBE = "@l.xdut.xle.lcoil[inductance]"

SP_DUT = ["vcc vcc 0 dc {vdd}",
          "v1 p1 0 dc 0 ac 1 portnum 1 z0 50",
          "v2 p2 0 dc 0 ac 1 portnum 2 z0 50",
          "xdut p1 p2 vcc 0 amrova"]
NOISE_DUT = ["vcc vcc 0 dc {vdd}",
             "vsrc vin 0 dc 0 ac 1",
             "rsrc vin rfin 50 noisy=0",
             "xdut rfin rfout vcc 0 amrova",
             "rload rfout 0 50 noisy=0"]


def top_with_error():
    """The IP's SPICE level with the Le coil's inductance scaled by (1 + le_error_pct/100)."""
    given = netlist.Netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    text = netlist.ip_text(ROOT / "spice" / "amrova.sp", given)
    text, count = LE_COIL.subn(SCALED, text)
    if count != 1:
        raise MeasureError(f"found {count} Le coil instances typed l={{le_l}} in the IP, one expected")
    return text


def deck(title, top, dut, analysis, errors):
    """One run per error, unrolled: each .noise adds two plots, so the spectrum's name is counted."""
    lines = [f"* {title}",
             f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}",
             f".include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}",
             ".options sparse",
             ".param le_error_pct=0",
             top, *dut,
             ".control"]
    for number, error in enumerate(errors):
        lines += [f"alterparam le_error_pct = {error}",
                  "reset",
                  f"let coil = {PROBE}",
                  f'echo "coil {error} $&coil"',
                  *analysis(number, error)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sp_deck(top, errors):
    def analysis(number, error):
        return [f"sp lin 16 {names.BAND_HZ[0]:g} {names.BAND_HZ[1]:g}",
                f"write le_sp_{error}.raw"]
    return deck("amrova match against the Le coil's error", top, SP_DUT, analysis, errors)


def noise_deck(top, errors):
    def analysis(number, error):
        return [f"noise v(rfout) vsrc lin 3 {names.F0_HZ - 10e6:g} {names.F0_HZ + 10e6:g}",
                f"setplot noise{2 * number + 1}",
                f"write le_noise_{error}.raw"]
    return deck("amrova noise figure against the Le coil's error", top, NOISE_DUT, analysis, errors)


def coil_values(log, errors, nominal):
    """The coil's inductance as simulated at each error, checked against the intended value."""
    found = values(log, "coil")
    out = {}
    for error in errors:
        simulated = found.get(f"{error}")
        if not simulated:
            raise MeasureError(f"the log holds no coil value at {error} %")
        wanted = nominal * (1 + error / 100)
        if abs(simulated[0] - wanted) > 1e-4 * nominal:
            raise MeasureError(f"Le coil simulated at {simulated[0]:.4g} H for {error} %, {wanted:.4g} H intended")
        out[error] = simulated[0]
    return out


def main():
    folder = bench_folder()
    params = read_params(PARAMS)
    # the wiring as the parameter generator counts it: the strap and the return's share
    wire = params["le_target"] - params["l_coil"]
    errors = names.LE_ERRORS_PCT
    top = top_with_error()

    sp_log = run(sp_deck(top, errors), folder / "sp", "le_sp")
    noise_log = run(noise_deck(top, errors), folder / "noise", "le_noise")
    coils = coil_values(sp_log, errors, params["le_l"])
    if coil_values(noise_log, errors, params["le_l"]) != coils:
        raise MeasureError("the sp and noise decks simulated different coils")

    rows = []
    for error in errors:
        f, s = load_sparams(folder / "sp" / f"le_sp_{error}.raw")
        row = {"le_error_pct": error,
               "le_coil_ph": coils[error] * 1e12,
               "le_total_ph": (coils[error] + wire) * 1e12,
               "s11_max_db": max_db_over(f, s[:, 0, 0], *names.BAND_HZ, f"S11 at {error} %"),
               "s21_db": db_at(f, s[:, 1, 0], names.F0_HZ, f"S21 at {error} %"),
               "nf_db": nf_db(folder / "noise" / f"le_noise_{error}.raw")}
        print(f"le_error: {error:+d} %, coil {row['le_coil_ph']:.2f} pH, Le {row['le_total_ph']:.2f} pH, "
              f"S11 {row['s11_max_db']:.3f} dB, S21 {row['s21_db']:.3f} dB, NF {row['nf_db']:.3f} dB",
              file=sys.stderr)
        rows.append(row)
    le_error.write_csv(folder / names.LE_ERROR_CSV, rows)

    table = le_error.read_csv(folder / names.LE_ERROR_CSV)
    match = le_error.match_range(table["le_error_pct"], table["s11_max_db"], names.S11_LIMIT_DB)
    for end, value, held in (("low", match.low, match.low_open), ("high", match.high, match.high_open)):
        if held:
            print(f"le_error: S11 holds {names.S11_LIMIT_DB} dB to the sweep's {end} end, {value:+.0f} %",
                  file=sys.stderr)
    print(f"s11_worst_db = {max(table['s11_max_db']):.4f}")
    print(f"nf_worst_db = {max(table['nf_db']):.4f}")
    print(f"match_low_pct = {match.low:.2f}")
    print(f"match_high_pct = {match.high:.2f}")


if __name__ == "__main__":
    bench_main("le_error", main)

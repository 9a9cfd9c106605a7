import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# bench-only breaks: (subckt, instance, pin index, the node that drives it)
BREAKS = {"helper": ("bias_mirror", "xqh", 2, "iref"), "ptat": ("ptat_bias", "xmpa", 2, "pg")}
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def subckt(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.I | re.M | re.S)
    if not found:
        fail(f"no subcircuit {name} in the netlist")
    return found[0]


def broken(text, loop):
    cell, instance, pin, driver = BREAKS[loop]
    body = subckt(text, cell)
    lines = body.split("\n")
    hits = [n for n, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance]
    if len(hits) != 1:
        fail(f"{instance} not found once in {cell}")
    words = lines[hits[0]].split()
    if words[pin] != driver:
        fail(f"{instance} pin {pin} is on {words[pin]}, not {driver}")
    words[pin] = "loop_y"
    lines[hits[0]] = " ".join(words)
    ports = lines[0].split()[2:]
    added = ["loop_y"] + ([driver] if driver not in ports else [])
    lines[0] = " ".join([".subckt", f"{cell}_{loop}", *ports, *added])
    return "\n".join(lines), ["ly"] + (["lx"] if driver not in ports else []), "lx" if driver not in ports else driver


def deck(loop, nodes, driver, folder):
    mirror = f"{' '.join(nodes)} bias_mirror_{loop}" if loop == "helper" else "bias_mirror"
    ptat = f"{' '.join(nodes)} ptat_bias_{loop}" if loop == "ptat" else "ptat_bias"
    return f"""* {loop} loop gain, Tian's double injection
.include {Path(os.environ['SIGNOFF_HEADER']).resolve()}
.include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}
.include {folder}/broken.spice
vdd vcc 0 dc {os.environ['SIGNOFF_VDD']}
xb iref vcas vl vcc 0 {ptat}
xm iref b1 vcc 0 {mirror}
xs rfin lb1 b1 e1 c2 vl rfout vcas vcc 0 lna_stage
* source, load, coils and emitter strap as in the IP
.include {ROOT / 'spice' / 'coil.sp'}
.include {ROOT / 'spice' / 'amrova_params.sp'}
rsrc rfin 0 50
rload rfout 0 50
xlb lb1 b1 0 coil l={{lb_l}} rs={{lb_rs}} cs={{lb_cs}} cox={{lb_cox}} rsub={{lb_rsub}}
xlc vl c2 0 coil l={{lc_l}} rs={{lc_rs}} cs={{lc_cs}} cox={{lc_cox}} rsub={{lc_rsub}}
lstrap e1 e1c {{l_strap}}
xle e1c 0 0 coil l={{le_l}} rs={{le_rs}} cs={{le_cs}} cox={{le_cox}} rsub={{le_rsub}}
* probe: {driver} drives, ly is the input that it drove
vi {driver} ly dc 0 ac 1
ii 0 {driver} dc 0 ac 0
.control
set num_threads=1
op
let ie = lstrap#branch
echo "q1_ma $&ie"
ac dec 40 1 100g
let v1 = v({driver})
let i1 = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 40 1 100g
let v2 = v({driver})
let i2 = i(vi)
wrdata {folder}/{loop}.txt ac1.v1 ac1.i1 v2 i2
.endc
.end
"""


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    subckt(text, "lna_stage")
    results = {}
    for loop in BREAKS:
        body, nodes, driver = broken(text, loop)
        work = folder / loop
        work.mkdir(exist_ok=True)
        # the probe nodes are the subcircuit's two new ports
        (work / "broken.spice").write_text(body + "\n")
        (work / "loop.sp").write_text(deck(loop, nodes, driver, work))
        data = work / f"{loop}.txt"
        data.unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=work, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (work / "loop.log").write_text(log)
        if done.returncode or ERROR.search(log) or not data.exists():
            fail(f"the {loop} simulation failed, see {work / 'loop.log'}")
        current = re.search(r"^q1_ma (\S+)", log, re.M)
        if not current or not float(current[1]) > 1e-3:
            fail(f"the {loop} operating point has the bias dead (Q1 {current and current[1]} A)")
        columns = np.loadtxt(data, ndmin=2)
        if columns.shape[1] != 12 or len(columns) < 100:
            fail(f"{data} is not the expected table")
        freq = columns[:, 0]
        v1, i1, v2, i2 = (columns[:, 1 + 3 * k] + 1j * columns[:, 2 + 3 * k] for k in range(4))
        loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
        if not np.all(np.isfinite(loop_gain)):
            fail(f"the {loop} loop gain is not finite")
        results[loop] = (freq, loop_gain)

    freq, gain = results["helper"]
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        fail("the helper loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        fail("the helper loop gain never falls below 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # a negative low-frequency gain (self-heating of Qref when hot) is read as -180 deg
    phase -= 360 * np.ceil((phase[0] - 90) / 360)
    ratio = np.log(magnitude[k - 1]) / np.log(magnitude[k - 1] / magnitude[k])
    crossing = phase[k - 1] + ratio * (phase[k] - phase[k - 1])
    margin = 180 + crossing
    peak = 20 * np.log10(np.max(np.abs(results["ptat"][1])))
    print(f"helper_pm_deg = {margin:.2f}")
    print(f"ptat_peak_db = {peak:.2f}")


main()

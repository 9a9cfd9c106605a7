"""Batch ngspice runs of the command benches, one thread, the kit's start-up file beside the deck."""

import os
import re
import subprocess
import sys
from pathlib import Path

from amrova.errors import MeasureError

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
                   r"unknown (subckt|model|parameter)", re.I | re.M)
KIT_INIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")
RUN_LIMIT_S = 1800


def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_INIT).exists():
        raise MeasureError("the kit's .spiceinit is not found under $PDK_ROOT")
    text = (Path(root) / KIT_INIT).read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + text)


def run(deck, folder, name):
    """Runs the deck text in folder; returns the log, or raises on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=env, timeout=RUN_LIMIT_S)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or ERROR.search(log):
        found = ERROR.search(log)
        raise MeasureError(f"ngspice failed on {folder / name}.sp ({found[0].strip() if found else done.returncode}),"
                           f" see {name}.log")
    return log


def values(log, key):
    """Lines 'key name value ...' echoed by a deck, as {name: [floats]}."""
    out = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == key:
            try:
                out[words[1]] = [float(w) for w in words[2:]]
            except ValueError:
                raise MeasureError(f"garbled line in the log: {line}") from None
    return out


def bench_folder():
    """A command bench's run folder, once signoff has set the corner's header and netlist."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise MeasureError(f"{key} is not set")
    return Path(os.environ["SIGNOFF_DIR"]).resolve()


def bench_main(name, main):
    """Runs a command bench; a measurement error is printed and ends it with status 1."""
    try:
        main()
    except MeasureError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)

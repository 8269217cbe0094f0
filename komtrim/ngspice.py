"""Batch ngspice runs and the 'name = value' lines that they print."""

import math
import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.I)
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|transient op", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or printed less than was asked for."""


def check(label, code, log):
    """The log of a finished run, or SimulationError if ngspice exited non-zero or logged a failure."""
    if code != 0:
        raise SimulationError(f"{label}: ngspice exited {code}, see {log}")
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"{label}: '{line.strip()}' in {log}")
    return text


def run(deck, folder, name, wanted, minutes=20):
    """Run a deck in a folder and return the values printed under the wanted names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    text = check(path, done.returncode, log)
    values = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    missing = [key for key in wanted if key not in values]
    if missing:
        raise SimulationError(f"{path}: no value for {', '.join(missing)} in {log}")
    bad = [key for key in wanted if not math.isfinite(values[key])]
    if bad:
        raise SimulationError(f"{path}: {', '.join(bad)} not finite in {log}")
    return {key: values[key] for key in wanted}


def signoff_environment():
    """Header text, netlist path, run folder, temperature and supply that signoff gives a command bench."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return (header, os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))

#!/usr/bin/env python3
"""Sensitivity of the output common mode to the mismatch of each device, at code 128.

Usage: tools/vocm_sensitivity.py RUN_FOLDER WORK_FOLDER [--jobs N] [--step V] [--only PATTERN] [--reuse]

RUN_FOLDER is the tt run of `signoff sim signoff/komtrim.toml highop --corner tt --schematic`
(for example /tmp/highop/spec/highop/tt), whose run.sp and cells.spice are reused. The delvto of
every MOS of komtrim_tia, of the VCM op-amp and of komtrim_bias is stepped on its own from an
operating point, and so is a source in series with every resistor of the tap string and of
komtrim_vcmref. The change of Voc is scaled by the device's sigma from the kit's mismatch terms.
Prints one line per device and the sum of each group.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from komtrim import ngspice  # noqa: E402

# kit mismatch terms (V um, or relative um), continuous/models_global.spice
VTH_TERM = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 1.089e-2,
    "nfet_03v3_nvt": 6.0e-3,
}
RES_BODY_TERM = 2.06e-2
RES_HEAD_TERM = 6.3e-2
RES_SHEET = 325.0
RES_HEAD_SHEET = 345.8312

# cells whose devices are stepped, with the instance path of each
CELLS = {"komtrim_tia": "xdut.xtia", "komtrim_opamp_vcm": "xdut.xopc", "komtrim_bias": "xdut.xbias",
         "komtrim_vcmref": "xdut.xvcm"}

GROUPS = (
    ("integrator pair MCA, MCB", r"tia\.(mca|mcb)$"),
    ("integrator mirror MCD, MCM", r"tia\.(mcd|mcm)$"),
    ("integrator bias MT4, MNB, MNT", r"tia\.(mt4|mnb|mnt)$"),
    ("VCM op-amp input pair", r"opamp_vcm\.(m1|m2)$"),
    ("VCM op-amp loads", r"opamp_vcm\.(m3|m4)$"),
    ("VCM op-amp, other", r"opamp_vcm\."),
    ("vcmref string", r"vcmref\."),
    ("tap string RT1 to RT8", r"tia\.rt\d$"),
    ("sense and reference strings", r"tia\.(msp|msn|mr)"),
    ("diode and loads MD, ML1, ML2", r"tia\.(md|ml1|ml2)$"),
    ("input pair and replica", r"tia\.(m1|m2|m3a|m3b)$"),
    ("tails MPB, MT1 to MT3", r"tia\.(mpb|mt\d)$"),
    ("output stage", r"tia\.(mp\d|mn\d)$"),
    ("detector and cm load", r"tia\.(mh|mx|mnh)"),
    ("bias block", r"bias\."),
)

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet_\w+)\s+(.*)$", re.I)
RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_high_po_(\w+)\s+(.*)$", re.I)


def value(params, name, default=1.0):
    """A number or a quoted product such as '32*3' from an instance's parameters."""
    match = re.search(rf"(?:^|\s){name}=('[-+0-9.eE*/ ]+'|[-+0-9.eE]+)(?=\s|$)", params, re.I)
    if not match:
        return default
    return math.prod(float(factor) for factor in match[1].strip("'").split("*"))


def mos_sigma(model, params):
    """Sigma of the threshold in V, with the geometry factors that the kit puts on the term."""
    w, l, mult = value(params, "w"), value(params, "l"), value(params, "mult")
    sigma = VTH_TERM[model] / math.sqrt(w * l * mult)
    if model == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    if model == "nfet_03v3_nvt":
        sigma *= 1.37 * (0.026 * 10 / w + 0.974)
    return sigma


def res_sigma(kind, params):
    """Relative sigma of a high_po resistor, body and head."""
    w = {"1p41": 1.41, "0p35": 0.35, "0p69": 0.69, "2p85": 2.85, "5p73": 5.73}[kind.lower()]
    l, mult = value(params, "l"), value(params, "mult")
    weff = w - 0.001
    body = RES_SHEET * (l + 0.247) / weff
    head = RES_HEAD_SHEET / (weff + 0.1558)
    spread = math.hypot(body * RES_BODY_TERM / math.sqrt(w * l * mult), head * RES_HEAD_TERM / math.sqrt(w * mult))
    return spread / (body + head), (body + head) / mult


def instrument(text, scale):
    """The cells with series sources, and the list of (cell, device, source, kind, sigma, resistance)."""
    devices, out, cell = [], [], None
    lines = text.splitlines()

    # the VCM op-amp becomes a cell of its own, with its scale written into the sizes
    opamp = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt komtrim_opamp "))
    end = next(i for i in range(opamp, len(lines)) if lines[i].lower().startswith(".ends"))
    copy = [re.sub(r"\s+scale=\S+", "", lines[opamp]).replace("komtrim_opamp", "komtrim_opamp_vcm", 1),
            *(re.sub(r"\bscale\b", scale, line) for line in lines[opamp + 1:end]), ".ends komtrim_opamp_vcm"]

    for line in lines + copy:
        if line.lower().startswith(".subckt"):
            cell = line.split()[1].lower()
        elif line.lower().startswith(".ends"):
            cell = None
        if cell not in CELLS or not line.upper().startswith("X"):
            out.append(line)
            continue
        name = line.split()[0][1:].lower()
        if match := MOS.match(line):
            model, params = match[6], match[7]
            out.append(line)
            devices.append((cell, name, f"x{name}.msky130_fd_pr__{model}", "mos", mos_sigma(model, params), 0))
        elif (match := RES.match(line)) and (cell != "komtrim_tia" or name.startswith("rt")):
            device, end_a, end_b, body, kind, params = match.groups()
            node = f"r_{name}"
            out.append(f"{device} {end_a} {node} {body} sky130_fd_pr__res_high_po_{kind} {params}")
            out.append(f"vm_{name} {node} {end_b} dc 0")
            devices.append((cell, name, f"vm_{name}", "res", *res_sigma(kind, params)))
        else:
            out.append(line)
    return "\n".join(out) + "\n", devices


def vcm_scale(run_text):
    match = re.search(r"^xopc .* komtrim_opamp(?:[ \t]+scale=(\S+))?[ \t]*$", run_text, re.M | re.I)
    return match[1] or "1"


def deck(run_text, sources, step):
    """The bench deck with its control block replaced by one operating point per source."""
    # [ \t] and not \s, so that the substitution keeps the line's end
    body = re.sub(r"^(xopc .* komtrim_opamp)(?:[ \t]+scale=\S+)?[ \t]*$", r"\1_vcm", run_text.split(".control")[0],
                  flags=re.M | re.I)
    tail = run_text.split(".endc", 1)[1]
    control = [".option reltol=1e-6", ".control", "op", "let voc = (v(OUTP) + v(OUTN))/2", 'echo "base = $&voc"']
    for path, source in sources:
        if source.startswith("vm_"):
            control += [f"let current = v.{path}.{source}#branch", f'echo "i_{path}.{source} = $&current"']
    for path, source in sources:
        key = f"{path}.{source}"
        if source.startswith("vm_"):
            step_on, step_off = [f"alter v.{key} dc={step}"], [f"alter v.{key} dc=0"]
        else:
            # the kit draws its threshold mismatch into delvto, so that is what is stepped
            step_on = [f"let shift = @m.{key}[delvto]", "set nominal = $&shift", f"let shift = shift + {step}",
                       f"alter @m.{key}[delvto] = $&shift"]
            step_off = [f"alter @m.{key}[delvto] = $nominal"]
        control += [*step_on, "op", "let voc = (v(OUTP) + v(OUTN))/2", f'echo "{key} = $&voc"', *step_off]
    return body + "\n".join(control) + "\n.endc" + tail


def run(folder, text, init, reuse=False):
    log = folder / "run.log"
    if not (reuse and log.is_file() and (folder / "run.sp").read_text() == text):
        (folder / "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(init), "OMP_NUM_THREADS": "1"})
        log.write_text(done.stdout + done.stderr)
        ngspice.check(str(folder), done.returncode, log)
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\S+) = ([-+0-9.eE]+)$", log.read_text(), re.M)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("work", type=Path)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--step", type=float, default=2e-3)
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run of the same decks")
    parser.add_argument("--only", help="step only the devices whose cell.device matches this pattern")
    args = parser.parse_args()

    run_text = (args.run / "run.sp").read_text()

    # signoff's start-up file (compatibility mode, one thread) sits in the spice folder of its run
    init = args.run.resolve().parents[2] / "spice"
    cells, devices = instrument((args.run / "cells.spice").read_text(), vcm_scale(run_text))
    if args.only:
        devices = [device for device in devices if re.search(args.only, f"{device[0][8:]}.{device[1]}")]
    args.work.mkdir(parents=True, exist_ok=True)
    (args.work / "cells.spice").write_text(cells)

    # each job takes a slice of the sources, so each pays the parse once
    chunks = [devices[index::args.jobs] for index in range(args.jobs)]
    texts = [deck(run_text, [(CELLS[cell], source) for cell, _, source, *_ in chunk], args.step) for chunk in chunks]
    for index in range(args.jobs):
        (args.work / f"part{index}").mkdir(exist_ok=True)
        (args.work / f"part{index}" / "cells.spice").write_text(cells)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda index: run(args.work / f"part{index}", texts[index], init, args.reuse), range(args.jobs)))
    found = {key: number for result in results for key, number in result.items()}

    rows = []
    for cell, name, source, kind, sigma, resistance in devices:
        key = f"{CELLS[cell]}.{source}"
        slope = (found[key] - found["base"]) / args.step
        if kind == "res":
            # a series source of I R delta stands for a relative change delta
            slope *= found[f"i_{key}"] * resistance
        group = next(label for label, pattern in GROUPS if re.search(pattern, f"{cell[8:]}.{name}"))
        rows.append((group, f"{cell[8:]}.{name}", kind, slope, sigma))

    total = math.sqrt(sum((slope * sigma) ** 2 for *_, slope, sigma in rows))
    print(f"{'device':36} {'dVoc/dx':>10} {'sigma x':>10} {'mV':>8}  (x is V of threshold or relative resistance)")
    for group, device, kind, slope, sigma in rows:
        print(f"{device:36} {slope:10.4g} {sigma:10.4g} {abs(slope * sigma) * 1e3:8.3f}")
    print()
    print(f"{'group':36} {'mV':>8} {'share':>7}")
    for label, _ in GROUPS:
        part = math.sqrt(sum((slope * sigma) ** 2 for group, _, _, slope, sigma in rows if group == label))
        print(f"{label:36} {part * 1e3:8.3f} {100 * part ** 2 / total ** 2:6.1f}%")
    print(f"{'total':36} {total * 1e3:8.3f}")
    print(f"base Voc {found['base']:.6f} V")


if __name__ == "__main__":
    main()

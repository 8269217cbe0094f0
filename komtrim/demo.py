"""The 256-code transfer and the full-scale step at the typical corner, with plain ngspice.

Prints the figures against the specification's limits and writes build/demo/transfer.png and
build/demo/step.png.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import post
from .measure import LSB_V, MeasurementError, transfer

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["opamp", "v2i", "vcmref", "bias", "csc", "swdrv", "otrim", "tia"]
INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

# figure, limit text, test
LIMITS = [
    ("span_v", "1.1714 to 1.2192 V", lambda v: 1.1714 <= v <= 1.2192),
    ("dnl_max_lsb", "<= 0.5 LSB", lambda v: v <= 0.5),
    ("inl_max_lsb", "<= 1 LSB", lambda v: v <= 1.0),
    ("vocm_min_v", ">= 0.875 V", lambda v: v >= 0.875),
    ("vocm_max_v", "<= 0.925 V", lambda v: v <= 0.925),
    ("offset_lsb", "reported", None),
    ("settle_ns", "<= 250 ns", lambda v: v <= 250),
    ("sum_dip_mv", "<= 100 mV", lambda v: v <= 100),
    ("early_mv", "<= 2.34 mV", lambda v: v <= 2.34375),
]


def header():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    lines = [f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt", ".temp 27",
             f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    lines += [f".include {ROOT}/build/xschem/komtrim_{leaf}.spice" for leaf in LEAVES]
    return lines


def run_bench(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    title, *body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    body = [re.sub(r"^\.include\s+(?![/$])(\S+)", lambda m: f".include {ROOT / 'benches' / m[1]}", line) for line in body]
    (folder / f"{name}.sp").write_text("\n".join([title, *header(), *body]))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"{name}: ngspice exited {done.returncode}, see {folder / (name + '.log')}")


def plot_transfer(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = post.read_table(folder / "dcsweep.txt")
    vod = post.column(table, "outp") - post.column(table, "outn")
    figures = transfer(vod)
    codes = np.arange(256)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=80, sharex=True)
    upper.plot(codes, vod, lw=1)
    upper.set_ylabel("Vod (V)")
    upper.grid(alpha=0.3)
    lower.plot(codes[1:], figures["dnl"], lw=1, label="DNL")
    lower.plot(codes, figures["inl"], lw=1, label="INL")
    lower.set_xlabel("code")
    lower.set_ylabel("LSB")
    lower.legend(loc="upper right")
    lower.grid(alpha=0.3)
    figure.suptitle("transfer, schematic, tt 27 C 1.8 V")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_step(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = post.read_table(folder / "step.txt")
    time = table[next(iter(table))]
    vod = post.column(table, "outp") - post.column(table, "outn")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=80)
    for (_, apply), axis in zip(post.STEPS, (upper, lower)):
        inside = (time >= apply - 50e-9) & (time <= apply + 500e-9)
        final = np.mean(vod[(time >= apply + 1.9e-6) & (time <= apply + 2e-6)])
        axis.plot((time[inside] - apply) * 1e9, (vod[inside] - final) / LSB_V, lw=1)
        axis.axhspan(-0.5, 0.5, color="green", alpha=0.2)
        axis.set_ylim(-8, 8)
        axis.set_ylabel("Vod error (LSB)")
        axis.grid(alpha=0.3)
    upper.set_title("full-scale step, schematic, tt 27 C 1.8 V: 0 to 255 (top), 255 to 0")
    lower.set_xlabel("time from the applying CLK edge (ns)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    folder = ROOT / "build" / "demo"
    figures = {}
    try:
        for name in ("dcsweep", "step"):
            run_bench(name, folder / name)
            figures |= getattr(post, name)(folder / name)
        plot_transfer(folder / "dcsweep", folder / "transfer.png")
        plot_step(folder / "step", folder / "step.png")
    except MeasurementError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<16} {'value':>10}  {'limit':<20} verdict")
    for name, limit, test in LIMITS:
        value = figures[name]
        verdict = "-" if test is None else ("met" if test(value) else "MISSED")
        print(f"{name:<16} {value:>10.4g}  {limit:<20} {verdict}")
    print(f"plots: {folder / 'transfer.png'}, {folder / 'step.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

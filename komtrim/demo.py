"""The 256-code transfer and the full-scale step at the typical corner, with plain ngspice.

Both benches run at once, one single-threaded ngspice each in its own folder. Every leaf is its
schematic, the core komtrim_tia included, whereas sign-off simulates the extracted core. Prints
the figures against the specification's limits and writes build/demo/transfer.png and
build/demo/step.png.
"""

import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import post
from .measure import LSB_V, MeasurementError, transfer
from .ngspice import SimulationError, check

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["opamp", "v2i", "vcmref", "bias", "csc", "swdrv", "otrim", "tia"]
INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

LIMIT_FILES = ["signoff/komtrim.limits.toml", "signoff/komtrim.toml"]
BENCHES = [("dcsweep", "256-code staircase"), ("step", "full-scale steps at 4 MHz")]
MINUTES = 20

VIEW = "schematic core"
VIEW_LINE = (f"view: {VIEW}, komtrim_tia from build/xschem/komtrim_tia.spice and every other leaf as its "
             "schematic (CI signs off the extracted core)")


def rows():
    """Rows of the sign-off tables that these two benches judge at the typical corner, nominal devices."""
    found = []
    for name in LIMIT_FILES:
        with open(ROOT / name, "rb") as text:
            table = tomllib.load(text)
        for row in table.get("spec", []):
            bench, figure = row["figure"].split(".", 1)
            if bench in dict(BENCHES) and "samples" not in row and "tt" in row.get("corners", ["tt"]):
                found.append((row["name"], figure, row.get("min"), row.get("max"), row.get("unit", ""),
                              row.get("stretch", False)))
    return found


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f">= {low:g} {unit}" if low is not None else f"<= {high:g} {unit}"


def header():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    lines = [f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt", ".temp 27",
             f".include {pdk}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    lines += [f".include {ROOT}/build/xschem/komtrim_{leaf}.spice" for leaf in LEAVES]
    return lines


def write_deck(name, folder):
    """The bench deck with the typical corner's header, its includes made absolute, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    title, *body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    body = [re.sub(r"^\.include\s+(?![/$])(\S+)", lambda m: f".include {ROOT / 'benches' / m[1]}", line) for line in body]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *header(), *body]))
    return deck


def start(name, folder):
    # a table left by an earlier run must not pass for this one
    (folder / f"{name}.txt").unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        try:
            return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT,
                                    env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
        except OSError as error:
            raise SimulationError(f"{name}: ngspice did not start ({error})") from None


def simulate(folders, minutes=MINUTES):
    """Runs the decks that write_deck left in folders, all at once, each logging to NAME.log.

    The first failure kills the runs that are still going.
    """
    started = time.monotonic()
    running = {}
    try:
        for name, folder in folders.items():
            running[name] = start(name, folder)
        while running:
            time.sleep(0.2)
            for name, process in list(running.items()):
                code = process.poll()
                if code is None:
                    if time.monotonic() - started > minutes * 60:
                        log = folders[name] / f"{name}.log"
                        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes, see {log}")
                    continue
                del running[name]
                check(name, code, folders[name] / f"{name}.log")
                print(f"demo: {name} done in {time.monotonic() - started:.0f} s", flush=True)
    finally:
        for name, process in running.items():
            process.kill()
            process.wait()
            print(f"demo: {name} stopped", file=sys.stderr)


def run_benches(folder):
    folders = {name: folder / name for name, _ in BENCHES}
    for name, bench_folder in folders.items():
        write_deck(name, bench_folder)
    simulate(folders)


def plot_transfer(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = post.read_table(folder / "dcsweep.txt")
    outp, outn = post.staircase(table[next(iter(table))], post.column(table, "code"),
                                post.column(table, "outp"), post.column(table, "outn"))
    vod = outp - outn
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
    figure.suptitle(f"transfer, {VIEW}, tt 27 C 1.8 V")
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
    upper.set_title(f"full-scale step, {VIEW}, tt 27 C 1.8 V: 0 to 255 (top), 255 to 0")
    lower.set_xlabel("time from the applying CLK edge (ns)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(folder=None):
    folder = Path(folder) if folder else ROOT / "build" / "demo"
    for name, what in BENCHES:
        print(f"demo: {name}, {what}, typical corner ...", flush=True)
    figures = {}
    try:
        run_benches(folder)
        for name, _ in BENCHES:
            figures |= getattr(post, name)(folder / name)
        plot_transfer(folder / "dcsweep", folder / "transfer.png")
        plot_step(folder / "step", folder / "step.png")
    except (SimulationError, MeasurementError) as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1

    print(VIEW_LINE)
    print(f"{'row':<16} {'figure':<14} {'value':>10}  {'limit':<20} {'view':<15} verdict")
    for name, figure, low, high, unit, stretch in rows():
        value = figures[figure]
        met = (low is None or value >= low) and (high is None or value <= high)
        verdict = "met" if met else ("missed (stretch)" if stretch else "MISSED")
        print(f"{name:<16} {figure:<14} {value:>10.4g}  {limit_text(low, high, unit):<20} {VIEW:<15} {verdict}")
    print(f"plots: {folder / 'transfer.png'}, {folder / 'step.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

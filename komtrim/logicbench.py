"""Icarus runs of the logic benches, on the RTL and on the synthesised netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_SOURCES = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
# the kit's functional models need FUNCTIONAL, and UNIT_DELAY in their flip-flops
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
VIEWS = {"rtl": ROOT / "rtl/komtrim_logic.sv", "netlist": ROOT / "build/logic/komtrim_logic.v"}
MODEL = ROOT / "tb/komtrim_analog_model.sv"
BENCHES = {"komtrim_logic_tb": ("checks", "failures"), "komtrim_logic_reset_tb": ("samples", "unknowns")}
SECONDS = 300

FIGURE = re.compile(r"^([a-z_]+) = (\S*)$")


class BenchError(RuntimeError):
    """A bench that did not compile, did not run or printed no figure."""


def figures(text, names):
    """The integer figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        if (match := FIGURE.match(line.strip())) and match[1] in names:
            if match[1] in found:
                raise BenchError(f"'{match[1]}' printed twice")
            if not re.fullmatch(r"\d+", match[2]):
                raise BenchError(f"'{line.strip()}' is not a count")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {SECONDS} s, see {log}") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited {done.returncode}, see {folder / log}")
    return done.stdout


def simulate(view, source, top, folder):
    """Compile and run one bench on one view, and return its figures."""
    if not source.is_file():
        raise BenchError(f"{source} is missing (make logic writes the netlist)")
    image = f"{top}.{view}.vvp"
    run(["iverilog", "-g2012", *DEFINES, "-s", top, "-o", image, *map(str, CELL_SOURCES), str(source),
         str(MODEL), str(ROOT / "tb" / f"{top}.sv")], folder, f"{top}.{view}.compile.log")
    output = run(["vvp", "-n", image], folder, f"{top}.{view}.log")
    return figures(output, BENCHES[top])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    totals = {"failures": 0, "unknowns": 0}
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not on PATH")
        for view, source in VIEWS.items():
            for top, (count, figure) in BENCHES.items():
                values = simulate(view, source, top, folder)
                if values[count] == 0:
                    raise BenchError(f"{top} on the {view} made no {count}")
                print(f"{view}_{count} = {values[count]}")
                print(f"{view}_{figure} = {values[figure]}")
                totals[figure] += values[figure]
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

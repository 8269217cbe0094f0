#!/usr/bin/env python3
"""Mean output common mode of each mismatch sample of a dcsweep or highop run, and their spread.

Usage: tools/vocm_samples.py OUT_FOLDER [BENCH] [--cells WORK_FOLDER] [--jobs N]

OUT_FOLDER is the --out folder of `signoff sim signoff/komtrim.toml dcsweep --samples N` (or
highop), whose samples sit in OUT_FOLDER/spec/BENCH/CORNER_sample_N. A dcsweep sample gives the
mean of Voc over the 256 codes, and a highop sample its Voc at code 128.

With --cells, each highop sample is run again once for each leaf cell, with the mismatch of every
other cell switched off, and the spread that each cell gives alone is printed.
"""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komtrim import ngspice, post  # noqa: E402

CELLS = ("komtrim_opamp", "komtrim_vcmref", "komtrim_tia", "komtrim_v2i", "komtrim_bias", "komtrim_otrim",
         "komtrim_csc", "komtrim_swdrv")
VOC = re.compile(r"^highop_voc_v = ([-+0-9.eE]+)$", re.M)


def sample_voc(folder, bench):
    if bench == "dcsweep":
        table = post.read_table(folder / "dcsweep.txt")
        time = table[next(iter(table))]
        outp, outn = post.staircase(time, post.column(table, "code"), post.column(table, "outp"),
                                    post.column(table, "outn"))
        voc = (outp + outn) / 2
        return float(voc.mean()), float(voc.min()), float(voc.max())
    voc = float(VOC.search((folder / "run.log").read_text())[1])
    return voc, voc, voc


def one_cell(sample, cell, work, init):
    """Voc of a highop sample with the mismatch of one cell only."""
    folder = work / f"{sample.name}_{cell}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = (sample / "cells.spice").read_text()

    # a subcircuit parameter shadows the kit's global switch for every device inside
    for other in CELLS:
        if other != cell:
            cells = re.sub(rf"^(\.subckt {other} .*)$", r"\1 MC_MM_SWITCH=0", cells, flags=re.M)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text((sample / "run.sp").read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(init), "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    ngspice.check(str(folder), done.returncode, folder / "run.log")
    match = VOC.search(done.stdout)
    if not match:
        raise RuntimeError(f"no Voc from {folder}")
    return float(match[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path)
    parser.add_argument("bench", nargs="?", default="dcsweep")
    parser.add_argument("--cells", type=Path, help="work folder for the runs of one cell at a time (highop only)")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    folders = sorted(Path(args.out, "spec", args.bench).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    rows = []
    unread = 0
    for folder in folders:
        try:
            rows.append((folder.name, *sample_voc(folder, args.bench)))
        except (post.MeasurementError, OSError, TypeError) as error:
            print(f"{folder.name}: {error}")
            unread += 1
    print(f"{'sample':16} {'mean V':>9} {'min V':>9} {'max V':>9}")
    for name, mean, low, high in rows:
        print(f"{name:16} {mean:9.5f} {low:9.5f} {high:9.5f}")
    means = [row[1] for row in rows]
    if len(means) > 1:
        print(f"{len(means)} samples: mean {statistics.mean(means):.5f} V, sigma {statistics.stdev(means) * 1e3:.2f} mV, "
              f"Voc {min(row[2] for row in rows):.4f} to {max(row[3] for row in rows):.4f} V")

    if args.cells and args.bench == "highop":
        jobs = [(folder, cell) for folder in folders for cell in CELLS]
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda job: one_cell(*job, args.cells, args.out.resolve() / "spice"), jobs))
        print(f"\n{'mismatch in':16} {'sigma mV':>9}")
        spreads = []
        for cell in CELLS:
            spreads.append(statistics.stdev([voc for (_, other), voc in zip(jobs, found) if other == cell]))
            print(f"{cell:16} {spreads[-1] * 1e3:9.2f}")
        print(f"{'root sum square':16} {sum(spread ** 2 for spread in spreads) ** 0.5 * 1e3:9.2f}")

    # a sample that could not be read leaves the spread unproven
    if unread or len(means) < 2:
        sys.exit(1)


if __name__ == "__main__":
    main()

"""Long sweeps on the Verilog-A model, too long for CI, with their results written as Markdown.

Usage: python3 -m komtrim.modelsweep trim|linearity PARAMETERS RESULT [--jobs N]

PARAMETERS is the model_parameters.spice that a model bench run wrote; RESULT is the Markdown file
to write. Each sweep draws its cases with a fixed seed.
"""

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, ngspice, trim
from .measure import LSB_V, MeasurementError, transfer

ROOT = Path(__file__).resolve().parent.parent
SEED = 20261225
TRIM_CASES = 1000
OFFSET_RANGE_LSB = 14.0
GAIN_RANGE = 0.035
OFFSET_LIMIT_LSB = 0.5
GAIN_LIMIT_PCT = 1.0
LINEARITY_SAMPLES = 1000
# sigma of one unit source, the architecture's matching budget
UNIT_SIGMA = 0.015
SAMPLES_A_RUN = 100
DNL_LIMIT_LSB = 0.5
INL_LIMIT_LSB = 1.0
CELL_UNITS = [16] * 15 + [8, 4, 2, 1]
CELL_NAMES = [f"wt{index}" for index in range(15)] + ["wb3", "wb2", "wb1", "wb0"]


def trim_cases(count=TRIM_CASES, seed=SEED):
    """Offsets in LSB and relative gain errors, drawn uniformly over the ranges."""
    rng = np.random.default_rng(seed)
    offsets = rng.uniform(-OFFSET_RANGE_LSB, OFFSET_RANGE_LSB, count)
    gains = rng.uniform(-GAIN_RANGE, GAIN_RANGE, count)
    return offsets, gains


def trim_one(arguments):
    parameters, index, offset_lsb, gain, folder = arguments
    # the drawn gain replaces the model's own, and the drawn offset adds to its own, which is near zero
    changes = {"iunit": LSB_V * (1 + gain) / (2 * parameters.r1), "vos": parameters.vos + offset_lsb * LSB_V}
    target = model.ModelTarget(parameters, folder, changes=changes, name=f"case{index}")
    try:
        result = trim.trim(target)
    except trim.TrimError as error:
        return index, None, None, None, None, str(error)
    return index, result.after.offset_lsb, result.after.gain_error_pct, result.gtrim, result.otrim, ""


def sweep_trim(parameters, folder, jobs):
    offsets, gains = trim_cases()
    work = [(parameters, index, offsets[index], gains[index], Path(folder) / f"worker{index % jobs}")
            for index in range(offsets.size)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        results = sorted(pool.map(trim_one, work, chunksize=10))
    return offsets, gains, results


def linearity_weights(count=LINEARITY_SAMPLES, seed=SEED):
    """Cell weights in units: each cell of n units with sigma UNIT_SIGMA / sqrt(n)."""
    rng = np.random.default_rng(seed)
    units = np.array(CELL_UNITS, float)
    return units * (1 + rng.standard_normal((count, units.size)) * UNIT_SIGMA / np.sqrt(units))


def linearity_deck(parameters, weights, vdd=1.8, temp=27):
    lines = ["* komtrim model, 256-code transfer of several mismatch samples",
             f".control\npre_osdi {model.OSDI}\n.endc", f".temp {temp}", f".param vdd={vdd}",
             f".include {ROOT / 'benches' / 'trims.inc'}",
             "vdd VDD 0 {vdd}", "vref VREF 0 0.6", "vclk CLK 0 0", "vrst RST_N 0 {vdd}", "vcode code 0 0"]
    for bit in range(8):
        lines.append(f"bd{bit} D{bit} 0 v={{vdd}}*(floor((floor(v(code)+0.5))/{2 ** bit}) - 2*floor((floor(v(code)+0.5))/{2 ** (bit + 1)}))")
    for sample, row in enumerate(weights):
        changes = dict(zip(CELL_NAMES, row))
        lines.append(parameters.model_line(name=f"sample{sample}", **changes))
        lines.append(f"n{sample} {model.PINS} p{sample} n{sample} sample{sample}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc vcode 0 255 1",
              "wrdata transfer.txt " + " ".join(f"v(p{sample},n{sample})" for sample in range(len(weights))),
              "let done = 1", "print done", ".endc", ".end", ""]
    return "\n".join(lines)


def linearity_run(arguments):
    parameters, weights, folder = arguments
    ngspice.run(linearity_deck(parameters, weights), folder, "transfer", ["done"])
    data = np.loadtxt(Path(folder) / "transfer.txt", skiprows=1, ndmin=2)
    if data.shape != (256, 1 + len(weights)):
        raise MeasurementError(f"{folder}/transfer.txt holds {data.shape}, not 256 codes of {len(weights)} samples")
    return [transfer(data[:, 1 + sample]) for sample in range(len(weights))]


def sweep_linearity(parameters, folder, jobs):
    weights = linearity_weights()
    batches = [(parameters, weights[start:start + SAMPLES_A_RUN], Path(folder) / f"batch{start // SAMPLES_A_RUN}")
               for start in range(0, len(weights), SAMPLES_A_RUN)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        figures = [item for batch in pool.map(linearity_run, batches) for item in batch]
    return weights, figures


def provenance(parameters_path):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    state = f"{commit} with uncommitted changes" if dirty else commit
    return f"Written by `python3 -m komtrim.modelsweep` (`make model-sweeps`) at commit {state}, from the model parameters in {parameters_path}."


def write_trim(path, parameters_path, parameters, offsets, gains, results):
    failed = [item for item in results if item[1] is None]
    done = [item for item in results if item[1] is not None]
    after_offset = np.array([item[1] for item in done])
    after_gain = np.array([item[2] for item in done])
    outside = [item for item in done if abs(item[1]) > OFFSET_LIMIT_LSB or abs(item[2]) > GAIN_LIMIT_PCT]
    lines = ["# Trim procedure on the model", "", provenance(parameters_path), "",
             f"The production trim procedure (komtrim.trim) was run on the Verilog-A model at tt, 27 C and 1.8 V "
             f"for {len(results)} cases. Each case sets the model's gain error to a value drawn uniformly within "
             f"+-{GAIN_RANGE * 100:g} % through its parameter iunit, and adds an offset drawn uniformly within "
             f"+-{OFFSET_RANGE_LSB:g} LSB to its own through vos (seed {SEED}). The limits are the specification's trimmed offset "
             f"(+-{OFFSET_LIMIT_LSB} LSB) and gain error (+-{GAIN_LIMIT_PCT:g} %).", "",
             "| result | value |", "|---|---|",
             f"| cases | {len(results)} |",
             f"| cases the procedure refused | {len(failed)} |",
             f"| cases outside a limit after trim | {len(outside)} |"]
    if done:
        lines += [f"| trimmed offset, least and greatest | {after_offset.min():+.3f} LSB, {after_offset.max():+.3f} LSB |",
                  f"| trimmed gain error, least and greatest | {after_gain.min():+.3f} %, {after_gain.max():+.3f} % |",
                  f"| GTRIM used | {min(item[3] for item in done)} to {max(item[3] for item in done)} |",
                  f"| OTRIM used | {min(item[4] for item in done)} to {max(item[4] for item in done)} |"]
    lines += [""]
    if failed or outside:
        lines += ["Cases that missed:", "", "| case | offset drawn (LSB) | gain error drawn (%) | result |", "|---|---|---|---|"]
        for item in failed + outside:
            index = item[0]
            what = item[5] or f"offset {item[1]:+.3f} LSB, gain error {item[2]:+.3f} %"
            lines.append(f"| {index} | {offsets[index]:+.3f} | {gains[index] * 100:+.3f} | {what} |")
        lines.append("")
    Path(path).write_text("\n".join(lines))
    return not failed and not outside


def write_linearity(path, parameters_path, weights, figures):
    dnl = np.array([item["dnl_max_lsb"] for item in figures])
    inl = np.array([item["inl_max_lsb"] for item in figures])
    lines = ["# Linearity of the model over mismatch", "", provenance(parameters_path), "",
             f"The 256-code transfer of the Verilog-A model at tt, 27 C and 1.8 V was swept for {len(figures)} "
             "mismatch samples. In each sample every array cell's weight is drawn with a relative sigma of "
             f"{UNIT_SIGMA * 100:g} % divided by the square root of its units (the matching budget of one unit "
             f"source, seed {SEED}). The model represents mismatch of the cell currents only, so these "
             "figures leave out the tia's nonlinearity beyond its fitted cubic and any code-dependent error of the "
             "switches. DNL and INL are taken against the end-point line.", "",
             "| figure | DNL (LSB) | INL (LSB) |", "|---|---|---|",
             f"| median of the samples' largest | {np.median(dnl):.3f} | {np.median(inl):.3f} |",
             f"| 99th percentile | {np.percentile(dnl, 99):.3f} | {np.percentile(inl, 99):.3f} |",
             f"| largest | {dnl.max():.3f} | {inl.max():.3f} |",
             f"| samples over the limit ({DNL_LIMIT_LSB} and {INL_LIMIT_LSB:g} LSB) | "
             f"{int(np.sum(dnl > DNL_LIMIT_LSB))} | {int(np.sum(inl > INL_LIMIT_LSB))} |", ""]
    Path(path).write_text("\n".join(lines))
    return not np.any(dnl > DNL_LIMIT_LSB) and not np.any(inl > INL_LIMIT_LSB)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m komtrim.modelsweep")
    parser.add_argument("sweep", choices=["trim", "linearity"])
    parser.add_argument("parameters")
    parser.add_argument("result")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/model/sweeps")
    options = parser.parse_args(argv)
    try:
        parameters = model.Parameters.read(options.parameters)
        folder = Path(options.folder) / options.sweep
        if options.sweep == "trim":
            met = write_trim(options.result, options.parameters, parameters, *sweep_trim(parameters, folder, options.jobs))
        else:
            met = write_linearity(options.result, options.parameters, *sweep_linearity(parameters, folder, options.jobs))
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"modelsweep: {error}", file=sys.stderr)
        return 1
    print(f"{options.sweep}: {'every case within the limits' if met else 'cases missed, see ' + options.result}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

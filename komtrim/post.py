"""Figures from the waveforms that the benches write, printed as 'name = value'.

Usage: python3 -m komtrim.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. A file that is missing, short or garbled exits non-zero.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import LSB_V, MeasurementError

# step bench timing, as its PWL and pulse sources set it
CLOCK_PERIOD = 250e-9
STEPS = ((1000.1e-9, 1125.1e-9), (3000.1e-9, 3125.1e-9))
STEP_WINDOW = 2e-6
# carry bench timing: code 126 at the operating point, and the CLK falling edges that apply the
# codes after it, as the deck's sources set them
CARRY_CODES = (126, 127, 128, 129, 128, 127)
CARRY_EDGES = (375.1e-9, 625.1e-9, 875.1e-9, 1125.1e-9, 1375.1e-9)
# from an applying edge to the next registering edge
CARRY_WINDOW = 125e-9
# settled values are read this long before an applying edge
CARRY_LEAD = 1e-9
# start-up bands: Vod to half an LSB, Voc to 10 mV
VOC_BAND_V = 0.010
# the code staircase of the dc sweep, and how still its last two samples of a code must be
SWEEP_STEP = 3e-6
SWEEP_STILL_V = 0.01 * LSB_V
# low-supply runs: each file with its supply, each code with the end of its hold, and the span
# over which Vod and Voc must move less than SWEEP_STILL_V
LOWSUPPLY_RUNS = (("lowsupply_142.txt", 1.42), ("lowsupply_162.txt", 1.62))
LOWSUPPLY_HOLDS = ((128, 12e-6), (0, 17e-6), (255, 22e-6))
LOWSUPPLY_SPAN = 1e-6
# noise: spot frequency and band, the band reaching 20 times past the 45 MHz loop unity gain
NOISE_SPOT = 10e3
NOISE_BAND = (10.0, 1e9)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open() as text:
        names = text.readline().split()
        try:
            rows = np.loadtxt(text, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
    if not names or rows.shape[0] == 0 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} names for rows of {rows.shape[1] if rows.size else 0} values")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key == name or key.endswith(f"({name})"):
            return values
    raise MeasurementError(f"no column {name} among {sorted(table)}")


def staircase(time, code, *waves):
    """The last sample of each code, after checking that it no longer moves."""
    picked = [[] for _ in waves]
    for value in range(measure.CODES):
        index = np.flatnonzero((np.abs(code - value) < 1e-6) & (time <= (value + 1) * SWEEP_STEP))
        if index.size < 2:
            raise MeasurementError(f"code {value}: fewer than two samples")
        for wave, out in zip(waves, picked):
            last, before = wave[index[-1]], wave[index[-2]]
            if abs(last - before) > SWEEP_STILL_V:
                raise MeasurementError(f"code {value}: still moving by {abs(last - before) * 1e6:.1f} uV")
            out.append(last)
    return [np.array(out) for out in picked]


def dcsweep(folder):
    table = read_table(folder / "dcsweep.txt")
    time = table[next(iter(table))]
    outp, outn = staircase(time, column(table, "code"), column(table, "outp"), column(table, "outn"))
    figures = measure.transfer(outp - outn)
    low, high = measure.common_mode_range((outp + outn) / 2)
    return {
        "span_v": figures["span_v"],
        "dnl_max_lsb": figures["dnl_max_lsb"],
        "inl_max_lsb": figures["inl_max_lsb"],
        "vocm_min_v": low,
        "vocm_max_v": high,
        "offset_lsb": figures["offset_lsb"],
    }


def step(folder):
    table = read_table(folder / "step.txt")
    time = table[next(iter(table))]
    vod = column(table, "outp") - column(table, "outn")
    clock = column(table, "clk")
    sums = [column(table, "xdut.xanalog.sump"), column(table, "xdut.xanalog.sumn")]
    high = float(np.max(clock))
    rising = measure.crossings(time, clock, high / 2, rising=True)
    falling = measure.crossings(time, clock, high / 2, rising=False)

    settle, dip, early, glitch = [], [], [], []
    for register, apply in STEPS:
        # the edges must be where the sources put them
        for edges, wanted in ((rising, register), (falling, apply)):
            if edges.size == 0 or np.min(np.abs(edges - wanted)) > 2e-9:
                raise MeasurementError(f"no CLK edge near {wanted * 1e9:.1f} ns")
        value, final = measure.settling_time(time, vod, apply, STEP_WINDOW)
        settle.append(value)
        dip += [measure.excursion(time, node, apply, apply + STEP_WINDOW) for node in sums]
        early.append(measure.excursion(time, vod, register, apply))
        glitch.append(measure.glitch(time, vod, apply, final, apply + STEP_WINDOW)[0])
    return {
        "settle_ns": max(settle) * 1e9,
        "settle_rise_ns": settle[0] * 1e9,
        "settle_fall_ns": settle[1] * 1e9,
        "sum_dip_mv": max(dip) * 1e3,
        "early_mv": max(early) * 1e3,
        "glitch_mv": max(glitch) * 1e3,
        "glitch_rise_mv": glitch[0] * 1e3,
        "glitch_fall_mv": glitch[1] * 1e3,
    }


def line_code(table, at, high):
    """The code that the decoded lines T14 to T0 and B3 to B0 carry at a time."""
    time = table[next(iter(table))]
    levels = {}
    for name in [f"t{index}" for index in range(15)] + [f"b{index}" for index in range(4)]:
        level = float(np.interp(at, time, column(table, f"xdut.{name}"))) / high
        if 0.1 < level < 0.9:
            raise MeasurementError(f"line {name.upper()} at {at * 1e9:.1f} ns is at {level:.0%} of VDD")
        levels[name] = level > 0.5
    segments = [levels[f"t{index}"] for index in range(15)]
    if any(upper and not lower for lower, upper in zip(segments, segments[1:])):
        raise MeasurementError(f"lines T14 to T0 at {at * 1e9:.1f} ns are no thermometer code")
    return 16 * sum(segments) + sum(levels[f"b{index}"] << index for index in range(4))


def carry(folder):
    """The carry step less the plain one-LSB step in the same direction, from the applying edge to the
    next registering edge: carry_glitch_mv is the largest size of the difference and carry_glitch_mvns
    the magnitude of its net signed area, each the worse of the two directions. The per-direction
    figures keep their sign (Vod of the carry step less Vod of the plain one).
    """
    table = read_table(folder / "carry.txt")
    time = table[next(iter(table))]
    vod = column(table, "outp") - column(table, "outn")
    clock = column(table, "clk")
    high = float(np.max(clock))
    falling = measure.crossings(time, clock, high / 2, rising=False)
    for edge in CARRY_EDGES:
        if falling.size == 0 or np.min(np.abs(falling - edge)) > 2e-9:
            raise MeasurementError(f"no CLK falling edge near {edge * 1e9:.1f} ns")

    # the codes on the decoded lines, and one LSB a step
    before = [edge - CARRY_LEAD for edge in CARRY_EDGES]
    for at, wanted in zip([time[0]] + before, CARRY_CODES):
        found = line_code(table, at, high)
        if found != wanted:
            raise MeasurementError(f"code {found} at {at * 1e9:.1f} ns, not {wanted}")
    settled = np.interp(before + [CARRY_EDGES[-1] + CARRY_WINDOW], time, vod)
    for start, stop, code, following in zip(settled, settled[1:], CARRY_CODES, CARRY_CODES[1:]):
        if abs((stop - start) / LSB_V - (following - code)) > 0.5:
            raise MeasurementError(f"code {code} to {following} moves Vod by {(stop - start) * 1e3:.3f} mV")

    # 127 to 128 less 126 to 127, and 128 to 127 less 129 to 128
    up = measure.step_difference(time, vod, CARRY_EDGES[1], CARRY_EDGES[0], CARRY_WINDOW, CARRY_LEAD)
    down = measure.step_difference(time, vod, CARRY_EDGES[4], CARRY_EDGES[3], CARRY_WINDOW, CARRY_LEAD)
    return {
        "carry_glitch_mv": max(abs(up[0]), abs(down[0])) * 1e3,
        "carry_glitch_mvns": max(abs(up[2]), abs(down[2])) * 1e12,
        "carry_up_mv": up[0] * 1e3,
        "carry_up_ns": up[1] * 1e9,
        "carry_up_mvns": up[2] * 1e12,
        "carry_down_mv": down[0] * 1e3,
        "carry_down_ns": down[1] * 1e9,
        "carry_down_mvns": down[2] * 1e12,
    }


def _recovery(table, edge):
    time = table[next(iter(table))]
    outp, outn = column(table, "outp"), column(table, "outn")
    # the window runs to the last sample, and edge + (end - edge) can round one ulp past it
    window = time[-1] - edge
    while edge + window > time[-1]:
        window = np.nextafter(window, 0.0)
    vod, final_vod = measure.settling_time(time, outp - outn, edge, window, tolerance=LSB_V / 2)
    voc, final_voc = measure.settling_time(time, (outp + outn) / 2, edge, window, tolerance=VOC_BAND_V)
    return max(vod, voc), final_vod, final_voc


def startup(folder):
    table = read_table(folder / "startup.txt")
    time, supply = table[next(iter(table))], column(table, "vdd")
    rising = measure.crossings(time, supply, 0.9 * float(np.max(supply)), rising=True)
    if rising.size == 0:
        raise MeasurementError("VDD never reaches 90 %")
    settle, vod, voc = _recovery(table, float(rising[0]))
    return {"startup_us": settle * 1e6, "reset_vod_v": vod, "startup_voc_v": voc}


def highstart(folder):
    table = read_table(folder / "highstart.txt")
    settle, vod, voc = _recovery(table, float(table[next(iter(table))][0]))
    return {"highstart_us": settle * 1e6, "highstart_vod_v": vod, "highstart_voc_v": voc}


def _supply_run(folder, name, supply):
    """Settled (Vod, Voc) of each code of one low-supply run, and the readings that still moved."""
    table = read_table(folder / name)
    time = table[next(iter(table))]
    outp, outn = column(table, "outp"), column(table, "outn")
    waves = (("Vod", outp - outn), ("Voc", (outp + outn) / 2))
    settled, moving = {}, []
    for code, end in LOWSUPPLY_HOLDS:
        # alterparam sets the supply, so a run left at the corner's vdd is caught here
        level, moved = measure.held_value(time, column(table, "vdd"), end, LOWSUPPLY_SPAN)
        if abs(level - supply) > 1e-3 or moved > 1e-3:
            raise MeasurementError(f"{name}: VDD is {level:.4g} V at {end * 1e6:g} us, not {supply} V")
        level, moved = measure.held_value(time, column(table, "code"), end, LOWSUPPLY_SPAN)
        if abs(level - code) > 1e-6 or moved > 1e-6:
            raise MeasurementError(f"{name}: the code is {level:.6g} at {end * 1e6:g} us, not {code}")

        pair = []
        for label, wave in waves:
            value, moved = measure.held_value(time, wave, end, LOWSUPPLY_SPAN)
            if moved > SWEEP_STILL_V:
                moving.append(f"{supply} V code {code} {label} {value:.4g} V by {moved * 1e3:.3g} mV")
            pair.append(value)
        settled[code] = tuple(pair)
    return settled, moving


def lowsupply(folder):
    runs, moving = [], []
    for name, supply in LOWSUPPLY_RUNS:
        settled, still_moving = _supply_run(folder, name, supply)
        runs.append(settled)
        moving += still_moving
    if moving:
        raise MeasurementError(f"still moving in the last {LOWSUPPLY_SPAN * 1e6:g} us of a hold: " + ", ".join(moving))
    figures = measure.supply_shift(*runs)
    return {
        "lowsupply_vocm_min_v": figures["vocm_min_v"],
        "lowsupply_vocm_max_v": figures["vocm_max_v"],
        "lowsupply_vod_shift_lsb": figures["vod_shift_lsb"],
        "lowsupply_vod_shift_code": figures["vod_shift_code"],
    }


def read_totals(path):
    """The 'name = value' lines that ngspice prints from a noise summary plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    totals = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            totals[name.strip().lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line '{line.strip()}'") from None
    if "onoise_total" not in totals:
        raise MeasurementError(f"{path}: no onoise_total")
    return totals


def noise(folder):
    table = read_table(folder / "noise.txt")
    frequency, density = table[next(iter(table))], column(table, "onoise_spectrum")
    rms = measure.integrated_noise(frequency, density, *NOISE_BAND)

    # the thermal noise of every resistor inside the DAC, which is zero if the kit's poly
    # resistor model turns into a noiseless behavioural source
    totals = read_totals(folder / "noise_parts.txt")
    resistors = [value for name, value in totals.items()
                 if name.startswith("onoise_total_r.xdut.") and name.endswith("_thermal")]
    poly = math.sqrt(sum(value ** 2 for value in resistors))
    if poly <= 0:
        raise MeasurementError(f"the {len(resistors)} resistors of the DAC make no noise")
    return {
        "noise_10k_nv": measure.spectral_density(frequency, density, NOISE_SPOT) * 1e9,
        "noise_uv": rms * 1e6,
        "noise_lsb": rms / LSB_V,
        "noise_resistors_uv": poly * 1e6,
    }


BENCHES = {"dcsweep": dcsweep, "step": step, "carry": carry, "startup": startup, "highstart": highstart,
           "noise": noise, "lowsupply": lowsupply}


def main(arguments):
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    name = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not name or not Path(name).is_dir():
        print(f"post: no folder {name}", file=sys.stderr)
        return 2
    folder = Path(name)
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasurementError as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

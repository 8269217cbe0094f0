"""Writes the datasheet's plots, doc/datasheet_*.png, from the typical-corner runs of a sign-off folder.

Usage: python3 tools/datasheet_plots.py [RUNS] [OUT]

RUNS is the spec folder of a `signoff run` or `signoff sim` (default build/signoff/komtrim/spec),
holding the runs of dcsweep, step, loop and noise at tt with GTRIM 16 and OTRIM 0. OUT defaults
to doc. A missing or unreadable run stops the script with a non-zero exit and writes no plot.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from komtrim import measure, post  # noqa: E402
from komtrim.measure import LSB_V, MeasurementError  # noqa: E402

# nominal trims at the typical corner, as signoff names the runs
RUN_NAMES = ("tt", "tt_gtrim_16.0_otrim_0.0", "tt_gtrim_16_otrim_0")
CONDITIONS = "tt, 27 C, 1.8 V, GTRIM 16, OTRIM 0, 2 pF per output"
DPI = 90
STEP_NAMES = ("0 to 255", "255 to 0")
ZOOM = 20e-9


def run_folder(runs, bench):
    for name in RUN_NAMES:
        folder = runs / bench / name
        if folder.is_dir():
            return folder
    found = sorted(path.name for path in (runs / bench).glob("*")) if (runs / bench).is_dir() else []
    raise MeasurementError(f"no typical run of {bench} with nominal trims in {runs} (found {found or 'none'})")


def save(figure, out, name, runs):
    # the PNG text chunk records that the file is generated, and from which runs
    path = out / f"datasheet_{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Software": "tools/datasheet_plots.py",
                                            "Description": f"generated from {runs}"},
                   pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


def footer(figure):
    figure.text(0.99, 0.005, CONDITIONS, ha="right", va="bottom", fontsize=7, color="0.4")


def transfer_plot(runs):
    folder = run_folder(runs, "dcsweep")
    table = post.read_table(folder / "dcsweep.txt")
    time = table[next(iter(table))]
    outp, outn = post.staircase(time, post.column(table, "code"), post.column(table, "outp"), post.column(table, "outn"))
    vod = outp - outn
    figures = measure.transfer(vod)
    codes = np.arange(measure.CODES)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(codes, vod, color="tab:blue", lw=1.4, label="Vod")
    upper.plot(codes, (codes - 127.5) * LSB_V, color="0.5", lw=0.8, ls="--", label="ideal")
    upper.set_ylabel("Vod (V)")
    upper.set_title(f"Transfer: span {figures['span_v']:.5f} V, offset {figures['offset_lsb']:+.3f} LSB")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(alpha=0.3)

    lower.plot(codes[1:], figures["dnl"], color="tab:orange", lw=1, label=f"DNL, max {figures['dnl_max_lsb']:.4f} LSB")
    lower.plot(codes, figures["inl"], color="tab:green", lw=1, label=f"INL, max {figures['inl_max_lsb']:.4f} LSB")
    lower.set_xlabel("code")
    lower.set_ylabel("error (LSB)")
    lower.set_xlim(0, 255)
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(alpha=0.3)
    footer(figure)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def step_plot(runs):
    folder = run_folder(runs, "step")
    figures = post.step(folder)
    table = post.read_table(folder / "step.txt")
    time = table[next(iter(table))]
    vod = post.column(table, "outp") - post.column(table, "outn")

    figure = plt.figure(figsize=(7.2, 6.0))
    grid = figure.add_gridspec(2, 2, height_ratios=[1, 1])
    whole, zoom, error = figure.add_subplot(grid[0, 0]), figure.add_subplot(grid[0, 1]), figure.add_subplot(grid[1, :])
    colours = ("tab:blue", "tab:red")
    settles = (figures["settle_rise_ns"], figures["settle_fall_ns"])
    for (register, apply), name, colour, settle in zip(post.STEPS, STEP_NAMES, colours, settles):
        _, final = measure.settling_time(time, vod, apply, post.STEP_WINDOW)
        start = float(np.interp(apply, time, vod))
        shown = (time >= apply - 20e-9) & (time <= apply + 400e-9)
        after = (time[shown] - apply) * 1e9
        whole.plot(after, vod[shown], color=colour, lw=1.2, label=name)

        early = (time >= apply - 2e-9) & (time <= apply + ZOOM)
        zoom.plot((time[early] - apply) * 1e9, (vod[early] - start) * 1e3 * np.sign(final - start),
                  color=colour, lw=1.2, label=name)

        error.plot(after, (vod[shown] - final) * 1e3, color=colour, lw=1.2, label=f"{name}, settled at {settle:.1f} ns")
        error.axvline(settle, color=colour, lw=0.8, ls=":")

    whole.set_title("Full-scale steps")
    whole.set_xlabel("time after applying CLK edge (ns)")
    whole.set_ylabel("Vod (V)")
    whole.legend(loc="center right", fontsize=8)
    whole.grid(alpha=0.3)

    zoom.axhline(0, color="0.5", lw=0.8)
    zoom.axhline(-figures["glitch_mv"], color="0.3", lw=0.8, ls="--")
    zoom.set_title(f"First {ZOOM * 1e9:.0f} ns: glitch {figures['glitch_mv']:.1f} mV")
    zoom.set_xlabel("time after applying CLK edge (ns)")
    zoom.set_ylabel("move in step direction (mV)")
    zoom.set_xlim(-2, ZOOM * 1e9)
    zoom.set_ylim(-1.6 * figures["glitch_mv"], 2.5 * figures["glitch_mv"])
    zoom.legend(loc="upper left", fontsize=8)
    zoom.grid(alpha=0.3)

    band = LSB_V / 2 * 1e3
    error.axhspan(-band, band, color="tab:green", alpha=0.15, label="final +-0.5 LSB")
    error.set_ylim(-8 * band, 8 * band)
    error.set_xlim(-20, 400)
    error.set_title(f"Settling error: {figures['settle_ns']:.1f} ns to +-0.5 LSB ({band:.2f} mV)")
    error.set_xlabel("time after applying CLK edge (ns)")
    error.set_ylabel("Vod - final (mV)")
    error.legend(loc="upper right", fontsize=8)
    error.grid(alpha=0.3)
    footer(figure)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def crossover(frequency, gain, phase):
    """Unity-gain frequency and phase margin, folded into one turn as the loop bench folds it."""
    found = measure.crossings(frequency, gain, 0.0, rising=False)
    if found.size == 0:
        raise MeasurementError("loop gain never falls through 0 dB")
    unity = float(found[0])
    margin = 180 + float(np.interp(unity, frequency, phase))
    return unity, margin - 360 * np.floor((margin + 180) / 360)


def loop_plot(runs):
    folder = run_folder(runs, "loop")
    figure, (magnitude, angle) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for mode, name, colour in (("dm", "differential", "tab:blue"), ("cm", "common mode", "tab:red")):
        table = post.read_table(folder / f"loop_{mode}_128.txt")
        frequency = table[next(iter(table))]
        gain, phase = post.column(table, "gain_db"), post.column(table, "phase_deg")
        unity, margin = crossover(frequency, gain, phase)
        label = f"{name}: {unity / 1e6:.1f} MHz, {margin:.1f} deg"
        magnitude.semilogx(frequency, gain, color=colour, lw=1.3, label=label)
        # whole turns are taken off so that the phase at unity gain reads between -360 and 0 deg
        turns = np.floor(np.interp(unity, frequency, phase) / 360) + 1
        angle.semilogx(frequency, phase - 360 * turns, color=colour, lw=1.3, label=name)
        for axes in (magnitude, angle):
            axes.axvline(unity, color=colour, lw=0.8, ls=":")

    magnitude.axhline(0, color="0.5", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Loop gains at code 128: unity gain, phase margin")
    magnitude.legend(loc="lower left", fontsize=8)
    magnitude.grid(alpha=0.3, which="both")
    angle.axhline(-180, color="0.5", lw=0.8)
    angle.set_ylim(-460, 20)
    angle.set_yticks(np.arange(-450, 1, 90))
    angle.set_ylabel("phase (deg)")
    angle.set_xlabel("frequency (Hz)")
    angle.set_xlim(1e3, 2e9)
    angle.legend(loc="lower left", fontsize=8)
    angle.grid(alpha=0.3, which="both")
    footer(figure)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def noise_plot(runs):
    folder = run_folder(runs, "noise")
    figures = post.noise(folder)
    table = post.read_table(folder / "noise.txt")
    frequency, density = table[next(iter(table))], post.column(table, "onoise_spectrum")

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.loglog(frequency, density * 1e9, color="tab:blue", lw=1.3)
    axes.plot(post.NOISE_SPOT, figures["noise_10k_nv"], "o", color="tab:red", ms=4,
              label=f"{figures['noise_10k_nv']:.0f} nV/rtHz at {post.NOISE_SPOT / 1e3:.0f} kHz")
    low, high = post.NOISE_BAND
    axes.plot([], [], " ", label=f"{figures['noise_uv']:.0f} uV rms ({figures['noise_lsb']:.3f} LSB), {low:.0f} Hz to {high / 1e9:.0f} GHz")
    axes.set_title("Differential output noise density at code 128 (.noise, CLK low)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    footer(figure)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


PLOTS = {"transfer": transfer_plot, "step": step_plot, "loop": loop_plot, "noise": noise_plot}


def main(arguments):
    runs = Path(arguments[0]) if arguments else Path("build/signoff/komtrim/spec")
    out = Path(arguments[1]) if len(arguments) > 1 else Path("doc")
    if not (runs / "dcsweep").is_dir() and (runs / "spec").is_dir():
        runs = runs / "spec"

    # every figure is drawn before any file is written, so a bad run leaves the old plots alone
    try:
        drawn = {name: plot(runs) for name, plot in PLOTS.items()}
    except MeasurementError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in drawn.items():
        path = save(figure, out, name, runs)
        print(f"{path}: {path.stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

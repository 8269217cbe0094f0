"""Model bench: block runs give the Verilog-A model's parameters at the run's corner, then the model
and komtrim in transistors are clocked through the same codes and compared, at the specification's
17 codes and at the codes of single bits.

Usage: python3 -m komtrim.modelbench [--fit]

With --fit only the block runs, the fit and the model's own static figures are made.
"""

import sys

import numpy as np

from . import model, ngspice
from .measure import LSB_V, MeasurementError, gain_error, mid_code_offset


def static_figures(parameters, folder, vdd, temp):
    codes = (0, 128, 255)
    text = model.static_deck(parameters, vdd, temp, codes)
    values = ngspice.run(text, folder, "model_static", [f"{kind}_{code}" for code in codes for kind in ("vod", "voc")])
    return {
        "span_v": values["vod_255"] - values["vod_0"],
        "offset_lsb": mid_code_offset(values["vod_128"]),
        "gain_error_pct": gain_error(values["vod_0"], values["vod_255"]),
        "voc_v": values["voc_128"],
    }


def largest_difference(codes, transistors, behavioural):
    """Largest |model - transistors| in LSB, and the code where it is."""
    transistors, behavioural = np.asarray(transistors, float), np.asarray(behavioural, float)
    if transistors.shape != (len(codes),) or behavioural.shape != (len(codes),):
        raise MeasurementError(f"{len(codes)} codes, {transistors.size} and {behavioural.size} readings")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(behavioural))):
        raise MeasurementError("a reading is not finite")
    difference = np.abs(behavioural - transistors) / LSB_V
    worst = int(np.argmax(difference))
    return float(difference[worst]), codes[worst]


def main(argv):
    fit_only = argv == ["--fit"]
    if argv and not fit_only:
        print("usage: python3 -m komtrim.modelbench [--fit]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, temp, vdd = ngspice.signoff_environment()
    except (KeyError, OSError, ValueError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 2

    try:
        parameters = model.fit(model.BlockRuns(header, netlist, folder, vdd))
        (folder / "model_parameters.spice").write_text(
            f"* written by komtrim.modelbench from the block runs in this folder\n{parameters.model_line()}\n")
        figures = static_figures(parameters, folder, vdd, temp)
        if not fit_only:
            transistors = model.transistor_codes(header, netlist, folder, vdd)
            behavioural = model.model_codes(parameters, folder, vdd, temp)
            count = len(model.CODES)
            error_lsb, worst_code = largest_difference(model.CODES, transistors[:count], behavioural[:count])
            bits_lsb, worst_bit_code = largest_difference(model.BIT_CODES, transistors[count:], behavioural[count:])
            rows = ["code,transistors_v,model_v"]
            rows += [f"{code},{a:.7f},{b:.7f}" for code, a, b in zip(model.COMPARED, transistors, behavioural)]
            (folder / "codes.csv").write_text("\n".join(rows) + "\n")
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    print(f"iunit_ua = {parameters.iunit * 1e6:.6g}")
    print(f"rf_kohm = {parameters.r1 / 1e3:.6g}")
    print(f"lsb_mv = {parameters.lsb_v * 1e3:.6g}")
    print(f"gain_step_pct = {parameters.gain_step * 100:.6g}")
    print(f"tau_ns = {parameters.tau * 1e9:.6g}")
    print(f"slew_v_per_us = {parameters.slew_rate / 1e6:.6g}")
    for name, value in figures.items():
        print(f"model_{name} = {value:.6g}")
    if not fit_only:
        print(f"model_err_lsb = {error_lsb:.6g}")
        print(f"model_err_code = {worst_code}")
        print(f"model_err_bits_lsb = {bits_lsb:.6g}")
        print(f"model_err_bits_code = {worst_bit_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

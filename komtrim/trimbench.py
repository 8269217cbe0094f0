"""Production trim on the settled transistor outputs of komtrim_analog.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER (models, temperature, supply, seed)
and $SIGNOFF_NETLIST (the leaf cells), trims at 27 C and 1.8 V, then measures at the run's
own supply and temperature, and prints the trim figures.
"""

import re
import sys
from pathlib import Path

from . import ngspice, trim
from .measure import LSB_V, gain_error, mid_code_offset
from .post import SWEEP_STEP, SWEEP_STILL_V

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27
TRIM_VDD = 1.8
CODES = (0, trim.MID_CODE, 255)
# each code is held as long as a code of the dc sweep's staircase, after an edge of 200 ps
EDGE_S = 200e-12
# backward Euler at 1 us stretches the common-mode integrator's tail (about 0.3 us) past the
# stillness bound at ff, 125 C, 1.62 V, so the step is held under that time constant
STEP_S = 0.25e-6


class AnalogTarget:
    """Settled outputs of komtrim_analog at one temperature and supply, three codes a run."""

    def __init__(self, header, netlist, folder, temp, vdd):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.temp, self.vdd = temp, vdd
        self.gtrim, self.otrim = trim.GTRIM_NOMINAL, 0
        self.cache = {}
        self.runs = 0

    def write(self, gtrim, otrim):
        self.gtrim, self.otrim = int(gtrim), int(otrim)

    def read(self, code):
        key = (self.gtrim, self.otrim)
        if key not in self.cache:
            self.cache[key] = self._simulate()
        return self.cache[key][code]

    def _simulate(self):
        """One transient through the three codes, each solved warm from the last.

        Each code is held for SWEEP_STEP with steps of at most STEP_S and read at the end of its
        hold. A reading that still moves by more than the dc sweep's
        SWEEP_STILL_V over the last third of its hold is refused.
        """
        self.runs += 1
        header = re.sub(r"(?im)^\.temp\s.*$", f".temp {self.temp}", self.header)
        corners = []
        for index, code in enumerate(CODES):
            start = index * SWEEP_STEP
            corners += [f"{start + EDGE_S if index else 0:g} {code}", f"{start + SWEEP_STEP:g} {code}"]
        lines = [f"* trim reading {self.runs}", header, f".include {self.netlist}",
                 f".param vdd={self.vdd}", f".include {ROOT}/benches/harness.inc",
                 f".param gtrim={self.gtrim} otrim={self.otrim}",
                 f"vcode code 0 pwl({' '.join(corners)})",
                 ".option method=gear maxord=1 trtol=1e9",
                 ".control", "set num_threads=1", f"tran {STEP_S:g} {len(CODES) * SWEEP_STEP:g} 0 {STEP_S:g}",
                 "let vod = v(outp) - v(outn)"]
        for index, code in enumerate(CODES):
            end = (index + 1) * SWEEP_STEP
            lines += [f"meas tran vod_{code} find vod at={end:g}",
                      f"meas tran early_{code} find vod at={end - SWEEP_STEP / 3:g}"]
        lines += [".endc", ".end", ""]
        name = f"reading{self.runs}_{self.temp:g}C_{self.vdd:g}V"
        wanted = [f"{kind}_{code}" for code in CODES for kind in ("vod", "early")]
        values = ngspice.run("\n".join(lines), self.folder, name, wanted)
        for code in CODES:
            moved = abs(values[f"vod_{code}"] - values[f"early_{code}"])
            if moved > SWEEP_STILL_V:
                raise ngspice.SimulationError(f"{name}: Vod at code {code} still moves by {moved / LSB_V:.3g} LSB")
        return {code: values[f"vod_{code}"] for code in CODES}


def main():
    try:
        header, netlist, folder, temp, vdd = ngspice.signoff_environment()
    except (KeyError, OSError, ValueError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 2

    try:
        result = trim.trim(AnalogTarget(header, netlist, folder, TRIM_TEMP, TRIM_VDD))
        final = AnalogTarget(header, netlist, folder, temp, vdd)
        final.write(result.gtrim, result.otrim)
        readings = trim.read_all(final)
    except (trim.TrimError, ngspice.SimulationError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1

    print(f"offset_untrimmed_lsb = {result.before.offset_lsb:.6g}")
    print(f"gain_error_untrimmed_pct = {result.before.gain_error_pct:.6g}")
    print(f"offset_lsb = {mid_code_offset(readings.mid):.6g}")
    print(f"gain_error_pct = {gain_error(readings.zero, readings.full):.6g}")
    print(f"gtrim = {result.gtrim}")
    print(f"otrim = {result.otrim}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

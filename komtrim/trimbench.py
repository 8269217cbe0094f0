"""Production trim on transistor operating points of komtrim_analog.

Run by signoff as a command bench: it reads $SIGNOFF_HEADER (models, temperature, supply, seed)
and $SIGNOFF_NETLIST (the leaf cells), trims at 27 C and 1.8 V, then measures at the run's
own supply and temperature, and prints the trim figures.
"""

import os
import re
import sys
from pathlib import Path

from . import ngspice, trim
from .measure import gain_error, mid_code_offset

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27
TRIM_VDD = 1.8
CODES = (0, trim.MID_CODE, 255)


class AnalogTarget:
    """Operating points of komtrim_analog at one temperature and supply, three codes a run."""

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
        self.runs += 1
        header = re.sub(r"(?im)^\.temp\s.*$", f".temp {self.temp}", self.header)
        lines = [f"* trim reading {self.runs}", header, f".include {self.netlist}",
                 f".param vdd={self.vdd}", f".include {ROOT}/benches/harness.inc",
                 f".param gtrim={self.gtrim} otrim={self.otrim}", "vcode code 0 0",
                 ".control", "set num_threads=1"]
        for code in CODES:
            lines += [f"alter vcode {code}", "op", f"let vod_{code} = v(outp) - v(outn)", f"print vod_{code}"]
        lines += [".endc", ".end", ""]
        name = f"reading{self.runs}_{self.temp:g}C_{self.vdd:g}V"
        values = ngspice.run("\n".join(lines), self.folder, name, [f"vod_{code}" for code in CODES])
        return {code: values[f"vod_{code}"] for code in CODES}


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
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

"""Parameters of the Verilog-A model from block runs, and runs of the model itself.

The blocks are simulated at the run's corner: the reference, bias bank and one array cell of each
size (benches/model/reference.inc), then the tia with its references and ideal sinks in place of
the array (benches/model/tia.inc). The model (model/komtrim.va) takes what these runs give.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from . import ngspice
from .measure import LSB_V, MeasurementError
from .post import SWEEP_STEP, SWEEP_STILL_V, read_table, column

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "komtrim.osdi"

UNITS = 255
VREF_V = 0.6
VCM_RATIO = 1.5
VSUM_START_V = 0.6
# the tia's static curve: differential sink current at these fractions of full scale, each held as
# long as a code of the dc sweep's staircase
LEVELS = np.linspace(-1, 1, 9)
EDGE_S = 200e-12
# the tia's full-scale step: the array's currents turn in about a nanosecond
STEP_AT_S = 1e-6
STEP_EDGE_S = 1e-9
STEP_END_S = 2e-6
# the linear tail that gives tau, as a share of the step
TAIL_HIGH = 0.05
TAIL_LOW = 0.002


@dataclasses.dataclass
class Parameters:
    iunit: float
    gain_step: float
    wt: float
    wb3: float
    wb2: float
    wb1: float
    wb0: float
    otrim_step: float
    r1: float
    r2: float
    r3: float
    vos: float
    voc_error: float
    tau: float
    slew_rate: float

    def model_line(self, name="komtrim_va", **changes):
        """A .model card of the OSDI model with these parameters, and any changed or added ones."""
        values = dataclasses.asdict(self)
        weight = values.pop("wt")
        values.update({f"wt{index}": weight for index in range(15)})
        values.update(changes)
        text = " ".join(f"{key}={value:.9g}" for key, value in values.items())
        return f".model {name} komtrim {text}"

    @classmethod
    def read(cls, path):
        """Parameters from a .model card that model_line wrote."""
        text = Path(path).read_text()
        card = next((line for line in text.splitlines() if line.startswith(".model ")), None)
        if card is None:
            raise MeasurementError(f"{path}: no .model card")
        values = {}
        for item in card.split()[3:]:
            key, _, value = item.partition("=")
            try:
                values[key] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: {item!r} is not a parameter") from None
        values["wt"] = values.pop("wt0", None)
        for index in range(1, 15):
            values.pop(f"wt{index}", None)
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(name for name in names if values.get(name) is None)
        if missing:
            raise MeasurementError(f"{path}: no {', '.join(missing)}")
        return cls(**{name: values[name] for name in names})

    @property
    def lsb_v(self):
        return 2 * self.r1 * self.iunit


class BlockRuns:
    """Block simulations at one corner, each an ngspice run in the given folder."""

    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, Path(folder), vdd

    def _deck(self, title, include, params, control):
        lines = [f"* {title}", self.header, f".include {self.netlist}",
                 f".param vdd={self.vdd}", f".include {BENCHES / include}", *params, *control, ".end", ""]
        return "\n".join(lines)

    def reference(self, vsum):
        """Currents of each array cell and of the offset trim at 31, and VCM; the 16-unit cell also at GTRIM 0 and 31."""
        control = [".control", "set num_threads=1"]
        wanted = []
        for gtrim in (16, 0, 31):
            control += [f"alterparam gtrim={gtrim}", "reset", "op"]
            names = {"i16": "vi16"}
            if gtrim == 16:
                names.update(i8="vi8", i4="vi4", i2="vi2", i1="vi1", itrim="vitrim")
            for name, source in names.items():
                control += [f"let {name}_g{gtrim} = i({source})", f"print {name}_g{gtrim}"]
                wanted.append(f"{name}_g{gtrim}")
            if gtrim == 16:
                control += ["let vcm_v = v(vcm)", "print vcm_v"]
                wanted.append("vcm_v")
        control += [".endc"]
        params = [f".param vsum={vsum:.6g}", ".param gtrim=16 otrim=31"]
        text = self._deck("model block run: reference, bias and array cells", "reference.inc", params, control)
        return ngspice.run(text, self.folder, f"reference_{vsum:.4f}", wanted)

    def tia_static(self, iunit):
        """Settled outputs and summing-node voltage at each level of differential sink current."""
        full = UNITS * iunit
        corners = []
        for index, level in enumerate(LEVELS):
            start = index * SWEEP_STEP
            corners += [f"{start + EDGE_S if index else 0:g} {level * full / 2:.6g}",
                        f"{start + SWEEP_STEP:g} {level * full / 2:.6g}"]
        control = [f"idiff sump sumn pwl({' '.join(corners)})",
                   ".option method=gear maxord=1 trtol=1e9",
                   ".control", "set num_threads=1", f"tran 1u {len(LEVELS) * SWEEP_STEP + 1e-6:g} 0 1u",
                   "let vod = v(outp) - v(outn)", "let voc = (v(outp) + v(outn))/2"]
        wanted = []
        for index in range(len(LEVELS)):
            end = (index + 1) * SWEEP_STEP
            control += [f"meas tran vod_{index} find vod at={end:g}",
                        f"meas tran early_{index} find vod at={end - SWEEP_STEP / 3:g}",
                        f"meas tran voc_{index} find voc at={end:g}",
                        f"meas tran vsum_{index} find v(sump) at={end:g}"]
            wanted += [f"{kind}_{index}" for kind in ("vod", "early", "voc", "vsum")]
        control += [".endc"]
        params = [f".param icm={full / 2:.6g}"]
        text = self._deck("model block run: tia static transfer", "tia.inc", params, control)
        values = ngspice.run(text, self.folder, "tia_static", wanted)
        vod = settled(values, [f"level {index}" for index in range(len(LEVELS))], SWEEP_STILL_V, "tia static")
        pick = lambda kind: np.array([values[f"{kind}_{index}"] for index in range(len(LEVELS))])
        return LEVELS * full, vod, pick("voc"), pick("vsum")

    def tia_step(self, iunit):
        """Vod against time for a full-scale step of the differential sink current."""
        half = UNITS * iunit / 2
        control = [f"idiff sump sumn pwl(0 {-half:.6g} {STEP_AT_S:g} {-half:.6g} {STEP_AT_S + STEP_EDGE_S:g} {half:.6g})",
                   ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   "save v(outp) v(outn)", f"tran 0.1n {STEP_END_S:g} 0 0.5n",
                   "let vod = v(outp) - v(outn)", "wrdata tia_step.txt vod", "let done = 1", "print done", ".endc"]
        params = [f".param icm={half:.6g}"]
        text = self._deck("model block run: tia full-scale step", "tia.inc", params, control)
        ngspice.run(text, self.folder, "tia_step", ["done"])
        table = read_table(self.folder / "tia_step.txt")
        return table[next(iter(table))], column(table, "vod")


def settled(values, labels, bound, name):
    """The readings vod_<index>, refusing one that moved by more than bound since early_<index>."""
    readings = []
    for index, label in enumerate(labels):
        moved = abs(values[f"vod_{index}"] - values[f"early_{index}"])
        if moved > bound:
            raise ngspice.SimulationError(f"{name}: Vod at {label} still moves by {moved / LSB_V:.3g} LSB")
        readings.append(values[f"vod_{index}"])
    return np.array(readings)


def static_fit(current, vod):
    """vos, r1, r2, r3 of Vod = vos + r1 i + r2 i^2 + r3 i^3 by least squares."""
    current, vod = np.asarray(current, float), np.asarray(vod, float)
    if current.size < 4 or current.shape != vod.shape or not np.all(np.isfinite(vod)):
        raise MeasurementError("static curve needs at least four finite points")
    vos, r1, r2, r3 = np.polynomial.polynomial.polyfit(current, vod, 3)
    if r1 <= 0:
        raise MeasurementError(f"transresistance {r1:.4g} ohm is not positive")
    return vos, r1, r2, r3


def model_step(time, initial, final, slew_rate, tau):
    """Vod of the model's settling equation after a step of its target at time zero."""
    vod = np.empty_like(time)
    vod[0] = initial
    for index in range(1, time.size):
        error = final - vod[index - 1]
        vod[index] = vod[index - 1] + (time[index] - time[index - 1]) * slew_rate * np.tanh(error / (slew_rate * tau))
    return vod


def crossing(time, share, level):
    """Time of the last rise of share through level, interpolated."""
    index = np.flatnonzero(share < level)[-1]
    if index + 1 >= time.size:
        raise MeasurementError("the step never reaches half way")
    fraction = (level - share[index]) / (share[index + 1] - share[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def step_fit(time, vod, start):
    """Slew rate (V/s) and time constant of the model's settling equation for a step that starts at the given time.

    tau comes from the linear tail of the step. The slew rate is then chosen so that the equation
    reaches half the step when the waveform does.
    """
    time, vod = np.asarray(time, float), np.asarray(vod, float)
    if time.size < 10 or time.shape != vod.shape or not np.all(np.diff(time) >= 0):
        raise MeasurementError("step waveform is short or out of order")
    before = vod[time < start]
    after = time >= start
    if before.size == 0 or np.count_nonzero(after) < 10:
        raise MeasurementError("step waveform does not hold both sides of the step")
    initial, final = before[-1], vod[-1]
    height = final - initial
    if abs(height) < 10 * LSB_V:
        raise MeasurementError(f"step of {height * 1e3:.2f} mV is too small to fit")
    t, v = time[after] - start, vod[after]
    error = np.abs(final - v) / abs(height)
    last_high = np.flatnonzero(error > TAIL_HIGH)
    if last_high.size == 0:
        raise MeasurementError("no slewing part in the step")
    tail = np.arange(last_high[-1] + 1, error.size)
    tail = tail[error[tail] > TAIL_LOW]
    if tail.size < 5:
        raise MeasurementError("too few points in the step's linear tail")
    slope_log, _ = np.polyfit(t[tail], np.log(error[tail]), 1)
    if slope_log >= 0:
        raise MeasurementError("the step's tail does not decay")
    tau = -1 / slope_log

    half = crossing(t, 1 - error, 0.5)
    grid = np.arange(0, 4 * half, min(tau, half) / 400)
    def half_time(slew_rate):
        return crossing(grid, model_step(grid, 0.0, 1.0, slew_rate / abs(height), tau), 0.5)
    low, high = abs(height) / (4 * half), 1e3 * abs(height) / tau
    if half_time(high) > half:
        raise MeasurementError(f"the step reaches half way in {half * 1e9:.3g} ns, faster than tau alone allows")
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if half_time(middle) > half else (low, middle)
    return high, tau


def fit(runs):
    """Model parameters from the block runs."""
    reference = runs.reference(VSUM_START_V)
    iunit = reference["i16_g16"] / 16
    current, vod, voc, vsum = runs.tia_static(iunit)
    vsum_mid = float(np.interp(0, current, vsum))
    reference = runs.reference(vsum_mid)
    iunit = reference["i16_g16"] / 16
    if not iunit > 0:
        raise MeasurementError(f"unit current {iunit:.4g} A is not positive")
    vos, r1, r2, r3 = static_fit(current, vod)
    time, step = runs.tia_step(iunit)
    slew_rate, tau = step_fit(time, step, STEP_AT_S)
    return Parameters(
        iunit=iunit,
        gain_step=(reference["i16_g31"] - reference["i16_g0"]) / (31 * reference["i16_g16"]),
        wt=reference["i16_g16"] / iunit,
        wb3=reference["i8_g16"] / iunit, wb2=reference["i4_g16"] / iunit,
        wb1=reference["i2_g16"] / iunit, wb0=reference["i1_g16"] / iunit,
        otrim_step=reference["itrim_g16"] / (31 * iunit),
        r1=r1, r2=r2, r3=r3, vos=vos,
        voc_error=float(np.mean(voc)) - VCM_RATIO * VREF_V,
        tau=tau, slew_rate=slew_rate)


# The specification's 17 codes show every value of each nibble, but bits i and i + 4 move
# together in them, so the codes of single bits follow in the same run.
CODES = tuple(range(0, 256, 17)) + (128,)
BIT_CODES = (1, 2, 4, 8, 16, 32, 64)
COMPARED = CODES + BIT_CODES
CLOCK_PERIOD_S = 250e-9
RESET_RELEASE_S = 400e-9
# the first code is set up 100 ns ahead of the CLK rising edge at 1 us, and applied at the falling edge
FIRST_CODE_S = 900e-9
APPLY_DELAY_S = 225e-9
HOLD_CODE_S = 500e-9
READ_BEFORE_S = 5e-9
EARLY_BEFORE_S = 105e-9
COMPARE_STILL_V = 0.02 * LSB_V
PINS = ("VDD 0 VREF CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 "
        "OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0")


def bit_sources(codes, vdd, hold=HOLD_CODE_S, first=FIRST_CODE_S, edge=EDGE_S):
    """PWL sources D7 to D0, through 1 kohm, that present each code in turn."""
    lines = []
    for bit in range(7, -1, -1):
        level = [vdd * ((code >> bit) & 1) for code in codes]
        corners = [f"0 {level[0]:g}"]
        for index in range(1, len(codes)):
            if level[index] != level[index - 1]:
                at = first + index * hold
                corners += [f"{at:g} {level[index - 1]:g}", f"{at + edge:g} {level[index]:g}"]
        lines += [f"vd{bit} d{bit}_s 0 pwl({' '.join(corners)})", f"rd{bit} d{bit}_s D{bit} 1k"]
    return lines


def clocked_deck(title, includes, dut, codes, vdd, first=FIRST_CODE_S, reads=None):
    """A clocked run through the codes, printing Vod at the end of each code's hold and 100 ns before.

    The reads may be given as times instead, for a run that probes the timing.
    """
    first_apply = FIRST_CODE_S + APPLY_DELAY_S
    if reads is None:
        reads = [first_apply + (index + 1) * HOLD_CODE_S - READ_BEFORE_S for index in range(len(codes))]
    lines = [f"* {title}", *includes, f".param vdd={vdd}",
             f".include {ROOT / 'benches' / 'trims.inc'}",
             "vdd VDD 0 {vdd}", "vref vref_s 0 0.6", "rref vref_s VREF 10k",
             f"vclk clk_s 0 pulse(0 {{vdd}} {CLOCK_PERIOD_S:g} 0.2n 0.2n {CLOCK_PERIOD_S / 2 - 0.2e-9:g} {CLOCK_PERIOD_S:g})",
             "rclk clk_s CLK 1k",
             f"vrst rst_s 0 pwl(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + EDGE_S:g} {{vdd}})", "rrst rst_s RST_N 1k",
             *bit_sources(codes, vdd, first=first), dut, "cloadp OUTP 0 2p", "cloadn OUTN 0 2p",
             ".control", "set num_threads=1", "save v(OUTP) v(OUTN)"]
    end = max(first_apply + len(codes) * HOLD_CODE_S, max(reads) + READ_BEFORE_S)
    # the readings fall in settled holds, so steps of up to 5 ns between the clock edges suffice;
    # the edges are breakpoints of the pulse and pwl sources and are resolved at any largest step
    lines += [f"tran 0.2n {end + 10e-9:g} 0 5n", "let vod = v(outp) - v(outn)"]
    for index, read in enumerate(reads):
        lines += [f"meas tran vod_{index} find vod at={read:g}",
                  f"meas tran early_{index} find vod at={read - EARLY_BEFORE_S + READ_BEFORE_S:g}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_clocked(values, codes, name):
    """Vod at each code of a clocked run, refusing a reading that still moves."""
    return settled(values, [f"code {code}" for code in codes], COMPARE_STILL_V, name)


def clocked_wanted(codes):
    return [f"{kind}_{index}" for index in range(len(codes)) for kind in ("vod", "early")]


def transistor_codes(header, netlist, folder, vdd, codes=COMPARED):
    """komtrim in transistors clocked through the codes."""
    dut = f"xdut {PINS} OUTP OUTN komtrim"
    includes = [header, f".include {netlist}", f".include {ROOT / 'spice' / 'komtrim.spice'}"]
    text = clocked_deck("komtrim clocked through the comparison codes", includes, dut, codes, vdd)
    values = ngspice.run(text, folder, "codes_transistors", clocked_wanted(codes), minutes=40)
    return read_clocked(values, codes, "transistors")


def model_codes(parameters, folder, vdd, temp=27, codes=COMPARED):
    """The Verilog-A model clocked through the codes, with the same sources."""
    dut = f"ndut {PINS} OUTP OUTN komtrim_va"
    includes = [f".control\npre_osdi {OSDI}\n.endc", parameters.model_line(), f".temp {temp}"]
    text = clocked_deck("komtrim model clocked through the comparison codes", includes, dut, codes, vdd)
    values = ngspice.run(text, folder, "codes_model", clocked_wanted(codes))
    return read_clocked(values, codes, "model")


def static_deck(parameters, vdd, temp, codes, gtrim=16, otrim=0, changes=None, title="komtrim model, static"):
    """The model's operating point at each code, CLK low and RST_N high, printing vod_<code>."""
    code_sources = []
    for bit in range(7, -1, -1):
        code_sources.append(f"vd{bit} D{bit} 0 0")
    lines = [f"* {title}", f".control\npre_osdi {OSDI}\n.endc", parameters.model_line(**(changes or {})),
             f".temp {temp}", f".param vdd={vdd}", f".include {ROOT / 'benches' / 'trims.inc'}",
             f".param gtrim={gtrim} otrim={otrim}",
             "vdd VDD 0 {vdd}", "vref VREF 0 0.6", "vclk CLK 0 0", "vrst RST_N 0 {vdd}", *code_sources,
             f"ndut {PINS} OUTP OUTN komtrim_va",
             ".control", "set num_threads=1", "set numdgt=9"]
    for code in codes:
        lines += [f"alter vd{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(7, -1, -1)]
        lines += ["op", f"let vod_{code} = v(outp) - v(outn)", f"let voc_{code} = (v(outp) + v(outn))/2",
                  f"print vod_{code} voc_{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class ModelTarget:
    """The model served to the trim procedure: write(gtrim, otrim) and read(code), three codes a run."""

    def __init__(self, parameters, folder, vdd=1.8, temp=27, changes=None, name="model"):
        self.parameters, self.folder, self.vdd, self.temp = parameters, Path(folder), vdd, temp
        self.changes, self.name = changes, name
        self.gtrim, self.otrim = 16, 0
        self.cache = {}

    def write(self, gtrim, otrim):
        self.gtrim, self.otrim = int(gtrim), int(otrim)

    def read(self, code):
        key = (self.gtrim, self.otrim)
        if key not in self.cache:
            codes = (0, 128, 255)
            text = static_deck(self.parameters, self.vdd, self.temp, codes, self.gtrim, self.otrim, self.changes)
            values = ngspice.run(text, self.folder, f"{self.name}_{self.gtrim}_{self.otrim}",
                                 [f"vod_{value}" for value in codes])
            self.cache[key] = {value: values[f"vod_{value}"] for value in codes}
        return self.cache[key][code]

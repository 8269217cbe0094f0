"""Production trim of gain and mid-code offset.

The procedure talks to the part through a target with two calls, write(gtrim, otrim) and
read(code), the latter returning Vod in volts. Benches serve it with settled outputs of the
transistor netlist, and a tester or the behavioural model can serve it the same way.
"""

import dataclasses
import math

from .measure import IDEAL_SPAN_V, MID_CODE, gain_error, mid_code_offset

GTRIM_NOMINAL = 16
GTRIM_MAX = 31
GTRIM_STEP = 0.0025
OTRIM_MAX = 31
OTRIM_STEP_LSB = 0.5
# a reading beyond the outputs' reach at the trim extremes is a fault of the measurement
VOD_LIMIT_V = 0.75


class TrimError(RuntimeError):
    """A reading that cannot be trusted, or an error beyond the trim range."""


@dataclasses.dataclass
class Readings:
    zero: float
    mid: float
    full: float

    @property
    def offset_lsb(self):
        return mid_code_offset(self.mid)

    @property
    def gain_error_pct(self):
        return gain_error(self.zero, self.full)


@dataclasses.dataclass
class Result:
    gtrim: int
    otrim: int
    before: Readings
    after: Readings


def _reading(target, code):
    value = target.read(code)
    if value is None:
        raise TrimError(f"no reading at code {code}")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"reading at code {code} is not a number: {value!r}") from None
    if not math.isfinite(volts):
        raise TrimError(f"reading at code {code} is not finite: {volts}")
    if abs(volts) > VOD_LIMIT_V:
        raise TrimError(f"reading at code {code} is {volts:.4f} V, beyond the +-{VOD_LIMIT_V} V the outputs can reach")
    return volts


def read_all(target):
    readings = Readings(*(_reading(target, code) for code in (0, MID_CODE, 255)))
    if not readings.zero < readings.mid < readings.full:
        raise TrimError(f"readings are not monotonic: Vod(0) = {readings.zero:.5f} V, "
                        f"Vod(128) = {readings.mid:.5f} V, Vod(255) = {readings.full:.5f} V")
    return readings


def trim_codes(readings, gtrim=GTRIM_NOMINAL, otrim=0):
    """Trim codes that cancel the gain error and offset seen at the given codes."""
    gain = (readings.full - readings.zero) / IDEAL_SPAN_V
    relative = gain / (1 + GTRIM_STEP * (gtrim - GTRIM_NOMINAL))
    new_gtrim = GTRIM_NOMINAL + round((1 / relative - 1) / GTRIM_STEP)
    if not 0 <= new_gtrim <= GTRIM_MAX:
        raise TrimError(f"gain error {(relative - 1) * 100:+.2f} % needs GTRIM {new_gtrim}, outside 0 to {GTRIM_MAX}")

    # the offset trim current scales with the reference, as the signal does
    scale = (1 + GTRIM_STEP * (new_gtrim - GTRIM_NOMINAL)) / (1 + GTRIM_STEP * (gtrim - GTRIM_NOMINAL))
    untrimmed = readings.offset_lsb - otrim * OTRIM_STEP_LSB
    new_otrim = round(-untrimmed * scale / OTRIM_STEP_LSB)
    if abs(new_otrim) > OTRIM_MAX:
        raise TrimError(f"offset {untrimmed:+.2f} LSB needs OTRIM {new_otrim}, outside +-{OTRIM_MAX}")
    return new_gtrim, new_otrim


def trim(target):
    """Read at nominal trims, write both trim codes, and read again."""
    target.write(GTRIM_NOMINAL, 0)
    before = read_all(target)
    gtrim, otrim = trim_codes(before)
    target.write(gtrim, otrim)
    after = read_all(target)
    return Result(gtrim, otrim, before, after)

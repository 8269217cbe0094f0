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


def gain_code(readings, gtrim=GTRIM_NOMINAL):
    """Gain trim code that cancels the gain error seen at the given code."""
    gain = (readings.full - readings.zero) / IDEAL_SPAN_V
    relative = gain / (1 + GTRIM_STEP * (gtrim - GTRIM_NOMINAL))
    new_gtrim = GTRIM_NOMINAL + round((1 / relative - 1) / GTRIM_STEP)
    if not 0 <= new_gtrim <= GTRIM_MAX:
        raise TrimError(f"gain error {(relative - 1) * 100:+.2f} % needs GTRIM {new_gtrim}, outside 0 to {GTRIM_MAX}")
    return new_gtrim


def offset_code(readings, otrim=0):
    """Offset trim code that cancels the mid-code offset seen at the given code.

    The offset trim current scales with the reference, as the signal does, so its step is half an
    LSB of the gain that the readings show.
    """
    gain = (readings.full - readings.zero) / IDEAL_SPAN_V
    step = OTRIM_STEP_LSB * gain
    untrimmed = readings.offset_lsb - otrim * step
    new_otrim = round(-untrimmed / step)
    if abs(new_otrim) > OTRIM_MAX:
        raise TrimError(f"offset {untrimmed:+.2f} LSB needs OTRIM {new_otrim}, outside +-{OTRIM_MAX}")
    return new_otrim


def trim(target):
    """Read at nominal trims and write the gain trim, then read again and write the offset trim.

    The offset is read after the gain trim because a gain trim moves an offset that comes from
    currents and leaves one that comes from the amplifier, and the readings cannot tell them apart.
    """
    target.write(GTRIM_NOMINAL, 0)
    before = read_all(target)
    gtrim = gain_code(before)
    target.write(gtrim, 0)
    gained = read_all(target)
    otrim = offset_code(gained)
    target.write(gtrim, otrim)
    after = read_all(target)
    return Result(gtrim, otrim, before, after)

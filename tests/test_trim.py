import math

import pytest

from komtrim.measure import LSB_V
from komtrim.trim import TrimError, trim, gain_code, offset_code, read_all, Readings


class IdealPart:
    """An ideal DAC with a chosen gain error and offset, trimmed as the macro is."""

    def __init__(self, gain_error_pct=0.0, offset_lsb=0.0, otrim_sign=1, gtrim_sign=1, offset_current=False):
        self.gain = 1 + gain_error_pct / 100
        self.offset = offset_lsb * LSB_V
        self.offset_current = offset_current
        self.otrim_sign = otrim_sign
        self.gtrim_sign = gtrim_sign
        self.gtrim, self.otrim = 16, 0

    def write(self, gtrim, otrim):
        self.gtrim, self.otrim = gtrim, otrim

    def read(self, code):
        scale = self.gain * (1 + self.gtrim_sign * 0.0025 * (self.gtrim - 16))
        trim_current = self.otrim_sign * self.otrim * LSB_V / 2
        if self.offset_current:
            return scale * ((code - 127.5) * LSB_V + trim_current + self.offset / self.gain)
        return scale * ((code - 127.5) * LSB_V + trim_current) + self.offset


@pytest.mark.parametrize("offset", [3.0, -3.0, 10.2, -0.7])
def test_known_offset_is_cancelled(offset):
    result = trim(IdealPart(offset_lsb=offset))
    assert result.otrim == round(-offset / 0.5)
    assert abs(result.after.offset_lsb) <= 0.25 + 1e-9


def test_offset_sign_flip_is_caught():
    # a part whose offset trim acts the other way round doubles the offset
    result = trim(IdealPart(offset_lsb=3.0, otrim_sign=-1))
    assert abs(result.after.offset_lsb) > 5


@pytest.mark.parametrize("error, gtrim", [(2.0, 8), (-2.0, 24), (3.0, 4), (-3.5, 31), (0.1, 16)])
def test_known_gain_error_both_directions(error, gtrim):
    result = trim(IdealPart(gain_error_pct=error))
    assert result.gtrim == gtrim
    assert abs(result.after.gain_error_pct) <= 0.13


def test_gain_sign_flip_is_caught():
    result = trim(IdealPart(gain_error_pct=2.0, gtrim_sign=-1))
    assert abs(result.after.gain_error_pct) > 3.5


def test_combined_errors():
    result = trim(IdealPart(gain_error_pct=-1.5, offset_lsb=-4.3))
    assert result.before.gain_error_pct == pytest.approx(-1.5, abs=1e-9)
    assert result.before.offset_lsb == pytest.approx(-4.3 - 0.5 * 0.015, abs=1e-6)
    assert abs(result.after.gain_error_pct) <= 0.13
    assert abs(result.after.offset_lsb) <= 0.26


class Garbled(IdealPart):
    def __init__(self, code, value):
        super().__init__()
        self.code, self.value = code, value

    def read(self, code):
        return self.value if code == self.code else super().read(code)


@pytest.mark.parametrize("code, value, words", [
    (128, math.nan, "not finite"),
    (0, None, "no reading"),
    (255, "1.2x", "not a number"),
    (255, 2.5, "beyond"),
    (0, math.inf, "not finite"),
])
def test_garbled_readings_fail(code, value, words):
    with pytest.raises(TrimError, match=words):
        trim(Garbled(code, value))


def test_non_monotonic_pair_fails():
    with pytest.raises(TrimError, match="not monotonic"):
        trim(Garbled(255, -0.5))


def test_reversed_mid_reading_fails():
    with pytest.raises(TrimError, match="not monotonic"):
        trim(Garbled(128, -0.65))


def test_errors_beyond_range_fail():
    with pytest.raises(TrimError, match="GTRIM"):
        trim(IdealPart(gain_error_pct=6.0))
    with pytest.raises(TrimError, match="OTRIM"):
        trim(IdealPart(offset_lsb=20.0))


def test_codes_account_for_written_trims():
    part = IdealPart(gain_error_pct=1.0, offset_lsb=2.0)
    fresh = Readings(*(IdealPart(1.0, 2.0).read(c) for c in (0, 128, 255)))
    part.write(20, -3)
    readings = read_all(part)
    assert gain_code(readings, 20) == gain_code(fresh)
    assert offset_code(readings, -3) == offset_code(fresh)


# the offset is read again after the gain trim, so large offsets with large gain errors trim
# whether they come from the amplifier or from currents that the gain trim scales
@pytest.mark.parametrize("current", [False, True])
@pytest.mark.parametrize("error, offset", [(-3.4, 14.0), (-3.4, -14.0), (3.5, 14.0), (3.5, -14.0)])
def test_large_offset_with_large_gain_error(error, offset, current):
    result = trim(IdealPart(gain_error_pct=error, offset_lsb=offset, offset_current=current))
    assert abs(result.after.gain_error_pct) <= 0.13
    assert abs(result.after.offset_lsb) <= 0.26

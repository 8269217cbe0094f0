import math

import numpy as np
import pytest

from komtrim import measure
from komtrim.measure import LSB_V, MeasurementError


def ideal(gain=1.0, offset=0.0):
    return gain * (np.arange(256) - 127.5) * LSB_V + offset


def test_ideal_transfer():
    figures = measure.transfer(ideal())
    assert figures["span_v"] == pytest.approx(1.19531, abs=1e-5)
    assert figures["dnl_max_lsb"] < 1e-9
    assert figures["inl_max_lsb"] < 1e-9
    assert figures["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_gain_and_offset():
    figures = measure.transfer(ideal(gain=1.02, offset=3 * LSB_V))
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["offset_lsb"] == pytest.approx(3 + 0.5 * 0.02, abs=1e-9)
    assert figures["span_v"] == pytest.approx(1.02 * 255 * LSB_V)
    assert figures["dnl_max_lsb"] < 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_known_dnl_step_either_sign(sign):
    vod = ideal()
    vod[128:] += sign * 0.4 * LSB_V
    figures = measure.transfer(vod)
    lsb = (vod[-1] - vod[0]) / 255
    assert figures["dnl_worst_code"] == 128
    assert figures["dnl_max_lsb"] == pytest.approx(abs((LSB_V + sign * 0.4 * LSB_V) / lsb - 1), rel=1e-9)
    assert 0.39 < figures["dnl_max_lsb"] < 0.41


@pytest.mark.parametrize("order", [(1.5, -0.5), (-0.5, 1.5)])
def test_worst_inl_taken_by_magnitude_in_either_order(order):
    vod = ideal()
    vod[60] += order[0] * LSB_V
    vod[190] += order[1] * LSB_V
    figures = measure.transfer(vod)
    assert figures["inl_max_lsb"] == pytest.approx(1.5, rel=1e-9)
    assert figures["inl_worst_code"] == (60 if order[0] == 1.5 else 190)


def test_bow_gives_inl_not_dnl():
    codes = np.arange(256)
    vod = ideal() + 2 * LSB_V * (1 - ((codes - 127.5) / 127.5) ** 2)
    figures = measure.transfer(vod)
    assert figures["inl_max_lsb"] == pytest.approx(2.0, rel=1e-3)
    assert figures["dnl_max_lsb"] < 0.07


@pytest.mark.parametrize("bad, words", [
    (lambda v: v[:255], "256"),
    (lambda v: np.where(np.arange(256) == 7, np.nan, v), "not finite"),
    (lambda v: -v, "inverted"),
    (lambda v: ["x"] * 256, "not numbers"),
])
def test_garbled_sweep_fails(bad, words):
    with pytest.raises(MeasurementError, match=words):
        measure.transfer(bad(ideal()))


def test_common_mode_range_both_orders():
    assert measure.common_mode_range([0.91, 0.88, 0.93]) == (0.88, 0.93)
    assert measure.common_mode_range([0.93, 0.88, 0.91]) == (0.88, 0.93)
    with pytest.raises(MeasurementError):
        measure.common_mode_range([])
    with pytest.raises(MeasurementError):
        measure.common_mode_range([0.9, math.nan])


def exponential(tau, step=1.2, edge=100e-9, delay=5e-9, stop=2.2e-6, samples=20001):
    time = np.linspace(0, stop, samples)
    late = np.clip(time - edge - delay, 0, None)
    value = -0.6 + step * (1 - np.exp(-late / tau))
    return time, value


def test_settling_of_known_exponential():
    tau = 20e-9
    time, value = exponential(tau)
    settle, final = measure.settling_time(time, value, 100e-9, 2e-6)
    expected = 5e-9 + tau * math.log(1.2 / (LSB_V / 2))
    assert final == pytest.approx(0.6, abs=1e-9)
    assert settle == pytest.approx(expected, rel=2e-3)


def test_settling_doubles_with_tau():
    short, _ = measure.settling_time(*exponential(10e-9), 100e-9, 2e-6)
    long, _ = measure.settling_time(*exponential(20e-9), 100e-9, 2e-6)
    assert long / short == pytest.approx((5 + 20 * 7.848) / (5 + 10 * 7.848), rel=1e-2)


def test_settling_falling_step_is_the_same():
    time, value = exponential(15e-9)
    rising, _ = measure.settling_time(time, value, 100e-9, 2e-6)
    falling, final = measure.settling_time(time, -value, 100e-9, 2e-6)
    assert falling == pytest.approx(rising, rel=1e-9)
    assert final == pytest.approx(-0.6, abs=1e-9)


def test_settling_counts_from_the_edge():
    time, value = exponential(15e-9, edge=300e-9)
    early, _ = measure.settling_time(time, value, 100e-9, 2e-6)
    right, _ = measure.settling_time(time, value, 300e-9, 1.8e-6)
    assert early - right == pytest.approx(200e-9, rel=1e-3)


def test_unsettled_waveform_gives_window():
    time = np.linspace(0, 2.2e-6, 2201)
    value = 1e6 * time
    settle, _ = measure.settling_time(time, value, 100e-9, 2e-6)
    assert settle == 2e-6


def test_settling_bad_inputs():
    time, value = exponential(10e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.settling_time(time, value, 100e-9, 3e-6)
    with pytest.raises(MeasurementError, match="rise"):
        measure.settling_time(time[::-1], value, 100e-9, 2e-6)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.settling_time(time, np.where(time > 1e-6, np.nan, value), 100e-9, 2e-6)
    with pytest.raises(MeasurementError, match="expected"):
        measure.settling_time(time, value[:-3], 100e-9, 2e-6)


def test_excursion_both_signs():
    time = np.linspace(0, 1e-6, 1001)
    dip = 0.6 - 0.08 * np.exp(-((time - 300e-9) / 20e-9) ** 2) + 0.03 * np.exp(-((time - 600e-9) / 20e-9) ** 2)
    assert measure.excursion(time, dip, 100e-9, 900e-9) == pytest.approx(0.08, rel=1e-3)
    assert measure.excursion(time, 1.2 - dip, 100e-9, 900e-9) == pytest.approx(0.08, rel=1e-3)
    assert measure.excursion(time, dip, 500e-9, 900e-9) == pytest.approx(0.03, rel=1e-3)


def test_crossings_direction():
    time = np.linspace(0, 1e-6, 1001)
    clock = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / 250e-9 + 1e-3))
    rising = measure.crossings(time, clock, 0.9, rising=True)
    falling = measure.crossings(time, clock, 0.9, rising=False)
    assert rising[0] == pytest.approx(250e-9, abs=1.1e-9)
    assert falling[0] == pytest.approx(125e-9, abs=1.1e-9)
    assert len(rising) == 4 and len(falling) == 4


def test_held_value_reads_the_end_and_its_movement():
    time = np.linspace(0, 4e-6, 401)
    value = 0.9 + 1e-3 * np.exp(-time / 0.5e-6)
    level, moved = measure.held_value(time, value, 4e-6, 1e-6)
    assert level == pytest.approx(0.9 + 1e-3 * math.exp(-8), rel=1e-12)
    assert moved == pytest.approx(1e-3 * (math.exp(-6) - math.exp(-8)), rel=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.held_value(time, value, 4.5e-6, 1e-6)


def test_supply_shift_needs_the_same_finite_codes():
    low = {0: (-0.6, 0.9), 255: (0.6, 0.9)}
    with pytest.raises(MeasurementError, match="codes"):
        measure.supply_shift(low, {0: (-0.6, 0.9)})
    with pytest.raises(MeasurementError, match="codes"):
        measure.supply_shift({}, {})
    with pytest.raises(MeasurementError, match="not finite"):
        measure.supply_shift(low, {0: (-0.6, 0.9), 255: (math.nan, 0.9)})


def two_steps(bumps=(), plain=100e-9, carry=350e-9, tau=5e-9, spacing=10e-12):
    """Two one-LSB rising steps from different levels, the second with Gaussian bumps (height, time, width)."""
    time = np.arange(0, 600e-9, spacing)
    value = np.full(time.size, -1.5 * LSB_V)
    for edge in (plain, carry):
        late = np.clip(time - edge, 0, None)
        value += LSB_V * (1 - np.exp(-late / tau))
    for height, at, width in bumps:
        value += height * np.exp(-((time - carry - at) / width) ** 2)
    return time, value


def test_step_difference_of_known_bump():
    time, value = two_steps([(-0.4e-3, 0.5e-9, 0.2e-9)])
    peak, at, area = measure.step_difference(time, value, 350e-9, 100e-9, 125e-9)
    assert peak == pytest.approx(-0.4e-3, rel=1e-3)
    assert at == pytest.approx(0.5e-9, abs=11e-12)
    assert area == pytest.approx(-0.4e-3 * 0.2e-9 * math.sqrt(math.pi), rel=1e-3)


def test_step_difference_of_equal_steps_is_zero():
    time, value = two_steps()
    peak, _, area = measure.step_difference(time, value, 350e-9, 100e-9, 125e-9)
    assert peak == pytest.approx(0, abs=1e-12)
    assert area == pytest.approx(0, abs=1e-21)


def test_step_difference_swapped_edges_flip_the_sign():
    time, value = two_steps([(0.3e-3, 2e-9, 0.5e-9)])
    peak, at, area = measure.step_difference(time, value, 100e-9, 350e-9, 125e-9)
    assert peak == pytest.approx(-0.3e-3, rel=1e-3)
    assert at == pytest.approx(2e-9, abs=11e-12)
    assert area == pytest.approx(-0.3e-3 * 0.5e-9 * math.sqrt(math.pi), rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.5e-3), (0.5e-3, -0.3e-3)])
def test_step_difference_peak_by_size_in_either_order(first, second):
    time, value = two_steps([(first, 1e-9, 0.2e-9), (second, 4e-9, 0.2e-9)])
    peak, at, area = measure.step_difference(time, value, 350e-9, 100e-9, 125e-9)
    larger = first if abs(first) > abs(second) else second
    assert peak == pytest.approx(larger, rel=1e-3)
    assert at == pytest.approx(1e-9 if larger == first else 4e-9, abs=11e-12)
    assert area == pytest.approx((first + second) * 0.2e-9 * math.sqrt(math.pi), rel=1e-3)


def test_step_difference_area_is_net():
    time, value = two_steps([(0.4e-3, 1e-9, 0.3e-9), (-0.4e-3, 3e-9, 0.3e-9)])
    peak, _, area = measure.step_difference(time, value, 350e-9, 100e-9, 125e-9)
    assert abs(peak) == pytest.approx(0.4e-3, rel=1e-3)
    assert area == pytest.approx(0, abs=1e-18)


def test_step_difference_only_inside_the_window():
    time, value = two_steps([(0.2e-3, 1e-9, 0.2e-9), (0.9e-3, 140e-9, 0.2e-9), (0.9e-3, -3e-9, 0.2e-9)])
    peak, at, _ = measure.step_difference(time, value, 350e-9, 100e-9, 125e-9)
    assert peak == pytest.approx(0.2e-3, rel=1e-3)
    assert at == pytest.approx(1e-9, abs=11e-12)


def test_step_difference_bad_inputs():
    time, value = two_steps()
    with pytest.raises(MeasurementError, match="outside"):
        measure.step_difference(time, value, 500e-9, 100e-9, 125e-9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.step_difference(time, value, 350e-9, 0.5e-9, 125e-9)
    with pytest.raises(MeasurementError, match="positive"):
        measure.step_difference(time, value, 350e-9, 100e-9, 0)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.step_difference(time, np.where(time > 351e-9, np.nan, value), 350e-9, 100e-9, 125e-9)
    with pytest.raises(MeasurementError, match="expected"):
        measure.step_difference(time, value[:-3], 350e-9, 100e-9, 125e-9)
    with pytest.raises(MeasurementError, match="not numbers"):
        measure.step_difference(time, ["x"] * time.size, 350e-9, 100e-9, 125e-9)

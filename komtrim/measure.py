"""Figures of the DAC from simulated or measured data, in the project's conventions."""

import math

import numpy as np

FULL_SCALE_V = 1.2
CODES = 256
LSB_V = FULL_SCALE_V / CODES
IDEAL_SPAN_V = (CODES - 1) * LSB_V
MID_CODE = 128


class MeasurementError(ValueError):
    """Data that cannot give the figure asked for."""


def _finite(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one row of values")
    if length is not None and array.size != length:
        raise MeasurementError(f"{name}: expected {length} values, got {array.size}")
    if array.size and not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasurementError(f"{name}: value {bad} is not finite")
    return array


def transfer(vod):
    """Span, end-point DNL and INL, mid-code offset and gain error of a 256-code sweep of Vod."""
    vod = _finite("Vod", vod, CODES)
    span = vod[-1] - vod[0]
    if span <= 0:
        raise MeasurementError(f"Vod(255) - Vod(0) = {span:.6g} V: the transfer is inverted or flat")
    lsb = span / (CODES - 1)
    codes = np.arange(CODES)
    dnl = np.diff(vod) / lsb - 1
    inl = (vod - (vod[0] + lsb * codes)) / lsb
    return {
        "span_v": span,
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "dnl_worst_code": int(np.argmax(np.abs(dnl))) + 1,
        "inl_worst_code": int(np.argmax(np.abs(inl))),
        "offset_lsb": mid_code_offset(vod[MID_CODE]),
        "gain_error_pct": gain_error(vod[0], vod[-1]),
        "dnl": dnl,
        "inl": inl,
    }


def mid_code_offset(vod_mid):
    """Offset at code 128, in LSB: the ideal Vod there is half an LSB."""
    value = float(vod_mid)
    if not math.isfinite(value):
        raise MeasurementError("Vod(128) is not finite")
    return (value - LSB_V / 2) / LSB_V


def gain_error(vod_zero, vod_full):
    """Gain error of the span from code 0 to 255, in percent."""
    low, high = float(vod_zero), float(vod_full)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise MeasurementError("Vod(0) or Vod(255) is not finite")
    return (high - low - IDEAL_SPAN_V) / IDEAL_SPAN_V * 100


def common_mode_range(voc):
    """Lowest and highest output common mode over a sweep."""
    voc = _finite("Voc", voc)
    if voc.size == 0:
        raise MeasurementError("Voc: no values")
    return float(np.min(voc)), float(np.max(voc))


def held_value(time, value, at, span):
    """The value of a waveform at a time, and how far it moved (peak to peak) over the span before it."""
    time, value = _waveform(time, value)
    inside = _window(time, at - span, at)
    return float(np.interp(at, time, value)), float(np.ptp(value[inside]))


def supply_shift(low, high):
    """Lowest and highest Voc over two supplies, and the largest change of Vod between them in LSB.

    low and high map each code to its settled (Vod, Voc) at the lower and at the higher supply.
    """
    if not low or sorted(low) != sorted(high):
        raise MeasurementError(f"codes {sorted(low)} at the lower supply against {sorted(high)} at the higher")
    voc = _finite("Voc", [pair[1] for pair in (*low.values(), *high.values())])
    shift = _finite("Vod shift", [high[code][0] - low[code][0] for code in sorted(low)])
    worst = int(np.argmax(np.abs(shift)))
    return {
        "vocm_min_v": float(np.min(voc)),
        "vocm_max_v": float(np.max(voc)),
        "vod_shift_lsb": float(abs(shift[worst])) / LSB_V,
        "vod_shift_code": sorted(low)[worst],
    }


def _window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s lies outside the data ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return (time >= start) & (time <= stop)


def _waveform(time, value):
    time = _finite("time", time)
    value = _finite("value", value, time.size)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise at every sample")
    return time, value


def settling_time(time, value, edge, window, final_span=100e-9, tolerance=LSB_V / 2):
    """Time from the edge to the last exit from final +- tolerance, final being the mean of the last final_span of the window.

    A waveform still outside the band at the end of the window gives the window length.
    """
    time, value = _waveform(time, value)
    end = edge + window
    inside = _window(time, edge, end)
    tail = _window(time, end - final_span, end)
    final = float(np.mean(value[tail]))
    times, error = time[inside], np.abs(value[inside] - final)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last == times.size - 1:
        return window, final
    # linear interpolation to the band edge
    before, after = error[last], error[last + 1]
    share = (before - tolerance) / (before - after)
    return float(times[last] + share * (times[last + 1] - times[last]) - edge), final


def excursion(time, value, start, stop):
    """Largest move of a waveform from its value at start, within start to stop."""
    time, value = _waveform(time, value)
    inside = _window(time, start, stop)
    reference = float(np.interp(start, time, value))
    return float(np.max(np.abs(value[inside] - reference)))


def crossings(time, value, level, rising=True):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    time, value = _waveform(time, value)
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def glitch(time, value, edge, final, stop, share=0.1):
    """Largest move of a step against its direction, from the edge until the waveform has passed its
    value at the edge by share of the step, and the time of that move after the edge.

    The switches' feedthrough can carry the output a few millivolts the right way before the glitch,
    so the window is closed only once the step is well under way and not at the first crossing.
    """
    time, value = _waveform(time, value)
    inside = _window(time, edge, stop)
    start = float(np.interp(edge, time, value))
    step = float(final) - start
    if not math.isfinite(step) or step == 0:
        raise MeasurementError(f"no step from {start:.6g} V to {final!r}")
    direction = math.copysign(1.0, step)
    times = np.concatenate(([edge], time[inside]))
    against = direction * (start - np.concatenate(([start], value[inside])))
    under_way = np.flatnonzero(against < -share * abs(step))
    if under_way.size == 0:
        raise MeasurementError(f"the step from {start:.6g} V never passes {share:.0%} of its size by {stop:.4g} s")
    worst = int(np.argmax(against[:under_way[0]]))
    return max(float(against[worst]), 0.0), float(times[worst] - edge)


def step_difference(time, value, edge, reference_edge, window, before=1e-9):
    """A step less a reference step, aligned at their edges, over window after the edges.

    Each step is the waveform after its edge less its settled value, read `before` seconds ahead of
    that edge. Gives the difference of largest size with its sign, its time after the edge, and the
    net signed area of the difference over the window (V s), in which moves of opposite sign cancel.
    Both steps are read on the union of their sample times, so peak and area are exact for the
    linearly interpolated data.
    """
    time, value = _waveform(time, value)
    if not window > 0 or not before > 0:
        raise MeasurementError(f"window {window!r} s and lead {before!r} s must be positive")
    offsets = [np.array([0.0, window])]
    for start in (edge, reference_edge):
        inside = _window(time, start - before, start + window)
        offsets.append(time[inside] - start)
    grid = np.unique(np.clip(np.concatenate(offsets), 0.0, window))

    def response(start):
        return np.interp(start + grid, time, value) - float(np.interp(start - before, time, value))

    difference = response(edge) - response(reference_edge)
    worst = int(np.argmax(np.abs(difference)))
    area = float(np.sum((difference[1:] + difference[:-1]) / 2 * np.diff(grid)))
    return float(difference[worst]), float(grid[worst]), area


def spectral_density(frequency, density, at):
    """A noise density at one frequency, interpolated on log scales."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:.4g} Hz lies outside the spectrum ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def integrated_noise(frequency, density, start, stop):
    """Rms value of a noise density (per root hertz) from start to stop.

    Between points the power density is taken as a power of frequency, as ngspice integrates it.
    """
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise MeasurementError(f"band {start:.4g} to {stop:.4g} Hz lies outside the spectrum ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    inside = (frequency > start) & (frequency < stop)
    edges = np.concatenate(([start], frequency[inside], [stop]))
    power = np.array([spectral_density(frequency, density, f) for f in edges]) ** 2
    low, high = edges[:-1], edges[1:]
    exponent = np.log(power[1:] / power[:-1]) / np.log(high / low)
    flat = np.abs(exponent + 1) < 1e-9
    slope = np.where(flat, 0.0, exponent + 1)
    area = np.where(flat, power[:-1] * low * np.log(high / low),
                    power[:-1] * low / np.where(flat, 1.0, slope) * ((high / low) ** slope - 1))
    return float(math.sqrt(np.sum(area)))


def _spectrum(frequency, density):
    frequency = _finite("frequency", frequency)
    density = _finite("density", density, frequency.size)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rise at every point")
    if np.any(density <= 0):
        raise MeasurementError(f"density: value {int(np.flatnonzero(density <= 0)[0])} is not positive")
    return frequency, density

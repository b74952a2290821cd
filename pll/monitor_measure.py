"""Measurements for the phase-error monitor: trim scans, comparator offset, averages and settling."""

import math

import numpy as np

from pll.measure import MeasurementError, _arrays

TRIM_BITS = 6
TRIM_ZERO = 32


def trim_bits(code):
    """Levels of trim0..trim5 for a code, trim5 the MSB."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** TRIM_BITS:
        raise MeasurementError(f"trim code {code!r} is outside 0 to {2 ** TRIM_BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in range(TRIM_BITS)]


def sample(time, value, at):
    """Values at the given times, linearly interpolated; a time outside the waveform fails."""
    time, value = _arrays(time, value)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size == 0 or at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError("a sample time lies outside the waveform")
    return np.interp(at, time, value)


def logic_levels(time, value, at, vdd):
    """0 or 1 at each sample time, against half the supply."""
    if not vdd > 0:
        raise MeasurementError("supply must be positive")
    return (sample(time, value, at) > vdd / 2).astype(int)


def trip_code(codes, flags):
    """Lowest code at which the flag is high, from a scan of codes and flag states.

    Returns the trip code, whether the lowest and highest codes give opposite states with
    the flag low at the bottom, and whether the flag rises exactly once along the scan.
    """
    codes = np.asarray(codes)
    flags = np.asarray(flags)
    if codes.ndim != 1 or codes.shape != flags.shape or codes.size < 2:
        raise MeasurementError("codes and flags must be equal 1-D arrays of two or more")
    if not np.all(np.isin(flags, (0, 1))):
        raise MeasurementError("flags must be 0 or 1")
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError("codes must rise along the scan")
    high = np.nonzero(flags == 1)[0]
    if high.size == 0:
        raise MeasurementError("the flag never rises, so no trip code lies in the range")
    crosses = bool(flags[0] == 0 and flags[-1] == 1)
    monotonic = bool(np.all(np.diff(flags) >= 0))
    return {"trip": int(codes[high[0]]), "crosses": crosses, "monotonic": monotonic}


def offset_fit(thresholds, trips, zero_code=TRIM_ZERO):
    """Trim step and comparator input offset from trip codes found at several thresholds.

    With the average at 0 V, code c flags when the threshold lies below
    (c - zero_code) * step - offset, so the trip code rises by one for every step of threshold
    and sits half a code above that line on average. A positive offset asks for a larger
    average before the flag rises.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if thresholds.ndim != 1 or thresholds.shape != trips.shape:
        raise MeasurementError("thresholds and trip codes must be equal 1-D arrays")
    if np.unique(thresholds).size < 2:
        raise MeasurementError("need trip codes at two different thresholds or more")
    slope, intercept = np.polyfit(thresholds, trips, 1)
    if not slope > 0:
        raise MeasurementError("the trip code does not rise with the threshold")
    step = 1.0 / slope
    offset = (intercept - zero_code - 0.5) * step
    return {"step": float(step), "offset": float(offset)}


def window(time, value, start, stop):
    """Mean and peak-to-peak of a waveform between start and stop."""
    time, value = _arrays(time, value)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("the window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three points in the window")
    grid = np.linspace(start, stop, 4001)
    sampled = np.interp(grid, time, value)
    mean = np.trapezoid(sampled, grid) / (stop - start)
    return {"mean": float(mean), "ripple": float(np.ptp(value[inside]))}


def settling_time(time, value, start, stop, tolerance, smoothing, hold):
    """Time after start from which the waveform, averaged over `smoothing`, stays within
    tolerance of its value at stop. The average removes the ripple at the toggle rate.
    A waveform that has not stayed inside for `hold` before stop has not settled."""
    time, value = _arrays(time, value)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("the settling window lies outside the waveform")
    if not 0 < smoothing < (stop - start) / 2 or not tolerance > 0 or not 0 < hold < stop - start:
        raise MeasurementError("smoothing, hold and tolerance must be positive and short against the window")
    grid = np.arange(start, stop, smoothing / 200)
    sampled = np.interp(grid, time, value)
    width = 200
    smooth = np.convolve(sampled, np.ones(width) / width, mode="valid")
    centres = grid[width // 2: width // 2 + smooth.size]
    final = smooth[-1]
    outside = np.nonzero(np.abs(smooth - final) > tolerance)[0]
    settled = float(centres[outside[-1]] - start) if outside.size else 0.0
    if settled > stop - start - hold:
        raise MeasurementError("the waveform has not settled by the end of the window")
    return settled


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("need one or more finite values")
    return float(values[np.argmax(np.abs(values))])


def expected_average(offset, vdd, period=4e-9):
    """Ideal xor average for a rising-edge offset: vdd x |offset| / reference period."""
    if not period > 0 or not vdd > 0:
        raise MeasurementError("period and supply must be positive")
    return vdd * abs(offset) / period


def in_phase(average, offset, vdd, period=4e-9):
    """True when the average sits nearer the offset's value than its antiphase complement."""
    if not all(math.isfinite(x) for x in (average, offset, vdd)):
        raise MeasurementError("average, offset and supply must be finite")
    expected = expected_average(offset, vdd, period)
    return abs(average - expected) < abs(average - (vdd - expected))

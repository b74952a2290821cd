"""Measurements for the phase-error monitor: trim scans, comparator offset, averages and settling."""

import math

import numpy as np

from pll.measure import MeasurementError, _arrays, crossings, read_figures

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


def scan_arrays(codes, flags):
    codes = np.asarray(codes)
    flags = np.asarray(flags)
    if codes.ndim != 1 or codes.shape != flags.shape or codes.size < 2:
        raise MeasurementError("codes and flags must be equal 1-D arrays of two or more")
    if not np.all(np.isin(flags, (0, 1))):
        raise MeasurementError("flags must be 0 or 1")
    return codes, flags


def trip_code(codes, flags):
    """Lowest code at which the flag is high, from a scan of codes and flag states.

    Returns the trip code, whether the lowest and highest codes give opposite states with
    the flag low at the bottom, and whether the flag rises exactly once along the scan.
    """
    codes, flags = scan_arrays(codes, flags)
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


def centred_code(up_codes, up_flags, down_codes, down_flags):
    """Trim code kept by the logic's rule from an upward and a downward scan.

    The upward scan gives F, the first code whose flag reads high, and the downward scan Q, the
    first code whose flag reads low. The code kept is (F + Q + 1) // 2. A scan without its change
    is the logic's calibration failure.
    """
    scans = []
    for codes, flags, step in ((up_codes, up_flags, 1), (down_codes, down_flags, -1)):
        codes, flags = scan_arrays(codes, flags)
        if np.any(np.diff(codes) != step):
            raise MeasurementError("the upward scan must rise and the downward scan fall by one code")
        scans.append((codes, flags))
    (up_codes, up_flags), (down_codes, down_flags) = scans
    high = np.nonzero(up_flags == 1)[0]
    low = np.nonzero(down_flags == 0)[0]
    if high.size == 0 or low.size == 0:
        raise MeasurementError("a scan ends without a change, which the logic flags as cal_fail")
    first_flag = int(up_codes[high[0]])
    first_quiet = int(down_codes[low[0]])
    return {"first_flag": first_flag, "first_quiet": first_quiet, "kept": (first_flag + first_quiet + 1) // 2}


def flag_state(time, flag, start, stop, vdd):
    """1 when the flag stays above half the supply from start to stop, 0 when it stays below,
    None when it crosses in between."""
    time, flag = _arrays(time, flag)
    if not vdd > 0:
        raise MeasurementError("supply must be positive")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("the window lies outside the waveform")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three points in the window")
    values = np.concatenate([np.interp([start, stop], time, flag), flag[inside]])
    if np.all(values > vdd / 2):
        return 1
    if np.all(values < vdd / 2):
        return 0
    return None


FLAG_AT = 70e-12
QUIET_AT = 30e-12


def case_counts(cases):
    """Missed flags (offsets of 70 ps or more that do not stay flagged) and false flags (offsets of
    30 ps or less that do not stay quiet), from (offset, state) pairs."""
    if not cases:
        raise MeasurementError("no cases to count")
    missed = false = 0
    for offset, state in cases:
        if state not in (0, 1, None):
            raise MeasurementError(f"flag state {state!r} is not 0, 1 or None")
        size = abs(offset)
        if size >= FLAG_AT - 1e-15:
            missed += state != 1
        elif size <= QUIET_AT + 1e-15:
            false += state != 0
        else:
            raise MeasurementError(f"offset {offset!r} is neither a flag case nor a quiet case")
    return {"missed": missed, "false": false}


def first_crossing(time, value, level, edge, start, stop):
    """Time of the first crossing of level between start and stop, or None."""
    time, value = _arrays(time, value)
    if not start < stop:
        raise MeasurementError("the window is empty")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points in the window")
    found = crossings(time[inside], value[inside], level, edge)
    return float(found[0]) if found.size else None


def trip_point(rising_average, falling_average, low, high):
    """Offset at which the flag changes, from the average at the rising and at the falling flag.

    Each of low and high is an (offset, settled average) pair that brackets the trip. Taking the
    mean of the two crossings cancels the comparator's delay and the ripple on the average.
    """
    (low_offset, low_average), (high_offset, high_average) = low, high
    values = (rising_average, falling_average, low_offset, low_average, high_offset, high_average)
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("averages and offsets must be finite")
    if not high_average > low_average or not high_offset > low_offset:
        raise MeasurementError("the settled averages do not rise with the offset")
    middle = (rising_average + falling_average) / 2
    return low_offset + (high_offset - low_offset) * (middle - low_average) / (high_average - low_average)


def trim_steps(currents, thresholds):
    """Input-referred size of each trim step, from the current of the held first stage.

    currents maps each code to its currents at the two threshold voltages. The current rises by one
    trim unit a code, and falls as the threshold input rises by the first stage's transconductance.
    Returns {code: step from code to code + 1} in volts for consecutive codes, and the
    transconductance.
    """
    low, high = thresholds
    if not high > low:
        raise MeasurementError("the second threshold must lie above the first")
    codes = sorted(currents)
    if len(codes) < 2 or any(b - a != 1 for a, b in zip(codes, codes[1:])):
        raise MeasurementError("need two consecutive codes or more")
    table = np.array([currents[code] for code in codes], dtype=float)
    if table.shape != (len(codes), 2) or not np.all(np.isfinite(table)):
        raise MeasurementError("each code needs a finite current at both thresholds")
    slopes = (table[:, 0] - table[:, 1]) / (high - low)
    if not np.all(slopes > 0):
        raise MeasurementError("the current does not fall as the threshold input rises")
    transconductance = float(np.mean(slopes))
    steps = np.diff(table[:, 0]) / transconductance
    return {code: float(step) for code, step in zip(codes[:-1], steps)}, transconductance


def parity_figures(log, lag, vdd):
    """In-phase decision and error from the average that the R5 deck prints for fb late by lag."""
    values = read_figures(log, ["r5_xor_mv", "r5_error_ps"])
    average = 1e-3 * values["r5_xor_mv"]
    return {"r5_in_phase": int(in_phase(average, lag, vdd)), "r5_xor_error_ps": values["r5_error_ps"]}


def crossing_figures(trips):
    """R7 figures from the upward scan of every case; a case without a trip (None) does not cross."""
    if not trips:
        raise MeasurementError("no trim scan to judge")
    figures = {"r7_crosses_all": int(all(trip is not None and trip["crosses"] for trip in trips.values()))}
    for label, trip in trips.items():
        if trip is not None:
            figures[f"r7_trip_code_{label}"] = trip["trip"]
    return figures

"""Measurements for the loop filter and the RC calibration replica."""

import re

import numpy as np

from pll.measure import MeasurementError, _arrays
from pll.pump_measure import settled_mean


def settled_value(time, value, window):
    """Mean over the last `window` seconds; fails if the waveform still moves by more than 1 mV there."""
    time, value = _arrays(time, value)
    if window <= 0 or time[-1] - time[0] < window:
        raise MeasurementError("record is shorter than the settling window")
    tail = value[time >= time[-1] - window]
    if tail.max() - tail.min() > 1e-3:
        raise MeasurementError(f"still moving by {1e3 * (tail.max() - tail.min()):.2f} mV at the end")
    return float(tail.mean())


def settling_time(time, value, final, band, start=0.0):
    """Time from `start` until value enters final ± band and stays there to the end of the record."""
    time, value = _arrays(time, value)
    if band <= 0:
        raise MeasurementError("band must be positive")
    if start < time[0] or start >= time[-1]:
        raise MeasurementError("start lies outside the record")
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasurementError("value is outside the band at the end of the record")
    after = np.nonzero(outside & (time >= start))[0]
    if after.size == 0:
        return 0.0
    index = after[-1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    edge = final + band if v0 > final else final - band
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)



def step_tails(time, value, starts, stop, band, window, least_step):
    """Settling time after each of a chain of steps, each step running to the next start or `stop`.

    Each segment must settle by its end, and its settled value must differ from the one before
    by at least `least_step`, so that a step that never happened fails instead of reading zero.
    """
    time, value = _arrays(time, value)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or np.any(np.diff(starts) <= 0) or not stop > starts[-1]:
        raise MeasurementError("step starts must rise and end before the stop")
    if starts[0] - window < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError("the record does not cover every step")
    before = settled_value(time[time <= starts[0]], value[time <= starts[0]], window)
    tails = []
    for start, end in zip(starts, list(starts[1:]) + [stop]):
        first = max(int(np.searchsorted(time, start)) - 1, 0)
        last = int(np.searchsorted(time, end, side="right"))
        segment_time, segment = time[first:last], value[first:last]
        final = settled_value(segment_time, segment, window)
        if abs(final - before) < least_step:
            raise MeasurementError(f"the step at {start:.4g} s moved by under {least_step:.3g}")
        tails.append(settling_time(segment_time, segment, final, band, max(start, segment_time[0])))
        before = final
    return tails


def trim_resistance(codes, voltages, resistances, code_count=32):
    """Table of R against code and node voltage, checked to be complete and monotonic in code.

    Returns (codes, voltages, matrix) with matrix[code index, voltage index].
    """
    codes = np.asarray(codes, dtype=int)
    voltages = np.asarray(voltages, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if not (codes.shape == voltages.shape == resistances.shape) or codes.size == 0:
        raise MeasurementError("code, voltage and resistance columns differ in length")
    if not np.all(np.isfinite(resistances)) or np.any(resistances <= 0):
        raise MeasurementError("a resistance is not a positive number")
    code_list = np.unique(codes)
    volt_list = np.unique(np.round(voltages, 6))
    if not np.array_equal(code_list, np.arange(code_count)):
        raise MeasurementError("trim codes are missing")
    matrix = np.full((code_list.size, volt_list.size), np.nan)
    for code, volt, value in zip(codes, np.round(voltages, 6), resistances):
        matrix[code, np.searchsorted(volt_list, volt)] = value
    if np.isnan(matrix).any():
        raise MeasurementError("the table has holes")
    if np.any(np.diff(matrix, axis=0) <= 0):
        raise MeasurementError("resistance does not rise with every code step")
    return code_list, volt_list, matrix


def held_resistances(time, current, starts, hold, drop, tolerance=1e-12, relative=1e-4):
    """drop / current over the last 40% of each hold of a stepped transient.

    The current is the one flowing through the network from the drop source. The record must
    reach the end of the last hold, and each hold must have settled.
    """
    time, current = _arrays(time, current)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or not hold > 0 or not drop > 0:
        raise MeasurementError("need hold starts, a positive hold and a positive drop")
    if np.any(np.diff(starts) < hold * (1 - 1e-9)):
        raise MeasurementError("holds overlap")
    if time[-1] < starts[-1] + hold * (1 - 1e-3):
        raise MeasurementError("record ends before the last hold")
    values = []
    for start in starts:
        end = min(start + hold, time[-1])
        settled = settled_mean(time, current, end - 0.4 * hold, end, tolerance, relative)
        if not settled > 0:
            raise MeasurementError(f"no current into the network in the hold at {start:.4g} s")
        values.append(drop / settled)
    return np.array(values)


def step_sizes(resistance_by_code):
    """Relative step between adjacent codes, (R[k+1] - R[k]) / R[k]."""
    values = np.asarray(resistance_by_code, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("need two codes or more")
    return np.diff(values) / values[:-1]


def ideal_network(code, units, unit_resistance, res_scale=1.0):
    """Resistance of the ideal resistors alone for a code, legs on when their bit is 0."""
    base, *bits = units
    conductance = base / unit_resistance
    for bit, weight in enumerate(bits):
        if not (code >> bit) & 1:
            conductance += weight / unit_resistance
    return res_scale / conductance


def switch_share(measured, ideal):
    """Share of a measured resistance that the switches add over the ideal resistors."""
    measured = np.asarray(measured, dtype=float)
    if np.any(measured <= 0) or ideal <= 0:
        raise MeasurementError("resistances must be positive")
    return 1.0 - ideal / measured


ROW = re.compile(r"^rc_cal_row\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def rc_cal_rows(text, codes=range(32)):
    """Start-to-done delay and threshold-crossing time for every code printed by the rc_cal bench."""
    rows = {}
    for match in ROW.finditer(text):
        try:
            code = int(float(match.group(1)))
            delay, cross = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise MeasurementError(f"garbled row {match.group(0)!r}") from None
        if not (np.isfinite(delay) and np.isfinite(cross)) or delay <= 0 or cross <= 0:
            raise MeasurementError(f"code {code}: done or the crossing was not measured")
        rows[code] = (delay, cross)
    missing = [code for code in codes if code not in rows]
    if missing:
        raise MeasurementError(f"no row for codes {missing}")
    return {code: rows[code] for code in codes}


def range_margin(delay, target, side):
    """Share by which an end code reaches past the target.

    With R·C high ("high") the lowest code must finish at or before the target, with R·C low
    ("low") the highest code at or after it. A negative margin is a miss.
    """
    for value in (delay, target):
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError("delay and target must be positive numbers")
    if side == "high":
        return (target - delay) / target
    if side == "low":
        return (delay - target) / target
    raise MeasurementError(f"unknown side {side!r}")


def range_margins(delays, target):
    """Smallest range_margin on each side from (side, delay) pairs. Both sides must be present."""
    margins = {"high": [], "low": []}
    for side, delay in delays:
        margin = range_margin(delay, target, side)
        margins[side].append(margin)
    missing = [side for side, values in margins.items() if not values]
    if missing:
        raise MeasurementError(f"no case on the {' or '.join(missing)} side")
    return {side: min(values) for side, values in margins.items()}


def worst(values):
    """The value of largest magnitude, sign kept. Fails on an empty or non-finite list."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])

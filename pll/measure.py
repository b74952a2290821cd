"""Waveform measurements used by the benches: edges, frequency, duty, phase error, power."""

import math
import re

import numpy as np


class MeasurementError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, value = _arrays(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, periods=None, start=0.0):
    """Mean frequency over the last `periods` full periods after `start` (all if None)."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if periods is not None:
        edges = edges[-(periods + 1):]
    if edges.size < 2:
        raise MeasurementError("fewer than two rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duties(time, value, level, start=0.0):
    """High time over period of each whole period that begins on a rising edge after `start`."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasurementError("a period does not hold exactly one falling edge")
        highs.append((fall[0] - first) / (second - first))
    return np.array(highs)


def duty(time, value, level, start=0.0):
    """Mean of the duties of the whole periods after `start`."""
    return float(np.mean(duties(time, value, level, start)))


def phase_errors(time, reference, feedback, level, start=0.0):
    """For each rising reference edge after `start`, the nearest feedback rising edge minus it.

    A positive error means feedback lags the reference. Returns (reference edges, errors).
    """
    ref_edges = crossings(time, reference, level, "rise")
    fb_edges = crossings(time, feedback, level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasurementError("no rising edge on reference or feedback")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for edge, index in zip(ref_edges, nearest):
        candidates = [fb_edges[i] for i in (index - 1, index) if 0 <= i < fb_edges.size]
        errors.append(min(candidates, key=lambda t: abs(t - edge)) - edge)
    return ref_edges, np.asarray(errors)


def _settled(errors, last):
    errors = np.asarray(errors, dtype=float)
    if last < 1 or errors.size < last:
        raise MeasurementError(f"need {last} settled errors, have {errors.size}")
    return errors[-last:]


def static_error(errors, last):
    """Mean of the last `last` phase errors, signed."""
    return float(np.mean(_settled(errors, last)))


def largest_error(errors, last):
    """Largest magnitude among the last `last` phase errors."""
    settled = _settled(errors, last)
    if not np.all(np.isfinite(settled)):
        raise MeasurementError("a settled phase error is missing")
    return float(np.max(np.abs(settled)))


def settled_cycle(errors, bound, hold):
    """First index from which `hold` consecutive |errors| stay within bound, else None."""
    inside = np.abs(np.asarray(errors, dtype=float)) <= bound
    run = 0
    for index, flag in enumerate(inside):
        run = run + 1 if flag else 0
        if run == hold:
            return index - hold + 1
    return None


def average_power(time, supply_current, supply_voltage, start, stop):
    """Mean power delivered by a supply over [start, stop].

    supply_current follows the SPICE sign, so a source delivering power has a negative current.
    """
    time, current = _arrays(time, supply_current)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    sampled = np.interp(grid, time, current)
    return float(-supply_voltage * np.trapezoid(sampled, grid) / (stop - start))


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def read_figures(text, names):
    """Values printed as 'name = number' in an ngspice log. Missing or garbled names fail."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{name} was not printed")
        try:
            number = float(found[name])
        except ValueError:
            raise MeasurementError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is not finite")
        values[name] = number
    return values

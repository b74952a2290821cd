"""Runs and measurements for the phase detector and charge pump benches."""

import resource
from pathlib import Path

import numpy as np

from pll import spice
from pll.measure import MeasurementError, _arrays, crossings

# The operating point of these decks can land on nan (about one deck in a hundred with some
# settings), and which deck fails changes with any solver setting, so a failed operating point is
# tried again with the next setting.
SOLVER_SETTINGS = ("noopiter", "pivrel=1e-2", "", "noopiter pivrel=1e-2")
OPERATING_POINT_FAILED = ("operating point could not be simulated", "Transient op failed")


def run_with_fallback(make_deck, folder, name, settings=SOLVER_SETTINGS):
    """Run make_deck(setting) for each solver setting until the operating point is found.

    Returns (log, cpu seconds of every attempt, attempts). Any other failure is raised at once.
    """
    cpu = 0.0
    for attempt, setting in enumerate(settings, 1):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            log, _ = spice.run(make_deck(setting), folder, name)
        except spice.SimulationError:
            log = None
            path = Path(folder) / f"{name}.log"
            text = path.read_text(errors="replace") if path.exists() else ""
            if not any(sign in text for sign in OPERATING_POINT_FAILED):
                raise
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if log is not None:
            return log, cpu, attempt
    raise spice.SimulationError(f"{Path(folder) / name}: no operating point with any solver setting")


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], which must lie inside the waveform."""
    time, value = _arrays(time, value)
    if not stop > start:
        raise MeasurementError("window stop must follow its start")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(grid, time, value)
    return float(np.trapezoid(sampled, grid) / (stop - start))


def settled_mean(time, value, start, stop, tolerance, relative=0.0):
    """Mean over the second half of [start, stop], failing if it differs from the first half
    by more than tolerance plus relative times its size."""
    middle = 0.5 * (start + stop)
    early = window_mean(time, value, start, middle)
    late = window_mean(time, value, middle, stop)
    if abs(late - early) > tolerance + relative * abs(late):
        raise MeasurementError(f"not settled: {early:.6g} then {late:.6g} over [{start:.4g}, {stop:.4g}]")
    return late


def mismatch_pct(up, down):
    """Signed up minus down current, in percent of their mean."""
    mean = 0.5 * (up + down)
    if not mean > 0:
        raise MeasurementError(f"pump currents {up!r} and {down!r} are not both positive")
    return 100.0 * (up - down) / mean


def worst(values):
    """(key, value) of the entry with the largest magnitude."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def monotonic_errors(values):
    """Indices at which a sequence meant to rise steadily fails to rise."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("need two finite values or more")
    return [int(index) + 1 for index in np.nonzero(np.diff(values) <= 0)[0]]


def pulse_widths(time, value, level, start=0.0):
    """Widths of the high pulses that begin after start, each from its rising to its falling crossing."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError("no complete pulse")
    return np.asarray(widths)


def charge(time, current, start, stop):
    """Charge delivered over [start, stop]."""
    return window_mean(time, current, start, stop) * (stop - start)


def cycle_charges(time, current, edges, period):
    """Charge of each cycle, taken from a quarter period before its reference edge."""
    return [charge(time, current, edge - period / 4, edge + 3 * period / 4) for edge in edges]


def zero_crossing(offsets, charges):
    """Offset at which the net charge per cycle crosses zero, linear between the bracketing points.

    offsets must rise. When no pair brackets zero, the end pair nearest to zero is extended.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise MeasurementError("need two offsets or more, each with its charge")
    if not np.all(np.isfinite(charges)) or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets must rise and charges must be finite")
    slopes = np.diff(charges) / np.diff(offsets)
    if np.any(slopes <= 0):
        raise MeasurementError("net charge does not rise with the reference lead")
    for index in range(offsets.size - 1):
        if charges[index] <= 0 <= charges[index + 1]:
            break
    else:
        index = 0 if charges[0] > 0 else offsets.size - 2
    return float(offsets[index] - charges[index] / slopes[index])

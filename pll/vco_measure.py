"""Oscillator figures from ring waveforms and from the band table."""

import math

import numpy as np

from pll import measure
from pll.measure import MeasurementError


def oscillation(time, positive, negative, start, periods, min_swing):
    """Frequency and differential swing of p0 - p4 over the last `periods` periods after `start`.

    A run that stopped oscillating, or one whose periods drift by more than 5%, fails.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    edges = measure.crossings(time, difference, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise MeasurementError(f"{edges.size} rising crossings after {start:.3g} s, "
                               f"need {periods + 1}")
    edges = edges[-(periods + 1):]
    lengths = np.diff(edges)
    if lengths.max() > 1.05 * lengths.min():
        raise MeasurementError("periods drift by more than 5%")
    window = (time >= edges[0]) & (time <= edges[-1])
    swing = float(difference[window].max() - difference[window].min())
    if swing < min_swing:
        raise MeasurementError(f"differential swing {swing:.3f} V is below {min_swing:.3f} V")
    if time[-1] - edges[-1] > 1.5 * lengths.mean():
        raise MeasurementError("the oscillation stopped before the end of the run")
    return periods / (edges[-1] - edges[0]), swing


def steps_per_period(time, frequency, start):
    """Period over the longest time step after `start`, to show that the step cap held."""
    time = np.asarray(time, dtype=float)
    time = time[time >= start]
    if time.size < 2:
        raise MeasurementError("no time steps after start")
    return 1.0 / (frequency * np.diff(time).max())


def _table(low, high):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasurementError("band table needs two equal lists of two bands or more")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasurementError("band table holds a non-finite frequency")
    if np.any(low <= 0) or np.any(high <= low):
        raise MeasurementError("every band must rise from its low to its high control voltage")
    return low, high


def overlaps(low, high):
    """Overlap of each adjacent pair of bands in percent of the wider band's span.

    A gap between two bands gives a negative overlap.
    """
    low, high = _table(low, high)
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    span = np.maximum(high[:-1] - low[:-1], high[1:] - low[1:])
    return 100.0 * shared / span


def centres(low, high):
    low, high = _table(low, high)
    return np.sqrt(low * high)


def steps(low, high):
    """Log step between the centres of adjacent bands; band k must be faster than band k + 1."""
    centre = centres(low, high)
    step = np.log(centre[:-1] / centre[1:])
    if np.any(step <= 0):
        worst = int(np.argmin(step))
        raise MeasurementError(f"band {worst + 1} is not slower than band {worst}")
    return step


def half_span_over_step(low, high):
    """Smallest half span of a band over the largest step between bands, both as log ratios."""
    low, high = _table(low, high)
    half_span = np.log(high / low) / 2
    return float(half_span.min() / steps(low, high).max())


def band_figures(low, high):
    """Figures of a band table ordered from the fastest band to the slowest."""
    low, high = _table(low, high)
    ratio = high / low
    step = steps(low, high)
    return {
        "lowest_ghz": float(low[-1]) / 1e9,
        "highest_ghz": float(high[0]) / 1e9,
        "overlap_pct": float(overlaps(low, high).min()),
        "tuning_ratio_min": float(ratio.min()),
        "tuning_ratio_max": float(ratio.max()),
        "largest_step_pct": 100.0 * float(np.expm1(step.max())),
        "half_span_over_step": half_span_over_step(low, high),
        "cap_ratio": float(math.sqrt((low[0] / low[-1]) * (high[0] / high[-1]))),
    }


def pick_band(target, low, high):
    """Band whose log centre lies nearest the target, among the bands that contain it."""
    low, high = _table(low, high)
    inside = np.nonzero((low <= target) & (target <= high))[0]
    if inside.size == 0:
        raise MeasurementError(f"no band reaches {target / 1e9:.3f} GHz")
    distance = np.abs(np.log(target / centres(low, high)[inside]))
    return int(inside[np.argmin(distance)])


def control_for(target, controls, frequencies):
    """Control voltage that gives `target` on a curve rising with the control voltage."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size < 2 or controls.shape != frequencies.shape:
        raise MeasurementError("need two points or more on the tuning curve")
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("tuning curve does not rise with the control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(f"{target / 1e9:.3f} GHz lies outside the curve")
    return float(np.interp(target, frequencies, controls))


def slopes(controls, frequencies):
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size < 3 or controls.shape != frequencies.shape:
        raise MeasurementError("need three points or more on the tuning curve")
    if np.any(np.diff(controls) <= 0):
        raise MeasurementError("control voltages must rise")
    return np.diff(frequencies) / np.diff(controls)


def gain_at(control, controls, frequencies):
    """Slope of the segment of the tuning curve that holds `control`."""
    gain = slopes(controls, frequencies)
    controls = np.asarray(controls, dtype=float)
    if not controls[0] <= control <= controls[-1]:
        raise MeasurementError("control voltage lies outside the curve")
    index = min(int(np.searchsorted(controls, control, side="right")) - 1, gain.size - 1)
    return float(gain[index])


def flatness_pct(controls, frequencies):
    """Largest departure of a segment's slope from the mean slope, in percent."""
    gain = slopes(controls, frequencies)
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    mean = (frequencies[-1] - frequencies[0]) / (controls[-1] - controls[0])
    if mean <= 0:
        raise MeasurementError("tuning curve does not rise")
    return float(100.0 * np.abs(gain / mean - 1).max())

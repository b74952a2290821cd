"""Damping and natural frequency fitted to a phase-step response sampled once per reference period.

The model is the phase error of a type-2 second-order loop after a phase step,

    e(t) = A·exp(-ζ·ω_n·t)·(cos(ω_d·t) - ζ·ω_n/ω_d·sin(ω_d·t)) + offset,   ω_d = ω_n·√(1 - ζ²),

with the first compared edge at t = 0. A and the settled offset enter linearly and are solved
for every trial (ζ, ω_n), which leaves a two-dimensional search.
"""

import math
from dataclasses import dataclass

import numpy as np

from pll.measure import MeasurementError

MINIMUM_SAMPLES = 16
DAMPING_GRID = (0.05, 2.0, 196)
NATURAL_POINTS = 240
REFINEMENTS = 8
SHRINK = 0.2
RESIDUAL_LIMIT = 0.08


@dataclass
class Fit:
    damping: float
    natural: float
    amplitude: float
    offset: float
    residual: float

    @property
    def natural_hz(self):
        return self.natural / (2 * math.pi)


def step_response(time, damping, natural):
    """e(t)/A of the type-2 loop, for any positive damping and natural frequency (rad/s)."""
    time = np.asarray(time, dtype=float)
    damping = np.asarray(damping, dtype=float)[..., None]
    natural = np.asarray(natural, dtype=float)[..., None]
    root = np.sqrt((1 - damping ** 2).astype(complex))

    # sin(ω_d·t)/ω_d tends to t at critical damping
    near = np.abs(root) < 1e-6
    safe = np.where(near, 1.0, root)
    ringing = np.where(near, time, np.sin(natural * safe * time) / (natural * safe))
    value = np.exp(-damping * natural * time) * (np.cos(natural * root * time)
                                                  - damping * natural * ringing)
    return np.real(value)


def _scores(errors, time, damping, natural):
    """Residual sum of squares, amplitude and offset for each (damping, natural) pair."""
    shape = np.broadcast(damping, natural).shape
    response = step_response(time, np.broadcast_to(damping, shape), np.broadcast_to(natural, shape))
    count = time.size
    total = response.sum(axis=-1)
    square = (response ** 2).sum(axis=-1)
    cross = response @ errors
    mean = errors.sum()
    determinant = square * count - total ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        amplitude = (count * cross - total * mean) / determinant
        offset = (square * mean - total * cross) / determinant
    residual = errors @ errors - amplitude * cross - offset * mean
    residual = np.where(np.isfinite(residual), residual, np.inf)
    return residual, amplitude, offset


def fit_step(errors, period):
    """Least-squares ζ, ω_n, amplitude and settled offset of a sampled phase-step response.

    Raises MeasurementError on a short or non-finite record, on a best fit at the edge of the
    searched range, and on a residual above RESIDUAL_LIMIT of the amplitude (rms).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < MINIMUM_SAMPLES:
        raise MeasurementError(f"a damping fit needs {MINIMUM_SAMPLES} errors or more in one row")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("the step response holds a non-finite error")
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"period {period!r} is not a positive time")
    if np.ptp(errors) == 0:
        raise MeasurementError("the step response is flat")
    time = np.arange(errors.size) * period

    # coarse grid, ω_n from one cycle over the record to the reference rate
    low, high = 1.0 / (errors.size * period), 1.0 / period
    dampings = np.linspace(*DAMPING_GRID)
    naturals = np.geomspace(low, high, NATURAL_POINTS)
    residual, _, _ = _scores(errors, time, dampings[:, None], naturals[None, :])
    row, column = np.unravel_index(np.argmin(residual), residual.shape)
    if row in (0, dampings.size - 1) or column in (0, naturals.size - 1):
        raise MeasurementError("the best fit lies at the edge of the searched damping or frequency")
    damping, natural = dampings[row], naturals[column]

    # zoom in around the best point
    damping_span = dampings[1] - dampings[0]
    natural_span = math.log(naturals[1] / naturals[0])
    for _ in range(REFINEMENTS):
        trial_dampings = damping + damping_span * np.linspace(-2, 2, 21)
        trial_naturals = natural * np.exp(natural_span * np.linspace(-2, 2, 21))
        residual, _, _ = _scores(errors, time, trial_dampings[:, None], trial_naturals[None, :])
        row, column = np.unravel_index(np.argmin(residual), residual.shape)
        damping, natural = trial_dampings[row], trial_naturals[column]
        damping_span *= SHRINK
        natural_span *= SHRINK

    residual, amplitude, offset = (float(value) for value in
                                   _scores(errors, time, np.array(damping), np.array(natural)))
    if not (amplitude != 0 and math.isfinite(amplitude)):
        raise MeasurementError("the fit found no step in the record")
    rms = math.sqrt(max(residual, 0.0) / errors.size) / abs(amplitude)
    if rms > RESIDUAL_LIMIT:
        raise MeasurementError(f"the record is not a second-order step response (rms residual "
                               f"{100 * rms:.1f}% of the step)")
    return Fit(float(damping), float(natural), amplitude, offset, rms)


def damping_range(fits):
    """Lowest and highest damping of a set of fits."""
    values = [fit.damping for fit in fits]
    if not values:
        raise MeasurementError("no fits to compare")
    return min(values), max(values)

import math

import numpy as np
import pytest

from pll import jitter_check, noise
from pll.measure import MeasurementError

PERIOD = 250e-12


def walk_edges(step, count, seed, error=0.0):
    """Edges of a clock whose phase takes a random walk of `step` (s rms) a period, with a white
    error of `error` (s rms) on every edge."""
    rng = np.random.default_rng(seed)
    walk = np.concatenate(([0.0], np.cumsum(rng.normal(0.0, step, count))))
    return PERIOD * np.arange(count + 1) + walk + rng.normal(0.0, error, count + 1)


@pytest.mark.parametrize("step", [0.2e-12, 0.4e-12])
def test_random_walk_grows_by_its_variance_a_period(step):
    variances = jitter_check.accumulated_variance(walk_edges(step, 20000, 3))
    slope, intercept = jitter_check.growth(jitter_check.COUNTS, variances)
    assert slope == pytest.approx(step ** 2, rel=0.1)
    assert abs(intercept) < 2 * step ** 2


def test_edge_error_sets_the_intercept_and_not_the_slope():
    step, error = 0.2e-12, 0.3e-12
    variances = jitter_check.accumulated_variance(walk_edges(step, 20000, 5, error))
    slope, intercept = jitter_check.growth(jitter_check.COUNTS, variances)
    assert slope == pytest.approx(step ** 2, rel=0.15)
    assert intercept == pytest.approx(2 * error ** 2, rel=0.25)


def test_alternating_edges_give_their_exact_variance():
    offset = 1e-12
    edges = PERIOD * np.arange(1001) + offset * (-1.0) ** np.arange(1001)
    variances = jitter_check.accumulated_variance(edges, [1, 2, 3])
    assert variances[0] == pytest.approx(4 * offset ** 2 / (1 - 1 / 1000), rel=1e-3)
    assert variances[1] == pytest.approx(0.0, abs=1e-30)
    assert variances[2] == pytest.approx(4 * offset ** 2 / (1 - 3 / 1000), rel=1e-3)


@pytest.mark.parametrize("edges", [
    PERIOD * np.arange(100),
    np.concatenate((PERIOD * np.arange(300), [np.nan])),
    PERIOD * np.arange(300)[::-1],
    np.delete(PERIOD * np.arange(300), 150),
    np.insert(PERIOD * np.arange(300), 150, 149.3 * PERIOD),
    (PERIOD * np.arange(300)).reshape(3, 100),
    np.full(300, PERIOD),
])
def test_short_garbled_skipped_or_swapped_edges_fail(edges):
    with pytest.raises(MeasurementError):
        jitter_check.accumulated_variance(edges)


def test_growth_fit_of_too_few_or_unequal_points_fails():
    with pytest.raises(MeasurementError):
        jitter_check.growth([1, 2], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        jitter_check.growth([1, 2, 3], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        jitter_check.growth([1, 2, 3], [1.0, np.nan, 3.0])


def test_seeded_samples_have_the_set_density():
    density = 3e-21
    samples = jitter_check.white_samples(density, 200000, 7)
    assert jitter_check.realized_density(samples) == pytest.approx(density, rel=0.01)
    assert np.array_equal(samples, jitter_check.white_samples(density, 200000, 7))
    with pytest.raises(MeasurementError):
        jitter_check.white_samples(0.0, 10, 7)


def test_pwl_source_starts_at_zero_and_holds_every_sample():
    samples = np.array([1e-6, -2e-6, 3e-6])
    text = jitter_check.pwl_source("noise", "p0", 1e-9, samples)
    assert text.startswith("Inoise 0 p0 pwl(")
    values = np.array([float(word) for word in text.replace("+", " ").split("(", 1)[1].rstrip(")\n").split()])
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    assert levels[:2] == pytest.approx([0.0, 0.0])
    assert times[2:] == pytest.approx(1e-9 + jitter_check.SPACING * np.arange(1, 4))
    assert levels[2:] == pytest.approx(samples)


def test_node_slope_is_half_the_density_through_the_isf():
    sensitivity, density = 2e13, 1e-21
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0] = sensitivity
    expected = 0.5 * sensitivity ** 2 * density * PERIOD / (2 * math.pi / PERIOD) ** 2
    assert jitter_check.node_slope(coefficients, PERIOD, density) == pytest.approx(expected, rel=1e-6)


def test_supply_line_agrees_with_the_ring_line_for_a_flat_isf():
    gain, density = 2.5e12, 1e-21
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0] = 2 * math.pi * gain
    assert jitter_check.supply_slope(gain, PERIOD, density) == pytest.approx(
        jitter_check.node_slope(coefficients, PERIOD, density), rel=1e-6)


def test_node_slope_takes_the_mean_square_of_the_isf():
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0], coefficients[1], coefficients[4] = 1e13, 2e13, 3e13
    flat = np.zeros_like(coefficients)
    flat[0] = math.sqrt(1e26 + 0.5 * (4e26 + 9e26))
    assert jitter_check.node_slope(coefficients, PERIOD) == pytest.approx(
        jitter_check.node_slope(flat, PERIOD), rel=1e-3)


def test_roll_off_passes_the_mean_whole_and_each_harmonic_by_sinc4():
    spacing = jitter_check.SPACING
    assert jitter_check.roll_off([1.0, 0.0, 0.0], PERIOD) == 1.0
    assert jitter_check.roll_off([0.0, 1.0, 0.0], PERIOD) == pytest.approx(np.sinc(spacing / PERIOD) ** 4)
    assert jitter_check.roll_off([0.0, 0.0, 0.0, 0.0, 1.0], PERIOD) == pytest.approx(
        np.sinc(2 * spacing / PERIOD) ** 4)


def test_a_steady_current_that_advances_the_phase_shortens_the_period():
    sensitivity, current, count = 1e13, 1e-6, 400
    edges = PERIOD * np.arange(count + 1)
    times = jitter_check.SPACING * np.arange(1, int(count * PERIOD / jitter_check.SPACING))
    shifted = jitter_check.realized_edges(edges, times, np.full(times.size, current),
                                          lambda x: np.full_like(x, sensitivity))
    change = np.mean(np.diff(shifted[10:-10])) - PERIOD
    expected = -sensitivity * current * PERIOD * PERIOD / (2 * math.pi)
    assert change == pytest.approx(expected, rel=0.02)


def test_prediction_from_samples_averages_to_the_ring_line():
    sensitivity, density, count = 1.5e13, 2e-21, 512
    edges = PERIOD * np.arange(count + 1)
    times = jitter_check.SPACING * np.arange(1, int(count * PERIOD / jitter_check.SPACING))
    slopes = jitter_check.realized_spread(edges, times, density, lambda x: np.full_like(x, sensitivity),
                                          np.arange(100))
    coefficients = np.zeros(2 * noise.HARMONICS + 1)
    coefficients[0] = sensitivity
    assert slopes.mean() == pytest.approx(jitter_check.node_slope(coefficients, PERIOD, density), rel=0.1)
    assert 0.1 < slopes.std() / slopes.mean() < 0.4

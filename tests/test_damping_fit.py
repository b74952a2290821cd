import math

import numpy as np
import pytest

from pll import damping_fit
from pll.measure import MeasurementError

PERIOD = 4e-9
NATURAL = 2 * math.pi * 7e6


def synthetic(damping, natural=NATURAL, step=100e-12, offset=0.0, noise=0.0, count=41, seed=3):
    time = np.arange(count) * PERIOD
    wobble = noise * np.random.default_rng(seed).standard_normal(count)
    return step * damping_fit.step_response(time, damping, natural) + offset + wobble


def test_response_starts_at_the_step_and_matches_the_closed_form():
    time = np.arange(41) * PERIOD
    response = damping_fit.step_response(time, 0.6, NATURAL)
    assert response[0] == pytest.approx(1.0)
    damped = NATURAL * math.sqrt(1 - 0.36)
    expected = np.exp(-0.6 * NATURAL * time) * (np.cos(damped * time) - 0.75 * np.sin(damped * time))
    assert response == pytest.approx(expected, abs=1e-12)
    critical = damping_fit.step_response(time, 1.0, NATURAL)
    assert critical == pytest.approx((1 - NATURAL * time) * np.exp(-NATURAL * time), abs=1e-9)


def test_response_undershoots_below_zero_once_for_a_light_damping():
    response = damping_fit.step_response(np.arange(41) * PERIOD, 0.6, NATURAL)
    assert response.min() < -0.2
    assert response[-1] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("damping", [0.5, 0.62, 0.8])
def test_clean_step_gives_its_damping_and_frequency_back(damping):
    fit = damping_fit.fit_step(synthetic(damping), PERIOD)
    assert fit.damping == pytest.approx(damping, rel=0.01)
    assert fit.natural == pytest.approx(NATURAL, rel=0.01)
    assert fit.natural_hz == pytest.approx(7e6, rel=0.01)
    assert fit.amplitude == pytest.approx(100e-12, rel=0.01)
    assert fit.offset == pytest.approx(0.0, abs=0.1e-12)


@pytest.mark.parametrize("offset", [-2.5e-12, 4e-12])
def test_offset_and_noise_leave_the_damping_within_one_percent(offset):
    fit = damping_fit.fit_step(synthetic(0.62, offset=offset, noise=0.5e-12), PERIOD)
    assert fit.damping == pytest.approx(0.62, rel=0.01)
    assert fit.natural == pytest.approx(NATURAL, rel=0.01)
    assert fit.offset == pytest.approx(offset, abs=0.5e-12)


def test_negative_step_fits_as_well_as_a_positive_one():
    fit = damping_fit.fit_step(-synthetic(0.65, offset=1e-12), PERIOD)
    assert fit.damping == pytest.approx(0.65, rel=0.01)
    assert fit.amplitude == pytest.approx(-100e-12, rel=0.01)
    assert fit.offset == pytest.approx(-1e-12, abs=0.1e-12)


def test_factor_of_two_in_natural_frequency_is_caught():
    slow = damping_fit.fit_step(synthetic(0.62), PERIOD)
    fast = damping_fit.fit_step(synthetic(0.62, natural=2 * NATURAL), PERIOD)
    assert fast.natural / slow.natural == pytest.approx(2.0, rel=0.01)
    assert fast.damping == pytest.approx(0.62, rel=0.01)
    assert slow.natural != pytest.approx(2 * NATURAL, rel=0.2)


def test_wrong_period_scales_the_natural_frequency_not_the_damping():
    fit = damping_fit.fit_step(synthetic(0.7), 2 * PERIOD)
    assert fit.natural == pytest.approx(NATURAL / 2, rel=0.01)
    assert fit.damping == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_range_picks_the_lowest_and_highest_in_either_order(order):
    fits = [damping_fit.fit_step(synthetic(damping), PERIOD) for damping in order]
    low, high = damping_fit.damping_range(fits)
    assert low == pytest.approx(0.5, rel=0.01)
    assert high == pytest.approx(0.8, rel=0.01)


def test_range_of_nothing_raises():
    with pytest.raises(MeasurementError):
        damping_fit.damping_range([])


@pytest.mark.parametrize("errors", [
    synthetic(0.62)[:10],
    synthetic(0.62).reshape(1, -1),
    np.where(np.arange(41) == 5, np.nan, synthetic(0.62)),
    np.full(41, 3e-12),
    np.zeros(41),
    1e-12 * np.random.default_rng(7).standard_normal(41),
    np.concatenate([synthetic(0.62)[:20], 50e-12 + synthetic(0.62)[20:]]),
])
def test_short_garbled_or_shapeless_records_raise(errors):
    with pytest.raises(MeasurementError):
        damping_fit.fit_step(errors, PERIOD)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan")])
def test_a_period_that_is_not_a_positive_time_raises(period):
    with pytest.raises(MeasurementError):
        damping_fit.fit_step(synthetic(0.62), period)


def test_record_too_short_to_ring_raises():
    # a step forty times slower than the record holds no ringing to fit
    with pytest.raises(MeasurementError):
        damping_fit.fit_step(synthetic(0.62, natural=NATURAL / 40), PERIOD)

import math

import numpy as np
import pytest

from pll import loop_gain, model
from pll.loop_gain import Gain, LoopGainError

PERIOD = 4e-9


def type_two(natural, damping):
    """K(1 + s·tau)/s², the continuous second-order loop."""
    gain = natural ** 2
    tau = 2 * damping / natural
    return Gain([], [], gain * tau, gain), gain, tau


def filtered(params, current=67.2e-6, kvco=4.9e9, ratio=16, delay=54e-12):
    network = model.filter_network(params["filter"], 20)
    return Gain.from_network(network, current, kvco, ratio, delay)


def test_known_continuous_loop_gives_its_bandwidth_and_margin():
    gain, k, tau = type_two(2 * math.pi * 6.5e6, 0.67)
    omega = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    figures = loop_gain.continuous_figures(gain)
    assert figures["bandwidth"] == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert figures["phase_margin"] == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)
    assert figures["damping"] == pytest.approx(0.67, rel=1e-9)


def test_sampled_loop_tends_to_the_continuous_one_at_a_fast_reference():
    gain, _, _ = type_two(2 * math.pi * 6.5e6, 0.67)
    continuous = loop_gain.continuous_figures(gain)
    sampled = loop_gain.sampled_figures(gain, 1e-12)
    assert sampled["bandwidth"] == pytest.approx(continuous["bandwidth"], rel=1e-3)
    assert sampled["phase_margin"] == pytest.approx(continuous["phase_margin"], abs=0.05)
    assert sampled["damping"] == pytest.approx(0.67, abs=1e-3)


def test_sampling_at_the_reference_costs_margin():
    gain, _, _ = type_two(2 * math.pi * 6.5e6, 0.67)
    assert loop_gain.sampled_figures(gain, PERIOD)["phase_margin"] < \
        loop_gain.continuous_figures(gain)["phase_margin"] - 3


def test_damping_of_the_sampled_second_order_loop_solves_its_quadratic():
    natural, damping = 2 * math.pi * 6.5e6, 0.67
    gain, k, tau = type_two(natural, damping)
    a, b = PERIOD * k * tau, PERIOD ** 2 * k
    roots = np.roots([1.0, a + b - 2.0, 1.0 - a])
    s = np.log(roots[0]) / PERIOD
    expected = -s.real / abs(s)
    assert loop_gain.sampled_figures(gain, PERIOD)["damping"] == pytest.approx(expected, rel=1e-6)
    assert expected > damping


def test_closed_form_equals_the_alias_sum_taken_term_by_term(params):
    gain = filtered(params)
    for frequency in (1e6, 10e6, 60e6, 124e6):
        direct = gain.alias_sum(frequency, PERIOD, 20000)
        assert gain.sampled(frequency, PERIOD) == pytest.approx(direct, rel=2e-5)


def test_polynomials_give_the_same_gain(params):
    gain = filtered(params)
    numerator, denominator = gain.polynomials(PERIOD)
    z = np.exp(2j * np.pi * 13e6 * PERIOD)
    value = np.polynomial.polynomial.polyval(z, numerator) / np.polynomial.polynomial.polyval(z, denominator)
    assert value == pytest.approx(gain.sampled(13e6, PERIOD), rel=1e-9)


def test_design_point_of_the_architecture(params):
    figures = loop_gain.sampled_figures(filtered(params), PERIOD)
    assert figures["bandwidth"] == pytest.approx(10e6, rel=0.05)
    assert figures["phase_margin"] == pytest.approx(58, abs=1.5)
    continuous = loop_gain.continuous_figures(filtered(params))
    assert continuous["phase_margin"] == pytest.approx(61, abs=1.5)
    assert continuous["damping"] == pytest.approx(0.67, abs=0.02)


def test_more_current_widens_the_loop_and_a_larger_ratio_narrows_it(params):
    base = loop_gain.sampled_figures(filtered(params), PERIOD)["bandwidth"]
    assert loop_gain.sampled_figures(filtered(params, current=134.4e-6), PERIOD)["bandwidth"] > 1.6 * base
    assert loop_gain.sampled_figures(filtered(params, ratio=32), PERIOD)["bandwidth"] < 0.7 * base


def test_bad_loops_are_refused(params):
    with pytest.raises(LoopGainError):
        Gain([1e6], [1.0], 0.0, 1.0)
    with pytest.raises(LoopGainError):
        filtered(params, current=0.0)
    with pytest.raises(LoopGainError):
        loop_gain.sampled_figures(filtered(params, current=3e-3), PERIOD)
    with pytest.raises(LoopGainError):
        filtered(params, delay=5e-9).sampled(1e6, PERIOD)


def test_v2i_lag_takes_its_phase_at_the_crossing(params):
    plain = Gain.from_network(model.filter_network(params["filter"], 20), 22.4e-6, 4.9e9, 16)
    base = loop_gain.continuous_figures(plain)
    for lag in (0.5e-9, 2e-9):
        lagged = Gain.from_network(model.filter_network(params["filter"], 20, lag=lag), 22.4e-6, 4.9e9, 16)
        figures = loop_gain.continuous_figures(lagged)
        expected = math.degrees(math.atan(2 * math.pi * figures["bandwidth"] * lag))
        assert base["phase_margin"] - figures["phase_margin"] == pytest.approx(expected, rel=0.05)
        assert loop_gain.sampled_figures(lagged, PERIOD)["phase_margin"] < \
            loop_gain.sampled_figures(plain, PERIOD)["phase_margin"]


def test_design_gain_reads_the_lag_at_its_band_and_control(params):
    gain, point = loop_gain.design_gain(params, 3, 12, 20, 4)
    assert point["lag"] == pytest.approx(model.v2i_lag(params["v2i"], 3, point["control"]))
    assert np.min(np.abs(gain.poles + 1 / point["lag"])) < 1e-6 / point["lag"]

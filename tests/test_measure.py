import numpy as np
import pytest

from pll import measure
from pll.measure import MeasurementError


def square(frequency, high, delay=0.0, stop=20e-9, rise=10e-12, step=1e-12, vdd=0.7):
    """Trapezoid clock with the given frequency, high fraction and first rising edge."""
    time = np.arange(0.0, stop, step)
    period = 1.0 / frequency
    phase = np.mod(time - delay, period)
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase > high * period, np.clip(1 - (phase - high * period) / rise, 0, 1), value)
    value = np.where(time < delay, 0.0, value)
    return time, vdd * value


def test_frequency_of_a_known_clock():
    time, value = square(4e9, 0.5)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-4)


def test_duty_is_not_its_complement():
    time, value = square(2e9, 0.4)
    assert measure.duty(time, value, 0.35) == pytest.approx(0.4, abs=2e-3)
    assert measure.duty(time, 0.7 - value, 0.35) == pytest.approx(0.6, abs=2e-3)


def test_rising_and_falling_edges_differ():
    time, value = square(1e9, 0.3, delay=0.2e-9)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert rises[0] == pytest.approx(0.205e-9, abs=1e-12)
    assert falls[0] == pytest.approx(0.205e-9 + 0.3e-9, abs=1e-12)


def test_phase_error_sign_follows_the_lagging_clock():
    time, ref = square(250e6, 0.5, delay=1e-9)
    _, late = square(250e6, 0.4, delay=1e-9 + 30e-12)
    _, early = square(250e6, 0.6, delay=1e-9 - 70e-12)
    _, lag = measure.phase_errors(time, ref, late, 0.35)
    _, lead = measure.phase_errors(time, ref, early, 0.35)
    assert np.allclose(lag, 30e-12, atol=0.5e-12)
    assert np.allclose(lead, -70e-12, atol=0.5e-12)
    assert measure.static_error(lag, 3) == pytest.approx(30e-12, abs=0.5e-12)


def test_settled_cycle_needs_a_whole_run():
    errors = [100, 60, 20, -10, 40, 10, 5, -3, 2]
    assert measure.settled_cycle(errors, 30, 3) == 5
    assert measure.settled_cycle(list(reversed(errors)), 30, 3) == 0
    assert measure.settled_cycle(errors, 1, 2) is None


def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert measure.average_power(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.average_power(time, current, 0.7, 0, 11e-9)


def test_read_figures_takes_printed_values():
    log = "noise line\nf_ghz = 4.0123\nduty =   4.812000e-01\n"
    assert measure.read_figures(log, ["f_ghz", "duty"]) == {"f_ghz": 4.0123, "duty": 0.4812}


@pytest.mark.parametrize("log", ["f_ghz = 4.0\n", "f_ghz = 4.0\nduty = failed\n",
                                 "f_ghz = 4.0\nduty = nan\n", ""])
def test_read_figures_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(MeasurementError):
        measure.read_figures(log, ["f_ghz", "duty"])


@pytest.mark.parametrize("time,value", [([0.0], [0.0]), ([0, 1, 2], [0, 1]),
                                         ([0, 2, 1], [0, 1, 0]), ([0, 1, 2], [0, np.nan, 1])])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.5)


def test_a_flat_line_has_no_frequency():
    with pytest.raises(MeasurementError):
        measure.frequency(np.arange(10.0), np.zeros(10), 0.35)


def test_signoff_seed_is_taken_out_of_the_header():
    from pll import spice
    header = "* typ\n.include models\n.option seed=1 method=trap\n.options seed = 12\n.temp 25\n"
    cleaned = spice.without_seed(header)
    assert "seed" not in cleaned
    assert ".option method=trap" in cleaned.replace("  ", " ")
    assert ".temp 25" in cleaned and ".include models" in cleaned


def test_duties_of_alternating_periods():
    # high 300 ps of every 1 ns, then 500 ps of the next
    time = np.arange(0.0, 8.2e-9, 1e-12)
    phase = np.mod(time - 0.1e-9, 2e-9)
    value = 0.7 * ((phase < 0.3e-9) | ((phase >= 1e-9) & (phase < 1.5e-9))) * (time > 0.1e-9)
    duties = measure.duties(time, value, 0.35)
    assert np.allclose(duties[::2], 0.3, atol=2e-3) and np.allclose(duties[1::2], 0.5, atol=2e-3)
    assert measure.duty(time, value, 0.35) == pytest.approx(0.4, abs=2e-3)
    with pytest.raises(MeasurementError):
        measure.duties(time[:500], value[:500], 0.35)


def test_largest_error_sees_a_residual_that_the_mean_hides():
    ringing = np.array([90e-12, -80e-12] + [45e-12, -45e-12] * 4)
    assert measure.static_error(ringing, 8) == pytest.approx(0.0, abs=1e-15)
    assert measure.largest_error(ringing, 8) == pytest.approx(45e-12)


@pytest.mark.parametrize("errors", [[-20e-12, 5e-12, 10e-12], [10e-12, 5e-12, -20e-12]])
def test_largest_error_keeps_the_worst_of_either_sign_in_either_order(errors):
    assert measure.largest_error(errors, 3) == pytest.approx(20e-12)


def test_largest_error_looks_at_the_settled_cycles_alone():
    assert measure.largest_error([100e-12, 2e-12, -3e-12], 2) == pytest.approx(3e-12)


@pytest.mark.parametrize("errors", [[], [1e-12], [1e-12, float("nan")]])
def test_largest_error_of_a_short_or_broken_run_fails(errors):
    with pytest.raises(MeasurementError):
        measure.largest_error(errors, 2)

import numpy as np
import pytest

from pll import divider_measure as divider
from pll.measure import MeasurementError

VDD = 0.7


def clock(time, period, delay=0.0, high=0.5, rise=10e-12):
    phase = np.mod(time - delay, period)
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase > high * period, np.clip(1 - (phase - high * period) / rise, 0, 1), value)
    return VDD * np.where(time < delay, 0.0, value)


def counter_waves(sequence, period=300e-12, delay=100e-12, settle=15e-12, step=1e-12):
    """Clock and state bits that take sequence[k] just after the k-th rising clock edge."""
    stop = delay + (len(sequence) + 1) * period
    time = np.arange(0.0, stop, step)
    clk = clock(time, period, delay)
    changes = delay + np.arange(len(sequence)) * period + settle
    index = np.searchsorted(changes, time, side="right") - 1
    states = np.where(index >= 0, np.asarray(sequence)[np.maximum(index, 0)], 0)
    bits = [VDD * ((states >> bit) & 1).astype(float) for bit in range(3)]
    return time, clk, bits


def test_cycles_change_one_bit_except_the_odd_wrap():
    for ratio, cycle in divider.CYCLES.items():
        assert len(cycle) == len(set(cycle)) == ratio
        changes = [bin(now ^ after).count("1") for now, after in zip(cycle, cycle[1:] + cycle[:1])]
        if ratio % 2:
            assert changes[:-1] == [1] * (ratio - 1) and changes[-1] == 2
        else:
            assert changes == [1] * ratio
        high = sum(state >> 2 for state in cycle)
        assert high == ratio // 2


def test_state_bits_are_read_with_state2_as_msb():
    time = np.linspace(0, 1e-9, 11)
    low, high = np.zeros(11), np.full(11, VDD)
    assert divider.state_at(time, [high, low, low], 0.5e-9, VDD) == 0b001
    assert divider.state_at(time, [low, low, high], 0.5e-9, VDD) == 0b100
    assert divider.state_at(time, [low, np.full(11, VDD / 2), high], 0.5e-9, VDD) == divider.UNDECIDED


def test_states_are_sampled_after_the_rising_edge():
    sequence = [0b000, 0b001, 0b011, 0b010, 0b110, 0b111]
    time, clk, bits = counter_waves(sequence)
    states = divider.sample_states(time, clk, bits, VDD)
    assert list(states[:len(sequence)]) == sequence


def test_sequence_entering_late_and_counting_right():
    cycle = list(divider.CYCLES[5])
    states = [0b101, 0b100, 0b000] + cycle * 3
    assert divider.sequence_check(states, 5) == (3, 0)


def test_wrong_ratio_and_skipped_state_are_counted():
    assert divider.sequence_check(list(divider.CYCLES[6]) * 4, 5)[1] > 0
    states = list(divider.CYCLES[8]) * 3
    del states[10]
    entry, wrong = divider.sequence_check(states, 8)
    assert entry == 0 and wrong == 1
    states = list(divider.CYCLES[4]) * 4
    states[7] = divider.UNDECIDED
    assert divider.sequence_check(states, 4)[1] == 2


def test_lock_up_outside_the_cycle_is_caught():
    assert divider.sequence_check([0b101, 0b100] * 10, 4)[0] is None
    with pytest.raises(MeasurementError):
        divider.sequence_check(list(divider.CYCLES[8]), 8)


def test_clocks_per_feedback_period():
    period = 300e-12
    time = np.arange(0, 40e-9, 1e-12)
    clk = clock(time, period, 100e-12)
    five = clock(time, 5 * period, 120e-12, high=0.4)
    ten = clock(time, 10 * period, 120e-12, high=0.5)
    assert set(divider.clocks_per_feedback(time, clk, five, VDD).tolist()) == {5}
    assert set(divider.clocks_per_feedback(time, clk, ten, VDD).tolist()) == {10}


def test_edge_delay_follows_rising_edges():
    period = 150e-12
    time = np.arange(0, 20e-9, 0.5e-12)
    source = clock(time, period, 100e-12)
    clk = clock(time, 2 * period, 125e-12)
    feedback = clock(time, 8 * period, 155e-12, high=0.4)
    delays = divider.edge_delays(time, source, clk, feedback, VDD)
    assert np.allclose(delays, 55e-12, atol=1e-12)


def test_spread_in_both_orders():
    assert divider.spread([3.0, 1.0, 2.5]) == pytest.approx(2.0)
    assert divider.spread([1.0, 3.0, 2.5]) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        divider.spread([])


def test_divide_by_two_and_its_failures():
    period = 125e-12
    time = np.arange(0, 6e-9, 0.5e-12)
    source = clock(time, period)
    half = clock(time, 2 * period, 20e-12)
    assert divider.divides_by_two(time, source, half, VDD)
    assert not divider.divides_by_two(time, source, clock(time, period, 20e-12), VDD)
    assert not divider.divides_by_two(time, source, clock(time, 4 * period, 20e-12), VDD)
    assert not divider.divides_by_two(time, source, 0.5 * half + 0.2, VDD)


def test_divide_by_two_rejects_a_broken_input():
    time = np.arange(0, 1e-9, 0.5e-12)
    source = clock(time, 125e-12)
    with pytest.raises(MeasurementError):
        divider.divides_by_two(time, source, clock(time, 250e-12), VDD)
    garbled = clock(time, 250e-12)
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        divider.divides_by_two(time, source, garbled, VDD, periods=4)


def test_highest_passing_brackets_a_known_limit():
    limit = 13.7e9
    found = divider.highest_passing(lambda f: f <= limit, 5e9, 30e9, 10)
    assert limit / 1.01 < found <= limit
    assert divider.highest_passing(lambda f: f <= limit, 20e9, 30e9, 10) is None
    assert divider.highest_passing(lambda f: True, 5e9, 30e9, 10) == 30e9


def test_ratio_codes():
    assert [divider.ratio_of(code) for code in range(5)] == [4, 5, 6, 7, 8]
    with pytest.raises(MeasurementError):
        divider.ratio_of(5)

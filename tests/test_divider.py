import numpy as np
import pytest

from pll import divider_measure as divider
from pll import divider_run, measure, spice
from pll.measure import MeasurementError

VDD = 0.7


def clock(time, period, delay=0.0, high=0.5, rise=10e-12):
    phase = np.mod(time - delay, period)
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase > high * period, np.clip(1 - (phase - high * period) / rise, 0, 1), value)
    return VDD * np.where(time < delay, 0.0, value)


def counter_waves(sequence, period=300e-12, delay=100e-12, settle=15e-12, step=1e-12, skew=None):
    """Clock and four state bits that take sequence[k] just after the k-th rising clock edge.

    skew maps a bit to an extra delay of its changes.
    """
    stop = delay + (len(sequence) + 1) * period
    time = np.arange(0.0, stop, step)
    clk = clock(time, period, delay)
    bits = []
    for bit in range(4):
        changes = delay + np.arange(len(sequence)) * period + settle + (skew or {}).get(bit, 0.0)
        index = np.searchsorted(changes, time, side="right") - 1
        states = np.where(index >= 0, np.asarray(sequence)[np.maximum(index, 0)], 0)
        level = ((states >> bit) & 1).astype(float)
        # 10 ps ramps, so a change passes mid-rail
        ramp = np.convolve(level, np.ones(10) / 10)[:level.size]
        bits.append(VDD * ramp)
    return time, clk, bits


def gray_position(code, ratio):
    return divider.CYCLES[ratio].index(code)


@pytest.mark.parametrize("ratio", range(4, 9))
def test_every_cycle_steps_one_bit_at_a_time(ratio):
    cycle = divider.CYCLES[ratio]
    assert len(cycle) == len(set(cycle)) == 2 * ratio
    changes = [now ^ after for now, after in zip(cycle, cycle[1:] + cycle[:1])]
    assert all(bin(change).count("1") == 1 for change in changes)
    # state3 changes into positions 0 and r, and only there
    assert [index for index, change in enumerate(changes) if change == 0b1000] == [ratio - 1, 2 * ratio - 1]
    assert [code >> 3 for code in cycle] == [0] * ratio + [1] * ratio


def test_cycle_of_ratio_5_as_written_out():
    assert divider.CYCLES[5] == (0b0000, 0b0001, 0b0011, 0b0010, 0b0110,
                                 0b1110, 0b1010, 0b1011, 0b1001, 0b1000)
    with pytest.raises(MeasurementError):
        divider.cycle(9)


def test_state_bits_are_read_with_state3_as_msb():
    time = np.linspace(0, 1e-9, 11)
    low, high = np.zeros(11), np.full(11, VDD)
    assert divider.state_at(time, [high, low, low, low], 0.5e-9, VDD) == 0b0001
    assert divider.state_at(time, [low, low, low, high], 0.5e-9, VDD) == 0b1000
    assert divider.state_at(time, [low, np.full(11, VDD / 2), low, high], 0.5e-9, VDD) == divider.UNDECIDED


def test_states_are_sampled_after_the_rising_edge():
    sequence = list(divider.CYCLES[6][:8])
    time, clk, bits = counter_waves(sequence)
    states = divider.sample_states(time, clk, bits, VDD)
    assert list(states[:len(sequence)]) == sequence
    with pytest.raises(MeasurementError):
        divider.sample_states(time, clk, bits[:3], VDD)


def test_sequence_entering_late_and_counting_right():
    cycle = list(divider.CYCLES[5])
    states = [0b0101, 0b0100, 0b1100] + cycle * 3
    assert divider.sequence_check(states, 5) == (3, 0)
    assert divider.sequence_check([0b0111] + cycle + cycle[:7], 5, cycles=1) == (1, 0)
    with pytest.raises(MeasurementError):
        divider.sequence_check([0b0111] + cycle + cycle[:5], 5, cycles=1)


def test_wrong_ratio_and_skipped_state_are_counted():
    assert divider.sequence_check(list(divider.CYCLES[6]) * 4, 5)[1] > 0
    states = list(divider.CYCLES[8]) * 3
    del states[10]
    entry, wrong = divider.sequence_check(states, 8)
    assert entry == 0 and wrong == 1
    states = list(divider.CYCLES[4]) * 4
    states[7] = divider.UNDECIDED
    assert divider.sequence_check(states, 4)[1] == 2


def test_a_cycle_run_backwards_is_wrong_at_every_step():
    states = list(reversed(divider.CYCLES[7])) * 3
    entry, wrong = divider.sequence_check(states, 7)
    assert entry == 0 and wrong == len(states) - 1


def test_lock_up_outside_the_cycle_is_caught():
    assert divider.sequence_check([0b0101, 0b0100] * 20, 4)[0] is None
    with pytest.raises(MeasurementError):
        divider.sequence_check(list(divider.CYCLES[8]) * 2, 8)


def test_reads_between_neighbours_pass():
    sequence = list(divider.CYCLES[7]) * 2
    time, _, bits = counter_waves(sequence)
    assert divider.read_errors(time, bits, VDD, 7) == 0


def test_reads_during_a_two_bit_change_fail():
    # state1 changes 4 ps late, so 0011 to 0110 is read as 0111 or 0010 or a mix of both
    sequence = [0b0000, 0b0001, 0b0011, 0b0110, 0b0111]
    time, _, bits = counter_waves(sequence, skew={1: 4e-12})
    assert divider.read_errors(time, bits, VDD, 6) > 0
    # 0000 and 0100 differ in one bit but lie seven steps apart at ratio 8
    time, _, bits = counter_waves([0b0000, 0b0100, 0b0000])
    assert divider.read_errors(time, bits, VDD, 8) > 0
    with pytest.raises(MeasurementError):
        divider.read_errors(time, bits, VDD, 9)


def test_reads_of_a_code_outside_the_cycle_fail():
    time, _, bits = counter_waves([0b0000, 0b0001, 0b0101])
    assert divider.read_errors(time, bits, VDD, 4) > 0


def feedback_for(time, state3, delay, vdd=VDD, extra=None, drop=None, width=400e-12):
    """fb rising `delay` after each state3 step, high for `width`."""
    steps = np.sort(np.concatenate([measure.crossings(time, state3, vdd / 2, "rise"),
                                    measure.crossings(time, state3, vdd / 2, "fall")]))
    rises = [step + delay for index, step in enumerate(steps) if index != drop]
    if extra is not None:
        rises.append(extra)
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, clock(time, 10.0, rise, high=width / 10.0))
    return value


def test_feedback_follows_every_state3_step():
    sequence = list(divider.CYCLES[4]) * 3
    time, _, bits = counter_waves(sequence)
    for delay in (6e-12, -2e-12):
        feedback = feedback_for(time, bits[3], delay)
        delays, misses = divider.state3_to_feedback(time, bits[3], feedback, VDD, 300e-12)
        # the 10 ps ramp crosses mid-rail 5 ps after it starts
        assert misses == 0 and np.allclose(delays, delay + 5e-12, atol=1e-12)


def test_missing_and_extra_feedback_edges_are_counted():
    sequence = list(divider.CYCLES[4]) * 3
    time, _, bits = counter_waves(sequence)
    dropped = feedback_for(time, bits[3], 6e-12, drop=2)
    assert divider.state3_to_feedback(time, bits[3], dropped, VDD, 300e-12)[1] == 1
    extra = feedback_for(time, bits[3], 6e-12, extra=2.0e-9, width=100e-12)
    assert divider.state3_to_feedback(time, bits[3], extra, VDD, 300e-12)[1] == 1
    # an edge a whole clock late pairs with nothing
    late = feedback_for(time, bits[3], 300e-12)
    assert divider.state3_to_feedback(time, bits[3], late, VDD, 300e-12)[1] > 0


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


def segment_waves(ratio, clocks, drop=None, fb_drop=None):
    """Output clock, counter clock, feedback and state bits of a counter at `ratio`."""
    sequence = [divider.CYCLES[ratio][k % (2 * ratio)] for k in range(clocks + 1)]
    if drop is not None:
        del sequence[drop]
    time, clk, bits = counter_waves(sequence)
    out = clock(time, 150e-12, 80e-12)
    feedback = feedback_for(time, bits[3], 6e-12, drop=fb_drop, width=(ratio // 2) * 300e-12 - 20e-12)
    return time, out, clk, feedback, bits


def judge(ratio, waves, stop=None):
    time, out, clk, feedback, bits = waves
    return divider_run.judge_segment(time, out, clk, feedback, bits, VDD, ratio - 4, 0.0,
                                     time[-1] if stop is None else stop)


@pytest.mark.parametrize("ratio", [4, 7])
def test_a_clean_segment_is_not_missed(ratio):
    clocks = divider.SETTLE_CYCLES + 2 * ratio + 3
    text, missed = judge(ratio, segment_waves(ratio, clocks))
    assert not missed
    assert f"wrong state steps 0 of {2 * ratio}" in text and f"[{2 * ratio}]" in text


def test_a_skipped_step_or_a_lost_feedback_edge_is_missed():
    clocks = divider.SETTLE_CYCLES + 2 * 5 + 3
    assert judge(5, segment_waves(5, clocks, drop=12))[1]
    assert judge(5, segment_waves(5, clocks, fb_drop=1))[1]


def test_the_wrong_ratio_is_missed():
    clocks = divider.SETTLE_CYCLES + 2 * 6 + 3
    assert judge(5, segment_waves(6, clocks))[1]
    assert judge(6, segment_waves(5, clocks))[1]


def test_a_short_segment_cannot_be_judged():
    waves = segment_waves(8, divider.SETTLE_CYCLES + 2 * 8 + 3)
    with pytest.raises(MeasurementError):
        judge(8, waves, stop=3e-9)


def test_ratio_steps_follow_the_schedule():
    starts, stop = divider_run.schedule(300e-12)
    assert list(starts) == list(divider_run.CODES)
    times = list(starts.values()) + [stop]
    clocks = [divider_run.segment_clocks(code) for code in divider_run.CODES]
    assert np.allclose(np.diff(times), np.array(clocks) * 300e-12)
    assert clocks[0] - clocks[1] == divider.SETTLE_CYCLES - divider_run.CHANGE_CLOCKS - 2
    # ratio2 is low until the last segment and then high
    source = divider_run.ratio_source(2)
    assert source.count("{0*vdd}") == 8 and source.endswith("{1*vdd})")
    assert f"{divider_run.RING_START:.4e}+{sum(clocks[:4])}*clock" in source


def test_a_netlist_without_the_counter_is_refused(tmp_path):
    context = {"netlist": ".subckt div2 in out outb vdd vss\n.ends div2\n", "vdd": 0.7,
               "header": "", "folder": tmp_path}
    with pytest.raises(spice.SimulationError):
        divider_run.top_ratio_errors(context)


def test_the_rerun_halves_the_probe_step_as_well():
    context = {"netlist": "", "vdd": 0.7, "header": ""}
    first = divider_run.top_deck(context)
    second = divider_run.top_deck(context, 2 * divider_run.STEPS_PER_PERIOD)
    probe = f"{divider_run.PROBE:.3e} 0"
    assert f"tran {divider_run.PROBE_STEP:.3e} {probe}" in first
    assert f"tran {divider_run.PROBE_STEP / 2:.3e} {probe}" in second
    assert f"let step = period / {2 * divider_run.STEPS_PER_PERIOD}" in second

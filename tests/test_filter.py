import math

import numpy as np
import pytest

from pll import filter_measure as fm
from pll.measure import MeasurementError


def charge(tau, start=1e-9, stop=80e-9, step=10e-12, initial=0.0, final=0.3):
    time = np.arange(0.0, stop, step)
    value = np.where(time < start, initial,
                     final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_settling_time_of_an_exponential():
    time, value = charge(4e-9, final=0.3)
    settle = fm.settling_time(time, value, 0.3, 2e-3, start=1e-9)
    assert settle == pytest.approx(4e-9 * math.log(0.3 / 2e-3), rel=2e-3)


def test_settling_time_from_above_and_a_slower_edge():
    time, fall = charge(4e-9, initial=0.7, final=0.2)
    _, slow = charge(8e-9, initial=0.7, final=0.2)
    fast = fm.settling_time(time, fall, 0.2, 2e-3, start=1e-9)
    assert fast == pytest.approx(4e-9 * math.log(0.5 / 2e-3), rel=2e-3)
    assert fm.settling_time(time, slow, 0.2, 2e-3, start=1e-9) == pytest.approx(2 * fast, rel=2e-3)


def test_settling_time_waits_for_the_last_excursion():
    time = np.arange(0.0, 60e-9, 10e-12)
    ring = 0.3 + 0.05 * np.exp(-time / 5e-9) * np.cos(2 * np.pi * time / 4e-9)
    settle = fm.settling_time(time, ring, 0.3, 2e-3)
    assert 14e-9 < settle < 5e-9 * math.log(0.05 / 2e-3) + 1e-9
    assert np.all(np.abs(ring[time > settle + 20e-12] - 0.3) <= 2e-3)


def test_settling_time_fails_when_the_record_ends_outside_the_band():
    time, value = charge(40e-9, final=0.3)
    with pytest.raises(MeasurementError):
        fm.settling_time(time, value, 0.3, 2e-3, start=1e-9)
    with pytest.raises(MeasurementError):
        fm.settling_time(time, value, 0.3, 2e-3, start=-1e-9)
    with pytest.raises(MeasurementError):
        fm.settling_time(time[:1], value[:1], 0.3, 2e-3)


def test_settled_value_needs_a_quiet_tail():
    time, value = charge(2e-9, final=0.325)
    assert fm.settled_value(time, value, 10e-9) == pytest.approx(0.325, abs=1e-6)
    _, moving = charge(30e-9, final=0.325)
    with pytest.raises(MeasurementError):
        fm.settled_value(time, moving, 10e-9)
    with pytest.raises(MeasurementError):
        fm.settled_value(time, np.where(time > 70e-9, np.nan, value), 10e-9)



def tap_chain(levels, taus, starts=(60e-9, 160e-9, 260e-9), stop=360e-9, step=10e-12):
    time = np.arange(0.0, stop + step / 2, step)
    value = np.full_like(time, levels[0])
    for start, level, tau in zip(starts, levels[1:], taus):
        later = time >= start
        value[later] = level + (value[later][0] - level) * np.exp(-(time[later] - start) / tau)
    return time, value


def test_step_tails_reads_each_step_with_its_own_time_constant():
    levels, taus = (0.325, 0.21, 0.43, 0.325), (2e-9, 3e-9, 1.5e-9)
    time, value = tap_chain(levels, taus)
    tails = fm.step_tails(time, value, (60e-9, 160e-9, 260e-9), 360e-9, 2e-3, 10e-9, 10e-3)
    expected = [tau * math.log(abs(new - old) / 2e-3) for old, new, tau in zip(levels, levels[1:], taus)]
    assert tails == pytest.approx(expected, rel=5e-3)


def test_step_tails_keeps_the_order_of_the_steps():
    levels = (0.325, 0.21, 0.43, 0.325)
    time, value = tap_chain(levels, (3e-9, 1.5e-9, 2e-9))
    tails = fm.step_tails(time, value, (60e-9, 160e-9, 260e-9), 360e-9, 2e-3, 10e-9, 10e-3)
    assert tails[0] > tails[2] > tails[1]


def test_step_tails_fails_on_a_missing_step_a_short_record_or_a_gap():
    time, value = tap_chain((0.325, 0.21, 0.21, 0.325), (2e-9, 2e-9, 2e-9))
    with pytest.raises(MeasurementError):
        fm.step_tails(time, value, (60e-9, 160e-9, 260e-9), 360e-9, 2e-3, 10e-9, 10e-3)
    time, value = tap_chain((0.325, 0.21, 0.43, 0.325), (2e-9, 2e-9, 2e-9))
    short = time < 300e-9
    with pytest.raises(MeasurementError):
        fm.step_tails(time[short], value[short], (60e-9, 160e-9, 260e-9), 360e-9, 2e-3, 10e-9, 10e-3)
    with pytest.raises(MeasurementError):
        fm.step_tails(time, np.where(time > 355e-9, np.nan, value), (60e-9, 160e-9, 260e-9), 360e-9,
                      2e-3, 10e-9, 10e-3)
    with pytest.raises(MeasurementError):
        fm.step_tails(time, value, (160e-9, 60e-9, 260e-9), 360e-9, 2e-3, 10e-9, 10e-3)


def trim_table(order=1):
    codes, volts, values = [], [], []
    for code in range(32)[::order]:
        for volt in (0.2, 0.325, 0.45):
            codes.append(code)
            volts.append(volt)
            values.append(1e3 * (4.5 + 0.3 * code) * (1 + 0.01 * volt))
    return codes, volts, values


def test_trim_table_is_ordered_whatever_the_input_order():
    for order in (1, -1):
        code_list, volt_list, matrix = fm.trim_resistance(*trim_table(order))
        assert list(code_list) == list(range(32))
        assert matrix[20, 1] == pytest.approx(1e3 * 10.5 * 1.00325)
        assert matrix[0, 2] == pytest.approx(1e3 * 4.5 * 1.0045)


def test_trim_table_rejects_holes_and_a_falling_step():
    codes, volts, values = trim_table()
    with pytest.raises(MeasurementError):
        fm.trim_resistance(codes[3:], volts[3:], values[3:])
    with pytest.raises(MeasurementError):
        fm.trim_resistance(codes[:16] + codes[17:], volts[:16] + volts[17:], values[:16] + values[17:])
    values[30] = values[27]
    with pytest.raises(MeasurementError):
        fm.trim_resistance(codes, volts, values)
    with pytest.raises(MeasurementError):
        fm.trim_resistance(codes, volts, values[:-1])
    with pytest.raises(MeasurementError):
        fm.trim_resistance(codes, volts, [float("nan")] * len(values))


def stepped_current(resistances, hold=2e-9, drop=0.01, tau=50e-12, step=5e-12):
    time = np.arange(0.0, len(resistances) * hold + step / 2, step)
    current = np.zeros_like(time)
    before = drop / resistances[0]
    for index, value in enumerate(resistances):
        start = index * hold
        inside = time >= start
        target = drop / value
        current[inside] = target + (before - target) * np.exp(-(time[inside] - start) / tau)
        before = target
    return time, current, np.arange(len(resistances)) * hold


def test_held_resistances_reads_each_hold():
    values = [6.5e3, 13.0e3, 4.1e3, 8.2e3]
    time, current, starts = stepped_current(values)
    held = fm.held_resistances(time, current, starts, 2e-9, 0.01)
    assert held == pytest.approx(values, rel=1e-6)
    assert fm.held_resistances(time, 2 * current, starts, 2e-9, 0.01) == pytest.approx(
        [value / 2 for value in values], rel=1e-6)


def test_held_resistances_fails_on_a_short_record_a_slow_hold_or_a_reversed_current():
    values = [6.5e3, 13.0e3, 4.1e3, 8.2e3]
    time, current, starts = stepped_current(values)
    short = time < 7e-9
    with pytest.raises(MeasurementError):
        fm.held_resistances(time[short], current[short], starts, 2e-9, 0.01)
    _, slow, _ = stepped_current(values, tau=1e-9)
    with pytest.raises(MeasurementError):
        fm.held_resistances(time, slow, starts, 2e-9, 0.01)
    with pytest.raises(MeasurementError):
        fm.held_resistances(time, -current, starts, 2e-9, 0.01)
    with pytest.raises(MeasurementError):
        fm.held_resistances(time, current, starts, 4e-9, 0.01)
    with pytest.raises(MeasurementError):
        fm.held_resistances(time, np.where(time > 3e-9, np.nan, current), starts, 2e-9, 0.01)


def test_step_sizes():
    steps = fm.step_sizes([100.0, 104.0, 110.24])
    assert steps == pytest.approx([0.04, 0.06])
    assert fm.step_sizes([110.24, 104.0])[0] < 0
    with pytest.raises(MeasurementError):
        fm.step_sizes([100.0])


def test_ideal_network_turns_a_leg_on_when_its_bit_is_low():
    units = (14, 1, 2, 4, 8, 16)
    unit = 205e3
    assert fm.ideal_network(31, units, unit) == pytest.approx(unit / 14)
    assert fm.ideal_network(0, units, unit) == pytest.approx(unit / 45)
    assert fm.ideal_network(20, units, unit) == pytest.approx(unit / 25)
    assert fm.ideal_network(16, units, unit) == pytest.approx(unit / 29)
    assert fm.ideal_network(1, units, unit) == pytest.approx(unit / 44)
    assert fm.ideal_network(20, units, unit, res_scale=1.2) == pytest.approx(1.2 * unit / 25)


def test_switch_share():
    assert fm.switch_share(8200.0, 8118.0) == pytest.approx(0.01)
    with pytest.raises(MeasurementError):
        fm.switch_share(-1.0, 8118.0)


def test_rc_cal_rows_reads_every_code():
    text = "\n".join(f"rc_cal_row {code} {1e-7 + code * 1e-9:.6E} {0.99e-7 + code * 1e-9:.6E}"
                     for code in range(32))
    rows = fm.rc_cal_rows("noise\n" + text + "\nbench done\n")
    assert rows[20] == pytest.approx((1.2e-7, 1.19e-7))
    assert rows[0][0] < rows[31][0]


def test_rc_cal_rows_fails_on_missing_failed_or_garbled_rows():
    good = [f"rc_cal_row {code} 1.0E-07 0.99E-07" for code in range(32)]
    with pytest.raises(MeasurementError):
        fm.rc_cal_rows("\n".join(good[:-1]))
    failed = good.copy()
    failed[7] = "rc_cal_row 7 -5.00153E-08 9.9E-08"
    with pytest.raises(MeasurementError):
        fm.rc_cal_rows("\n".join(failed))
    garbled = good.copy()
    garbled[3] = "rc_cal_row 3 1.0E-07 nonsense"
    with pytest.raises(MeasurementError):
        fm.rc_cal_rows("\n".join(garbled))
    assert list(fm.rc_cal_rows(good[20], codes=[20])) == [20]


def test_range_margin_sign_follows_the_side():
    assert fm.range_margin(130e-9, 160e-9, "high") == pytest.approx(0.1875)
    assert fm.range_margin(170e-9, 160e-9, "high") == pytest.approx(-0.0625)
    assert fm.range_margin(172e-9, 160e-9, "low") == pytest.approx(0.075)
    assert fm.range_margin(150e-9, 160e-9, "low") == pytest.approx(-0.0625)
    with pytest.raises(MeasurementError):
        fm.range_margin(150e-9, 160e-9, "middle")
    with pytest.raises(MeasurementError):
        fm.range_margin(0.0, 160e-9, "low")


def test_worst_keeps_the_sign_in_either_order():
    assert fm.worst([1.0, -3.0, 2.0]) == -3.0
    assert fm.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert fm.worst([0.5, 4.0]) == 4.0
    assert fm.worst([4.0, 0.5]) == 4.0
    with pytest.raises(MeasurementError):
        fm.worst([])
    with pytest.raises(MeasurementError):
        fm.worst([1.0, float("nan")])


def test_rc_cal_deck_puts_a_solver_setting_ahead_of_the_control_block():
    from pll import rc_cal_deck

    plain = rc_cal_deck.bench_text(code=18)
    assert rc_cal_deck.bench_text(code=18, setting="") == plain
    assert rc_cal_deck.SOLVER_SETTINGS[0] == ""
    tried = rc_cal_deck.bench_text(code=18, seed=4, setting="pivrel=1e-2")
    assert tried.count(".option pivrel=1e-2\n.control\n") == 1
    assert tried.count(".option seed=4\n") == 1
    assert "let code = 18\nwhile code < 19\n" in tried


def test_characterisation_runs_the_rc_cal_deck_as_it_stands_first():
    from pll import characterise, rc_cal_deck

    edit = characterise.replaced(characterise.RC_CAL_EDITS)
    text = (characterise.BENCHES / "rc_cal.cir").read_text()
    assert edit(rc_cal_deck.bench_text(setting="")) == edit(text)
    assert ".option noopiter\n.control\n" in edit(rc_cal_deck.bench_text(setting="noopiter"))

import math

import pytest

from pll import codes
from pll.measure import MeasurementError


def recording(table):
    calls = []

    def count_at(code):
        calls.append(code)
        return table(code)

    return count_at, calls


def test_half_period_count_is_the_first_sample_that_sees_done():
    assert codes.half_period_count(165.5e-9) == 83
    assert codes.half_period_count(166.0e-9) == 83
    assert codes.half_period_count(166.1e-9) == 84
    assert codes.half_period_count(1.0e-9) == 1
    for delay in (0.0, -1e-9, math.nan):
        with pytest.raises(MeasurementError):
            codes.half_period_count(delay)


def test_cycle_count_is_in_steps_of_the_divide_by_two():
    assert codes.cycle_count(4.0e9, 32) == 256
    assert codes.cycle_count(3.99e9, 32) == 255
    assert codes.cycle_count(4.0e9, 64) == 512
    assert codes.cycle_count(2.0e9, 32) == 128
    for frequency, cycles in ((0.0, 32), (math.inf, 32), (4e9, 0)):
        with pytest.raises(MeasurementError):
            codes.cycle_count(frequency, cycles)


def test_resistor_trim_reads_only_its_trial_codes():
    count_at, calls = recording(lambda code: 60 + code)
    choice = codes.resistor_trim(count_at)
    assert choice.code == 23 and choice.count == 83 and not choice.cal_fail
    assert calls == [16, 24, 20, 22, 23]


def test_resistor_trim_keeps_the_nearer_of_the_code_and_the_one_above():
    # code 21 is found at 80 (3 short), code 22 overshoots by 1
    table = {code: 40 + 2 * code - (1 if code >= 22 else 0) for code in range(32)}
    table[21] = 80
    table[22] = 84
    choice = codes.resistor_trim(table.__getitem__)
    assert choice.code == 22 and choice.count == 84

    # equal distances keep the lower code
    table[22] = 86
    assert codes.resistor_trim(table.__getitem__).code == 21


def test_resistor_trim_out_of_reach_sets_cal_fail():
    low = codes.resistor_trim(lambda code: 100 + code)
    assert low.code == 0 and low.cal_fail
    high = codes.resistor_trim(lambda code: 40 + code)
    assert high.code == 31 and high.count == 71 and high.cal_fail
    edge = codes.resistor_trim(lambda code: 48 + code)
    assert edge.code == 31 and edge.count == 79 and not edge.cal_fail


def test_resistor_trim_rejects_a_garbled_count():
    with pytest.raises(MeasurementError):
        codes.resistor_trim(lambda code: 83.5)
    with pytest.raises(MeasurementError):
        codes.resistor_trim(lambda code: None)


def test_band_search_keeps_a_bit_while_the_count_reaches_the_target():
    count_at, calls = recording(lambda band: 320 - 16 * band)
    choice = codes.band_search(count_at, 16)
    assert choice.code == 4 and choice.count == 256 and not choice.cal_fail
    assert calls[:4] == [8, 4, 6, 5] and set(calls[4:]) <= {3}


def test_band_search_compares_both_neighbours():
    # the search stops on band 5 (reaches 256), band 6 is nearer from below
    table = {band: 400 - 25 * band for band in range(16)}
    table[5] = 270
    table[6] = 252
    choice = codes.band_search(table.__getitem__, 16)
    assert choice.code == 6 and choice.count == 252

    # a tie keeps the lower band
    table[6] = 242
    assert codes.band_search(table.__getitem__, 16).code == 5


def test_band_search_at_other_ratios_and_its_failure_limit():
    assert codes.band_target(10) == 160
    choice = codes.band_search(lambda band: 200 - 10 * band, 10)
    assert choice.code == 4 and choice.count == 160
    # every band too slow: ends on band 0, 30% short
    slow = codes.band_search(lambda band: 180 - 5 * band, 16)
    assert slow.code == 0 and slow.cal_fail
    near = codes.band_search(lambda band: 237 - 5 * band, 16)
    assert near.code == 0 and not near.cal_fail


def test_pump_trim_from_the_tap_counts():
    choice = codes.pump_trim(433, 567, 16)
    assert choice.count == pytest.approx(144 * 16 / 134)
    assert choice.code == 6 and not choice.cal_fail
    # 2.0 GHz at N = 8 with half the difference gives the same code
    assert codes.pump_trim(216, 283, 8).code == 6
    # rounded to the nearest unit
    assert codes.pump_trim(0, 1440, 236).code == 13
    assert codes.pump_trim(0, 1440, 234).code == 12


def test_pump_trim_limits():
    with pytest.raises(MeasurementError):
        codes.pump_trim(567, 433, 16)
    high = codes.pump_trim(500, 554, 16)
    assert high.count > 42.5 and high.cal_fail and high.code == 31
    low = codes.pump_trim(300, 600, 16)
    assert low.count < 10.5 and low.cal_fail and low.code == 0
    edge = codes.pump_trim(0, 1440, 424.5)
    assert edge.count == pytest.approx(42.45) and not edge.cal_fail and edge.code == 31


def test_choose_reads_the_taps_of_the_supply():
    vdd = 0.665
    readings = []

    def rc_delay(code):
        return (60 + code) * 2e-9 - 0.5e-9

    def frequency(band, vctrl):
        readings.append((band, vctrl))
        # 4 GHz/V around 4.0 GHz in band 4 at the middle tap
        return (4.0e9 + 4.0e9 * (vctrl - 0.464 * vdd)) * (1 + 0.1 * 4) / (1 + 0.1 * band)

    chosen = codes.choose(rc_delay, frequency, vdd, 16)
    assert chosen.rtrim.code == 23
    assert chosen.band.code == 4
    searched = [vctrl for band, vctrl in readings if band != 4]
    assert searched and all(vctrl == pytest.approx(0.464 * vdd) for vctrl in searched)
    assert (4, pytest.approx(0.30 * vdd)) in readings and (4, pytest.approx(0.61 * vdd)) in readings
    step = 4.0e9 * 0.31 * vdd * 128e-9
    units = 144 * 16 / step
    assert chosen.icp.count == pytest.approx(units, rel=0.02)
    assert chosen.icp.code == math.floor(units + 0.5) - 11

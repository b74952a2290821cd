import pytest

from pll import logic_measure as measure
from pll.model import Loop, ParameterError

PERIOD = 4000


def falling(time):
    return time % PERIOD == 2000


def record(time, locked=0, ratio=4, cal=0):
    return {"time": time, "locked": locked, "ratio": ratio, "cal": cal}


# lock at 40 ns, then clear from 42 to 58 ns; cal in and out inside clear pulses
GOOD_CLEAR = [(2000, 1), (10000, 0), (42000, 1), (58000, 0), (62000, 1), (74000, 0)]
GOOD_CAL = [(4000, 1), (68000, 0)]
TRACE = [record(36000), record(40000, locked=1), record(44000, locked=1), record(68000, locked=1, cal=0)]


def test_a_clean_run_has_no_breach():
    trace = TRACE[:3] + [record(64000, locked=1, cal=1), record(68000, locked=1, cal=0)]
    assert measure.clear_problems(GOOD_CLEAR, GOOD_CAL, trace, falling, PERIOD) == []


def test_clear_on_a_rising_edge_is_a_breach():
    edges = [(2000, 1), (10000, 0), (40000, 1), (58000, 0)]
    problems = measure.clear_problems(edges, [(4000, 1)], TRACE[:3], falling, PERIOD)
    assert problems == ["clear changed at 40000 ps, not on a falling edge"]


def test_cal_with_clear_low_is_a_breach_unless_reset_did_both():
    problems = measure.clear_problems(GOOD_CLEAR, [(4000, 1), (20000, 0)], TRACE[:3], falling, PERIOD)
    assert problems == ["cal changed to 0 at 20000 ps with clear low"]
    assert measure.clear_problems(GOOD_CLEAR, [(4000, 1), (20000, 0)], TRACE[:3], falling, PERIOD,
                                  resets=[20000]) == []


def test_a_lock_without_clear_is_a_breach():
    edges = [(2000, 1), (10000, 0)]
    problems = measure.clear_problems(edges, [(4000, 1)], TRACE[:3], falling, PERIOD)
    assert problems == ["no clear after the lock at 40000 ps"]


def test_a_clear_too_late_is_a_breach_and_one_within_reach_is_not():
    late = [(2000, 1), (10000, 0), (58000, 1), (62000, 0)]
    assert measure.clear_problems(late, [(4000, 1)], TRACE[:3], falling, PERIOD) == [
        "no clear after the lock at 40000 ps"]
    reach = [(2000, 1), (10000, 0), (54000, 1), (62000, 0)]
    assert measure.clear_problems(reach, [(4000, 1)], TRACE[:3], falling, PERIOD) == []


def test_events_are_found_in_the_trace():
    trace = [record(0), record(4000, locked=1), record(8000, locked=1, ratio=2),
             record(12000, ratio=2, cal=1), record(16000, ratio=2)]
    assert measure.clear_events(trace) == [(4000, "lock"), (8000, "ratio change"), (12000, "relock"),
                                           (16000, "cal exit")]


def test_unknown_outputs_are_named_once():
    samples = [{"en": "0", "band": "1000"}, {"en": "x", "band": "10z0"}, {"en": "X", "band": "0000"}]
    assert measure.unknown_outputs(samples) == ["band", "en"]
    assert measure.unknown_outputs([{"en": "1", "band": "0101"}]) == []
    with pytest.raises(ValueError):
        measure.unknown_outputs([])


def test_rc_scaling_moves_replica_resistor_and_pump_together(params):
    varied = measure.scaled_rc(params, 1.5)
    assert varied["rc_cal"]["delay"][20] == pytest.approx(1.5 * params["rc_cal"]["delay"][20])
    assert varied["filter"]["resistance"][3] == pytest.approx(1.5 * params["filter"]["resistance"][3])
    assert varied["pump"]["up"][12] == pytest.approx(params["pump"]["up"][12] / 1.5)
    assert params["rc_cal"]["delay"][20] == pytest.approx(165.5e-9)


def test_midway_bands_sit_either_side_of_the_target(params):
    varied = measure.midway_bands(params, 4e9, 0.067, 0.064)
    loop = Loop(varied)
    tap = params["filter"]["taps"][1]
    assert loop.frequency(tap, 0) == pytest.approx(4e9 * 1.067)
    assert loop.frequency(tap, 1) == pytest.approx(4e9 * 0.936)
    assert loop.frequency(tap, 2) < loop.frequency(tap, 1)


def test_flattened_tuning_scales_the_gain_at_the_middle_tap(params):
    tap = params["filter"]["taps"][1]
    before = Loop(params)
    after = Loop(measure.flattened_tuning(params, 0.1))
    assert after.frequency(tap, 5) == pytest.approx(before.frequency(tap, 5))
    assert after.gain(tap, 5) == pytest.approx(0.1 * before.gain(tap, 5), rel=0.02)


def test_a_band_factor_short_of_the_bands_fails(params):
    with pytest.raises(ValueError):
        measure.scaled_bands(params, [1.0] * 15)
    del params["rc_cal"]
    with pytest.raises((KeyError, ParameterError)):
        measure.scaled_rc(params, 1.5)

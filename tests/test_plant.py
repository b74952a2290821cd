import math
from pathlib import Path

import pytest

from pll import plant

HERE = Path(__file__).resolve().parent

CYCLE = {"fb_rise": [1.0004e-9], "fb_fall": [3.9e-9], "state": [(0.0, 1), (2e-9, 3)],
         "ref_ok": 1, "fb_ok": 0, "flag": 1, "done": 0, "done_rise": 2.5e-9,
         "error": 0.0, "vctrl": 0.3, "f_out": 4e9}


def test_events_are_sorted_floored_and_the_feedback_skewed():
    events = plant.period_events(CYCLE, skew_ps=150)
    assert events == sorted(events, key=lambda event: event[0])
    assert (1150, "fb", 1) in events and (4050, "fb", 0) in events
    assert (2000, "state", 3) in events
    assert (2500, "done", 1) in events


def test_nothing_is_driven_in_the_time_step_of_the_edge():
    events = plant.period_events(CYCLE)
    assert min(delay for delay, _, _ in events) == 1
    assert (1, "state", 1) in events


def test_an_edge_just_ahead_of_the_next_reference_edge_stays_ahead():
    cycle = dict(CYCLE, fb_rise=[3.9999999e-9])
    assert (3999, "fb", 1) in plant.period_events(cycle)


def test_done_without_a_rise_is_driven_as_a_level():
    cycle = dict(CYCLE, done=1, done_rise=None)
    events = plant.period_events(cycle)
    assert [event for event in events if event[1] == "done"] == [(1, "done", 1)]


def test_a_period_without_a_key_fails():
    cycle = dict(CYCLE)
    del cycle["fb_ok"]
    with pytest.raises(KeyError):
        plant.period_events(cycle)


def test_status_bits_decode_by_position():
    assert plant.decode(0b10000011, plant.STATUS_BITS) == {
        "locked": True, "cal_fail": True, "calibrating": False, "selftest_done": False,
        "selftest_flag": False, "ratio_refused": False, "write_refused": False, "relocked": True}


def test_edges_reach_the_logic_at_their_times(tmp_path):
    tests, failures = plant.run_tests(tmp_path, "plant_timing_cases", python_path=[HERE])
    assert (tests, failures) == (1, 0)


def test_phase_error_reads_none_for_no_pair():
    assert plant.phase_error_ps({"error": math.nan}) is None
    assert plant.phase_error_ps({"error": 12e-12}) == pytest.approx(12.0)

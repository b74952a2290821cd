import json
import math

import numpy as np
import pytest

from pll import model
from pll.model import Loop, ParameterError, load_params

KEYS = {"fb_rise", "fb_fall", "state", "ref_ok", "fb_ok", "flag", "done", "done_rise", "error",
        "vctrl", "f_out"}


def controls(**levels):
    values = dict(en=0, preset=0, psel=1, band=3, icp=8, rtrim=20, bleed=0, ratio=4, start=0,
                  cal=0, clear=1, trim=32)
    values.update(levels)
    return values


def locked(params, delay=100e-12, band=3, ratio=4, icp=8):
    loop = Loop(params)
    target = (8 + 2 * ratio) / loop.period
    loop.start_at(loop.control_for(target, band), band, ratio, delay)
    return loop


def run(loop, cycles, **levels):
    return [loop.step(controls(**levels)) for _ in range(cycles)]


def test_gray_cycle_changes_one_bit_per_step_and_wraps():
    for ratio in range(4, 9):
        codes = [model.state_code(position, ratio) for position in range(2 * ratio)]
        assert len(set(codes)) == 2 * ratio
        for now, after in zip(codes, codes[1:] + codes[:1]):
            assert bin(now ^ after).count("1") == 1
        assert codes[0] == 0 and codes[ratio] == 8 | codes[ratio - 1]


def test_step_returns_every_key_and_refuses_missing_controls(params):
    loop = Loop(params)
    out = loop.step(controls())
    assert KEYS <= set(out)
    incomplete = controls()
    del incomplete["trim"]
    with pytest.raises(KeyError):
        loop.step(incomplete)
    with pytest.raises(ValueError):
        loop.step(controls(ratio=5))


def test_open_loop_feedback_period_is_n_output_cycles(params):
    for ratio in (0, 4):
        loop = Loop(params)
        loop.start_at(0.30, 5, ratio, 1e-9)
        rises = []
        for index, out in enumerate(run(loop, 20, ratio=ratio, band=5)):
            rises += [index * loop.period + time for time in out["fb_rise"]]
        spacing = np.diff(rises)
        assert spacing == pytest.approx((8 + 2 * ratio) / loop.frequency(0.30, 5), rel=1e-6)


def test_counter_state_reports_the_cycle_and_feedback_rises_on_the_wrap(params):
    loop = Loop(params)
    loop.start_at(0.30, 5, 1, 1e-9)
    states, rises = [], []
    for index, out in enumerate(run(loop, 12, ratio=1, band=5)):
        states += [(index * loop.period + time, code) for time, code in out["state"]]
        rises += [index * loop.period + time for time in out["fb_rise"]]
    codes = [code for _, code in states]
    cycle = [model.state_code(position, 5) for position in range(10)]
    start = cycle.index(codes[0])
    assert codes == [cycle[(start + k) % 10] for k in range(len(codes))]
    wraps = [time for time, code in states if code in (cycle[0], cycle[5])]
    assert wraps == pytest.approx(rises, abs=1e-15)


def test_loop_recovers_from_a_100_ps_step(params):
    loop = locked(params)
    errors = [out["error"] for out in run(loop, 80, en=1)]
    assert errors[0] == pytest.approx(100e-12, abs=0.5e-12)
    assert errors[1] < errors[0]
    assert min(errors) < -5e-12
    assert max(abs(e) for e in errors[-10:]) < 2e-12


def test_lead_and_lag_move_the_control_voltage_opposite_ways(params):
    late = locked(params, delay=100e-12)
    early = locked(params, delay=-100e-12)
    start = late.nodes[2]
    late.step(controls(en=1))
    early.step(controls(en=1))
    assert late.nodes[2] > start > early.nodes[2]


def test_bleed_sets_the_expected_static_error(params):
    loop = locked(params, delay=0.0)
    errors = [out["error"] for out in run(loop, 300, en=1, bleed=1)]
    expected = params["pump"]["bleed"] * loop.period
    assert np.mean(errors[-20:]) == pytest.approx(expected, rel=0.08)


def test_input_skew_moves_the_settled_error_by_itself(params):
    settled = {}
    for skew in (4e-12, -2e-12, 0.0):
        shifted = dict(params, detector=dict(params["detector"], skew=skew))
        errors = [out["error"] for out in run(locked(shifted, delay=0.0), 300, en=1)]
        settled[skew] = np.mean(errors[-20:])
    assert settled[4e-12] - settled[0.0] == pytest.approx(4e-12, abs=0.3e-12)
    assert settled[-2e-12] - settled[0.0] == pytest.approx(-2e-12, abs=0.3e-12)


def test_disabled_detector_compares_nothing(params):
    loop = locked(params)
    start = loop.nodes[2]
    out = loop.step(controls(en=0))
    assert math.isnan(out["error"])
    assert loop.nodes[2] == pytest.approx(start, abs=1e-9)


def test_lock_window_reads_each_side(params):
    inside = locked(params, delay=30e-12)
    late = locked(params, delay=90e-12)
    early = locked(params, delay=-90e-12)
    out = inside.step(controls())
    assert (out["ref_ok"], out["fb_ok"]) == (1, 1)
    out = late.step(controls())
    assert (out["ref_ok"], out["fb_ok"]) == (0, 1)
    early.step(controls())
    out = early.step(controls())
    assert (out["ref_ok"], out["fb_ok"]) == (1, 0)


def test_preset_drives_the_control_to_each_tap(params):
    for psel in range(3):
        loop = Loop(params)
        loop.start_at(0.1, 8, 4, 1e-9)
        out = run(loop, 10, preset=1, psel=psel)[-1]
        assert out["vctrl"] == pytest.approx(params["filter"]["taps"][psel], abs=1e-4)


def test_rc_cal_done_follows_start_by_its_delay(params):
    for rtrim in (5, 28):
        loop = Loop(params)
        delay = params["rc_cal"]["delay"][rtrim]
        outs = [loop.step(controls(start=0, rtrim=rtrim))] + run(loop, 80, start=1, rtrim=rtrim)
        rises = [(index - 1) * loop.period + out["done_rise"] for index, out in enumerate(outs)
                 if out["done_rise"] is not None]
        assert rises == [pytest.approx(delay, abs=1e-15)]
        assert outs[-1]["done"] == 1
        assert loop.step(controls(start=0, rtrim=rtrim))["done"] == 0


def test_monitor_flags_the_bleed_offset_and_not_lock(params):
    quiet = locked(params, delay=0.0)
    flags = [out["flag"] for out in run(quiet, 150, en=1, clear=0)]
    assert flags[-1] == 0
    offset = locked(params, delay=0.0)
    flags = [out["flag"] for out in run(offset, 300, en=1, clear=0, bleed=1)]
    assert flags[-1] == 1


def test_monitor_cal_mode_trips_at_its_offset_less_the_cal_shift(params):
    params["monitor"]["offset"] = 5.2 * params["monitor"]["trim_step"]
    for shift, trip in ((0.5, 37), (0.0, 38)):
        params["monitor"]["cal_shift"] = shift
        loop = Loop(params)
        flags = [run(loop, 6, cal=1, clear=0, trim=trim)[-1]["flag"] for trim in range(64)]
        assert flags.index(1) == trip
        assert min(flags[trip:]) == 1


def test_load_params_fails_on_missing_or_garbled_input(params, tmp_path):
    path = tmp_path / "set.json"
    with pytest.raises(ParameterError):
        load_params(path)
    path.write_text("{not json")
    with pytest.raises(ParameterError):
        load_params(path)
    del params["pump"]["up"]
    path.write_text(json.dumps(params))
    with pytest.raises(ParameterError):
        load_params(path)


def test_falling_band_curve_is_refused(params):
    params["oscillator"]["frequencies"][4][2] = 1e9
    with pytest.raises(ParameterError):
        Loop(params)


def lag_response(rc_time, lag, current, conductance, moment):
    """Lag behind a node charged through its conductance from 0 V by a current step."""
    mix = (rc_time * math.exp(-moment / rc_time) - lag * math.exp(-moment / lag)) / (rc_time - lag)
    return current / conductance * (1 - mix)


def test_lagged_node_follows_a_charged_node_by_its_time_constant():
    conductance, capacitance = 1e-4, 1e-12
    rc_time = capacitance / conductance
    for lag in (2e-9, 30e-9):
        network = model.lagged(model.LinearNetwork([[conductance]], [capacitance], [[1.0]]), 0, lag)
        for moment in (3e-9, 10e-9, 40e-9):
            nodes = network.advance([0.0, 0.0], [1e-6], moment)
            assert nodes[0] == pytest.approx(1e-2 * (1 - math.exp(-moment / rc_time)), rel=1e-9)
            assert nodes[1] == pytest.approx(lag_response(rc_time, lag, 1e-6, conductance, moment), rel=1e-9)


def test_lag_at_a_mode_of_the_network_stays_finite():
    network = model.lagged(model.LinearNetwork([[1e-4]], [1e-12], [[1.0]]), 0, 1e-8)
    nodes = network.advance([0.0, 0.0], [1e-6], 1e-8)
    assert np.all(np.isfinite(nodes))
    assert nodes[1] == pytest.approx(1e-2 * (1 - 2 * math.exp(-1)), rel=0.01)
    with pytest.raises(ParameterError):
        model.lagged(network, 0, 0.0)


def test_v2i_lag_is_read_between_the_bands_and_controls(params):
    section = params["v2i"]
    assert model.v2i_lag(section, 0, 0.15) == pytest.approx(60e-12)
    assert model.v2i_lag(section, 15, 0.50) == pytest.approx(80e-12)
    assert model.v2i_lag(section, 7.5, 0.325) == pytest.approx(75e-12)
    assert model.v2i_lag(section, 15, 0.05) == pytest.approx(120e-12)
    assert model.v2i_lag(section, 0, 0.6) == pytest.approx(40e-12)


def test_parameter_set_without_a_good_v2i_lag_is_refused(params):
    for edit in (lambda v2i: v2i.clear(), lambda v2i: v2i.update(lag=[[60e-12, 40e-12]]),
                 lambda v2i: v2i.update(lag=[[60e-12, -1e-12], [1e-10, 1e-10]]),
                 lambda v2i: v2i.update(bands=[0, 14]), lambda v2i: v2i.update(controls=[0.5, 0.15])):
        changed = dict(params, v2i=dict(params["v2i"]))
        edit(changed["v2i"])
        with pytest.raises(ParameterError):
            Loop(changed)
    del params["v2i"]
    with pytest.raises(ParameterError):
        Loop(params)


def test_a_longer_v2i_lag_rings_more(params):
    swings = []
    for lag in (10e-12, 1e-9, 2e-9):
        params["v2i"]["lag"] = [[lag, lag], [lag, lag]]
        errors = [out["error"] for out in run(locked(params), 80, en=1)]
        swings.append(-min(errors))
    assert swings[0] < swings[1] < swings[2]
    assert swings[2] > 1.08 * swings[0]


def test_output_frequency_is_read_behind_the_lag(params):
    params["v2i"]["lag"] = [[1e-9, 1e-9], [1e-9, 1e-9]]
    loop = locked(params, delay=0.0)
    loop.nodes[:3] += 0.02
    out = loop.step(controls())
    assert out["f_out"] == pytest.approx(loop.frequency(out["vctrl"] - 0.02, 3), rel=1e-9)
    assert loop.nodes[2] - loop.nodes[3] == pytest.approx(0.02 * math.exp(-4), rel=1e-6)

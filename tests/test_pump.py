import sys
from pathlib import Path

import numpy as np
import pytest

from pll import pump_measure, spice
from pll.measure import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_currents  # noqa: E402

PERIOD = 4e-9


def pump_current(leads, up=28e-6, down=27e-6, reset=50e-12, step=0.5e-12, first=1e-9):
    """Net pump current of a tristate detector: both pulses last the reset time, the later
    input's pulse starts later by the lead."""
    time = np.arange(0.0, first + len(leads) * PERIOD, step)
    current = np.zeros_like(time)
    edges = []
    for index, lead in enumerate(leads):
        edge = first + index * PERIOD
        edges.append(edge)
        up_start = edge
        down_start = edge + lead
        end = max(up_start, down_start) + reset
        current += up * ((time >= up_start) & (time < end))
        current -= down * ((time >= down_start) & (time < end))
    return time, current, edges


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 10e-9, 1001)
    value = time / 10e-9
    assert pump_measure.window_mean(time, value, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-6)


def test_window_outside_the_waveform_fails():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        pump_measure.window_mean(time, time, 5e-9, 11e-9)
    with pytest.raises(MeasurementError):
        pump_measure.window_mean(time, time, 6e-9, 5e-9)


def test_garbled_waveform_fails():
    time = np.linspace(0.0, 10e-9, 101)
    value = np.ones_like(time)
    value[50] = np.nan
    with pytest.raises(MeasurementError):
        pump_measure.window_mean(time, value, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        pump_measure.window_mean(time, value[:-1], 1e-9, 9e-9)


def test_settled_mean_passes_a_flat_tail_and_fails_a_drift():
    time = np.linspace(0.0, 100e-9, 10001)
    settled = 27e-6 * (1 - np.exp(-time / 5e-9))
    assert pump_measure.settled_mean(time, settled, 60e-9, 100e-9, 0.02e-6) == \
        pytest.approx(27e-6, rel=1e-4)
    drifting = 27e-6 * time / 100e-9
    with pytest.raises(MeasurementError):
        pump_measure.settled_mean(time, drifting, 60e-9, 100e-9, 0.02e-6)


def test_mismatch_sign_and_size():
    assert pump_measure.mismatch_pct(27.5e-6, 22.5e-6) == pytest.approx(20.0)
    assert pump_measure.mismatch_pct(22.5e-6, 27.5e-6) == pytest.approx(-20.0)
    with pytest.raises(MeasurementError):
        pump_measure.mismatch_pct(27e-6, -27e-6)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert pump_measure.worst({"a": 3.0, "b": -5.0}) == ("b", -5.0)
    assert pump_measure.worst({"b": -5.0, "a": 3.0}) == ("b", -5.0)
    assert pump_measure.worst({"a": -5.0, "b": 3.0}) == ("a", -5.0)
    assert pump_measure.worst({"b": 3.0, "a": -5.0}) == ("a", -5.0)
    with pytest.raises(MeasurementError):
        pump_measure.worst({})


def test_monotonic_errors_name_each_step_that_fails_to_rise():
    assert pump_measure.monotonic_errors([0.5, 0.6, 0.7, 0.8]) == []
    assert pump_measure.monotonic_errors([0.5, 0.6, 0.58, 0.8]) == [2]
    assert pump_measure.monotonic_errors([0.5, 0.6, 0.6, 0.8]) == [2]
    assert pump_measure.monotonic_errors([0.8, 0.7, 0.6]) == [1, 2]
    with pytest.raises(MeasurementError):
        pump_measure.monotonic_errors([0.5, np.nan, 0.8])
    with pytest.raises(MeasurementError):
        pump_measure.monotonic_errors([0.5])


def test_pulse_widths_are_high_times_not_low_times():
    time = np.arange(0.0, 20e-9, 1e-12)
    phase = np.mod(time - 1e-9, PERIOD)
    value = np.where((time >= 1e-9) & (phase < 50e-12), 0.7, 0.0)
    widths = pump_measure.pulse_widths(time, value, 0.35)
    assert np.allclose(widths, 50e-12, atol=1.5e-12)
    assert widths.size == 5
    inverted = pump_measure.pulse_widths(time, 0.7 - value, 0.35)
    assert np.all(inverted > 3.9e-9)
    with pytest.raises(MeasurementError):
        pump_measure.pulse_widths(time, np.zeros_like(time), 0.35)


def test_charge_of_a_known_pulse():
    time, current, edges = pump_current([30e-12], up=27e-6, down=27e-6)
    charges = pump_measure.cycle_charges(time, current, edges, PERIOD)
    assert charges[0] == pytest.approx(27e-6 * 30e-12, rel=2e-2)


def test_static_error_of_a_mismatched_pump():
    leads = [0.0, -20e-12, 20e-12]
    time, current, edges = pump_current(leads, up=28e-6, down=27e-6, reset=50e-12)
    charges = pump_measure.cycle_charges(time, current, edges, PERIOD)
    order = np.argsort(leads)
    error = pump_measure.zero_crossing(np.asarray(leads)[order], np.asarray(charges)[order])

    # up is the stronger, so the feedback must lead by reset * (up - down) / down
    assert error == pytest.approx(-50e-12 / 27, abs=0.1e-12)

    time, current, edges = pump_current(leads, up=27e-6, down=28e-6, reset=50e-12)
    charges = pump_measure.cycle_charges(time, current, edges, PERIOD)
    error = pump_measure.zero_crossing(np.asarray(leads)[order], np.asarray(charges)[order])
    assert error == pytest.approx(50e-12 / 27, abs=0.1e-12)


def test_zero_crossing_outside_the_leads_is_extended():
    leads = np.array([-20e-12, 0.0, 20e-12])
    charges = 27e-6 * (leads - 35e-12)
    assert pump_measure.zero_crossing(leads, charges) == pytest.approx(35e-12)
    charges = 27e-6 * (leads + 35e-12)
    assert pump_measure.zero_crossing(leads, charges) == pytest.approx(-35e-12)


def test_zero_crossing_rejects_a_reversed_pump_and_garbled_input():
    leads = np.array([-20e-12, 0.0, 20e-12])
    with pytest.raises(MeasurementError):
        pump_measure.zero_crossing(leads, -27e-6 * leads)
    with pytest.raises(MeasurementError):
        pump_measure.zero_crossing(leads, np.array([1.0, np.nan, 2.0]))
    with pytest.raises(MeasurementError):
        pump_measure.zero_crossing(leads[::-1], 27e-6 * leads[::-1])
    with pytest.raises(MeasurementError):
        pump_measure.zero_crossing(leads, 27e-6 * leads[:2])


def stepped_table(steps, starts, vdd=0.7, up_gain=1.01):
    """Waveforms that hold one known value through each state of the pump current bench."""
    columns = {name: [] for name in ("time", "-i(Vsense)", "v(vctrl)", "v(xcp.dump)",
                                     "v(xcp.setr)", "i(Vdd)", "@r.xcp.rbase[i]")}
    for step, start in zip(steps, starts):
        nominal = 27e-6 * (11 + step["icp"]) / 23
        if step["up"] and not step["dn"]:
            output = nominal * up_gain
        elif step["dn"] and not step["up"]:
            output = -nominal
        elif step["bleed"]:
            output = -0.025 * nominal
        else:
            output = 0.0
        offset = 3e-3 if step["up"] and step["dn"] else 1e-3
        resistance = 38e3 * 25 / (45 - step["rtrim"])
        for time in np.linspace(start + 1e-12, start + step["hold"], 20):
            columns["time"].append(time)
            columns["-i(Vsense)"].append(output)
            columns["v(vctrl)"].append(step["vctrl"])
            columns["v(xcp.dump)"].append(step["vctrl"] + offset)
            columns["v(xcp.setr)"].append(vdd / 2)
            columns["i(Vdd)"].append(-100e-6)
            columns["@r.xcp.rbase[i]"].append(vdd / 2 / resistance)
    table = {name: np.asarray(values) for name, values in columns.items()}
    for bit in range(5):
        table[f"@r.xcp.xleg{bit}.rleg[i]"] = np.zeros_like(table["time"])
    return table


def test_pump_current_bench_reads_known_states():
    steps = pump_currents.sequence()
    _, starts = pump_currents.build(steps, 0.7)
    figures = pump_currents.measure(stepped_table(steps, starts), steps, starts, 0.7)
    assert figures["rbias_ratio_code0"] == pytest.approx(25 / 45, rel=1e-6)
    assert figures["rbias_ratio_code31"] == pytest.approx(25 / 14, rel=1e-6)
    assert figures["icp_nominal_ua"] == pytest.approx(27 * 1.01, rel=1e-6)
    assert figures["icp_ratio_code0"] == pytest.approx(11 / 23, rel=1e-6)
    assert figures["icp_monotonic_errors"] == 0
    assert figures["mismatch_worst_pct"] == pytest.approx(100 * 0.01 / 1.005, rel=1e-4)
    assert figures["dump_offset_worst_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["bleed_worst_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["power_uw"] == pytest.approx(70.0, rel=1e-6)

    weak_up = pump_currents.measure(stepped_table(steps, starts, up_gain=0.99), steps, starts, 0.7)
    assert weak_up["mismatch_worst_pct"] == pytest.approx(-100 * 0.01 / 0.995, rel=1e-4)


def fake_runs(monkeypatch, outcomes):
    """Stand in for ngspice: each call takes the next outcome, 'ok', 'op' or 'other'."""
    calls = []

    def run(text, folder, name):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        log = {"ok": "bench done", "op": "Error: Transient op failed, timestep too small",
               "other": "Error: no such vector i(Vsense)"}[outcome]
        (folder / f"{name}.log").write_text(log)
        if outcome != "ok":
            raise spice.SimulationError(f"{name}: failed")
        return log, 1.0

    monkeypatch.setattr(pump_measure.spice, "run", run)
    return calls


def test_a_failed_operating_point_is_tried_with_the_next_setting(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["op", "ok"])
    log, _, attempts = pump_measure.run_with_fallback(lambda setting: setting, tmp_path, "case")
    assert attempts == 2
    assert calls == list(pump_measure.SOLVER_SETTINGS[:2])
    assert log == "bench done"


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["other", "ok"])
    with pytest.raises(spice.SimulationError):
        pump_measure.run_with_fallback(lambda setting: setting, tmp_path, "case")
    assert len(calls) == 1


def test_no_operating_point_with_any_setting_fails(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["op"] * len(pump_measure.SOLVER_SETTINGS))
    with pytest.raises(spice.SimulationError):
        pump_measure.run_with_fallback(lambda setting: setting, tmp_path, "case")
    assert len(calls) == len(pump_measure.SOLVER_SETTINGS)

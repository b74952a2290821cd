import math
import re
from pathlib import Path

import numpy as np
import pytest

from pll import deck, monitor_measure as monitor, spice
from pll.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_trim_bits_put_the_msb_last():
    assert monitor.trim_bits(37) == [1, 0, 1, 0, 0, 1]
    assert monitor.trim_bits(32) == [0, 0, 0, 0, 0, 1]
    for bad in (-1, 64, 3.0, "5"):
        with pytest.raises(MeasurementError):
            monitor.trim_bits(bad)


def test_trip_code_of_a_clean_scan():
    found = monitor.trip_code(range(8), [0, 0, 0, 0, 0, 1, 1, 1])
    assert found == {"trip": 5, "crosses": True, "monotonic": True}


def test_trip_code_flags_a_scan_of_the_wrong_sign_or_shape():
    backwards = monitor.trip_code(range(6), [1, 1, 1, 0, 0, 0])
    assert backwards["trip"] == 0 and not backwards["crosses"] and not backwards["monotonic"]
    bumpy = monitor.trip_code(range(6), [0, 1, 0, 1, 1, 1])
    assert bumpy["trip"] == 1 and bumpy["crosses"] and not bumpy["monotonic"]
    stuck = monitor.trip_code(range(4), [1, 1, 1, 1])
    assert stuck["trip"] == 0 and not stuck["crosses"]


def test_trip_code_refuses_garbled_scans():
    with pytest.raises(MeasurementError):
        monitor.trip_code(range(4), [0, 0, 0, 0])
    with pytest.raises(MeasurementError):
        monitor.trip_code(range(4), [0, 0, 2, 1])
    with pytest.raises(MeasurementError):
        monitor.trip_code(range(4), [0, 1, 1])
    with pytest.raises(MeasurementError):
        monitor.trip_code([3, 2, 1, 0], [0, 0, 1, 1])


def synthetic_trips(step, offset, thresholds):
    return [math.floor(32 + (offset + threshold) / step) + 1 for threshold in thresholds]


@pytest.mark.parametrize("offset", [3.1e-3, -4.3e-3])
def test_offset_fit_recovers_step_and_signed_offset(offset):
    thresholds = np.linspace(0, 13e-3, 27)
    fit = monitor.offset_fit(thresholds, synthetic_trips(0.7e-3, offset, thresholds))
    assert fit["step"] == pytest.approx(0.7e-3, rel=0.05)
    assert fit["offset"] == pytest.approx(offset, abs=0.25e-3)


def test_offset_fit_from_three_thresholds_stays_within_a_step():
    thresholds = [0.0, 4.4e-3, 8.7e-3]
    fit = monitor.offset_fit(thresholds, synthetic_trips(0.72e-3, 2.0e-3, thresholds))
    assert fit["step"] == pytest.approx(0.72e-3, rel=0.15)
    assert fit["offset"] == pytest.approx(2.0e-3, abs=0.72e-3)


def test_offset_fit_refuses_too_few_or_falling_trips():
    with pytest.raises(MeasurementError):
        monitor.offset_fit([8.7e-3, 8.7e-3], [44, 44])
    with pytest.raises(MeasurementError):
        monitor.offset_fit([0.0, 8.7e-3], [44, 32])
    with pytest.raises(MeasurementError):
        monitor.offset_fit([0.0, 8.7e-3, 13e-3], [32, 44])


def pulse_train(width, period=4e-9, vdd=0.7, stop=80e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.where(np.mod(time, period) < width, vdd, 0.0)


def test_window_mean_of_a_known_pulse_train():
    time, value = pulse_train(100e-12)
    stats = monitor.window(time, value, 8e-9, 72e-9)
    assert stats["mean"] == pytest.approx(17.5e-3, rel=0.01)
    assert stats["ripple"] == pytest.approx(0.7)
    with pytest.raises(MeasurementError):
        monitor.window(time, value, 70e-9, 90e-9)
    with pytest.raises(MeasurementError):
        monitor.window(time, value, 20e-9, 10e-9)


def test_expected_average_is_the_specified_gain():
    assert monitor.expected_average(100e-12, 0.7) == pytest.approx(17.5e-3)
    assert monitor.expected_average(-50e-12, 0.7) == pytest.approx(8.75e-3)


def test_in_phase_tells_the_antiphase_complement_apart():
    assert monitor.in_phase(17.0e-3, 100e-12, 0.7)
    assert not monitor.in_phase(0.682, 100e-12, 0.7)
    with pytest.raises(MeasurementError):
        monitor.in_phase(float("nan"), 100e-12, 0.7)


def settling_wave(tau=20e-9, final=17.5e-3, ripple=0.2e-3, stop=300e-9):
    time = np.arange(0, stop, 10e-12)
    value = final * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * np.pi * 125e6 * time)
    return time, value


def test_settling_time_of_a_known_exponential():
    time, value = settling_wave()
    settle = monitor.settling_time(time, value, 0.0, 290e-9, 0.175e-3, 8e-9, 40e-9)
    assert settle == pytest.approx(20e-9 * math.log(17.5 / 0.175), rel=0.05)


def test_settling_time_fails_while_still_moving():
    time, value = settling_wave(tau=200e-9)
    with pytest.raises(MeasurementError):
        monitor.settling_time(time, value, 0.0, 290e-9, 0.175e-3, 8e-9, 40e-9)


def test_logic_levels_and_samples_refuse_times_outside():
    time, value = pulse_train(2e-9)
    assert monitor.logic_levels(time, value, [1e-9, 3e-9], 0.7).tolist() == [1, 0]
    with pytest.raises(MeasurementError):
        monitor.sample(time, value, [90e-9])
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        monitor.sample(time, garbled, [1e-9])


def test_worst_magnitude_keeps_its_sign_in_either_order():
    assert monitor.worst_magnitude([-3.0, 2.0]) == -3.0
    assert monitor.worst_magnitude([2.0, -3.0]) == -3.0
    assert monitor.worst_magnitude([1.0, 4.0, -2.0]) == 4.0
    with pytest.raises(MeasurementError):
        monitor.worst_magnitude([])
    with pytest.raises(MeasurementError):
        monitor.worst_magnitude([1.0, float("nan")])


# the lock-window deck's own measurement, fed with outputs of a known window

def window_outputs(lag_start, lag_step, late, early, cycles=101):
    """ref_ok and fb_ok of an ideal window, changing 100 ps after each ref edge."""
    ref_ok, fb_ok = [(0, 0.0)], [(0, 0.0)]
    for cycle in range(cycles):
        lag = lag_start + cycle * lag_step
        when = 1e-9 + cycle * 4e-9 + 100e-12
        for points, inside in ((ref_ok, lag <= late), (fb_ok, -lag <= early)):
            level = 0.7 if inside else 0.0
            points += [(when, points[-1][1]), (when + 10e-12, level)]
    return [" ".join(f"{t:.6e} {v}" for t, v in points) for points in (ref_ok, fb_ok)]


def lockwin_deck(late, early, stuck=False):
    text = (BENCHES / "lockwin.cir").read_text()
    sources = ""
    for side, start, step in (("up", -125e-12, 2.5e-12), ("down", 125e-12, -2.5e-12)):
        ref_ok, fb_ok = window_outputs(start, step, late, early)
        if stuck:
            ref_ok = fb_ok = "0 0.7 1 0.7"
        sources += f"vref_ok_{side} ref_ok_{side} 0 pwl({ref_ok})\nvfb_ok_{side} fb_ok_{side} 0 pwl({fb_ok})\n"
    text = re.sub(r"^x(up|down) .*lockwin$", "", text, flags=re.MULTILINE)
    text = text.replace(".tran ", sources + ".tran ", 1)
    return deck.assemble(text, spice.corner_header("typ"), "")


def test_lockwin_deck_reads_a_known_window(tmp_path):
    log, _ = spice.run(lockwin_deck(61e-12, 51e-12), tmp_path, "known")
    figures = dict(re.findall(r"^(tau_\w+) = (\S+)", log, re.MULTILINE))
    assert float(figures["tau_late_ps_up"]) == pytest.approx(61.25, abs=0.3)
    assert float(figures["tau_early_ps_up"]) == pytest.approx(51.25, abs=0.3)
    assert float(figures["tau_late_ps_down"]) == pytest.approx(61.25, abs=0.3)
    assert float(figures["tau_min_ps"]) == pytest.approx(51.25, abs=0.3)
    assert float(figures["tau_max_ps"]) == pytest.approx(61.25, abs=0.3)


def test_lockwin_deck_fails_when_the_outputs_never_change(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(lockwin_deck(61e-12, 51e-12, stuck=True), tmp_path, "stuck")


# the R5 deck's own measurement, fed by a stand-in with a known average

def r5_deck(final):
    points = " ".join(f"{t:.4e} {final * (1 - math.exp(-max(t - 15e-9, 0) / 20e-9)):.6e}"
                      for t in np.arange(0, 216e-9, 1e-9))
    stand_in = (f".subckt monitor ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd vss\n"
                f"vaverage average vss pwl({points})\n"
                f"vflag flag vss pwl(0 0 40n 0 40.1n {{vdd}})\n"
                f"rload ref fb 1meg\n.ends monitor\n")
    return deck.assemble((BENCHES / "monitor_r5.cir").read_text(), spice.corner_header("typ"), stand_in)


@pytest.mark.parametrize("final, phase", [(17.0e-3, 1), (0.683, 0)])
def test_r5_deck_reads_the_average_and_its_phase(tmp_path, final, phase):
    log, _ = spice.run(r5_deck(final), tmp_path, "r5")
    figures = dict(re.findall(r"^(r5_\w+) = (\S+)", log, re.MULTILINE))
    assert float(figures["r5_xor_mv"]) == pytest.approx(1e3 * final, rel=0.01)
    assert float(figures["r5_in_phase"]) == phase
    assert float(figures["r5_flag"]) == 1

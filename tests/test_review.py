import sys
from pathlib import Path

import numpy as np
import pytest

from pll import filter_measure as fm
from pll import spice
from pll.measure import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import monitor_stimulus as stimulus  # noqa: E402
import monitor_trim  # noqa: E402
import review  # noqa: E402


def test_range_margins_keep_the_smaller_of_each_side_in_either_order():
    cases = [("high", 140e-9), ("high", 150e-9), ("low", 176e-9), ("low", 170e-9)]
    for order in (cases, cases[::-1]):
        margins = fm.range_margins(order, 160e-9)
        assert margins["high"] == pytest.approx(0.0625)
        assert margins["low"] == pytest.approx(0.0625)


def test_range_margins_go_negative_on_a_miss():
    margins = fm.range_margins([("high", 170e-9), ("high", 130e-9), ("low", 150e-9), ("low", 200e-9)], 160e-9)
    assert margins["high"] == pytest.approx(-0.0625)
    assert margins["low"] == pytest.approx(-0.0625)


def test_range_margins_refuse_missing_or_garbled_cases():
    with pytest.raises(MeasurementError):
        fm.range_margins([("high", 140e-9)], 160e-9)
    with pytest.raises(MeasurementError):
        fm.range_margins([], 160e-9)
    with pytest.raises(MeasurementError):
        fm.range_margins([("high", 140e-9), ("low", float("nan"))], 160e-9)
    with pytest.raises(MeasurementError):
        fm.range_margins([("high", 140e-9), ("sideways", 170e-9)], 160e-9)


def r5_log(xor_mv, error_ps="1.061543e+00"):
    return (f"expected_mv = 1.750000e+01\nr5_xor_mv = {xor_mv}\nr5_ripple_mv = 3.6e-01\n"
            f"r5_error_ps = {error_ps}\nr5_in_phase = 1.000000e+00\nbench done\n")


def test_parity_reads_the_in_phase_average():
    figures = review.parity_figures(r5_log("1.768577e+01"), 0.7)
    assert figures == {"r5_in_phase": 1, "r5_xor_error_ps": pytest.approx(1.061543)}


def test_parity_rejects_the_antiphase_average():
    assert review.parity_figures(r5_log("6.8e+02"), 0.7)["r5_in_phase"] == 0
    # the antiphase value is judged against the supply given, not a fixed 0.7 V
    assert review.parity_figures(r5_log("6.45e+02"), 0.665)["r5_in_phase"] == 0
    assert review.parity_figures(r5_log("1.7e+01"), 0.665)["r5_in_phase"] == 1


def test_parity_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(MeasurementError):
        review.parity_figures("r5_xor_mv = 1.7e+01\nbench done\n", 0.7)
    with pytest.raises(MeasurementError):
        review.parity_figures(r5_log("nan"), 0.7)
    with pytest.raises(MeasurementError):
        review.parity_figures(r5_log("1.7e+01", error_ps="inf"), 0.7)


def scan_table(cal_flags, vdd=0.7, points=20):
    """A scan table as wrdata writes it: the cal half with the given flags, then a normal half."""
    flags = list(cal_flags) + [1] * len(monitor_trim.CODES)
    time = np.linspace(0.0, len(flags) * monitor_trim.DWELL, len(flags) * points, endpoint=False)
    index = np.minimum((time / monitor_trim.DWELL).astype(int), len(flags) - 1)
    return {"time": time, "v(flag)": vdd * np.asarray(flags)[index], "v(xmon.threshold)": np.zeros_like(time)}


def test_cal_trip_finds_the_code_where_the_flag_rises():
    codes = np.array(monitor_trim.CODES)
    found = review.cal_trip(scan_table(codes >= 46), 0.7)
    assert found["trip"] == 46 and found["crosses"]
    found = review.cal_trip(scan_table(codes >= 22), 0.7)
    assert found["trip"] == 22 and found["crosses"]


def test_cal_trip_of_a_reversed_scan_does_not_cross():
    codes = np.array(monitor_trim.CODES)
    found = review.cal_trip(scan_table(codes < 30), 0.7)
    assert found["trip"] == 0 and not found["crosses"]


def test_cal_trip_fails_without_a_trip_or_on_a_garbled_table():
    codes = np.array(monitor_trim.CODES)
    with pytest.raises(MeasurementError):
        review.cal_trip(scan_table(codes < 0), 0.7)
    table = scan_table(codes >= 46)
    short = {name: column[: column.size // 3] for name, column in table.items()}
    with pytest.raises(MeasurementError):
        review.cal_trip(short, 0.7)
    del table["v(flag)"]
    with pytest.raises(MeasurementError):
        review.cal_trip(table, 0.7)


def test_crossing_figures_need_every_case_to_cross():
    good = {"trip": 32, "crosses": True}
    flat = {"trip": 0, "crosses": False}
    assert review.crossing_figures({"nominal": good, "seed3": dict(good, trip=46)}) == {
        "r7_crosses_all": 1, "r7_trip_code_nominal": 32, "r7_trip_code_seed3": 46}
    assert review.crossing_figures({"nominal": flat, "seed3": good})["r7_crosses_all"] == 0
    assert review.crossing_figures({"seed3": good, "nominal": flat})["r7_crosses_all"] == 0
    missing = review.crossing_figures({"nominal": good, "seed5": None})
    assert missing == {"r7_crosses_all": 0, "r7_trip_code_nominal": 32}
    with pytest.raises(MeasurementError):
        review.crossing_figures({})


DECK = "trim scan\n.option method=trap\n.tran 10p 2e-06 0 0.5n\n.end\n"


def failing_runs(outcomes):
    """A stand-in for spice.run that raises or returns the outcomes in turn."""
    calls = []

    def run(text, folder, name):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, str):
            error = spice.SimulationError(outcome)
            error.cpu = 1.5
            raise error
        return "bench done", outcome

    return run, calls


def test_simulate_counts_the_cpu_of_failed_attempts(monkeypatch, tmp_path):
    run, calls = failing_runs(["timestep too small", "timestep too small", 2.0])
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(stimulus, "RETRIES", [])
    log, cpu = stimulus.simulate(DECK, tmp_path, "scan")
    assert cpu == pytest.approx(5.0)
    assert "method=gear" in calls[1] and ".tran 10p 2e-06 0 2.500e-10" in calls[2]
    assert len(stimulus.RETRIES) == 2


def test_simulate_raises_with_the_cpu_spent(monkeypatch, tmp_path):
    run, _ = failing_runs(["timestep too small", "singular matrix"])
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(stimulus, "RETRIES", [])
    with pytest.raises(spice.SimulationError) as caught:
        stimulus.simulate(DECK, tmp_path, "scan")
    assert caught.value.cpu == pytest.approx(3.0)
    run, _ = failing_runs(["singular matrix"])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SystemExit) as stopped:
        stimulus.run(DECK, tmp_path, "scan")
    assert stopped.value.code == 1

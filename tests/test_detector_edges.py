import numpy as np
import pytest

from pll import detector_edges
from pll.measure import MeasurementError

PERIOD = 4e-9
VDD = 0.7
STEP = 0.25e-12


def clock(time, rises, edge=20e-12):
    """Clock with linear edges rising at the given half-supply crossings, high half a period."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
        down = np.clip((time - rise - PERIOD / 2) / edge + 0.5, 0.0, 1.0)
        value += up - down
    return VDD * value


def table_with(leads, balance, slope=1e-3, first=2e-9):
    """Reference edges one period apart, feedback edges `leads` later, and a pump current whose
    charge in each cycle is slope * (lead - balance), delivered just after the reference edge."""
    time = np.arange(0.0, first + (len(leads) + 0.5) * PERIOD, STEP)
    references = [first + index * PERIOD for index in range(len(leads))]
    current = np.zeros_like(time)
    width = 50e-12
    for edge, lead in zip(references, leads):
        current += slope * (lead - balance) / width * ((time >= edge) & (time < edge + width))
    return {"time": time, "v(ref)": clock(time, references),
            "v(fb)": clock(time, [edge + lead for edge, lead in zip(references, leads)]),
            "i(Vsense)": current}


def test_leads_are_feedback_minus_reference():
    table = table_with([0.0, -20e-12, 20e-12], 0.0)
    _, leads = detector_edges.paired_leads(table, VDD, 3)
    assert leads * 1e12 == pytest.approx([0.0, -20.0, 20.0], abs=0.01)


def test_balance_of_a_known_charge_line_keeps_its_sign():
    for balance in (3e-12, -5e-12):
        table = table_with([0.0, -20e-12, 20e-12], balance)
        assert detector_edges.edge_lead(table, VDD, 3) == pytest.approx(balance, abs=0.05e-12)


def test_leads_in_either_order_give_the_same_balance():
    first = detector_edges.edge_lead(table_with([-20e-12, 0.0, 20e-12], 4e-12), VDD, 3)
    second = detector_edges.edge_lead(table_with([20e-12, 0.0, -20e-12], 4e-12), VDD, 3)
    assert first == pytest.approx(4e-12, abs=0.05e-12)
    assert second == pytest.approx(first, abs=0.05e-12)


def test_missing_current_or_wrong_edge_count_fails():
    table = table_with([0.0, -20e-12, 20e-12], 0.0)
    with pytest.raises(MeasurementError):
        detector_edges.edge_lead({key: value for key, value in table.items() if key != "i(Vsense)"}, VDD, 3)
    with pytest.raises(MeasurementError):
        detector_edges.edge_lead(table, VDD, 4)


def test_feedback_rises_after_the_start_one_period_apart():
    time = np.arange(0.0, 20e-9, STEP)
    rises = [1e-9 + index * PERIOD for index in range(4)]
    table = {"time": time, "v(fb)": clock(time, rises)}
    found = detector_edges.feedback_rises(table, VDD, 4e-9, 3)
    assert found == pytest.approx(rises[1:], abs=0.01e-12)
    with pytest.raises(MeasurementError):
        detector_edges.feedback_rises(table, VDD, 4e-9, 4)


def test_feedback_at_twice_the_period_fails():
    time = np.arange(0.0, 30e-9, STEP)
    table = {"time": time, "v(fb)": clock(time, [1e-9 + index * 2 * PERIOD for index in range(3)])}
    with pytest.raises(MeasurementError):
        detector_edges.feedback_rises(table, VDD, 0.0, 3)


def test_reference_points_rise_at_the_given_times():
    text = detector_edges.reference_points([1e-9], VDD)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0.0, 1e-9, 1e-9 + detector_edges.REF_EDGE, 3e-9,
                                   3e-9 + detector_edges.REF_EDGE])
    assert levels == pytest.approx([0.0, 0.0, VDD, VDD, 0.0])


def test_two_measured_rises_place_the_rest_a_period_apart():
    time = np.arange(0.0, 14e-9, STEP)
    rises = [1.3e-9 + index * PERIOD for index in range(3)]
    table = {"time": time, "v(fb)": clock(time, rises)}
    found = detector_edges.feedback_rises(table, VDD, 4e-9, 3, 2)
    assert found == pytest.approx([5.3e-9, 9.3e-9, 13.3e-9], abs=0.01e-12)
    with pytest.raises(MeasurementError):
        detector_edges.feedback_rises(table, VDD, 4e-9, 3, 1)
    with pytest.raises(MeasurementError):
        detector_edges.feedback_rises(table, VDD, 6e-9, 3, 2)

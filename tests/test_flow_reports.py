import json
import shutil
from pathlib import Path

import pytest

from pll import flow_reports as reports

CASES = Path(__file__).resolve().parent / "cases" / "flow"
TAIL = Path("asap7/pll_ctrl/base")


def slack_report(slow_setup, fast_setup, slow_hold, fast_hold, unit="ps"):
    return (f"unit {unit}\nslow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n")


def run_folder(tmp_path):
    for kind, name in (("reports", "6_corner_slack.rpt"), ("logs", "5_2_route.json"),
                       ("results", "6_1_fill.sdc")):
        folder = tmp_path / kind / TAIL
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, folder / name)
    return reports.Design(tmp_path)


# slack

def test_slack_in_ps_reads_in_ns():
    slack = reports.corner_slack(slack_report(250.0, 900.0, 40.0, 12.5))
    assert slack[("slow", "setup")] == pytest.approx(0.25)
    assert slack[("fast", "hold")] == pytest.approx(0.0125)
    assert reports.corner_slack(slack_report(0.25, 0.9, 0.04, 0.0125, unit="ns")) == pytest.approx(slack)


def test_worst_corner_in_both_orders():
    slow_worse = reports.corner_slack(slack_report(100, 700, 30, 60))
    fast_worse = reports.corner_slack(slack_report(700, 100, 60, 30))
    for slack in (slow_worse, fast_worse):
        assert reports.worst(slack, "setup") == pytest.approx(0.1)
        assert reports.worst(slack, "hold") == pytest.approx(0.03)


def test_negative_slack_is_kept():
    slack = reports.corner_slack(slack_report(-15, 300, 20, -2))
    assert reports.worst(slack, "setup") == pytest.approx(-0.015)
    assert reports.worst(slack, "hold") == pytest.approx(-0.002)


def test_setup_and_hold_are_not_swapped():
    slack = reports.corner_slack(slack_report(800, 900, 10, 20))
    assert reports.worst(slack, "setup") == pytest.approx(0.8)
    assert reports.worst(slack, "hold") == pytest.approx(0.01)


@pytest.mark.parametrize("text", [
    "unit ps\nslow setup 100\nslow hold 10\nfast setup 200\n",
    "unit ps\nslow setup 100\nslow hold 10\nfast setup 200\nfast hold ten\n",
    "unit ps\nslow setup 100\nslow hold 10\nfast setup 200\nfast hold 20 ps\n",
    "slow setup 100\nslow hold 10\nfast setup 200\nfast hold 20\n",
    "unit us\nslow setup 100\nslow hold 10\nfast setup 200\nfast hold 20\n",
    "unit ps\nslow setup 100\nslow hold 10\nfast setup 200\nfast hold 20\ntyp hold 5\n",
    "unit ps\nslow setup 100\nslow hold 10\nfast setup 200\nfast hold inf\n",
    "unit ps\nslow setup 1e+30\nslow hold 10\nfast setup 200\nfast hold 20\n",
    "unit ps\nslow setup 100\nslow hold 10\nfast setup 200\nfast hold 20\nfast hold 30\n",
])
def test_incomplete_or_garbled_slack_fails(text):
    with pytest.raises(reports.ReportError):
        reports.corner_slack(text)


# violations

def route_metrics(drc, antenna):
    return json.dumps({"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna})


def test_violations_count_rules_and_antennas():
    assert reports.route_violations(route_metrics(3, 0)) == 3
    assert reports.route_violations(route_metrics(0, 2)) == 2
    assert reports.route_violations(route_metrics(3, 2)) == 5


@pytest.mark.parametrize("text", ["{}", '{"detailedroute__route__drc_errors": 0}',
                                  '{"detailedroute__antenna__violating__nets": 0}',
                                  route_metrics("none", 0), route_metrics(-1, 0), route_metrics(0, 1.5),
                                  "drc errors 0"])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(reports.ReportError):
        reports.route_violations(text)


# derate

def test_derate_of_both_directions():
    assert reports.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == \
        pytest.approx(5.0)
    assert reports.derate_pct("set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n") == \
        pytest.approx(2.0)
    assert reports.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0300\n") == \
        pytest.approx(3.0)


def test_a_direction_or_delay_left_out_counts_as_no_derate():
    assert reports.derate_pct("set_timing_derate -early 0.9500\n") == 0
    assert reports.derate_pct("set_timing_derate -cell_delay -early 0.9500\n"
                              "set_timing_derate -late 1.0500\n") == 0
    assert reports.derate_pct("set_timing_derate -cell_delay -early 0.9500\n"
                              "set_timing_derate -net_delay -early 0.9400\n"
                              "set_timing_derate -late 1.0500\n") == pytest.approx(5.0)
    assert reports.derate_pct("create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]\n") == 0


@pytest.mark.parametrize("text", ["set_timing_derate -early half\n", "set_timing_derate 1.05\n",
                                  "set_timing_derate -early -late 1.05\n",
                                  "set_timing_derate -corner slow -late 1.05\n"])
def test_garbled_derate_fails(text):
    with pytest.raises(reports.ReportError):
        reports.derate_pct(text)


# a run folder

def test_excerpts_of_a_flow_run(tmp_path):
    design = run_folder(tmp_path)
    assert design.route_violations() == 0
    assert design.derate_pct() == pytest.approx(5.0)
    slack = design.slack()
    assert design.setup_slack_ns() == pytest.approx(min(slack[("slow", "setup")], slack[("fast", "setup")]))
    assert design.hold_slack_ns() == pytest.approx(min(slack[("slow", "hold")], slack[("fast", "hold")]))
    assert 0 < design.hold_slack_ns() < design.setup_slack_ns() < 4


@pytest.mark.parametrize("kind, name", [("reports", "6_corner_slack.rpt"), ("logs", "5_2_route.json"),
                                        ("results", "6_1_fill.sdc")])
def test_a_missing_report_fails(tmp_path, kind, name):
    design = run_folder(tmp_path)
    (tmp_path / kind / TAIL / name).unlink()
    with pytest.raises(reports.ReportError):
        {"reports": design.slack, "logs": design.route_violations, "results": design.derate_pct}[kind]()

import importlib.util

import pytest

from pll import spice

spec = importlib.util.spec_from_file_location("crossings", spice.ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BANDWIDTH = {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 8, "max": 16}
MARGIN = {"name": "phase_margin", "figure": "model.phase_margin_deg", "min": 55}


def finished(tmp_path, monkeypatch, text, code="0"):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    job = crossings.Job("model", "slow_cold", [])
    job.path("log").parent.mkdir(parents=True, exist_ok=True)
    job.path("log").write_text(text)
    job.path("status").write_text(code + "\n")
    return job


def test_log_figures_and_garbled_values():
    figures, garbled = crossings.read_log("note: free text\nbandwidth_mhz = 9.5\nslow_cold.rtrim = 20\n"
                                          "phase_margin_deg = nan-ish\n  lock_flag = 1\n")
    assert figures == {"bandwidth_mhz": [9.5], "slow_cold.rtrim": [20.0], "lock_flag": [1.0]}
    assert garbled == ["phase_margin_deg"]


def test_rows_judge_both_limits():
    assert crossings.judge(BANDWIDTH, {"bandwidth_mhz": [9.5]}) == "pass"
    assert crossings.judge(BANDWIDTH, {"bandwidth_mhz": [4.75]}) == "bandwidth_mhz 4.75 < 8"
    assert crossings.judge(BANDWIDTH, {"bandwidth_mhz": [19]}) == "bandwidth_mhz 19 > 16"
    assert crossings.judge(MARGIN, {"phase_margin_deg": [54.9]}).startswith("phase_margin_deg 54.9 <")


def test_every_value_of_a_repeated_figure_is_judged():
    figures, _ = crossings.read_log("phase_margin_deg = 58\nphase_margin_deg = 52\nphase_margin_deg = 56\n")
    assert crossings.judge(MARGIN, figures) == "phase_margin_deg 52 < 55"
    for values in ([9.5, 17.0, 8.5], [17.0, 9.5, 16.5]):
        assert crossings.judge(BANDWIDTH, {"bandwidth_mhz": values}) == "bandwidth_mhz 17 > 16"
    for values in ([9.5, 7.0, 7.5], [7.5, 7.0, 9.5]):
        assert crossings.judge(BANDWIDTH, {"bandwidth_mhz": values}) == "bandwidth_mhz 7 < 8"


def test_missing_figure_is_a_miss():
    assert crossings.judge(MARGIN, {"bandwidth_mhz": [9.5]}) == "no phase_margin_deg"


def test_rows_come_from_the_limits_and_leave_out_the_wire_cases():
    names = {row["name"] for row in crossings.rows()}
    assert {"bandwidth", "lock", "review_r5_parity"} <= names
    assert "bandwidth_wires2x" not in names


def test_cell_of_a_failed_and_a_passing_run(tmp_path, monkeypatch):
    specs = [BANDWIDTH, MARGIN]
    job = finished(tmp_path, monkeypatch, "bandwidth_mhz = 7.9\nphase_margin_deg = 60\n")
    found = crossings.cell(job, specs)
    assert found["state"] == "done"
    assert [verdict for _, verdict in found["rows"]] == ["bandwidth_mhz 7.9 < 8", "pass"]

    job = finished(tmp_path, monkeypatch, "model bench failed: no lock\n", code="1")
    found = crossings.cell(job, specs)
    assert found["state"] == "exit 1 (model bench failed: no lock)"
    assert all(verdict.startswith("no ") for _, verdict in found["rows"])


def test_unfinished_run_is_never_a_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    job = crossings.Job("model", "fast_hot", [])
    assert crossings.cell(job, [BANDWIDTH])["state"] == "not run"
    job.path("log").parent.mkdir(parents=True, exist_ok=True)
    job.path("log").write_text("")
    assert crossings.cell(job, [BANDWIDTH])["state"] == "running"


def test_a_run_that_dies_without_status_reads_as_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    job = crossings.Job("vco", "slow_cold", [])
    job.path("log").parent.mkdir(parents=True, exist_ok=True)
    assert crossings.Run(job, 2 ** 22 + 12345).poll() == -1


def test_queue_holds_every_crossing_and_ends_with_the_long_benches():
    listed = crossings.jobs()
    assert [job.bench for job in listed[-8:]] == ["loop"] * 4 + ["selftest"] * 4
    assert {job.crossing for job in listed if job.bench == "model"} == set(spice.CROSSINGS)
    with pytest.raises(SystemExit):
        crossings.schedule(listed, 1, resume=False)


def test_selftest_runs_one_ratio_only_outside_signoff(monkeypatch):
    path = spice.ROOT / "benches" / "selftest.py"
    bench_spec = importlib.util.spec_from_file_location("selftest_bench", path)
    bench = importlib.util.module_from_spec(bench_spec)
    bench_spec.loader.exec_module(bench)
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(SystemExit, match="every ratio"):
        bench.main(["--ratio", "10"])
    with pytest.raises(SystemExit):
        bench.main(["--ratio", "12"])


def test_a_typ_row_without_its_figure_is_left_out_and_with_it_is_judged(tmp_path, monkeypatch):
    jitter = {"name": "jitter", "figure": "model.jitter_ps", "max": 5, "corners": ["typ"]}
    job = finished(tmp_path, monkeypatch, "bandwidth_mhz = 9.5\n")
    assert [spec["name"] for spec, _ in crossings.cell(job, [BANDWIDTH, jitter])["rows"]] == ["bandwidth"]
    job = finished(tmp_path, monkeypatch, "bandwidth_mhz = 9.5\njitter_ps = 6.2\n")
    verdicts = dict((spec["name"], verdict) for spec, verdict in crossings.cell(job, [BANDWIDTH, jitter])["rows"])
    assert verdicts == {"bandwidth": "pass", "jitter": "jitter_ps 6.2 > 5"}

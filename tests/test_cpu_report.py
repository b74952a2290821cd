import pytest

from pll import cpu_report
from pll.cpu_report import ReportError


def test_probe_runs_add_to_the_main_run():
    assert cpu_report.bench_cpu("x = 1\nprobe_cpu_s = 30.5\ncpu_s = 600\n") == pytest.approx(630.5)
    assert cpu_report.bench_cpu("cpu_s = 42\n") == pytest.approx(42)
    assert cpu_report.bench_cpu("characterisation_cpu_s = 300\ncpu_s = 42\n") == pytest.approx(342)


@pytest.mark.parametrize("text", ["", "probe_cpu_s = 3\n", "cpu_s = fast\n"])
def test_missing_or_garbled_cpu_fails(text):
    with pytest.raises(ReportError):
        cpu_report.bench_cpu(text)


def test_collect_reads_each_run(tmp_path):
    for bench, run, text in [("vco", "typ", "cpu_s = 60\n"), ("loop", "slow_hot", "oops\n")]:
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    rows = dict(((bench, run), cpu) for bench, run, cpu in cpu_report.collect(tmp_path))
    assert rows[("vco", "typ")] == 60
    assert "no cpu_s" in rows[("loop", "slow_hot")]

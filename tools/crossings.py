#!/usr/bin/env python
"""Shortest case of every bench once at each crossing of the specification's ranges, outside
signoff, with a fixed number of simulator processes; summary in build/runs/crossings/summary.md."""

import argparse
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import spice  # noqa: E402

RUNS = ROOT / "build" / "runs" / "crossings"
PYTHON = ROOT / ".venv" / "bin" / "python"
WORKERS = 3
POLL = 5.0
CROSSINGS = tuple(spice.CROSSINGS)
ALL = "all"

DECK_FIGURES = {
    "lockwin": ["tau_late_ps_up", "tau_late_ps_down", "tau_early_ps_up", "tau_early_ps_down", "tau_min_ps",
                "tau_max_ps", "order_errors", "ref_ok_misses", "fb_ok_misses", "settle_ps", "power_uw"],
    "div2": ["div2_ratio", "div2_duty_pct", "div2_delay_ps"],
    "counter": [f"fb_{kind}_n{ratio}{unit}" for ratio in (8, 10, 12, 14, 16)
                for kind, unit in (("clocks", ""), ("duty", "_pct"))],
}

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S.*)$")


@dataclass
class Job:
    bench: str
    crossing: str
    arguments: list
    peak: int = 1
    marker: str = ""
    environment: dict = field(default_factory=dict)
    shortened: set = field(default_factory=set)

    @property
    def folder(self):
        return RUNS / self.bench / self.crossing

    def path(self, suffix):
        return RUNS / self.bench / f"{self.crossing}.{suffix}"

    def load(self):
        """Simulator processes the job may hold from now on."""
        if self.marker and (self.folder / self.marker).exists():
            return 1
        return self.peak


def jobs():
    """Every run, cheapest first, with the loop and the self-test last."""
    listed = []

    def each(bench, arguments, **options):
        for crossing in CROSSINGS:
            filled = [item.format(crossing=crossing, folder=RUNS / bench / crossing) for item in arguments]
            listed.append(Job(bench, crossing, filled, **options))

    each("vco", ["benches/vco.py"])
    each("pfd_pump", ["benches/pfd_pump.py"], peak=2)
    each("review", ["benches/review.py"])
    listed.append(Job("pump_crossings", ALL, ["benches/pump_crossings.py", str(RUNS / "pump_crossings" / ALL)]))
    for name in DECK_FIGURES:
        each(name, ["tools/crossings.py", "--deck", name])
    each("divider", ["benches/divider_bench.py", "--corner", "{crossing}", "--dir", "{folder}", "--states", "0"])
    each("filter_lpf", ["benches/filter_lpf.py", "{crossing}"])
    each("filter_rc_cal", ["benches/filter_rc_cal.py", "{crossing}", "--no-seeds"])
    each("monitor_trim", ["benches/monitor_trim.py", "--corner", "{crossing}", "--dir", "{folder}", "--seeds"])
    each("model", ["benches/model.py"], peak=2)
    each("monitor", ["benches/monitor.py", "--corner", "{crossing}", "--dir", "{folder}", "--seeds"],
         shortened={"monitor_mismatch_seeds"})
    each("loop", ["benches/loop.py"], peak=2, marker="model/params.json")
    each("selftest", ["benches/selftest.py", "--ratio", "10"], peak=2, marker="model/params.json")
    return listed


def start(job):
    """The run under a shell that writes its exit status, so that a later call can adopt it."""
    job.folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PLL_RUN_DIR=str(job.folder), **job.environment)
    if job.crossing != ALL:
        environment["PLL_CORNER"] = job.crossing
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        environment.pop(name, None)
    job.path("status").unlink(missing_ok=True)
    script = f'"$0" "$@" > {shlex.quote(str(job.path("log")))} 2>&1; echo $? > {shlex.quote(str(job.path("status")))}'
    process = subprocess.Popen(["sh", "-c", script, str(PYTHON)] + job.arguments, cwd=ROOT, env=environment,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    job.path("pid").write_text(f"{process.pid}\n")
    return Run(job, process.pid, process)


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


class Run:
    def __init__(self, job, pid, process=None):
        self.job, self.pid, self.process = job, pid, process

    def poll(self):
        """None while the run goes on, then its exit status (-1 when its shell wrote none)."""
        if self.process is not None:
            if self.process.poll() is None:
                return None
        elif alive(self.pid):
            return None
        status = self.job.path("status")
        text = status.read_text().strip() if status.exists() else ""
        return int(text) if text.lstrip("-").isdigit() else -1


def schedule(listed, workers, resume, first=()):
    """Runs in order, each once its processes fit. A later run may take free processes ahead of a
    waiting one, except ahead of a run of the benches in `first`, which run one at a time each."""
    if any(job.peak > workers for job in listed):
        raise SystemExit(f"a job needs more than {workers} simulator processes")
    pending, running = [], {}
    for job in listed:
        status = job.path("status")
        pid_file = job.path("pid")
        if resume and status.exists() and status.read_text().strip() == "0":
            continue
        if resume and pid_file.exists() and not status.exists() and alive(int(pid_file.read_text())):
            running[id(job)] = (job, Run(job, int(pid_file.read_text())))
            print(f"adopted {job.bench} {job.crossing}", flush=True)
            continue
        pending.append(job)

    while pending or running:
        for key, (job, process) in list(running.items()):
            code = process.poll()
            if code is None:
                continue
            print(f"{time.strftime('%H:%M:%S')} {job.bench} {job.crossing} ended with {code}", flush=True)
            del running[key]
        used = sum(job.load() for job, _ in running.values())
        others = sum(job.load() for job, _ in running.values() if job.bench not in first)
        busy = {job.bench for job, _ in running.values()}
        # while a run of `first` waits, the others keep to what its peak leaves free
        reserve = max([job.peak for job in pending if job.bench in first] or [0])
        waiting = False
        for job in list(pending):
            if job.bench in first and job.bench in busy:
                continue
            if used + job.peak > workers:
                waiting = waiting or job.bench in first
                continue
            if waiting and job.bench not in first and others + job.peak > workers - reserve:
                continue
            running[id(job)] = (job, start(job))
            pending.remove(job)
            used += job.peak
            others += job.peak if job.bench not in first else 0
            busy.add(job.bench)
            print(f"{time.strftime('%H:%M:%S')} {job.bench} {job.crossing} started", flush=True)
        time.sleep(POLL)


def run_deck(name):
    """One block deck of benches/ at $PLL_CORNER, its figures printed as the deck gives them."""
    from pll import characterise, measure

    context = spice.bench_context()
    log = characterise.block_deck(context, context["folder"], name)
    if "bench done" not in log:
        print(f"{name} deck did not reach its end", file=sys.stderr)
        return 1
    for figure, value in measure.read_figures(log, DECK_FIGURES[name]).items():
        print(f"{figure} = {value:.6g}")
    return 0


# summary

def read_log(text):
    """Every value printed as 'name = number', by name, since the model bench prints its loop figures
    once a ratio; a figure line whose value is not a number is kept apart."""
    figures, garbled = {}, []
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            garbled.append(name)
            continue
        figures.setdefault(name, []).append(number)
    return figures, garbled


def rows(config=ROOT / "signoff" / "pll.toml"):
    """Rows of the limits and of the project that a bench run at one corner can judge."""
    data = tomllib.loads(Path(config).read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", []) + specs
    return [spec for spec in specs if "at" not in spec and "." in spec.get("figure", "")]


def judge(spec, figures):
    """'pass', or the reason the row is missed, for one row against one run's figures."""
    name = spec["figure"].split(".", 1)[1]
    if name not in figures:
        return f"no {name}"
    values = figures[name]
    if "min" in spec and min(values) < spec["min"]:
        return f"{name} {min(values):.4g} < {spec['min']:g}"
    if "max" in spec and max(values) > spec["max"]:
        return f"{name} {max(values):.4g} > {spec['max']:g}"
    return "pass"


def cell(job, specs):
    """Status, the rows of the job's bench and the figures of a finished run."""
    status = job.path("status")
    log = job.path("log")
    if not status.exists():
        return {"state": "running" if log.exists() else "not run", "rows": [], "figures": {}, "garbled": []}
    code = status.read_text().strip()
    figures, garbled = read_log(log.read_text(errors="replace")) if log.exists() else ({}, [])
    judged = []
    for spec in specs:
        typical = spec.get("corners") == ["typ"]
        if typical and spec["figure"].split(".", 1)[1] not in figures:
            continue
        if spec["figure"].split(".", 1)[0] == job.bench:
            verdict = "left out of the shortest case" if spec["name"] in job.shortened else judge(spec, figures)
            judged.append((spec, verdict))
    state = "done" if code == "0" else f"exit {code}"
    if code != "0" and log.exists():
        last = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        state += f" ({last[-1][:120]})" if last else " (empty log)"
    return {"state": state, "rows": judged, "figures": figures, "garbled": garbled}


def shown(values):
    if len(values) == 1:
        return f"{values[0]:.6g}"
    return f"{min(values):.6g} to {max(values):.6g} ({len(values)} values)"


def summary(listed, target=RUNS / "summary.md"):
    specs = rows()
    lines = ["# Benches at the crossings", "",
             "Shortest case of each bench once at each crossing, outside signoff. A row marked typ is "
             "judged at typ alone in signoff and is shown here for reference.", ""]
    by_bench = {}
    for job in listed:
        by_bench.setdefault(job.bench, []).append(job)
    lines += ["| bench | " + " | ".join(CROSSINGS) + " |", "|---" * (len(CROSSINGS) + 1) + "|"]
    for bench, group in by_bench.items():
        cells = {job.crossing: cell(job, specs) for job in group}
        texts = []
        for crossing in CROSSINGS:
            found = cells.get(crossing) or cells.get(ALL)
            if found is None:
                texts.append("")
                continue
            missed = [f"{spec['name']}: {verdict}" + (" (typ)" if spec.get("corners") == ["typ"] else "")
                      for spec, verdict in found["rows"] if verdict not in ("pass", "left out of the shortest case")]
            text = found["state"]
            if found["state"] == "done" and found["rows"]:
                text = "; ".join(missed) if missed else "rows pass"
            elif found["state"] == "done":
                text = "ran, no rows"
            if found["garbled"] and found["state"] == "done":
                text += "; garbled " + ", ".join(found["garbled"])
            texts.append(text)
        lines.append(f"| {bench} | " + " | ".join(texts) + " |")

    lines += ["", "## Figures", ""]
    for job in listed:
        found = cell(job, specs)
        lines.append(f"### {job.bench} at {job.crossing}")
        lines.append("")
        lines.append(f"State: {found['state']}. Run folder `{job.folder.relative_to(ROOT)}`, "
                     f"log `{job.path('log').relative_to(ROOT)}`.")
        lines.append("")
        if found["figures"]:
            lines += ["| figure | value |", "|---|---|"]
            lines += [f"| {name} | {shown(values)} |" for name, values in found["figures"].items()]
            lines.append("")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulator processes at once")
    parser.add_argument("--only", help="comma-separated benches to run")
    parser.add_argument("--ahead", default="", help="comma-separated benches moved to the front of the queue, in this order")
    parser.add_argument("--resume", action="store_true",
                        help="skip runs that ended with status 0 and wait for runs still going")
    parser.add_argument("--summary-only", action="store_true")
    parser.add_argument("--deck", choices=sorted(DECK_FIGURES), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.deck:
        return run_deck(args.deck)

    listed = jobs()
    chosen = [job for job in listed if not args.only or job.bench in args.only.split(",")]
    ahead = [name for name in args.ahead.split(",") if name]
    chosen.sort(key=lambda job: ahead.index(job.bench) if job.bench in ahead else len(ahead))
    if not args.summary_only:
        schedule(chosen, args.workers, args.resume, ahead)
    print(f"summary in {summary(listed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

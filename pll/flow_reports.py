"""Figures of a finished OpenROAD flow run of pll_ctrl, read from the flow's own reports."""

import json
import math
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TO_NS = {"ps": 1e-3, "ns": 1.0}
UNTIMED_NS = 1e6
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# what each derate line covers
DIRECTIONS = {"-early": "early", "-late": "late"}
DELAY_KINDS = {"-cell_delay": "cell", "-net_delay": "net"}
PATH_KINDS = {"-clock": "clock", "-data": "data"}
EDGES = {"-rise": "rise", "-fall": "fall"}


class ReportError(Exception):
    pass


def corner_slack(text):
    """{(corner, check): slack in ns} from the report that the final step writes at each corner."""
    unit = None
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "unit" and len(words) == 2:
            if words[1] not in TO_NS:
                raise ReportError(f"line {number}: unknown time unit {words[1]!r}")
            unit = words[1]
            continue
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise ReportError(f"line {number}: can't read {line!r}")
        if unit is None:
            raise ReportError(f"line {number}: slack before the time unit")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"line {number}: slack {words[2]!r} is no number") from None
        # OpenSTA gives a slack of about 1e30 where no path is constrained
        if not math.isfinite(value) or abs(value * TO_NS[unit]) > UNTIMED_NS:
            raise ReportError(f"line {number}: slack {words[2]} means that nothing was timed")
        if (words[0], words[1]) in slack:
            raise ReportError(f"line {number}: second {words[0]} {words[1]} slack")
        slack[(words[0], words[1])] = value * TO_NS[unit]
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def route_violations(text):
    """Spacing and other rule violations plus nets that break the antenna rule, after detailed routing."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    total = 0
    for name in ROUTE_METRICS:
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics give no count {name} ({value!r})")
        total += value
    return total


def derate_pct(text):
    """Least early or late derate, in %, of an SDC written by the flow.

    A delay that no set_timing_derate line covers counts as not derated.
    """
    margins = {(direction, delay, path, edge): [] for direction in DIRECTIONS.values()
               for delay in DELAY_KINDS.values() for path in PATH_KINDS.values() for edge in EDGES.values()}
    checks = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"line {number}: derate {words[-1]!r} is no number") from None
        options = words[1:-1]
        known = {**DIRECTIONS, **DELAY_KINDS, **PATH_KINDS, **EDGES, "-cell_check": "check"}
        directions = [DIRECTIONS[word] for word in options if word in DIRECTIONS]
        if any(word not in known for word in options) or len(directions) != 1 or not math.isfinite(factor):
            raise ReportError(f"line {number}: can't read {line.strip()!r}")
        margin = 100 * (1 - factor if directions[0] == "early" else factor - 1)
        if "-cell_check" in options:
            checks.append(margin)
            continue

        def chosen(kinds):
            return [kinds[word] for word in options if word in kinds] or list(kinds.values())

        for delay in chosen(DELAY_KINDS):
            for path in chosen(PATH_KINDS):
                for edge in chosen(EDGES):
                    margins[(directions[0], delay, path, edge)].append(margin)
    return min([min(found, default=0.0) for found in margins.values()] + checks)


class Design:
    """One run folder (the flow's WORK_HOME) of pll_ctrl on asap7."""

    def __init__(self, folder, design="pll_ctrl", platform="asap7", variant="base"):
        self.folder = Path(folder)
        self.tail = Path(platform) / design / variant

    def read(self, kind, name):
        path = self.folder / kind / self.tail / name
        if not path.is_file():
            raise ReportError(f"no report {path}")
        return path.read_text()

    def slack(self):
        return corner_slack(self.read("reports", "6_corner_slack.rpt"))

    def setup_slack_ns(self):
        return worst(self.slack(), "setup")

    def hold_slack_ns(self):
        return worst(self.slack(), "hold")

    def route_violations(self):
        return route_violations(self.read("logs", "5_2_route.json"))

    def derate_pct(self):
        return derate_pct(self.read("results", "6_1_fill.sdc"))

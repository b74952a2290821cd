"""CPU time of each bench run under signoff: python -m pll.cpu_report build/signoff/pll"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^(probe_cpu_s|characterisation_cpu_s|cpu_s)\s*=\s*(\S+)\s*$", re.MULTILINE)


class ReportError(ValueError):
    pass


def bench_cpu(log_text):
    """Seconds of simulator CPU that one bench run printed, its probe and characterisation runs included."""
    found = {}
    for name, value in CPU.findall(log_text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"{name} = {value!r} is not a number") from None
    if "cpu_s" not in found:
        raise ReportError("the run printed no cpu_s")
    return found["cpu_s"] + found.get("probe_cpu_s", 0.0) + found.get("characterisation_cpu_s", 0.0)


def collect(folder):
    rows = []
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        bench, run = log.parent.parent.name, log.parent.name
        try:
            rows.append((bench, run, bench_cpu(log.read_text(errors="replace"))))
        except ReportError as error:
            rows.append((bench, run, str(error)))
    return rows


def main(folder):
    rows = collect(folder)
    if not rows:
        print(f"no bench logs under {folder}")
        return 1
    total = 0.0
    print(f"{'bench':<10} {'run':<34} {'cpu':>10}")
    for bench, run, cpu in rows:
        if isinstance(cpu, float):
            total += cpu
            print(f"{bench:<10} {run:<34} {cpu / 60:8.1f} min")
        else:
            print(f"{bench:<10} {run:<34} {cpu}")
    print(f"{'all':<10} {'':<34} {total / 60:8.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"))

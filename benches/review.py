"""Design review runs R1, R5 and R7 at one corner."""

import sys
from pathlib import Path

import filter_rc_cal
import monitor_stimulus as stimulus
import monitor_trim
from pll import deck, spice
from pll import monitor_measure as monitor
from pll.measure import MeasurementError, read_figures

BENCHES = Path(__file__).resolve().parent

# count target of the logic, the rc_cal time at code 20 at typ (benches/filter_rc_cal.py)
TARGET = 165.5e-9

# fb lag set by monitor_r5.cir
R5_LAG = 100e-12

# seeds 3 and 5 give comparator offsets of opposite sign
R7_CASES = {"nominal": None, "seed3": 3, "seed5": 5}


def trim_range(context):
    """R1: the end codes against the target with R·C at 1.5 and 0.6 of nominal.

    The passive scales replace the corner's own and are not multiplied by them, because 0.6 to 1.5
    already spans the corners' 0.64 and 1.44. The corner still sets transistors, supply and temperature.
    """
    base = dict(context, folder=Path(context["folder"]) / "r1")
    found, cpu = filter_rc_cal.range_figures(context["corner"], TARGET, base=base)
    figures = {"r1_rc15_code0_margin_pct": found["range_rc15_code0_margin_pct"],
               "r1_rc06_code31_margin_pct": found["range_rc06_code31_margin_pct"]}
    return figures, cpu, []


def parity_figures(log, vdd):
    """In-phase decision and error from the average that monitor_r5.cir prints."""
    values = read_figures(log, ["r5_xor_mv", "r5_error_ps"])
    average = 1e-3 * values["r5_xor_mv"]
    return {"r5_in_phase": int(monitor.in_phase(average, R5_LAG, vdd)),
            "r5_xor_error_ps": values["r5_error_ps"]}


def monitor_parity(context):
    """R5: clear released on a falling ref edge with fb 100 ps late."""
    text = deck.assemble((BENCHES / "monitor_r5.cir").read_text(), context["header"], context["netlist"])
    log, cpu = stimulus.simulate(text, Path(context["folder"]) / "r5", "monitor_r5")
    return parity_figures(log, context["vdd"]), cpu, []


def cal_trip(table, vdd):
    """Trip code and crossing of the cal-mode half of a trim scan."""
    missing = {"time", "v(flag)", "v(xmon.threshold)"} - set(table)
    if missing:
        raise MeasurementError(f"the scan table has no {sorted(missing)}")
    (flags, _), _ = monitor_trim.scan_trips(table, vdd)
    return monitor.trip_code(monitor_trim.CODES, flags)


def crossing_figures(trips):
    """Figures from the trip of every case; a case without a trip (None) does not cross."""
    if not trips:
        raise MeasurementError("no trim scan to judge")
    figures = {"r7_crosses_all": int(all(trip is not None and trip["crosses"] for trip in trips.values()))}
    for label, trip in trips.items():
        if trip is not None:
            figures[f"r7_trip_code_{label}"] = trip["trip"]
    return figures


def trim_crossings(context):
    """R7: the cal-mode trim scan at nominal and at seeds of each offset sign."""
    trips, errors, cpu = {}, [], 0.0
    for label, seed in R7_CASES.items():
        folder = Path(context["folder"]) / "r7" / label
        text = stimulus.assemble(monitor_trim.scan_deck(context), context, seed)
        try:
            _, spent = stimulus.simulate(text, folder, "scan")
        except spice.SimulationError as error:
            error.cpu += cpu
            raise
        cpu += spent

        # a flag that never rises leaves no trip code, which fails the run after the others print
        try:
            trips[label] = cal_trip(spice.read_table(folder / "scan.txt"), context["vdd"])
        except (spice.SimulationError, MeasurementError) as error:
            trips[label] = None
            errors.append(f"r7 {label}: {error}")
    return crossing_figures(trips), cpu, errors


def main():
    context = spice.bench_context()
    figures, errors, cpu = {}, [], 0.0
    for check in (trim_range, monitor_parity, trim_crossings):
        try:
            found, spent, problems = check(context)
        except spice.SimulationError as error:
            cpu += error.cpu
            errors.append(f"{check.__name__}: {error}")
            continue
        except MeasurementError as error:
            errors.append(f"{check.__name__}: {error}")
            continue
        figures.update(found)
        errors += problems
        cpu += spent

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for retry in stimulus.RETRIES:
        print(f"retried {retry}")
    print(f"retries = {len(stimulus.RETRIES)}")
    print(f"cpu_s = {cpu:.1f}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

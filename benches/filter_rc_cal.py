"""RC calibration replica bench: start-to-done time against code, trim range and comparator offset."""

import argparse
import os
import sys

import numpy as np

from pll import filter_measure, netlist, spice
from pll.measure import MeasurementError
from pll.rc_cal_deck import NOMINAL_CODE, corner_context, range_figures, simulate

CORNERS = ("typ", "slow_hot", "fast_cold")
SEEDS = range(1, 21)


def table_figures(rows):
    delays = np.array([rows[code][0] for code in range(32)])
    crossings = np.array([rows[code][1] for code in range(32)])
    nominal = delays[NOMINAL_CODE]
    steps = filter_measure.step_sizes(delays)
    lag = delays - crossings
    return {
        "delay_nominal_ns": 1e9 * nominal,
        "delay_code0_ns": 1e9 * delays[0],
        "delay_code31_ns": 1e9 * delays[-1],
        "code0_ratio": delays[0] / nominal,
        "code31_ratio": delays[-1] / nominal,
        "step_nominal_pct": 100 * steps[NOMINAL_CODE],
        "step_max_pct": 100 * steps.max(),
        "comparator_lag_ns": 1e9 * lag.max(),
        "comparator_lag_pct": 100 * np.max(lag / crossings),
    }, delays


def offset_figures(name):
    context = corner_context(name)
    shares, cpu = [], 0.0
    for seed in SEEDS:
        rows, seconds = simulate(context, f"rc_cal_seed{seed}", code=NOMINAL_CODE, seed=seed)
        cpu += seconds
        delay, cross = rows[NOMINAL_CODE]
        shares.append((delay - cross) / cross)
    shares = np.array(shares)
    if np.ptp(shares) == 0:
        raise MeasurementError("every seed gave the same offset, so mismatch was not applied")
    return {
        "offset_mean_pct": 100 * shares.mean(),
        "offset_sigma_pct": 100 * shares.std(ddof=1),
        "offset_worst_pct": 100 * filter_measure.worst(shares),
    }, cpu


def device_count(cell):
    return netlist.transistors((spice.ANALOG / f"{cell}.sp").read_text(), cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--table", action="store_true", help="print the delay of every code")
    parser.add_argument("--no-seeds", action="store_true", help="skip the mismatch seeds")
    args = parser.parse_args(argv)
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    names = [os.environ.get("SIGNOFF_CORNER", "typ")] if signoff else args.corners

    # the count target is the typical corner's nominal-code time
    try:
        rows, cpu_target = simulate(corner_context("typ") if not signoff else
                                    dict(corner_context("typ"), header=spice.corner_header("typ")),
                                    "rc_cal_target", code=NOMINAL_CODE)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"error = {error}", file=sys.stderr)
        return 1
    target = rows[NOMINAL_CODE][0]
    print(f"rc_cal.target_ns = {1e9 * target:.4g}")

    failed = False
    for name in names:
        prefix = f"{name}." if len(names) > 1 else ""
        try:
            rows, cpu = simulate(corner_context(name), "rc_cal_table")
            figures, delays = table_figures(rows)
            extra, seconds = range_figures(name, target)
            figures.update(extra)
            cpu += seconds
            if name == "typ" and not args.no_seeds:
                extra, seconds = offset_figures(name)
                figures.update(extra)
                cpu += seconds
        except (spice.SimulationError, MeasurementError) as error:
            print(f"{prefix}error = {error}", file=sys.stderr)
            failed = True
            continue
        figures["devices"] = device_count("rc_cal")
        figures["cpu_s"] = cpu + (cpu_target if name == names[0] else 0.0)
        for key, value in figures.items():
            print(f"{prefix}rc_cal.{key} = {value:.4g}")
        if args.table:
            for code, value in enumerate(delays):
                print(f"{prefix}rc_cal.delay_code{code:02d}_ns = {1e9 * value:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

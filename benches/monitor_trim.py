#!/usr/bin/env python
"""Monitor comparator trim: trip codes at three thresholds with the clocks idle, trim step and input
offset, nominal and seeds."""

import argparse
import sys

import numpy as np

from pll import monitor_deck as decks
from pll import monitor_measure as monitor
from pll import spice
from pll.measure import MeasurementError

SEEDS = [1, 2, 3, 4, 5]
# divider bottom resistors for the extra thresholds, about 4.4 and 13 mV at 0.7 V
BOTTOMS = ["10k", "30k"]


def trim_one(ctx, seed, folder, runner):
    """Step, offset and cal-mode trip code of one seed (None for nominal)."""
    where = folder / decks.label(seed)
    cpu = 0.0
    thresholds, trips = [], []
    cal = None
    for bottom in [None] + BOTTOMS:
        name = f"scan_{bottom or 'cell'}"
        _, spent = runner.simulate(decks.assemble(decks.idle_scan_deck(ctx, bottom), ctx, seed), where / name, "scan")
        cpu += spent
        table = spice.read_table(where / name / "scan.txt")
        (cal_flags, _), (normal_flags, normal_threshold) = decks.idle_scan_flags(table, ctx["vdd"])
        # the cal half carries the half unit, so only the normal halves enter the fit, and a
        # threshold beyond the trim range gives no trip and is left out
        if cal is None:
            cal = monitor.trip_code(decks.CODES, cal_flags)
        if normal_flags[0] == 0 and normal_flags[-1] == 1:
            thresholds.append(normal_threshold)
            trips.append(monitor.trip_code(decks.CODES, normal_flags)["trip"])
    fit = monitor.offset_fit(thresholds, trips)
    return {"trip": cal["trip"], "crosses": cal["crosses"], "monotonic": cal["monotonic"],
            "step": fit["step"], "offset": fit["offset"], "cpu": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the limits or a crossing (default $PLL_CORNER, then typ)")
    parser.add_argument("--dir")
    parser.add_argument("--seeds", type=int, nargs="*", default=SEEDS)
    args = parser.parse_args(argv)
    ctx = decks.context(args.corner)
    folder = decks.folder(ctx, "monitor_trim", args.dir)
    runner = decks.Runner()

    try:
        results = {seed: trim_one(ctx, seed, folder, runner) for seed in [None] + list(args.seeds)}
    except (spice.SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for seed, result in results.items():
        name = decks.label(seed)
        print(f"cal_trip_code_{name} = {result['trip']}")
        print(f"crosses_{name} = {int(result['crosses'])}")
        print(f"monotonic_{name} = {int(result['monotonic'])}")
        print(f"step_mv_{name} = {1e3 * result['step']:.4f}")
        print(f"offset_mv_{name} = {1e3 * result['offset']:.3f}")
    offsets = [results[seed]["offset"] for seed in args.seeds]
    print(f"crosses_all = {int(all(result['crosses'] for result in results.values()))}")
    if offsets:
        print(f"offset_signs = {int(min(offsets) < 0 < max(offsets))}")
        print(f"offset_spread_mv = {1e3 * np.std(offsets):.3f}")
    print(f"seeds = {len(args.seeds)}")
    for retry in runner.retries:
        print(f"retried {retry}")
    print(f"retries = {len(runner.retries)}")
    print(f"cpu_s = {sum(result['cpu'] for result in results.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

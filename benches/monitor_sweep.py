#!/usr/bin/env python
"""Monitor read-back: xor average, settling and flag for fb offsets at two fb duties, one transient."""

import argparse
import sys

import numpy as np

import monitor_stimulus as stimulus
import monitor_trim
from pll import monitor_measure as monitor
from pll import spice
from pll.measure import MeasurementError

OFFSETS = [0e-12, 30e-12, 50e-12, 70e-12, 100e-12]
DUTIES = [0.4, 0.6]
SEGMENT = 200e-9
WINDOW = 40e-9
FIRST_EDGE = 1e-9
RELEASE = FIRST_EDGE + 2e-9 + 2 * stimulus.PERIOD
START = 5 * stimulus.PERIOD
FLAG_AT = 70e-12
QUIET_AT = 30e-12


def segments():
    return [(duty, offset) for duty in DUTIES for offset in OFFSETS]


def sweep_deck(ctx, code):
    """ref at 50%, fb stepping through every duty and offset, clear released on a falling ref edge."""
    vdd = ctx["vdd"]
    stop = START + len(segments()) * SEGMENT
    cycles = int(round((stop - FIRST_EDGE) / stimulus.PERIOD)) + 1
    edges, highs = [], []
    for cycle in range(cycles):
        rise = FIRST_EDGE + cycle * stimulus.PERIOD
        index = min(max(int((rise - START) // SEGMENT), 0), len(segments()) - 1)
        duty, offset = segments()[index]
        edges.append(rise + offset)
        highs.append(duty * stimulus.PERIOD - stimulus.EDGE)
    fb = stimulus.pwl(stimulus.clock_points(edges, highs, vdd))
    clear = stimulus.pwl([(0, vdd), (RELEASE, vdd), (RELEASE + stimulus.EDGE, 0)])
    return f"""monitor sweep of fb offset and duty
vdd vdd 0 {{vdd}}
vss vss 0 0
{stimulus.driven("ref", "pulse(0 {vdd} 1n 25p 25p {2n-25p} 4n)")}{stimulus.driven("fb", fb)}{stimulus.driven("clear", clear)}{stimulus.driven("cal", "0")}{stimulus.trim_sources([code], stop, vdd)}
xmon ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd vss monitor
cflag flag vss {{(wire_block+0.5f)*cap_scale}}
.tran 1p {stop:.6e} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt v(xmon.average) v(flag) i(vdd)
echo bench done
.endc
.end
"""


def measure(table, vdd):
    time = table["time"]
    average = table["v(xmon.average)"]
    results = []
    for index, (duty, offset) in enumerate(segments()):
        begin = START + index * SEGMENT
        end = begin + SEGMENT
        stats = monitor.window(time, average, end - WINDOW, end)
        settle = monitor.settling_time(time, average, begin, end, 0.175e-3 * vdd / 0.7, 2 * stimulus.PERIOD, WINDOW)
        flag_time = time[(time >= end - WINDOW) & (time <= end)]
        flags = monitor.logic_levels(time, table["v(flag)"], flag_time, vdd)
        gain = monitor.expected_average(1e-12, vdd)
        results.append({
            "duty": duty, "offset": offset, "mean": stats["mean"], "ripple": stats["ripple"],
            "error_ps": stats["mean"] / gain - offset * 1e12, "settle": settle,
            "flag": int(flags.mean() > 0.5), "steady": bool(flags.min() == flags.max()),
        })
    power = -vdd * monitor.window(time, table["i(vdd)"], RELEASE, time[-1])["mean"]
    return results, power


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    ctx = stimulus.context(args.corner)
    label = "nominal" if args.seed is None else f"seed{args.seed}"
    folder = stimulus.folder(ctx, "monitor_sweep", args.dir) / label
    vdd = ctx["vdd"]

    # trim code from a cal-mode scan of the same seed
    try:
        _, trim_cpu = stimulus.run(stimulus.assemble(monitor_trim.scan_deck(ctx), ctx, args.seed),
                                   folder / "trim", "scan")
        table = spice.read_table(folder / "trim" / "scan.txt")
        (cal_flags, _), _ = monitor_trim.scan_trips(table, vdd)
        cal = monitor.trip_code(monitor_trim.CODES, cal_flags)
        if not cal["crosses"]:
            raise MeasurementError("the cal scan does not cross, so there is no trim code")
        code = cal["trip"]
        _, cpu = stimulus.run(stimulus.assemble(sweep_deck(ctx, code), ctx, args.seed), folder, "sweep")
        results, power = measure(spice.read_table(folder / "sweep.txt"), vdd)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    for row in results:
        tag = f"d{round(100 * row['duty'])}_o{round(row['offset'] * 1e12)}"
        print(f"xor_mv_{tag} = {1e3 * row['mean']:.4f}")
        print(f"error_ps_{tag} = {row['error_ps']:.2f}")
        print(f"ripple_mv_{tag} = {1e3 * row['ripple']:.4f}")
        print(f"settle_ns_{tag} = {1e9 * row['settle']:.1f}")
        print(f"flag_{tag} = {row['flag']}")
    missed = sum(1 for row in results if row["offset"] >= FLAG_AT and (row["flag"] == 0 or not row["steady"]))
    false = sum(1 for row in results if row["offset"] <= QUIET_AT and (row["flag"] == 1 or not row["steady"]))
    print(f"error_ps_worst = {monitor.worst_magnitude([row['error_ps'] for row in results]):.2f}")
    print(f"settle_ns_worst = {1e9 * max(row['settle'] for row in results):.1f}")
    print(f"ripple_mv_worst = {1e3 * max(row['ripple'] for row in results):.4f}")
    print(f"missed_flags = {missed}")
    print(f"false_flags = {false}")
    print(f"power_uw = {1e6 * power:.2f}")
    for retry in stimulus.RETRIES:
        print(f"retried {retry}")
    print(f"retries = {len(stimulus.RETRIES)}")
    print(f"cpu_s = {trim_cpu + cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

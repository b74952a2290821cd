#!/usr/bin/env python
"""Monitor comparator trim: trip code in cal mode, trim step and input offset, nominal and seeds."""

import argparse
import sys

import numpy as np

import monitor_stimulus as stimulus
from pll import monitor_measure as monitor
from pll import spice
from pll.measure import MeasurementError

SEEDS = [1, 2, 3, 4, 5]
DWELL = 16e-9
CODES = list(range(64))
# divider bottom resistors for the extra thresholds, about 4.4 and 13 mV at 0.7 V
BOTTOMS = ["10k", "30k"]
LIVE_DWELL = 40e-9


def scan_deck(ctx, bottom=None):
    """Clocks idle with clear held, cal high through one scan of every code, then cal low
    through a second scan, so the threshold input is 0 V and then the divider's value."""
    vdd = ctx["vdd"]
    half = len(CODES) * DWELL
    cal = stimulus.pwl([(0, vdd), (half, vdd), (half + stimulus.EDGE, 0)])
    body = f"""monitor trim scan
vdd vdd 0 {{vdd}}
vss vss 0 0
{stimulus.driven("ref", "0")}{stimulus.driven("fb", "0")}{stimulus.driven("clear", "{vdd}")}{stimulus.driven("cal", cal)}{stimulus.trim_sources(CODES + CODES, DWELL, vdd)}
xmon ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd vss monitor
cflag flag vss {{(wire_block+0.5f)*cap_scale}}
.tran 10p {2 * half:.6e} 0 0.5n
.control
set wr_singlescale
set wr_vecnames
"""
    if bottom:
        body += f"alter r.xmon.rbottom = {bottom}\n"
    return body + "run\nwrdata scan.txt v(flag) v(xmon.threshold)\necho bench done\n.endc\n.end\n"


def live_deck(ctx, codes):
    """ref running into both flops in cal mode, clear released on a falling ref edge."""
    vdd = ctx["vdd"]
    release = 1e-9 + 2e-9 + 2 * stimulus.PERIOD
    start = 5 * stimulus.PERIOD
    clear = stimulus.pwl([(0, vdd), (release, vdd), (release + stimulus.EDGE, 0)])
    stop = start + len(codes) * LIVE_DWELL
    body = f"""monitor cal mode with ref running
vdd vdd 0 {{vdd}}
vss vss 0 0
{stimulus.driven("ref", f"pulse(0 {{vdd}} 1n 25p 25p {{2n-25p}} 4n)")}{stimulus.driven("fb", f"pulse(0 {{vdd}} 1n 25p 25p {{2n-25p}} 4n)")}{stimulus.driven("clear", clear)}{stimulus.driven("cal", "{vdd}")}{stimulus.trim_sources([codes[0]] + list(codes), LIVE_DWELL, vdd, start - LIVE_DWELL)}
xmon ref fb cal clear trim0 trim1 trim2 trim3 trim4 trim5 flag vdd vss monitor
cflag flag vss {{(wire_block+0.5f)*cap_scale}}
.tran 1p {stop:.6e} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata live.txt v(flag) v(xmon.average)
echo bench done
.endc
.end
"""
    return body, start


def scan_trips(table, vdd):
    """Flag states and mean threshold of each half of a scan table (cal, then normal)."""
    time = table["time"]
    found = []
    for half in range(2):
        ends = np.array([(half * len(CODES) + index + 1) * DWELL - 1e-9 for index in range(len(CODES))])
        flags = monitor.logic_levels(time, table["v(flag)"], ends, vdd)
        threshold = float(np.mean(monitor.sample(time, table["v(xmon.threshold)"], ends)))
        found.append((flags, threshold))
    return found


def trim_one(ctx, seed, folder):
    """Every figure of one seed (None for nominal)."""
    label = "nominal" if seed is None else f"seed{seed}"
    where = folder / label
    vdd = ctx["vdd"]
    cpu = 0.0
    thresholds, trips = [], []
    cal = None
    for bottom in [None] + BOTTOMS:
        name = f"scan_{bottom or 'nominal'}"
        _, spent = stimulus.run(stimulus.assemble(scan_deck(ctx, bottom), ctx, seed), where / name, "scan")
        cpu += spent
        table = spice.read_table(where / name / "scan.txt")
        (cal_flags, cal_threshold), (normal_flags, normal_threshold) = scan_trips(table, vdd)
        if cal is None:
            cal = monitor.trip_code(CODES, cal_flags)
            thresholds.append(cal_threshold)
            trips.append(cal["trip"])
        # a threshold beyond the trim range gives no trip and is left out of the fit
        if normal_flags[0] == 0 and normal_flags[-1] == 1:
            thresholds.append(normal_threshold)
            trips.append(monitor.trip_code(CODES, normal_flags)["trip"])
    fit = monitor.offset_fit(thresholds, trips)

    # the same decisions with ref toggling both flops, where the logic makes them
    trip = cal["trip"]
    near = [code for code in range(trip - 3, trip + 3) if 0 <= code < 64]
    codes = [0, 63] + near
    body, start = live_deck(ctx, codes)
    _, live_cpu = stimulus.run(stimulus.assemble(body, ctx, seed), where, "live")
    table = spice.read_table(where / "live.txt")
    ends = [start + (index + 1) * LIVE_DWELL - 1e-9 for index in range(len(codes))]
    live = monitor.logic_levels(table["time"], table["v(flag)"], ends, vdd)
    after = table["time"] >= start
    cal_average = float(np.mean(table["v(xmon.average)"][after]))
    ends_opposite = bool(live[0] == 0 and live[1] == 1)
    if live[2] == 1 and near[0] > 0:
        raise MeasurementError(f"code {near[0]} already flags with ref running, far below the scan")
    if live[2:].max() == 1:
        live_trip = near[int(np.argmax(live[2:]))]
    elif near[-1] < 63:
        raise MeasurementError(f"no code from {near[0]} to {near[-1]} flags with ref running")
    else:
        live_trip = 63
    steady = bool(np.all(np.diff(live[2:]) >= 0))

    return {"trip": live_trip, "scan_trip": trip, "crosses": cal["crosses"] and ends_opposite,
            "monotonic": cal["monotonic"] and steady, "step": fit["step"], "offset": fit["offset"],
            "cal_average": cal_average, "cpu": cpu + live_cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir")
    parser.add_argument("--seeds", type=int, nargs="*", default=SEEDS)
    args = parser.parse_args(argv)
    ctx = stimulus.context(args.corner)
    folder = stimulus.folder(ctx, "monitor_trim", args.dir)

    try:
        results = {None: trim_one(ctx, None, folder)}
        for seed in args.seeds:
            results[seed] = trim_one(ctx, seed, folder)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1

    nominal = results[None]
    print(f"r7_trip_code = {nominal['trip']}")
    print(f"scan_trip_code = {nominal['scan_trip']}")
    print(f"r7_crosses = {int(nominal['crosses'])}")
    print(f"trim_step_mv = {1e3 * nominal['step']:.4f}")
    print(f"offset_mv = {1e3 * nominal['offset']:.3f}")
    print(f"cal_average_mv = {1e3 * nominal['cal_average']:.4f}")
    for seed in args.seeds:
        result = results[seed]
        print(f"seed{seed}_trip_code = {result['trip']}")
        print(f"seed{seed}_scan_trip_code = {result['scan_trip']}")
        print(f"seed{seed}_crosses = {int(result['crosses'])}")
        print(f"seed{seed}_monotonic = {int(result['monotonic'])}")
        print(f"seed{seed}_step_mv = {1e3 * result['step']:.4f}")
        print(f"seed{seed}_offset_mv = {1e3 * result['offset']:.3f}")
        print(f"seed{seed}_cal_average_mv = {1e3 * result['cal_average']:.4f}")
    offsets = [results[seed]["offset"] for seed in args.seeds]
    every = all(result["crosses"] for result in results.values())
    print(f"r7_crosses_all = {int(every)}")
    if offsets:
        print(f"offset_signs = {int(min(offsets) < 0 < max(offsets))}")
        print(f"offset_spread_mv = {1e3 * np.std(offsets):.3f}")
    print(f"seeds = {len(args.seeds)}")
    for retry in stimulus.RETRIES:
        print(f"retried {retry}")
    print(f"retries = {len(stimulus.RETRIES)}")
    print(f"cpu_s = {sum(result['cpu'] for result in results.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

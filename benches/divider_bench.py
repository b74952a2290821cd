#!/usr/bin/env python
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pll import deck, divider_run, measure, netlist, spice
from pll import divider_measure as divider
from pll.measure import MeasurementError

# ring frequency with band 0 and the control at vdd (typ 7.13, slow_hot 5.91, fast_cold 8.18,
# slow_cold 6.87, fast_hot 6.68, slow devices with fast passives 6.38, fast devices with slow
# passives 7.03 GHz), with about 10% margin
TARGET_GHZ = {"typ": 8.0, "slow_hot": 6.5, "fast_cold": 9.0, "slow_cold": 7.5, "fast_hot": 7.5,
              "slow_devices_fast_passives": 7.0, "fast_devices_slow_passives": 8.0}

POWER_GHZ = 4.0
LOW_GHZ = 1.0
SEARCH_SPAN = 6.0
SEARCH_STEPS = 7
EDGE = 15e-12
START_DELAY = 100e-12
STEPS_PER_PERIOD = 50
MAX_STEP = 5e-12


def crossing_context(name):
    entry = spice.CROSSINGS[name]
    return {"corner": name, "vdd": entry["vdd"], "header": spice.corner_header(name),
            "netlist": spice.cell_netlist("div2 counter"), "seed": None, "params": entry["params"]}


def state_name(state):
    return "zero" if state is None else f"{state:04b}"


def initial_conditions(state):
    if state is None:
        return "* every divider node starts at 0 V"
    nodes = {"xdiv.vd2": "{vdd}", "xdiv.pre": "{vdd}", "xdiv.sense": "0", "clk": "0", "clkb": "{vdd}"}
    for bit in range(4):
        high = (state >> bit) & 1
        level, inverse = ("{vdd}", "0") if high else ("0", "{vdd}")
        nodes[f"state{bit}"] = level
        nodes[f"xcnt.slave{bit}"] = inverse
        if bit < 3:
            nodes[f"xcnt.state{bit}b"] = inverse
    high, low = nodes["state3"], nodes["xcnt.slave3"]
    nodes.update({"xcnt.select3": high, "xcnt.slave3b": high, "xcnt.state3b": low, "xcnt.select3b": low})

    # registered parity that agrees with the state, no turn pending, fb high as at position 0 or r
    odd = bin(state).count("1") % 2
    nodes.update({"xcnt.parity": "{vdd}" if odd else "0", "xcnt.slavep": "0" if odd else "{vdd}",
                  "xcnt.turnreg": "0", "xcnt.slavet": "{vdd}",
                  "xcnt.lag": low, "xcnt.slavel": high, "xcnt.lagb": high, "xcnt.slavelb": low})
    lines, line = [], ".ic"
    for node, value in nodes.items():
        if len(line) > 90:
            lines.append(line)
            line = "+"
        line += f" v({node})={value}"
    return "\n".join(lines + [line])


def divider_deck(label, frequency, code, state, periods, steps_per_period=STEPS_PER_PERIOD):
    """div2 and counter from a forced state, the clock through a real source impedance."""
    period = 1.0 / frequency
    edge = min(EDGE, period / 4)
    step = min(period / steps_per_period, MAX_STEP)
    stop = START_DELAY + periods * period
    ratio = [(code >> bit) & 1 for bit in range(3)]
    return f"""divider {label}
Vdiv supply_div2 0 {{vdd}}
Vcnt supply_counter 0 {{vdd}}
Vin source 0 pulse(0 {{vdd}} {START_DELAY} {edge} {edge} {period / 2 - edge} {period})
Rin source in {{300*res_scale}}
Cin in 0 {{wire_block*cap_scale}}

Xdiv in clk clkb supply_div2 0 div2
Cclk clk 0 {{wire_block*cap_scale}}
Cclkb clkb 0 {{wire_block*cap_scale}}

Vr0 ratio0 0 {{{ratio[0]}*vdd}}
Vr1 ratio1 0 {{{ratio[1]}*vdd}}
Vr2 ratio2 0 {{{ratio[2]}*vdd}}
Xcnt clk ratio0 ratio1 ratio2 fb state0 state1 state2 state3 supply_counter 0 counter

{divider_run.COUNTER_LOADS}
* the dynamic nodes leave no operating point, so the run starts from a forced state
{initial_conditions(state)}
.option method=trap
.tran {step} {stop} 0 {step} uic

.control
set wr_vecnames
set wr_singlescale
run
wrdata {label}.dat v(in) v(clk) v(fb) v(state0) v(state1) v(state2) v(state3) i(vdiv) i(vcnt)
echo bench done
.endc
.end
"""


class Bench:
    def __init__(self, context, folder, steps_per_period=STEPS_PER_PERIOD):
        self.context = context
        self.steps_per_period = steps_per_period
        self.folder = Path(folder)
        self.vdd = float(context["vdd"])
        self.cpu = 0.0
        self.runs = 0
        extra = {}
        if context.get("seed"):
            extra["mismatch"] = 1
        self.params = extra

    def simulate(self, label, frequency, code, state, periods):
        text = divider_deck(label, frequency, code, state, periods, self.steps_per_period)
        if self.context.get("seed"):
            text = text.replace(".option method=trap", f".option method=trap seed={self.context['seed']}")
        full = deck.assemble(text, self.context["header"], self.context["netlist"], self.params)
        _, cpu = spice.run(full, self.folder, label)
        self.cpu += cpu
        self.runs += 1
        table = spice.read_table(self.folder / f"{label}.dat")
        return {name.lower(): values for name, values in table.items()}

    def divides_at(self, frequency):
        label = f"search_{frequency / 1e9:.3f}g"
        waves = self.simulate(label, frequency, 4, 0, 40)
        return divider.divides_by_two(waves["time"], waves["v(in)"], waves["v(clk)"], self.vdd,
                                      start=START_DELAY + 20 / frequency)

    def counting_run(self, frequency, code, state, prefix="", full=True):
        """One run from a start state. A full run covers two counter cycles and the feedback timing,
        a short one the entry into the cycle and one cycle after it."""
        ratio = divider.ratio_of(code)
        cycles = divider.SETTLE_CYCLES + (4 * ratio if full else 2 * ratio) + 3
        label = f"{prefix}n{2 * ratio}_from_{state_name(state)}"
        waves = self.simulate(label, frequency, code, state, 2 * cycles)
        time, clock, feedback = waves["time"], waves["v(clk)"], waves["v(fb)"]
        bits = [waves[f"v(state{bit})"] for bit in range(4)]

        if state is not None:
            first_rise = measure.crossings(time, clock, self.vdd / 2, "rise")[0]
            forced = divider.state_at(time, bits, first_rise - 0.1 / frequency, self.vdd)
            if forced != state:
                raise MeasurementError(f"{label}: forced state {state:04b} read back as {forced}")

        states = divider.sample_states(time, clock, bits, self.vdd)
        entry, wrong = divider.sequence_check(states, ratio, cycles=2 if full else 1)
        result = {"label": label, "entry": entry, "wrong": wrong, "states": states}
        if entry is None:
            return result

        # judge from the clock edge that follows the first state in the cycle
        falls = measure.crossings(time, clock, self.vdd / 2, "fall")
        settled = falls[entry]
        result["reads"] = divider.read_errors(time, bits, self.vdd, ratio, settled)
        if not full or wrong:
            return result
        start = falls[entry + ratio - 1]
        result["clocks"] = divider.clocks_per_feedback(time, clock, feedback, self.vdd, start)
        result["duty"] = measure.duties(time, feedback, self.vdd / 2, start)
        result["state3"], result["unpaired"] = divider.state3_to_feedback(
            time, bits[3], feedback, self.vdd, 2 / frequency, start)
        delays = divider.edge_delays(time, waves["v(in)"], clock, feedback, self.vdd, start)
        into_zero = [float(np.interp(edge + 0.5 / frequency, time, bits[3])) < self.vdd / 2
                     for edge in measure.crossings(time, feedback, self.vdd / 2, "rise")
                     if edge >= start]
        into_zero = np.array(into_zero[:delays.size])
        if into_zero.all() or not into_zero.any():
            raise MeasurementError(f"{label}: feedback edges of one kind only")
        result["delays"] = delays
        result["step"] = float(delays[into_zero].mean() - delays[~into_zero].mean())
        return result

    def power_run(self):
        ratio = 8
        cycles = divider.SETTLE_CYCLES + 4 * ratio
        waves = self.simulate("power_4g", POWER_GHZ * 1e9, 4, 0, 2 * cycles)
        time = waves["time"]
        rises = measure.crossings(time, waves["v(fb)"], self.vdd / 2, "rise")
        if rises.size < 4:
            raise MeasurementError("power run holds fewer than three feedback periods")
        start, stop = rises[-4], rises[-1]
        return (measure.average_power(time, waves["i(vdiv)"], self.vdd, start, stop),
                measure.average_power(time, waves["i(vcnt)"], self.vdd, start, stop))


def ratio_check(bench, frequency, codes, starts, prefix="", full=True):
    """Count wrong ratios and failed start-ups over the start states that starts(ratio) lists."""
    check = {"ratio_errors": 0, "startup_failures": 0, "unmeasured": 0, "read_errors": 0,
             "unpaired": 0, "runs": 0, "duties": {}, "delays": [], "state3": [], "steps": []}
    for code in codes:
        ratio = divider.ratio_of(code)
        ratio_ok = True
        duties = []
        for state in starts(ratio):
            check["runs"] += 1
            try:
                result = bench.counting_run(frequency, code, state, prefix, full)
            except (spice.SimulationError, MeasurementError) as error:
                print(f"{prefix}N={2 * ratio} from {state_name(state)} could not run: {error}", file=sys.stderr)
                ratio_ok = False
                check["unmeasured"] += 1
                continue
            sequence = " ".join(f"{value:04b}" if value >= 0 else "xxxx"
                                for value in result["states"][:2 * ratio + 4])
            if result["entry"] is None:
                print(f"{result['label']}: never entered the cycle: {sequence}")
                ratio_ok = False
                check["startup_failures"] += 1
                continue
            check["read_errors"] += result["reads"]
            line = (f"{result['label']}: entry {result['entry']}, wrong steps {result['wrong']}, "
                    f"read errors {result['reads']}")
            if result["wrong"] or result["reads"]:
                ratio_ok = False
            if full and not result["wrong"]:
                clocks_ok = bool(np.all(result["clocks"] == ratio))
                line += (f", unpaired fb edges {result['unpaired']}, "
                         f"clocks per fb {sorted(set(result['clocks'].tolist()))}, "
                         f"duty {100 * result['duty'].min():.1f} to {100 * result['duty'].max():.1f}%, "
                         f"delay {1e12 * result['delays'].mean():.1f} ps "
                         f"(into k = 0 minus into k = r {1e12 * result['step']:+.2f} ps)")
                if result["unpaired"] or not clocks_ok:
                    ratio_ok = False
                check["unpaired"] += result["unpaired"]
                duties.extend(result["duty"].tolist())
                check["delays"].extend(result["delays"].tolist())
                check["state3"].extend(result["state3"].tolist())
                check["steps"].append(result["step"])
            print(f"{line}: {sequence}")
        if not ratio_ok:
            check["ratio_errors"] += 1
        if duties:
            check["duties"][ratio] = (min(duties), max(duties))
    return check


def outside_cycle(ratio):
    return [state for state in range(16) if state not in divider.CYCLES[ratio]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="div2 and counter bench at one corner")
    parser.add_argument("--corner", help="a corner of the limits or a crossing")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--seed", help="turn mismatch on with this seed")
    parser.add_argument("--states", default="all",
                        help="forced start states, 'all' (those outside each cycle) or a list such as 0b0100,5")
    parser.add_argument("--codes", default="0,1,2,3,4", help="ratio codes to run")
    parser.add_argument("--ghz", type=float, help="input frequency in place of the corner's target")
    parser.add_argument("--steps-per-period", type=int, default=STEPS_PER_PERIOD,
                        help="time steps per input period, for the step-size check")
    parser.add_argument("--skip-search", action="store_true", help="leave out the div2 frequency search")
    args = parser.parse_args(argv)

    if args.corner in spice.CROSSINGS:
        context = crossing_context(args.corner)
    else:
        if args.corner:
            os.environ["PLL_CORNER"] = args.corner
        context = spice.bench_context()
        if "SIGNOFF_NETLIST" not in os.environ:
            context["netlist"] = spice.cell_netlist("div2 counter")
    if args.seed:
        context["seed"] = args.seed
    corner = context["corner"]
    folder = Path(args.dir) if args.dir else context.get("folder", spice.ROOT / "build" / "runs" / corner)
    bench = Bench(context, folder, args.steps_per_period)
    codes = [int(item) for item in args.codes.split(",")]
    if args.states == "all":
        starts = outside_cycle
    else:
        forced = [int(item, 0) for item in args.states.split(",")]
        starts = lambda ratio: forced
    target = (args.ghz or TARGET_GHZ[corner]) * 1e9
    failed = False

    print(f"corner {corner}, vdd {bench.vdd} V, seed {context.get('seed')}")
    print(f"devices_div2 = {netlist.transistors(context['netlist'], 'div2')}")
    print(f"devices_counter = {netlist.transistors(context['netlist'], 'counter')}")
    print(f"target_ghz = {target / 1e9}")

    # highest dividing frequency
    if args.skip_search:
        print("div2 frequency search not run")
    else:
        try:
            highest = divider.highest_passing(bench.divides_at, target, SEARCH_SPAN * target, SEARCH_STEPS)
        except (spice.SimulationError, MeasurementError) as error:
            print(f"div2 search could not run: {error}", file=sys.stderr)
            highest = None
        if highest is None:
            print("div2 has no dividing frequency from the search")
            failed = True
        else:
            print(f"div2_max_ghz = {highest / 1e9:.2f}")
            print(f"div2_max_is_search_top = {int(highest == SEARCH_SPAN * target)}")

    # every ratio counted twice round its cycle from state 0000 at the target frequency
    check = ratio_check(bench, target, codes, lambda ratio: [0])
    for ratio, (lowest, highest) in check["duties"].items():
        print(f"fb_duty_n{2 * ratio}_min_pct = {100 * lowest:.1f}")
        print(f"fb_duty_n{2 * ratio}_max_pct = {100 * highest:.1f}")
    print(f"ratio_errors = {check['ratio_errors']}")
    print(f"state_read_errors = {check['read_errors']}")
    print(f"unpaired_fb_edges = {check['unpaired']}")
    print(f"unmeasured_runs = {check['unmeasured']}")
    if check["delays"]:
        print(f"fb_delay_ps = {1e12 * np.mean(check['delays']):.1f}")
        print(f"fb_delay_spread_ps = {1e12 * divider.spread(check['delays']):.2f}")
        print(f"fb_delay_step_ps = {1e12 * max(abs(step) for step in check['steps']):.2f}")
        print(f"state3_to_fb_min_ps = {1e12 * np.min(check['state3']):.1f}")
        print(f"state3_to_fb_max_ps = {1e12 * np.max(check['state3']):.1f}")
    failed |= check["unmeasured"] > 0

    # start-up from each forced state outside the cycle
    startup = ratio_check(bench, target, codes, starts, prefix="start_", full=False)
    print(f"startup_runs = {startup['runs']}")
    print(f"startup_errors = {startup['ratio_errors']}")
    print(f"startup_failures = {startup['startup_failures']}")
    print(f"startup_read_errors = {startup['read_errors']}")
    print(f"startup_unmeasured_runs = {startup['unmeasured']}")
    failed |= startup["unmeasured"] > 0

    # power-up with no forced node, as a deck that sets none of these nodes starts
    zero = ratio_check(bench, target, codes, lambda ratio: [None], prefix="zero_")
    print(f"zero_start_errors = {zero['ratio_errors']}")
    print(f"zero_unmeasured_runs = {zero['unmeasured']}")
    failed |= zero["unmeasured"] > 0

    # dynamic nodes hold longest at the bottom of the ring's range
    low = ratio_check(bench, LOW_GHZ * 1e9, codes, lambda ratio: [0], prefix="low_")
    print(f"low_ghz = {LOW_GHZ}")
    print(f"low_ratio_errors = {low['ratio_errors']}")
    print(f"low_unmeasured_runs = {low['unmeasured']}")
    failed |= low["unmeasured"] > 0

    # power with N = 16 at the top of the output range
    try:
        div2_power, counter_power = bench.power_run()
        print(f"div2_power_uw = {1e6 * div2_power:.1f}")
        print(f"counter_power_uw = {1e6 * counter_power:.1f}")
        print(f"divider_power_uw = {1e6 * (div2_power + counter_power):.1f}")
    except (spice.SimulationError, MeasurementError) as error:
        print(f"power run could not run: {error}", file=sys.stderr)
        failed = True

    print(f"runs = {bench.runs}")
    print(f"cpu_s = {bench.cpu:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

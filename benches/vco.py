#!/usr/bin/env python
import re
import resource
import sys

import numpy as np

from pll import block_runs, measure, netlist, spice
from pll import vco_measure as vco
from pll.measure import MeasurementError

BANDS = 16
WINDOW = (0.20, 0.45)
GRID = (0.20, 0.325, 0.45)
TARGET = 4.0e9
CELLS = ("v2i", "ring", "bandbank", "outbuf")

# the step cap is absolute, because the buffer edges stay fast when the ring is slow
STEPS_PER_PERIOD = 50
MAX_STEP = 5e-12
RETRIES = 2
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4
STATIC_PERIODS = 3
STATIC_SEED = 7
START_LEVEL = 0.42
START_HEADROOM = 0.2
END_BANDS = (0, BANDS - 1)

# rough tuning law of the typical corner, used only to size the first runs
TYPICAL_LOW = 4.4e9
TYPICAL_TUNING = 1.3
TYPICAL_BAND_STEP = 0.12
WIDE = (0.75, 1.35)
NARROW = (0.9, 1.1)


class Case:
    def __init__(self, name, band, control, guess, margin, start_state, periods=MEASURED_PERIODS,
                 settle=0.0, static=0, vectors="v(p0) v(p4) v(iring) v(xv2i.mirror)"):
        self.name, self.band, self.control = name, band, control
        self.guess, self.periods, self.settle, self.static = guess, periods, settle, static
        self.level, self.bias = start_state
        self.vectors = vectors
        slowest, fastest = margin
        self.step = min(MAX_STEP, 1.0 / (STEPS_PER_PERIOD * fastest * guess))
        self.stop = settle + (SETTLE_PERIODS + periods + 1) / (slowest * guess)
        self.start = settle + SETTLE_PERIODS / (fastest * guess)

    def complete(self, folder):
        try:
            return spice.read_table(folder / f"{self.name}.txt")["time"][-1] >= 0.999 * self.stop
        except spice.SimulationError:
            return False

    def commands(self):
        lines = [f"alterparam band{bit} = {(self.band >> bit) & 1}" for bit in range(4)]
        lines += [f"alterparam control = {self.control:.5f}", f"alterparam static = {self.static}",
                  f"alterparam level = {self.level:.4f}", f"alterparam bias = {self.bias:.4f}",
                  "reset", f"save {self.vectors}",
                  f"tran {self.step:.4g} {self.stop:.4g} 0 {self.step:.4g}",
                  f"wrdata {self.name}.txt {self.vectors}", "destroy all"]
        return "\n".join(lines)


def typical_guess(band, control):
    share = (control - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    return TYPICAL_LOW * (1 + (TYPICAL_TUNING - 1) * share) / (1 + TYPICAL_BAND_STEP * band)


def has_divider(text):
    return re.search(r"^\.subckt\s+div2\b", text, re.IGNORECASE | re.MULTILINE) is not None


def circuit(context, divider, seed=None):
    netlist, state = block_runs.oscillator_netlist("{control}", divider, "supply_core",
                                                   "supply_buffer", "supply_divider")
    mismatch = f".param mismatch=1\n.option seed={seed}\n" if seed is not None else ""
    return f"""{context['header']}.include {spice.ANALOG / 'params.inc'}
{mismatch}{context['netlist']}
.param band0=0 band1=0 band2=0 band3=0 control=0.2 static=0 level=0.42 bias=0.5

Vcore supply_core 0 {{vdd}}
Vbuffer supply_buffer 0 {{vdd}}
Vdivider supply_divider 0 {{vdd}}
Vband0 band0 0 {{band0*vdd}}
Vband1 band1 0 {{band1*vdd}}
Vband2 band2 0 {{band2*vdd}}
Vband3 band3 0 {{band3*vdd}}

{netlist}
* held for the operating point, then released: static=0 starts the ring running,
* static=1 in its latch state with complementary nodes equal
.ic v(p0)={{level}} v(p2)={{level}} v(p3)=0 v(p5)=0
.ic v(p1)={{level*(1-static)}} v(p7)={{level*(1-static)}} v(p4)={{level*static}} v(p6)={{level*static}}
.ic v(iring)={{level}} v(xv2i.mirror)={{bias}}
{state}
.option method=trap trtol=1 rshunt=1e9
"""


def simulate(context, folder, name, cases, divider, seed=None):
    """Run the cases in one ngspice process; return its CPU seconds.

    The kit's transistor model now and then leads Newton's method to a garbage solution and the
    run ends with 'timestep too small'. Such cases run again with the step halved, twice at most.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for attempt in range(RETRIES + 1):
        body = "\n\n".join(case.commands() for case in cases)
        text = (f"vco {name}\n{circuit(context, divider, seed)}\n.control\nset wr_vecnames\n"
                f"set wr_singlescale\n{body}\n\necho bench done\n.endc\n.end\n")
        try:
            spice.run(text, folder, f"vco_{name}")
            break
        except spice.SimulationError:
            log = (folder / f"vco_{name}.log").read_text(errors="replace").lower()
            if attempt == RETRIES or "timestep too small" not in log:
                raise
            cases = [case for case in cases if not case.complete(folder)]
            for case in cases:
                case.step /= 2
            print(f"note: {name}: {', '.join(case.name for case in cases)} run again with the "
                  f"step halved", file=sys.stderr)
            name += "_again"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def running(folder, case):
    """Frequency, differential swing and waveform table of one run, checked for the step cap."""
    table = spice.read_table(folder / f"{case.name}.txt")
    time = table["time"]
    try:
        frequency, swing = vco.oscillation(time, table["v(p0)"], table["v(p4)"], case.start,
                                           case.periods, min_swing=0.2)
    except MeasurementError as error:
        raise MeasurementError(f"{case.name}: {error}") from None
    density = vco.steps_per_period(time, frequency, case.start)
    if density < 0.8 * STEPS_PER_PERIOD:
        raise MeasurementError(f"{case.name}: {density:.0f} steps in a period at "
                               f"{frequency / 1e9:.3f} GHz")
    return frequency, swing, table


def band_name(band, end):
    return f"band{band:02d}_{end}"


def settled_state(table, start):
    """Supply node and mirror gate averaged after `start`, to start later runs near them."""
    late = table["time"] >= start
    return float(table["v(iring)"][late].mean()), float(table["v(xv2i.mirror)"][late].mean())


def state_at(control, states):
    share = (control - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    low, high = states["low"], states["high"]
    return tuple(a + (b - a) * share for a, b in zip(low, high))


def sweep(context, folder, divider):
    """Bands 0 and 15 first, then the other bands timed from them, then the latch-state starts."""
    ends = (("low", WINDOW[0]), ("high", WINDOW[1]))
    guess = (START_LEVEL, context["vdd"] - START_HEADROOM)
    first = [Case(band_name(band, end), band, control, typical_guess(band, control), WIDE, guess)
             for band in END_BANDS for end, control in ends]
    cpu = simulate(context, folder, "ends", first, divider)

    low, high, swings, states = np.zeros(BANDS), np.zeros(BANDS), {}, {}
    rows = {"low": low, "high": high}
    for case in first:
        end = case.name.rsplit("_", 1)[1]
        rows[end][case.band], swings[case.band, end], table = running(folder, case)
        if case.band == 0:
            states[end] = settled_state(table, case.start)

    # capacitance grows linearly with the code, so the period does too
    others = []
    for end, control in ends:
        fast, slow = 1 / rows[end][0], 1 / rows[end][-1]
        for band in range(1, BANDS - 1):
            period = fast + (slow - fast) * band / (BANDS - 1)
            others.append(Case(band_name(band, end), band, control, 1 / period, NARROW,
                               states[end]))
    static = [Case(f"static{band:02d}_{end}", band, control, rows[end][band], NARROW, states[end],
                   periods=STATIC_PERIODS, settle=STATIC_PERIODS / rows[end][band], static=1)
              for band in END_BANDS for end, control in ends]
    cpu += simulate(context, folder, "bands", others, divider)
    # a perfectly symmetric netlist leaves the ring on its balance point for as long as rounding
    # takes to tip it, so the latch-state starts run with seeded threshold mismatch
    cpu += simulate(context, folder, "static", static, divider, seed=STATIC_SEED)
    for case in others:
        end = case.name.rsplit("_", 1)[1]
        rows[end][case.band] = running(folder, case)[0]

    failures = 0
    for case in static:
        end = case.name.rsplit("_", 1)[1]
        try:
            frequency, swing, _ = running(folder, case)
        except MeasurementError as error:
            print(f"static start {error}", file=sys.stderr)
            failures += 1
            continue
        if abs(frequency / rows[end][case.band] - 1) > 0.05 or swing < 0.7 * swings[case.band, end]:
            print(f"static start {case.name}: {frequency / 1e9:.3f} GHz, swing {swing:.3f} V",
                  file=sys.stderr)
            failures += 1
    return low, high, states, len(static), failures, cpu


def curves_and_target(context, folder, divider, low, high, states, band):
    """Interior points of three bands, then a run at the control voltage that gives 4.0 GHz."""
    chosen = list(dict.fromkeys([0, band, BANDS - 1]))
    cases = []
    for curve in chosen:
        for control in GRID[1:-1]:
            guess = float(np.interp(control, WINDOW, (low[curve], high[curve])))
            cases.append(Case(f"grid{curve:02d}_{control * 1e4:.0f}", curve, control, guess,
                              NARROW, state_at(control, states)))
    control = vco.control_for(TARGET, WINDOW, (low[band], high[band]))
    target = Case("target", band, control, TARGET, NARROW, state_at(control, states),
                  periods=10,
                  vectors="v(p0) v(p4) v(out) i(vcore) i(vbuffer) i(vdivider)")
    cpu = simulate(context, folder, "curves", cases, divider)
    cpu += simulate(context, folder, "target", [target], divider)

    curves = {}
    for curve in chosen:
        interior = [running(folder, case)[0] for case in cases if case.band == curve]
        curves[curve] = np.array([low[curve], *interior, high[curve]])
    return curves, target, cpu


def target_figures(folder, target, vdd):
    frequency, _, table = running(folder, target)
    time = table["time"]
    start = time[-1] - target.periods / frequency
    edges = measure.crossings(time, table["v(out)"], vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError("the buffer output has too few edges")
    figures = {"target_ghz": frequency / 1e9,
               "duty_pct": 100 * measure.duty(time, table["v(out)"], vdd / 2, start)}
    for supply, label in (("vcore", "core"), ("vbuffer", "buffer"), ("vdivider", "divider")):
        figures[f"{label}_power_mw"] = 1e3 * measure.average_power(
            time, table[f"i({supply})"], vdd, edges[0], edges[-1])
    return figures


def input_capacitance(context, folder):
    """Largest v2i input capacitance over the window, from a 100 MHz AC run."""
    runs = []
    for index, control in enumerate((WINDOW[0], sum(WINDOW) / 2, WINDOW[1])):
        runs.append(f"alter Vcontrol dc = {control}\nop\nac lin 1 100meg 100meg\n"
                    f"let cin{index} = -imag(i(vcontrol)) / (2 * pi * 100e6)\n"
                    f"print cin{index}")
    runs = "\n".join(runs)
    text = f"""vco input capacitance
{context['header']}.include {spice.ANALOG / 'params.inc'}
{context['netlist']}
Vcore supply_core 0 {{vdd}}
Vcontrol vctrl 0 dc 0.2 ac 1
Vring iring 0 0.45
xv2i vctrl iring supply_core 0 v2i
.control
{runs}
echo bench done
.endc
.end
"""
    log, cpu = spice.run(text, folder, "vco_input")
    values = measure.read_figures(log, ["cin0", "cin1", "cin2"])
    return 1e15 * max(values.values()), cpu


def main():
    context = spice.bench_context()
    folder = context["folder"]
    divider = has_divider(context["netlist"])
    if not divider:
        print("note: div2 is not in the netlist, a 0.5 fF capacitor stands in for its input")

    figures = {}
    try:
        low, high, states, static_cases, static_failures, cpu = sweep(context, folder, divider)
        figures.update(vco.band_figures(low, high))
        band = vco.pick_band(TARGET, low, high)
        curves, target, cpu_curves = curves_and_target(context, folder, divider, low, high,
                                                       states, band)
        controls = np.array(GRID)
        figures["kvco_flatness_pct"] = max(vco.flatness_pct(controls, f) for f in curves.values())
        control = vco.control_for(TARGET, controls, curves[band])
        figures["band_4ghz"] = band
        figures["vctrl_4ghz"] = control
        figures["kvco_ghz_per_v"] = vco.gain_at(control, controls, curves[band]) / 1e9
        figures["vctrl_target_run"] = target.control
        figures.update(target_figures(folder, target, context["vdd"]))
        figures["v2i_input_ff"], cpu_input = input_capacitance(context, folder)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    for cell in CELLS:
        figures[f"transistors_{cell}"] = netlist.transistors(context["netlist"], cell)
    figures["static_start_cases"] = static_cases
    figures["static_start_failures"] = static_failures
    for index in range(BANDS):
        figures[f"band_{index:02d}_low_ghz"] = low[index] / 1e9
        figures[f"band_{index:02d}_high_ghz"] = high[index] / 1e9
        figures[f"band_{index:02d}_tuning_ratio"] = high[index] / low[index]
    figures["cpu_s"] = cpu + cpu_curves + cpu_input

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if static_failures else 0


if __name__ == "__main__":
    sys.exit(main())

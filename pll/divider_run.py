"""The transistor oscillator at its highest frequency through the transistor dividers."""

import re
from pathlib import Path

import numpy as np

from pll import divider_measure as divider
from pll import measure, spice
from pll.measure import MeasurementError

CELLS = ("v2i", "ring", "bandbank", "outbuf", "div2", "counter")
CODES = range(5)

RING_START = 0.5e-9
PROBE = 2e-9
PROBE_STEP = 5e-12
STEPS_PER_PERIOD = 40
# segments are timed from the probe's frequency with this margin, so a ring that slows down
# later leaves a segment short and fails the run
MARGIN = 1.05
# counter clocks for each ratio: settling after power-up or after a ratio change (one step at
# logic level), one whole cycle of 2r steps, and one spare
CHANGE_CLOCKS = 2
SPARE_CLOCKS = 1

RING_KICK = {"p0": "0.45*vdd", "p1": "0.45*vdd", "p2": "0.45*vdd", "p7": "0.45*vdd",
             "p3": "0", "p4": "0", "p5": "0", "p6": "0", "iring": "0.45*vdd",
             "xv2i.mirror": "vdd-0.25"}
DIV2_STATE = {"xdiv2.vd2": "vdd", "xdiv2.pre": "vdd", "xdiv2.sense": "0"}

COUNTER_LOADS = """* phase detector, lock window and monitor on fb, logic inputs on the state bits
cfb fb 0 {(1.5f+wire_block)*cap_scale}
cstate0 state0 0 {(0.3f+wire_block)*cap_scale}
cstate1 state1 0 {(0.3f+wire_block)*cap_scale}
cstate2 state2 0 {(0.3f+wire_block)*cap_scale}
cstate3 state3 0 {(0.3f+wire_block)*cap_scale}
"""


def settle_clocks(code):
    return divider.SETTLE_CYCLES if code == CODES[0] else CHANGE_CLOCKS


def segment_clocks(code):
    return settle_clocks(code) + 2 * divider.ratio_of(code) + SPARE_CLOCKS


def schedule(clock):
    """Start time of each ratio code's segment for a counter clock period, and the stop time."""
    starts, time = {}, RING_START
    for code in CODES:
        starts[code] = time
        time += segment_clocks(code) * clock
    return starts, time


def core_blocks():
    """pll_vco and pll_divider as analog/pll_core.sp joins them."""
    text = (spice.ANALOG / "pll_core.sp").read_text()
    blocks = []
    for name in ("pll_vco", "pll_divider"):
        match = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\s*$", text, re.MULTILINE | re.DOTALL)
        if match is None:
            raise spice.SimulationError(f"analog/pll_core.sp holds no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def ratio_source(bit):
    """Piecewise-linear level of one ratio bit, stepping through the codes with 20 ps edges at the
    segment starts, which follow the parameter clock."""
    level = lambda code: f"{{{(code >> bit) & 1}*vdd}}"
    points = [f"0 {level(CODES[0])}"]
    clocks = 0
    for previous, code in zip(CODES[:-1], CODES[1:]):
        clocks += segment_clocks(previous)
        start = f"{RING_START:.4e}+{clocks}*clock"
        points += [f"{{{start}}} {level(previous)}", f"{{{start}+20p}} {level(code)}"]
    return f"vratio{bit} ratio{bit} 0 pwl({' '.join(points)})"


def top_deck(context, steps_per_period=STEPS_PER_PERIOD):
    """Probe run for the output frequency, then the ratio steps timed from it."""
    kick = " ".join(f"v(xvco.{node})={{{level}}}" for node, level in RING_KICK.items())
    state = " ".join(f"v(xdivider.{node})={{{level}}}" for node, level in DIV2_STATE.items())
    sources = "\n".join(ratio_source(bit) for bit in range(3))
    saves = "v(out) v(xdivider.half) v(fb) v(state0) v(state1) v(state2) v(state3)"
    total = sum(segment_clocks(code) for code in CODES)
    half = float(context["vdd"]) / 2
    probe_step = PROBE_STEP * STEPS_PER_PERIOD / steps_per_period
    return f"""dividers at the top of band 0
{spice.without_seed(context['header'])}.include {spice.ANALOG / 'params.inc'}
{context['netlist']}
{core_blocks()}
.param clock=400p
vdda vdda 0 {{vdd}}
vband band 0 0
vfilter filter 0 {{vdd}}
rthird filter vctrl {{20k*res_scale}}
cw_vctrl vctrl 0 {{wire_block*cap_scale}}
{sources}

xvco vctrl band band band band out vdda 0 pll_vco
cout out 0 {{20f*cap_scale}}
xdivider out ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdda 0 pll_divider

{COUNTER_LOADS}
.ic {kick}
.ic {state}
* the shunt keeps Newton's method off the garbage solutions that ended a fast_cold run
.options method=trap rshunt=1e9
.save {saves}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {probe_step:.3e} {PROBE:.3e} 0 {probe_step:.3e} uic
meas tran probe_span trig v(out) val={half} rise=3 targ v(out) val={half} rise=9
let period = probe_span / 6
let counter_clock = 2 * {MARGIN} * period
let step = period / {steps_per_period}
let stop = {RING_START:.4e} + {total} * counter_clock
print counter_clock step stop
alterparam clock = $&counter_clock
reset
tran $&step $&stop 0 $&step uic
wrdata top_ratios.txt {saves}
echo bench done
.endc
.end
"""


def judge_segment(time, out, clock, feedback, bits, vdd, code, start, stop):
    """Text describing one ratio's segment and whether the dividers missed that ratio.

    From the settling clock edge on, the 2r steps of one cycle are judged: each must go to the
    next state of the cycle, fb must rise on each state3 step and nowhere else, and the feedback
    period in the window must hold N output cycles. Too few output cycles in the segment is a
    measurement error, and anything the dividers do short of that is a miss.
    """
    ratio = divider.ratio_of(code)
    settle = settle_clocks(code)
    need = settle + 2 * ratio + 1
    out_rises = measure.crossings(time, out, vdd / 2, "rise")
    out_count = np.count_nonzero((out_rises > start) & (out_rises < stop))
    if out_count < 2 * need:
        raise MeasurementError(f"N {2 * ratio}: {out_count} output cycles in the segment, "
                               f"need {2 * need}")
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise")
    clock_rises = clock_rises[(clock_rises > start) & (clock_rises < stop)]
    falls = measure.crossings(time, clock, vdd / 2, "fall")
    if clock_rises.size < need:
        return f"N {2 * ratio}: the divide-by-2 gave {clock_rises.size} clocks", True
    settled = clock_rises[settle]
    falls = falls[falls > settled][:2 * ratio + 1]
    if falls.size < 2 * ratio + 1:
        return f"N {2 * ratio}: {falls.size} counter clocks after settling", True
    end = falls[-1]

    states = [divider.state_at(time, bits, moment, vdd) for moment in falls]
    codes = divider.CYCLES[ratio]
    wrong = sum(1 for now, after in zip(states[:-1], states[1:])
                if now not in codes or after != divider.successor(now, ratio))
    _, unpaired = divider.state3_to_feedback(time, bits[3], feedback, vdd, end - falls[-2],
                                             settled, end)
    fb_rises = measure.crossings(time, feedback, vdd / 2, "rise")
    fb_rises = fb_rises[(fb_rises > settled) & (fb_rises < end)]
    counts = [int(np.count_nonzero((out_rises > first) & (out_rises <= second)))
              for first, second in zip(fb_rises[:-1], fb_rises[1:])]
    missed = wrong > 0 or unpaired > 0 or not counts or any(count != 2 * ratio for count in counts)
    return (f"N {2 * ratio}: wrong state steps {wrong} of {2 * ratio}, unpaired fb edges "
            f"{unpaired}, output cycles per fb {sorted(set(counts))}"), missed


def top_ratio_errors(context, folder=None):
    """Ratios N = 8 to 16 that the transistor dividers miss with the oscillator at its top.

    Band 0 runs with the control voltage at vdd (through the filter's third-pole resistor), the
    fastest the V-to-I, ring and band bank can go, and the output buffer, div2 and the counter
    divide it as in pll_core. A 2 ns probe finds the output frequency, and one transient then
    steps the ratio code from 0 to 4 at times set from it. The counter gets
    divider.SETTLE_CYCLES clocks to enter its cycle after power-up and CHANGE_CLOCKS after each
    ratio change. Then two feedback periods must each hold exactly N output cycles while the
    state bits, read between clock edges, step through the cycle of that ratio, or the ratio is
    missed.

    `context` is a bench context from pll.spice.bench_context(): its header, vdd and a netlist
    that holds the cells in CELLS (analog/pll_core.sp is read from the tree). The run goes in
    `folder` (default: the context's folder) as top_ratios.sp. A failed simulation raises
    spice.SimulationError, and a run that cannot be judged, for instance an oscillator that
    slows by more than MARGIN after the probe, raises MeasurementError. A run that ends in
    "timestep too small" runs once more with twice the steps, in the probe as well. It takes
    about 50 s of CPU at each of the three corners.

    Returns a dict: "missed" (list of N), "f_out_ghz" (output frequency over the run),
    "lines" (one text line per ratio), "cpu_s".
    """
    missing = [cell for cell in CELLS
               if not re.search(rf"^\.subckt\s+{cell}\b", context["netlist"], re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise spice.SimulationError(f"the netlist lacks {', '.join(missing)}")
    folder = Path(folder or context["folder"])
    cpu = 0.0
    for steps in (STEPS_PER_PERIOD, 2 * STEPS_PER_PERIOD):
        try:
            log, seconds = spice.run(top_deck(context, steps), folder, "top_ratios")
            cpu += seconds
            break
        except spice.SimulationError as error:
            cpu += error.cpu
            if steps > STEPS_PER_PERIOD or "timestep too small" not in str(error).lower():
                raise
    clock = measure.read_figures(log, ["counter_clock"])["counter_clock"]
    table = {name.lower(): values for name, values in spice.read_table(folder / "top_ratios.txt").items()}
    vdd = float(context["vdd"])
    time = table["time"]
    bits = [table[f"v(state{bit})"] for bit in range(4)]
    starts, stop = schedule(clock)
    if time[-1] < 0.999 * stop:
        raise MeasurementError(f"the run stopped at {time[-1]:.4g} s of {stop:.4g} s")

    bounds = list(starts.values()) + [stop]
    missed, lines = [], []
    for (code, start), end in zip(starts.items(), bounds[1:]):
        line, miss = judge_segment(time, table["v(out)"], table["v(xdivider.half)"], table["v(fb)"],
                                   bits, vdd, code, start, end)
        lines.append(line)
        if miss:
            missed.append(2 * divider.ratio_of(code))
    frequency = measure.frequency(time, table["v(out)"], vdd / 2, start=RING_START)
    return {"missed": missed, "f_out_ghz": frequency / 1e9, "lines": lines, "cpu_s": cpu}

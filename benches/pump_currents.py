"""Charge pump currents, dump tracking, bleed and trim codes, from one stepped transient."""

import sys

import numpy as np

from pll import deck, spice
from pll.measure import MeasurementError
from pll.pump_measure import mismatch_pct, monotonic_errors, run_with_fallback, settled_mean, worst

NOMINAL_ICP = 12
NOMINAL_RTRIM = 20
WINDOW = (0.200, 0.325, 0.450)
RAMP = 20e-12

# hold times: a new trim code or control voltage moves the bias loops, a switch state only
# the dump buffer
CODE_HOLD = 60e-9
WINDOW_HOLD = 150e-9
SWITCH_HOLD = 8e-9
BOTH_HOLD = 30e-9

RESISTORS = ["@r.xcp.rbase[i]"] + [f"@r.xcp.xleg{bit}.rleg[i]" for bit in range(5)]

CELL = ("xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed"
        " vctrl vdd 0 cp")


def state(label, hold, icp=NOMINAL_ICP, rtrim=NOMINAL_RTRIM, vctrl=0.325, up=0, dn=0, bleed=0):
    return dict(label=label, hold=hold, icp=icp, rtrim=rtrim, vctrl=vctrl, up=up, dn=dn,
                bleed=bleed)


def sequence():
    steps = []

    # resistor trim
    for code in range(32):
        steps.append(state(f"rtrim{code}", CODE_HOLD, rtrim=code))

    # current trim at mid window
    for code in range(32):
        steps.append(state(f"up_icp{code}", CODE_HOLD, icp=code, up=1))
        steps.append(state(f"dn_icp{code}", SWITCH_HOLD, icp=code, dn=1))

    # end and nominal codes over the window
    for code in (0, NOMINAL_ICP, 31):
        for vctrl in WINDOW:
            tag = f"icp{code}_vc{round(vctrl * 1000)}"
            steps.append(state(f"idle_{tag}", WINDOW_HOLD, icp=code, vctrl=vctrl))
            steps.append(state(f"up_{tag}", SWITCH_HOLD, icp=code, vctrl=vctrl, up=1))
            steps.append(state(f"both_{tag}", BOTH_HOLD, icp=code, vctrl=vctrl, up=1, dn=1))
            steps.append(state(f"dn_{tag}", SWITCH_HOLD, icp=code, vctrl=vctrl, dn=1))

    # self-test bleed
    for vctrl in WINDOW:
        tag = f"vc{round(vctrl * 1000)}"
        steps.append(state(f"quiet_{tag}", WINDOW_HOLD, vctrl=vctrl))
        steps.append(state(f"bleed_{tag}", SWITCH_HOLD, vctrl=vctrl, bleed=1))
    return steps


def pwl(name, node, levels, starts):
    """Piecewise-linear source stepping to each level at each state start."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        if level != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + RAMP, level))
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def build(steps, vdd, solver=""):
    starts = np.concatenate(([0.0], np.cumsum([step["hold"] for step in steps])[:-1]))
    stop = starts[-1] + steps[-1]["hold"]
    sources = []
    for bit in range(5):
        sources.append(pwl(f"Vicp{bit}", f"icp{bit}",
                           [vdd * ((step["icp"] >> bit) & 1) for step in steps], starts))
        sources.append(pwl(f"Vrtrim{bit}", f"rtrim{bit}",
                           [vdd * ((step["rtrim"] >> bit) & 1) for step in steps], starts))
    for node in ("up", "dn", "bleed"):
        sources.append(pwl(f"V{node}", node, [vdd * step[node] for step in steps], starts))
    sources.append(pwl("Vupb", "upb", [vdd * (1 - step["up"]) for step in steps], starts))
    sources.append(pwl("Vdnb", "dnb", [vdd * (1 - step["dn"]) for step in steps], starts))
    sources.append(pwl("Vwindow", "window", [step["vctrl"] for step in steps], starts))
    text = "\n".join([
        "charge pump currents over trim codes and the control window",
        "Vdd vdd 0 {vdd}",
        *sources,
        "* the pump output is read through this source",
        "Vsense window vctrl 0",
        CELL,
        ".control",
        f"option method=trap rshunt=1e12 chgtol=1e-16 reltol=1e-4 {solver}",
        f"save all {' '.join(RESISTORS)}",
        f"tran 10p {stop:.6g} 0 0.5n",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata currents.txt -i(Vsense) v(vctrl) v(xcp.dump) v(xcp.setr) i(Vdd) {' '.join(RESISTORS)}",
        "echo bench done",
        ".endc",
        ".end",
    ])
    return text, starts


def measure(table, steps, starts, vdd):
    time = table["time"]
    output = table["-i(Vsense)"]
    offset = table["v(xcp.dump)"] - table["v(vctrl)"]
    supply = -vdd * table["i(Vdd)"]

    def mean(label, value, tolerance):
        index = next(i for i, step in enumerate(steps) if step["label"] == label)
        stop = starts[index] + steps[index]["hold"]
        return settled_mean(time, value, stop - 0.4 * steps[index]["hold"], stop, tolerance, 1e-3)

    figures = {}

    # settled to 0.1% of the reading or 0.2% of the smallest pump current
    tolerance = 0.02e-6

    # bias resistance from the current through its legs
    bias = sum(table[name] for name in RESISTORS)
    resistance = (vdd - table["v(xcp.setr)"]) / bias
    values = [mean(f"rtrim{code}", resistance, 5.0) for code in range(32)]
    ratios = [value / values[NOMINAL_RTRIM] for value in values]
    figures["rbias_nominal_kohm"] = values[NOMINAL_RTRIM] / 1e3
    figures["rbias_ratio_code0"] = ratios[0]
    figures["rbias_ratio_code31"] = ratios[31]
    figures["rtrim_monotonic_errors"] = len(monotonic_errors(ratios))

    ups = [mean(f"up_icp{code}", output, tolerance) for code in range(32)]
    downs = [-mean(f"dn_icp{code}", output, tolerance) for code in range(32)]
    figures["icp_nominal_ua"] = ups[NOMINAL_ICP] * 1e6
    figures["icp_ratio_code0"] = ups[0] / ups[NOMINAL_ICP]
    figures["icp_ratio_code31"] = ups[31] / ups[NOMINAL_ICP]
    figures["icp_monotonic_errors"] = len(monotonic_errors(ups)) + len(monotonic_errors(downs))

    mismatches = {}
    offsets = {}
    for code in (0, NOMINAL_ICP, 31):
        for vctrl in WINDOW:
            tag = f"icp{code}_vc{round(vctrl * 1000)}"
            up = mean(f"up_{tag}", output, tolerance)
            down = -mean(f"dn_{tag}", output, tolerance)
            figures[f"iup_ua_{tag}"] = up * 1e6
            figures[f"idn_ua_{tag}"] = down * 1e6
            mismatches[tag] = figures[f"mismatch_pct_{tag}"] = mismatch_pct(up, down)
            for mode in ("idle", "both"):
                offsets[f"{mode}_{tag}"] = mean(f"{mode}_{tag}", offset, 2e-3)
    figures["mismatch_worst_pct"] = worst(mismatches)[1]
    figures["dump_offset_worst_mv"] = worst(offsets)[1] * 1e3

    bleeds = {}
    for vctrl in WINDOW:
        tag = f"vc{round(vctrl * 1000)}"
        quiet = mean(f"quiet_{tag}", output, tolerance)
        sink = quiet - mean(f"bleed_{tag}", output, tolerance)
        down = figures[f"idn_ua_icp{NOMINAL_ICP}_{tag}"] * 1e-6
        bleeds[tag] = figures[f"bleed_pct_{tag}"] = 100 * sink / down
    figures["bleed_worst_error_pct"] = worst({key: value - 2.5 for key, value in bleeds.items()})[1]

    figures["power_uw"] = mean(f"idle_icp{NOMINAL_ICP}_vc325", supply, 2e-6) * 1e6
    return figures


def run(context):
    """Figures and CPU seconds at the corner that context describes."""
    steps = sequence()
    _, starts = build(steps, context["vdd"])

    def make_deck(solver):
        text, _ = build(steps, context["vdd"], solver)
        return deck.assemble(text, context["header"], context["netlist"])

    _, cpu, attempts = run_with_fallback(make_deck, context["folder"], "pump_currents")
    table = spice.read_table(context["folder"] / "currents.txt")
    figures = measure(table, steps, starts, context["vdd"])
    figures["operating_point_retries"] = attempts - 1
    return figures, cpu


def main():
    context = spice.bench_context()
    try:
        figures, cpu = run(context)
    except (spice.SimulationError, MeasurementError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Loop filter bench: trimmed resistance, preset settling, tap steps and idle leakage at each corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pll import characterise, deck, filter_measure, netlist, spice
from pll.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent
CORNERS = ("typ", "slow_hot", "fast_cold")

# leg weights (base leg first, then rtrim0..rtrim4) and the unit leg's ideal resistor
UNITS = (14, 1, 2, 4, 8, 16)
UNIT_RESISTANCE = 67.47e3
NOMINAL_CODE = 20
MIDDLE = 0.325
WINDOW = tuple(round(0.2 + 0.025 * index, 6) for index in range(11))
TAPS = (0.30, 0.464, 0.61, 0.61)
SETTLING_BAND = 2e-3
PRESET_START = 1e-9

# the pump trim's tap steps in lpf_taps.cir, middle to low to high and back to middle
TAP_STEPS = (("low", 60e-9), ("high", 160e-9), ("middle", 260e-9))
TAP_STOP = 360e-9
LEAST_TAP_STEP = 50e-3


def corner_context(name):
    if os.environ.get("SIGNOFF_HEADER"):
        return spice.bench_context()
    entry = spice.corner_entry(name)
    return {
        "corner": name,
        "vdd": entry["vdd"],
        "header": spice.corner_header(name),
        "netlist": spice.cell_netlist(),
        "folder": Path(os.environ.get("PLL_RUN_DIR", spice.ROOT / "build" / "runs" / "filter")) / name,
        "params": dict(entry.get("params", {})),
    }


def simulate(bench, context):
    text = (BENCHES / f"{bench}.cir").read_text()
    folder = Path(context["folder"]) / bench
    log, cpu = spice.run(deck.assemble(text, context["header"], context["netlist"]), folder, bench)
    return folder, log, cpu


def trim_figures(context, res_scale):
    steps = [(code, level) for code in range(32) for level in WINDOW]
    values, cpu = characterise.trim_resistances(context, Path(context["folder"]) / "lpf_trim", steps)
    codes, volts = zip(*steps)
    code_list, volt_list, matrix = filter_measure.trim_resistance(codes, volts, values)
    middle = int(np.argmin(np.abs(volt_list - MIDDLE)))
    if abs(volt_list[middle] - MIDDLE) > 1e-6:
        raise MeasurementError(f"no point at {MIDDLE} V in the sweep")
    at_middle = matrix[:, middle]
    nominal = at_middle[NOMINAL_CODE]
    steps = filter_measure.step_sizes(at_middle)
    ideal = [filter_measure.ideal_network(code, UNITS, UNIT_RESISTANCE, res_scale) for code in code_list]
    shares = [filter_measure.switch_share(at_middle[index], ideal[index]) for index in range(len(ideal))]
    swing = (matrix.max(axis=1) - matrix.min(axis=1)) / at_middle
    return {
        "r_nominal_kohm": nominal / 1e3,
        "r_code0_ratio": at_middle[0] / nominal,
        "r_code31_ratio": at_middle[-1] / nominal,
        "step_nominal_pct": 100 * steps[NOMINAL_CODE],
        "step_min_pct": 100 * steps.min(),
        "step_max_pct": 100 * steps.max(),
        "switch_share_pct": 100 * shares[NOMINAL_CODE],
        "switch_share_max_pct": 100 * max(shares),
        "r_window_change_pct": 100 * swing[NOMINAL_CODE],
        "r_window_change_max_pct": 100 * swing.max(),
    }, at_middle, cpu


def preset_figures(folder, vdd):
    settle, error = [], []
    for code, fraction in enumerate(TAPS):
        table = spice.read_table(folder / f"lpf_preset_{code}.txt")
        time = table["time"]
        for node in ("v(vctrla)", "v(vctrlb)"):
            final = filter_measure.settled_value(time, table[node], 10e-9)
            settle.append(filter_measure.settling_time(time, table[node], final, SETTLING_BAND,
                                                       PRESET_START))
            error.append(final - fraction * vdd)
    return {
        "preset_settle_ns": 1e9 * filter_measure.worst(settle),
        "preset_error_mv": 1e3 * filter_measure.worst(error),
    }


def tap_figures(folder):
    table = spice.read_table(folder / "lpf_taps.txt")
    names, starts = zip(*TAP_STEPS)
    tails = filter_measure.step_tails(table["time"], table["v(vctrl)"], starts, TAP_STOP, SETTLING_BAND,
                                      10e-9, LEAST_TAP_STEP)
    figures = {f"tap_tail_{name}_ns": 1e9 * tail for name, tail in zip(names, tails)}
    figures["tap_tail_ns"] = 1e9 * max(tails)
    return figures


def leak_figures(folder):
    table = spice.read_table(folder / "lpf_leak.txt")
    leak = table["leak"]
    if leak.size < 20:
        raise MeasurementError("leakage sweep is incomplete")
    return {"leak_na": 1e9 * filter_measure.worst(leak)}


def run_corner(name):
    context = corner_context(name)
    res_scale = float(context["params"].get("res_scale", 1.0))
    figures, cpu = {}, 0.0
    trim, table, seconds = trim_figures(context, res_scale)
    cpu += seconds
    figures.update(trim)
    folder, _, seconds = simulate("lpf_preset", context)
    cpu += seconds
    figures.update(preset_figures(folder, context["vdd"]))
    folder, _, seconds = simulate("lpf_taps", context)
    cpu += seconds
    figures.update(tap_figures(folder))
    folder, _, seconds = simulate("lpf_leak", context)
    cpu += seconds
    figures.update(leak_figures(folder))
    figures["devices"] = device_count("lpf")
    figures["cpu_s"] = cpu
    return context["corner"], figures, table


def device_count(cell):
    return netlist.transistors((spice.ANALOG / f"{cell}.sp").read_text(), cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--table", action="store_true", help="print R against code at 0.325 V")
    args = parser.parse_args(argv)
    names = [os.environ.get("SIGNOFF_CORNER", "typ")] if os.environ.get("SIGNOFF_HEADER") else args.corners
    failed = False
    for name in names:
        prefix = f"{name}." if len(names) > 1 else ""
        try:
            corner, figures, table = run_corner(name)
        except (spice.SimulationError, MeasurementError) as error:
            print(f"{prefix}error = {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in figures.items():
            print(f"{prefix}lpf.{key} = {value:.4g}")
        if args.table:
            for code, value in enumerate(table):
                print(f"{prefix}lpf.r_code{code:02d}_kohm = {value / 1e3:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

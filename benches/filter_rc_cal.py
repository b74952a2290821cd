"""RC calibration replica bench: start-to-done time against code, trim range and comparator offset."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pll import deck, filter_measure, netlist, spice
from pll.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent
CORNERS = ("typ", "slow_hot", "fast_cold")
NOMINAL_CODE = 20
LOOP = "let code = 0\nwhile code < 32\n"

# R·C spread that the trim must absorb, each split both ways between R and C
RANGE_CASES = (
    ("high", 0, {"res_scale": 1.5, "cap_scale": 1.0}),
    ("high", 0, {"res_scale": 1.0, "cap_scale": 1.5}),
    ("low", 31, {"res_scale": 0.6, "cap_scale": 1.0}),
    ("low", 31, {"res_scale": 1.0, "cap_scale": 0.6}),
)
SEEDS = range(1, 21)


def with_params(context, overrides):
    """Copy of a context whose header ends with the overrides, which win over the corner's own."""
    extra = "".join(f".param {key}={value}\n" for key, value in overrides.items())
    return dict(context, header=context["header"] + extra)


def corner_context(name, overrides=None):
    overrides = overrides or {}
    if os.environ.get("SIGNOFF_HEADER"):
        return with_params(spice.bench_context(), overrides)
    return {
        "corner": name,
        "vdd": spice.corners()[name]["vdd"],
        "header": spice.corner_header(name, overrides),
        "netlist": spice.cell_netlist(),
        "folder": spice.ROOT / "build" / "runs" / "filter" / name,
    }


def bench_text(code=None, seed=None):
    text = (BENCHES / "rc_cal.cir").read_text()
    if LOOP not in text:
        raise MeasurementError("rc_cal.cir no longer holds the code loop this script edits")
    if code is not None:
        text = text.replace(LOOP, f"let code = {code}\nwhile code < {code + 1}\n")
    if seed is not None:
        text = text.replace(".control\n", f".option seed={seed}\n.control\n", 1)
    return text


def simulate(context, label, code=None, seed=None):
    params = {"mismatch": 1} if seed is not None else None
    text = deck.assemble(bench_text(code, seed), context["header"], context["netlist"], params)
    log, cpu = spice.run(text, Path(context["folder"]) / label, "rc_cal")
    codes = range(32) if code is None else [code]
    return filter_measure.rc_cal_rows(log, codes), cpu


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


def range_figures(name, target, base=None):
    """Margins of the end codes against the target; positive means the code reaches past it.

    The cases are run at the named corner, or on the header of the context `base` when one is given.
    """
    delays = []
    cpu = 0.0
    for index, (side, code, overrides) in enumerate(RANGE_CASES):
        context = with_params(base, overrides) if base else corner_context(name, overrides)
        rows, seconds = simulate(context, f"rc_cal_range{index}", code=code)
        cpu += seconds
        delays.append((side, rows[code][0]))
    margins = filter_measure.range_margins(delays, target)
    return {
        "range_rc15_code0_margin_pct": 100 * margins["high"],
        "range_rc06_code31_margin_pct": 100 * margins["low"],
    }, cpu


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

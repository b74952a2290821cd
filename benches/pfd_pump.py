"""Reference spur at 4.0 GHz and static phase error of the phase detector and pump, at the codes
that the control logic picks at the corner and the oscillator gain measured there."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pll import codes, netlist, spice, vco_measure
from pll.measure import MeasurementError
from pll.pump_measure import ripple_amplitude, spur_dbc, worst
from pll.pump_runs import (FIRST_EDGE, PERIOD, WINDOW, detector_deck, run_detector,
                           run_static_case)

RATIO = 16
TARGET = 4.0e9
GAIN_STEP = 0.025
SEEDS = range(1, 21)
WORKERS = 2
CELLS = ("pfd", "cp", "lpf", "rc_cal", "v2i", "ring", "bandbank", "outbuf", "div2")

# lock: the first cycles let the dump buffer and filter settle, the last four are read
LOCK_CYCLES = 7
READ_CYCLES = 4

# the filter, with the V-to-I as its load; the ring's supply node is held at the level that the
# oscillator runs gave at the same control voltage
LOCK_LOAD = """* loop filter and V-to-I, the pump output read through Vsense
Vsense out vin 0
Vpreset preset 0 0
Vpsel0 psel0 0 {{vdd}}
Vpsel1 psel1 0 0
xlpf vin vctrl rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 preset psel0 psel1 vdd 0 lpf
Cwvin vin 0 {{wire_block*cap_scale}}
Cwvctrl vctrl 0 {{wire_block*cap_scale}}
xv2i vctrl iring vdd 0 v2i
Vring iring 0 {supply:.5f}
.ic v(out)={vctrl:.5f} v(vin)={vctrl:.5f} v(vctrl)={vctrl:.5f} v(xlpf.c1top)={vctrl:.5f}
"""


def gain_at_target(oscillator, band, vdd):
    """Control voltage that gives 4.0 GHz in the band, and the gain there from runs either side."""
    taps = sorted(fraction * vdd for fraction in codes.TAPS.values())
    first = vco_measure.control_for(TARGET, taps, [oscillator(band, tap) for tap in taps])
    below = oscillator(band, first - GAIN_STEP)
    above = oscillator(band, first + GAIN_STEP)
    gain = (above - below) / (2 * GAIN_STEP)
    if not gain > 0:
        raise MeasurementError(f"oscillator gain {gain:.4g} Hz/V is not positive")
    middle = 0.5 * (above + below)
    supply = 0.5 * (oscillator.supply_nodes[band, round(first - GAIN_STEP, 6)]
                    + oscillator.supply_nodes[band, round(first + GAIN_STEP, 6)])
    return first + (TARGET - middle) / gain, gain, middle, supply


def lock_run(context, trims, vctrl, lead, supply):
    """Peak ripple of vctrl at the reference frequency with the detector and pump in lock."""
    references = [FIRST_EDGE + index * PERIOD for index in range(LOCK_CYCLES)]
    feedbacks = [edge + lead for edge in references]
    stop = references[-1] + 0.75 * PERIOD + 20e-12
    load = LOCK_LOAD.format(vctrl=vctrl, supply=supply)

    def make_text(solver):
        return detector_deck(context["vdd"], trims, references, feedbacks, load, "lock", stop,
                             "i(Vsense) v(vctrl) v(vin)", solver=solver)

    table, _, attempts = run_detector(context, make_text, "lock")
    start = references[LOCK_CYCLES - READ_CYCLES] - PERIOD / 4
    return ripple_amplitude(table["time"], table["v(vctrl)"], PERIOD, start, READ_CYCLES), attempts


def main():
    context = spice.bench_context()
    folder = context["folder"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}
    try:
        chosen, _, oscillator = codes.from_transistors(context, folder / "codes", RATIO)
        trims = (chosen.icp.code, chosen.rtrim.code)
        for name, choice in (("rtrim", chosen.rtrim), ("band", chosen.band), ("icp", chosen.icp)):
            figures[name] = choice.code
            figures[f"{name}_cal_fail"] = int(choice.cal_fail)
        figures["rtrim_count"] = chosen.rtrim.count
        figures["band_count"] = chosen.band.count
        figures["icp_units"] = chosen.icp.count

        vctrl, gain, frequency, supply = gain_at_target(oscillator, chosen.band.code, context["vdd"])
        figures["vctrl_4ghz_v"] = vctrl
        figures["kvco_ghz_per_v"] = gain / 1e9
        figures["gain_run_mean_ghz"] = frequency / 1e9

        cases = [(level, seed) for level in WINDOW for seed in (None, *SEEDS)]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda case: run_static_case(context, case[0], trims, case[1]),
                                    cases))
        errors = {case: result[0] for case, result in zip(cases, results)}
        retries = sum(result[2] - 1 for result in results)

        nominal = [errors[(level, None)] for level in WINDOW]
        lead = float(np.interp(vctrl, WINDOW, nominal))
        ripple, attempts = lock_run(context, trims, vctrl, lead, supply)
        retries += attempts - 1
    except (spice.SimulationError, MeasurementError) as failure:
        print(f"pfd_pump bench failed: {failure}", file=sys.stderr)
        return 1

    for level, error in zip(WINDOW, nominal):
        figures[f"static_phase_error_nominal_ps_vc{round(level * 1000)}"] = error * 1e12
    (worst_level, worst_seed), error = worst(errors)
    figures["static_phase_error_ps"] = abs(error) * 1e12
    figures["static_phase_error_worst_signed_ps"] = error * 1e12
    figures["static_phase_error_worst_vctrl"] = worst_level
    figures["static_phase_error_worst_seed"] = worst_seed if worst_seed is not None else 0
    spread = np.std([value for (_, seed), value in errors.items() if seed is not None], ddof=1)
    figures["static_phase_error_seed_sigma_ps"] = spread * 1e12
    figures["seeds"] = len(SEEDS)
    figures["lock_lead_ps"] = lead * 1e12
    figures["ripple_uv"] = ripple * 1e6
    figures["spur_dbc"] = spur_dbc(gain, ripple, 1 / PERIOD)
    for cell in CELLS:
        figures[f"transistors_{cell}"] = netlist.transistors(context["netlist"], cell)
    figures["operating_point_retries"] = retries
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Closed loop at N = 16 from a preset band and control voltage with a 100 ps phase error."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from pll import measure, model_runs, netlist, spice
from pll.model import ParameterError

REF_PERIOD = 4e-9
CYCLES = 40
PHASE_ERROR = 100e-12
SETTLED_CYCLES = 8
SETTLE_BOUND = 30e-12
LOCK_HOLD = 16
# at fast_cold a 5 ps cap ended the run with "timestep too small" inside the phase detector's reset
STEP = 2.5e-12

# ring nodes at start: running pattern, so no run begins in the latch state
RING_KICK = {"p0": "0.45*vdd", "p1": "0.45*vdd", "p2": "0.45*vdd", "p7": "0.45*vdd",
             "p3": "0", "p4": "0", "p5": "0", "p6": "0", "iring": "0.45*vdd",
             "xv2i.mirror": "vdd-0.25"}

# the dividers have no operating point, so every run starts from zero with these nodes set
DIVIDER_STATE = {"xdiv2.vd2": "vdd", "xdiv2.pre": "vdd", "xdiv2.sense": "0"}

BLOCKS = ["pfd", "cp", "lpf", "pll_vco", "pll_divider", "lockwin", "monitor", "rc_cal"]
RTL = ["rtl/lock_detect.sv", "rtl/lock_detect_cosim.sv"]


def bits(prefix, value, width):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def core_text(stand_ins):
    """pll_core.sp with the chosen blocks swapped for their behavioural stand-ins."""
    lines = []
    for line in (spice.ANALOG / "pll_core.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in stand_ins:
            line = line + "_stand_in"
        lines.append(line)
    return "\n".join(lines) + "\n"


def control_sources(settings):
    levels = {"en": None, "bleed": 0, "preset": 0, "psel0": 1, "psel1": 0, "cal": 0,
              "clear": None, "start": 0}
    levels.update(bits("icp", settings["icp"], 5))
    levels.update(bits("rtrim", settings["rtrim"], 5))
    levels.update(bits("band", settings["band"], 4))
    levels.update(bits("ratio", 4, 3))
    levels.update(bits("trim", 32, 6))
    lines = []
    for name, level in levels.items():
        if level is None:
            continue
        lines.append(f"vctl_{name} {name} 0 {{{level}*vdd}}")
    return "\n".join(lines)


def build_deck(context, settings, core, stop, enable_at, ref_first, vvp, step=STEP):
    vpreset = settings["vpreset"]
    delay = (ref_first - 12.5e-12) % REF_PERIOD
    release = enable_at
    clear_release = ref_first + 24 * REF_PERIOD + REF_PERIOD / 2
    ports = ("ref en icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed preset"
             " psel0 psel1 band0 band1 band2 band3 ratio0 ratio1 ratio2 cal clear"
             " trim0 trim1 trim2 trim3 trim4 trim5 start out fb vin vctrl ref_ok fb_ok flag done"
             " state0 state1 state2 state3 vdda 0")
    ics = " ".join(f"v({node})={vpreset:.4f}" for node in settings["filter_nodes"])
    if settings["ring_kick"]:
        ics += "\n.ic " + " ".join(f"v(xcore.xvco.{node})={{{level}}}" for node, level in RING_KICK.items())
    if settings["divider_state"]:
        ics += "\n.ic " + " ".join(f"v(xcore.xdivider.{node})={{{level}}}"
                                   for node, level in DIVIDER_STATE.items())
    saves = "v(ref) v(fb) v(vctrl) v(lock) v(out) i(vdda)"
    return f"""pll loop at N = 16
{context['header']}
.include {spice.ANALOG / 'params.inc'}
{context['netlist']}
.include {spice.ROOT / 'benches' / 'stand_ins.sp'}
{core}
vdda vdda 0 {{vdd}}
vrefsrc refsrc 0 pulse(0 {{vdd}} {delay:.6e} 25p 25p {REF_PERIOD / 2 - 25e-12:.6e} {REF_PERIOD:.6e})
rrefsrc refsrc ref 200
ven en 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})
vclear clear 0 pwl(0 {{vdd}} {clear_release:.6e} {{vdd}} {clear_release + 20e-12:.6e} 0)
{control_sources(settings)}
xcore {ports} pll_core
cout out 0 {{20f*cap_scale}}

* lock detector, co-simulated from rtl/
vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {{vdd}})
alockadc [ref rst_n ref_ok fb_ok] [dref drst dref_ok dfb_ok] lockadc
.model lockadc adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p
alock [dref drst dref_ok dfb_ok] [dlock] lockdet
.model lockdet d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
alockdac [dlock] [lock] lockdac
.model lockdac dac_bridge out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p
rlock lock 0 1meg

.ic {ics}
.options method=trap
.save {saves}
.control
tran {step:.3e} {stop:.6e} 0 {step:.3e} uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.txt v(ref) v(fb) v(vctrl) v(lock) v(out) i(vdda)
rusage traniter tranpoints
echo bench done
.endc
.end
"""


def run_with_retry(make_deck, folder, name, cpu, step=STEP):
    """Run a deck; when the step control gives up, run it once more with half the step cap."""
    for attempt in range(2):
        try:
            log, seconds = spice.run(make_deck(step), folder, name)
            cpu.append(seconds)
            return log, step
        except spice.SimulationError as error:
            cpu.append(error.cpu)
            if attempt == 1 or "timestep too small" not in str(error).lower():
                raise
            print(f"{name}: timestep too small at a {step * 1e12:.2f} ps cap, rerun at half",
                  file=sys.stderr)
            step /= 2
    raise AssertionError("unreachable")


def compile_rtl(folder):
    target = Path(folder) / "lock_detect.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(spice.ROOT / f) for f in RTL],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"iverilog failed:\n{result.stdout}")
    return target


def out_frequency(data, start):
    return measure.frequency(data["time"], data["v(out)"], 0.5 * data["v(out)"].max(), start=start)


def first_pass(context, settings, core, folder, vvp, cpu):
    """Open-loop runs: the control voltage that gives 4.0 GHz, then the feedback phase."""
    probes = {}
    for vpreset in (0.30, 0.35):
        trial = dict(settings, vpreset=vpreset)
        run_with_retry(lambda step: build_deck(context, trial, core, 4e-9, 5e-9, 2e-9, vvp, step),
                       folder, f"probe_{int(vpreset * 1000)}", cpu)
        probes[vpreset] = out_frequency(spice.read_table(Path(folder) / "loop.txt"), 1.5e-9)
    (v_low, f_low), (v_high, f_high) = sorted(probes.items())
    if f_high <= f_low:
        raise spice.SimulationError(f"oscillator gain is not positive: {probes}")
    vlock = v_low + (4.0e9 - f_low) * (v_high - v_low) / (f_high - f_low)
    print(f"probe_kvco_ghz_per_v = {(f_high - f_low) / (v_high - v_low) / 1e9:.3f}")
    print(f"preset_vctrl_v = {vlock:.4f}")

    trial = dict(settings, vpreset=vlock)
    run_with_retry(lambda step: build_deck(context, trial, core, 14e-9, 15e-9, 2e-9, vvp, step),
                   folder, "phase", cpu)
    data = spice.read_table(Path(folder) / "loop.txt")
    edges = measure.crossings(data["time"], data["v(fb)"], 0.5 * context["vdd"], "rise")
    edges = edges[edges > 6e-9]
    if edges.size == 0:
        raise spice.SimulationError("no feedback edge after 6 ns in the phase pass")
    print(f"open_loop_fb_mhz = {1e-6 / np.mean(np.diff(edges)) if edges.size > 1 else float('nan'):.2f}")
    return vlock, edges[0]


def analyse(data, vdd, ref_first):
    time = data["time"]
    stop = time[-1]
    ref_edges, errors = measure.phase_errors(time, data["v(ref)"], data["v(fb)"], 0.5 * vdd,
                                             start=ref_first - 50e-12)
    static = measure.static_error(errors, SETTLED_CYCLES)
    largest = measure.largest_error(errors, SETTLED_CYCLES)
    lock_edges = measure.crossings(time, data["v(lock)"], 0.5 * vdd, "rise")
    lock_flag = int(data["v(lock)"][-1] > 0.5 * vdd)
    power = measure.average_power(time, data["i(vdda)"], vdd,
                                  stop - SETTLED_CYCLES * REF_PERIOD, stop)
    settled = measure.settled_cycle(errors, SETTLE_BOUND, LOCK_HOLD)
    figures = {
        "lock_flag": lock_flag,
        "static_phase_error_ps": largest * 1e12,
        "static_phase_error_mean_ps": static * 1e12,
        "power_mw": power * 1e3,
        "first_error_ps": errors[0] * 1e12,
        "lock_cycle": (lock_edges[0] - ref_first) / REF_PERIOD if lock_edges.size else -1,
        "settled_cycle": settled if settled is not None else -1,
        "compared_edges": errors.size,
        "final_f_out_ghz": out_frequency(data, stop - SETTLED_CYCLES * REF_PERIOD) / 1e9,
    }
    return figures, ref_edges, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default=os.environ.get("PLL_STAND_INS", ""),
                        help="comma-separated blocks replaced by behavioural stand-ins (bring-up only)")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--step", type=float, default=STEP, help="step cap of the closed-loop run (s)")
    args = parser.parse_args(argv)

    context = spice.bench_context()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    unknown = set(stand_ins) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"unknown blocks {sorted(unknown)}")
    if stand_ins and os.environ.get("SIGNOFF_NETLIST"):
        raise SystemExit("stand-ins are never part of a signed-off run")
    folder = Path(context["folder"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # codes that pll_ctrl picks around the model of this corner's blocks
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    params, records, failures = model_runs.calibrated(context, folder / "model", "benches/loop.py")
    record = records[model_runs.STEP_RATIO_CODE]
    if failures or not record["locked"]:
        raise model_runs.RunError(f"the logic did not lock the model at N = 16: {record}")
    settings = model_runs.codes_of(record)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    characterisation_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for name, value in settings.items():
        print(f"{name}_code = {value}")

    settings["filter_nodes"] = ["vin", "vctrl", "xcore.xlpf.c1top"]
    settings["ring_kick"] = "pll_vco" not in stand_ins
    settings["divider_state"] = "pll_divider" not in stand_ins
    core = core_text(stand_ins)
    vvp = compile_rtl(folder)

    text = context["netlist"] + core + (spice.ROOT / "benches" / "stand_ins.sp").read_text()
    devices = netlist.transistors(text, "pll_core")
    cpu = []
    vlock, fb_edge = first_pass(context, settings, core, folder, vvp, cpu)
    settings["vpreset"] = vlock
    ref_first = fb_edge - PHASE_ERROR
    stop = ref_first + args.cycles * REF_PERIOD + 0.5e-9
    main_cpu = []
    log, step = run_with_retry(
        lambda step: build_deck(context, settings, core, stop, ref_first - 1.5e-9, ref_first, vvp, step),
        folder, "loop", main_cpu, args.step)
    data = spice.read_table(folder / "loop.txt")
    figures, ref_edges, errors = analyse(data, context["vdd"], ref_first)
    np.savetxt(folder / "phase_errors.txt", np.column_stack([ref_edges, errors]),
               header="ref_edge_s error_s")

    model_errors = model_runs.phase_step(params, record, PHASE_ERROR, errors.size)
    np.savetxt(folder / "model_phase_errors.txt", model_errors, header="error_s")
    model_settling, model_overshoot = model_runs.step_figures(model_errors, REF_PERIOD)
    settling, overshoot = model_runs.step_figures(errors, REF_PERIOD)
    figures.update({
        "settling_ns": settling * 1e9,
        "overshoot_pct": overshoot,
        "model_settling_ns": model_settling * 1e9,
        "model_overshoot_pct": model_overshoot,
        "settling_difference_pct": model_runs.difference_pct(model_settling, settling),
        "overshoot_difference_pct": model_runs.difference_pct(model_overshoot, overshoot),
    })

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"devices = {devices}")
    print(f"stand_ins = {len(stand_ins)}")
    print(f"probe_cpu_s = {sum(cpu):.1f}")
    print(f"characterisation_cpu_s = {characterisation_cpu:.1f}")
    print(f"step_cap_ps = {step * 1e12:.3g}")
    print(f"cpu_s = {sum(main_cpu):.1f}")
    points = [line for line in log.splitlines() if line.strip().startswith("Transient timepoints")]
    if points:
        print(f"time_points = {points[-1].split('=')[-1].strip()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, netlist.NetlistError, ParameterError,
            model_runs.RunError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Cases of the logic bench, run by cocotb inside Icarus; benches/logic.py starts them."""

import functools
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer

from pll import logic_measure as measure
from pll.model import Loop, load_params
from pll.plant import ADDRESS, DRIVEN, OUTPUTS, PERIOD_PS, Plant

CASES = Path(os.environ.get("PLL_LOGIC_CASES", "tests/cases"))
FOLDER = Path(os.environ.get("PLL_LOGIC_RUN", "."))
CORNERS = ("typ", "slow_hot", "fast_cold")
RATIOS = range(5)

TARGET_HZ = 4.0e9
LOCK_LIMIT = 2000
HOLD_CYCLES = 160

# rc_cal count target, 83 half periods
RC_TARGET = 166e-9

# the routed feedback clock against the counter state, and the static errors that put the
# counter's wrap on either side of the reference edge (R9) or near the window edge (R11)
CLOCK_TREE_SKEW = 150e-12
WRAP_OFFSET = 25e-12
WRAP_STEPS = 16
NARROW_WINDOW = 45e-12
STATIC_ERROR = 30e-12

FIGURES = {}


def record(**figures):
    FIGURES.update(figures)
    (FOLDER / "figures.json").write_text(json.dumps(FIGURES, indent=1, sort_keys=True))


def case(function):
    """A cocotb test whose failed checks are listed in the figures file before it fails."""
    @functools.wraps(function)
    async def run(dut):
        problems = []
        try:
            await function(dut, problems)
        except Exception as error:
            problems.append(f"{type(error).__name__}: {error}")
        FIGURES.setdefault("failed", {}).pop(function.__name__, None)
        if problems:
            FIGURES["failed"][function.__name__] = problems
        record()
        assert not problems, "; ".join(problems)
    return cocotb.test()(run)


def parameter_set(corner):
    """The corner's parameter set; a missing one fails the case."""
    return load_params(CASES / f"{corner}.json")


def variant(name, params):
    """A changed copy of a parameter set, kept in the run folder and read back like the product's."""
    path = FOLDER / "params" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1))
    return load_params(path)


async def started(dut, params, skew=0.0):
    plant = Plant(dut, Loop(params), skew=skew)
    await plant.start()
    return plant


def check_clear(plant, problems):
    problems += measure.clear_problems(plant.clear_edges, plant.cal_edges, plant.trace,
                                       plant.falling_edge_time, PERIOD_PS, plant.reset_times)


def check_lock(result, label, problems):
    if not result["locked"]:
        problems.append(f"{label}: no lock ({result})")


async def hold(plant, cycles, label, problems):
    """Lock must hold for `cycles` periods, and the count must then be 16 N within one step."""
    for _ in range(cycles):
        await plant.cycles(1)
        if int(plant.dut.locked.value) == 0:
            problems.append(f"{label}: lock lost while holding")
            return
    count = await plant.count()
    target = 16 * (8 + 2 * int(plant.dut.ratio.value))
    if abs(count - target) > 1:
        problems.append(f"{label}: count {count} in lock, expected {target}")


# reset

@case
async def reset_outputs(dut, problems):
    """Every output is known while rst_n is low, without a clock, and for 64 cycles after it."""
    for name in DRIVEN + ("reg_addr", "reg_wdata", "reg_write", "rst_n"):
        getattr(dut, name).value = 0
    Clock(dut.ref_clk, PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(1, unit="ps")
    await ReadOnly()
    samples = [{name: str(getattr(dut, name).value) for name in OUTPUTS}]

    for cycle in range(72):
        await FallingEdge(dut.ref_clk)
        if cycle == 4:
            dut.rst_n.value = 1
        await ReadOnly()
        samples.append({name: str(getattr(dut, name).value) for name in OUTPUTS})
    unknown = measure.unknown_outputs(samples)
    record(reset_unknown_outputs=len(unknown))
    if unknown:
        problems.append(f"unknown after reset: {', '.join(unknown)}")


# cold start at every ratio, one parameter set a corner

async def cold_starts(dut, corner, problems):
    params = parameter_set(corner)
    plant = await started(dut, params)
    times = []
    for ratio in RATIOS:
        plant.loop = Loop(params)
        result = await plant.cold_start(ratio, LOCK_LIMIT)
        check_lock(result, f"{corner} N={8 + 2 * ratio}", problems)
        if result["cal_fail"]:
            problems.append(f"{corner} N={8 + 2 * ratio}: cal_fail {result['fail']}")
        if result["locked"]:
            times.append(result["lock_time"])
            await hold(plant, HOLD_CYCLES, f"{corner} N={8 + 2 * ratio}", problems)
        dut._log.info("%s cold start %s", corner, result)
    check_clear(plant, problems)
    if times:
        record(**{f"lock_time_us_worst_{corner}": max(times) * 1e6})


@case
async def cold_start_typ(dut, problems):
    await cold_starts(dut, "typ", problems)


@case
async def cold_start_slow_hot(dut, problems):
    await cold_starts(dut, "slow_hot", problems)


@case
async def cold_start_fast_cold(dut, problems):
    await cold_starts(dut, "fast_cold", problems)


# R1: resistor trim with R·C at the ends of its spread

@case
async def rc_spread(dut, problems):
    base = parameter_set("typ")
    plant = await started(dut, base)
    codes = {}
    for factor in (1.0, 0.6, 1.5):
        params = variant(f"rc_{factor}", measure.scaled_rc(base, factor))
        plant.loop = Loop(params)
        result = await plant.cold_start(4, LOCK_LIMIT)
        check_lock(result, f"R·C x{factor}", problems)
        if result["cal_fail"]:
            problems.append(f"R·C x{factor}: cal_fail {result['fail']}")
        delays = params["rc_cal"]["delay"]
        code = result["rtrim"]
        codes[factor] = code
        best = min(range(len(delays)), key=lambda index: abs(delays[index] - RC_TARGET))
        if abs(code - best) > 1:
            problems.append(f"R·C x{factor}: rtrim {code}, nearest code to the target {best}")
    if not codes[1.5] < codes[1.0] < codes[0.6]:
        problems.append(f"rtrim codes {codes} do not fall as R·C rises")
    check_clear(plant, problems)
    record(rtrim_code_rc06=codes[0.6], rtrim_code_rc15=codes[1.5])


# R8: the target midway between bands 0 and 1

@case
async def band_midway(dut, problems):
    params = variant("band_midway", measure.midway_bands(parameter_set("typ"), TARGET_HZ, 0.067, 0.064))
    plant = await started(dut, params)
    result = await plant.cold_start(4, LOCK_LIMIT)
    check_lock(result, "midway", problems)
    if result["cal_fail"]:
        problems.append(f"midway: cal_fail {result['fail']}")
    # the two errors differ by less than one step of a 32-cycle count, so either band may be kept
    if result["band"] not in (0, 1):
        problems.append(f"midway: band {result['band']}, expected band 0 or 1")
    if result["locked"]:
        await hold(plant, HOLD_CYCLES, "midway", problems)
    check_clear(plant, problems)


# R9: counter reads on the wrap with the clock tree skew

@case
async def wrap_reads(dut, problems):
    """The static error is moved between feedback early and late by the detector offset, so
    that one end of a count window can fall on the wrap and the other not."""
    plant = await started(dut, parameter_set("typ"), skew=CLOCK_TREE_SKEW)
    result = await plant.cold_start(4, LOCK_LIMIT)
    check_lock(result, "wrap", problems)
    if not result["locked"]:
        return
    offsets = plant.loop.params["detector"]
    before = plant.wrap_reads
    counts = []
    for step in range(WRAP_STEPS):
        offsets["offset"] = WRAP_OFFSET if step % 2 else -WRAP_OFFSET
        await plant.cycles(45)
        counts.append(await plant.count())
    reads = plant.wrap_reads - before
    status = await plant.status()
    record(wrap_reads=reads)
    if not WRAP_STEPS * 10 < reads < WRAP_STEPS * 40:
        problems.append(f"{reads} of {WRAP_STEPS * 48} reads fell on the wrap, not about half")
    if any(abs(count - 256) > 1 for count in counts):
        problems.append(f"counts with reads on the wrap {counts}, expected 256 within a step")
    if status["relocked"] or not status["locked"]:
        problems.append(f"lock lost with reads on the wrap: {status}")
    check_clear(plant, problems)


# R4, R11: self-test in a narrow window with static error

def missed(entry):
    return math.isnan(entry["error"]) or abs(entry["error"]) > NARROW_WINDOW


@case
async def selftest(dut, problems):
    params = parameter_set("typ")
    params["lock_window"] = {"late": NARROW_WINDOW, "early": NARROW_WINDOW}
    params["detector"]["offset"] = STATIC_ERROR
    plant = await started(dut, variant("narrow_window", params))
    result = await plant.cold_start(4, LOCK_LIMIT)
    check_lock(result, "self-test", problems)
    if not result["locked"]:
        return
    await plant.cycles(200)
    begin = len(plant.trace)
    await plant.write(ADDRESS["control"], 0x02)
    finished = await plant.wait_for(lambda dut: dut.bleed.value == 0 and dut.clear.value == 1, 1000)
    await plant.cycles(200)
    status = await plant.status()
    span = plant.trace[begin:]

    bleed = [index for index, entry in enumerate(span) if entry["bleed"]]
    after = span[bleed[-1] + 1:] if bleed else []
    late = [missed(entry) for entry in after[:32]]
    during = [missed(span[index]) for index in bleed]
    record(selftest_misses_in_bleed=sum(during), selftest_misses_after_bleed=sum(late))

    if finished is None or not bleed:
        problems.append("self-test did not run")
    if any(not entry["locked"] for entry in span):
        problems.append("lock flag dropped during or after the self-test")
    if status["relocked"] or not status["locked"]:
        problems.append(f"loss of lock after the self-test: {status}")
    if not (status["selftest_done"] and status["selftest_flag"]):
        problems.append(f"self-test result missing or monitor quiet at 100 ps: {status}")
    if sum(during) < 4 or sum(late[:16]) < 4:
        problems.append(f"the case did not reach the hazard: {sum(during)} misses with the bleed, "
                        f"{sum(late[:16])} in the 16 cycles after it")
    check_clear(plant, problems)


# loss of lock and relock

async def disturbed(dut, problems, label, disturb, window=None):
    """Lock, disturb the loop model and wait for the loss of lock, with the lock window held at
    `window` from then on if given; returns the plant and the trace index of the loss."""
    plant = await started(dut, parameter_set("typ"))
    result = await plant.cold_start(4, LOCK_LIMIT)
    check_lock(result, label, problems)
    if not result["locked"]:
        return None
    await plant.cycles(100)
    plant.window = window
    disturb(plant.loop)
    if await plant.wait_for(lambda dut: dut.locked.value == 0, 400) is None:
        problems.append(f"{label}: no loss of lock after the disturbance")
        return None
    return plant, len(plant.trace)


def control_step(loop):
    """80 mV off every filter node, which the lock window sees before the loop pulls back."""
    loop.nodes[:] -= 0.08


def band_drift(loop):
    """Every band made faster until the one in use runs 10% over the target with the control
    voltage at 0 V, so the loop cannot pull back and slower bands remain for the relock."""
    factor = 1.1 * TARGET_HZ / loop.frequency(0.0, loop.band)
    loop.frequencies *= factor
    loop.slopes *= factor


async def relocked(plant, label, problems):
    if await plant.settle_lock(LOCK_LIMIT) is None:
        problems.append(f"{label}: no relock")
        return
    if not (await plant.status())["relocked"]:
        problems.append(f"{label}: relock not flagged in the status")
    await hold(plant, HOLD_CYCLES, label, problems)
    check_clear(plant, problems)


@case
async def relock(dut, problems):
    lost = await disturbed(dut, problems, "relock", control_step)
    if lost is None:
        return
    plant, loss = lost
    await relocked(plant, "relock", problems)

    # the relock runs band search again, which starts from band 8
    if not any(entry["preset"] and entry["band"] == 8 for entry in plant.trace[loss:]):
        problems.append("relock did not go through band search")


@case
async def count_error(dut, problems):
    """With the lock window stuck at ok only the frequency count can see the drift."""
    lost = await disturbed(dut, problems, "count error", band_drift, window=1)
    if lost is None:
        return
    plant, _ = lost
    plant.window = None
    await relocked(plant, "count error", problems)


# ratio change

@case
async def ratio_change(dut, problems):
    plant = await started(dut, parameter_set("typ"))
    result = await plant.cold_start(4, LOCK_LIMIT)
    check_lock(result, "N=16", problems)
    for ratio in (1, 3):
        await plant.cycles(100)
        await plant.write(ADDRESS["ratio"], ratio)
        if await plant.settle_lock(LOCK_LIMIT) is None:
            problems.append(f"no lock after the change to N={8 + 2 * ratio}")
            continue
        if int(plant.dut.ratio.value) != ratio:
            problems.append(f"ratio output {int(plant.dut.ratio.value)} after writing {ratio}")
        await hold(plant, HOLD_CYCLES, f"N={8 + 2 * ratio}", problems)
    check_clear(plant, problems)


# bad inputs

@case
async def illegal_ratio(dut, problems):
    plant = await started(dut, parameter_set("typ"))
    result = await plant.cold_start(4, LOCK_LIMIT)
    check_lock(result, "illegal ratio", problems)
    for code in (5, 6, 7, 0x84):
        await plant.write(ADDRESS["status"], 0xe8)
        await plant.write(ADDRESS["ratio"], code)
        await plant.cycles(4)
        status = await plant.status()
        if not status["ratio_refused"]:
            problems.append(f"ratio code {code:#x} not flagged")
        if int(plant.dut.ratio.value) != 4 or await plant.read(ADDRESS["ratio"]) != 4:
            problems.append(f"ratio code {code:#x} was taken")
    await plant.write(ADDRESS["status"], 0x20)
    if (await plant.status())["ratio_refused"]:
        problems.append("the refused-ratio flag does not clear")
    await hold(plant, HOLD_CYCLES, "illegal ratio", problems)
    check_clear(plant, problems)


@case
async def writes_during_calibration(dut, problems):
    plant = await started(dut, parameter_set("typ"))
    await plant.reset()
    await plant.cycles(40)
    for name, value in (("band", 3), ("icp", 1), ("rtrim", 2), ("trim", 5)):
        await plant.write(ADDRESS["status"], 0x40)
        await plant.write(ADDRESS[name], value)
        status = await plant.status()
        if not status["write_refused"] or not status["calibrating"]:
            problems.append(f"{name} write during calibration not refused: {status}")
    await plant.write(ADDRESS["control"], 0x02)
    if not (await plant.status())["write_refused"]:
        problems.append("self-test request before lock not refused")
    if await plant.settle_lock(LOCK_LIMIT) is None:
        problems.append("no lock after the refused writes")
        return

    # in lock the codes can be written
    await plant.write(ADDRESS["status"], 0x40)
    await plant.write(ADDRESS["trim"], 40)
    if await plant.read(ADDRESS["trim"]) != 40 or (await plant.status())["write_refused"]:
        problems.append("trim write in lock not taken")
    check_clear(plant, problems)


async def failing(dut, name, params, cause, problems):
    """Cold start on a plant that calibration cannot trim: cal_fail with its cause, no lock,
    and the sequencer still answers a restart."""
    plant = await started(dut, variant(name, params))
    result = await plant.cold_start(4, 3 * LOCK_LIMIT)
    await plant.cycles(200)
    fail = result["fail"]
    flagged = int(plant.dut.cal_fail.value) == 1 and fail[cause] and int(plant.dut.locked.value) == 0
    if not flagged:
        problems.append(f"{name}: {cause} failure not flagged ({result})")
    if any(value for key, value in fail.items() if key != cause):
        problems.append(f"{name}: other causes flagged {fail}")

    plant.loop = Loop(parameter_set("typ"))
    await plant.write(ADDRESS["control"], 0x01)
    await plant.cycles(4)
    if await plant.settle_lock(LOCK_LIMIT) is None:
        problems.append(f"{name}: no lock after a restart on a good plant")
    check_clear(plant, problems)
    return flagged


@case
async def band_search_fails(dut, problems):
    """Every band too slow for 4.0 GHz."""
    params = parameter_set("typ")
    slow = measure.scaled_bands(params, [0.5] * len(params["oscillator"]["frequencies"]))
    flagged = await failing(dut, "bands_too_slow", slow, "band", problems)
    record(calibration_failure_flagged=int(flagged))


@case
async def resistor_trim_fails(dut, problems):
    """R·C at three times nominal, beyond the trim."""
    await failing(dut, "rc_too_slow", measure.scaled_rc(parameter_set("typ"), 3.0), "rtrim", problems)


@case
async def pump_trim_fails(dut, problems):
    """Tuning slope a tenth of nominal, so the pump would need more than its top code."""
    flat = measure.flattened_tuning(parameter_set("typ"), 0.1)
    await failing(dut, "flat_tuning", flat, "pump", problems)


@case
async def monitor_trim_fails(dut, problems):
    """Comparator offset beyond the signed trim."""
    params = parameter_set("typ")
    params["monitor"]["offset"] = -0.05
    await failing(dut, "monitor_offset", params, "monitor", problems)

"""Checks on the divider waveforms: division by two, the counter's state sequence, feedback timing."""

import math

import numpy as np

from pll import measure
from pll.measure import MeasurementError

RATIOS = range(4, 9)
STATE_BITS = 4


def gray(index):
    return index ^ (index >> 1)


def cycle(ratio):
    """States of the counter at positions 0 to 2r - 1, state3 the MSB."""
    if ratio not in RATIOS:
        raise MeasurementError(f"no counting cycle for ratio {ratio}")
    return tuple(gray(k) if k < ratio else 0b1000 | gray(2 * ratio - 1 - k)
                 for k in range(2 * ratio))


CYCLES = {ratio: cycle(ratio) for ratio in RATIOS}

# clock cycles that any state outside a cycle may take to reach it
SETTLE_CYCLES = 6

UNDECIDED = -1


def ratio_of(code):
    if code not in range(5):
        raise MeasurementError(f"ratio code {code} is outside 0 to 4")
    return 4 + code


def successor(state, ratio):
    states = CYCLES[ratio]
    return states[(states.index(state) + 1) % len(states)]


def level_of(value, vdd):
    """1 or 0 for a settled logic level, UNDECIDED within the middle 40% of the supply."""
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    return UNDECIDED


def _bit_arrays(time, bits):
    if len(bits) != STATE_BITS:
        raise MeasurementError(f"the counter has {STATE_BITS} state bits, got {len(bits)}")
    time = np.asarray(time, dtype=float)
    return time, [measure._arrays(time, bit)[1] for bit in bits]


def state_at(time, bits, moment, vdd):
    """Counter state (the last bit the MSB) at one moment, or UNDECIDED if any bit sits mid-rail."""
    levels = [level_of(float(np.interp(moment, time, bit)), vdd) for bit in bits]
    if UNDECIDED in levels:
        return UNDECIDED
    return sum(level << index for index, level in enumerate(levels))


def sample_states(time, clock, bits, vdd, start=0.0):
    """Counter state sampled at every falling clock edge after start, halfway between updates."""
    time, bits = _bit_arrays(time, bits)
    falls = measure.crossings(time, clock, vdd / 2, "fall")
    falls = falls[falls >= start]
    if falls.size == 0:
        raise MeasurementError("no falling clock edge")
    return np.array([state_at(time, bits, moment, vdd) for moment in falls])


def sequence_check(states, ratio, settle=SETTLE_CYCLES, cycles=2):
    """Sample index where the states enter the cycle (None if never within settle) and wrong steps after it.

    `cycles` whole cycles must follow the settling samples.
    """
    if ratio not in CYCLES:
        raise MeasurementError(f"no counting cycle for ratio {ratio}")
    states = [int(state) for state in states]
    codes = CYCLES[ratio]
    if cycles < 1 or len(states) < settle + cycles * len(codes) + 1:
        raise MeasurementError(f"{len(states)} samples are too few to judge ratio {ratio}")
    entry = next((index for index, state in enumerate(states[:settle + 1]) if state in codes), None)
    if entry is None:
        return None, len(states)
    wrong = 0
    for now, after in zip(states[entry:-1], states[entry + 1:]):
        if now not in codes or after != successor(now, ratio):
            wrong += 1
    return entry, wrong


def read_errors(time, bits, vdd, ratio, start=0.0):
    """Time points after start at which an asynchronous read of the bits could give a code
    outside the cycle or two codes that are not neighbours in it.

    A bit between 30% and 70% of the supply may be read either way, so a point with one such
    bit passes only when both readings are neighbouring cycle codes, and one with two fails.
    """
    if ratio not in CYCLES:
        raise MeasurementError(f"no counting cycle for ratio {ratio}")
    time, bits = _bit_arrays(time, bits)
    late = time >= start
    if np.count_nonzero(late) < 2:
        raise MeasurementError("no time points after start")
    position = {code: index for index, code in enumerate(CYCLES[ratio])}
    length = len(position)
    high = np.array([bit[late] > 0.7 * vdd for bit in bits])
    low = np.array([bit[late] < 0.3 * vdd for bit in bits])
    middle = ~(high | low)
    weights = (1 << np.arange(STATE_BITS))[:, None]
    settled = (high * weights).sum(axis=0)
    errors = 0
    for code, open_bits in zip(settled, middle.T):
        count = int(np.count_nonzero(open_bits))
        if count == 0:
            errors += int(code) not in position
        elif count == 1:
            other = int(code) | int(weights[open_bits][0, 0])
            if int(code) not in position or other not in position:
                errors += 1
            else:
                errors += (position[int(code)] - position[other]) % length not in (1, length - 1)
        else:
            errors += 1
    return errors


def state3_to_feedback(time, state3, feedback, vdd, period, start=0.0, stop=None):
    """Feedback rising edge minus the state3 step (either way) nearest to it, for each step after
    start, and the count of steps and edges that have no partner within half a clock period.

    Steps within half a clock period of either end of the waveform, or outside start to stop,
    are left out, and so are edges outside the span of the steps kept.
    """
    time = np.asarray(time, dtype=float)
    stop = time[-1] if stop is None else min(stop, time[-1])
    steps = np.sort(np.concatenate([measure.crossings(time, state3, vdd / 2, "rise"),
                                    measure.crossings(time, state3, vdd / 2, "fall")]))
    rises = measure.crossings(time, feedback, vdd / 2, "rise")
    steps = steps[(steps >= max(start, time[0] + period / 2)) & (steps <= stop)
                  & (steps + period / 2 <= time[-1])]
    if steps.size == 0:
        raise MeasurementError("no state3 step to judge")
    rises = rises[(rises > steps[0] - period / 2) & (rises < steps[-1] + period / 2)]
    delays, misses = [], 0
    for step in steps:
        nearest = rises[np.argmin(np.abs(rises - step))] if rises.size else np.inf
        if abs(nearest - step) < period / 2:
            delays.append(nearest - step)
        else:
            misses += 1
    for rise in rises:
        misses += int(np.min(np.abs(steps - rise)) >= period / 2)
    return np.array(delays), misses


def clocks_per_feedback(time, clock, feedback, vdd, start=0.0):
    """Rising clock edges in each whole feedback period that begins after start."""
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    feedback_edges = feedback_edges[feedback_edges >= start]
    if feedback_edges.size < 2:
        raise MeasurementError("fewer than two feedback rising edges")
    counts = [np.count_nonzero((clock_edges > first) & (clock_edges <= second))
              for first, second in zip(feedback_edges[:-1], feedback_edges[1:])]
    return np.array(counts)


def edge_delays(time, source, clock, feedback, vdd, start=0.0):
    """Delay from the source rising edge that started each feedback rising edge after start.

    The clock edge is the last rising clock edge before the feedback edge, and the source edge
    the last rising source edge before that clock edge, so both stage delays must stay under
    one period of their own input.
    """
    source_edges = measure.crossings(time, source, vdd / 2, "rise")
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    feedback_edges = feedback_edges[feedback_edges >= start]
    if feedback_edges.size == 0:
        raise MeasurementError("no feedback rising edge")
    delays = []
    for edge in feedback_edges:
        clocks = clock_edges[clock_edges < edge]
        if clocks.size == 0:
            raise MeasurementError("a feedback edge has no clock edge before it")
        sources = source_edges[source_edges < clocks[-1]]
        if sources.size == 0:
            raise MeasurementError("a clock edge has no source edge before it")
        delays.append(edge - sources[-1])
    return np.array(delays)


def spread(values):
    """Largest minus smallest value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    return float(values.max() - values.min())


def divides_by_two(time, source, output, vdd, start=0.0, periods=16):
    """True when the output makes one full-swing period per two source periods after start."""
    if periods < 2 or periods % 2:
        raise MeasurementError("periods must be an even count of two or more")
    time, output = measure._arrays(time, output)
    source_edges = measure.crossings(time, source, vdd / 2, "rise")
    source_edges = source_edges[source_edges >= start]
    if source_edges.size < periods + 1:
        raise MeasurementError(f"fewer than {periods + 1} source rising edges after {start}")
    window = source_edges[-(periods + 1)]
    period = float(np.mean(np.diff(source_edges[-(periods + 1):])))
    late = time >= window
    if output[late].min() > 0.2 * vdd or output[late].max() < 0.8 * vdd:
        return False
    edges = measure.crossings(time, output, vdd / 2, "rise")
    edges = edges[(edges >= window) & (edges < source_edges[-1])]
    if edges.size != periods // 2:
        return False
    return bool(np.all(np.abs(np.diff(edges) - 2 * period) < 0.25 * period))


def highest_passing(passes, low, high, steps):
    """Highest value found to pass by a geometric bisection of fixed length.

    Returns None when low fails, and high itself when high passes, which the caller
    must report as a bound rather than as the limit.
    """
    if not 0 < low < high or steps < 1:
        raise MeasurementError("need 0 < low < high and one step or more")
    if not passes(low):
        return None
    if passes(high):
        return high
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low

"""Checks on the divider waveforms: division by two, the counter's state sequence, feedback timing."""

import math

import numpy as np

from pll import measure
from pll.measure import MeasurementError

# counting cycle of each counter ratio, states as state2 state1 state0
CYCLES = {
    4: (0b011, 0b010, 0b110, 0b111),
    5: (0b001, 0b011, 0b010, 0b110, 0b111),
    6: (0b001, 0b011, 0b010, 0b110, 0b111, 0b101),
    7: (0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101),
    8: (0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100),
}

# clock cycles that any state outside a cycle may take to reach it
SETTLE_CYCLES = 4

UNDECIDED = -1


def ratio_of(code):
    if code not in range(5):
        raise MeasurementError(f"ratio code {code} is outside 0 to 4")
    return 4 + code


def successor(state, ratio):
    cycle = CYCLES[ratio]
    return cycle[(cycle.index(state) + 1) % len(cycle)]


def level_of(value, vdd):
    """1 or 0 for a settled logic level, UNDECIDED within the middle 40% of the supply."""
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    return UNDECIDED


def state_at(time, bits, moment, vdd):
    """Counter state (state2 the MSB) at one moment, or UNDECIDED if any bit sits mid-rail."""
    levels = [level_of(float(np.interp(moment, time, bit)), vdd) for bit in bits]
    if UNDECIDED in levels:
        return UNDECIDED
    return sum(level << index for index, level in enumerate(levels))


def sample_states(time, clock, bits, vdd, start=0.0):
    """Counter state sampled at every falling clock edge after start, halfway between updates."""
    if len(bits) != 3:
        raise MeasurementError("the counter has three state bits")
    time = np.asarray(time, dtype=float)
    for bit in bits:
        measure._arrays(time, bit)
    falls = measure.crossings(time, clock, vdd / 2, "fall")
    falls = falls[falls >= start]
    if falls.size == 0:
        raise MeasurementError("no falling clock edge")
    return np.array([state_at(time, bits, moment, vdd) for moment in falls])


def sequence_check(states, ratio, settle=SETTLE_CYCLES):
    """Sample index where the states enter the cycle (None if never within settle) and wrong steps after it."""
    if ratio not in CYCLES:
        raise MeasurementError(f"no counting cycle for ratio {ratio}")
    states = [int(state) for state in states]
    if len(states) < settle + 2 * ratio + 1:
        raise MeasurementError(f"{len(states)} samples are too few to judge ratio {ratio}")
    cycle = CYCLES[ratio]
    entry = next((index for index, state in enumerate(states[:settle + 1]) if state in cycle), None)
    if entry is None:
        return None, len(states)
    wrong = 0
    for now, after in zip(states[entry:-1], states[entry + 1:]):
        if now not in cycle or after != successor(now, ratio):
            wrong += 1
    return entry, wrong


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

"""Resistor trim, band and pump codes chosen by the rules of the control logic, from counts."""

import math
from dataclasses import dataclass, field

from pll import block_runs
from pll.measure import MeasurementError

REF_PERIOD = 4e-9
RTRIM_BITS = 5
BAND_BITS = 4
ICP_CODES = 32

RC_TARGET = 83
RC_LIMIT = 4

BAND_CYCLES = 32
BAND_LIMIT = 0.08

PUMP_CYCLES = 64
PUMP_SCALE = 144.0
PUMP_BASE = 11
PUMP_UNITS = (10.5, 42.5)

# preset taps as fractions of vdd
TAPS = {"low": 0.30, "middle": 0.464, "high": 0.61}


@dataclass
class Choice:
    """A code with its count, whether the logic would set cal_fail, and every count it read."""
    code: int
    count: float
    cal_fail: bool
    counts: dict = field(default_factory=dict)


def half_period_count(delay):
    """Reference half-periods from the rise of start to the first one that sees done high."""
    if not math.isfinite(delay) or delay <= 0:
        raise MeasurementError(f"rc_cal delay {delay!r} is not a positive time")
    return math.ceil(delay / (REF_PERIOD / 2) - 1e-9)


def cycle_count(frequency, cycles):
    """Whole counter steps (output cycles of the divide-by-2) in `cycles` reference periods."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"frequency {frequency!r} is not positive")
    if cycles < 1:
        raise MeasurementError("a count needs one reference cycle or more")
    return math.floor(frequency / 2 * cycles * REF_PERIOD + 1e-9)


def band_target(ratio):
    return BAND_CYCLES * ratio // 2


def _counted(count_at, code, counts):
    if code not in counts:
        count = count_at(code)
        if not isinstance(count, int) or count < 0:
            raise MeasurementError(f"count {count!r} at code {code} is not a whole number")
        counts[code] = count
    return counts[code]


def resistor_trim(count_at, target=RC_TARGET):
    """rtrim by successive approximation from the top bit on the rc_cal half-period count.

    count_at(code) gives the count at a code. A trial bit stays when its count does not exceed
    the target, then the code found and the one above are compared and the nearer kept, the lower
    on a tie.
    """
    counts = {}
    code = 0
    for bit in reversed(range(RTRIM_BITS)):
        trial = code | (1 << bit)
        if _counted(count_at, trial, counts) <= target:
            code = trial
    best = code
    if code + 1 < 1 << RTRIM_BITS:
        here = abs(_counted(count_at, code, counts) - target)
        above = abs(_counted(count_at, code + 1, counts) - target)
        if above < here:
            best = code + 1
    count = _counted(count_at, best, counts)
    return Choice(best, count, abs(count - target) > RC_LIMIT, counts)


def band_search(count_at, ratio):
    """Band by successive approximation from the top bit on 32-cycle counts at the middle tap.

    A trial bit stays while its count still reaches 16·N, because a higher band is slower. The
    band found and both neighbours are compared and the nearest to the target kept, the lower
    band on a tie.
    """
    target = band_target(ratio)
    counts = {}
    band = 0
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        if _counted(count_at, trial, counts) >= target:
            band = trial
    neighbours = [code for code in (band - 1, band, band + 1) if 0 <= code < 1 << BAND_BITS]
    best = min(neighbours, key=lambda code: (abs(_counted(count_at, code, counts) - target), code))
    count = counts[best]
    return Choice(best, count, abs(count - target) > BAND_LIMIT * target, counts)


def pump_units(low_count, high_count, ratio):
    """Unrounded pump size in trim units from the 64-cycle counts at the low and high taps."""
    difference = high_count - low_count
    if difference <= 0:
        raise MeasurementError(f"count at the high tap ({high_count}) does not exceed the low "
                               f"tap ({low_count})")
    return PUMP_SCALE * ratio / difference


def pump_trim(low_count, high_count, ratio):
    """icp from the two tap counts: u = 144·N/Δ rounded, icp = u - 11."""
    units = pump_units(low_count, high_count, ratio)
    code = math.floor(units + 0.5) - PUMP_BASE
    cal_fail = not PUMP_UNITS[0] <= units <= PUMP_UNITS[1]
    code = min(max(code, 0), ICP_CODES - 1)
    return Choice(code, units, cal_fail, {"low": low_count, "high": high_count})


@dataclass
class Codes:
    rtrim: Choice
    band: Choice
    icp: Choice
    frequencies: dict


def choose(rc_delay, frequency, vdd, ratio):
    """The three codes the logic would set, from rc_delay(rtrim) in seconds and
    frequency(band, vctrl) in hertz, both read from transistor runs at one corner."""
    rtrim = resistor_trim(lambda code: half_period_count(rc_delay(code)))

    frequencies = {}

    def measured(band, tap):
        if (band, tap) not in frequencies:
            frequencies[band, tap] = frequency(band, TAPS[tap] * vdd)
        return frequencies[band, tap]

    band = band_search(lambda code: cycle_count(measured(code, "middle"), BAND_CYCLES), ratio)
    low = cycle_count(measured(band.code, "low"), PUMP_CYCLES)
    high = cycle_count(measured(band.code, "high"), PUMP_CYCLES)
    icp = pump_trim(low, high, ratio)
    return Codes(rtrim, band, icp, frequencies)


def from_transistors(context, folder, ratio):
    """Codes at the context's corner from rc_cal and oscillator runs, with the run objects."""
    rc_cal = block_runs.RcCal(context, folder)
    oscillator = block_runs.Oscillator(context, folder)
    return choose(rc_cal, oscillator, context["vdd"], ratio), rc_cal, oscillator

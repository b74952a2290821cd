"""Reference spurs read from the control voltage of a loop in lock."""

import numpy as np

from pll.measure import MeasurementError, _arrays

# windows in reference cycles, each ending at the end of the run
WINDOWS = (8, 16)
POINTS = 1000


def ripple(time, value, period, cycles, stop=None, points=POINTS):
    """Peak amplitudes of value at 1/period and at half that rate over the last `cycles` periods.

    The drift is the line through the means of successive pairs of periods, which a waveform
    that repeats every two periods leaves exact. A line fitted to the samples themselves would
    take up part of each sine, because a sine over whole periods is not orthogonal to a ramp.
    Returns (amplitude at 1/period, amplitude at 1/(2·period)).
    """
    time, value = _arrays(time, value)
    if not period > 0:
        raise MeasurementError("period must be positive")
    if cycles < 4 or cycles % 2:
        raise MeasurementError("the window must hold an even number of periods, four or more")
    stop = time[-1] if stop is None else stop
    start = stop - cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("ripple window lies outside the waveform")

    offset = period * np.arange(cycles * points) / points
    sampled = np.interp(start + offset, time, value)
    means = sampled.reshape(-1, 2 * points).mean(axis=1)
    centres = offset.reshape(-1, 2 * points).mean(axis=1)
    slope = np.polyfit(centres, means, 1)[0]
    sampled = sampled - slope * offset

    phase = np.pi * offset / period
    full = 2 * abs(np.mean(sampled * np.exp(-2j * phase)))
    half = 2 * abs(np.mean(sampled * np.exp(-1j * phase)))
    return float(full), float(half)


def spur_dbc(gain, amplitude, frequency):
    """Sideband of narrow-band FM at `frequency` from the carrier, 20·log10(K_VCO·A / (2·f)), with
    K_VCO in Hz/V and A the peak ripple at f on the control voltage."""
    if not (gain > 0 and amplitude > 0 and frequency > 0):
        raise MeasurementError("gain, ripple and frequency must be positive")
    return float(20 * np.log10(gain * amplitude / (2 * frequency)))


def figures(time, vctrl, period, gain, stop=None, windows=WINDOWS):
    """Spurs at 1/period and at half that rate, each the larger over the windows."""
    readings = [ripple(time, vctrl, period, cycles, stop) for cycles in windows]
    full = max(reading[0] for reading in readings)
    half = max(reading[1] for reading in readings)
    return {
        "ripple_uv": full * 1e6,
        "ripple_half_uv": half * 1e6,
        "spur_dbc": spur_dbc(gain, full, 1 / period),
        "spur_half_dbc": spur_dbc(gain, half, 0.5 / period),
    }

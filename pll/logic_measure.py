"""Checks on the logic's outputs in a closed-loop run, and the plant variants that the logic bench uses."""

import copy

from pll.model import Loop, check_params

# a clear pulse must start within this many periods after the event it follows
CLEAR_REACH = 4

UNKNOWN = set("xXzZuUwW-")


def unknown_outputs(samples):
    """Names of the outputs that read unknown in any sample; a sample maps each name to its bit string."""
    if not samples:
        raise ValueError("no output samples")
    return sorted({name for sample in samples for name, bits in sample.items() if UNKNOWN & set(bits)})


def level_at(edges, time, initial=1):
    """Level of a signal just after `time`, from its (time, value) edges in order."""
    level = initial
    for moment, value in edges:
        if moment > time:
            break
        level = value
    return level


def clear_pulses(edges, initial=1):
    """(rise, fall) of every clear pulse; a pulse still open has fall None."""
    pulses = []
    rise = 0 if initial else None
    for moment, value in edges:
        if value and rise is None:
            rise = moment
        elif not value and rise is not None:
            pulses.append((rise, moment))
            rise = None
    if rise is not None:
        pulses.append((rise, None))
    return pulses


def clear_events(trace):
    """(time, name) of each lock, relock, ratio change and exit from cal mode in a per-edge trace."""
    events = []
    for before, after in zip(trace, trace[1:]):
        if not before["locked"] and after["locked"]:
            events.append((after["time"], "lock"))
        if before["locked"] and not after["locked"]:
            events.append((after["time"], "relock"))
        if before["ratio"] != after["ratio"]:
            events.append((after["time"], "ratio change"))
        if before["cal"] and not after["cal"]:
            events.append((after["time"], "cal exit"))
    return events


def clear_problems(clear_edges, cal_edges, trace, falling, period, resets=()):
    """Breaches of R5: clear must change on falling reference edges only, cal only while clear is
    held, and after every event of `clear_events` clear must be released later than the event by a
    pulse that is already high or starts within CLEAR_REACH periods.

    `falling(time)` tells whether a time is a falling reference edge. Edges are (time, value) in
    order, and the trace holds one record per rising edge with the time and the logic's outputs.
    An asynchronous reset sets clear and drops cal at once, so edges at the `resets` times are exempt.
    """
    resets = set(resets)
    problems = [f"clear changed at {time} ps, not on a falling edge"
                for time, _ in clear_edges if not falling(time) and time not in resets]
    for time, value in cal_edges:
        if time in resets:
            continue
        if not (level_at(clear_edges, time - 1) and level_at(clear_edges, time)):
            problems.append(f"cal changed to {value} at {time} ps with clear low")

    pulses = clear_pulses(clear_edges)
    for time, name in clear_events(trace):
        if not any(rise <= time + CLEAR_REACH * period and (fall is None or fall > time)
                   for rise, fall in pulses):
            problems.append(f"no clear after the {name} at {time} ps")
    return problems


def scaled_rc(params, factor):
    """R·C of every trimmed resistor at `factor` times nominal: the rc_cal replica and the loop
    resistor follow it, and the pump current falls with its bias resistor."""
    varied = copy.deepcopy(params)
    varied["rc_cal"]["delay"] = [delay * factor for delay in params["rc_cal"]["delay"]]
    varied["filter"]["resistance"] = [value * factor for value in params["filter"]["resistance"]]
    for key in ("up", "down"):
        varied["pump"][key] = [current / factor for current in params["pump"][key]]
    return check_params(varied)


def scaled_bands(params, factors):
    """Each band's row of the oscillator table times its factor (one factor a band)."""
    varied = copy.deepcopy(params)
    rows = params["oscillator"]["frequencies"]
    if len(factors) != len(rows):
        raise ValueError(f"{len(factors)} factors for {len(rows)} bands")
    varied["oscillator"]["frequencies"] = [[value * factor for value in row]
                                           for row, factor in zip(rows, factors)]
    return check_params(varied)


def midway_bands(params, target, above, below):
    """Bands moved so that at the middle tap band 0 runs `above` over `target` and band 1
    `below` under it (fractions), the other bands keeping their ratio to band 1."""
    loop = Loop(params)
    tap = float(params["filter"]["taps"][1])
    first = target * (1 + above) / loop.frequency(tap, 0)
    rest = target * (1 - below) / loop.frequency(tap, 1)
    return scaled_bands(params, [first] + [rest] * (len(params["oscillator"]["frequencies"]) - 1))


def flattened_tuning(params, factor):
    """Every band's tuning slope times `factor` about its frequency at the middle tap."""
    loop = Loop(params)
    tap = float(params["filter"]["taps"][1])
    varied = copy.deepcopy(params)
    rows = []
    for band, row in enumerate(params["oscillator"]["frequencies"]):
        middle = loop.frequency(tap, band)
        rows.append([middle + factor * (value - middle) for value in row])
    varied["oscillator"]["frequencies"] = rows
    return check_params(varied)

"""Behavioural loop stepped once per reference period, with block parameters fitted at one corner."""

import json
import math
from pathlib import Path

import numpy as np
from numba import njit

BANDS = 16
CODES = 32
TRIM_ZERO = 32
CONTROL_RANGES = {"en": 2, "preset": 2, "psel": 4, "band": 16, "icp": 32, "rtrim": 32,
                  "bleed": 2, "ratio": 5, "start": 2, "cal": 2, "clear": 2, "trim": 64}

# pending events inside a period
STEP, DOWN_SET, UP_SET, RESET = 0, 1, 2, 3
QUEUE = 16
EVENTS = 128

GAUSS_NODES = np.array([-math.sqrt(0.6), 0.0, math.sqrt(0.6)])
GAUSS_WEIGHTS = np.array([5.0 / 9.0, 8.0 / 9.0, 5.0 / 9.0])
SUBSTEP = 25e-12


class ParameterError(ValueError):
    pass


def gray(index):
    return index ^ (index >> 1)


def state_code(position, ratio):
    """Four state bits of the counter at a position of its cycle of 2·ratio codes."""
    if position < ratio:
        return gray(position)
    return 8 | gray(2 * ratio - 1 - position)


def pchip_slopes(x, y):
    """Shape-preserving end and knot slopes (Fritsch and Carlson) of a rising table."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    for index in range(1, x.size - 1):
        if delta[index - 1] * delta[index] <= 0:
            continue
        w1 = 2 * h[index] + h[index - 1]
        w2 = h[index] + 2 * h[index - 1]
        slopes[index] = (w1 + w2) / (w1 / delta[index - 1] + w2 / delta[index])
    for end, inner, d0, d1, h0, h1 in ((0, 1, delta[0], delta[min(1, delta.size - 1)], h[0],
                                        h[min(1, h.size - 1)]),
                                       (-1, -2, delta[-1], delta[max(-2, -delta.size)], h[-1],
                                        h[max(-2, -h.size)])):
        if delta.size == 1:
            slopes[end] = d0
            continue
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if slope * d0 <= 0:
            slope = 0.0
        elif d0 * d1 <= 0 and abs(slope) > abs(3 * d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


@njit(cache=True)
def _tuning(control, knots, values, slopes, floor):
    last = knots.size - 1
    if control <= knots[0]:
        value = values[0] + slopes[0] * (control - knots[0])
    elif control >= knots[last]:
        value = values[last] + slopes[last] * (control - knots[last])
    else:
        index = 0
        while knots[index + 1] < control:
            index += 1
        h = knots[index + 1] - knots[index]
        t = (control - knots[index]) / h
        value = ((2 * t ** 3 - 3 * t ** 2 + 1) * values[index]
                 + (t ** 3 - 2 * t ** 2 + t) * h * slopes[index]
                 + (-2 * t ** 3 + 3 * t ** 2) * values[index + 1]
                 + (t ** 3 - t ** 2) * h * slopes[index + 1])
    return max(value, floor)


@njit(cache=True)
def _linear(control, knots, values):
    last = knots.size - 1
    if control <= knots[0]:
        return values[0]
    if control >= knots[last]:
        return values[last]
    index = 0
    while knots[index + 1] < control:
        index += 1
    share = (control - knots[index]) / (knots[index + 1] - knots[index])
    return values[index] + share * (values[index + 1] - values[index])


@njit(cache=True)
def _grow(rate, span):
    """(exp(rate·span) - 1) / rate, which is span for a zero rate."""
    product = rate * span
    if abs(product) < 1e-9:
        return span * (1.0 + 0.5 * product)
    return math.expm1(product) / rate


@njit(cache=True)
def _propagate(modal, rates, drive, span, out):
    for index in range(modal.size):
        out[index] = math.exp(rates[index] * span) * modal[index] + _grow(rates[index], span) * drive[index]


@njit(cache=True)
def _phase_gain(modal, rates, drive, row, span, knots, values, slopes, floor, nodes, weights, scratch):
    """Oscillator cycles over `span` from the modal filter state, by three-point Gauss."""
    total = 0.0
    for index in range(nodes.size):
        moment = 0.5 * span * (1.0 + nodes[index])
        _propagate(modal, rates, drive, moment, scratch)
        control = 0.0
        for node in range(row.size):
            control += row[node] * scratch[node]
        total += weights[index] * _tuning(control, knots, values, slopes, floor)
    return 0.5 * span * total


@njit(cache=True)
def _value(modal, row):
    total = 0.0
    for index in range(modal.size):
        total += row[index] * modal[index]
    return total


@njit(cache=True)
def _pump(up, down, vin, currents, knots, up_factor, down_factor):
    current = currents[2]
    if up:
        current += currents[0] * _linear(vin, knots, up_factor)
    if down:
        current -= currents[1] * _linear(vin, knots, down_factor)
    return current


@njit(cache=True)
def _push(queue_time, queue_kind, count, moment, kind):
    queue_time[count] = moment
    queue_kind[count] = kind
    return count + 1


@njit(cache=True)
def _pop(queue_time, queue_kind, count, index):
    queue_time[index] = queue_time[count - 1]
    queue_kind[index] = queue_kind[count - 1]
    return count - 1


@njit(cache=True)
def _period(modal, state, flags, queue_time, queue_kind, rates, drive_unit, drive_fixed, control_row,
            vin_row, knots, values, slopes, floor, pump_knots, up_factor, down_factor, currents,
            timing, out_time, out_position):
    """Advance one reference period. Returns the count of counter steps written to the outputs.

    state: [oscillator cycles since the last counter step, period, counter steps begun]
    flags: [position, ratio, up, down, queue count, enabled at edge, enabled, reset pending]
    timing: [reset pulse, up delay, down delay, divider delay, cycles per counter step]
    """
    nodes = GAUSS_NODES
    weights = GAUSS_WEIGHTS
    scratch = np.zeros(modal.size)
    drive = np.zeros(modal.size)
    period = state[1]
    reset_width, up_delay, down_delay, divider_delay, per_step = timing[0], timing[1], timing[2], timing[3], timing[4]
    enabled = flags[6]
    written = 0

    # detector held in reset while disabled
    if not enabled:
        flags[2] = 0
        flags[3] = 0
        flags[7] = 0
        keep = 0
        for index in range(flags[4]):
            if queue_kind[index] == STEP:
                queue_time[keep] = queue_time[index]
                queue_kind[keep] = STEP
                keep += 1
        flags[4] = keep
    elif flags[5]:
        flags[4] = _push(queue_time, queue_kind, flags[4], up_delay, UP_SET)

    moment = 0.0
    current = _pump(flags[2], flags[3], _value(modal, vin_row), currents, pump_knots, up_factor, down_factor)
    while True:
        # next pending event
        following = period
        chosen = -1
        for index in range(flags[4]):
            if queue_time[index] < following:
                following = queue_time[index]
                chosen = index
        for index in range(modal.size):
            drive[index] = drive_unit[index] * current + drive_fixed[index]

        # integrate to it, stopping at the next counter step of the oscillator
        crossed = False
        while moment < following:
            span = min(SUBSTEP, following - moment)
            gain = _phase_gain(modal, rates, drive, control_row, span, knots, values, slopes, floor,
                               nodes, weights, scratch)
            if state[0] + gain >= per_step:
                guess = span * (per_step - state[0]) / gain
                for _ in range(4):
                    partial = _phase_gain(modal, rates, drive, control_row, guess, knots, values, slopes,
                                          floor, nodes, weights, scratch)
                    _propagate(modal, rates, drive, guess, scratch)
                    frequency = _tuning(_value(scratch, control_row), knots, values, slopes, floor)
                    guess -= (state[0] + partial - per_step) / frequency
                    guess = min(max(guess, 0.0), span)
                _propagate(modal, rates, drive, guess, scratch)
                modal[:] = scratch
                moment += guess
                state[0] = 0.0
                state[2] += 1.0
                flags[4] = _push(queue_time, queue_kind, flags[4], moment + divider_delay, STEP)
                crossed = True
                break
            _propagate(modal, rates, drive, span, scratch)
            modal[:] = scratch
            state[0] += gain
            moment += span
        if crossed:
            continue
        if chosen < 0:
            break

        # handle the event
        kind = queue_kind[chosen]
        flags[4] = _pop(queue_time, queue_kind, flags[4], chosen)
        if kind == STEP:
            ratio = flags[1]
            flags[0] = (flags[0] + 1) % (2 * ratio)
            if written < out_time.size:
                out_time[written] = moment
                out_position[written] = flags[0]
                written += 1
            if enabled and (flags[0] == 0 or flags[0] == ratio):
                flags[4] = _push(queue_time, queue_kind, flags[4], moment + down_delay, DOWN_SET)
        elif (kind == UP_SET or kind == DOWN_SET) and enabled:
            flags[2 if kind == UP_SET else 3] = 1
            if flags[2] and flags[3] and not flags[7]:
                flags[4] = _push(queue_time, queue_kind, flags[4], moment + reset_width, RESET)
                flags[7] = 1
        elif kind == RESET:
            flags[2] = 0
            flags[3] = 0
            flags[7] = 0
        current = _pump(flags[2], flags[3], _value(modal, vin_row), currents, pump_knots, up_factor,
                        down_factor)

    # carry the remaining events into the next period
    for index in range(flags[4]):
        queue_time[index] -= period
    return written


def _array(table, key, shape=None):
    try:
        value = np.asarray(table[key], dtype=float)
    except KeyError:
        raise ParameterError(f"parameter {key} is missing") from None
    except (TypeError, ValueError):
        raise ParameterError(f"parameter {key} is not numeric") from None
    if shape is not None and value.shape != shape:
        raise ParameterError(f"parameter {key} has shape {value.shape}, expected {shape}")
    if not np.all(np.isfinite(value)):
        raise ParameterError(f"parameter {key} holds a non-finite value")
    return value


def _section(params, name):
    section = params.get(name)
    if not isinstance(section, dict):
        raise ParameterError(f"parameter section {name} is missing")
    return section


def check_params(params):
    """Shapes and signs of a parameter set. A missing or garbled entry fails."""
    if not isinstance(params, dict):
        raise ParameterError("a parameter set is a mapping")
    vdd = float(_array(params, "vdd"))
    if not 0.3 < vdd < 1.2:
        raise ParameterError(f"vdd {vdd} is not a supply of this kit")
    _array(params, "reference_period")

    oscillator = _section(params, "oscillator")
    controls = _array(oscillator, "controls")
    if controls.ndim != 1 or controls.size < 5 or np.any(np.diff(controls) <= 0):
        raise ParameterError("oscillator controls must be five or more rising voltages")
    frequencies = _array(oscillator, "frequencies", (BANDS, controls.size))
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies, axis=1) <= 0):
        raise ParameterError("every band must rise with the control voltage")

    pump = _section(params, "pump")
    for key in ("up", "down", "rtrim_scale"):
        if np.any(_array(pump, key, (CODES,)) <= 0):
            raise ParameterError(f"pump {key} must be positive")
    knots = _array(pump, "controls")
    if knots.ndim != 1 or knots.size < 2 or np.any(np.diff(knots) <= 0):
        raise ParameterError("pump controls must rise")
    _array(pump, "up_factor", knots.shape)
    _array(pump, "down_factor", knots.shape)
    _array(pump, "bleed")
    _array(pump, "leakage")

    detector = _section(params, "detector")
    if float(_array(detector, "reset")) <= 0:
        raise ParameterError("the detector reset pulse must be positive")
    _array(detector, "offset")
    _array(detector, "skew")

    network = _section(params, "filter")
    if np.any(_array(network, "resistance", (CODES,)) <= 0):
        raise ParameterError("filter resistance must be positive")
    for key in ("c1", "c2", "r3", "c3", "preset_resistance"):
        if float(_array(network, key)) <= 0:
            raise ParameterError(f"filter {key} must be positive")
    _array(network, "taps", (3,))

    v2i = _section(params, "v2i")
    bands = _array(v2i, "bands")
    if bands.ndim != 1 or bands.size < 2 or bands[0] != 0 or bands[-1] != BANDS - 1 \
            or np.any(np.diff(bands) <= 0):
        raise ParameterError(f"v2i bands must rise from 0 to {BANDS - 1}")
    knots = _array(v2i, "controls")
    if knots.ndim != 1 or knots.size < 2 or np.any(np.diff(knots) <= 0):
        raise ParameterError("v2i controls must rise")
    lags = _array(v2i, "lag", (bands.size, knots.size))
    if np.any(lags <= 0) or np.any(lags >= float(params["reference_period"])):
        raise ParameterError("the v2i lag must lie between zero and one reference period")

    divider = _section(params, "divider")
    _array(divider, "delay")
    falls = divider.get("fall_step")
    if not isinstance(falls, dict) or any(str(ratio) not in falls for ratio in range(4, 9)):
        raise ParameterError("divider fall_step needs an entry for every ratio 4 to 8")

    window = _section(params, "lock_window")
    for key in ("late", "early"):
        if float(_array(window, key)) <= 0:
            raise ParameterError(f"lock window {key} must be positive")

    if np.any(_array(_section(params, "rc_cal"), "delay", (CODES,)) <= 0):
        raise ParameterError("rc_cal delays must be positive")

    monitor = _section(params, "monitor")
    for key in ("threshold", "trim_step", "offset", "cal_shift", "r1", "c1", "r2", "c2"):
        _array(monitor, key)
    if float(_array(monitor, "trim_step")) <= 0:
        raise ParameterError("monitor trim step must be positive")
    return params


def load_params(path):
    """A parameter set written by the characterisation, checked."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no parameter set") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    return check_params(params)


class ModalNetwork:
    """Exact response of a linear network with real modes to inputs held constant: node voltages
    are vectors @ modal, and each modal state decays at its rate and is driven by inputs @ u."""

    def __init__(self, rates, vectors, inverse, inputs):
        self.rates = np.asarray(rates, dtype=float)
        self.vectors = np.asarray(vectors, dtype=float)
        self.inverse = np.asarray(inverse, dtype=float)
        self.inputs = np.asarray(inputs, dtype=float)

    def modal(self, state):
        return self.inverse @ np.asarray(state, dtype=float)

    def drive(self, input_values):
        return self.inputs @ np.asarray(input_values, dtype=float)

    def advance(self, state, input_values, span):
        modal = self.modal(state)
        out = np.empty_like(modal)
        _propagate(modal, self.rates, self.drive(input_values), span, out)
        return self.vectors @ out


class LinearNetwork(ModalNetwork):
    """RC network, C dv/dt = -G v + S u.

    The modes come from the symmetric form C^-1/2 G C^-1/2, so they are always real.
    """

    def __init__(self, conductance, capacitance, sources):
        conductance = np.asarray(conductance, dtype=float)
        scale = 1.0 / np.sqrt(np.asarray(capacitance, dtype=float))
        symmetric = scale[:, None] * conductance * scale[None, :]
        rates, vectors = np.linalg.eigh(0.5 * (symmetric + symmetric.T))
        inverse = vectors.T / scale[None, :]
        inputs = inverse @ (scale[:, None] ** 2 * np.asarray(sources, dtype=float))
        super().__init__(-rates, scale[:, None] * vectors, inverse, inputs)


def lagged(network, node, time):
    """The network with a first-order lag of `time` behind `node`, appended as its last node.

    The lag only reads the node, so the modes stay those of the network plus one at -1/time,
    and the lag's own modal state is its voltage less k·modal with k_i = row_i / (1 + rate_i·time).
    """
    if not time > 0:
        raise ParameterError("a lag must have a positive time constant")
    # a lag equal to a mode of the network has no modal form, so it is moved by 0.2%
    while np.any(np.abs(1.0 + network.rates * time) < 1e-3):
        time *= 1.002
    row = network.vectors[node]
    share = row / (1.0 + network.rates * time)
    size = network.rates.size
    vectors = np.zeros((size + 1, size + 1))
    vectors[:size, :size] = network.vectors
    vectors[size, :size] = share
    vectors[size, size] = 1.0
    inverse = np.zeros((size + 1, size + 1))
    inverse[:size, :size] = network.inverse
    inverse[size, :size] = -share @ network.inverse
    inverse[size, size] = 1.0
    inputs = np.vstack([network.inputs, -share @ network.inputs])
    return ModalNetwork(np.append(network.rates, -1.0 / time), vectors, inverse, inputs)


def filter_network(network, rtrim, preset_conductance=0.0, lag=None):
    """Loop filter with nodes (vin, c1top, vctrl) and inputs (pump current, preset tap voltage).

    With a `lag` the V-to-I's lag behind vctrl is a fourth node, the control that the ring sees.
    """
    g = 1.0 / float(network["resistance"][rtrim])
    g3 = 1.0 / float(network["r3"])
    conductance = [[g + g3, -g, -g3],
                   [-g, g + preset_conductance, 0.0],
                   [-g3, 0.0, g3]]
    capacitance = [float(network["c2"]), float(network["c1"]), float(network["c3"])]
    sources = [[1.0, 0.0], [0.0, preset_conductance], [0.0, 0.0]]
    filtered = LinearNetwork(conductance, capacitance, sources)
    return filtered if lag is None else lagged(filtered, 2, lag)


def v2i_lag(section, band, control):
    """Lag of the ring's frequency behind vctrl, linear in the control and in the band between the
    bands that were run, and held beyond the end controls."""
    bands = np.asarray(section["bands"], dtype=float)
    knots = np.asarray(section["controls"], dtype=float)
    rows = [np.interp(control, knots, row) for row in np.asarray(section["lag"], dtype=float)]
    return float(np.interp(band, bands, rows))


class Loop:
    """The PLL stepped at each rising reference edge; see the model's reference manual."""

    def __init__(self, params, period=None):
        self.params = check_params(params)
        self.vdd = float(params["vdd"])
        self.period = float(period if period is not None else params["reference_period"])
        oscillator = params["oscillator"]
        self.knots = np.asarray(oscillator["controls"], dtype=float)
        self.frequencies = np.asarray(oscillator["frequencies"], dtype=float)
        self.slopes = np.array([pchip_slopes(self.knots, row) for row in self.frequencies])
        self.floor = 0.05 * float(self.frequencies.min())
        pump = params["pump"]
        self.pump_knots = np.asarray(pump["controls"], dtype=float)
        self.up_factor = np.asarray(pump["up_factor"], dtype=float)
        self.down_factor = np.asarray(pump["down_factor"], dtype=float)
        network = params["filter"]
        self.taps = np.asarray(network["taps"], dtype=float)
        self.preset_conductance = 1.0 / float(network["preset_resistance"])
        self.falls = {int(ratio): int(step) for ratio, step in params["divider"]["fall_step"].items()}
        self.divider_delay = float(params["divider"]["delay"])
        window = params["lock_window"]
        self.window_late = float(window["late"])
        self.window_early = float(window["early"])
        self.networks = {}
        monitor = params["monitor"]
        r1, c1 = float(monitor["r1"]), float(monitor["c1"])
        r2, c2 = float(monitor["r2"]), float(monitor["c2"])
        self.monitor_filter = LinearNetwork([[1 / r1 + 1 / r2, -1 / r2], [-1 / r2, 1 / r2]], [c1, c2],
                                            [[1 / r1], [0.0]])

        # analog state, the ring's lagged control as the fourth node
        self.nodes = np.zeros(4)
        self.state = np.array([0.0, self.period, 0.0])
        self.flags = np.zeros(8, dtype=np.int64)
        self.flags[1] = 8
        self.queue_time = np.zeros(QUEUE)
        self.queue_kind = np.zeros(QUEUE, dtype=np.int64)
        self.out_time = np.zeros(EVENTS)
        self.out_position = np.zeros(EVENTS, dtype=np.int64)

        # digital state
        self.band = 8
        self.previous = None
        self.fb_high = False
        self.last_fb_rise = -math.inf
        self.unsampled_rises = []
        self.fb_ok = 0
        self.start_time = None
        self.toggles = [0, 0]
        self.average = np.zeros(2)

    def frequency(self, control, band):
        return _tuning(float(control), self.knots, self.frequencies[band], self.slopes[band], self.floor)

    def gain(self, control, band, span=1e-3):
        """K_VCO (Hz/V) of a band at a control voltage, on the curve that the model reads."""
        return (self.frequency(control + span, band) - self.frequency(control - span, band)) / (2 * span)

    def control_for(self, target, band):
        """Control voltage at which a band runs at `target`, by bisection on the model's curve."""
        low, high = -0.2, self.vdd + 0.2
        if not self.frequency(low, band) <= target <= self.frequency(high, band):
            raise ParameterError(f"band {band} does not reach {target / 1e9:.3f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle, band) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def pump_currents(self, icp, rtrim):
        pump = self.params["pump"]
        scale = float(pump["rtrim_scale"][rtrim])
        return float(pump["up"][icp]) * scale, float(pump["down"][icp]) * scale

    def start_at(self, control, band, ratio_code, fb_delay):
        """Every filter node at `control` and the counter placed so that a feedback rise comes
        `fb_delay` after the next reference edge, the oscillator running at that control voltage.
        The detector starts reset. This is the transistor loop's initial condition."""
        ratio = 4 + ratio_code
        self.nodes[:] = control
        self.band = band
        frequency = self.frequency(control, band)
        crossing = fb_delay - self.divider_delay
        self.flags[1] = ratio
        self.flags[2:5] = 0
        self.flags[7] = 0
        if crossing >= 0:
            later = math.floor(crossing * frequency / 2.0)
            self.state[0] = 2.0 - (crossing - 2.0 * later / frequency) * frequency
            self.flags[0] = (-(later + 1)) % (2 * ratio)
        else:
            self.state[0] = -crossing * frequency
            self.flags[0] = 2 * ratio - 1
            self.queue_time[0] = fb_delay
            self.queue_kind[0] = STEP
            self.flags[4] = 1
        self.fb_high = (self.flags[0] % ratio) < self.falls[ratio]
        self.last_fb_rise = fb_delay - 2 * ratio / frequency
        self.unsampled_rises = []

    def lag(self, control, band):
        """The V-to-I's lag (s) at a control voltage and band."""
        return v2i_lag(self.params["v2i"], band, control)

    def _network(self, rtrim, preset, lag):
        # the lag follows the control, so networks are kept for every 0.1 ps of it
        key = (rtrim, preset, max(round(lag * 1e13), 1))
        if key not in self.networks:
            self.networks[key] = filter_network(self.params["filter"], rtrim,
                                                self.preset_conductance if preset else 0.0, key[2] * 1e-13)
        return self.networks[key]

    def _controls(self, controls):
        values = {}
        for key, size in CONTROL_RANGES.items():
            if key not in controls:
                raise KeyError(f"control {key} is missing")
            value = int(controls[key])
            if not 0 <= value < size:
                raise ValueError(f"control {key} = {value} is out of range")
            values[key] = value
        return values

    def step(self, controls):
        """Advance one reference period from a rising edge; see the reference manual for the keys."""
        controls = self._controls(controls)
        previous = self.previous or controls
        self.band = controls["band"]
        period = self.period
        self.state[1] = period
        self.state[2] = 0.0

        # a new ratio enters its cycle at the same code, else at position 0
        ratio = 4 + controls["ratio"]
        if ratio != self.flags[1]:
            code = state_code(int(self.flags[0]), int(self.flags[1]))
            cycle = [state_code(position, ratio) for position in range(2 * ratio)]
            self.flags[0] = cycle.index(code) if code in cycle else 0
            self.flags[1] = ratio
        fall = self.falls[ratio]

        control = float(self.nodes[2])
        f_out = self.frequency(self.nodes[3], self.band)
        self.flags[5] = previous["en"]
        self.flags[6] = controls["en"]

        # analog period
        network = self._network(controls["rtrim"], controls["preset"], self.lag(control, self.band))
        up, down = self.pump_currents(controls["icp"], controls["rtrim"])
        pump = self.params["pump"]
        fixed = float(pump["leakage"]) - controls["bleed"] * float(pump["bleed"]) * down
        tap = float(self.taps[min(controls["psel"], 2)]) if controls["preset"] else 0.0
        detector = self.params["detector"]
        # the loop's edges move the balance point by the input skew, as an offset of the widths
        offset = float(detector["offset"]) - float(detector["skew"])
        timing = np.array([float(detector["reset"]), max(-offset, 0.0), max(offset, 0.0),
                           self.divider_delay, 2.0])
        modal = network.modal(self.nodes)
        phase_before = self.state[0]
        count = _period(modal, self.state, self.flags, self.queue_time, self.queue_kind, network.rates,
                        network.inputs[:, 0].copy(), network.inputs[:, 1] * tap,
                        network.vectors[3].copy(), network.vectors[0].copy(), self.knots,
                        self.frequencies[self.band], self.slopes[self.band], self.floor,
                        self.pump_knots, self.up_factor, self.down_factor,
                        np.array([up, down, fixed]), timing, self.out_time, self.out_position)
        if count >= EVENTS:
            raise RuntimeError("more counter steps in one period than the model records")
        self.nodes = network.vectors @ modal
        cycles = 2.0 * self.state[2] + self.state[0] - phase_before

        # counter state and feedback edges
        states, rises, falls = [], [], []
        level_at_window = None
        for time, position in zip(self.out_time[:count], self.out_position[:count]):
            position = int(position)
            if level_at_window is None and time > self.window_late:
                level_at_window = self.fb_high
            states.append((float(time), state_code(position, ratio)))
            if position % ratio == 0:
                self.fb_high = True
                rises.append(float(time))
            elif position % ratio == fall:
                self.fb_high = False
                falls.append(float(time))
        if level_at_window is None:
            level_at_window = self.fb_high

        # phase error of the edge pair
        nearest = min([self.last_fb_rise] + rises, key=abs)
        compared = previous["en"] and controls["en"] and abs(nearest) < period / 2
        error = nearest if compared else math.nan

        # lock window, read half a period after the edge: each clock, delayed, samples the other
        ref_ok = int(level_at_window)
        later = []
        for rise in self.unsampled_rises + rises:
            moment = rise + self.window_early
            if moment < period / 2:
                self.fb_ok = int(moment % period < period / 2)
            else:
                later.append(rise - period)
        self.unsampled_rises = later

        flag = self._monitor(controls, previous, rises, period)
        done, done_rise = self._rc_cal(controls, previous, period)

        self.last_fb_rise = (rises[-1] if rises else self.last_fb_rise) - period
        self.previous = controls
        return {
            "fb_rise": rises,
            "fb_fall": falls,
            "state": states,
            "ref_ok": ref_ok,
            "fb_ok": self.fb_ok,
            "flag": flag,
            "done": done,
            "done_rise": done_rise,
            "error": error,
            "vctrl": control,
            "f_out": f_out,
            "cycles": cycles,
        }

    def _monitor(self, controls, previous, rises, period):
        monitor = self.params["monitor"]
        if controls["clear"] or controls["cal"]:
            self.toggles = [0, 0]
            high = 0.0
        else:
            # clear is released on a falling edge, so a feedback edge in that last half period counts
            if previous["clear"] or previous["cal"]:
                self.toggles = [0, int(-period / 2 < self.last_fb_rise < 0)]
            edges = rises
            self.toggles[0] ^= 1
            high, moment = 0.0, 0.0
            for edge in edges:
                if self.toggles[0] ^ self.toggles[1]:
                    high += edge - moment
                moment = edge
                self.toggles[1] ^= 1
            if self.toggles[0] ^ self.toggles[1]:
                high += period - moment
        mean = self.vdd * high / period
        self.average = self.monitor_filter.advance(self.average, [mean], period)
        threshold = 0.0 if controls["cal"] else float(monitor["threshold"])
        code = controls["trim"] - TRIM_ZERO + (float(monitor["cal_shift"]) if controls["cal"] else 0.0)
        shift = code * float(monitor["trim_step"]) - float(monitor["offset"])
        return int(self.average[1] + shift > threshold)

    def _rc_cal(self, controls, previous, period):
        if not controls["start"]:
            self.start_time = None
            return 0, None
        if self.start_time is None or not previous["start"]:
            self.start_time = 0.0
        done_at = self.start_time + float(self.params["rc_cal"]["delay"][controls["rtrim"]])
        self.start_time -= period
        if done_at >= period:
            return 0, None
        return 1, (done_at if done_at >= 0 else None)

"""Phase noise and jitter estimate of the loop at 4.0 GHz, from the ring's impulse sensitivity
function and the noise of each block at its operating point."""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pll import block_runs, characterise, deck, divider_measure, divider_run, loop_gain, measure, spice
from pll import netlist as netlist_text
from pll.measure import MeasurementError
from pll.model import Loop

CARRIER = 4.0e9
RATIO_CODE = 4
BAND = (100e3, 125e6)
GRID = np.geomspace(BAND[0], BAND[1], 801)
ALIASES = 64

# ring transient
STEP = 1.25e-12
SETTLE_CYCLES = 10
PERIOD_CYCLES = 6
KICKS = 32
KICK_SPACING = 6
KICK_SETTLE = 3
KICK_CHARGE = 1e-15
KICK_FLAT = 1.5e-12
KICK_EDGE = 0.5e-12
# consecutive kicks land a golden section of a cycle apart, which spreads any number of them
# evenly over the cycle even as the kicks themselves move the phase
KICK_STRIDE = (math.sqrt(5) - 1) / 2
STEP_CURRENT = 10e-6
STEP_SETTLE = 8
STEP_CYCLES = 8
PAIRS = (("p0", "p4"), ("p1", "p5"), ("p2", "p6"), ("p3", "p7"))
RING_NODES = 8
HARMONICS = 8
MAX_FIT_SPREAD = 0.1
CYCLE_POINTS = 256

# frozen bias points
SNAPSHOTS = 16
RING_POINTS = "dec 1 1meg 100meg"
SPECTRUM_POINTS = "dec 10 1k 100g"
EDGE_POINTS = "dec 5 10k 1g"
CAPACITANCE_FREQUENCY = 1e9
# .noise fails under KLU, so every noise deck names the solver
NOISE_OPTIONS = ".options sparse rshunt=1e12"

# detector edge
EDGE_ENABLE = 50e-12
EDGE_START = 0.3e-9
EDGE_RISE = 25e-12
EDGE_SOURCE = 200.0
EDGE_STOP = 0.6e-9
EDGE_STEP = 0.5e-12
EDGE_FROM = 0.9
EDGE_AT = 0.5
FLOPS = {"reference_input": ("xref", "nqup", "qup"), "pfd": ("xfb", "nqdn", "qdn")}
FLOP_NODES = ("node", "pre", "pen")

# dividers and output buffer
PATH_STEP = 1.25e-12
PATH_RING_START = 0.5e-9
PATH_SPARE_CLOCKS = 2
PATH_START = 0.1
PATH_LEVEL = 0.5
PATH_MAX_STAGE = 150e-12
PATH_PERIOD_TOLERANCE = 0.02
BUFFER_PATH = ("xvco.xbuf.first0", "xvco.xbuf.second0", "xvco.xbuf.predrive", "out")
DIVIDER_PATH = ("xdivider.xdiv2.pre", "xdivider.xdiv2.vd2", "xdivider.half", "xdivider.xcount.ckb",
                "xdivider.xcount.slave3", "xdivider.xcount.select3", "xdivider.xcount.fbb", "fb")
# stages that time only one edge of the next node: div2's precharged node only the rise of vd2,
# whose fall the clock makes directly, and the counter's clock inverter only the rise of slave3
LAUNCHES = {"xdivider.xdiv2.pre": "rise", "xdivider.xcount.ckb": "rise"}
# fbb is a pass-gate output, so the inverters behind the gates are left free while it is held
# and their noise reaches it
PASSED = {"xdivider.xcount.fbb": ("xdivider.xcount.lag", "xdivider.xcount.lagb")}
PATH_PORTS = ("vctrl", "out", "fb", "state0", "state1", "state2", "state3")

WORKERS = 2

# lines of the low-jitter budget and the sources each one holds
BUDGET_LINES = {
    "v2i": ("v2i",),
    "ring": ("ring",),
    "filter": ("loop_resistor", "third_pole_resistor"),
    "pump": ("pump", "reference_input", "pfd"),
    "dividers": ("dividers", "buffer"),
}


# loop transfers and integration

def reference_transfer(gain, frequency, period):
    """Output time error over the time error of a source sampled at the detector, L(s) / (1 + L(z))."""
    frequency = np.asarray(frequency, dtype=float)
    return gain.continuous(2j * np.pi * frequency) / (1 + gain.sampled(frequency, period))


def reference_phase_noise(gain, frequency, period, time_density, carrier=CARRIER):
    """L(f) at the output of a time error of single-sided density `time_density` (s²/Hz) at the
    detector, which the loop passes with the gain N up to its bandwidth."""
    transfer = np.abs(reference_transfer(gain, frequency, period)) ** 2
    return 0.5 * (2 * np.pi * carrier) ** 2 * transfer * np.asarray(time_density, dtype=float)


def modulation_phase_noise(gain, frequency, density):
    """Free-running L(f) of a frequency modulation, gain in Hz per unit and a one-sided density
    in units squared per Hz."""
    return 0.5 * (gain / np.asarray(frequency, dtype=float)) ** 2 * np.asarray(density, dtype=float)


def oscillator_phase_noise(gain, frequency, period, open_loop, aliases=ALIASES):
    """L(f) at the output of a source at the oscillator whose free-running L(f) is `open_loop`.

    The loop takes it away up to its bandwidth. Because the detector samples the output phase, the
    source's noise at f ± k/T is folded back through the loop as well.
    """
    frequency = np.asarray(frequency, dtype=float)
    passed = reference_transfer(gain, frequency, period)
    result = np.abs(1 - passed) ** 2 * open_loop(frequency)
    folded = np.zeros_like(frequency)
    for k in range(1, aliases + 1):
        folded += open_loop(np.abs(frequency + k / period)) + open_loop(np.abs(frequency - k / period))
    return result + np.abs(passed) ** 2 * folded


def integrated_jitter(frequency, phase_noise, carrier=CARRIER, band=BAND):
    """rms jitter (s) of a single-sideband phase noise L(f) (1/Hz) integrated over the band."""
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_noise.shape or frequency.size < 2:
        raise MeasurementError("phase noise needs two equal 1-D arrays")
    if not (np.all(np.isfinite(phase_noise)) and np.all(phase_noise >= 0)):
        raise MeasurementError("phase noise holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > band[0] * (1 + 1e-9) or \
            frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasurementError("phase noise does not cover the band in rising frequency")
    grid = np.geomspace(band[0], band[1], 4001)
    values = np.interp(np.log(grid), np.log(frequency), phase_noise)
    return math.sqrt(2 * np.trapezoid(values, grid)) / (2 * math.pi * carrier)


# impulse sensitivity function

def kick_shifts(time, pairs, kicks, period, settle, start, stop):
    """Phase shift (rad) and cycle phase (rad) of each charge kick, read from the zero crossings.

    Every rising and falling crossing of each differential pair between `start` and `stop` is
    fitted at once as n·T plus an offset for each kind of crossing plus one step at every kick.
    Crossings less than `settle` periods after a kick are left out, because the kick's change of
    swing takes that long to die away. The phase is counted from the rising crossing of the first
    pair, and a shift is positive when the kick advances the oscillator.
    """
    time = np.asarray(time, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0) or kicks[0] <= start or kicks[-1] >= stop:
        raise MeasurementError("kicks must rise and lie between the start and the stop")
    rows = []
    for pair, waveform in enumerate(pairs):
        for kind, edge in enumerate(("rise", "fall")):
            edges = measure.crossings(time, waveform, 0.0, edge)
            edges = edges[(edges >= start) & (edges <= stop)]
            if edges.size < 2:
                raise MeasurementError(f"pair {pair} has fewer than two {edge} crossings")
            gaps = np.diff(edges) / period
            if np.any(gaps < 0.5) or np.any(gaps > 1.5):
                raise MeasurementError(f"pair {pair} skips or doubles a {edge} crossing")
            rows += [(edge_time, 2 * pair + kind, cycle) for cycle, edge_time in enumerate(edges)]
    edges, kinds, cycles = (np.array(column) for column in zip(*rows))
    kinds = kinds.astype(int)

    quiet = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        quiet &= ~((edges > kick - 2 * KICK_EDGE - KICK_FLAT) & (edges < kick + settle * period))
    before = np.searchsorted(kicks, edges[quiet])
    counts = np.bincount(before, minlength=kicks.size + 1)
    if np.any(counts < 2):
        raise MeasurementError("a stretch between two kicks holds fewer than two clean crossings")

    kind_count = 2 * len(pairs)
    matrix = np.zeros((np.count_nonzero(quiet), 1 + kind_count + kicks.size))
    matrix[:, 0] = cycles[quiet]
    matrix[np.arange(matrix.shape[0]), 1 + kinds[quiet]] = 1.0
    matrix[:, 1 + kind_count:] = before[:, None] > np.arange(kicks.size)[None, :]
    solution, *_ = np.linalg.lstsq(matrix, edges[quiet], rcond=None)
    residual = edges[quiet] - matrix @ solution
    fitted_period, steps = solution[0], solution[1 + kind_count:]

    origin = solution[1] + np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    phases = 2 * np.pi * np.mod((kicks - origin) / fitted_period, 1.0)
    return {"period": float(fitted_period), "phases": phases, "shifts": -2 * np.pi * steps / fitted_period,
            "residual": float(np.sqrt(np.mean(residual ** 2)))}


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients (mean, then cosine and sine of each harmonic) of a periodic function of phase."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or values.size < 2 * harmonics + 3:
        raise MeasurementError(f"a fit to {harmonics} harmonics needs {2 * harmonics + 3} points or more")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample of the function is not finite")
    coefficients, *_ = np.linalg.lstsq(fourier_columns(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_columns(phases, harmonics):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.stack(columns, axis=-1)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_columns(phases, harmonics) @ np.asarray(coefficients, dtype=float)


def periodic(phases, values, points):
    """Samples taken at `phases` over one cycle, interpolated linearly at `points`."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.interp(points, phases, values, period=2 * np.pi)


def cycle_grid(points=CYCLE_POINTS):
    return 2 * np.pi * np.arange(points) / points


def ring_phase_noise(frequency, isf, phases, white, flicker, nodes=RING_NODES):
    """Free-running L(f) of the ring from its noise at points of the cycle.

    `isf` gives the phase shift per charge (rad/C) at a phase, `white` the white noise current
    density (A²/Hz) into the kicked node at `phases`, and `flicker` the flicker coefficient
    K (A², density K/f) of each device at those phases. White noise is taken afresh at each
    instant, so it adds as the mean of isf² times its density. A device's flicker noise is one slow
    process whose size follows the bias, so it enters through the mean of isf times its amplitude,
    the effective Γ_dc, and devices add in power. Every node of the ring carries the same noise
    shifted in phase, hence the factor `nodes`.
    """
    grid = cycle_grid()
    sensitivity = isf(grid)
    white_term = np.mean(sensitivity ** 2 * periodic(phases, white, grid))
    flicker_term = sum(np.mean(sensitivity * periodic(phases, np.sqrt(values), grid)) ** 2
                       for values in flicker.values())
    frequency = np.asarray(frequency, dtype=float)
    return nodes * (white_term + flicker_term / frequency) / (2 * (2 * np.pi * frequency) ** 2)


# noise densities

def read_noise(path, columns):
    """Columns of a wrdata table of noise densities (V/√Hz or A/√Hz) with its frequency. A missing
    file, column or value, or a garbled line, fails."""
    path = Path(path)
    try:
        table = spice.read_table(path)
    except (spice.SimulationError, ValueError) as error:
        raise MeasurementError(f"{path.name}: no readable noise table ({error})") from None
    if "frequency" not in table:
        raise MeasurementError(f"{path.name}: no frequency column")
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path.name}: frequencies do not rise from above zero")
    result = {"frequency": frequency}
    for column in columns:
        if column not in table:
            raise MeasurementError(f"{path.name}: no column {column}")
        values = table[column]
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasurementError(f"{path.name}: {column} holds a negative or non-finite density")
        result[column] = values
    return result


def on_grid(frequency, density, grid):
    """A density squared (per Hz), interpolated in log-log at `grid` and held flat beyond its ends."""
    power = np.maximum(np.asarray(density, dtype=float) ** 2, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))


def white_and_flicker(frequency, power):
    """White level W and flicker coefficient K of a spectrum W + K/f, fitted in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.size < 2 or np.any(power <= 0):
        raise MeasurementError("a white and flicker fit needs two positive points or more")
    matrix = np.stack([1 / power, 1 / (frequency * power)], axis=1)
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    if white < 0 or flicker < 0:
        raise MeasurementError("the spectrum is not white plus flicker noise")
    return float(white), float(flicker)


def gated_density(frequency, spectrum, duty, period):
    """Single-sided density of a stationary current noise passed only during a pulse of `duty` of
    each period: Σ_k |c_k|² S(|f − k/T|), with c_k = duty·sinc(k·duty) of the rectangular pulse."""
    frequency = np.asarray(frequency, dtype=float)
    if not 0 < duty < 1:
        raise MeasurementError("the on-time must be a share of the period between 0 and 1")
    harmonics = int(math.ceil(40 / duty))
    orders = np.arange(-harmonics, harmonics + 1)
    weights = (duty * np.sinc(orders * duty)) ** 2
    result = np.zeros_like(frequency)
    for order, weight in zip(orders, weights):
        result += weight * spectrum(np.abs(frequency - order / period))
    return result


def network_transimpedance(network, frequency, into, out_of):
    """Voltage at vctrl per current pushed into node `into` and drawn from node `out_of` of the
    loop filter (nodes vin, c1top, vctrl), the pump's output open."""
    conductance = np.array([[network["g"] + network["g3"], -network["g"], -network["g3"]],
                            [-network["g"], network["g"], 0.0],
                            [-network["g3"], 0.0, network["g3"]]])
    capacitance = np.diag([network["c2"], network["c1"], network["c3"]])
    injection = np.zeros(3)
    injection[into], injection[out_of] = 1.0, -1.0
    frequency = np.asarray(frequency, dtype=float)
    matrices = conductance + 2j * np.pi * frequency[..., None, None] * capacitance
    return np.linalg.solve(matrices, np.broadcast_to(injection, frequency.shape + (3,))[..., None])[..., 2, 0]


# decks

def band_sources(band):
    return "\n".join(f"Vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(4))


def code_sources(prefix, code, width):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(width))


def oscillator_deck(context, band, control, name, stop, sources=""):
    """V-to-I, ring, band bank and buffer loaded as in the characterisation, run at 200 steps a cycle."""
    body, state = block_runs.oscillator_netlist(f"{control:.6f}", block_runs.has_cell(context["netlist"], "div2"))
    start = " ".join(f"v({node})={{{level}}}" for node, level in block_runs.RING_START.items())
    vectors = " ".join(f"v({node})" for pair in PAIRS for node in pair) + " v(iring)"
    text = f"""ring at band {band} and {control:.4f} V, {name}
Vdd vdd 0 {{vdd}}
{band_sources(band)}

{body}{sources}
.ic {start}
{state}
.option method=trap trtol=1 rshunt=1e9
.control
save {vectors}
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {name}.txt {vectors}
echo bench done
.endc
.end
"""
    return deck.assemble(text, context["header"], context["netlist"])


def kick_source(kicks, charge):
    """Current pulses into p0 centred on the kick times, each carrying `charge`."""
    height = charge / (KICK_FLAT + KICK_EDGE)
    points = ["0 0"]
    for kick in kicks:
        half = 0.5 * KICK_FLAT
        points.append(f"{kick - half - KICK_EDGE:.6e} 0 {kick - half:.6e} {height:.6g} "
                      f"{kick + half:.6e} {height:.6g} {kick + half + KICK_EDGE:.6e} 0")
    return "Ikick 0 p0 pwl(" + " ".join(points) + ")\n"


def ring_run(context, folder, band, control, name, stop, sources=""):
    _, cpu = spice.run(oscillator_deck(context, band, control, name, stop, sources), folder, name)
    return spice.read_table(Path(folder) / f"{name}.txt"), cpu


def differential(table, pair):
    return table[f"v({pair[0]})"] - table[f"v({pair[1]})"]


def settled_period(table, start, cycles=PERIOD_CYCLES):
    """Period over the last `cycles` periods and the last rising crossing of p0 - p4."""
    rises = measure.crossings(table["time"], differential(table, PAIRS[0]), 0.0, "rise")
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasurementError(f"the ring gave {rises.size} rising crossings after {start:.3g} s")
    lengths = np.diff(rises[-(cycles + 1):])
    if lengths.max() - lengths.min() > 1e-3 * lengths.mean():
        raise MeasurementError("the ring's period has not settled")
    return float(lengths.mean()), float(rises[-1])


def ring_nodes():
    return [node for pair in PAIRS for node in pair] + ["iring"]


def snapshots(table, start, period, count=SNAPSHOTS):
    """Node voltages at `count` equally spaced points of the cycle that begins at `start`."""
    times = start + period * np.arange(count) / count
    return [{node: float(np.interp(moment, table["time"], table[f"v({node})"])) for node in ring_nodes()}
            for moment in times]


def ring_devices(netlist):
    """Flattened names of the transistors inside the ring, as .noise names them."""
    names = []
    for line in characterise.subcircuit(netlist, "ring").splitlines()[1:]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            inner = characterise.subcircuit(netlist, words[-1])
            for device in inner.splitlines()[1:]:
                if device.strip().lower().startswith("n"):
                    names.append(f"n.xring.{words[0].lower()}.{device.split()[0].lower()}")
    if not names:
        raise MeasurementError("no transistor found in the ring")
    return names


def flicker_column(device):
    return f"onoise_{device}_1overf"


def ring_noise_deck(context, band, points, devices):
    """The ring and band bank held at each point of the cycle, with the noise current into p0."""
    holds = "\n".join(f"Vhold_{node} {node} 0 dc {points[0][node]:.6f}" + (" ac 1" if node == "p0" else "")
                      for node in ring_nodes())
    wires = "".join(f"Cwire_{node} {node} 0 {{wire_block*cap_scale*ring_wire_factor}}\n"
                    for node in ring_nodes())
    columns = " ".join(["onoise_spectrum"] + [flicker_column(device) for device in devices])
    steps = []
    for index, point in enumerate(points):
        steps += [f"alter Vhold_{node} dc = {point[node]:.6f}" for node in ring_nodes()]
        # a summary every point makes .noise keep each device's share
        steps += [f"noise v(sense) Vhold_p0 {RING_POINTS} 1", "setplot noise1",
                  f"wrdata ring_noise_{index}.txt {columns}", "destroy all",
                  f"ac lin 1 {CAPACITANCE_FREQUENCY:.4g} {CAPACITANCE_FREQUENCY:.4g}",
                  f"let cnode{index} = -imag(i(Vhold_p0)) / (2 * pi * {CAPACITANCE_FREQUENCY:.4g})",
                  f"print cnode{index}", "destroy all"]
    text = f"""ring frozen at {len(points)} points of its cycle, noise current into p0
Vdd vdd 0 {{vdd}}
{band_sources(band)}
{holds}
Hsense sense 0 Vhold_p0 1
xring iring p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
xbank p0 p1 p2 p3 p4 p5 p6 p7 band0 band1 band2 band3 vdd 0 bandbank
{wires}{NOISE_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
{chr(10).join(steps)}
echo bench done
.endc
.end
"""
    return deck.assemble(text, context["header"], context["netlist"])


def ring_noise(context, folder, band, points, devices):
    """White density and each device's flicker coefficient into p0 at every point, and the node's
    capacitance there."""
    log, cpu = spice.run(ring_noise_deck(context, band, points, devices), folder, "ring_noise")
    capacitance = measure.read_figures(log, [f"cnode{index}" for index in range(len(points))])
    white, flicker = [], {device: [] for device in devices}
    for index in range(len(points)):
        columns = [flicker_column(device) for device in devices]
        table = read_noise(Path(folder) / f"ring_noise_{index}.txt", ["onoise_spectrum"] + columns)
        frequency = table["frequency"]
        slow = {device: table[flicker_column(device)] ** 2 * frequency for device in devices}
        rest = table["onoise_spectrum"] ** 2 - sum(value / frequency for value in slow.values())
        white.append(float(np.mean(np.maximum(rest, 0.0))))
        for device in devices:
            flicker[device].append(float(np.mean(slow[device])))
    flicker = {device: np.array(values) for device, values in flicker.items() if max(values) > 0}
    return {"white": np.array(white), "flicker": flicker,
            "capacitance": np.array([capacitance[f"cnode{index}"] for index in range(len(points))]),
            "cpu": cpu}


def spectrum_deck(title, circuit, source, sense, name, points=SPECTRUM_POINTS):
    return f"""{title}
Vdd vdd 0 {{vdd}}
{circuit}
Hsense sense 0 {sense} 1
{NOISE_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let held_current = -i({sense})
print held_current
noise v(sense) {source} {points}
setplot noise1
wrdata {name}.txt onoise_spectrum
echo bench done
.endc
.end
"""


def spectrum(context, folder, name, text):
    """Noise current density into a held node, and the DC current that the circuit drives into it."""
    log, cpu = spice.run(deck.assemble(text, context["header"], context["netlist"]), folder, name)
    table = read_noise(Path(folder) / f"{name}.txt", ["onoise_spectrum"])
    held = measure.read_figures(log, ["held_current"])["held_current"]
    return table["frequency"], table["onoise_spectrum"], held, cpu


def v2i_spectrum(context, folder, control, supply_node):
    circuit = f"""Vcontrol vctrl 0 dc {control:.6f}
Vhold iring 0 dc {supply_node:.6f} ac 1
xv2i vctrl iring vdd 0 v2i"""
    text = spectrum_deck(f"v2i output noise at {control:.4f} V", circuit, "Vhold", "Vhold", "v2i_noise")
    return spectrum(context, folder, "v2i_noise", text)


def pump_spectrum(context, folder, control, icp, rtrim):
    """Pump output noise with both switches on, as during the reset pulse in lock."""
    circuit = f"""Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 {{vdd}}
Vdnb dnb 0 0
Vbleed bleed 0 0
{code_sources("icp", icp, 5)}
{code_sources("rtrim", rtrim, 5)}
Vhold vin 0 dc {control:.6f} ac 1
Cwire_vin vin 0 {{wire_block*cap_scale}}
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed vin vdd 0 cp"""
    text = spectrum_deck("pump output noise with both switches on", circuit, "Vhold", "Vhold", "pump_noise")
    return spectrum(context, folder, "pump_noise", text)


def filter_noise(context, folder, control, rtrim):
    """Noise current of the trimmed R and of R3, each read with every filter node held."""
    results = {}
    cpu = 0.0
    for name, sense in (("loop_resistor", "Vc1top"), ("third_pole_resistor", "Vvctrl")):
        circuit = f"""{code_sources("rtrim", rtrim, 5)}
Vpreset preset 0 0
Vpsel0 psel0 0 {{vdd}}
Vpsel1 psel1 0 0
Vvin vin 0 dc {control:.6f} ac 1
Vc1top xlpf.c1top 0 dc {control:.6f}
Vvctrl vctrl 0 dc {control:.6f}
xlpf vin vctrl rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 preset psel0 psel1 vdd 0 lpf"""
        text = spectrum_deck(f"{name.replace('_', ' ')} noise at rtrim {rtrim}", circuit, "Vvin", sense,
                             f"{name}_noise")
        frequency, density, _, used = spectrum(context, folder, f"{name}_noise", text)
        results[name] = (frequency, density)
        cpu += used
    return results, cpu


EDGE_VECTORS = ["ref", "fb", "xpfd.rst", "xpfd.enb"] + [
    name for flop, nq, q in FLOPS.values() for name in [f"xpfd.{nq}", f"xpfd.{q}"] +
    [f"xpfd.{flop}.{node}" for node in FLOP_NODES]]


def detector_circuit(control, icp, rtrim, inputs, enable="{vdd}"):
    pump = f"""{code_sources("icp", icp, 5)}
{code_sources("rtrim", rtrim, 5)}
Vbleed bleed 0 0
Vvin vin 0 dc {control:.6f}
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 bleed vin vdd 0 cp"""
    wires = "\n".join(f"Cwire_{net} {net} 0 {{wire_block*cap_scale}}" for net in ("up", "upb", "dn", "dnb",
                                                                                  "ref", "fb"))
    return f"""Ven en 0 {enable}
{inputs}
xpfd ref fb en up upb dn dnb vdd 0 pfd
{pump}
{wires}"""


def detector_edge(context, folder, control, icp, rtrim):
    """Both detector inputs rising together, as in lock, through the loop bench's source.

    The detector starts disabled, because its operating point with the flip-flops free can settle
    one of them half set."""
    enable = f"pwl(0 0 {EDGE_ENABLE:.4g} 0 {EDGE_ENABLE + EDGE_RISE:.4g} {{vdd}})"
    ramp = f"pwl(0 0 {EDGE_START:.4g} 0 {EDGE_START + EDGE_RISE:.4g} {{vdd}})"
    inputs = f"""Vrefsrc refsrc 0 {ramp}
Rrefsrc refsrc ref {EDGE_SOURCE:g}
Vfbsrc fbsrc 0 {ramp}
Rfbsrc fbsrc fb {EDGE_SOURCE:g}"""
    vectors = " ".join(f"v({name})" for name in EDGE_VECTORS)
    text = f"""detector inputs at a locked edge
Vdd vdd 0 {{vdd}}
{detector_circuit(control, icp, rtrim, inputs, enable)}
.option method=trap rshunt=1e10
.control
save {vectors}
tran {EDGE_STEP:.4g} {EDGE_STOP:.4g} 0 {EDGE_STEP:.4g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata detector_edge.txt {vectors}
echo bench done
.endc
.end
"""
    _, cpu = spice.run(deck.assemble(text, context["header"], context["netlist"]), folder, "detector_edge")
    return spice.read_table(Path(folder) / "detector_edge.txt"), cpu


def edge_window(time, value, vdd):
    """Time the switching node takes from EDGE_FROM to EDGE_AT of vdd on its first fall, and the
    moment it crosses EDGE_AT."""
    start = measure.crossings(time, value, EDGE_FROM * vdd, "fall")
    crossing = measure.crossings(time, value, EDGE_AT * vdd, "fall")
    if start.size == 0 or crossing.size == 0 or crossing[0] <= start[0]:
        raise MeasurementError("the detector's switching node does not fall through its window")
    return float(crossing[0] - start[0]), float(crossing[0])


def flop_noise(context, folder, name, control, icp, rtrim, table, vdd):
    """Edge jitter of one detector flip-flop: the noise current into its switching node, held where
    it crosses half the supply, over the current that moves the node there.

    A charge q put on the node while it falls shifts its crossing by q/I, so white noise of density W
    over the window τ gives a variance W·τ/(2·I²) per edge and flicker noise K/f a time error
    (τ/I)²·K/f.
    """
    flop, nq, _ = FLOPS[name]
    window, moment = edge_window(table["time"], table[f"v(xpfd.{nq})"], vdd)
    levels = {vector: float(np.interp(moment, table["time"], table[f"v({vector})"])) for vector in EDGE_VECTORS}
    holds = [f"Vhold_{index} {vector} 0 dc {levels[vector]:.6f}" + (" ac 1" if vector == f"xpfd.{nq}" else "")
             for index, vector in enumerate(EDGE_VECTORS)]
    sense = f"Vhold_{EDGE_VECTORS.index(f'xpfd.{nq}')}"
    inputs = "\n".join(holds)
    text = spectrum_deck(f"detector {name.replace('_', ' ')} flip-flop held at its crossing",
                         detector_circuit(control, icp, rtrim, inputs), sense, sense, f"{name}_noise", EDGE_POINTS)
    frequency, density, current, cpu = spectrum(context, folder, f"{name}_noise", text)
    white, flicker = white_and_flicker(frequency, density ** 2)
    if abs(current) <= 0:
        raise MeasurementError(f"no current moves the {name} switching node")
    return {"window": window, "current": abs(current), "white": white, "flicker": flicker, "cpu": cpu}


def edge_time_density(edge, frequency, period):
    """Single-sided density (s²/Hz) of an edge's time error sampled once a period."""
    frequency = np.asarray(frequency, dtype=float)
    variance = edge["white"] * edge["window"] / (2 * edge["current"] ** 2)
    return 2 * variance * period + (edge["window"] / edge["current"]) ** 2 * edge["flicker"] / frequency


# dividers and output buffer

def cell_nodes(netlist, cell, prefix):
    """Flattened names of the nodes inside one instance of `cell`, its ports left out."""
    body = netlist_text.logical_lines(characterise.subcircuit(netlist, cell))
    ports = {word.lower() for word in body[0].split()[2:] if "=" not in word}
    nodes, found = set(), []
    for line in body[1:]:
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].lower()
        if kind == "n":
            terminals, inner = words[1:5], None
        elif kind in "rc":
            terminals, inner = words[1:3], None
        elif kind == "x":
            terminals, inner = words[1:-1], words[-1]
        elif kind == ".":
            continue
        else:
            raise MeasurementError(f"{cell}: no node rule for the line {line!r}")
        for node in terminals:
            node = node.lower()
            if node not in ports and node != "0" and node not in nodes:
                nodes.add(node)
                found.append(f"{prefix}{node}")
        if inner is not None:
            found += cell_nodes(netlist, inner, f"{prefix}{words[0].lower()}.")
    return found


def path_nodes(netlist):
    blocks = divider_run.core_blocks()
    text = netlist + "\n" + blocks
    return list(PATH_PORTS) + cell_nodes(text, "pll_vco", "xvco.") + cell_nodes(text, "pll_divider", "xdivider.")


def path_circuit(band, control):
    """The oscillator and the dividers of pll_core at one band and control, the counter at N = 16."""
    return f"""{band_sources(band)}
{code_sources("ratio", RATIO_CODE, 3)}
Vfilter filter 0 dc {control:.6f}
Rthird filter vctrl {{20k*res_scale}}
Cwire_vctrl vctrl 0 {{wire_block*cap_scale}}
xvco vctrl band0 band1 band2 band3 out vdd 0 pll_vco
Cout out 0 {{20f*cap_scale}}
xdivider out ratio0 ratio1 ratio2 fb state0 state1 state2 state3 vdd 0 pll_divider
{divider_run.COUNTER_LOADS}"""


def path_stop():
    clocks = divider_measure.SETTLE_CYCLES + 2 * divider_measure.ratio_of(RATIO_CODE) + PATH_SPARE_CLOCKS
    return PATH_RING_START + clocks * 2 / CARRIER


def path_deck(context, band, control, nodes):
    kick = " ".join(f"v(xvco.{node})={{{level}}}" for node, level in divider_run.RING_KICK.items())
    state = " ".join(f"v(xdivider.{node})={{{level}}}" for node, level in divider_run.DIV2_STATE.items())
    vectors = " ".join(f"v({node})" for node in nodes)
    text = f"""oscillator and dividers at band {band} and {control:.4f} V, N = 16
Vdd vdd 0 {{vdd}}
{path_circuit(band, control)}
{divider_run.core_blocks()}
.ic {kick}
.ic {state}
.options method=trap rshunt=1e9
.control
save {vectors}
tran {PATH_STEP:.4g} {path_stop():.6g} 0 {PATH_STEP:.4g} uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata edge_path.txt {vectors}
echo bench done
.endc
.end
"""
    return deck.assemble(text, context["header"], context["netlist"])


def path_crossings(time, table, path, vdd, end, max_stage=PATH_MAX_STAGE, launches=None):
    """Crossing of half the supply of each node of `path`, traced back from the last node's crossing
    at `end`: each node's is its last crossing, of either sense, ahead of the next node's.

    A node in `launches` is a stage only when the next node makes the edge it names, and is
    passed over otherwise."""
    launches = LAUNCHES if launches is None else launches
    missing = [node for node in path if f"v({node})" not in table]
    if missing:
        raise MeasurementError(f"the transient holds no waveform of {', '.join(missing)}")
    last = table[f"v({path[-1]})"]
    rising = np.interp(end + 1e-12, time, last) > np.interp(end - 1e-12, time, last)
    traced = [(path[-1], "rise" if rising else "fall", float(end))]
    for node in reversed(path[:-1]):
        if node in launches and launches[node] != traced[0][1]:
            continue
        later = traced[0][2]
        found = [(crossing, edge) for edge in ("rise", "fall")
                 for crossing in measure.crossings(time, table[f"v({node})"], PATH_LEVEL * vdd, edge)
                 if later - max_stage <= crossing < later]
        if not found:
            raise MeasurementError(f"{node} does not switch within {max_stage * 1e12:.0f} ps ahead of the next node")
        moment, edge = max(found)
        traced.insert(0, (node, edge, float(moment)))
    return traced


def switching_window(time, value, vdd, moment, edge):
    """Time a node takes to go from PATH_START of the supply (from the rail it leaves) to the
    crossing at `moment`."""
    level = PATH_START * vdd if edge == "rise" else (1 - PATH_START) * vdd
    starts = measure.crossings(time, value, level, edge)
    starts = starts[starts < moment]
    if starts.size == 0:
        raise MeasurementError(f"no {edge} start ahead of the crossing at {moment:.4g} s")
    return float(moment - starts[-1])


def feedback_edges(time, table, vdd, cycles):
    """The last two rising edges of fb, which must lie `cycles` output periods apart. The counter's
    state3 steps up at one and down at the other."""
    rises = measure.crossings(time, table["v(fb)"], PATH_LEVEL * vdd, "rise")
    if rises.size < 2:
        raise MeasurementError("fb rose fewer than twice")
    length = rises[-1] - rises[-2]
    if abs(length * CARRIER / cycles - 1) > PATH_PERIOD_TOLERANCE:
        raise MeasurementError(f"the last feedback period is {length * 1e9:.3f} ns, not {cycles} output periods")
    return [float(rise) for rise in rises[-2:]]


def held_node_noise(context, folder, name, circuit, table, nodes, moment, sense, window, free=()):
    """Noise current into `sense` with every other node held where the transient had it at
    `moment`, and the current that moves the node there (see flop_noise)."""
    time = table["time"]
    holds = [f"Vhold_{index} {node} 0 dc {np.interp(moment, time, table[f'v({node})']):.6f}"
             + (" ac 1" if node == sense else "")
             for index, node in enumerate(nodes) if node not in free]
    source = f"Vhold_{nodes.index(sense)}"
    text = spectrum_deck(f"{name.replace('_', ' ')} held at its crossing", circuit + "\n".join(holds) + "\n" +
                         divider_run.core_blocks(), source, source, f"{name}_noise", EDGE_POINTS)
    frequency, density, current, cpu = spectrum(context, folder, f"{name}_noise", text)
    white, flicker = white_and_flicker(frequency, density ** 2)
    if abs(current) <= 0:
        raise MeasurementError(f"no current moves {sense}")
    return {"window": window, "current": abs(current), "white": white, "flicker": flicker, "cpu": cpu}


def path_noise(context, folder, band, control, workers=WORKERS):
    """Edge noise of each stage of the output buffer at a rising output edge, and of the dividers
    at the two rising fb edges of an N = 16 feedback period."""
    folder = Path(folder)
    vdd = float(context["vdd"])
    nodes = path_nodes(context["netlist"])
    _, cpu = spice.run(path_deck(context, band, control, nodes), folder, "edge_path")
    table = spice.read_table(folder / "edge_path.txt")
    time = table["time"]
    traced = {}
    for index, feedback in enumerate(feedback_edges(time, table, vdd, 2 * divider_measure.ratio_of(RATIO_CODE))):
        traced["dividers", index] = path_crossings(time, table, DIVIDER_PATH, vdd, feedback)
    first = traced["dividers", 1][0][2]
    output = measure.crossings(time, table["v(out)"], PATH_LEVEL * vdd, "rise")
    output = output[output < first]
    if output.size == 0:
        raise MeasurementError("no rising output edge ahead of the dividers' edge")
    traced["buffer", 0] = path_crossings(time, table, BUFFER_PATH, vdd, output[-1])

    circuit = path_circuit(band, control)
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for (group, index), path in traced.items():
            for node, edge, moment in path:
                window = switching_window(time, table[f"v({node})"], vdd, moment, edge)
                name = f"{group}{index}_{node.rsplit('.', 1)[-1]}"
                jobs[group, index, node] = (edge, pool.submit(held_node_noise, context, folder, name, circuit, table,
                                                              nodes, moment, node, window, PASSED.get(node, ())))
        result = {"buffer": [{}], "dividers": [{}, {}]}
        for (group, index, node), (edge, future) in jobs.items():
            result[group][index][node] = dict(future.result(), edge=edge)
            cpu += result[group][index][node]["cpu"]
    result["cpu"] = cpu
    return result


def path_time_density(edges, frequency, period):
    """Time error density (s²/Hz) of edges that each pass a list of stages, the stages' noise
    independent and the edges taken in turn."""
    return sum(sum(edge_time_density(stage, frequency, period) for stage in stages.values())
               for stages in edges) / len(edges)


def buffer_phase_noise(edges, frequency, carrier=CARRIER):
    """Free-running L(f) of the output buffer's edge noise, which exists only at the output edges,
    so it ends at half the carrier."""
    frequency = np.asarray(frequency, dtype=float)
    density = path_time_density(edges, np.maximum(frequency, 1.0), 1 / carrier)
    return np.where(frequency <= carrier / 2, 0.5 * (2 * np.pi * carrier) ** 2 * density, 0.0)


# the estimate

def kick_times(origin, period, count=KICKS):
    return np.array([origin + (1 + index * KICK_SPACING + (index * KICK_STRIDE) % 1.0) * period
                     for index in range(count)])


def isf_figures(shifts, charge, capacitance, swing):
    """The ISF fitted in phase shift per charge, and its Γ_rms and Γ_dc against q_max = C·V."""
    samples = shifts["shifts"] / charge
    coefficients = fourier_fit(shifts["phases"], samples)
    spread = np.sqrt(np.mean((samples - fourier_value(coefficients, shifts["phases"])) ** 2) /
                     np.mean(samples ** 2))
    if spread > MAX_FIT_SPREAD:
        raise MeasurementError(f"the ISF's Fourier series misses its samples by {100 * spread:.1f}% rms")
    charge_swing = float(np.mean(capacitance) * swing)
    values = fourier_value(coefficients, cycle_grid()) * charge_swing
    return coefficients, {"gamma_rms": float(np.sqrt(np.mean(values ** 2))),
                          "gamma_dc": float(np.mean(values)), "q_max": charge_swing,
                          "fit_spread": float(spread)}


def budget_lines(result):
    """Jitter of each line of the low-jitter budget, the root sum of squares of its sources, in ps."""
    sources = result["sources"]
    lines = {}
    for line, names in BUDGET_LINES.items():
        missing = [name for name in names if name not in sources]
        if missing:
            raise MeasurementError(f"budget line {line} lacks {', '.join(missing)}")
        lines[line] = math.sqrt(sum(sources[name]["jitter_ps"] ** 2 for name in names))
    return lines


def estimate(context, params, record, folder, workers=WORKERS):
    """Phase noise of each source at the output and the jitter over the band, at the codes that the
    logic picked at N = 16, from runs in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(context["vdd"])
    band, icp, rtrim = int(record["band"]), int(record["icp"]), int(record["rtrim"])
    loop = Loop(params)
    period = float(params["reference_period"])
    control = loop.control_for(CARRIER, band)
    gain, point = loop_gain.design_gain(params, band, icp, rtrim, RATIO_CODE)
    cpu = 0.0

    # settled ring and its period
    guess = 1.0 / CARRIER
    table, used = ring_run(context, folder, band, control, "ring_settle",
                           (SETTLE_CYCLES + PERIOD_CYCLES + 2) * guess)
    cpu += used
    ring_period, origin = settled_period(table, SETTLE_CYCLES * guess)
    points = snapshots(table, origin - ring_period, ring_period)
    last = (table["time"] >= origin - ring_period) & (table["time"] <= origin)
    swing = float(np.ptp(table["v(p0)"][last]))
    supply_node = float(np.mean(table["v(iring)"][last]))

    # kicks, then a current step into the ring's supply node
    kicks = kick_times(origin, ring_period)
    step = origin + (1 + KICKS * KICK_SPACING) * ring_period
    stop = step + (STEP_SETTLE + STEP_CYCLES + 2) * ring_period
    sources = kick_source(kicks, KICK_CHARGE)
    sources += f"Istep 0 iring pwl(0 0 {step:.6e} 0 {step + 20 * STEP:.6e} {STEP_CURRENT:.6g})\n"
    devices = ring_devices(context["netlist"])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        kicked = pool.submit(ring_run, context, folder, band, control, "ring_kicks", stop, sources)
        frozen = pool.submit(ring_noise, context, folder, band, points, devices)
        v2i = pool.submit(v2i_spectrum, context, folder, control, supply_node)
        pump = pool.submit(pump_spectrum, context, folder, control, icp, rtrim)
        resistors = pool.submit(filter_noise, context, folder, control, rtrim)
        edge = pool.submit(detector_edge, context, folder, control, icp, rtrim)
        path = pool.submit(path_noise, context, folder, band, control, 1)
        edge_table, used = edge.result()
        cpu += used
        flops = {name: pool.submit(flop_noise, context, folder, name, control, icp, rtrim, edge_table, vdd)
                 for name in FLOPS}
        kicked_table, used = kicked.result()
        cpu += used
        frozen = frozen.result()
        cpu += frozen["cpu"]
        v2i_frequency, v2i_density, ring_current, used = v2i.result()
        cpu += used
        pump_frequency, pump_density, _, used = pump.result()
        cpu += used
        resistors, used = resistors.result()
        cpu += used
        flops = {name: future.result() for name, future in flops.items()}
        cpu += sum(flop["cpu"] for flop in flops.values())
        path = path.result()
        cpu += path["cpu"]

    # impulse sensitivity
    time = kicked_table["time"]
    pairs = [differential(kicked_table, pair) for pair in PAIRS]
    shifts = kick_shifts(time, pairs, kicks, ring_period, KICK_SETTLE, origin, step)
    coefficients, isf = isf_figures(shifts, KICK_CHARGE, frozen["capacitance"], swing)

    # current to frequency gain of the ring's supply node
    stepped_period, _ = settled_period(kicked_table, step + STEP_SETTLE * ring_period, STEP_CYCLES)
    current_gain = (1 / stepped_period - 1 / shifts["period"]) / STEP_CURRENT
    if not current_gain > 0:
        raise MeasurementError("the ring does not speed up with more current")

    # sources
    grid = GRID
    snapshot_phases = cycle_grid(SNAPSHOTS)
    open_loop = {
        "ring": lambda f: ring_phase_noise(f, lambda x: fourier_value(coefficients, x), snapshot_phases,
                                           frozen["white"], frozen["flicker"]),
        "v2i": lambda f: modulation_phase_noise(current_gain, f, on_grid(v2i_frequency, v2i_density, f)),
    }
    network = {"g": 1 / float(params["filter"]["resistance"][rtrim]), "g3": 1 / float(params["filter"]["r3"]),
               "c1": float(params["filter"]["c1"]), "c2": float(params["filter"]["c2"]),
               "c3": float(params["filter"]["c3"])}
    kvco = point["kvco"]
    for name, into in (("loop_resistor", 1), ("third_pole_resistor", 2)):
        frequency, density = resistors[name]
        open_loop[name] = (lambda f, frequency=frequency, density=density, into=into:
                           modulation_phase_noise(kvco, f, np.abs(network_transimpedance(network, f, into, 0)) ** 2
                                                  * on_grid(frequency, density, f)))
    open_loop["buffer"] = lambda f: buffer_phase_noise(path["buffer"], f)
    closed = {name: oscillator_phase_noise(gain, grid, period, function) for name, function in open_loop.items()}

    duty = float(params["detector"]["reset"]) / period
    pumped = gated_density(grid, lambda f: on_grid(pump_frequency, pump_density, f), duty, period)
    closed["pump"] = reference_phase_noise(gain, grid, period, pumped * (period / point["current"]) ** 2)
    for name, flop in flops.items():
        closed[name] = reference_phase_noise(gain, grid, period, edge_time_density(flop, grid, period))
    closed["dividers"] = reference_phase_noise(gain, grid, period, path_time_density(path["dividers"], grid, period))

    total = sum(closed.values())
    jitter = {name: integrated_jitter(grid, values) for name, values in closed.items()}
    result = {
        "corner": context["corner"],
        "estimate": True,
        "codes": {"band": band, "icp": icp, "rtrim": rtrim},
        "control": control,
        "carrier": CARRIER,
        "band": list(BAND),
        "jitter_ps": integrated_jitter(grid, total) * 1e12,
        "sources": {name: {"jitter_ps": jitter[name] * 1e12, "share_pct": 100 * jitter[name] ** 2 /
                           integrated_jitter(grid, total) ** 2, "phase_noise": closed[name].tolist(),
                           "free_running": open_loop[name](grid).tolist() if name in open_loop else None}
                    for name in closed},
        "frequency": grid.tolist(),
        "isf": dict(isf, phases=shifts["phases"].tolist(), shifts_per_charge=(shifts["shifts"] / KICK_CHARGE).tolist(),
                    coefficients=coefficients.tolist(), fit_residual_ps=shifts["residual"] * 1e12,
                    kicks=KICKS, charge=KICK_CHARGE),
        "ring": {"frequency": 1 / shifts["period"], "swing": swing, "supply_node": supply_node,
                 "current": abs(ring_current), "current_gain": current_gain,
                 "capacitance": frozen["capacitance"].tolist(), "white": frozen["white"].tolist(),
                 "flicker": {device: values.tolist() for device, values in frozen["flicker"].items()}},
        "loop": {"kvco": kvco, "current": point["current"], "duty": duty},
        "edges": flops,
        "paths": {group: path[group] for group in ("buffer", "dividers")},
        "run": str(folder),
        "cpu_s": cpu,
    }
    (folder / "phase_noise.json").write_text(json.dumps(result, indent=1))
    return result

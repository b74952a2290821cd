"""Known case of the ring's jitter: seeded white current injected into the free-running oscillator,
the accumulated jitter measured from its edges and set against the estimate's prediction."""

import math
from pathlib import Path

import numpy as np

from pll import measure, noise
from pll.measure import MeasurementError

COUNTS = np.arange(1, 65)
SPACING = 10e-12
PERIODS = 512
SETTLE = 3
PERIOD_JITTER = 0.3e-12
SEED = 13
OTHER_SEEDS = 200
SPOT = 1e6
NODES = ("p0", "iring")


# accumulated jitter

def accumulated_variance(edges, counts=COUNTS):
    """Variance of the sum of k consecutive periods for every k in `counts`, from edge times.

    The mean period is taken from the same record, which removes k/M of a random walk's variance
    over M periods, so each variance is divided by 1 - k/M."""
    edges = np.asarray(edges, dtype=float)
    counts = np.asarray(counts, dtype=int)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edge times must be a finite 1-D array")
    if counts.size == 0 or counts.min() < 1:
        raise MeasurementError("counts of periods must be positive")
    periods = np.diff(edges)
    if periods.size < 4 * counts.max():
        raise MeasurementError(f"{periods.size} periods are too few for sums of {counts.max()}")
    mean = periods.mean()
    if not mean > 0 or np.any(periods < 0.5 * mean) or np.any(periods > 1.5 * mean):
        raise MeasurementError("the edges skip, double or swap a period")
    variances = []
    for count in counts:
        sums = edges[count:] - edges[:-count] - count * mean
        variances.append(np.mean(sums ** 2) / (1 - count / periods.size))
    return np.array(variances)


def growth(counts, variances):
    """Slope and intercept of the variance against k. Each point is weighted by k^-1.5, the
    expected spread of the variance of a random walk's k-sum."""
    counts = np.asarray(counts, dtype=float)
    variances = np.asarray(variances, dtype=float)
    if counts.shape != variances.shape or counts.size < 3 or not np.all(np.isfinite(variances)):
        raise MeasurementError("the growth fit needs three finite variances or more")
    slope, intercept = np.polyfit(counts, variances, 1, w=counts ** -1.5)
    return float(slope), float(intercept)


# injected noise

def white_samples(density, count, seed, spacing=SPACING):
    """Seeded samples of a white current of one-sided density `density` (A²/Hz), held as a PWL
    with a value every `spacing`, which has a density of 2·σ²·spacing."""
    if not density > 0:
        raise MeasurementError("the injected density must be positive")
    return np.random.default_rng(seed).normal(0.0, math.sqrt(density / (2 * spacing)), count)


def realized_density(samples, spacing=SPACING):
    return float(2 * np.var(samples) * spacing)


def pwl_source(name, node, start, samples, spacing=SPACING):
    """A current source into `node` that is zero up to `start` and follows the samples after it."""
    times = start + spacing * np.arange(1, len(samples) + 1)
    points = [f"0 0 {start:.6e} 0"] + [f"{moment:.6e} {value:.5e}" for moment, value in zip(times, samples)]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return f"I{name} 0 {node} pwl(\n+ " + "\n+ ".join(lines) + ")\n"


# predictions

def node_slope(coefficients, period, density=1.0):
    """Growth of the k-sum variance a period (s²) for white current into p0, from the estimate's
    ring line with one node and no flicker noise."""
    phases = noise.cycle_grid(noise.SNAPSHOTS)
    line = noise.ring_phase_noise(SPOT, lambda x: noise.fourier_value(coefficients, x), phases,
                                  np.full(phases.size, density), {}, nodes=1)
    return phase_slope(float(line), period)


def roll_off(coefficients, period, spacing=SPACING):
    """Share of the ISF's white-noise response that the PWL passes. Its linear steps between
    independent values shape the density by sinc⁴(f·spacing), which the ISF meets at each
    harmonic of the ring."""
    coefficients = np.asarray(coefficients, dtype=float)
    orders = np.arange(1, (coefficients.size - 1) // 2 + 1)
    powers = np.concatenate(([coefficients[0] ** 2], 0.5 * (coefficients[1::2] ** 2 + coefficients[2::2] ** 2)))
    passed = np.concatenate(([1.0], np.sinc(orders * spacing / period) ** 4))
    return float(np.sum(powers * passed) / np.sum(powers))


def supply_slope(current_gain, period, density=1.0):
    """The same for white current into iring, from the estimate's V-to-I line, L = ½·(K_I/f)²·S."""
    line = noise.modulation_phase_noise(current_gain, SPOT, density)
    return phase_slope(line, period)


def phase_slope(line, period):
    """k-sum variance a period of the random walk whose L(f) at SPOT is `line`."""
    diffusion = line * (2 * math.pi * SPOT) ** 2
    return diffusion * period / (2 * math.pi / period) ** 2


def realized_edges(edges, times, samples, sensitivity, spacing=SPACING):
    """Edge times shifted by the phase that `sensitivity(phase)` (rad/C) predicts for the injected
    samples. Each sample's phase is read against the measured edges around it."""
    edges = np.asarray(edges, dtype=float)
    cycle = np.searchsorted(edges, times) - 1
    inside = (cycle >= 0) & (cycle < edges.size - 1)
    phase = np.zeros_like(times)
    phase[inside] = 2 * np.pi * (times[inside] - edges[cycle[inside]]) / np.diff(edges)[cycle[inside]]
    steps = np.where(inside, sensitivity(phase) * samples * spacing, 0.0)
    total = np.concatenate(([0.0], np.cumsum(steps)))
    at_edges = total[np.searchsorted(times, edges)]
    mean = np.mean(np.diff(edges))
    ideal = edges[0] + mean * np.arange(edges.size)
    return ideal - at_edges * mean / (2 * np.pi)


def realized_spread(edges, times, density, sensitivity, seeds):
    """Slopes that the prediction from the same edges gives for other seeds, which show how far one
    record of this length scatters about the expected slope."""
    slopes = []
    for seed in seeds:
        samples = white_samples(density, times.size, seed)
        slopes.append(growth(COUNTS, accumulated_variance(realized_edges(edges, times, samples, sensitivity),
                                                          COUNTS))[0])
    return np.array(slopes)


# runs

def isf_run(context, folder, band, control):
    """The estimate's ring runs: settled period, kicked ISF and the current step into iring."""
    cpu = 0.0
    guess = 1.0 / noise.CARRIER
    table, used = noise.ring_run(context, folder, band, control, "ring_settle",
                                 (noise.SETTLE_CYCLES + noise.PERIOD_CYCLES + 2) * guess)
    cpu += used
    period, origin = noise.settled_period(table, noise.SETTLE_CYCLES * guess)

    kicks = noise.kick_times(origin, period)
    step = origin + (1 + noise.KICKS * noise.KICK_SPACING) * period
    stop = step + (noise.STEP_SETTLE + noise.STEP_CYCLES + 2) * period
    sources = noise.kick_source(kicks, noise.KICK_CHARGE)
    sources += (f"Istep 0 iring pwl(0 0 {step:.6e} 0 {step + 20 * noise.STEP:.6e} "
                f"{noise.STEP_CURRENT:.6g})\n")
    kicked, used = noise.ring_run(context, folder, band, control, "ring_kicks", stop, sources)
    cpu += used

    pairs = [noise.differential(kicked, pair) for pair in noise.PAIRS]
    shifts = noise.kick_shifts(kicked["time"], pairs, kicks, period, noise.KICK_SETTLE, origin, step)
    # q_max of one coulomb leaves the figures in rad/C, because only the ISF itself is needed here
    coefficients, figures = noise.isf_figures(shifts, noise.KICK_CHARGE, np.array([1.0]), 1.0)
    stepped, _ = noise.settled_period(kicked, step + noise.STEP_SETTLE * period, noise.STEP_CYCLES)
    current_gain = (1 / stepped - 1 / shifts["period"]) / noise.STEP_CURRENT
    if not current_gain > 0:
        raise MeasurementError("the ring does not speed up with more current")
    return {"period": shifts["period"], "coefficients": coefficients, "current_gain": current_gain,
            "isf_rms": figures["gamma_rms"], "isf_mean": figures["gamma_dc"],
            "fit_spread": figures["fit_spread"], "fit_residual": shifts["residual"], "cpu": cpu}


def noise_run(context, folder, band, control, node, density, period, sensitivity, periods=PERIODS, seed=SEED):
    """White current into `node` from the end of the settling cycles, and the accumulated jitter of
    the rising crossings of p0 - p4 that follow."""
    start = noise.SETTLE_CYCLES * period
    stop = start + (SETTLE + periods + 2) * period
    samples = white_samples(density, int(math.ceil((stop - start) / SPACING)), seed)
    name = f"noise_{node}"
    table, cpu = noise.ring_run(context, folder, band, control, name, stop,
                                pwl_source("noise", node, start, samples))
    edges = measure.crossings(table["time"], noise.differential(table, noise.PAIRS[0]), 0.0, "rise")
    edges = edges[edges >= start + SETTLE * period][:periods + 1]
    if edges.size < periods + 1:
        raise MeasurementError(f"{name}: {edges.size} rising crossings, {periods + 1} needed")
    variances = accumulated_variance(edges, COUNTS)
    slope, intercept = growth(COUNTS, variances)

    times = start + SPACING * np.arange(1, samples.size + 1)
    predicted = accumulated_variance(realized_edges(edges, times, samples, sensitivity), COUNTS)
    realized_slope, _ = growth(COUNTS, predicted)
    shifts = np.diff(edges) - np.diff(edges).mean()
    expected = np.diff(realized_edges(edges, times, samples, sensitivity))
    correlation = float(np.corrcoef(shifts, expected - expected.mean())[0, 1])
    others = realized_spread(edges, times, density, sensitivity, seed + 1 + np.arange(OTHER_SEEDS))
    np.savetxt(Path(folder) / f"{name}_variance.txt", np.column_stack([COUNTS, variances, predicted]),
               header="periods measured_s2 realized_s2")
    return {"node": node, "density": density, "realized_density": realized_density(samples),
            "seed": seed, "periods": periods, "slope": slope, "intercept": intercept,
            "realized_slope": realized_slope, "period_correlation": correlation,
            "other_seeds": OTHER_SEEDS, "other_mean": float(others.mean()), "other_spread": float(others.std()),
            "variances": variances.tolist(), "cpu": cpu}


def check(context, folder, band, control, periods=PERIODS, seed=SEED):
    """Both known cases at one band and control: the ISF runs, then white noise at p0 and at iring,
    each sized for PERIOD_JITTER a period by its own prediction."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    isf = isf_run(context, folder, band, control)
    period = isf["period"]
    per_density = {"p0": node_slope(isf["coefficients"], period),
                   "iring": supply_slope(isf["current_gain"], period)}
    sensitivity = {"p0": lambda x: noise.fourier_value(isf["coefficients"], x),
                   "iring": lambda x: np.full_like(x, 2 * np.pi * isf["current_gain"])}
    cases = []
    for node in NODES:
        density = PERIOD_JITTER ** 2 / per_density[node]
        case = noise_run(context, folder, band, control, node, density, period, sensitivity[node], periods, seed)
        case["roll_off"] = roll_off(isf["coefficients"], period) if node == "p0" else 1.0
        case["predicted_slope"] = per_density[node] * case["realized_density"] * case["roll_off"]
        case["ratio"] = case["slope"] / case["predicted_slope"]
        cases.append(case)
    return {"band": band, "control": control, "isf": {key: value.tolist() if isinstance(value, np.ndarray) else value
                                                     for key, value in isf.items()},
            "cases": cases, "cpu": isf["cpu"] + sum(case["cpu"] for case in cases)}

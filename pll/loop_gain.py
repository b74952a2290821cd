"""Open-loop gain of the loop sampled at the reference rate: bandwidth, phase margin and damping.

The pump delivers a charge I·Δt once per reference period, so the loop gain seen from one phase
error sample to the next is the alias sum of the continuous gain, L(z) = Σ_k L(s + j·k·ω_ref) at
z = exp(s·T). With the continuous gain written in partial fractions the sum has a closed form.
"""

import math

import numpy as np
from numpy.polynomial import polynomial

from pll import model


class LoopGainError(ValueError):
    pass


class Gain:
    """Continuous open-loop gain from the time error of one edge pair to that of the next,

        L(s) = I·K·Z(s) / (N·s) · exp(-s·delay),

    kept as partial fractions: double and single poles at zero, and simple poles at the filter's
    other modes. I in A, K in Hz/V, Z the transimpedance from pump current to control voltage.
    """

    def __init__(self, poles, residues, single, double, delay=0.0):
        self.poles = np.asarray(poles, dtype=float)
        self.residues = np.asarray(residues, dtype=float)
        self.single = float(single)
        self.double = float(double)
        self.delay = float(delay)
        if np.any(self.poles >= 0):
            raise LoopGainError("the filter has a mode that does not decay")

    @classmethod
    def from_network(cls, network, current, gain, ratio, delay=0.0):
        """From a model network of the filter, input 0 the pump current and its last node the
        control that the ring sees."""
        if not (current > 0 and gain > 0 and ratio > 0):
            raise LoopGainError("pump current, oscillator gain and ratio must be positive")
        rates = np.asarray(network.rates, dtype=float)
        weights = network.vectors[-1] * network.inputs[:, 0]
        scale = current * gain / ratio
        integrator = np.abs(rates) < 1e-9 * np.abs(rates).max()
        if np.count_nonzero(integrator) != 1:
            raise LoopGainError("the filter must have exactly one integrating mode")
        others = ~integrator
        residues = scale * weights[others] / rates[others]
        return cls(rates[others], residues, -residues.sum(), scale * weights[integrator].sum(), delay)

    def continuous(self, s):
        s = np.asarray(s, dtype=complex)
        value = self.double / s ** 2 + self.single / s
        for pole, residue in zip(self.poles, self.residues):
            value = value + residue / (s - pole)
        return value * np.exp(-s * self.delay)

    def sampled(self, frequency, period):
        """Alias sum at z = exp(j·2π·f·T), in closed form."""
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
        return self._z_gain(z, period)

    def _z_gain(self, z, period):
        delay = self.delay
        if not 0 <= delay < period:
            raise LoopGainError("the delay must lie within one reference period")
        value = period * self.single / (z - 1)
        value = value + self.double * (period ** 2 * z / (z - 1) ** 2 - period * delay / (z - 1))
        for pole, residue in zip(self.poles, self.residues):
            step = math.exp(pole * period)
            value = value + period * residue * math.exp(pole * (period - delay)) / (z - step)
        return value

    def alias_sum(self, frequency, period, terms):
        """The same sum taken term by term, for checking the closed form."""
        s = 2j * np.pi * float(frequency)
        shifts = 2j * np.pi * np.arange(-terms, terms + 1) / period
        return complex(np.sum(self.continuous(s + shifts)))

    def polynomials(self, period):
        """Numerator and denominator of the sampled gain in z, lowest power first."""
        delay = self.delay
        steps = [math.exp(pole * period) for pole in self.poles]
        denominator = polynomial.polyfromroots([1.0, 1.0] + steps)
        numerator = np.zeros(1)

        def others(skip):
            return polynomial.polyfromroots([step for index, step in enumerate(steps) if index != skip])

        first = polynomial.polyfromroots([1.0])
        numerator = polynomial.polyadd(numerator, polynomial.polymul(
            [period * self.single - self.double * period * delay],
            polynomial.polymul(first, others(None))))
        numerator = polynomial.polyadd(numerator, polynomial.polymul([0.0, self.double * period ** 2],
                                                                     others(None)))
        for index, (pole, residue) in enumerate(zip(self.poles, self.residues)):
            term = period * residue * math.exp(pole * (period - delay))
            numerator = polynomial.polyadd(numerator, polynomial.polymul(
                [term], polynomial.polymul(polynomial.polyfromroots([1.0, 1.0]), others(index))))
        return numerator, denominator


def _margin(value):
    """Phase margin in degrees: how far the phase at unity gain stays above -180 degrees."""
    return math.degrees(np.angle(value)) % 360.0 - 180.0


def _unity(function, low, high, points=4000):
    """Frequency at which |function| first falls through one, on a log grid and then by bisection."""
    grid = np.geomspace(low, high, points)
    magnitude = np.abs(function(grid))
    below = np.nonzero(magnitude < 1.0)[0]
    if magnitude[0] <= 1.0 or below.size == 0:
        raise LoopGainError("the gain does not fall through one in the searched range")
    lower, upper = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(lower * upper)
        if abs(function(np.array([middle]))[0]) > 1.0:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def continuous_figures(gain, low=1e3, high=1e10):
    """The same figures of the continuous loop, its damping from the slowest complex pair of
    closed-loop poles. The delay is left out of the damping."""
    crossing = _unity(lambda f: gain.continuous(2j * np.pi * f), low, high)
    denominator = polynomial.polyfromroots([0.0, 0.0, *gain.poles])
    numerator = polynomial.polymul([gain.double, gain.single], polynomial.polyfromroots(gain.poles))
    for index, residue in enumerate(gain.residues):
        others = polynomial.polyfromroots(np.delete(gain.poles, index))
        numerator = polynomial.polyadd(numerator, polynomial.polymul([0.0, 0.0, residue], others))
    roots = polynomial.polyroots(polynomial.polyadd(denominator, numerator))
    pairs = roots[roots.imag > 0]
    if pairs.size == 0:
        raise LoopGainError("the continuous closed loop has no complex pair")
    slowest = pairs[np.argmin(np.abs(pairs))]
    return {"bandwidth": crossing,
            "phase_margin": _margin(complex(gain.continuous(2j * np.pi * crossing))),
            "damping": float(-slowest.real / abs(slowest))}


def damping_of(roots, period):
    """Damping of the slowest complex pair of z-plane roots, or of the two slowest real roots."""
    roots = np.asarray(roots, dtype=complex)
    if np.any(np.abs(roots) >= 1):
        raise LoopGainError("the closed loop is unstable")
    s = np.log(roots) / period
    complex_roots = s[np.imag(s) > 1e-6 * np.abs(s)]
    if complex_roots.size:
        slowest = complex_roots[np.argmin(np.abs(complex_roots))]
        return float(-slowest.real / abs(slowest))
    real = np.sort(-s.real)
    if real.size < 2:
        raise LoopGainError("fewer than two closed-loop poles")
    return float((real[0] + real[1]) / (2 * math.sqrt(real[0] * real[1])))


def sampled_figures(gain, period):
    """Unity-gain frequency, phase margin there and damping of the loop sampled at 1/period."""
    nyquist = 0.5 / period
    crossing = _unity(lambda f: gain.sampled(f, period), nyquist * 1e-5, nyquist * 0.999)
    numerator, denominator = gain.polynomials(period)
    roots = polynomial.polyroots(polynomial.polyadd(denominator, numerator))
    return {"bandwidth": crossing,
            "phase_margin": _margin(complex(gain.sampled(crossing, period))),
            "damping": damping_of(roots, period)}


def design_gain(params, band, icp, rtrim, ratio_code):
    """The loop's gain in lock at the output frequency of a ratio, from a model parameter set.

    The pump current is the mean of up and down, K_VCO the slope of the band's curve at the
    control voltage that gives N times the reference, and the V-to-I's lag is read there too.
    """
    loop = model.Loop(params)
    ratio = 8 + 2 * ratio_code
    control = loop.control_for(ratio / loop.period, band)
    up, down = loop.pump_currents(icp, rtrim)
    lag = loop.lag(control, band)
    network = model.filter_network(params["filter"], rtrim, lag=lag)
    gain = Gain.from_network(network, 0.5 * (up + down), loop.gain(control, band), ratio,
                             float(params["divider"]["delay"]))
    return gain, {"control": control, "kvco": loop.gain(control, band), "current": 0.5 * (up + down),
                  "lag": lag}

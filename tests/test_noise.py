import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from pll import noise, spice
from pll.loop_gain import Gain
from pll.measure import MeasurementError
from pll.model import Loop, load_params

CARRIER = 4e9
FAST = 1e-12


def first_order(corner):
    """L(s) = ω_c/s, whose closed loop passes reference noise below f_c and oscillator noise above."""
    return Gain([], [], 2 * math.pi * corner, 0.0)


def test_white_frequency_noise_gives_the_textbook_jitter():
    level, (low, high) = 1e3, noise.BAND
    expected = math.sqrt(2 * level * (1 / low - 1 / high)) / (2 * math.pi * CARRIER)
    frequency = noise.GRID
    assert noise.integrated_jitter(frequency, level / frequency ** 2) == pytest.approx(expected, rel=1e-3)


def test_loop_takes_white_frequency_noise_away_below_its_corner():
    level, corner, (low, high) = 1e4, 10e6, noise.BAND
    closed = noise.oscillator_phase_noise(first_order(corner), noise.GRID, FAST, lambda f: level / f ** 2)
    area = level / corner * (math.atan(high / corner) - math.atan(low / corner))
    expected = math.sqrt(2 * area) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(noise.GRID, closed) == pytest.approx(expected, rel=0.01)


def test_reference_noise_reaches_the_output_with_the_ratio_in_band():
    density, corner = 1e-32, 10e6
    frequency = np.array([corner / 100, corner * 100])
    passed = noise.reference_phase_noise(first_order(corner), frequency, FAST, density)
    assert passed[0] == pytest.approx(0.5 * (2 * math.pi * CARRIER) ** 2 * density, rel=1e-3)
    assert passed[1] == pytest.approx(passed[0] / 1e4, rel=0.01)


def synthetic_oscillator(isf, kicks, size, period=250e-12, step=1e-12, cycles=40):
    """Four differential pairs of an oscillator whose phase jumps by isf(x)·size at each kick, with
    a short phase transient after every kick that the reader must leave out."""
    time = np.arange(0.0, cycles * period, step)
    phase = 2 * np.pi * time / period
    at_kicks = []
    for kick in kicks:
        at_kicks.append(np.mod(np.interp(kick, time, phase), 2 * np.pi))
        shift = isf(at_kicks[-1]) * size
        later = time > kick
        phase[later] += shift + 0.3 * shift * np.exp(-(time[later] - kick) / (0.4 * period))
    pairs = [np.sin(phase - 2 * np.pi * index / 8) for index in range(4)]
    return time, pairs, np.array(at_kicks)


def set_isf(x):
    return 0.2 + 0.5 * np.sin(x) + 0.2 * np.cos(2 * x)


def test_kick_reader_returns_the_isf_of_a_synthetic_oscillator():
    period, size = 250e-12, 0.02
    kicks = period * (3 + 5 * np.arange(7) + np.mod(0.618 * np.arange(7), 1.0))
    time, pairs, phases = synthetic_oscillator(set_isf, kicks, size, period)
    read = noise.kick_shifts(time, pairs, kicks, period, 3, 1.5 * period, time[-1])
    assert read["period"] == pytest.approx(period, rel=1e-6)
    assert np.abs(np.angle(np.exp(1j * (read["phases"] - phases)))).max() < 1e-3
    assert read["shifts"] == pytest.approx(size * set_isf(read["phases"]), abs=2e-4)
    coefficients = noise.fourier_fit(read["phases"], read["shifts"] / size, harmonics=2)
    assert coefficients == pytest.approx([0.2, 0.0, 0.5, 0.2, 0.0], abs=0.01)


def test_reader_of_a_kick_without_clean_crossings_after_it_fails():
    period = 250e-12
    kicks = np.array([10.3 * period])
    time, pairs, _ = synthetic_oscillator(set_isf, kicks, 0.02, period, cycles=12)
    with pytest.raises(MeasurementError):
        noise.kick_shifts(time, pairs, kicks, period, 3, period, time[-1])


def test_twice_the_charge_gives_twice_the_phase_shift_in_the_ring(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PLL_CORNER", "typ")
    context = spice.bench_context()
    band = 3
    control = Loop(load_params(spice.ROOT / "tests" / "cases" / "typ.json")).control_for(CARRIER, band)
    period = 1 / CARRIER
    kick = (noise.SETTLE_CYCLES + 1.95) * period
    stop = (noise.SETTLE_CYCLES + 7) * period

    def run(charge):
        table, _ = noise.ring_run(context, tmp_path, band, control, f"kick_{round(charge * 1e15)}fc", stop,
                                  noise.kick_source([kick], charge))
        pairs = [noise.differential(table, pair) for pair in noise.PAIRS]
        return noise.kick_shifts(table["time"], pairs, [kick], period, noise.KICK_SETTLE,
                                 (noise.SETTLE_CYCLES - 1) * period, stop)

    with ThreadPoolExecutor(max_workers=2) as pool:
        single, double = pool.map(run, (1e-15, 2e-15))
    assert abs(single["shifts"][0]) > 5e-3
    assert double["shifts"][0] == pytest.approx(2 * single["shifts"][0], rel=0.05)
    assert double["phases"][0] == pytest.approx(single["phases"][0], abs=0.02)


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [
    None,
    "frequency onoise_spectrum\n1e6 1e-12\n1e7 garbled\n",
    "frequency other\n1e6 1e-12\n1e7 1e-12\n",
    "frequency onoise_spectrum\n1e6 1e-12\n",
    "frequency onoise_spectrum\n1e6 -1e-12\n1e7 1e-12\n",
    "frequency onoise_spectrum\n1e7 1e-12\n1e6 1e-12\n",
])
def test_missing_or_garbled_noise_output_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    if text is not None:
        write(path, text)
    with pytest.raises(MeasurementError):
        noise.read_noise(path, ["onoise_spectrum"])


def test_aborted_noise_analysis_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("Warning: Noise input source vg has no AC value\nnoise simulation(s) aborted\nbench done",
                        "noise")


def test_white_and_flicker_parts_of_a_known_spectrum():
    frequency = np.geomspace(1e4, 1e9, 26)
    white, flicker = noise.white_and_flicker(frequency, 2e-23 + 3e-17 / frequency)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)


def test_gated_noise_keeps_the_on_time_share():
    duty, period, frequency = 0.013, 4e-9, np.array([1e5, 1e7])
    white = noise.gated_density(frequency, lambda f: np.full_like(f, 2e-23), duty, period)
    assert white == pytest.approx(duty * 2e-23, rel=0.01)
    slow = noise.gated_density(frequency[:1], lambda f: 1e-16 / np.maximum(f, 1.0), duty, period)
    assert slow[0] == pytest.approx(duty ** 2 * 1e-16 / 1e5, rel=0.02)


def test_ring_phase_noise_is_hajimiri_and_lee_for_one_node():
    charge_swing, white, flicker, frequency = 20e-15, 1e-22, 1e-16, np.array([1e6])
    phases = noise.cycle_grid(16)

    def isf(x):
        return (0.1 + 0.4 * np.cos(x)) / charge_swing

    gamma_rms, gamma_dc = math.sqrt(0.1 ** 2 + 0.4 ** 2 / 2), 0.1
    omega = 2 * math.pi * frequency[0]
    result = noise.ring_phase_noise(frequency, isf, phases, np.full(16, white), {"device": np.full(16, flicker)},
                                    nodes=1)
    expected = (gamma_rms ** 2 * white + gamma_dc ** 2 * flicker / frequency[0]) / (2 * charge_swing ** 2 * omega ** 2)
    assert result[0] == pytest.approx(expected, rel=1e-6)


def test_loop_resistor_noise_reaches_the_control_unfiltered_between_the_zero_and_c2():
    network = {"g": 1 / 8.2e3, "g3": 1 / 20e3, "c1": 4e-12, "c2": 31e-15, "c3": 13e-15}
    impedance = noise.network_transimpedance(network, np.array([40e6]), 1, 0)
    assert abs(impedance[0]) == pytest.approx(8.2e3, rel=0.05)

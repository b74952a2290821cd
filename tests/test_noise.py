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


NESTED = """.subckt inner a b vdd vss
Np b a vdd vdd pmos_rvt l=20n nfin=1
Nn b a mid vss nmos_rvt l=20n nfin=1
Rmid mid vss 1k
.ends
.subckt outer in out vdd vss
xone in half vdd vss inner
xtwo half out vdd vss inner
Cload half vss 1f
.ends
"""


def test_cell_nodes_are_flattened_without_the_ports():
    assert noise.cell_nodes(NESTED, "outer", "xtop.") == ["xtop.half", "xtop.xone.mid", "xtop.xtwo.mid"]


@pytest.mark.parametrize("text, cell", [(NESTED, "missing"), (NESTED.replace("Cload", "Lload"), "outer")])
def test_cell_nodes_of_a_missing_cell_or_an_unknown_element_fail(text, cell):
    with pytest.raises(MeasurementError):
        noise.cell_nodes(text, cell, "")


def ramp(time, moment, edge, length=20e-12, vdd=0.7):
    """A node that goes from rail to rail in `length`, crossing half the supply at `moment`."""
    rising = np.clip((time - moment) / length + 0.5, 0.0, 1.0) * vdd
    return rising if edge == "rise" else vdd - rising


def test_path_is_traced_back_from_the_last_node():
    time = np.arange(0.0, 600e-12, 0.5e-12)
    table = {"time": time, "v(a)": ramp(time, 100e-12, "rise"), "v(b)": ramp(time, 140e-12, "fall"),
             "v(c)": ramp(time, 200e-12, "rise")}
    path = noise.path_crossings(time, table, ("a", "b", "c"), 0.7, 200e-12)
    assert [edge for _, edge, _ in path] == ["rise", "fall", "rise"]
    assert [moment for _, _, moment in path] == pytest.approx([100e-12, 140e-12, 200e-12], abs=0.01e-12)


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_path_takes_the_later_of_two_crossings(first, second):
    time = np.arange(0.0, 600e-12, 0.5e-12)
    pulse = ramp(time, 60e-12, first) + ramp(time, 120e-12, second) - (0.7 if first == "rise" else 0.0)
    table = {"time": time, "v(a)": pulse, "v(c)": ramp(time, 200e-12, "rise")}
    (_, edge, moment), _ = noise.path_crossings(time, table, ("a", "c"), 0.7, 200e-12)
    assert (edge, moment) == (second, pytest.approx(120e-12, abs=0.01e-12))


@pytest.mark.parametrize("path, end", [(("c", "a"), 100e-12), (("b", "c"), 200e-12)])
def test_path_with_its_stages_swapped_or_a_node_missing_fails(path, end):
    time = np.arange(0.0, 600e-12, 0.5e-12)
    table = {"time": time, "v(a)": ramp(time, 100e-12, "rise"), "v(c)": ramp(time, 200e-12, "rise")}
    with pytest.raises(MeasurementError):
        noise.path_crossings(time, table, path, 0.7, end)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_switching_window_runs_from_a_tenth_of_the_swing(edge):
    time = np.arange(0.0, 300e-12, 0.25e-12)
    value = ramp(time, 150e-12, edge, length=100e-12)
    assert noise.switching_window(time, value, 0.7, 150e-12, edge) == pytest.approx(40e-12, rel=1e-3)


def test_switching_window_without_a_start_fails():
    time = np.arange(0.0, 300e-12, 0.25e-12)
    with pytest.raises(MeasurementError):
        noise.switching_window(time, ramp(time, 150e-12, "rise", length=100e-12), 0.7, 150e-12, "fall")


@pytest.mark.parametrize("cycles, good", [(16, True), (15, False)])
def test_feedback_edges_need_a_whole_feedback_period(cycles, good):
    period = cycles / CARRIER
    time = np.arange(0.0, 3.2 * period, 1e-12)
    table = {"time": time, "v(fb)": np.where(np.mod(time, period) < period / 2, 0.0, 0.7)}
    if good:
        assert noise.feedback_edges(time, table, 0.7, 16) == pytest.approx([1.5 * period, 2.5 * period], abs=1e-12)
    else:
        with pytest.raises(MeasurementError):
            noise.feedback_edges(time, table, 0.7, 16)


def test_launching_stage_is_passed_over_on_the_other_edge():
    time = np.arange(0.0, 600e-12, 0.5e-12)
    table = {"time": time, "v(a)": ramp(time, 100e-12, "rise"), "v(b)": ramp(time, 140e-12, "fall")}
    for edge, traced in (("rise", ["a", "b", "c"]), ("fall", ["a", "c"])):
        table["v(c)"] = ramp(time, 200e-12, edge)
        path = noise.path_crossings(time, table, ("a", "b", "c"), 0.7, 200e-12, launches={"b": "rise"})
        assert [node for node, _, _ in path] == traced


def stage(white, flicker=0.0, window=10e-12, current=50e-6):
    return {"white": white, "flicker": flicker, "window": window, "current": current}


def test_buffer_noise_is_its_edge_variance_up_to_half_the_carrier():
    stages = [{"small": stage(1e-24), "large": stage(3e-24, window=20e-12)}]
    variance = (1e-24 * 10e-12 + 3e-24 * 20e-12) / (2 * (50e-6) ** 2)
    frequency = np.array([1e6, 1.9e9, 2.1e9])
    result = noise.buffer_phase_noise(stages, frequency)
    expected = 0.5 * (2 * math.pi * CARRIER) ** 2 * 2 * variance / CARRIER
    assert result[:2] == pytest.approx([expected, expected], rel=1e-9)
    assert result[2] == 0.0


def test_edge_flicker_scales_with_the_window_over_the_current():
    frequency = np.array([1e6])
    slow = noise.path_time_density([{"one": stage(0.0, 1e-17, window=10e-12, current=20e-6)}], frequency, 4e-9)
    fast = noise.path_time_density([{"one": stage(0.0, 1e-17, window=10e-12, current=40e-6)}], frequency, 4e-9)
    assert slow[0] == pytest.approx((10e-12 / 20e-6) ** 2 * 1e-17 / 1e6, rel=1e-9)
    assert slow[0] == pytest.approx(4 * fast[0], rel=1e-9)


def test_divider_edges_are_taken_in_turn():
    frequency, period = np.array([1e6]), 4e-9
    small, large = {"one": stage(1e-24)}, {"one": stage(3e-24), "two": stage(2e-24)}
    mean = noise.path_time_density([small, large], frequency, period)
    variance = 10e-12 / (2 * (50e-6) ** 2)
    assert mean[0] == pytest.approx(2 * period * variance * (1e-24 + 5e-24) / 2, rel=1e-9)
    assert noise.path_time_density([large, small], frequency, period)[0] == pytest.approx(mean[0], rel=1e-12)


# the .noise path on known cases

def second_order(natural, damping):
    """Ideal type-2 loop, L(s) = ω_n²/s² + 2ζω_n/s."""
    return Gain([], [], 2 * damping * natural, natural ** 2)


@pytest.mark.parametrize("natural, damping", [(2 * math.pi * 2e6, 0.5), (2 * math.pi * 5e6, 0.7),
                                              (2 * math.pi * 5e6, 1.0)])
def test_flat_control_noise_in_a_second_order_loop_gives_the_closed_form(natural, damping):
    density, kvco = 1e-16, 4.1e9
    frequency = np.geomspace(1e3, 1e11, 4001)
    table = np.geomspace(1e2, 1e12, 21)

    def open_loop(f):
        return noise.modulation_phase_noise(kvco, f, noise.on_grid(table, np.full(table.size, math.sqrt(density)), f))

    closed = noise.oscillator_phase_noise(second_order(natural, damping), frequency, FAST, open_loop)
    jitter = noise.integrated_jitter(frequency, closed, band=(frequency[0], frequency[-1]))
    variance = (2 * math.pi * CARRIER * jitter) ** 2
    assert variance == pytest.approx(density * (2 * math.pi * kvco) ** 2 / (8 * damping * natural), rel=0.05)


def test_lone_resistor_reads_back_its_thermal_noise(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PLL_CORNER", "typ")
    context = spice.bench_context()
    resistance = 10e3
    circuit = f"Vhold held 0 dc 0 ac 1\nRlone held 0 {resistance:g}"
    text = noise.spectrum_deck("lone resistor", circuit, "Vhold", "Vhold", "resistor_noise", "dec 2 1k 1g")
    frequency, density, _, _ = noise.spectrum(context, tmp_path, "resistor_noise", text)
    temperature = spice.corner_entry("typ")["temp"] + 273.15
    voltage = (density * resistance) ** 2
    assert voltage == pytest.approx(np.full(frequency.size, 4 * 1.380649e-23 * temperature * resistance), rel=0.01)


def fake_run(table):
    def run(deck, folder, name, expect_done=True):
        if table is not None:
            (folder / f"{name}.txt").write_text(table)
        return "held_current = 1.5e-4\nbench done\n", 0.0
    return run


GOOD_TABLE = "frequency onoise_spectrum\n1e3 5e-11\n1e6 5e-11\n1e9 5e-11\n"


@pytest.mark.parametrize("table", [None, "frequency onoise_spectrum\n1e3 5e-11\n1e6 nan\n1e9 5e-11\n",
                                   "frequency onoise_spectrum\n1e3 5e-11\n1e6 garbled\n",
                                   "frequency other\n1e3 5e-11\n1e6 5e-11\n"])
def test_missing_or_garbled_noise_table_stops_the_estimate(tmp_path, monkeypatch, table):
    context = {"header": "* corner\n", "netlist": ""}
    monkeypatch.setattr(noise.spice, "run", fake_run(table))
    with pytest.raises((MeasurementError, spice.SimulationError)):
        noise.v2i_spectrum(context, tmp_path, 0.32, 0.43)
    with pytest.raises((MeasurementError, spice.SimulationError)):
        noise.filter_noise(context, tmp_path, 0.32, 20)


def test_readable_noise_table_passes_the_same_path(tmp_path, monkeypatch):
    context = {"header": "* corner\n", "netlist": ""}
    monkeypatch.setattr(noise.spice, "run", fake_run(GOOD_TABLE))
    frequency, density, current, _ = noise.v2i_spectrum(context, tmp_path, 0.32, 0.43)
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    assert density == pytest.approx([5e-11] * 3)
    assert current == pytest.approx(1.5e-4)


def test_budget_lines_add_their_sources_in_power():
    sources = {name: {"jitter_ps": value} for name, value in
               (("v2i", 1.7), ("ring", 1.1), ("loop_resistor", 0.3), ("third_pole_resistor", 0.4), ("pump", 0.2),
                ("reference_input", 0.0), ("pfd", 0.0), ("dividers", 0.18), ("buffer", 0.05))}
    lines = noise.budget_lines({"sources": sources})
    assert lines["filter"] == pytest.approx(0.5)
    assert lines["v2i"] == pytest.approx(1.7)
    assert lines["pump"] == pytest.approx(0.2)
    assert lines["dividers"] == pytest.approx(math.hypot(0.18, 0.05))


def test_budget_line_without_its_source_stops():
    sources = {name: {"jitter_ps": 1.0} for name in ("v2i", "ring", "loop_resistor", "pump", "reference_input",
                                                      "pfd", "dividers", "buffer")}
    with pytest.raises(MeasurementError):
        noise.budget_lines({"sources": sources})

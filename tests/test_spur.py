import numpy as np
import pytest

from pll import spur
from pll.measure import MeasurementError

PERIOD = 4e-9


def control(full=0.0, half=0.0, drift=2e4, stop=80e-9, step=2e-12):
    """A drifting line with tones at 250 and 125 MHz, a sharp kick at every reference edge and
    a 4 GHz ripple."""
    time = np.arange(0.0, stop, step)
    kicks = 1e-3 * np.exp(-(time % PERIOD) / 0.3e-9)
    kicks -= np.mean(kicks[: int(PERIOD / step)])
    value = (0.32 + drift * time + full * np.sin(2 * np.pi * time / PERIOD + 0.7)
             + half * np.cos(np.pi * time / PERIOD - 0.3)
             + 1e-4 * np.sin(2 * np.pi * 16 * time / PERIOD))
    return time, value, kicks


def test_tones_at_the_reference_and_half_on_a_drifting_line():
    time, value, _ = control(full=80e-6, half=30e-6)
    for cycles in (8, 16):
        full, half = spur.ripple(time, value, PERIOD, cycles)
        assert full == pytest.approx(80e-6, rel=1e-3)
        assert half == pytest.approx(30e-6, rel=1e-3)


def test_a_factor_of_two_and_swapped_tones_are_seen():
    time, value, _ = control(full=40e-6, half=60e-6)
    full, half = spur.ripple(time, value, PERIOD, 16)
    assert full == pytest.approx(40e-6, rel=1e-3)
    assert half == pytest.approx(60e-6, rel=1e-3)
    time, value, _ = control(full=80e-6, half=60e-6)
    assert spur.ripple(time, value, PERIOD, 16)[0] == pytest.approx(80e-6, rel=1e-3)


def test_harmonics_of_the_kicks_stay_out_of_the_reading():
    time, value, kicks = control(full=50e-6)
    _, half = spur.ripple(time, value + kicks, PERIOD, 16)
    alone, _ = spur.ripple(time, kicks, PERIOD, 16)
    omega = 2 * np.pi / PERIOD
    fundamental = 2e-3 / PERIOD * abs((1 - np.exp(-PERIOD / 0.3e-9)) / (1 / 0.3e-9 + 1j * omega))
    assert alone == pytest.approx(fundamental, rel=1e-2)
    assert half < 1e-8


def test_window_ends_where_it_is_asked_to():
    time, value, _ = control(full=80e-6)
    value = np.where(time > 60e-9, 0.32, value)
    full, _ = spur.ripple(time, value, PERIOD, 8, stop=56e-9)
    assert full == pytest.approx(80e-6, rel=1e-3)


def test_spur_of_narrow_band_fm():
    # 4 GHz/V and 1 mV at 250 MHz: beta = 0.016, sidebands at beta / 2 = 0.008
    assert spur.spur_dbc(4e9, 1e-3, 250e6) == pytest.approx(20 * np.log10(0.008))
    assert spur.spur_dbc(4e9, 1e-3, 125e6) == pytest.approx(20 * np.log10(0.016))
    assert spur.spur_dbc(4e9, 2e-3, 250e6) == pytest.approx(spur.spur_dbc(4e9, 1e-3, 250e6)
                                                          + 20 * np.log10(2))
    for arguments in ((-4e9, 1e-3, 250e6), (4e9, 0.0, 250e6), (4e9, 1e-3, np.nan)):
        with pytest.raises(MeasurementError):
            spur.spur_dbc(*arguments)


def test_figures_take_the_larger_window_and_both_rates():
    time, value, _ = control(full=80e-6, half=30e-6)
    value = value + np.where(time < 48e-9, 40e-6 * np.sin(2 * np.pi * time / PERIOD + 0.7), 0.0)
    figures = spur.figures(time, value, PERIOD, 4e9)
    assert figures["ripple_uv"] == pytest.approx(80 + 40 * 0.5, rel=2e-2)
    assert figures["ripple_half_uv"] == pytest.approx(30, rel=2e-2)
    assert figures["spur_dbc"] == pytest.approx(spur.spur_dbc(4e9, 100e-6, 250e6), abs=0.2)
    assert figures["spur_half_dbc"] == pytest.approx(spur.spur_dbc(4e9, 30e-6, 125e6), abs=0.2)


def test_garbled_or_short_input_fails():
    time, value, _ = control(full=80e-6)
    with pytest.raises(MeasurementError):
        spur.ripple(time, value, PERIOD, 32)
    for cycles in (2, 7):
        with pytest.raises(MeasurementError):
            spur.ripple(time, value, PERIOD, cycles)
    with pytest.raises(MeasurementError):
        spur.ripple(time, value, -PERIOD, 8)
    with pytest.raises(MeasurementError):
        spur.ripple(time, value[:-1], PERIOD, 8)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError):
        spur.ripple(time, broken, PERIOD, 8)
    with pytest.raises(MeasurementError):
        spur.figures(time, value, PERIOD, np.nan)

"""Pulse and step measurement tests"""

import math

import numpy as np
import pytest

from angcsa.measure import WaveformError, find_peak, rise_time

TAU = 40e-9


def uneven_time(start, stop, seed=7):
    """Sample times with steps between 0.4 and 1.6 ns, like a transient run."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.4e-9, 1.6e-9, int((stop - start) / 0.4e-9) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def semi_gaussian(time, t0, amplitude, offset=0.0):
    """Impulse response (t/tau)^2 exp(-t/tau) of three equal poles."""
    x = np.clip((time - t0) / TAU, 0, None)
    return offset + amplitude * x ** 2 * np.exp(-x)


@pytest.mark.parametrize("amplitude", [0.15, -0.15])
@pytest.mark.parametrize("t0", [200e-9, 5e-6])
def test_peak_of_known_pulse(amplitude, t0):
    print(f"pulse of {amplitude} V at t0 = {t0 * 1e9:.0f} ns")
    time = uneven_time(t0 - 200e-9, t0 + 1e-6)
    value = semi_gaussian(time, t0, amplitude, offset=0.6)
    peak = find_peak(time, value, t0)
    assert peak.peaking_time == pytest.approx(2 * TAU, abs=0.02e-9)
    assert peak.time == pytest.approx(t0 + 2 * TAU, abs=0.02e-9)
    assert peak.value == pytest.approx(4 * math.exp(-2) * amplitude, rel=1e-4)
    assert peak.baseline == pytest.approx(0.6, abs=1e-12)


def test_interpolation_beats_the_samples():
    print("coarse 5 ns grid, peak between samples")
    time = np.arange(-50e-9, 600e-9, 5e-9)
    value = semi_gaussian(time, 2.3e-9, 1.0)
    peak = find_peak(time, value, 2.3e-9)
    assert peak.peaking_time == pytest.approx(2 * TAU, abs=0.1e-9)
    assert peak.value == pytest.approx(4 * math.exp(-2), rel=2e-4)


@pytest.mark.parametrize("larger_first", [True, False])
def test_larger_lobe_wins_in_both_orders(larger_first):
    print(f"bipolar pulse, larger lobe {'first' if larger_first else 'second'}")
    time = uneven_time(0, 2e-6)
    first, second = (0.2, -0.1) if larger_first else (0.1, -0.2)
    value = semi_gaussian(time, 100e-9, first) + semi_gaussian(time, 800e-9, second)
    peak = find_peak(time, value, 50e-9)
    expected_t0, expected = (100e-9, 0.2) if larger_first else (800e-9, -0.2)
    assert peak.time == pytest.approx(expected_t0 + 2 * TAU, abs=0.05e-9)
    assert peak.value == pytest.approx(expected * 4 * math.exp(-2), rel=1e-3)

    # Force the smaller lobe
    smaller = find_peak(time, value, 50e-9, polarity=-int(np.sign(expected)))
    assert smaller.value == pytest.approx(-expected / 2 * 4 * math.exp(-2), rel=1e-3)


def test_wrong_polarity_raises():
    time = uneven_time(0, 1e-6)
    with pytest.raises(WaveformError):
        find_peak(time, semi_gaussian(time, 100e-9, -0.1), 100e-9, polarity=1)


@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_rise_of_single_pole_step(amplitude):
    print(f"single-pole step of {amplitude} V")
    tau = 10e-9
    time = uneven_time(0, 400e-9)
    value = 0.6 + amplitude * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / tau))
    rise = rise_time(time, value, 50e-9)
    assert rise.rise_time == pytest.approx(tau * math.log(9), rel=5e-3)
    assert rise.amplitude == pytest.approx(amplitude, rel=1e-6)
    assert rise.low_time == pytest.approx(50e-9 + tau * math.log(1 / 0.9), abs=0.05e-9)


def test_rise_to_peak_of_decaying_step():
    tau_rise, tau_fall = 5e-9, 2e-6
    time = uneven_time(0, 1e-6)
    x = np.clip(time - 100e-9, 0, None)
    value = np.exp(-x / tau_fall) - np.exp(-x / tau_rise)
    rise = rise_time(time, value, 100e-9, top="peak")
    assert rise.rise_time == pytest.approx(tau_rise * math.log(9), rel=0.05)


@pytest.mark.parametrize("case", ["nan", "empty", "reversed", "repeated", "length", "no_baseline", "cut"])
def test_bad_waveforms_raise(case):
    print(f"bad waveform: {case}")
    time = uneven_time(0, 1e-6)
    value = semi_gaussian(time, 100e-9, 0.1)
    t0 = 100e-9
    if case == "nan":
        value[40] = np.nan
    elif case == "empty":
        time, value = np.array([]), np.array([])
    elif case == "reversed":
        time = time[::-1].copy()
    elif case == "repeated":
        time[30] = time[29]
    elif case == "length":
        value = value[:-1]
    elif case == "no_baseline":
        t0 = time[0] - 1e-9
    elif case == "cut":
        keep = time < 150e-9
        time, value = time[keep], value[keep]
    with pytest.raises(WaveformError):
        find_peak(time, value, t0)
    if case not in ("no_baseline", "cut"):
        with pytest.raises(WaveformError):
            rise_time(time, value, t0)

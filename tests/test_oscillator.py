import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import oscillator  # noqa: E402


# WARM-UP
def edges_of(frequency_at, stop=6e-9):
    edges, t = [], 0.0
    while t < stop:
        edges.append(t)
        t += 1 / frequency_at(t)
    return np.array(edges)


def test_warm_frequency_after_settling():
    # 15 GHz, 20 MHz low at the start, settling with 0.4 ns
    rising = edges_of(lambda t: 15e9 - 20e6 * np.exp(-t / 0.4e-9))
    frequency, warm = oscillator.warm_frequency(rising, 1e-9, 0.5e6)
    assert frequency == pytest.approx(15e9, abs=0.2e6)
    assert 1e-9 <= warm <= 3e-9


def test_still_drifting_returns_none():
    # a thermal drift of 2 MHz every nanosecond to the end
    rising = edges_of(lambda t: 15e9 + 2e15 * t)
    frequency, step = oscillator.warm_frequency(rising, 1e-9, 0.5e6)
    assert frequency is None
    assert step == pytest.approx(2e6, rel=0.1)


def test_no_oscillation_fails():
    with pytest.raises(ValueError):
        oscillator.warm_frequency(np.array([1e-9, 2e-9]), 1e-9, 0.5e6)


# TUNING CURVE
def curve(v):
    return 15e9 + 500e6 * (v - 0.65) - 900e6 * (v - 0.65) ** 2 - 2e9 * (v - 0.65) ** 3


def test_cubic_recovered_about_the_lock_voltage():
    volts = [0.5, 0.7, 0.62, 0.75]
    result = oscillator.tuning_curve(volts, [curve(v) for v in volts], 15e9)
    assert result["vctrl_lock"] == pytest.approx(0.65, abs=1e-6)
    assert result["f0"] == pytest.approx(15e9, rel=1e-9)
    assert result["kvco"] == pytest.approx(500e6, rel=1e-4)
    assert result["k2"] == pytest.approx(-900e6, rel=1e-3)
    assert result["k3"] == pytest.approx(-2e9, rel=1e-3)
    assert (result["vlow"], result["vhigh"]) == (0.5, 0.75)
    assert oscillator.gain_at(result, 0.75) == pytest.approx(500e6 - 180e6 - 60e6, rel=1e-3)


def test_crowded_point_gives_way_to_the_later_one():
    volts = [0.5, 0.7, 0.701, 0.8]
    hertz = [curve(v) for v in volts]
    hertz[1] += 1e6
    result = oscillator.tuning_curve(volts, hertz, 15e9)
    assert result["vctrl_lock"] == pytest.approx(0.65, abs=6e-3)
    assert result["kvco"] == pytest.approx(500e6, rel=0.15)
    assert result["k3"] == 0


def test_target_beyond_a_dropped_end_point_found():
    # the lowest point gives way to its later neighbour, and the target lies between them
    volts = [0.64, 0.75, 0.655, 0.7]
    result = oscillator.tuning_curve(volts, [curve(v) for v in volts], 15e9)
    assert result["vctrl_lock"] == pytest.approx(0.65, abs=2e-3)
    assert (result["vlow"], result["vhigh"]) == (0.64, 0.75)


def test_target_outside_points_fails():
    volts = [0.5, 0.54, 0.58, 0.62]
    with pytest.raises(ValueError):
        oscillator.tuning_curve(volts, [curve(v) for v in volts], 15e9)


def test_falling_curve_fails():
    with pytest.raises(ValueError):
        oscillator.tuning_curve([0.5, 0.7], [15.1e9, 14.9e9], 15e9)


# CONTROL PORT
def port(frequency, cin=10e-15, cvar=1.2e-12, rfeed=5e3):
    s = 2j * np.pi * frequency
    return s * cin + s * cvar / (1 + s * rfeed * cvar)


def test_rc_network_recovered():
    frequency = np.geomspace(1e6, 3e9, 35)
    result = oscillator.rc_network(frequency, port(frequency))
    assert result["cvar"] == pytest.approx(1.2e-12, rel=0.02)
    assert result["rfeed"] == pytest.approx(5e3, rel=0.02)
    assert result["cin"] == pytest.approx(10e-15, rel=0.1)
    assert result["port_fit_error"] < 0.02


def test_rc_network_garbled_fails():
    frequency = np.geomspace(1e6, 3e9, 35)
    admittance = port(frequency)
    admittance[3] = np.nan
    with pytest.raises(ValueError):
        oscillator.rc_network(frequency, admittance)


# CONTROL PORT LAG
def test_port_lag_recovered():
    volts = [0.5, 0.7, 0.62, 0.75]
    fitted = oscillator.tuning_curve(volts, [curve(v) for v in volts], 15e9)
    tau, start = 1.5e-9, 2e-9

    def frequency_at(t):
        if t < start:
            return curve(0.64)
        return curve(0.64 + 0.1 * (1 - np.exp(-(t - start) / tau)))

    rising = edges_of(frequency_at, stop=8e-9)
    assert oscillator.port_lag(rising, start, 0.64, 0.74, fitted) == pytest.approx(tau, rel=0.05)


def test_port_lag_needs_edges_after_the_step():
    volts = [0.5, 0.7, 0.62, 0.75]
    fitted = oscillator.tuning_curve(volts, [curve(v) for v in volts], 15e9)
    with pytest.raises(ValueError):
        oscillator.port_lag(np.arange(0, 2e-9, 66e-12), 2e-9, 0.64, 0.74, fitted)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import wake  # noqa: E402

F_REF = 625e6
FIRST = 0.2e-9
VDD = 1.2
STANDBY, RELEASE = 2e-6, 3e-6
PUMP_DELAY = 0.15e-6
TAU = 0.2e-6


def record(stop=8e-6, band_after=5, pump_back=True, locked_before=True):
    t = np.arange(0, stop, 0.05e-9)
    enable = RELEASE + PUMP_DELAY
    pump_on = (t < STANDBY + 40e-9) | ((t >= enable) if pump_back else False)
    locked = ((t >= 1e-6) & (t < STANDBY + 50e-9) if locked_before else t < 0) | (t >= RELEASE + 1e-6)
    band = np.where(t >= RELEASE + 2e-6, band_after, 5)
    vctrl = np.full_like(t, 0.6)
    asleep = (t >= STANDBY + 40e-9) & (t < enable)
    vctrl[asleep] = 0.6 + 5e-3 * (t[asleep] - STANDBY - 40e-9) / (enable - STANDBY - 40e-9)
    vctrl[t >= enable] = 0.605
    # error in ns, outside any band before the pump restarts
    error = np.where(t < enable, 0.5, -0.4e-3 + 0.1 * np.exp(-(t - enable) / TAU))
    return {"time": t, "error": error, "vctrl": vctrl, "cp_en": VDD * pump_on,
            "locked": VDD * locked, "band": band.astype(float)}


def figures(data, band=5):
    return wake.relock(data, STANDBY, RELEASE, VDD, F_REF, FIRST, band, 20, 20e-12)


# PHASE ERROR SAMPLES
def test_errors_at_reference_edges():
    t = np.linspace(0, 1e-6, 1001)
    samples = wake.reference_errors(t, 1e3 * t, 0.1e-6, 0.2e-6, F_REF, FIRST)
    ticks = np.array([tick for tick, _ in samples])
    assert np.allclose(np.diff(ticks), 1 / F_REF)
    assert ticks[0] >= 0.1e-6 and ticks[0] - 0.1e-6 < 1 / F_REF
    assert ticks[-1] < 0.2e-6
    # error in ns, returned in seconds
    assert samples[0][1] == pytest.approx(1e-9 * 1e3 * ticks[0], rel=1e-9)


@pytest.mark.parametrize("bad", ["nan", "backwards", "outside", "short"])
def test_bad_error_records_fail(bad):
    t = np.linspace(0, 1e-6, 1001)
    error = np.zeros_like(t)
    start, end = 0.1e-6, 0.2e-6
    if bad == "nan":
        error[500] = math.nan
    elif bad == "backwards":
        t = t.copy()
        t[500] = t[498]
    elif bad == "outside":
        end = 2e-6
    else:
        t, error = t[:1], error[:1]
    with pytest.raises(ValueError):
        wake.reference_errors(t, error, start, end, F_REF, FIRST)


# STANDBY LEAKAGE
def test_drift_of_a_known_leakage():
    found = wake.leakage_drift({0.6: {"pump": 1.5e-9, "port": 0.5e-9}}, 40e-12, 100e-6)
    assert found["worst"] == pytest.approx(2e-9)
    assert found["drift"] == pytest.approx(5e-3)


@pytest.mark.parametrize("order", [(0.43, 0.77), (0.77, 0.43)])
def test_worst_level_by_magnitude_with_its_sign(order):
    currents = {0.43: {"pump": 3e-9, "port": 0.0}, 0.77: {"pump": -4e-9, "port": -1e-9}}
    found = wake.leakage_drift({level: currents[level] for level in order}, 50e-12, 100e-6)
    assert found["level"] == 0.77
    assert found["worst"] == pytest.approx(5e-9)
    assert found["drift"] == pytest.approx(-10e-3)


@pytest.mark.parametrize("leakage", [{}, {0.6: {}}, {0.6: {"pump": math.nan}}])
def test_missing_leakage_fails(leakage):
    with pytest.raises(ValueError):
        wake.leakage_drift(leakage, 40e-12, 100e-6)


# RELOCK
def test_relock_of_a_known_wake():
    found = figures(record())
    # 100 ps decays to the 20 ps band after TAU ln 5, counted from the release
    expected = PUMP_DELAY + TAU * math.log(5)
    assert found["settle"] == pytest.approx(expected, abs=2 / F_REF)
    assert found["enable"] == pytest.approx(PUMP_DELAY, abs=0.1e-9)
    assert found["locked"] == pytest.approx(1e-6, abs=0.1e-9)
    assert found["settled"] == pytest.approx(-0.4e-12, abs=1e-15)
    assert found["droop"] == pytest.approx(5e-3, rel=0.01)
    assert found["start_error"] == pytest.approx(100e-12, rel=0.01)


def test_slower_wake_reads_longer():
    fast = figures(record())
    global TAU
    saved, TAU = TAU, 2 * TAU
    try:
        slow = figures(record())
    finally:
        TAU = saved
    assert slow["settle"] - PUMP_DELAY == pytest.approx(2 * (fast["settle"] - PUMP_DELAY), rel=0.02)


@pytest.mark.parametrize("case", ["band", "pump", "unlocked", "short", "band_before"])
def test_broken_wakes_fail(case):
    data = {"band": lambda: record(band_after=6), "pump": lambda: record(pump_back=False),
            "unlocked": lambda: record(locked_before=False), "short": lambda: record(stop=3.2e-6),
            "band_before": lambda: record()}[case]()
    with pytest.raises(ValueError):
        figures(data, band=4 if case == "band_before" else 5)


# FREQUENCY AT THE RELEASE
def chirp_edges(f0, slope, stop):
    # rising edges of a frequency f0 + slope t
    t = np.linspace(0, stop, 200001)
    cycles = f0 * t + 0.5 * slope * t * t
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


def test_frequency_and_slope_of_a_chirp():
    rising = chirp_edges(15e9, 2e15, 10e-9)
    frequency, slope = wake.frequency_at(rising, 8e-9, 1e-9, 4)
    assert frequency == pytest.approx(15e9 + 2e15 * 7.5e-9, rel=1e-5)
    assert slope == pytest.approx(2e15, rel=0.02)


def test_stopped_oscillator_has_no_frequency():
    rising = chirp_edges(15e9, 0.0, 4e-9)
    with pytest.raises(ValueError):
        wake.frequency_at(rising, 8e-9, 1e-9, 4)
    with pytest.raises(ValueError):
        wake.frequency_at(rising, 4e-9, 1e-9, 1)


def test_settling_of_window_offsets():
    # 1% low at the start, decaying with 5 ns
    t = np.linspace(0, 40e-9, 400001)
    frequency = 15e9 * (1 - 0.01 * np.exp(-t / 5e-9))
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    rising = np.interp(np.arange(1, int(cycles[-1])), cycles, t)
    starts, offsets = wake.window_offsets(rising, 0.0, 40e-9, 1e-9, 15e9)
    assert len(starts) == 40
    ready = wake.settled_from(starts, offsets, 1e-3)
    # a window's mean is within 0.1% once exp(-t/5 ns) < 0.1, about 11.5 ns
    assert 9e-9 <= ready <= 12.5e-9
    with pytest.raises(ValueError):
        wake.settled_from(starts[:5], offsets[:5], 1e-3)


def test_window_without_edges_counts_as_stopped():
    rising = chirp_edges(15e9, 0.0, 3e-9) + 2e-9
    starts, offsets = wake.window_offsets(rising, 0.0, 5e-9, 1e-9, 15e9)
    assert offsets[0] == -1.0 and offsets[1] == -1.0
    assert wake.settled_from(starts, offsets, 1e-3) == pytest.approx(2e-9)


def test_worst_ratio_takes_the_farthest_period():
    assert wake.worst_ratio([2.6, 3.0, 3.002, 2.995, 3.0, 3.001], 3, 5) == pytest.approx(2.995)
    assert wake.worst_ratio([3.0, 3.0, 3.2, 3.0, 3.0], 3, 5) == pytest.approx(3.2)
    with pytest.raises(ValueError):
        wake.worst_ratio([3.0, 3.0], 3, 5)


# FEEDBACK COUNT
def prescaler_stage(f_fb, start, stop, step=1e-12):
    # first stage toggles on each feedback rising edge from start on
    t = np.arange(0, stop, step)
    flips = np.floor(np.clip(t - start, 0, None) * f_fb + (t >= start))
    return t, 1.2 * (flips % 2)


def test_eight_feedback_cycles_a_reference_cycle():
    period = 12.8e-9
    t, q0 = prescaler_stage(625e6, 5e-9 + 0.3e-9, 5e-9 + 2 * period + 1e-9)
    counts = wake.cycle_counts(t, q0, 0.6, [5e-9, 5e-9 + period, 5e-9 + 2 * period])
    assert list(counts) == [8, 8]


def test_slow_feedback_counts_fewer():
    period = 12.8e-9
    t, q0 = prescaler_stage(625e6 * 0.8, 5.3e-9, 5e-9 + 2 * period + 1e-9)
    counts = wake.cycle_counts(t, q0, 0.6, [5e-9, 5e-9 + period, 5e-9 + 2 * period])
    assert all(count < 8 for count in counts)


def test_count_outside_the_record_fails():
    t, q0 = prescaler_stage(625e6, 1e-9, 10e-9)
    with pytest.raises(ValueError):
        wake.cycle_counts(t, q0, 0.6, [1e-9, 13.8e-9])
    with pytest.raises(ValueError):
        wake.cycle_counts(t, q0, 0.6, [1e-9])


def test_whole_ilfd_periods_remove_the_pull():
    # periods of 64, 66 and 67 ps repeating, as an ILFD pulls the VCO every third cycle
    periods = np.tile([64e-12, 66e-12, 67e-12], 200)
    rising = np.concatenate([[0.0], np.cumsum(periods)])
    true = 3 / 197e-12
    frequency, slope = wake.frequency_at(rising, 30e-9, 1e-9, 4, multiple=3)
    assert frequency == pytest.approx(true, rel=1e-9)
    assert abs(slope) < 1e6 / 1e-9
    _, offsets = wake.window_offsets(rising, 0.0, 30e-9, 1e-9, true, multiple=3)
    assert np.max(np.abs(offsets)) < 1e-9

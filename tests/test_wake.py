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

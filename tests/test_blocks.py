import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
TREF = 1.6e-9


# PRINTED VALUES
def test_read_values():
    values = blocks.read_values(CASES / "values_good.txt", ["port_real", "port_imag"])
    assert values == {"port_real": 1.25e-6, "port_imag": 2.5e-5}


@pytest.mark.parametrize("name", ["values_blank.txt", "values_twice.txt", "values_nan.txt",
                                  "values_text.txt", "values_missing.txt"])
def test_bad_values_fail(name):
    with pytest.raises(ValueError):
        blocks.read_values(CASES / name, ["port_real", "port_imag"])


# OSCILLATOR
def test_frequency_of_a_sine():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = np.sin(2 * np.pi * 15e9 * t + 0.3)
    assert blocks.oscillation_frequency(t, v, 0.5e-9) == pytest.approx(15e9, rel=1e-5)


def test_trapezoidal_correction_raises_the_frequency():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = np.sin(2 * np.pi * 15e9 * t)
    step = 1 / (15e9 * 50)
    corrected = blocks.oscillation_frequency(t, v, 0.5e-9, step)
    assert corrected / 15e9 - 1 == pytest.approx((2 * math.pi / 50) ** 2 / 12, rel=0.01)


def test_too_few_cycles_fail():
    t = np.arange(0, 0.3e-9, 0.1e-12)
    with pytest.raises(ValueError):
        blocks.oscillation_frequency(t, np.sin(2 * np.pi * 15e9 * t), 0.0)
    with pytest.raises(ValueError):
        blocks.oscillation_frequency(t, np.zeros_like(t), 0.0)


# TUNING CURVE
def curve(vctrl, f0=15e9, kvco=500e6, bend=-200e6):
    return f0 + kvco * (vctrl - 0.6) + bend * (vctrl - 0.6) ** 2


def test_lock_point_and_slope():
    points = [(v, curve(v)) for v in (0.52, 0.6, 0.68)]
    vctrl, kvco = blocks.lock_point(points, curve(0.65))
    assert vctrl == pytest.approx(0.65, abs=1e-6)
    assert kvco == pytest.approx(500e6 - 2 * 200e6 * 0.05, rel=1e-6)
    assert blocks.slope_at(points, 0.43) == pytest.approx(500e6 + 2 * 200e6 * 0.17, rel=1e-6)


def test_lock_point_order_does_not_matter():
    points = [(v, curve(v)) for v in (0.68, 0.52, 0.6)]
    assert blocks.lock_point(points, 15e9)[0] == pytest.approx(0.6, abs=1e-6)


def test_falling_curve_fails():
    points = [(v, curve(v, kvco=-500e6, bend=0)) for v in (0.52, 0.6, 0.68)]
    with pytest.raises(ValueError):
        blocks.lock_point(points, 15e9)


def test_target_out_of_reach_fails():
    points = [(v, curve(v)) for v in (0.52, 0.6, 0.68)]
    with pytest.raises(ValueError):
        blocks.lock_point(points, 16e9)
    with pytest.raises(ValueError):
        blocks.lock_point(points[:2], 15e9)


# BANDS
def bands(codes, inverse0=1 / 15.9e9 ** 2, step=0.015 / 15e9 ** 2):
    return {code: 1 / math.sqrt(inverse0 + step * code) for code in codes}


def test_band_model_picks_the_nearest_band():
    model = blocks.band_model(bands((2, 8, 12)))
    truth = bands(range(16))
    for target in (14.7e9, 15.0e9, 15.3e9):
        expected = min(truth, key=lambda code: abs(truth[code] - target))
        assert blocks.nearest_band(model, target) == expected
    assert blocks.band_frequency(model, 5) == pytest.approx(truth[5], rel=1e-9)


def test_band_model_rising_with_code_fails():
    rising = {code: 14e9 + 0.1e9 * code for code in (2, 8)}
    with pytest.raises(ValueError):
        blocks.band_model(rising)
    with pytest.raises(ValueError):
        blocks.band_model({8: 15e9})


# PHASE ERROR
def decaying(start, tau_cycles, cycles, settled=0.0):
    return [(k * TREF, settled + start * math.exp(-k / tau_cycles)) for k in range(cycles)]


def test_settle_time_of_an_exponential():
    errors = decaying(150e-12, 20, 400, settled=-3e-12)
    # 150 ps falls inside 20 ps after ln(7.5) time constants
    expected = math.ceil(20 * math.log(150 / 20)) * TREF
    assert blocks.settle_time(errors, 20e-12) == pytest.approx(expected)
    assert blocks.settle_time(errors, 20e-12, start=-1e-6) == pytest.approx(expected + 1e-6)


def test_settle_time_follows_the_sign_of_the_error():
    late = decaying(150e-12, 20, 400)
    early = decaying(-150e-12, 20, 400)
    assert blocks.settle_time(late, 20e-12) == blocks.settle_time(early, 20e-12)
    longer = decaying(150e-12, 40, 400)
    assert blocks.settle_time(longer, 20e-12) > 1.9 * blocks.settle_time(late, 20e-12)


def test_unsettled_record_fails():
    ringing = [(k * TREF, 50e-12 * math.cos(k)) for k in range(400)]
    with pytest.raises(ValueError):
        blocks.settle_time(ringing, 20e-12)
    with pytest.raises(ValueError):
        blocks.settle_time(decaying(150e-12, 20, 30), 20e-12)


def test_settled_value_and_drift():
    ramp = [(k * TREF, 1e-12 * k) for k in range(100)]
    value, drift = blocks.settled_value(ramp, last=20)
    assert value == pytest.approx(89.5e-12)
    assert drift == pytest.approx(20e-12)


def test_phase_edges_of_a_ramp():
    t = np.linspace(0, 10 * TREF, 37)
    phase = 0.3 + t / TREF
    expected = (np.arange(1, 11) - 0.3) * TREF
    assert blocks.phase_edges(t, phase) == pytest.approx(expected, abs=1e-18)


def test_phase_edges_follow_the_frequency():
    t = np.linspace(0, 4 * TREF, 1001)
    slow = blocks.phase_edges(t, 0.5 * t / TREF)
    fast = blocks.phase_edges(t, 2 * t / TREF)
    assert len(fast) == 4 * len(slow)
    assert slow[0] == pytest.approx(2 * TREF)


def test_phase_edges_of_a_falling_or_coarse_phase_fail():
    t = np.linspace(0, 4 * TREF, 101)
    with pytest.raises(ValueError):
        blocks.phase_edges(t, -t / TREF)
    with pytest.raises(ValueError):
        blocks.phase_edges(t[::40], 3 * t[::40] / TREF)
    with pytest.raises(ValueError):
        blocks.phase_edges(t, t[:-1])

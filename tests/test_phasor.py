import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import phasor

CASES = ROOT / "tests" / "cases"


def uneven_time(stop, first=3e-12, second=11e-12):
    time, moment, index = [], 0.0, 0
    while moment < stop:
        time.append(moment)
        moment += first if index % 2 else second
        index += 1
    time.append(stop)
    return time


def tone(time, frequency, amplitude, degrees, offset=0.0):
    return [offset + amplitude * math.cos(2 * math.pi * frequency * t + math.radians(degrees)) for t in time]


def degrees_of(value):
    return math.degrees(cmath.phase(value))


# FUNDAMENTAL
@pytest.mark.parametrize("degrees", [0.0, 20.0, -10.0, 135.0, -170.0])
def test_phase_and_magnitude_on_uneven_steps(degrees):
    time = uneven_time(2.0e-9)
    value = phasor.fundamental(time, tone(time, 5.0333e9, 40e-6, degrees, offset=3e-3), 5.0333e9)
    assert abs(value) == pytest.approx(40e-6, rel=2e-3)
    assert degrees_of(value) == pytest.approx(degrees, abs=0.3)


def test_harmonics_and_dc_are_rejected():
    time = uneven_time(4.0e-9)
    frequency = 5.0333e9
    wave = [a + b + c for a, b, c in zip(tone(time, frequency, 1.0, 30.0, offset=0.7),
                                         tone(time, 2 * frequency, 0.8, 70.0),
                                         tone(time, 3 * frequency, 0.5, -40.0))]
    value = phasor.fundamental(time, wave, frequency)
    assert abs(value) == pytest.approx(1.0, rel=3e-3)
    assert degrees_of(value) == pytest.approx(30.0, abs=0.3)


def test_window_is_the_last_whole_periods():
    # a start-up transient in the first period must not reach the answer
    frequency = 1e9
    time = uneven_time(3.0e-9)
    wave = [(5.0 if t < 0.9e-9 else 0.0) + math.cos(2 * math.pi * frequency * t) for t in time]
    value = phasor.fundamental(time, wave, frequency, periods=2)
    assert abs(value) == pytest.approx(1.0, rel=3e-3)
    assert degrees_of(value) == pytest.approx(0.0, abs=0.3)


def test_fewer_than_one_period_raises():
    time = uneven_time(0.15e-9)
    with pytest.raises(phasor.PhasorError):
        phasor.fundamental(time, tone(time, 5e9, 1.0, 0.0), 5e9)


def test_more_periods_than_data_raises():
    time = uneven_time(1.0e-9)
    with pytest.raises(phasor.PhasorError):
        phasor.fundamental(time, tone(time, 5e9, 1.0, 0.0), 5e9, periods=6)


def test_time_going_back_raises():
    time = [0.0, 1e-10, 0.5e-10, 2e-10]
    with pytest.raises(phasor.PhasorError):
        phasor.fundamental(time, [0.0, 1.0, 0.0, 1.0], 5e9)


# SPREAD
def at(degrees, magnitude=1.0):
    return cmath.rect(magnitude, math.radians(degrees))


def test_spread_of_known_phases():
    assert phasor.spread_deg([at(0), at(20), at(-10)]) == pytest.approx(30.0, abs=1e-9)


def test_spread_finds_the_worst_pair_in_either_order():
    values = [at(5, 3.0), at(-40, 0.5), at(17, 1.2)]
    assert phasor.spread_deg(values) == pytest.approx(57.0, abs=1e-9)
    assert phasor.spread_deg(list(reversed(values))) == pytest.approx(57.0, abs=1e-9)
    assert phasor.spread_deg([values[1], values[0], values[2]]) == pytest.approx(57.0, abs=1e-9)


def test_spread_wraps_across_180():
    assert phasor.spread_deg([at(170), at(-170)]) == pytest.approx(20.0, abs=1e-9)
    assert phasor.spread_deg([at(0), at(180)]) == pytest.approx(180.0, abs=1e-9)
    assert phasor.spread_deg([at(-100), at(100)]) == pytest.approx(160.0, abs=1e-9)


def test_spread_of_sampled_currents():
    time = uneven_time(2.0e-9)
    frequency = 5.0333e9
    values = [phasor.fundamental(time, tone(time, frequency, amplitude, degrees), frequency)
              for amplitude, degrees in [(70e-6, 0.0), (4e-6, 20.0), (40e-6, -10.0)]]
    assert phasor.spread_deg(values) == pytest.approx(30.0, abs=0.5)


def test_zero_phasor_raises():
    with pytest.raises(phasor.PhasorError):
        phasor.spread_deg([at(0), 0j])


def test_single_phasor_raises():
    with pytest.raises(phasor.PhasorError):
        phasor.spread_deg([at(0)])


# FILES
def test_read_good_file():
    data = phasor.read_columns(CASES / "phasor_good.txt", ["a", "b"])
    assert list(data) == ["time", "a", "b"]
    assert data["time"][-1] == pytest.approx(2.0e-9)
    first = phasor.fundamental(data["time"], data["a"], 1e9)
    second = phasor.fundamental(data["time"], data["b"], 1e9)
    assert degrees_of(first) == pytest.approx(20.0, abs=0.3)
    assert abs(second) == pytest.approx(0.5, rel=2e-3)
    assert phasor.spread_deg([first, second]) == pytest.approx(30.0, abs=0.5)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        phasor.read_columns(CASES / "phasor_absent.txt", ["a"])


@pytest.mark.parametrize("name", ["phasor_empty.txt", "phasor_text.txt", "phasor_ragged.txt", "phasor_nan.txt"])
def test_garbled_file_raises(name):
    with pytest.raises(phasor.PhasorError):
        phasor.read_columns(CASES / name, ["a", "b"])


def test_missing_column_raises():
    with pytest.raises(phasor.PhasorError):
        phasor.read_columns(CASES / "phasor_no_b.txt", ["a", "b"])

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import ilfd  # noqa: E402
from measure.edges import read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
OUTPUT = 5e9
STEP = 2.5e-12


def record(frequency, stop=14e-9, phase_step=None):
    time = np.arange(0, stop, STEP)
    phase = 2 * np.pi * frequency * time
    if phase_step is not None:
        phase = phase + np.where(time > phase_step, np.pi / 2, 0.0)
    return time, 0.5 * np.sin(phase + 0.3)


# COUNTING
def test_count_whole_window():
    edges = np.arange(0, 20e-9, 1.6e-9)
    assert ilfd.count_cycles(edges, 1.6e-9, 9.6e-9) == pytest.approx(5.0)


def test_count_interpolates_open_cycles():
    edges = np.arange(0, 20e-9, 1.6e-9)
    assert ilfd.count_cycles(edges, 0.8e-9, 9.6e-9) == pytest.approx(5.5)


def test_count_tells_frequencies_a_step_apart():
    slow = ilfd.count_cycles(np.arange(0, 20e-9, 1 / 621e6), 6e-9, 14e-9)
    fast = ilfd.count_cycles(np.arange(0, 20e-9, 1 / 627e6), 6e-9, 14e-9)
    assert slow == pytest.approx(8e-9 * 621e6, rel=1e-6)
    assert fast == pytest.approx(8e-9 * 627e6, rel=1e-6)


def test_count_window_outside_edges_fails():
    with pytest.raises(ValueError):
        ilfd.count_cycles(np.arange(0, 10e-9, 1.6e-9), 6e-9, 14e-9)


def test_count_garbled_edges_fail():
    with pytest.raises(ValueError):
        ilfd.count_cycles([0, 2e-9, 1e-9, 3e-9], 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        ilfd.count_cycles([0, np.nan, 2e-9], 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        ilfd.count_cycles([0, 1e-9, 2e-9], 1.5e-9, 0.5e-9)


# CENTRING
def bank_counts(centre_code, step=0.009, window=8e-9, reference=625e6):
    # frequency falls as the code rises, target sits at centre_code
    return lambda code: window * reference * (1 + step) ** (centre_code - code)


@pytest.mark.parametrize("wanted", [0, 3, 7, 8, 12, 15])
def test_centre_finds_exact_code(wanted):
    code, seen = ilfd.centre_code(bank_counts(wanted), 8e-9 * 625e6)
    assert code == wanted
    assert len(seen) <= 5


def test_centre_takes_nearer_of_two():
    target = 5.0
    counts = {code: 6.0 - 0.1 * code for code in range(16)}
    # target between 10 (5.0) and 11 (4.9): nearer is 10
    code, _ = ilfd.centre_code(lambda c: counts[c], target)
    assert code == 10
    code, _ = ilfd.centre_code(lambda c: counts[c], 4.93)
    assert code == 11
    code, _ = ilfd.centre_code(lambda c: counts[c], 4.97)
    assert code == 10


def test_centre_clamps_at_the_ends():
    assert ilfd.centre_code(bank_counts(-4), 5.0)[0] == 0
    assert ilfd.centre_code(bank_counts(30), 5.0)[0] == 15


def test_centre_sign_of_bank():
    # a bank wired the other way round (frequency rising with code) lands at an end
    code, _ = ilfd.centre_code(lambda c: 5.0 * 1.009 ** (c - 7), 5.0)
    assert code != 7


# LOCK
def test_locked_record():
    time, wave = record(OUTPUT)
    locked, frequency, drift = ilfd.lock_state(time, wave, OUTPUT, 8e-9)
    assert locked
    assert frequency == pytest.approx(OUTPUT, rel=1e-5)
    assert drift < 1e-3


def test_pulled_record_is_not_locked():
    time, wave = record(OUTPUT * 1.002)
    locked, frequency, _ = ilfd.lock_state(time, wave, OUTPUT, 8e-9)
    assert not locked
    assert frequency == pytest.approx(OUTPUT * 1.002, rel=1e-5)


def test_record_at_twice_or_half_is_not_locked():
    for factor in (2.0, 0.5):
        time, wave = record(OUTPUT * factor)
        assert not ilfd.lock_state(time, wave, OUTPUT, 8e-9)[0]


def test_phase_slip_is_not_locked():
    time, wave = record(OUTPUT, phase_step=11e-9)
    locked, _, drift = ilfd.lock_state(time, wave, OUTPUT, 8e-9)
    assert not locked
    assert drift == pytest.approx(0.25, abs=0.01)


def test_slip_before_window_is_locked():
    time, wave = record(OUTPUT, phase_step=5e-9)
    assert ilfd.lock_state(time, wave, OUTPUT, 8e-9)[0]


def test_flat_record_is_not_locked():
    time = np.arange(0, 14e-9, STEP)
    assert not ilfd.lock_state(time, np.full_like(time, 0.1), OUTPUT, 8e-9)[0]


def test_garbled_lock_record_fails():
    time, wave = record(OUTPUT)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        ilfd.lock_state(time, wave, OUTPUT, 8e-9)
    with pytest.raises(ValueError):
        ilfd.lock_state(time[:10], wave[:10], OUTPUT, 0)
    with pytest.raises(ValueError):
        ilfd.lock_state(time, wave[:-1], OUTPUT, 8e-9)


# BISECTION
def test_lock_edge_low_and_high():
    locks = lambda frequency: 14.2e9 <= frequency <= 15.9e9  # noqa: E731
    low = ilfd.lock_edge(locks, 15e9, 13.5e9, 8)
    high = ilfd.lock_edge(locks, 15e9, 16.5e9, 8)
    assert 14.2e9 <= low < 14.2e9 + 1.5e9 / 256
    assert 15.9e9 - 1.5e9 / 256 < high <= 15.9e9


def test_lock_edge_reports_only_locked_frequencies():
    seen = []

    def locks(frequency):
        seen.append(frequency)
        return frequency >= 14.6e9

    low = ilfd.lock_edge(locks, 15e9, 14e9, 5)
    assert low >= 14.6e9
    assert low in seen


def test_inside_edge_steps_towards_centre():
    assert ilfd.inside_edge(14e9, 15e9, 0.005) == pytest.approx(14.07e9)
    assert ilfd.inside_edge(16e9, 15e9, 0.005) == pytest.approx(15.92e9)


@pytest.mark.parametrize("edge, centre, margin", [(15e9, 15e9, 0.005), (14.95e9, 15e9, 0.005),
                                                  (14e9, 15e9, 0.0), (14e9, 15e9, 1.0), (-14e9, 15e9, 0.005)])
def test_inside_edge_garbled(edge, centre, margin):
    with pytest.raises(ValueError):
        ilfd.inside_edge(edge, centre, margin)


# AMPLITUDE
def test_zero_peak():
    assert ilfd.zero_peak([0.35, 0.85, 0.6]) == pytest.approx(0.25)


def test_zero_peak_garbled():
    with pytest.raises(ValueError):
        ilfd.zero_peak([0.3])
    with pytest.raises(ValueError):
        ilfd.zero_peak([0.3, np.inf])


# FILE INPUT
def test_lock_from_file():
    data = read_wrdata(CASES / "ilfd_locked.txt")
    locked, _, _ = ilfd.lock_state(data["time"], data["d"], OUTPUT, 8e-9)
    assert locked


def test_missing_file_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "ilfd_absent.txt")


# LEVELS
def test_sample_interpolates():
    assert ilfd.sample([0, 1e-9, 2e-9], [0, 1.2, 1.2], 0.5e-9) == pytest.approx(0.6)


def test_sample_outside_record_fails():
    with pytest.raises(ValueError):
        ilfd.sample([0, 1e-9], [0, 1.2], 2e-9)
    with pytest.raises(ValueError):
        ilfd.sample([0, 1e-9], [0, np.nan], 0.5e-9)


def test_tone_picks_one_frequency():
    time = np.arange(0, 9e-9, 1e-12)
    values = 2.5 + 0.3 * np.sin(2 * np.pi * 15e9 * time) + 0.05 * np.sin(2 * np.pi * 5e9 * time)
    assert ilfd.tone(time, values, 15e9, 5e-9) == pytest.approx(0.3, rel=0.01)
    assert ilfd.tone(time, values, 5e9, 5e-9) == pytest.approx(0.05, rel=0.02)


def test_tone_garbled():
    time = np.arange(0, 9e-9, 1e-12)
    with pytest.raises(ValueError):
        ilfd.tone(time, np.full_like(time, np.nan), 15e9, 5e-9)
    with pytest.raises(ValueError):
        ilfd.tone(time, np.zeros_like(time), 15e9, 8.99e-9)

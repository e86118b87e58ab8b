import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import tuning  # noqa: E402

STEP = 1.33e-12


# OSCILLATION
def test_frequency_of_a_sine():
    time = np.arange(0, 1.6e-9, STEP)
    signal = 0.4 * np.sin(2 * np.pi * 15.02e9 * time + 0.3)
    assert tuning.frequency(time, signal, 0.8e-9) == pytest.approx(15.02e9, rel=1e-4)


def test_frequency_ignores_the_start():
    time = np.arange(0, 1.6e-9, STEP)
    slow = 0.4 * np.sin(2 * np.pi * 7.5e9 * time)
    fast = 0.4 * np.sin(2 * np.pi * 15e9 * time)
    signal = np.where(time < 0.8e-9, slow, fast)
    assert tuning.frequency(time, signal, 0.81e-9) == pytest.approx(15e9, rel=1e-3)


def test_frequency_needs_an_oscillation():
    time = np.arange(0, 1.6e-9, STEP)
    with pytest.raises(ValueError):
        tuning.frequency(time, 0.01 * np.ones_like(time), 0.8e-9)
    with pytest.raises(ValueError):
        tuning.frequency(time, np.sin(2 * np.pi * 2e9 * time), 0.8e-9)


def test_frequency_rejects_garbled_input():
    time = np.arange(0, 1.6e-9, STEP)
    signal = np.sin(2 * np.pi * 15e9 * time)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        tuning.frequency(time, signal, 0.8e-9)
    with pytest.raises(ValueError):
        tuning.frequency(time[::-1], signal, 0.8e-9)
    with pytest.raises(ValueError):
        tuning.frequency(time[:-1], signal, 0.8e-9)


def test_settled_rise_of_a_first_order_node():
    tau, final = 5.2e-9, 5.0
    time = np.arange(0.8e-9, 1.6e-9, STEP)
    for start in (8.0, 2.0):
        rise = final + (start - final) * np.exp(-time / tau)
        assert tuning.settled_rise(time, rise, tau) == pytest.approx(final, abs=0.05)


def test_settled_rise_needs_samples():
    with pytest.raises(ValueError):
        tuning.settled_rise([0.0, 1e-9], [1.0, 2.0], 5e-9)


# TUNING CURVES
def test_vctrl_at_inverts_a_curve():
    vctrls = [0.3, 0.6, 0.9]
    freqs = [14.8e9, 15.0e9, 15.1e9]
    assert tuning.vctrl_at(vctrls, freqs, 14.9e9) == pytest.approx(0.45)
    assert tuning.vctrl_at(vctrls, freqs, 15.05e9) == pytest.approx(0.75)
    assert tuning.vctrl_at(vctrls[::-1], freqs[::-1], 15.05e9) == pytest.approx(0.75)


def test_vctrl_at_extrapolates_at_both_ends():
    vctrls = [0.3, 0.6, 0.9]
    freqs = [14.8e9, 15.0e9, 15.1e9]
    assert tuning.vctrl_at(vctrls, freqs, 14.7e9) == pytest.approx(0.15)
    assert tuning.vctrl_at(vctrls, freqs, 15.2e9) == pytest.approx(1.2)


def test_vctrl_at_rejects_a_falling_curve():
    with pytest.raises(ValueError):
        tuning.vctrl_at([0.3, 0.6, 0.9], [15.1e9, 15.0e9, 14.8e9], 15.0e9)
    with pytest.raises(ValueError):
        tuning.vctrl_at([0.3], [15.0e9], 15.0e9)


def test_kvco_spread_in_both_orders():
    assert tuning.kvco_spread_pct([440e6, 560e6]) == pytest.approx(12.0)
    assert tuning.kvco_spread_pct([560e6, 500e6, 440e6]) == pytest.approx(12.0)


def test_kvco_spread_rejects_a_negative_slope():
    with pytest.raises(ValueError):
        tuning.kvco_spread_pct([500e6, -10e6])


# BAND SWEEP
BANK = [15.9e9 - 0.15e9 * band for band in range(16)]


def test_bands_around_reach_one_band_beyond_each_end():
    calls = []

    def middle(band):
        calls.append(band)
        return BANK[band]

    # 15.45 GHz (band 3) down to 14.55 GHz (band 9), with 2 and 10 beyond
    assert tuning.bands_around(middle, 5, 14.5e9, 15.5e9, 16) == list(range(2, 11))
    assert sorted(calls) == list(range(2, 11))


def test_bands_around_from_a_start_outside_the_range():
    for start in (0, 13):
        assert tuning.bands_around(BANK.__getitem__, start, 14.5e9, 15.5e9, 16) == \
            list(range(min(start, 2), max(start, 10) + 1))


def test_bands_around_stop_at_the_bank_ends():
    assert tuning.bands_around(BANK.__getitem__, 5, 13e9, 17e9, 16) == list(range(16))


def test_bands_around_need_a_start_in_the_bank():
    with pytest.raises(ValueError):
        tuning.bands_around(BANK.__getitem__, 16, 14.5e9, 15.5e9, 16)
    with pytest.raises(ValueError):
        tuning.bands_around(BANK.__getitem__, 5, 15.5e9, 14.5e9, 16)


# BAND SEARCH
def test_landings_follow_the_nearest_band():
    bands = {7: 15.14e9, 8: 15.0e9, 9: 14.86e9}
    landings = tuning.search_landings(bands, 14.95e9, 15.05e9, 0.0)
    assert landings == [(8, pytest.approx(14.95e9), pytest.approx(15.05e9))]


def test_landings_take_the_count_error_on_both_sides():
    bands = {7: 15.14e9, 8: 15.0e9, 9: 14.86e9}
    landings = dict((band, (first, last)) for band, first, last in
                    tuning.search_landings(bands, 14.7e9, 15.3e9, 15e6, targets=601))
    # halfway between 8 and 9 lies at 14.93 GHz; either band may win within 15 MHz of it
    assert landings[8][0] == pytest.approx(14.915e9, abs=2e6)
    assert landings[9][1] == pytest.approx(14.945e9, abs=2e6)
    assert landings[7][0] == pytest.approx(15.055e9, abs=2e6)
    assert landings[8][1] == pytest.approx(15.085e9, abs=2e6)


def test_landings_need_bands():
    with pytest.raises(ValueError):
        tuning.search_landings({8: 15e9}, 14.7e9, 15.3e9, 15e6)

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import edges  # noqa: E402

CASES = ROOT / "tests" / "cases"
TREF = 1.6e-9
STEP = 1e-12


# SYNTHETIC WAVEFORMS
def pulses(t, rising_edges, rise=20e-12):
    v = np.zeros_like(t)
    for edge in rising_edges:
        v += np.clip((t - edge) / rise, 0, 1) - np.clip((t - edge - TREF / 2) / rise, 0, 1)
    return v


def loop_record(lags=None, vctrl_slope=1e6, common_slope=0.0, cycles=16):
    lags = np.full(cycles, 150e-12) if lags is None else np.asarray(lags)
    t = np.arange(0, (cycles + 0.5) * TREF, STEP)
    ref_edges = 0.4e-9 + np.arange(cycles) * TREF
    vco = 0.25 * np.sin(2 * np.pi * 24 / TREF * (t - ref_edges[0] - lags[0]))
    return {
        "time": t,
        "ref": pulses(t, ref_edges),
        "fb": pulses(t, ref_edges + lags),
        "vctrl": 0.6 + vctrl_slope * t,
        "vcop": 0.6 + common_slope * t + vco,
        "vcon": 0.6 + common_slope * t - vco,
    }


def write_record(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")


def shrinking_errors(start, count, factor=0.9):
    return [(k * TREF, start * factor ** k) for k in range(count)]


# FILE INPUT
def test_read_good_file():
    data = edges.read_wrdata(CASES / "edges_good.txt")
    assert list(data) == ["time", "ref", "fb", "vctrl", "vco"]
    assert data["time"][1] == pytest.approx(2e-12)
    assert data["vctrl"][2] == pytest.approx(0.601)
    assert len(data["vco"]) == 3


@pytest.mark.parametrize("name", [
    "edges_missing.txt", "edges_empty.txt", "edges_no_header.txt", "edges_ragged.txt",
    "edges_text.txt", "edges_one_row.txt", "edges_log_line.txt", "edges_nan.txt",
    "edges_time_back.txt",
])
def test_read_bad_file_raises(name):
    with pytest.raises(ValueError):
        edges.read_wrdata(CASES / name)


# CROSSINGS
def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert edges.crossings(t, v, 0.25) == pytest.approx([1.25])
    assert len(edges.crossings(t, v, 0.25, rising=False)) == 0


def test_crossings_count_one_edge_a_cycle():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    rising = edges.crossings(t, v, 0.0)
    falling = edges.crossings(t, v, 0.0, rising=False)
    assert len(rising) == 10 and len(falling) == 10
    assert np.diff(rising) == pytest.approx(np.full(9, 1e-9), abs=1e-15)
    assert rising[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * 1e9), abs=1e-15)


# PHASE ERRORS
def test_late_feedback_is_positive():
    ref = np.arange(10) * TREF
    errors = edges.phase_errors(ref, ref + 150e-12)
    assert len(errors) == 10
    assert [error for _, error in errors] == pytest.approx([150e-12] * 10)


def test_early_feedback_is_negative():
    ref = np.arange(10) * TREF
    errors = edges.phase_errors(ref, ref - 150e-12)
    assert errors[0][1] == pytest.approx(-150e-12)
    assert errors[0][0] == pytest.approx(0.0)


def test_unpaired_reference_edges_are_dropped():
    ref = np.arange(10) * TREF
    errors = edges.phase_errors(ref, ref[3:7] + 100e-12)
    assert [t for t, _ in errors] == pytest.approx(list(ref[3:7]))


@pytest.mark.parametrize("ref, fb", [([0.0], [0.0, 1.0]), ([0.0, 1.0], [0.5]), ([], [])])
def test_too_few_edges_raise(ref, fb):
    with pytest.raises(ValueError):
        edges.phase_errors(ref, fb)


# SETTLING
@pytest.mark.parametrize("order", [1, -1])
def test_settled_error_takes_worst_in_either_order(order):
    tail = [1e-12, -3e-12, 0.5e-12, 2e-12]
    errors = [(k * TREF, error) for k, error in enumerate([100e-12] * 5 + tail[::order])]
    figures = edges.settle_figures(errors, last=4)
    assert figures["settled_error_ps"] == pytest.approx(3.0)
    assert figures["wander_ps"] == pytest.approx(5.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_error_is_magnitude(sign):
    errors = [(k * TREF, sign * error) for k, error in enumerate([4e-12, 1e-12, 2e-12])]
    figures = edges.settle_figures(errors, last=3)
    assert figures["settled_error_ps"] == pytest.approx(4.0)
    assert figures["wander_ps"] == pytest.approx(3.0)


def test_settle_window_excludes_early_cycles():
    errors = [(k * TREF, error) for k, error in enumerate([150e-12, 1e-12, -1e-12])]
    assert edges.settle_figures(errors, last=2)["settled_error_ps"] == pytest.approx(1.0)


def test_too_few_cycles_raise():
    with pytest.raises(ValueError):
        edges.settle_figures(shrinking_errors(150e-12, 9), last=10)


def test_settle_time():
    errors = [(5e-9 + k * TREF, error) for k, error in enumerate([150e-12, 50e-12, -3e-12, 1e-12, 0.5e-12])]
    assert edges.settle_time(errors, 2e-12) == pytest.approx(2 * TREF)
    with pytest.raises(ValueError):
        edges.settle_time(errors[:3], 2e-12)


# DIVIDE RATIO
def test_ratio_of_sine_to_square():
    data = loop_record()
    t = data["time"]
    vco_edges = edges.crossings(t, data["vcop"] - data["vcon"], 0.0)
    fb_edges = edges.crossings(t, data["fb"], 0.5)
    assert edges.divide_ratio(vco_edges, fb_edges, cycles=10) == pytest.approx(24, abs=1e-3)


def test_fractional_ratio():
    fb = np.arange(12) * TREF
    vco = np.arange(0, 12 * 24.25 + 2) * TREF / 24.25 + 0.3 * TREF / 24.25
    assert edges.divide_ratio(vco, fb, cycles=10) == pytest.approx(24.25)


def test_ratio_needs_enough_feedback_edges():
    fb = np.arange(5) * TREF
    vco = np.arange(0, 24 * 5) * TREF / 24
    with pytest.raises(ValueError):
        edges.divide_ratio(vco, fb, cycles=10)


def test_ratio_needs_vco_edges_across_window():
    fb = np.arange(12) * TREF
    vco = np.arange(0, 24 * 6) * TREF / 24
    with pytest.raises(ValueError):
        edges.divide_ratio(vco, fb, cycles=10)


# CORRECTION SIGN
def vctrl_ramp(slope):
    t = np.linspace(0, 20 * TREF, 201)
    return t, 0.6 + slope * t


@pytest.mark.parametrize("start, slope, factor, expected", [
    (150e-12, 1e6, 0.9, 1),      # late, vctrl rises, error falls
    (150e-12, -1e6, 0.9, 0),     # late, vctrl falls
    (150e-12, 1e6, 1.1, 0),      # late, vctrl rises, error grows
    (-150e-12, -1e6, 0.9, 1),    # early, vctrl falls, error falls
    (-150e-12, 1e6, 0.9, 0),     # early, vctrl rises
    (150e-12, 0.0, 0.9, 0),      # vctrl does not move
])
def test_correction_sign(start, slope, factor, expected):
    t, v = vctrl_ramp(slope)
    assert edges.correction_right(shrinking_errors(start, 5, factor), t, v, cycles=3) == expected


def test_correction_needs_vctrl_over_first_cycles():
    t = np.linspace(2 * TREF, 20 * TREF, 100)
    with pytest.raises(ValueError):
        edges.correction_right(shrinking_errors(150e-12, 5), t, 0.6 + t, cycles=3)


# COMMAND LINE
def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_record(path, loop_record(common_slope=50e6))
    assert edges.main([str(path), "--vco", "vcop", "vcon"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["start_error_ps"]) == pytest.approx(150, abs=0.01)
    assert float(lines["settled_error_ps"]) == pytest.approx(150, abs=0.01)
    assert float(lines["wander_ps"]) == pytest.approx(0, abs=0.01)
    assert float(lines["divide_ratio"]) == pytest.approx(24, abs=1e-3)
    assert lines["correction_right"] == "0"


def test_main_sees_a_right_correction(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_record(path, loop_record(lags=150e-12 * 0.8 ** np.arange(16)))
    assert edges.main([str(path), "--vco", "vcop", "vcon"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["start_error_ps"]) == pytest.approx(150, abs=0.01)
    assert lines["correction_right"] == "1"

    write_record(path, loop_record(lags=150e-12 * 0.8 ** np.arange(16), vctrl_slope=-1e6))
    assert edges.main([str(path), "--vco", "vcop", "vcon"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["correction_right"] == "0"


def test_main_single_ended_vco(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_record(path, loop_record())
    assert edges.main([str(path), "--vco", "vcop"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["divide_ratio"]) == pytest.approx(24, abs=1e-3)


@pytest.mark.parametrize("name", ["edges_missing.txt", "edges_ragged.txt", "edges_text.txt", "edges_good.txt"])
def test_main_fails_on_bad_input(name, capsys):
    assert edges.main([str(CASES / name)]) != 0
    assert capsys.readouterr().out == ""


def test_main_fails_on_unknown_vector(tmp_path):
    path = tmp_path / "loop.txt"
    write_record(path, loop_record())
    assert edges.main([str(path), "--vco", "vco"]) != 0


# DRIFT
def test_drift_of_a_ramp():
    errors = [(k * TREF, 20e-12 - 0.05e-12 * k) for k in range(100)]
    assert edges.drift(errors, window=40) == pytest.approx(0.5e-12, rel=1e-6)


def test_drift_sees_the_top_of_an_overshoot():
    # a turn at the boundary of the two windows: flat there, steep either side
    errors = [(k * TREF, 10e-12 - 0.002e-12 * (k - 60) ** 2) for k in range(100)]
    assert edges.drift(errors, window=40) > 0.5e-12


def test_drift_of_a_settled_error_with_noise():
    noise = np.random.default_rng(3).normal(0, 0.2e-12, 100)
    errors = [(k * TREF, 4e-12 + noise[k]) for k in range(100)]
    assert edges.drift(errors, window=40) < 0.1e-12


def test_drift_needs_two_windows():
    with pytest.raises(ValueError):
        edges.drift(shrinking_errors(100e-12, 79), window=40)

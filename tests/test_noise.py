import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"


# INTEGRATION
def test_flat_spectrum():
    f = np.logspace(4, math.log10(40e6), 30)
    total = noise.integrate(f, np.full_like(f, 1e-12))
    assert total == pytest.approx(1e-12 * (40e6 - 10e3), rel=1e-9)


def test_falling_spectrum():
    f = np.logspace(4, math.log10(40e6), 12)
    total = noise.integrate(f, 1e2 / f ** 2)
    assert total == pytest.approx(1e2 * (1 / 10e3 - 1 / 40e6), rel=1e-9)


def test_band_edges_cut():
    f = np.logspace(3, 8, 51)
    total = noise.integrate(f, np.full_like(f, 2e-12))
    assert total == pytest.approx(2e-12 * (40e6 - 10e3), rel=1e-6)


def test_jitter_from_flat_phase_noise():
    # -100 dBc/Hz over the band at 15 GHz
    f = np.logspace(4, math.log10(40e6), 10)
    s_phi = np.full_like(f, 2e-10)
    expected = math.sqrt(2e-10 * (40e6 - 10e3)) / (2 * math.pi * 15e9) * 1e15
    assert noise.jitter_fs(f, s_phi, 15e9) == pytest.approx(expected, rel=1e-9)


def test_short_grid_fails():
    f = np.logspace(5, 7, 10)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.ones_like(f))


def test_zero_spectrum_fails():
    f = np.logspace(4, 8, 10)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.zeros_like(f))


# SAMPLED EDGES
def test_edge_noise_folds_above_half_reference():
    f = np.logspace(3, 11, 161)
    s_v = np.full_like(f, 1e-16)
    offsets = np.array([1e5, 1e6])
    s_t = noise.timing_spectrum(f, s_v, 1e10, 625e6, offsets)
    folded = 2 / 625e6 * 1e-16 * (1e11 - 312.5e6)
    assert s_t == pytest.approx((1e-16 + folded) / 1e20, rel=1e-3)


# IMPULSE SENSITIVITY
def kicked_record(response, charge=5e-15, period=1 / 15e9, kicks=24, spacing=4, steps=200):
    times = noise.kick_times(1e-9, period, kicks, spacing)
    t = np.arange(0, times[-1] + (spacing + 1) * period, period / steps)
    omega = 2 * math.pi / period
    phase = omega * t
    applied = []
    for time in times:
        theta = (omega * time + sum(applied)) % (2 * math.pi)
        step = response(theta) * charge
        applied.append(step)
        phase = phase + np.where(t >= time, step, 0.0)
    return t, np.sin(phase), times, charge


def test_isf_known_response():
    def response(theta):
        return 2e12 * (math.cos(theta) + 0.3)

    t, v, times, charge = kicked_record(response)
    phases, steps = noise.isf_from_record(t, v, times, charge)
    expected = np.array([response(theta) for theta in phases])
    assert steps == pytest.approx(expected, abs=0.02 * 2e12)
    h_rms, h_dc = noise.isf_moments(phases, steps)
    assert h_dc == pytest.approx(0.3 * 2e12, rel=0.05)
    assert h_rms == pytest.approx(2e12 * math.sqrt(0.5 + 0.09), rel=0.03)


def test_isf_sign():
    # charge at the rising zero crossing advances the wave
    t, v, times, charge = kicked_record(lambda theta: 1e12 * math.cos(theta))
    phases, steps = noise.isf_from_record(t, v, times, charge)
    near_rise = np.cos(phases) > 0.9
    assert near_rise.any() and np.all(steps[near_rise] > 0)
    near_fall = np.cos(phases) < -0.9
    assert near_fall.any() and np.all(steps[near_fall] < 0)


def test_isf_flat_record_fails():
    t = np.linspace(0, 2e-9, 4000)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_record(t, np.zeros_like(t), [1e-9], 5e-15)


def test_isf_moments_of_cosine():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    h_rms, h_dc = noise.isf_moments(phases, np.cos(phases))
    assert h_rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(h_dc) < 1e-3


def test_hajimiri_white_region():
    # L(1 MHz) of a known sensitivity and current noise
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    points = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    s_phi = noise.cycle_phase_noise(np.array([1e6]), phases, np.full(24, 1e12), points,
                                    np.full(12, 1e-22), [])
    assert s_phi[0] == pytest.approx(1e24 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_cyclostationary_white_noise():
    # noise present only where the sensitivity is largest counts fully there
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    points = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    white = np.where(np.cos(points) > 0.99, 12e-22, 0.0)
    s_phi = noise.cycle_phase_noise(np.array([1e6]), phases, 1e12 * np.cos(phases), points,
                                    white, [])
    assert s_phi[0] == pytest.approx(1e24 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-6)


def test_slow_noise_through_mean_sensitivity():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    points = np.linspace(0, 2 * math.pi, 12, endpoint=False)
    slow = np.full((12, 2), 2e-10)
    offsets = np.array([1e4, 1e5])
    odd = noise.cycle_phase_noise(offsets, phases, 1e12 * np.cos(phases), points,
                                  np.zeros(12), [(points, slow)])
    assert np.all(odd < 1e-6 * 4e-20 * 1e24 / (2 * math.pi * offsets) ** 2)
    offset = noise.cycle_phase_noise(offsets, phases, 1e12 * (0.5 + np.cos(phases)), points,
                                     np.zeros(12), [(points, slow)])
    assert offset == pytest.approx(0.25e24 * 4e-20 / (2 * math.pi * offsets) ** 2, rel=1e-6)
    # a tail whose sign follows the sensitivity adds up instead of cancelling
    signed = slow * np.sign(np.cos(points))[:, None]
    tail = noise.cycle_phase_noise(offsets, phases, 1e12 * np.cos(phases), points,
                                   np.zeros(12), [(points, signed)])
    assert np.all(tail > 0.3 * 1e24 * 4e-20 / (2 * math.pi * offsets) ** 2)


# NGSPICE OUTPUT
def test_raw_good_file():
    table = noise.read_raw(CASES / "noise_good.txt")
    assert table["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    spectra = noise.device_spectra(table)
    assert set(spectra) == {"xa.xm1", "xb.xm2"}
    assert spectra["xb.xm2"][0] == pytest.approx(16e-18)
    assert noise.select(spectra, ["xa."])[2] == pytest.approx(0.36e-18)


@pytest.mark.parametrize("name", ["noise_short.txt", "noise_text.txt", "noise_nan.txt",
                                  "noise_empty.txt", "noise_log.txt", "noise_missing.txt"])
def test_raw_bad_file_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / name)


def test_device_noise_must_add_up():
    table = noise.read_raw(CASES / "noise_unbalanced.txt")
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(table)


def test_unknown_device_fails():
    spectra = noise.device_spectra(noise.read_raw(CASES / "noise_good.txt"))
    with pytest.raises(noise.NoiseError):
        noise.select(spectra, ["xlpf."])


def test_deck_without_output_fails(tmp_path):
    deck = "* no output\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(noise.NoiseError):
        noise.run_deck(tmp_path, "empty", deck, ["never.raw"])


def test_foreign_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("osdi vcodiv.osdi\n")
    with pytest.raises(noise.NoiseError):
        noise.write_spiceinit(tmp_path)


def test_deck_error_fails(tmp_path):
    deck = "* broken\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(noise.NoiseError):
        noise.run_deck(tmp_path, "broken", deck, [])


# STAGES
@pytest.fixture
def chain(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_cells.spice"))


def test_stage_takes_its_stack(chain):
    assert noise.stage_devices("chain", "mid") == ["xm1", "xm2", "xm3"]
    assert noise.stage_devices("chain", "out") == ["xm4", "xm5"]


def test_stage_copy_keeps_gate_loads(chain):
    text, ports = noise.stage_copy("chain", ["mid"])
    assert ports == ["in", "en", "vdd", "vss", "mid"]
    assert "XM4_load vdd mid vdd vdd sg13_lv_pmos" in text
    assert "XM5_load vss mid vss vss sg13_lv_nmos" in text
    assert "XM6" not in text


def test_probe_brings_out_nodes(chain):
    text = noise.probe_cell("chain", ["mid", "n1"])
    assert text.splitlines()[0] == ".subckt chain_probe in out en vdd vss mid n1"
    assert text.count("XM") == 6 and text.rstrip().endswith(".ends")


def test_unknown_cell_fails(chain):
    with pytest.raises(noise.NoiseError):
        noise.stage_devices("nosuchcell", "out")
    with pytest.raises(noise.NoiseError):
        noise.probe_cell("nosuchcell", ["mid"])


def test_edge_slope_of_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.4e-9) * 2e10, 0, 1.2)
    assert noise.edge_slope(t, v, 0.6, 0.6e-9) == pytest.approx(2e10, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.edge_slope(t, v, 0.6, 0.3e-9)


# LOOP SHAPING
def test_loop_responses_split():
    low_pass, high_pass = noise.loop_responses(noise.LOOP, np.array([1e4, 1e9]))
    assert abs(low_pass[0]) == pytest.approx(1, abs=0.01)
    assert abs(high_pass[0]) < 0.01
    assert abs(high_pass[1]) == pytest.approx(1, abs=0.01)
    assert abs(low_pass[1]) < 0.01

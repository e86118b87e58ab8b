import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import phasor, spur  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "pfdcp.py"
REFERENCE = 625e6


def uneven_time(stop, first=7e-12, second=13e-12):
    time, moment, index = [], 0.0, 0
    while moment < stop:
        time.append(moment)
        moment += first if index % 2 else second
        index += 1
    time.append(stop)
    return time


def ripple_wave(time, amplitude, drift=0.0, level=0.6, degrees=30.0):
    return [level + drift * t + amplitude * math.cos(2 * math.pi * REFERENCE * t + math.radians(degrees))
            for t in time]


# RIPPLE
def test_tone_on_a_drifting_level():
    # 2 mV over the run is far larger than the tone, and must not reach the answer
    time = uneven_time(14.6e-9)
    wave = ripple_wave(time, 220e-6, drift=2e-3 / 14.6e-9)
    assert spur.ripple(time, wave, REFERENCE, 4) == pytest.approx(220e-6, rel=1e-2)


def test_drift_alone_reads_near_zero():
    time = uneven_time(14.6e-9)
    wave = ripple_wave(time, 0.0, drift=2e-3 / 14.6e-9)
    assert spur.ripple(time, wave, REFERENCE, 4) < 1e-7


def test_too_few_periods_fail():
    time = uneven_time(5e-9)
    with pytest.raises(phasor.PhasorError):
        spur.ripple(time, ripple_wave(time, 1e-4), REFERENCE, 4)


# SIDEBAND
def test_sideband_by_hand():
    # 610 MHz/V times 220 uV is 134.2 kHz of deviation, over twice 625 MHz
    assert spur.spur_dbc(220e-6, 610e6, REFERENCE) == pytest.approx(-79.383, abs=0.01)


def test_sideband_doubles_with_amplitude():
    assert spur.spur_dbc(440e-6, 610e6, REFERENCE) - spur.spur_dbc(220e-6, 610e6, REFERENCE) == pytest.approx(
        6.0206, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.0, -1e-4])
def test_sideband_needs_a_positive_amplitude(amplitude):
    with pytest.raises(ValueError):
        spur.spur_dbc(amplitude, 610e6, REFERENCE)


# POST SCRIPT
def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def write_lock(folder, first, second):
    time = uneven_time(14.6e-9)
    rows = ["time v(xvco.varp1) v(xvco.varp2)"]
    rows += [f"{t:.15e} {a:.12e} {b:.12e}" for t, a, b in
             zip(time, ripple_wave(time, first), ripple_wave(time, second, degrees=-60.0))]
    (folder / "pfdcp_lock.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("first, second", [(300e-6, 100e-6), (100e-6, 300e-6)])
def test_post_takes_the_larger_ripple(tmp_path, first, second):
    write_lock(tmp_path, first, second)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ripple_uv"]) == pytest.approx(300, rel=1e-2)
    assert float(figures["spur_dbc"]) == pytest.approx(spur.spur_dbc(300e-6, 610e6, REFERENCE), abs=0.1)


def test_post_fails_without_its_file(tmp_path):
    assert run_post(tmp_path).returncode != 0


@pytest.mark.parametrize("case", ["pfdcp_text.txt", "pfdcp_one_node.txt"])
def test_post_fails_on_garbled_file(tmp_path, case):
    (tmp_path / "pfdcp_lock.txt").write_text((CASES / case).read_text())
    assert run_post(tmp_path).returncode != 0

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import injection, phasor

OUTPUT_HZ = 5e9
INPUT_HZ = 3 * OUTPUT_HZ
PERIODS = 4
STEPS = 400
TANK_V = 0.3
INPUT_V = 0.3
TAIL_A = 2e-3


def waveforms(odd, even, orientation=1.0, units=0):
    """Columns of a driven copy and of its reference with the input inverted.

    Every injector carries an odd term odd * vin * vout^2, which mixes down to
    the output frequency with the input's phase, and an even term
    even * vin^2 * vout, which lands in phase with the output.
    """
    period = 1 / OUTPUT_HZ
    time = [k * PERIODS * period / (PERIODS * STEPS) for k in range(PERIODS * STEPS + 1)]
    vout = [TANK_V * math.cos(2 * math.pi * OUTPUT_HZ * t) for t in time]
    data = {"time": time, "outp": [0.6 + v / 2 for v in vout], "outn": [0.6 - v / 2 for v in vout],
            "cm": [0.6] * len(time), "ref_cm": [0.6] * len(time)}
    for prefix, polarity in (("", 1.0), ("ref_", -1.0)):
        vin = [polarity * INPUT_V * math.cos(2 * math.pi * INPUT_HZ * t + 0.7) for t in time]
        # current into the tank, split into each injector's own orientation
        into = [orientation * (odd * x * v * v + even * x * x * v) for x, v in zip(vin, vout)]
        data[prefix + "m1a"] = [-i * (1 if v >= 0 else -1) for i, v in zip(into, vout)]
        data[prefix + "m1b"] = data[prefix + "m1a"]
        data[prefix + "m2"] = [-i * (1 if v >= 0 else -1) for i, v in zip(into, vout)]
        data[prefix + "m4"] = [TAIL_A + 2 * i for i in into]
        for unit in range(units):
            data[prefix + "mu%d" % unit] = [TAIL_A / 4] * len(time)
    data["m3a"] = [0.0] * len(time)
    data["m3b"] = [1.0] * len(time)
    return data


def fundamentals(waves, time):
    return {name: phasor.fundamental(time, wave, OUTPUT_HZ, PERIODS) for name, wave in waves.items()}


def odd_only(odd):
    return fundamentals(injection.injections(waveforms(odd, 0.0), "ref_", 0), waveforms(odd, 0.0)["time"])


def test_odd_term_is_read_in_full():
    data = waveforms(1.0, 0.0)
    for name, value in fundamentals(injection.injections(data, "ref_", 0), data["time"]).items():
        # vin vout^2 at the output frequency: 1/4 of the product's peak, with the input's phase
        assert abs(value) == pytest.approx(INPUT_V * TANK_V ** 2 / 4, rel=1e-3)
        assert math.degrees(cmath.phase(value)) == pytest.approx(math.degrees(0.7), abs=0.2)


def test_planted_even_term_cancels():
    clean = odd_only(1.0)
    data = waveforms(1.0, 5.0)
    planted = fundamentals(injection.injections(data, "ref_", 0), data["time"])
    for name in clean:
        assert planted[name] == pytest.approx(clean[name], rel=1e-6, abs=1e-12)


def test_planted_even_term_moves_the_earlier_reading():
    data = waveforms(1.0, 5.0)
    for copy in ("m1a", "m1b", "m2", "m4"):
        data["ref_" + copy] = [0.0 if copy != "m4" else TAIL_A] * len(data["time"])
    held = fundamentals(injection.held_injections(data, "ref_", 0), data["time"])
    clean = odd_only(1.0)
    assert abs(math.degrees(cmath.phase(held["m2"] / clean["m2"]))) > 20


def test_planted_inverted_sign_reads_half_a_turn():
    data = waveforms(1.0, 0.0)
    flipped = waveforms(1.0, 0.0, orientation=-1.0)
    upright = fundamentals(injection.injections(data, "ref_", 0), data["time"])
    inverted = fundamentals(injection.injections(flipped, "ref_", 0), flipped["time"])
    for name in upright:
        assert phasor.angle_between(upright[name], inverted[name]) == pytest.approx(180.0, abs=0.1)


def test_tail_units_that_are_on_are_summed():
    data = waveforms(1.0, 0.0, units=2)
    data["mu1"] = [value + 1e-4 * math.cos(2 * math.pi * OUTPUT_HZ * t) for value, t in zip(data["mu1"], data["time"])]
    with_units = fundamentals(injection.injections(data, "ref_", 2), data["time"])["m4"]
    without = fundamentals(injection.injections(data, "ref_", 0), data["time"])["m4"]
    assert abs(with_units - without) == pytest.approx(1e-4 / 4, rel=1e-3)


def test_input_without_odd_part_reads_nothing():
    data = waveforms(0.0, 5.0)
    for value in fundamentals(injection.injections(data, "ref_", 0), data["time"]).values():
        assert abs(value) < 1e-12

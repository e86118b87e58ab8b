import numpy as np
import pytest

from measure import blocks

R, C, CIN, STEP, START = 1.2e3, 1.5e-12, 10e-15, 0.02, 2e-9


def record(r=R, c=C, ripple=0.0):
    t = np.arange(0, 12e-9, 2e-12)
    after = t >= START
    current = np.zeros_like(t)
    current[after] = STEP / r * np.exp(-(t[after] - START) / (r * c))
    # the shunt's charge arrives with the source's 10 ps edge
    edge = after & (t < START + 10e-12)
    current[edge] += CIN * STEP / 10e-12
    current += ripple * np.sin(2 * np.pi * 30e9 * t) + 3e-6
    return t, current


def test_known_network_recovered():
    found = blocks.port_step(*record(), START, STEP)
    assert found["r"] == pytest.approx(R, rel=0.03)
    assert found["c"] == pytest.approx(C, rel=0.03)


def test_ripple_and_offset_do_not_move_it():
    found = blocks.port_step(*record(ripple=20e-6), START, STEP)
    assert found["r"] == pytest.approx(R, rel=0.05)
    assert found["c"] == pytest.approx(C, rel=0.05)


def test_larger_capacitance_is_seen():
    small = blocks.port_step(*record(), START, STEP)
    large = blocks.port_step(*record(c=2 * C), START, STEP)
    assert large["c"] == pytest.approx(2 * small["c"], rel=0.05)
    assert large["r"] == pytest.approx(small["r"], rel=0.05)


def test_wrong_sign_fails():
    t, current = record()
    with pytest.raises(ValueError):
        blocks.port_step(t, -current, START, STEP)


def test_unsettled_record_fails():
    t, current = record(c=20 * C)
    with pytest.raises(ValueError):
        blocks.port_step(t, current, START, STEP)


@pytest.mark.parametrize("change", ["nan", "short", "no step"])
def test_garbled_input_fails(change):
    t, current = record()
    step = STEP
    if change == "nan":
        current[100] = np.nan
    elif change == "short":
        t, current = t[t < START + 0.5e-9], current[t < START + 0.5e-9]
    else:
        step = 0.0
    with pytest.raises(ValueError):
        blocks.port_step(t, current, START, step)

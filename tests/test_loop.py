import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402

BARE = {"r1": 6.4e3, "c1": 40e-12, "c2": 0.0, "r3": 1e-3, "c3": 0.0}


# SECOND-ORDER CASE BY HAND
# With only R1 and C1, |L|^2 = a^2 (R1^2 + 1/(w C1)^2) / w^2 with a = Icp KVCO / N
# = 4166.7, so w^2 = (a^2 R1^2 + sqrt(a^4 R1^4 + 4 a^2 / C1^2)) / 2 = 7.2606e14,
# f = 4.2885 MHz, and the margin is atan(w R1 C1) = atan(6.8979) = 81.75 deg.
def test_second_order_by_hand():
    unity, margin = loop.loop_margins(icp=200e-6, kvco=500e6, ndiv=24, port=(), **BARE)
    assert unity == pytest.approx(4.2885e6, rel=1e-3)
    assert margin == pytest.approx(81.75, abs=0.05)


def test_gain_scales_with_pump_current():
    f = 3e6
    single = loop.open_loop_gain(f, 100e-6, 500e6, 24, **loop.FILTER)
    double = loop.open_loop_gain(f, 200e-6, 500e6, 24, **loop.FILTER)
    assert abs(double) == pytest.approx(2 * abs(single), rel=1e-12)
    assert cmath.phase(double) == pytest.approx(cmath.phase(single), abs=1e-12)


# FULL NETWORK
def nodal_vctrl(f, r1, c1, c2, r3, c3, port):
    # pump node, C1 node, vctrl and one node for each varactor, solved as a matrix
    s = 2j * math.pi * f
    size = 3 + len(port)
    y = np.zeros((size, size), dtype=complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    branch(0, None, s * c2)
    branch(0, 1, 1 / r1)
    branch(1, None, s * c1)
    branch(0, 2, 1 / r3)
    branch(2, None, s * c3)
    for k, (r, c) in enumerate(port):
        branch(2, 3 + k, 1 / r)
        branch(3 + k, None, s * c)
    current = np.zeros(size, dtype=complex)
    current[0] = 1.0
    voltages = np.linalg.solve(y, current)
    total = sum(c for _, c in port)
    weighted = sum(c / total * voltages[3 + k] for k, (_, c) in enumerate(port))
    return voltages[2], weighted


@pytest.mark.parametrize("f", [1e5, 3.7e6, 4e7, 6e8])
def test_transimpedance_matches_nodal_solution(f):
    vctrl, varactor = nodal_vctrl(f, port=loop.CONTROL_PORT, **loop.FILTER)
    impedance = loop.transimpedance(f, port=loop.CONTROL_PORT, **loop.FILTER)
    assert impedance == pytest.approx(vctrl, rel=1e-9)
    assert impedance * loop.port_response(f) == pytest.approx(varactor, rel=1e-9)


def test_loading_of_r3_and_port_costs_margin():
    # the control port's feeds and varactors add a pole inside the loop
    _, full = loop.loop_margins()
    _, no_port = loop.loop_margins(port=())
    assert full < no_port - 5
    unity, margin = loop.loop_margins()
    assert unity == pytest.approx(3.735e6, rel=2e-3)
    assert margin == pytest.approx(63.69, abs=0.05)


# BAD INPUT
def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.loop_margins(icp=1e-15)

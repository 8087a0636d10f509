"""Known-answer tests of the tank fits."""

import math

import pytest

from measure import MeasureError
from measure.tank import bit_steps, capacitance, varactor_fit

L_TANK = 3e-9


def carrier(c):
    return 1 / (2 * math.pi * math.sqrt(L_TANK * c))


def test_capacitance_of_a_known_tank():
    assert capacitance(L_TANK, carrier(0.3e-12)) == pytest.approx(0.3e-12, rel=1e-12)
    with pytest.raises(MeasureError):
        capacitance(L_TANK, -5e9)
    with pytest.raises(MeasureError):
        capacitance(float("nan"), 5e9)


def test_varactor_fit_in_any_order():
    def tank(v):
        return 0.31e-12 - 12e-15 * (v - 0.6) + 4e-15 * (v - 0.6) ** 2

    points = {v: carrier(tank(v)) for v in (0.2, 0.6, 1.0)}
    for order in (points, dict(reversed(list(points.items())))):
        fixed, slope, curve = varactor_fit(L_TANK, order, 0.6)
        assert fixed == pytest.approx(0.31e-12, rel=1e-9)
        assert slope == pytest.approx(-12e-15, rel=1e-6)
        assert curve == pytest.approx(4e-15, rel=1e-5)


def test_varactor_fit_refuses_bad_points():
    with pytest.raises(MeasureError, match="three"):
        varactor_fit(L_TANK, {0.2: 5.3e9, 1.0: 5.2e9}, 0.6)
    with pytest.raises(MeasureError):
        varactor_fit(L_TANK, {0.2: 5.3e9, 0.6: float("nan"), 1.0: 5.2e9}, 0.6)


def test_bit_steps_and_their_order():
    by_code = {0: 200e-15, 1: 201.4e-15, 2: 202.8e-15, 4: 205.6e-15}
    assert bit_steps(by_code, 3) == pytest.approx([1.4e-15, 2.8e-15, 5.6e-15], rel=1e-9)
    with pytest.raises(MeasureError, match="steps"):
        bit_steps({0: 200e-15, 1: 201e-15, 2: 199e-15}, 2)
    with pytest.raises(MeasureError, match="needed"):
        bit_steps({0: 200e-15, 1: 201e-15}, 2)

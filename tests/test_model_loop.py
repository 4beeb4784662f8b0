"""Loop model tests"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop
from model.parameters import ParameterError, Parameters

CASE = Path(__file__).parent / "cases" / "model" / "typical_budget.json"


@pytest.fixture
def typical():
    return Parameters.load(CASE)


def exact_crossover(params, low=1e5, high=1e9):
    # Bisect |L| = 1 on the exact loop gain, which falls with frequency
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop.loop_gain_at(params, middle)) > 1:
            low = middle
        else:
            high = middle
    return middle


# Pump curve slope

def test_slope_of_a_line():
    held = np.linspace(-0.3, 0.3, 13)
    assert loop.curve_slope_at_zero(held, -5e-15 * held) == pytest.approx(-5e-15, rel=1e-9)


def test_slope_ignores_compression():
    held = np.array([-0.3, -0.15, 0.0, 0.15, 0.3])
    charge = -7e-15 * held * (1 - 1.1 * held ** 2)
    assert loop.curve_slope_at_zero(held, charge) == pytest.approx(-7e-15, rel=1e-9)


def test_slope_ignores_an_uneven_bow():
    held = np.array([-0.25, -0.1, -0.02, 0.0, 0.04, 0.09, 0.3])
    charge = 3e-15 * held + 8e-15 * held ** 2
    assert loop.curve_slope_at_zero(held, charge) == pytest.approx(3e-15, rel=1e-9)


@pytest.mark.parametrize("held, charge", [
    ([-0.1, 0.0, 0.1], [1.0, float("nan"), -1.0]),
    ([0.1, 0.0, -0.1], [-1.0, 0.0, 1.0]),
    ([-0.5, 0.0, 0.5], [1.0, 0.0, -1.0]),
    ([-0.1, -0.05, 0.0], [1.0, 0.5, 0.0]),
    ([0.0, 0.05, 0.1], [0.0, -1.0, -2.0]),
    ([-0.1, 0.0, 0.1], [1.0, 0.0]),
])
def test_slope_rejects_a_bad_curve(held, charge):
    with pytest.raises(ParameterError):
        loop.curve_slope_at_zero(held, charge)


# Detector gain

def test_detector_gain_of_the_typical_budget(typical):
    # 7.04 fC/V times 10 mV/ps over 2 pi 4 GHz, once every 4 ns, is 0.70 uA/rad
    expected = 7.04e-15 * 1e10 / (2 * math.pi * 4e9) * 250e6
    assert loop.detector_gain(typical) == pytest.approx(expected, rel=1e-6)
    assert loop.detector_gain(typical) == pytest.approx(0.70e-6, rel=0.01)


def test_detector_gain_follows_the_slope(typical):
    steeper = dataclasses.replace(typical, sampler_slope_v_per_s=2e10)
    assert loop.detector_gain(steeper) == pytest.approx(2 * loop.detector_gain(typical), rel=1e-9)


def test_a_rising_pump_curve_fails(typical):
    wrong = dataclasses.replace(typical, pump_curve_c=[-q for q in typical.pump_curve_c])
    with pytest.raises(ParameterError, match="would not correct"):
        loop.detector_gain(wrong)


# Bandwidth and phase margin

def test_margins_of_the_plan(typical):
    bandwidth, margin = loop.margins(typical)
    # The plan's typical loop: 12.8 MHz and 67 degrees with a 1 ns delay
    assert bandwidth == pytest.approx(12.8e6, rel=0.01)
    assert margin == pytest.approx(67.2, abs=0.3)


def test_margins_match_the_exact_loop_gain(typical):
    for kvco in (0.95e9, 1.9e9, 3.8e9):
        params = dataclasses.replace(typical, kvco_hz_per_v=kvco)
        bandwidth, margin = loop.margins(params)
        crossover = exact_crossover(params)
        exact_margin = 180 + math.degrees(np.angle(loop.loop_gain_at(params, crossover)))
        assert bandwidth == pytest.approx(crossover, rel=1e-3)
        assert margin == pytest.approx(exact_margin, abs=0.2)


def test_delay_costs_phase_not_bandwidth(typical):
    with_delay = loop.margins(typical)
    without = loop.margins(typical, delay_s=0.0)
    lost = 360 * with_delay[0] * typical.pulse_delay_s
    assert with_delay[0] == pytest.approx(without[0], rel=1e-6)
    assert without[1] - with_delay[1] == pytest.approx(lost, abs=0.1)


def test_negative_delay_and_kvco_fail(typical):
    with pytest.raises(ParameterError):
        loop.margins(typical, delay_s=-1e-9)
    with pytest.raises(ParameterError):
        loop.margins(dataclasses.replace(typical, kvco_hz_per_v=-1.9e9))


# Budget extremes

def test_extremes_hold_the_typical_point(typical):
    low, high, margin = loop.budget_extremes(typical)
    bandwidth, typical_margin = loop.margins(typical)
    assert low < bandwidth < high
    assert margin <= typical_margin


def test_extremes_follow_the_gain_spread_in_either_order(typical):
    one = loop.budget_extremes(typical, gain_spread=(0.5, 2.0), passive_spread=(1.0,))
    other = loop.budget_extremes(typical, gain_spread=(2.0, 0.5), passive_spread=(1.0,))
    assert one == pytest.approx(other)
    assert one[0] == pytest.approx(loop.margins(dataclasses.replace(typical, kvco_hz_per_v=0.95e9))[0])
    assert one[1] == pytest.approx(loop.margins(dataclasses.replace(typical, kvco_hz_per_v=3.8e9))[0])

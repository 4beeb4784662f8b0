"""Acquisition measurement tests"""

import numpy as np
import pytest

from crissa import acquire
from crissa.measure import MeasurementError

PERIOD = 250e-12


def square(time, start, stop, high=0.7):
    return np.where((time >= start) & (time < stop), high, 0.0)


# Both enables high

def test_overlap_of_two_pulses():
    print("overlap of a pulse from 2 to 5 ns with one from 4 to 9 ns")
    time = np.arange(0, 10e-9, 1e-12)
    first, second = square(time, 2e-9, 5e-9), square(time, 4e-9, 9e-9)
    assert acquire.both_high(time, first, second, 0.35) == pytest.approx(1e-9, abs=3e-12)
    assert acquire.both_high(time, second, first, 0.35) == pytest.approx(1e-9, abs=3e-12)


def test_no_overlap_of_a_one_edge_handoff():
    print("an enable that falls on the edge where the other rises")
    time = np.arange(0, 10e-9, 1e-12)
    first, second = square(time, 0, 5e-9), square(time, 5e-9, 10e-9 + 1e-12)
    assert acquire.both_high(time, first, second, 0.35) < 2e-12


def test_overlap_counts_part_of_a_step():
    print("a level crossing half way through a 10 ps step")
    time = np.array([0.0, 10e-12, 20e-12])
    first = np.array([0.0, 0.7, 0.7])
    second = np.array([0.7, 0.7, 0.7])
    assert acquire.both_high(time, first, second, 0.35) == pytest.approx(15e-12)


def test_overlap_refuses_garbled_input():
    print("overlap of signals of unequal length, or with nan")
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        acquire.both_high(time, np.zeros(time.size), np.zeros(time.size - 1), 0.35)
    bad = np.zeros(time.size)
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        acquire.both_high(time, bad, np.zeros(time.size), 0.35)


# Cycle slips

def test_no_slip_through_zero():
    print("a phase error that walks from +100 to -100 ps in 10 ps steps")
    assert acquire.slips(np.arange(100, -101, -10) * 1e-12, PERIOD) == 0


def test_one_slip_across_the_wrap():
    print("a phase error that walks out past +125 ps and wraps to the far side once")
    walk = np.arange(80, 200, 10) * 1e-12
    wrapped = walk - PERIOD * np.ceil(walk / PERIOD - 0.5)
    assert acquire.slips(wrapped, PERIOD) == 1
    assert acquire.slips(wrapped[::-1], PERIOD) == 1


def test_slips_refuse_garbled_input():
    print("slips of one error, of nan, and with no period")
    with pytest.raises(MeasurementError):
        acquire.slips([1e-12], PERIOD)
    with pytest.raises(MeasurementError):
        acquire.slips([1e-12, np.nan], PERIOD)
    with pytest.raises(MeasurementError):
        acquire.slips([1e-12, 2e-12], 0)


# Pull-in

def test_pull_in_of_a_decay():
    print("a decay from 100 ps with a 10-cycle time constant onto 2 ps")
    cycles = np.arange(200)
    errors = (2 + 98 * np.exp(-cycles / 10)) * 1e-12
    pulled, final = acquire.pull_in_cycles(errors)
    # 98 exp(-n/10) <= 10 from n = 22.8
    assert pulled == 23
    assert final == pytest.approx(2e-12, abs=1e-15)


def test_pull_in_keeps_the_sign_of_the_final_error():
    print("a decay from -100 ps onto -5 ps")
    cycles = np.arange(200)
    errors = (-5 - 95 * np.exp(-cycles / 20)) * 1e-12
    pulled, final = acquire.pull_in_cycles(errors)
    assert final == pytest.approx(-5e-12, abs=0.05e-12)
    assert pulled == int(np.ceil(20 * np.log(9.5)))


def test_pull_in_refuses_a_trajectory_still_moving():
    print("a ramp of 1 ps a cycle never settles")
    with pytest.raises(MeasurementError):
        acquire.pull_in_cycles(np.arange(100) * 1e-12)


def test_pull_in_refuses_a_short_or_garbled_trajectory():
    print("pull-in of 10 cycles, and of one with nan")
    with pytest.raises(MeasurementError):
        acquire.pull_in_cycles(np.zeros(10))
    errors = np.zeros(100)
    errors[50] = np.nan
    with pytest.raises(MeasurementError):
        acquire.pull_in_cycles(errors)


# Rise

def test_rise_time_and_none():
    print("the first rise of a flag at 3 ns, and a flag that never rises")
    time = np.arange(0, 10e-9, 1e-12)
    assert acquire.rise_time(time, square(time, 3e-9, 4e-9), 0.35) == pytest.approx(3e-9, abs=2e-12)
    assert acquire.rise_time(time, np.zeros(time.size), 0.35) is None

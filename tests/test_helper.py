"""Helper loop measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from crissa import helper
from crissa.measure import MeasurementError
from crissa.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"


def pump_response(offsets, dead_zone, current=36e-6):
    # Model an ideal pump: charge grows past the dead zone
    offsets = np.asarray(offsets, float)
    return np.maximum(offsets - dead_zone, 0.0) * 1e-12 * current * 1e15


# Divider counting

def test_sixteen_input_edges_per_period():
    inputs = np.arange(0, 100) * 1e-9
    outputs = np.arange(1, 6) * 16e-9 + 0.3e-9
    assert list(helper.input_cycles_per_output(inputs, outputs)) == [16, 16, 16, 16]


def test_counts_exactly_catches_half_rate():
    inputs = np.arange(0, 200) * 1e-9
    assert helper.counts_exactly(inputs, np.arange(1, 6) * 16e-9, 16, 4)
    assert not helper.counts_exactly(inputs, np.arange(1, 10) * 8e-9, 16, 4)
    assert not helper.counts_exactly(inputs, np.arange(1, 4) * 32e-9, 16, 2)


def test_counts_exactly_catches_one_dropped_edge():
    inputs = np.arange(0, 200) * 1e-9
    outputs = np.array([16, 32, 49, 65]) * 1e-9
    assert not helper.counts_exactly(inputs, outputs, 16, 3)


def test_dead_divider_counts_wrong():
    inputs = np.arange(0, 200) * 1e-9
    assert not helper.counts_exactly(inputs, np.array([]), 16, 2)
    assert not helper.counts_exactly(inputs, np.array([5e-9]), 16, 2)


def test_counting_needs_input_edges():
    with pytest.raises(MeasurementError, match="no input edges"):
        helper.counts_exactly([], np.arange(1, 6) * 16e-9, 16, 4)
    with pytest.raises(MeasurementError, match="do not cover"):
        helper.input_cycles_per_output(np.arange(10, 40) * 1e-9, np.array([5, 21]) * 1e-9)


def test_garbled_edges_fail():
    with pytest.raises(MeasurementError, match="do not increase"):
        helper.input_cycles_per_output([0, 2e-9, 1e-9], [0.5e-9, 1.5e-9])
    with pytest.raises(MeasurementError, match="output period"):
        helper.input_cycles_per_output(np.arange(10) * 1e-9, [1e-9])


def test_highest_passing():
    assert helper.highest_passing([2, 4, 7, 10], [True, True, False, True]) == 4
    assert helper.highest_passing([10, 2, 7, 4], [True, True, False, True]) == 4
    assert helper.highest_passing([2, 4, 7], [True, True, True]) == 7
    assert helper.highest_passing([2, 4, 7], [False, True, True]) == 0.0


def test_highest_passing_rejects_bad_lists():
    with pytest.raises(MeasurementError, match="one pass flag"):
        helper.highest_passing([], [])
    with pytest.raises(MeasurementError, match="one pass flag"):
        helper.highest_passing([2, 4], [True])
    with pytest.raises(MeasurementError, match="twice"):
        helper.highest_passing([2, 2], [True, True])


# Charge and active

def test_charge_per_cycle_from_file():
    wave = read_wrdata(CASES / "helper_pump_cycles.txt")
    edges = helper.rising_edges(wave["time"], wave["v(ref)"], 0.35)
    charges = helper.charge_per_cycle(wave["time"], wave["i(vam)"], edges)
    assert charges.size == 3
    assert charges * 1e15 == pytest.approx([3.3, 3.3, 3.3], rel=1e-6)


def test_garbled_waveform_file_fails():
    with pytest.raises(SimulationError, match="garbled"):
        read_wrdata(CASES / "helper_pump_garbled.txt")


def test_charge_sign_follows_current():
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time % 4e-9) < 0.1e-9, -30e-6, 0.0)
    charges = helper.charge_per_cycle(time, current, [0.5e-9, 4.5e-9])
    assert charges[0] == pytest.approx(-3e-15, rel=2e-2)


def test_charge_needs_whole_cycles():
    time = np.linspace(0, 8e-9, 101)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        helper.charge_per_cycle(time, np.zeros_like(time), [1e-9])
    with pytest.raises(MeasurementError, match="run past"):
        helper.charge_per_cycle(time, np.zeros_like(time), [1e-9, 9e-9])
    with pytest.raises(MeasurementError, match="nan"):
        helper.charge_per_cycle(time, np.full_like(time, np.nan), [1e-9, 5e-9])


def test_raised_per_cycle():
    time = np.linspace(0, 12e-9, 1201)
    active = np.where((time > 5e-9) & (time < 5.05e-9), 0.7, 0.0)
    assert list(helper.raised_per_cycle(time, active, [0, 4e-9, 8e-9, 12e-9], 0.35)) == [False, True, False]


def test_active_matches():
    charges = np.array([0.0, 0.01, 3.0, -3.0, 0.4])
    assert helper.active_matches(charges, [False, False, True, True, False], 0.05, 1.0)
    assert helper.active_matches(charges, [False, False, True, True, True], 0.05, 1.0)
    assert not helper.active_matches(charges, [False, False, True, False, False], 0.05, 1.0)
    assert not helper.active_matches(charges, [True, False, True, True, False], 0.05, 1.0)


def test_active_matches_rejects_bad_input():
    with pytest.raises(MeasurementError, match="one active flag"):
        helper.active_matches([], [], 0.05, 1.0)
    with pytest.raises(MeasurementError, match="one active flag"):
        helper.active_matches([1.0, 2.0], [True], 0.05, 1.0)
    with pytest.raises(MeasurementError, match="quiet"):
        helper.active_matches([1.0], [True], 1.0, 0.05)


# Dead zone and polarity

@pytest.mark.parametrize("zone", [80.0, 100.0, 120.0])
def test_dead_zone_of_an_ideal_pump(zone):
    offsets = [0, 50, 100, 150, 200, 500, 1000]
    assert helper.dead_zone(offsets, pump_response(offsets, zone), 0.1) == pytest.approx(zone, abs=0.5)


def test_dead_zone_ignores_order():
    offsets = [1000, 0, 200, 50, 150, 500, 100]
    assert helper.dead_zone(offsets, pump_response(offsets, 120.0), 0.1) == pytest.approx(120.0, abs=0.5)


def test_dead_zone_stays_between_tested_offsets():
    offsets = np.array([0, 100, 150, 200])
    assert helper.dead_zone(offsets, [0.0, 0.0, 3.0, 3.5], 0.1) == 100.0
    assert helper.dead_zone(offsets, [0.0, 0.0, 0.5, 4.0], 0.1) == pytest.approx(150 - 0.5 * 50 / 3.5)


def test_dead_zone_of_a_swapped_pump_fails():
    offsets = [0, 50, 100, 150, 200]
    with pytest.raises(MeasurementError, match="no offset"):
        helper.dead_zone(offsets, -pump_response(offsets, 100.0), 0.1)


def test_dead_zone_rejects_bad_sweeps():
    with pytest.raises(MeasurementError, match="below the sweep"):
        helper.dead_zone([50, 100, 150], [1.0, 2.0, 3.0], 0.1)
    with pytest.raises(MeasurementError, match="only the largest"):
        helper.dead_zone([0, 100, 150], [0.0, 0.0, 3.0], 0.1)
    with pytest.raises(MeasurementError, match="three or more"):
        helper.dead_zone([0, 100], [0.0, 1.0], 0.1)
    with pytest.raises(MeasurementError, match="nan"):
        helper.dead_zone([0, 100, 150], [0.0, np.nan, 3.0], 0.1)


def test_polarity():
    offsets = np.array([-500, -200, 0, 200, 500])
    charges = np.array([-14.0, -3.6, 0.0, 3.6, 14.0])
    assert helper.polarity(offsets, charges, 0.1) == 1
    assert helper.polarity(offsets, -charges, 0.1) == 0
    assert helper.polarity(offsets, np.where(offsets > 0, charges, 0.0), 0.1) == 0
    assert helper.polarity(offsets, np.zeros(5), 0.1) == 0


def test_polarity_rejects_bad_input():
    with pytest.raises(MeasurementError, match="one charge"):
        helper.polarity([], [], 0.1)
    with pytest.raises(MeasurementError, match="nan"):
        helper.polarity([1.0], [np.inf], 0.1)


# Currents and edges

def test_mean_current():
    time = np.linspace(0, 10e-9, 1001)
    assert helper.mean_current(time, np.full_like(time, 2e-9), 0.0) == pytest.approx(2e-9)
    assert helper.mean_current(time, time * 1e-3, 5e-9) == pytest.approx(7.5e-12)
    with pytest.raises(MeasurementError, match="fewer than two"):
        helper.mean_current(time, time, 20e-9)


def test_rising_edges():
    time = np.linspace(0, 2e-9, 2001)
    edges = helper.rising_edges(time, np.sin(2 * np.pi * 2e9 * time - 0.3), 0.0)
    first = 0.3 / (2 * np.pi * 2e9)
    assert edges == pytest.approx(first + np.arange(4) * 0.5e-9, abs=1e-13)
    with pytest.raises(MeasurementError, match="never rises"):
        helper.rising_edges(time, np.zeros_like(time), 0.35)


# Pump current and the runs' inputs

def signed_pump(offsets, dead_zone, up, down):
    # Model a pump whose two sides carry different currents
    offsets = np.asarray(offsets, float)
    lead = pump_response(offsets, dead_zone, up)
    lag = -pump_response(-offsets, dead_zone, down)
    return np.where(offsets > 0, lead, lag)


def test_pump_current_is_the_mean_of_both_sides():
    offsets = [-1000, -500, -200, 0, 200, 500, 1000]
    charges = signed_pump(offsets, 110.0, 34e-6, 38e-6)
    assert helper.pump_current(offsets, charges) == pytest.approx(36e-6, rel=1e-9)
    assert helper.pump_current(offsets, signed_pump(offsets, 110.0, 38e-6, 34e-6)) == pytest.approx(36e-6, rel=1e-9)


def test_pump_current_takes_the_two_longest_offsets():
    offsets = np.array([-1000, -200, -150, 0, 150, 200, 1000])
    charges = signed_pump(offsets, 100.0, 30e-6, 30e-6)
    # A runt at 150 ps must not enter the slope
    charges[offsets == 150] = 0.2
    charges[offsets == -150] = -0.2
    assert helper.pump_current(offsets, charges) == pytest.approx(30e-6, rel=1e-9)
    order = [6, 0, 3, 5, 1, 4, 2]
    assert helper.pump_current(offsets[order], charges[order]) == pytest.approx(30e-6, rel=1e-9)


def test_swapped_pump_gives_a_negative_current():
    offsets = [-1000, -500, 0, 500, 1000]
    assert helper.pump_current(offsets, -signed_pump(offsets, 100.0, 36e-6, 36e-6)) == pytest.approx(-36e-6)


def test_pump_current_rejects_bad_input():
    with pytest.raises(MeasurementError, match="two offsets on each side"):
        helper.pump_current([-1000, 0, 500, 1000], [-30.0, 0.0, 14.0, 31.0])
    with pytest.raises(MeasurementError, match="one finite charge"):
        helper.pump_current([-1000, -500, 500, 1000], [-30.0, np.nan, 14.0, 31.0])
    with pytest.raises(MeasurementError, match="one finite charge"):
        helper.pump_current([-1000, -500, 500, 1000], [-30.0, 14.0, 31.0])


def test_divided_clock_rises_at_each_offset():
    points = helper.divided_clock([0.0, 150e-12, -150e-12], 0.7).split()
    times = np.array(points[0::2], float)
    values = np.array(points[1::2], float)
    rises = times[1:][(values[1:] == 0.7) & (values[:-1] == 0.0)] - 60e-12
    expected = helper.FIRST_EDGE + np.arange(3) * helper.REF_PERIOD + np.array([0.0, 150e-12, -150e-12])
    assert rises == pytest.approx(expected, abs=1e-16)


def test_runs_reject_bad_lists_before_simulating():
    with pytest.raises(MeasurementError, match="three or more on each side"):
        helper.pump_sweep(0.7, [-200, -100, 0, 100, 200])
    with pytest.raises(MeasurementError, match="zero"):
        helper.pump_sweep(0.7, [-300, -200, -100, 100, 200, 300])
    with pytest.raises(MeasurementError, match="rising"):
        helper.pump_sweep(0.7, [-300, -200, -100, 0, 200, 100, 300])
    with pytest.raises(MeasurementError, match="each listed once"):
        helper.divider_counts(0.7, [2.0, 2.0])
    with pytest.raises(MeasurementError, match="positive"):
        helper.divider_counts(0.7, [])
    with pytest.raises(MeasurementError, match="positive"):
        helper.divider_counts(0.7, [0.0, 7.0])

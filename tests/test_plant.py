"""Plant model tests"""

import math
from pathlib import Path

import pytest

from model.parameters import Parameters, ParameterError
from model.plant import DIVIDE, REF_PERIOD_PS, Options, Plant, lock_time
from model.sampling import band_frequency

CASES = Path(__file__).parent / "cases" / "logic"
TT = Parameters.load(CASES / "parameters_tt.json")
RUNNING = dict(band=11, vctrl_preset=0, helper_en=0, sspd_en=0, pd=0)


def cycles(plant, count, **pins):
    """Run count reference cycles with the pins held, and return the counted cycles of each."""
    gained = []
    for _ in range(count):
        plant.edge(dict(RUNNING, **pins))
        gained.append(plant.advance(plant.time + REF_PERIOD_PS))
    return gained


# Ring and divider

def test_ring_runs_at_the_band_table_frequency():
    print("free-running ring at band 11, mid vctrl held")
    plant = Plant(TT)
    counted = cycles(plant, 10, vctrl_preset=1)[-1]
    expected = band_frequency(TT, 11, TT.vdd / 2) * REF_PERIOD_PS * 1e-12
    assert counted == pytest.approx(expected, rel=1e-6)


def test_table_scale_scales_the_frequency():
    plant = Plant(TT, Options(table_scale=1.5))
    counted = cycles(plant, 5, vctrl_preset=1)[-1]
    assert counted == pytest.approx(1.5 * band_frequency(TT, 11, TT.vdd / 2) * 4e-9, rel=1e-6)


def test_powered_down_ring_stops():
    plant = Plant(TT)
    assert cycles(plant, 3, pd=1) == [0.0, 0.0, 0.0]


def test_divider_miscounts_only_above_its_limit():
    print("divider limit at 5 GHz: band 11 (4.0 GHz) counts right, band 3 (5.6 GHz) does not")
    slow = Plant(TT, Options(divider_limit_hz=5e9))
    fast = Plant(TT, Options(divider_limit_hz=5e9))
    truth = band_frequency(TT, 3, TT.vdd / 2) * 4e-9
    assert cycles(slow, 3, vctrl_preset=1)[-1] == pytest.approx(band_frequency(TT, 11, 0.35) * 4e-9, rel=1e-6)
    counted = cycles(fast, 3, vctrl_preset=1, band=3)[-1]
    assert 0.3 * truth < counted < 0.7 * truth


# Helper PFD and pump

def helper_step(helper_swapped=False, band=12):
    """vctrl after 20 cycles of helper from mid vctrl: band 12 runs under the target there."""
    plant = Plant(TT, Options(helper_swapped=helper_swapped))
    cycles(plant, 2, vctrl_preset=1, band=band)
    start = plant.vctrl
    cycles(plant, 20, helper_en=1, band=band)
    return plant.vctrl - start, plant


def test_helper_raises_vctrl_when_the_ring_is_slow():
    assert band_frequency(TT, 12, TT.vdd / 2) < 4e9
    moved, plant = helper_step()
    assert moved > 0.01
    assert plant.active, "active must be raised while the helper pumps"


def test_helper_lowers_vctrl_when_the_ring_is_fast():
    assert band_frequency(TT, 9, TT.vdd / 2) > 4e9
    moved, _ = helper_step(band=9)
    assert moved < -0.01


def test_swapped_helper_pumps_the_wrong_way():
    moved, _ = helper_step(helper_swapped=True)
    assert moved < -0.01


def test_dead_zone_keeps_the_pump_quiet():
    print("ring on the target harmonic, ring phase inside the dead zone: no charge, no active")
    # Band 11 at the vctrl that gives exactly 4 GHz, from the table's quadratic
    plant = Plant(TT, Options(vctrl_pinned_v=None))
    a, b, c = plant.coefficients[11]
    vctrl = (-b + math.sqrt(b * b - 4 * a * (c - 4e9))) / (2 * a)
    plant.filter.hold(vctrl)
    plant.counted = plant.ring = DIVIDE - 0.2   # divided edge 50 ps after the reference edge
    plant.next_divided = DIVIDE
    cycles(plant, 10, helper_en=1)
    assert plant.vctrl == pytest.approx(vctrl, abs=1e-9)
    assert plant.active == []


# Sampling detector and pump

def sampled_plant(ring_phase, pump_scale=1.0):
    plant = Plant(TT, Options(ring_phase=ring_phase, pump_scale=pump_scale))
    a, b, c = plant.coefficients[11]
    plant.filter.hold((-b + math.sqrt(b * b - 4 * a * (c - 4e9))) / (2 * a))
    return plant


def test_early_ring_draws_charge():
    print("ring 10 ps early: positive held voltage, vctrl falls")
    plant = sampled_plant(ring_phase=0.04)
    start = plant.vctrl
    cycles(plant, 1, sspd_en=1)
    assert plant.errors[0][1] == pytest.approx(10e-12, rel=1e-3)
    assert plant.held > 0 and plant.vctrl < start


def test_late_ring_adds_charge():
    plant = sampled_plant(ring_phase=-0.04)
    start = plant.vctrl
    cycles(plant, 1, sspd_en=1)
    assert plant.held < 0 and plant.vctrl > start


def test_pump_scale_scales_the_correction():
    full, half = sampled_plant(0.04), sampled_plant(0.04, pump_scale=0.5)
    start = full.vctrl
    cycles(full, 1, sspd_en=1)
    cycles(half, 1, sspd_en=1)
    assert (half.vctrl - start) == pytest.approx((full.vctrl - start) / 2, rel=1e-3)


def test_sampling_loop_settles_to_zero_error():
    plant = sampled_plant(ring_phase=0.16)   # 40 ps early
    cycles(plant, 120, sspd_en=1)
    assert abs(plant.errors[-1][1]) < 2e-12
    assert plant.ok


def test_stuck_pump_leaves_vctrl_alone():
    plant = Plant(TT, Options(sspd_stuck_off=True, ring_phase=0.04))
    plant.filter.hold(0.33)
    cycles(plant, 5, sspd_en=1)
    assert plant.vctrl == pytest.approx(0.33)


def test_pinned_vctrl_stays_pinned():
    plant = Plant(TT, Options(vctrl_pinned_v=0.0))
    cycles(plant, 5, helper_en=1)
    assert plant.vctrl == 0.0


# Lock time

def error_trace(settle_index, count=80, step=4e-9):
    return [(index * step, (30e-12 if index < settle_index else 1e-12)) for index in range(count)]


def test_lock_time_is_the_later_of_flag_and_settling():
    trace = error_trace(20)
    assert lock_time(trace, 10 * 4e-9) == pytest.approx(20 * 4e-9)
    assert lock_time(trace, 30 * 4e-9) == pytest.approx(30 * 4e-9)


def test_lock_time_uses_the_final_value_not_zero():
    # An offset of 12 ps that holds still counts as settled
    trace = [(index * 4e-9, 40e-12 if index < 5 else 12e-12) for index in range(60)]
    assert lock_time(trace, 0.0) == pytest.approx(5 * 4e-9)


def test_lock_time_rejects_bad_input():
    with pytest.raises(ValueError):
        lock_time(error_trace(5), None)
    with pytest.raises(ValueError):
        lock_time(error_trace(5, count=10), 0.0)
    with pytest.raises(ValueError):
        lock_time([(0.0, float("nan"))] * 40, 0.0)
    with pytest.raises(ValueError):
        lock_time(list(reversed(error_trace(5))), 0.0)
    with pytest.raises(ValueError):
        lock_time([(index * 4e-9, 50e-12 if index == 79 else 0.0) for index in range(80)], 0.0)


def test_garbled_parameters_fail():
    with pytest.raises(ParameterError):
        Parameters.load(CASES / "parameters_garbled.json")

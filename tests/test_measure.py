"""Waveform measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from crissa.measure import (MeasurementError, crossings, edge_delays, first_edge_shift, frequency, held_at, locked,
                            mean_power, enabled_edge, flag_agrees, flag_held_from, flags_per_cycle, held_levels,
                            median_slope, model_error_pct, phase_errors, settling, slope_at_crossings, swing_pp,
                            window_edges)
from crissa.spice import read_wrdata

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
REFERENCE = 4e-9
PS = 1e-12


def slow_loop_trajectory(cycles):
    """Phase error (ps) of a loop at its lowest gain, started 40 ps off. It undershoots fast, then a
    slow tail enters 10 ps of the final value at cycle 47 and still sits near -7 ps in cycles 50 to 60."""
    cycle = np.arange(cycles)
    scatter = np.random.default_rng(5).normal(0.0, 0.05, 120)[:cycles]
    return np.round(0.5 + 108.0 * 0.75**cycle - 68.5 * np.exp(-cycle / 25) + scatter, 2)


def grid(stop, step=1e-12):
    return np.arange(int(round(stop / step)) + 1) * step


def clock_wave(time, first, rise=20e-12, high=1.94e-9):
    phase = (time - first + rise / 2) % REFERENCE
    return 0.7 * (np.clip(phase / rise, 0, 1) - np.clip((phase - rise - high) / rise, 0, 1))


def ring_pair(time, zero, amplitude=0.3):
    """p1 and n1 whose difference is a sine of the given amplitude rising through zero at time zero."""
    half = 0.5 * amplitude * np.sin(2 * np.pi * (time - zero) / PERIOD)
    return 0.5 + half, 0.5 - half


def loop_waves(lag, cycles=5):
    time = grid(cycles * REFERENCE)
    first = 1e-9
    return (time, clock_wave(time, first), *ring_pair(time, first + lag))


def trajectory_case(cycles):
    return np.loadtxt(CASES / f"measure_trajectory_{cycles}.txt") * PS


# Crossings and frequency

def test_crossings_find_rising_and_falling_edges_of_a_sine():
    time = grid(1e-9)
    signal = np.sin(2 * np.pi * (time - 10e-12) / PERIOD)
    assert crossings(time, signal, edge="rise") == pytest.approx(10e-12 + PERIOD * np.arange(4), abs=0.01 * PS)
    assert crossings(time, signal, edge="fall") == pytest.approx(135e-12 + PERIOD * np.arange(4), abs=0.01 * PS)


def test_frequency_of_a_4ghz_sine():
    time = grid(5e-9)
    assert frequency(time, np.sin(2 * np.pi * 4e9 * time + 0.3)) == pytest.approx(4e9, rel=1e-6)


def test_frequency_with_two_crossings_raises():
    time = grid(0.6e-9)
    with pytest.raises(MeasurementError, match="too few"):
        frequency(time, np.sin(2 * np.pi * 4e9 * time))


@pytest.mark.parametrize("edge", ["rise", "fall", "both"])
def test_crossings_of_a_signal_with_nan_raise(edge):
    with pytest.raises(MeasurementError, match="nan"):
        crossings([0, 1, 2, 3], [np.nan, -1, 1, np.nan], edge=edge)


def test_crossings_with_time_going_back_raise():
    with pytest.raises(MeasurementError, match="time does not increase"):
        crossings([0, 2, 1, 3], [-1, 1, -1, 1])


def test_crossings_with_unknown_edge_raise():
    with pytest.raises(MeasurementError, match="edge"):
        crossings([0, 1], [-1, 1], edge="up")


# Phase error

def test_ring_lagging_clock_by_40ps_gives_plus_40ps():
    errors = phase_errors(*loop_waves(40 * PS), 0.35, PERIOD)
    assert errors.size == 5
    assert errors == pytest.approx(40 * PS, abs=0.05 * PS)


def test_ring_leading_clock_by_40ps_gives_minus_40ps():
    assert phase_errors(*loop_waves(-40 * PS), 0.35, PERIOD) == pytest.approx(-40 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("lag, expected", [(100, 100), (-100, -100), (130, -120), (-130, 120)])
def test_nearest_crossing_is_taken_before_or_after_the_edge(lag, expected):
    errors = phase_errors(*loop_waves(lag * PS), 0.35, PERIOD)
    assert errors == pytest.approx(expected * PS, abs=0.05 * PS)


def test_error_of_a_slow_ring_is_wrapped_into_half_the_given_period():
    time = grid(2e-9)
    clock = clock_wave(time, 1e-9)
    difference = 0.3 * np.sin(2 * np.pi * (time - 1.14e-9) / 300e-12)
    errors = phase_errors(time, clock, 0.5 + difference / 2, 0.5 - difference / 2, 0.35, PERIOD)
    assert errors == pytest.approx([-110 * PS], abs=0.05 * PS)


def test_phase_error_from_an_ngspice_waveform():
    wave = read_wrdata(CASES / "spice_good.txt", stop=0.6e-9)
    errors = phase_errors(wave["time"], wave["v(ck)"], wave["v(p)"], wave["v(n)"], 0.35, PERIOD)
    assert errors == pytest.approx([40 * PS, 40 * PS], abs=0.1 * PS)


def test_phase_error_of_a_still_clock_raises():
    time, clock, p1, n1 = loop_waves(40 * PS)
    with pytest.raises(MeasurementError, match="never rises"):
        phase_errors(time, np.zeros_like(clock), p1, n1, 0.35, PERIOD)


def test_phase_error_of_a_still_ring_raises():
    time, clock, p1, n1 = loop_waves(40 * PS)
    with pytest.raises(MeasurementError, match="p1 - n1 never rises"):
        phase_errors(time, clock, n1 * 0 + 0.5, n1 * 0 + 0.5, 0.35, PERIOD)


def test_ring_that_stops_before_the_last_edge_raises():
    time, clock, p1, n1 = loop_waves(40 * PS)
    stopped = time > 3.5 * REFERENCE
    p1[stopped], n1[stopped] = 0.6, 0.4
    with pytest.raises(MeasurementError, match="no rising ring crossing within one period"):
        phase_errors(time, clock, p1, n1, 0.35, PERIOD)


def test_phase_error_of_unequal_arrays_raises():
    time, clock, p1, n1 = loop_waves(40 * PS)
    with pytest.raises(MeasurementError, match="does not match"):
        phase_errors(time, clock, p1[:-1], n1, 0.35, PERIOD)


def test_phase_error_with_nan_raises():
    time, clock, p1, n1 = loop_waves(40 * PS)
    p1[1234] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        phase_errors(time, clock, p1, n1, 0.35, PERIOD)


def test_phase_error_of_empty_arrays_raises():
    with pytest.raises(MeasurementError, match="two or more points"):
        phase_errors([], [], [], [], 0.35, PERIOD)


# Settling and lock

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_decay_from_40ps(sign):
    errors = (2 + sign * 40 * 0.8 ** np.arange(60)) * PS
    settle_cycles, final = settling(errors)
    assert settle_cycles == 7
    assert final == pytest.approx(2 * PS, abs=1e-3 * PS)


def test_settling_counts_from_the_last_excursion():
    errors = np.full(60, 3 * PS)
    errors[[5, 30]] = 20 * PS
    assert settling(errors)[0] == 31


def test_slow_loop_over_60_cycles_is_not_settled():
    with pytest.raises(MeasurementError, match="not settled"):
        settling(trajectory_case(60))


def test_slow_loop_over_120_cycles_settles_at_cycle_47():
    settle_cycles, final = settling(trajectory_case(120))
    assert settle_cycles == 47
    assert final == pytest.approx(-0.21 * PS, abs=0.01 * PS)


def test_trajectory_cases_match_their_generator():
    for cycles in (60, 120):
        assert np.loadtxt(CASES / f"measure_trajectory_{cycles}.txt") == pytest.approx(slow_loop_trajectory(cycles))


def test_settling_with_a_limit_cycle_raises():
    errors = np.tile([15 * PS, -15 * PS], 30)
    with pytest.raises(MeasurementError, match="inside the last 10 cycles"):
        settling(errors)


def test_settling_of_19_cycles_raises():
    with pytest.raises(MeasurementError, match="at least 20 needed"):
        settling(np.zeros(19))


def test_settling_with_nan_raises():
    errors = np.zeros(60)
    errors[40] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        settling(errors)


def test_lock_of_settled_and_unsettled_loops():
    assert locked(trajectory_case(120)) == 1
    assert locked(trajectory_case(60)) == 0


@pytest.mark.parametrize("slip, expected", [(79, 1), (80, 0), (119, 0)])
def test_one_slip_inside_the_hold_loses_lock(slip, expected):
    errors = np.full(120, 2 * PS)
    errors[slip] = 125 * PS
    assert locked(errors) == expected


def test_lock_of_too_few_cycles_raises():
    with pytest.raises(MeasurementError, match="at least 40 needed"):
        locked(np.zeros(39))


def test_lock_with_nan_raises():
    with pytest.raises(MeasurementError, match="nan"):
        locked(np.full(120, np.nan))


# Power

def test_power_of_a_ramp_between_samples():
    time = grid(2e-9)
    current = 5e-3 * time / 1e-9
    assert mean_power(time, current, 0.7, 0.5003e-9, 1.4997e-9) == pytest.approx(3.5e-3, rel=1e-9)
    assert mean_power(time, current, 0.7, 0.2e-9, 0.6e-9) == pytest.approx(1.4e-3, rel=1e-9)


def test_power_of_a_rippled_current():
    time = grid(3e-9)
    current = 4e-3 + 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    assert mean_power(time, current, 0.7, 0.3e-9, 2.3e-9) == pytest.approx(2.8e-3, rel=1e-6)


def test_power_from_the_ngspice_sign_raises():
    time = grid(1e-9)
    with pytest.raises(MeasurementError, match="-i\\(vdd\\)"):
        mean_power(time, np.full_like(time, -4e-3), 0.7, 0, 1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-10, 5e-10), (5e-10, 1.1e-9), (6e-10, 5e-10), (np.nan, 5e-10)])
def test_power_over_a_bad_window_raises(start, stop):
    time = grid(1e-9)
    with pytest.raises(MeasurementError, match="window"):
        mean_power(time, np.full_like(time, 4e-3), 0.7, start, stop)


def test_power_of_garbled_current_raises():
    time = grid(1e-9)
    current = np.full_like(time, 4e-3)
    current[10] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        mean_power(time, current, 0.7, 0, 1e-9)
    with pytest.raises(MeasurementError, match="does not match"):
        mean_power(time, current[:-5], 0.7, 0, 1e-9)


# Swing

def test_swing_of_a_steady_ring_is_the_differential_peak_to_peak():
    time = grid(2e-9)
    p1, n1 = ring_pair(time, 0, amplitude=0.15)
    assert swing_pp(time, p1, n1, 0.5e-9, 1.5e-9, PERIOD) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("small, expected", [(2, 0.4), (5, 0.4), (6, 0.6)])
def test_swing_returns_the_smallest_cycle_first_or_last(small, expected):
    time = grid(2e-9)
    amplitude = np.where(np.floor(time / PERIOD + 1e-6) == small, 0.2, 0.3)
    difference = amplitude * np.sin(2 * np.pi * time / PERIOD)
    assert swing_pp(time, difference, 0 * time, 0.5e-9, 1.5e-9, PERIOD) == pytest.approx(expected, rel=1e-3)


def test_swing_over_less_than_a_period_raises():
    time = grid(2e-9)
    p1, n1 = ring_pair(time, 0)
    with pytest.raises(MeasurementError, match="no whole period"):
        swing_pp(time, p1, n1, 0.5e-9, 0.7e-9, PERIOD)


def test_swing_of_a_coarse_record_raises():
    time = grid(2e-9, step=20e-12)
    p1, n1 = ring_pair(time, 0)
    with pytest.raises(MeasurementError, match="samples in the cycle"):
        swing_pp(time, p1, n1, 0.5e-9, 1.5e-9, PERIOD)


def test_swing_of_garbled_input_raises():
    time = grid(2e-9)
    p1, n1 = ring_pair(time, 0)
    with pytest.raises(MeasurementError, match="does not match"):
        swing_pp(time, p1, n1[:-1], 0.5e-9, 1.5e-9, PERIOD)
    p1[700] = np.inf
    with pytest.raises(MeasurementError, match="nan or inf"):
        swing_pp(time, p1, n1, 0.5e-9, 1.5e-9, PERIOD)


# Slope

def test_slope_of_a_4ghz_sine_of_300mv():
    time = grid(1e-9)
    signal = 0.3 * np.sin(2 * np.pi * 4e9 * time)
    slopes = slope_at_crossings(time, signal, [270e-12, 480e-12, 370e-12])
    assert slopes == pytest.approx([1, 1, -1] * np.array(2 * np.pi * 4e9 * 0.3), rel=1e-3)


@pytest.mark.parametrize("when, expected", [(130e-12, 1e10), (170e-12, -2e10)])
def test_slope_is_taken_at_the_nearest_crossing(when, expected):
    time = grid(300e-12)
    signal = np.interp(time, np.array([0, 90, 110, 195, 205, 300]) * PS, [-0.1, -0.1, 0.1, 0.1, -0.1, -0.1])
    assert slope_at_crossings(time, signal, when) == pytest.approx([expected], rel=1e-9)


def test_median_slope_of_three_crossings():
    time = grid(600e-12)
    signal = np.interp(time, np.array([0, 95, 105, 290, 310, 380, 420, 500, 590, 600]) * PS,
                       [-0.1, -0.1, 0.1, -0.1, 0.1, -0.1, 0.1, -0.1, 0.1, 0.1])
    assert median_slope(time, signal, [100e-12, 300e-12, 400e-12]) == pytest.approx(1e10, rel=1e-9)


def test_median_slope_across_both_edges_raises():
    time = grid(1e-9)
    with pytest.raises(MeasurementError, match="rising and 1 falling"):
        median_slope(time, np.sin(2 * np.pi * 4e9 * time), [250e-12, 375e-12])


def test_slope_at_the_sampler_from_an_ngspice_waveform():
    wave = read_wrdata(CASES / "spice_good.txt", stop=0.6e-9)
    edges = crossings(wave["time"], wave["v(ck)"], 0.35)
    slope = median_slope(wave["time"], wave["v(p)"] - wave["v(n)"], edges)
    assert slope == pytest.approx(2 * np.pi * 4e9 * 0.3, rel=5e-3)


def test_slope_of_a_flat_signal_raises():
    time = grid(1e-9)
    with pytest.raises(MeasurementError, match="never crosses zero"):
        slope_at_crossings(time, np.full_like(time, 0.1), [0.5e-9])


def test_slope_of_a_coarse_record_raises():
    time = grid(1e-9, step=5e-12)
    with pytest.raises(MeasurementError, match="too few for a slope"):
        slope_at_crossings(time, np.sin(2 * np.pi * 4e9 * time + 0.1), [0.5e-9])


def test_slope_of_a_coarse_record_with_a_wider_window():
    time = grid(1e-9, step=4e-12)
    signal = 0.3 * np.sin(2 * np.pi * 4e9 * time)
    assert median_slope(time, signal, [270e-12, 520e-12], window=10e-12) == pytest.approx(
        2 * np.pi * 4e9 * 0.3, rel=1e-2)


def test_slope_with_no_times_raises():
    time = grid(1e-9)
    with pytest.raises(MeasurementError, match="one or more finite times"):
        slope_at_crossings(time, np.sin(2 * np.pi * 4e9 * time), [])


# First sampling edge alignment

def test_first_edge_shift_puts_the_ring_40_ps_after_the_edge():
    time = grid(3e-9)
    clock = clock_wave(time, 1.0e-9)
    p1, n1 = ring_pair(time, 1.1e-9)
    shift = first_edge_shift(time, clock, p1, n1, 0.35, 40 * PS)
    assert shift == pytest.approx(60 * PS, abs=0.05 * PS)
    aligned = phase_errors(time, clock_wave(time, 1.0e-9 + shift), p1, n1, 0.35, PERIOD)
    assert aligned[0] == pytest.approx(40 * PS, abs=0.05 * PS)


def test_first_edge_shift_skips_a_crossing_closer_than_the_lag():
    time = grid(3e-9)
    p1, n1 = ring_pair(time, 1.02e-9)
    shift = first_edge_shift(time, clock_wave(time, 1.0e-9), p1, n1, 0.35, 40 * PS)
    assert shift == pytest.approx(PERIOD - 20 * PS, abs=0.05 * PS)


def test_first_edge_shift_ignores_a_falling_crossing():
    time = grid(3e-9)
    n1, p1 = ring_pair(time, 1.1e-9)
    shift = first_edge_shift(time, clock_wave(time, 1.0e-9), p1, n1, 0.35, 40 * PS)
    assert shift == pytest.approx(60 * PS + PERIOD / 2, abs=0.05 * PS)


def test_first_edge_shift_fails_without_a_clock_edge():
    time = grid(3e-9)
    p1, n1 = ring_pair(time, 1.1e-9)
    with pytest.raises(MeasurementError, match="never rises"):
        first_edge_shift(time, np.zeros_like(time), p1, n1, 0.35, 40 * PS)


def test_first_edge_shift_fails_when_the_ring_stops():
    time = grid(3e-9)
    flat = np.full_like(time, 0.5)
    with pytest.raises(MeasurementError, match="never rises through zero"):
        first_edge_shift(time, clock_wave(time, 1.0e-9), flat, flat, 0.35, 40 * PS)


# Model against transistors

def test_model_error_of_a_trajectory_4ps_off_is_10_pct():
    transistor = 40 * PS * 0.7 ** np.arange(60)
    model = transistor + 4 * PS * (np.arange(60) == 3)
    assert model_error_pct(model, transistor, 40 * PS, 40) == pytest.approx(10.0)
    assert model_error_pct(model, -transistor, 40 * PS, 40) > 150


@pytest.mark.parametrize("where", [1, 38])
def test_model_error_takes_the_largest_difference_early_or_late(where):
    transistor = np.zeros(40)
    model = np.full(40, 2 * PS)
    model[where] = -6 * PS
    assert model_error_pct(model, transistor, 40 * PS, 40) == pytest.approx(15.0)
    assert model_error_pct(transistor, model, 40 * PS, 40) == pytest.approx(15.0)


def test_model_error_ignores_cycles_after_the_window():
    transistor = np.zeros(60)
    model = np.zeros(60)
    model[40:] = 30 * PS
    assert model_error_pct(model, transistor, 40 * PS, 40) == 0.0


@pytest.mark.parametrize("model, transistor, step", [
    (np.zeros(39), np.zeros(40), 40 * PS),
    (np.zeros(40), np.zeros(30), 40 * PS),
    (np.r_[np.zeros(39), np.nan], np.zeros(40), 40 * PS),
    (np.zeros((40, 2)), np.zeros(40), 40 * PS),
    (np.zeros(40), np.zeros(40), 0.0),
    (np.zeros(40), np.zeros(40), np.nan),
])
def test_model_error_of_garbled_trajectories_raises(model, transistor, step):
    with pytest.raises(MeasurementError):
        model_error_pct(model, transistor, step, 40)


# Logic enables and flags

def logic_step(time, at, high=0.7, rise=20e-12):
    return high * np.clip((time - at) / rise + 0.5, 0, 1)


def test_enabled_edge_is_the_edge_that_clocks_the_enable():
    time = grid(6 * REFERENCE)
    clock = clock_wave(time, 1e-9)
    enable = logic_step(time, 2 * REFERENCE + 1e-9 + 40e-12)
    assert enabled_edge(time, clock, enable, 0.35, 150e-12) == 2


def test_enabled_edge_skips_an_enable_that_comes_after_the_pulse_opens():
    time = grid(6 * REFERENCE)
    clock = clock_wave(time, 1e-9)
    enable = logic_step(time, 2 * REFERENCE + 1e-9 + 400e-12)
    assert enabled_edge(time, clock, enable, 0.35, 150e-12) == 3


@pytest.mark.parametrize("enable_at", [None, 1e-6])
def test_enabled_edge_without_an_enable_raises(enable_at):
    time = grid(6 * REFERENCE)
    clock = clock_wave(time, 1e-9)
    enable = np.zeros_like(time) if enable_at is None else logic_step(time, enable_at)
    with pytest.raises(MeasurementError):
        enabled_edge(time, clock, enable, 0.35, 150e-12)


def test_enabled_edge_of_garbled_input_raises():
    time = grid(6 * REFERENCE)
    clock = clock_wave(time, 1e-9)
    with pytest.raises(MeasurementError):
        enabled_edge(time, clock, np.full_like(time, np.nan), 0.35, 150e-12)
    with pytest.raises(MeasurementError):
        enabled_edge(time, np.zeros_like(time), logic_step(time, 5e-9), 0.35, 150e-12)


def test_flag_held_from_its_last_rise():
    time = grid(100e-9, 10e-12)
    flag = logic_step(time, 20e-9) - logic_step(time, 30e-9) + logic_step(time, 60e-9)
    assert flag_held_from(time, flag, 0.35) == pytest.approx(60e-9, abs=1e-12)


@pytest.mark.parametrize("fall", [70e-9, 99.9e-9])
def test_flag_that_ends_low_is_not_held(fall):
    time = grid(100e-9, 10e-12)
    flag = logic_step(time, 20e-9) - logic_step(time, fall)
    assert flag_held_from(time, flag, 0.35) is None


def test_flag_high_throughout_is_held_from_the_start():
    time = grid(10e-9, 10e-12)
    assert flag_held_from(time, np.full_like(time, 0.7), 0.35) == 0.0


def test_flag_with_nan_raises():
    time = grid(10e-9, 10e-12)
    with pytest.raises(MeasurementError):
        flag_held_from(time, np.r_[np.zeros(time.size - 1), np.nan], 0.35)



# Flags read once a cycle

def test_flag_read_after_each_edge():
    print("flags: a flag rising at 10 ns, read 2 ns after edges 4 ns apart")
    time = grid(30e-9, 10e-12)
    flag = np.where(time >= 10e-9, 0.7, 0.0)
    assert list(flags_per_cycle(time, flag, [0.0, 4e-9, 8e-9, 12e-9], 2e-9, 0.35)) == [0, 0, 1, 1]
    assert list(flags_per_cycle(time, flag, [4e-9, 8e-9], 1e-9, 0.35)) == [0, 0]


@pytest.mark.parametrize("edges, after", [([0.0, 29e-9], 2e-9), ([np.nan], 0.0), ([], 0.0)])
def test_flag_read_outside_the_record_or_without_edges_raises(edges, after):
    print(f"flags: edges {edges} read {after * 1e9:g} ns on must fail")
    time = grid(30e-9, 10e-12)
    with pytest.raises(MeasurementError):
        flags_per_cycle(time, np.zeros_like(time), edges, after, 0.35)


def test_flag_with_nan_in_the_record_raises():
    time = grid(10e-9, 10e-12)
    flag = np.zeros_like(time)
    flag[5] = np.nan
    with pytest.raises(MeasurementError):
        flags_per_cycle(time, flag, [1e-9], 1e-9, 0.35)


# Window in time

def window_sweep(descending):
    """A sweep 2 ps a cycle from +30 to -40 ps, inside from +14 to -22 ps."""
    errors = np.arange(30, -42, -2) * PS
    inside = ((errors <= 14.5 * PS) & (errors >= -22.5 * PS)).astype(int)
    return (errors, inside) if descending else (errors[::-1], inside[::-1])


@pytest.mark.parametrize("descending", [True, False])
def test_window_edges_lie_midway_in_either_order(descending):
    print(f"window: edges of a sweep {'down' if descending else 'up'} from -40 to +30 ps")
    low, high = window_edges(*window_sweep(descending))
    assert low == pytest.approx(-23 * PS, abs=1e-15)
    assert high == pytest.approx(15 * PS, abs=1e-15)


def test_window_edges_of_an_unequal_window_keep_their_sides():
    errors = np.arange(-20, 21, 2) * PS
    inside = ((errors > -7 * PS) & (errors < 13 * PS)).astype(int)
    low, high = window_edges(errors, inside)
    assert (low, high) == (pytest.approx(-7 * PS, abs=1e-15), pytest.approx(13 * PS, abs=1e-15))


@pytest.mark.parametrize("inside", [
    [0, 0, 0, 0, 0],        # never inside
    [0, 1, 0, 1, 0],        # two runs
    [0, 0, 1, 1, 1],        # open at an end
    [0, 1, 0.5, 1, 0],      # not a logic level
    [0, 1, 1, 0],           # one flag short
])
def test_window_edges_of_a_garbled_sweep_raise(inside):
    print(f"window: flags {inside} must fail")
    with pytest.raises(MeasurementError):
        window_edges(np.arange(5) * PS, inside)


def test_window_edges_with_a_repeated_error_raise():
    with pytest.raises(MeasurementError):
        window_edges([0.0, 1 * PS, 1 * PS, 2 * PS], [0, 1, 1, 0])



def test_held_levels_of_a_sine_at_known_phases():
    print("held levels: 15 mV/ps at 4 GHz, at -20.8 ps and +10.4 ps (-30 and +15 degrees)")
    peak = 15e9 / (2 * np.pi * 4e9)
    levels = held_levels(15e9, 4e9, [-250e-12 / 12, 250e-12 / 24])
    assert levels == pytest.approx([-peak / 2, peak * np.sin(np.pi / 12)], rel=1e-9)


@pytest.mark.parametrize("slope, phases", [(15e9, [63e-12]), (-15e9, [1e-12]), (15e9, [np.nan]), (15e9, [])])
def test_held_levels_past_a_quarter_period_or_of_a_bad_sine_raise(slope, phases):
    with pytest.raises(MeasurementError):
        held_levels(slope, 4e9, phases)


# Lock flag against the bench's verdict

def settling_errors(cycles=120, final=-6 * PS):
    return final + 40 * PS * 0.7 ** np.arange(cycles)


def drifting_errors(cycles=120):
    return np.linspace(-30, 30, cycles) * PS


def raised_from(cycle, cycles=120):
    return (np.arange(cycles) >= cycle).astype(int)


def test_flag_raised_after_settling_agrees():
    print("flag: a loop settled from cycle 4, flag raised at cycle 65")
    errors = settling_errors()
    assert settling(errors)[0] == 4
    assert flag_agrees(errors, raised_from(65)) == 1


@pytest.mark.parametrize("flags", [raised_from(2), np.zeros(120, int), raised_from(65) * (np.arange(120) < 119)])
def test_flag_raised_early_or_missing_in_lock_disagrees(flags):
    print("flag: raised before settling, never raised, or dropped at the end, all in a locked run")
    assert flag_agrees(settling_errors(), flags) == 0


def test_flag_on_a_drift_disagrees_and_a_quiet_flag_agrees():
    print("flag: a drift of 0.5 ps a cycle, flag raised from cycle 65 and never")
    errors = drifting_errors()
    assert locked(errors) == 0
    assert flag_agrees(errors, raised_from(65)) == 0
    assert flag_agrees(errors, np.zeros(120, int)) == 1


def test_flag_held_on_a_run_settled_too_late_for_the_verdict_disagrees():
    # Settled only for the last 30 cycles, so locked() says 0 while the flag is high at the end
    errors = np.concatenate([np.linspace(60, 20, 90), np.full(30, 0.0)]) * PS
    assert locked(errors) == 0 and settling(errors)[0] == 90
    assert flag_agrees(errors, raised_from(100)) == 0
    assert flag_agrees(errors, np.zeros(120, int)) == 1


@pytest.mark.parametrize("flags", [raised_from(65, 119), np.full(120, 0.5), raised_from(65).astype(float) * np.nan])
def test_flag_agreement_of_garbled_flags_raises(flags):
    print("flag: a short, a half-level and a nan flag record must fail")
    with pytest.raises(MeasurementError):
        flag_agrees(settling_errors(), flags)


def test_flag_agreement_of_a_short_trajectory_raises():
    with pytest.raises(MeasurementError):
        flag_agrees(settling_errors(30), raised_from(10, 30))


# Preset band choice of the loop bench

def loop_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parents[1] / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bowed_ring(fastest, per_band, bow=0.0):
    """Band frequencies whose period grows with the band code, slightly bowed."""
    return lambda band, guess: 1 / (1 / fastest + per_band * band + bow * band**2)


@pytest.mark.parametrize("fastest, per_band, bow, expected", [
    (7.04e9, 9.86e-12, 0.0, 11),      # 4.16 and 3.99 GHz straddle, and 11 is nearer
    (5.0e9, 5e-12, 0.0, 10),
    (7.04e9, 9.86e-12, 4e-13, None),   # bowed, so the line through bands 8 and 20 misses
    (12e9, 6e-12, 0.0, None),          # the target lies beyond band 20
])
def test_band_choice_finds_the_band_nearest_4ghz(fastest, per_band, bow, expected):
    ring = bowed_ring(fastest, per_band, bow)
    band, known = loop_bench().choose_band(ring)
    frequencies = np.array([ring(code, 0) for code in range(32)])
    assert band == int(np.argmin(np.abs(frequencies - 4e9)))
    assert expected is None or band == expected
    assert len(known) <= 6


@pytest.mark.parametrize("fastest", [3.9e9, 40e9])
def test_band_choice_without_a_band_at_4ghz_raises(fastest):
    with pytest.raises(MeasurementError):
        loop_bench().choose_band(bowed_ring(fastest, 1e-12 if fastest > 1e10 else 9.86e-12))


def test_band_choice_of_a_ring_that_speeds_up_with_the_code_raises():
    with pytest.raises(MeasurementError):
        loop_bench().choose_band(lambda band, guess: 2e9 + 0.1e9 * band)


# A held node at the measured edges

MV = 1e-3


def held_record(offset=0.0, target=0.3737):
    """A node set to target that sits offset (V) away from it, with a ramp of 0.1 mV a ns on top."""
    time = grid(10e-9, 10e-12)
    return time, target + offset + 0.1 * MV * (time / 1e-9 - 5)


def test_held_node_reads_its_value_at_each_moment():
    print("held node: a ramp read at 2, 5 and 8 ns")
    time, signal = held_record()
    values = held_at(time, signal, [2e-9, 5e-9, 8e-9], 0.3737, 1 * MV, "vctrl")
    assert values == pytest.approx([0.3737 - 0.3 * MV, 0.3737, 0.3737 + 0.3 * MV], abs=1e-9)
    assert held_at(time, signal, 5e-9, 0.3737, 1 * MV) == pytest.approx([0.3737], abs=1e-9)


@pytest.mark.parametrize("offset", [0.99 * MV, -0.99 * MV])
def test_held_node_just_inside_1mv_passes(offset):
    print(f"held node {offset / MV:+.2f} mV from its set value")
    time, signal = held_record(offset)
    assert held_at(time, signal, 5e-9, 0.3737, 1 * MV, "vctrl")[0] == pytest.approx(0.3737 + offset, abs=1e-9)


@pytest.mark.parametrize("offset", [1.01 * MV, -1.01 * MV])
def test_held_node_just_outside_1mv_fails_with_value_set_value_and_time(offset):
    print(f"held node {offset / MV:+.2f} mV from its set value")
    time, signal = held_record(offset)
    with pytest.raises(MeasurementError) as failure:
        held_at(time, signal, 5e-9, 0.3737, 1 * MV, "vctrl")
    assert f"vctrl is {0.3737 + offset:.4f} V at 5.000 ns where it is set to 0.3737 V, 1.01 mV off" in str(failure.value)


def test_node_at_the_rail_fails():
    print("held node at 0.715 V where 0.3737 V was set, as when the .ic was dropped")
    time = grid(10e-9, 10e-12)
    with pytest.raises(MeasurementError, match=r"vctrl is 0\.7150 V at 4\.060 ns where it is set to 0\.3737 V"):
        held_at(time, np.full_like(time, 0.715), [4.06e-9, 8.06e-9], 0.3737, 1 * MV, "vctrl")


@pytest.mark.parametrize("late", [False, True])
def test_first_moment_off_is_named_in_either_order(late):
    print(f"held node off by 2 mV at 3 ns and 5 mV at 7 ns, moments {'descending' if late else 'rising'}")
    time = grid(10e-9, 10e-12)
    signal = 0.35 + np.where(time < 6e-9, 2 * MV, 5 * MV)
    signal[time < 2e-9] = 0.35
    moments = [7e-9, 3e-9, 1e-9] if late else [1e-9, 3e-9, 7e-9]
    named = "7.000 ns" if late else "3.000 ns"
    with pytest.raises(MeasurementError, match=named):
        held_at(time, signal, moments, 0.35, 1 * MV, "vctrl")


@pytest.mark.parametrize("moments", [[], [np.nan], [-1e-9], [11e-9], [[1e-9, 2e-9]]])
def test_held_node_at_missing_or_bad_moments_raises(moments):
    time, signal = held_record()
    with pytest.raises(MeasurementError):
        held_at(time, signal, moments, 0.3737, 1 * MV)


@pytest.mark.parametrize("target, tolerance", [(np.nan, 1 * MV), (0.3737, 0.0), (0.3737, -1 * MV), (0.3737, np.inf)])
def test_held_node_with_a_bad_set_value_or_tolerance_raises(target, tolerance):
    time, signal = held_record()
    with pytest.raises(MeasurementError, match="set value and a positive tolerance"):
        held_at(time, signal, 5e-9, target, tolerance)


def test_held_node_of_a_garbled_record_raises():
    time, signal = held_record()
    signal[300] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        held_at(time, signal, 5e-9, 0.3737, 1 * MV)
    with pytest.raises(MeasurementError, match="does not match"):
        held_at(time, signal[:-1], 5e-9, 0.3737, 1 * MV)
    with pytest.raises(MeasurementError, match="two or more points"):
        held_at([], [], 5e-9, 0.3737, 1 * MV)


def test_held_node_from_ngspice_waveforms():
    print("held and dropped vctrl from wrdata files, read at the edges after the first cycle")
    held = read_wrdata(CASES / "pump_vctrl_held.txt", stop=10e-9)
    edges = crossings(held["time"], held["v(ref_clk)"], 0.35)
    assert edges == pytest.approx([0.06e-9, 4.06e-9, 8.06e-9], abs=0.1 * PS)
    assert held_at(held["time"], held["v(vctrl)"], edges[1:], 0.3737, 1 * MV) == pytest.approx([0.3737] * 2, abs=0.2 * MV)
    dropped = read_wrdata(CASES / "pump_vctrl_dropped.txt", stop=10e-9)
    with pytest.raises(MeasurementError, match="0.7150 V at 4.060 ns"):
        held_at(dropped["time"], dropped["v(vctrl)"], edges[1:], 0.3737, 1 * MV, "vctrl")


# Delay of one clock after another

def delayed_clocks(delay, cycles=3):
    time = grid(cycles * REFERENCE)
    return time, clock_wave(time, 1e-9), clock_wave(time, 1e-9 + delay)


def test_second_clock_7ps_behind_gives_7ps_at_every_edge():
    print("sck 7 ps behind ref_clk over three cycles")
    time, first, second = delayed_clocks(7 * PS)
    assert edge_delays(time, first, second, 0.35, 30 * PS) == pytest.approx([7 * PS] * 3, abs=0.01 * PS)


def test_swapped_clocks_raise():
    print("sck ahead of ref_clk, as with the signals swapped")
    time, first, second = delayed_clocks(7 * PS)
    with pytest.raises(MeasurementError, match="-7.00 ps after"):
        edge_delays(time, second, first, 0.35, 30 * PS)


def test_delay_beyond_the_longest_raises():
    time, first, second = delayed_clocks(31 * PS)
    with pytest.raises(MeasurementError, match="31.00 ps after the first's edge at 1e-09 s, outside 0 to 30 ps"):
        edge_delays(time, first, second, 0.35, 30 * PS)


@pytest.mark.parametrize("which, counts", [(0, "4 times and the second 3"), (1, "3 times and the second 4")])
def test_an_extra_edge_on_either_clock_raises(which, counts):
    print(f"an extra rise on the {('first', 'second')[which]} clock")
    time, *clocks = delayed_clocks(7 * PS)
    clocks[which][(time > 0.2e-9) & (time < 0.3e-9)] = 0.7
    with pytest.raises(MeasurementError, match=counts):
        edge_delays(time, *clocks, 0.35, 30 * PS)


def test_delay_of_garbled_or_still_clocks_raises():
    time, first, second = delayed_clocks(7 * PS)
    with pytest.raises(MeasurementError, match="never rises"):
        edge_delays(time, np.zeros_like(first), second, 0.35, 30 * PS)
    second[500] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        edge_delays(time, first, second, 0.35, 30 * PS)
    with pytest.raises(MeasurementError, match="longest delay"):
        edge_delays(time, first, first, 0.35, 0.0)

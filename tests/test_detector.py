"""Tests of the sampling detector measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import detector  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read_case(name):
    print(f"reading {name}")
    lines = (CASES / name).read_text().splitlines()[1:]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines])
    except ValueError as error:
        raise MeasurementError(f"{name}: garbled row ({error})") from None
    return rows[:, 0], rows[:, 1]


# Charge per cycle

def test_charge_of_a_known_pulse():
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time > 1e-9) & (time < 2.9e-9), 2e-6, 0.0)
    current += np.where((time > 5e-9) & (time < 6.9e-9), -1e-6, 0.0)
    found = detector.charges(time, current, [0.5e-9, 4.5e-9, 7.5e-9])
    assert found == pytest.approx([3.8e-15, -1.9e-15], rel=2e-3)


def test_charge_edges_outside_the_record_fail():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(MeasurementError, match="outside"):
        detector.charges(time, np.zeros_like(time), [1e-9, 5e-9])


def test_charge_of_a_garbled_current_fails():
    time = np.linspace(0, 4e-9, 101)
    current = np.zeros_like(time)
    current[50] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        detector.charges(time, current, [1e-9, 3e-9])


def test_charge_needs_two_edges():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(MeasurementError, match="two edges"):
        detector.charges(time, np.zeros_like(time), [1e-9])


# Transfer curve

def test_linearity_of_the_stored_transfer():
    held, charge = read_case("detector_transfer.txt")
    assert detector.small_signal_gain(held, charge) == pytest.approx(-5.0)
    assert detector.linearity_error_pct(held, charge, 0.3) == pytest.approx(20.0, abs=0.01)


def test_linearity_of_a_straight_line_is_zero():
    held = np.linspace(-0.4, 0.4, 9)
    assert detector.linearity_error_pct(held, 0.2 - 3.0 * held, 0.3) == pytest.approx(0.0, abs=1e-9)


def test_linearity_picks_the_worse_side_in_both_orders():
    held = np.array([-0.3, -0.1, -0.01, 0.01, 0.1, 0.3])
    low_bent = -4.0 * held
    low_bent[0] = 0.9
    high_bent = -4.0 * held
    high_bent[-1] = -1.02
    assert detector.linearity_error_pct(held, low_bent, 0.3) == pytest.approx(25.0)
    assert detector.linearity_error_pct(held, high_bent, 0.3) == pytest.approx(15.0)
    assert detector.linearity_error_pct(held[::-1], low_bent[::-1], 0.3) == pytest.approx(25.0)


def test_linearity_short_of_the_span_fails():
    held = np.array([-0.2, -0.1, 0.1, 0.2])
    with pytest.raises(MeasurementError, match="cover"):
        detector.linearity_error_pct(held, -held, 0.3)


def test_garbled_transfer_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        read_case("detector_transfer_garbled.txt")


def test_value_at_zero_and_sign():
    held, charge = read_case("detector_transfer.txt")
    assert detector.value_at(held, charge, 0.0) == pytest.approx(0.0)
    assert detector.value_at(held, charge, 0.15) == pytest.approx(-0.75)
    assert detector.value_at(held, charge, -0.15) == pytest.approx(0.75)


def test_gain_needs_points_on_both_sides():
    with pytest.raises(MeasurementError, match="straddle"):
        detector.small_signal_gain([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])


def test_repeated_input_fails():
    with pytest.raises(MeasurementError, match="same input"):
        detector.value_at([0.1, 0.1, 0.3], [1.0, 2.0, 3.0], 0.2)


def test_empty_curve_fails():
    with pytest.raises(MeasurementError, match="points"):
        detector.value_at([], [], 0.0)


# Zero of the charge against phase

def test_zero_of_line():
    assert detector.zero_of_line([0.0, -16e-12], [1.0, -3.0]) == pytest.approx(-4e-12)
    assert detector.zero_of_line([-16e-12, 0.0], [-3.0, 1.0]) == pytest.approx(-4e-12)


def test_zero_of_level_line_fails():
    with pytest.raises(MeasurementError, match="level"):
        detector.zero_of_line([0.0, 1.0], [2.0, 2.0])


# Slope and delay of a sine

def sine(amplitude, shift=0.0):
    time = np.arange(0, 2e-9, 0.1e-12)
    return time, amplitude * np.sin(2 * np.pi * 4e9 * (time - shift))


def test_slope_of_a_sine():
    time, signal = sine(0.175)
    assert detector.slope_at_rise(time, signal, 0.1e-9) == pytest.approx(0.175 * 2 * np.pi * 4e9, rel=1e-3)


def test_slope_takes_the_rising_crossing():
    time, signal = sine(0.35)
    assert detector.slope_at_rise(time, -signal, 0.1e-9) > 0


def test_slope_of_a_flat_signal_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError, match="no rising"):
        detector.slope_at_rise(time, np.full_like(time, 0.1), 0.0)


def test_delay_between_sines_in_both_orders():
    time, first = sine(0.1)
    _, second = sine(0.2, 7e-12)
    assert detector.delay(time, first, second, 0.1e-9) == pytest.approx(7e-12, abs=0.05e-12)
    assert detector.delay(time, second, first, 0.1e-9) == pytest.approx(250e-12 - 7e-12, abs=0.05e-12)


def test_delay_with_mismatched_arrays_fails():
    time, first = sine(0.1)
    with pytest.raises(MeasurementError, match="does not match"):
        detector.delay(time, first, first[:-1], 0.0)


# Pulse width

def test_pulse_width_of_a_clock():
    time = np.arange(0, 12e-9, 1e-12)
    signal = np.where((time % 4e-9) > 0.1e-9, 0.7, 0.0) * np.where((time % 4e-9) < 2.0e-9, 1, 0)
    widths = detector.pulse_widths(time, signal, 0.35)
    assert widths == pytest.approx(np.full(3, 1.9e-9), abs=2e-12)


def test_pulse_width_with_no_pulse_fails():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(MeasurementError, match="no complete pulse"):
        detector.pulse_widths(time, np.zeros_like(time), 0.35)


# Window edges

def test_window_edges():
    held = np.array([-0.2, -0.15, -0.1, -0.05, 0.05, 0.1, 0.15])
    inside = np.array([0, 0, 1, 1, 1, 1, 0])
    assert detector.window_edges(held, inside) == pytest.approx((-0.125, 0.125))
    assert detector.window_edges(held[::-1], inside[::-1]) == pytest.approx((-0.125, 0.125))


def test_window_open_at_an_end_fails():
    with pytest.raises(MeasurementError, match="end of the sweep"):
        detector.window_edges([-0.1, 0.0, 0.1], [0, 1, 1])


def test_window_never_inside_fails():
    with pytest.raises(MeasurementError, match="never inside"):
        detector.window_edges([-0.1, 0.0, 0.1], [0, 0, 0])


def test_window_with_two_runs_fails():
    with pytest.raises(MeasurementError, match="more than one run"):
        detector.window_edges([-0.2, -0.1, 0.0, 0.1, 0.2], [0, 1, 0, 1, 0])


def test_window_flags_must_be_logic():
    with pytest.raises(MeasurementError, match="0 or 1"):
        detector.window_edges([-0.1, 0.0, 0.1], [0, 0.5, 0])


# Pulse timing from the sampling edge

def clock_and_pulse(guard=140e-12, width=1.9e-9):
    time = np.arange(0, 12e-9, 1e-12)
    phase = time % 4e-9
    clock = np.where(phase < 2e-9, 0.7, 0.0)
    pulse = np.where((phase > guard) & (phase < guard + width), 0.7, 0.0)
    return time, clock, pulse


def test_pulse_delay_to_the_middle():
    time, clock, pulse = clock_and_pulse()
    edges = np.array([0.0, 4e-9, 8e-9])
    delays, widths = detector.pulse_timing(time, edges, pulse, 0.35)
    assert delays == pytest.approx(np.full(3, 140e-12 + 0.95e-9), abs=2e-12)
    assert widths == pytest.approx(np.full(3, 1.9e-9), abs=2e-12)


def test_pulse_delay_follows_the_guard():
    time, _, early = clock_and_pulse(guard=100e-12)
    _, _, late = clock_and_pulse(guard=300e-12)
    edges = np.array([0.0, 4e-9, 8e-9])
    assert np.mean(detector.pulse_timing(time, edges, late, 0.35)[0]) - \
        np.mean(detector.pulse_timing(time, edges, early, 0.35)[0]) == pytest.approx(200e-12, abs=2e-12)


def test_pulse_past_the_next_edge_fails():
    time = np.arange(0, 12e-9, 1e-12)
    pulse = np.where((time > 3e-9) & (time < 5e-9), 0.7, 0.0)
    with pytest.raises(MeasurementError, match="past the next"):
        detector.pulse_timing(time, np.array([0.0, 4e-9, 8e-9]), pulse, 0.35)


def test_pulse_timing_without_a_pulse_fails():
    time = np.linspace(0, 8e-9, 801)
    with pytest.raises(MeasurementError, match="no complete pulse"):
        detector.pulse_timing(time, np.array([0.0, 4e-9]), np.zeros_like(time), 0.35)


def test_pulse_timing_with_edges_backwards_fails():
    time, _, pulse = clock_and_pulse()
    with pytest.raises(MeasurementError, match="rising list"):
        detector.pulse_timing(time, np.array([4e-9, 0.0]), pulse, 0.35)


# Zero of the pump curve and the effective sampling moment

def test_zero_of_a_falling_curve():
    held = np.array([-0.3, -0.1, 0.0, 0.1, 0.3])
    charge = 0.1 - 5.0 * held
    assert detector.zero_of_curve(held, charge) == pytest.approx(0.02)
    assert detector.zero_of_curve(held[::-1], charge[::-1]) == pytest.approx(0.02)
    assert detector.zero_of_curve(held, -charge) == pytest.approx(0.02)


def test_zero_of_a_curve_through_a_point():
    assert detector.zero_of_curve([-0.1, 0.0, 0.1], [0.5, 0.0, -0.5]) == pytest.approx(0.0)


def test_curve_without_zero_fails():
    with pytest.raises(MeasurementError, match="does not cross"):
        detector.zero_of_curve([-0.1, 0.0, 0.1], [1.0, 2.0, 3.0])


def test_curve_with_two_zeros_fails():
    with pytest.raises(MeasurementError, match="more than once"):
        detector.zero_of_curve([-0.2, -0.1, 0.1, 0.2], [1.0, -1.0, 1.0, -1.0])


def test_sampling_moment_on_a_sine():
    time, signal = sine(0.2, 5e-12)
    slope = 0.2 * 2 * np.pi * 4e9
    held = slope * 3e-12
    assert detector.sampling_moment(time, signal, held, 1e-9, 30e-12) == pytest.approx(1e-9 + 8e-12, abs=0.1e-12)
    assert detector.sampling_moment(time, signal, -held, 1e-9, 30e-12) == pytest.approx(1e-9 + 2e-12, abs=0.1e-12)


def test_sampling_moment_out_of_reach_fails():
    time, signal = sine(0.2)
    with pytest.raises(MeasurementError, match="does not pass"):
        detector.sampling_moment(time, signal, 0.5, 1e-9, 30e-12)

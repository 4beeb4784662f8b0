"""Model parameter extraction tests"""

import math

import numpy as np
import pytest

from model import extract
from model.parameters import ParameterError

FREQUENCY = np.logspace(5, 10, 51)


# Loop filter

def test_filter_fit_recovers_the_passives():
    impedance = 1 / extract.filter_admittance(FREQUENCY, 12e3, 8e-12, 0.3e-12)
    assert extract.fit_filter(FREQUENCY, impedance) == pytest.approx((12e3, 8e-12, 0.3e-12), rel=1e-6)


def test_filter_fit_takes_a_leak_apart_from_the_capacitors():
    leaky = 1 / (extract.filter_admittance(FREQUENCY, 15e3, 4.4e-12, 0.11e-12) + 1.2e-7)
    assert extract.fit_filter(FREQUENCY, leaky) == pytest.approx((15e3, 4.4e-12, 0.11e-12), rel=1e-4)


def test_filter_fit_tells_the_capacitors_apart():
    r1, c1, c2 = extract.fit_filter(FREQUENCY, 1 / extract.filter_admittance(FREQUENCY, 10e3, 0.5e-12, 2e-12))
    assert (c1, c2) == pytest.approx((0.5e-12, 2e-12), rel=1e-6)


def test_filter_fit_rejects_a_bare_capacitor_and_garbage():
    with pytest.raises(ParameterError):
        extract.fit_filter(FREQUENCY, 1 / (2j * math.pi * FREQUENCY * 1e-12))
    bad = 1 / extract.filter_admittance(FREQUENCY, 10e3, 10e-12, 0.25e-12)
    bad[10] = np.nan
    with pytest.raises(ParameterError):
        extract.fit_filter(FREQUENCY, bad)
    with pytest.raises(ParameterError):
        extract.fit_filter(FREQUENCY[::-1], 1 / extract.filter_admittance(FREQUENCY[::-1], 10e3, 10e-12, 0.25e-12))


def test_filter_fit_rejects_a_resonance():
    impedance = 1 / extract.filter_admittance(FREQUENCY, 10e3, 10e-12, 0.25e-12)
    impedance = impedance + 2j * math.pi * FREQUENCY * 1e-6
    with pytest.raises(ParameterError):
        extract.fit_filter(FREQUENCY, impedance)


# Ring figures

def test_sensitivity_sign_and_size():
    assert extract.sensitivity(4.0e9, 4.1e9, 0.05) == pytest.approx(2e9)
    assert extract.sensitivity(4.1e9, 4.0e9, 0.05) == pytest.approx(-2e9)
    with pytest.raises(ParameterError):
        extract.sensitivity(4.0e9, 4.1e9, 0.0)


def test_rms_of_a_sine_over_whole_cycles():
    time = np.linspace(0, 3e-9, 30001)
    signal = 0.2 * np.sin(2 * math.pi * 4e9 * time) + 0.5
    edges = np.arange(1, 12) / 4e9
    assert extract.rms_over_cycles(time, signal, edges) == pytest.approx(0.2 / math.sqrt(2), rel=1e-4)
    with pytest.raises(ParameterError):
        extract.rms_over_cycles(time, signal, [1e-9])
    with pytest.raises(ParameterError):
        extract.rms_over_cycles(time, signal, [1e-9, 4e-9])


def test_preset_point_on_a_quadratic():
    points = [0.2, 0.35, 0.5]
    row = [3.6e9 + 2e9 * (v - 0.2) - 1e9 * (v - 0.2) ** 2 for v in points]
    vctrl = extract.preset_point(points, row, 4.0e9)
    assert 3.6e9 + 2e9 * (vctrl - 0.2) - 1e9 * (vctrl - 0.2) ** 2 == pytest.approx(4.0e9, rel=1e-9)
    with pytest.raises(ParameterError):
        extract.preset_point(points, row, 5.0e9)


def test_preset_band_picks_the_nearest_either_way():
    points = [0.2, 0.35, 0.5]
    table = [[4.3e9] * 3, [4.05e9] * 3, [3.9e9] * 3, [3.7e9] * 3]
    assert extract.preset_band(points, table, 4.0e9) == 1
    assert extract.preset_band(points, table[::-1], 4.0e9) == 2
    with pytest.raises(ParameterError):
        extract.preset_band(points, [[4e9, np.nan, 4e9]], 4.0e9)


def test_fastest_frequency_at_the_top_of_the_window():
    points = [0.2, 0.35, 0.5]
    table = [[6.0e9, 6.5e9, 7.0e9], [5.0e9, 5.4e9, 5.8e9]]
    assert extract.fastest_frequency(points, table) == pytest.approx(7.0e9, rel=1e-12)
    assert extract.fastest_frequency(points, table[::-1]) == pytest.approx(7.0e9, rel=1e-12)


def test_fastest_frequency_finds_a_peak_inside_the_window():
    points = [0.2, 0.35, 0.5]
    bowed = [7.0e9 - 20e9 * (v - 0.4) ** 2 for v in points]
    table = [[6.8e9, 6.85e9, 6.9e9], bowed]
    assert extract.fastest_frequency(points, table) == pytest.approx(7.0e9, rel=1e-6)
    assert extract.fastest_frequency(points, table[::-1]) == pytest.approx(7.0e9, rel=1e-6)


def test_fastest_frequency_rejects_a_garbled_table():
    points = [0.2, 0.35, 0.5]
    with pytest.raises(ParameterError):
        extract.fastest_frequency(points, [[6e9, np.nan, 7e9]])
    with pytest.raises(ParameterError):
        extract.fastest_frequency(points, [[6e9, 7e9]])
    with pytest.raises(ParameterError):
        extract.fastest_frequency(points, [])
    with pytest.raises(ParameterError):
        extract.fastest_frequency(points[::-1], [[7e9, 6.5e9, 6e9]])


def test_centred_windows_hold_each_edge():
    windows = extract.centred_windows([4e-9, 8e-9, 12e-9], 4e-9)
    assert list(windows) == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9])


# Small-signal and noise figures

def test_parallel_rc_at_a_frequency():
    impedance = 1 / (1 / 2000 + 2j * math.pi * FREQUENCY * 30e-15)
    assert extract.parallel_rc(FREQUENCY, impedance, 4e9) == pytest.approx((2000, 30e-15), rel=1e-3)
    with pytest.raises(ParameterError):
        extract.parallel_rc(FREQUENCY, impedance, 2e10)
    with pytest.raises(ParameterError):
        extract.parallel_rc(FREQUENCY, -impedance, 4e9)


def test_current_density_through_an_impedance():
    assert extract.current_psd([4e-16, 1e-16], [1000, 500j]) == pytest.approx([4e-22, 4e-22])
    with pytest.raises(ParameterError):
        extract.current_psd([-1e-16], [1000])


def test_tail_transconductance_sign():
    frequency = np.logspace(3, 8, 11)
    impedance = np.full(11, 550 + 0j)
    assert extract.transconductance(-550 * 4e-3 * np.ones(11), impedance, 1e6, frequency) == pytest.approx(4e-3)
    with pytest.raises(ParameterError):
        extract.transconductance(550 * 4e-3 * np.ones(11), impedance, 1e6, frequency)


def test_combined_density_of_correlated_sources():
    # b = a exactly: a - b is silent, and a·2 - b·1 has the density of a
    same = extract.combined_psd(2.0, -1.0, [1e-15], [1e-15], [0.0])
    assert same == pytest.approx([1e-15])
    apart = extract.combined_psd(2.0, -1.0, [1e-15], [3e-15], [4e-15])
    assert apart == pytest.approx([4e-15 + 3e-15])
    with pytest.raises(ParameterError):
        extract.combined_psd(1.0, 1.0, [1e-15], [1e-15], [9e-15])


def test_edge_slope_of_each_edge():
    time = np.linspace(0, 4e-9, 4001)
    signal = np.clip(np.abs(((time - 0.5e-9) % 2e-9) - 1e-9) * 7e8 - 0.1, 0, 0.7)
    assert extract.edge_slope(time, signal, 0.35, "fall") == pytest.approx(7e8, rel=1e-6)
    assert extract.edge_slope(time, signal, 0.35, "rise") == pytest.approx(7e8, rel=1e-6)
    with pytest.raises(ParameterError):
        extract.edge_slope(time, signal, 0.9, "rise")
    with pytest.raises(ParameterError):
        extract.edge_slope(time, signal, 0.35, "both")

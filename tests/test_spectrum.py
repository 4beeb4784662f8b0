"""Sideband measurement tests"""

import math

import numpy as np
import pytest

from crissa import spectrum
from crissa.measure import MeasurementError

GHZ = 1e9


def record(parts, stop=32e-9, step=3e-12, jitter=True):
    """A sum of (amplitude, frequency, phase) sines on a slightly uneven time grid, as ngspice writes."""
    time = np.arange(int(stop / step) + 5) * step
    if jitter:
        time[1:-1] += 0.3 * step * np.sin(np.arange(1, time.size - 1))
    signal = sum(amplitude * np.cos(2 * math.pi * frequency * time + phase)
                 for amplitude, frequency, phase in parts)
    return time, signal + 0.01


def test_tone_reads_a_known_amplitude():
    print("0.2 V at 4 GHz")
    time, signal = record([(0.2, 4 * GHZ, 0.3)])
    grid, samples = spectrum.uniform(time, signal, 1e-9, 29e-9, 3e-12)
    assert spectrum.tone(grid, samples - samples.mean(), 4 * GHZ) == pytest.approx(0.2, rel=2e-3)


def test_sidebands_of_a_carrier_are_read_apart_and_in_their_order():
    print("carrier 0.2 V, upper sideband 2 mV, lower 0.5 mV at 200 MHz")
    carrier, offset = 4 * GHZ, 0.2 * GHZ
    time, signal = record([(0.2, carrier, 0.0), (2e-3, carrier + offset, 1.0), (0.5e-3, carrier - offset, 2.0)])
    level, upper, lower = spectrum.sidebands(time, signal, carrier, offset, 0.5e-9, 31e-9, 3e-12)
    assert level == pytest.approx(0.2, rel=2e-3)
    assert spectrum.db(upper / 2e-3) == pytest.approx(0.0, abs=0.05)
    assert spectrum.db(lower / 0.5e-3) == pytest.approx(0.0, abs=0.1)


def test_a_sideband_far_below_the_carrier_is_not_swamped_by_leakage():
    print("a -80 dBc sideband six bins away")
    carrier, offset = 4 * GHZ, 0.2 * GHZ
    time, signal = record([(0.2, carrier, 0.0), (2e-5, carrier + offset, 0.0)])
    _, upper, _ = spectrum.sidebands(time, signal, carrier, offset, 0.0, 30e-9, 3e-12)
    assert spectrum.db(upper / 2e-5) == pytest.approx(0.0, abs=0.5)


def test_level_error_is_a_magnitude_in_both_orders():
    assert spectrum.level_error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert spectrum.level_error_db(1.0, 2.0) == pytest.approx(6.0206, abs=1e-3)
    assert spectrum.level_error_db(1.0, 1.0) == 0.0


def test_a_record_too_short_for_the_offset_fails():
    time, signal = record([(0.2, 4 * GHZ, 0.0)], stop=10e-9)
    with pytest.raises(MeasurementError, match="bins"):
        spectrum.sidebands(time, signal, 4 * GHZ, 0.2 * GHZ, 0.0, 10e-9, 3e-12)


@pytest.mark.parametrize("window", [(-1e-9, 20e-9), (0.0, 40e-9), (5e-9, 5e-9)])
def test_a_window_outside_the_record_fails(window):
    time, signal = record([(0.2, 4 * GHZ, 0.0)])
    with pytest.raises(MeasurementError):
        spectrum.uniform(time, signal, *window, 3e-12)


def test_garbled_waveforms_fail():
    time, signal = record([(0.2, 4 * GHZ, 0.0)])
    signal[100] = float("nan")
    with pytest.raises(MeasurementError, match="nan"):
        spectrum.sidebands(time, signal, 4 * GHZ, 0.2 * GHZ, 0.0, 30e-9, 3e-12)
    with pytest.raises(MeasurementError):
        spectrum.uniform(time[::-1], signal, 0.0, 30e-9, 3e-12)
    with pytest.raises(MeasurementError):
        spectrum.uniform(time, signal[:-1], 0.0, 30e-9, 3e-12)


def test_a_tone_needs_a_uniform_grid_and_a_frequency_below_nyquist():
    time, signal = record([(0.2, 4 * GHZ, 0.0)])
    with pytest.raises(MeasurementError, match="uniformly"):
        spectrum.tone(time, signal, 4 * GHZ)
    grid, samples = spectrum.uniform(time, signal, 0.0, 30e-9, 3e-12)
    with pytest.raises(MeasurementError, match="half the sampling rate"):
        spectrum.tone(grid, samples, 200 * GHZ)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan")])
def test_a_level_needs_a_positive_ratio(ratio):
    with pytest.raises(MeasurementError):
        spectrum.db(ratio)

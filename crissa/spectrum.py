"""Tones and sidebands of a sampled waveform"""

import math

import numpy as np

from crissa.measure import MeasurementError, series

# Blackman-Harris, four terms: sidelobes below -92 dB, main lobe four bins either side
WINDOW_TERMS = (0.35875, -0.48829, 0.14128, -0.01168)

# A tone must lie this many bins from its neighbour, so that the neighbour's leakage stays below -92 dB
SEPARATION_BINS = 6


def uniform(time, signal, start, stop, step):
    """signal resampled at a fixed step from start to stop, by linear interpolation."""
    time, signal = series(time, signal)
    if not (np.isfinite(step) and step > 0):
        raise MeasurementError(f"the resampling step {step!r} must be a positive number")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasurementError(f"the window {start:.4g} s to {stop:.4g} s is empty or not a number")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:.4g} s to {stop:.4g} s lies outside the record "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    count = int(math.floor((stop - start) / step)) + 1
    if count < 16:
        raise MeasurementError(f"only {count} samples between {start:.4g} s and {stop:.4g} s")
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, signal)


def window(count):
    """The Blackman-Harris window of count samples."""
    phase = 2 * math.pi * np.arange(count) / (count - 1)
    return sum(weight * np.cos(order * phase) for order, weight in enumerate(WINDOW_TERMS))


def tone(grid, samples, frequency):
    """Peak amplitude of one frequency in uniformly sampled data, by a windowed DFT at that frequency."""
    grid, samples = series(grid, samples)
    step = grid[1] - grid[0]
    if not np.allclose(np.diff(grid), step, rtol=1e-6, atol=0):
        raise MeasurementError("a tone needs uniformly spaced samples")
    if not (np.isfinite(frequency) and 0 < frequency < 0.5 / step):
        raise MeasurementError(f"{frequency!r} Hz is not between 0 and half the sampling rate")
    weights = window(grid.size)
    rotation = np.exp(-2j * math.pi * frequency * (grid - grid[0]))
    return float(2 * abs(np.sum(weights * samples * rotation)) / np.sum(weights))


def sidebands(time, signal, carrier, offset, start, stop, step):
    """Amplitudes of the carrier and of the sidebands at carrier + offset and carrier - offset.

    The record from start to stop must hold at least SEPARATION_BINS periods of the offset.
    """
    if not (np.isfinite(carrier) and np.isfinite(offset) and 0 < offset < carrier):
        raise MeasurementError(f"an offset of {offset!r} Hz from a {carrier!r} Hz carrier is not usable")
    bins = (stop - start) * offset
    if not bins >= SEPARATION_BINS * (1 - 1e-9):
        raise MeasurementError(f"{stop - start:.4g} s resolves {bins:.2f} bins of the offset, "
                               f"{SEPARATION_BINS} needed")
    grid, samples = uniform(time, signal, start, stop, step)
    samples = samples - samples.mean()
    return (tone(grid, samples, carrier),
            tone(grid, samples, carrier + offset),
            tone(grid, samples, carrier - offset))


def db(ratio):
    """A ratio of amplitudes in decibels."""
    if not (np.isfinite(ratio) and ratio > 0):
        raise MeasurementError(f"an amplitude ratio of {ratio!r} has no level in dB")
    return 20 * math.log10(ratio)


def level_error_db(measured, predicted):
    """Magnitude of the difference of two amplitudes, in dB."""
    return abs(db(measured) - db(predicted))

"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, signal, level=0.0, edge="rise"):
    """Times at which signal crosses level, by linear interpolation. edge is rise, fall or both."""
    time, signal = np.asarray(time, float), np.asarray(signal, float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("crossings need two equal arrays of two or more points")
    below, above = signal[:-1] < 0, signal[1:] >= 0
    rising = np.nonzero(below & above)[0]
    falling = np.nonzero(~below & ~above)[0]
    chosen = {"rise": rising, "fall": falling, "both": np.sort(np.concatenate([rising, falling]))}[edge]
    t0, t1, s0, s1 = time[chosen], time[chosen + 1], signal[chosen], signal[chosen + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def frequency(time, signal, level=0.0, start=0.0):
    """Mean frequency from the rising crossings after start."""
    edges = crossings(time, signal, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings after {start:g} s, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])

"""Measurements of the sampling detector and its pump"""

import numpy as np

from crissa.measure import MeasurementError, crossings, series

# Half width of the line fitted through a zero crossing
SLOPE_WINDOW = 2e-12


def _points(x, y, least):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError(f"the curve needs two flat arrays of equal length, not {x.shape} and {y.shape}")
    if x.size < least:
        raise MeasurementError(f"the curve has {x.size} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("the curve holds nan or inf")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise MeasurementError("the curve has two points at the same input")
    return x, y


def charges(time, current, edges):
    """Charge (C) of current (A) between each pair of consecutive edges (s)."""
    time, current = series(time, current)
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("a charge needs at least two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("the edges do not increase")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError(f"the edges from {edges[0]:.4g} s to {edges[-1]:.4g} s lie outside the record "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    # Integrate the current and read it at the edges
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, time, total))


def sample_at(time, signal, moments):
    """Values (V) of signal at each of moments (s), by linear interpolation."""
    time, signal = series(time, signal)
    moments = np.atleast_1d(np.asarray(moments, float))
    if moments.size == 0 or np.any(moments < time[0]) or np.any(moments > time[-1]):
        raise MeasurementError("a sampling moment lies outside the record")
    return np.interp(moments, time, signal)


def small_signal_gain(x, y):
    """Slope (y per x) of a curve at x = 0, from the two points either side of zero."""
    x, y = _points(x, y, 2)
    if not (x[0] < 0 < x[-1]):
        raise MeasurementError(f"the points from {x[0]:.4g} to {x[-1]:.4g} do not straddle zero")
    above = np.searchsorted(x, 0.0, side="right")
    return float((y[above] - y[above - 1]) / (x[above] - x[above - 1]))


def value_at(x, y, where):
    """The curve's value at where, by linear interpolation between its points."""
    x, y = _points(x, y, 2)
    if not (x[0] <= where <= x[-1]):
        raise MeasurementError(f"{where:.4g} lies outside the curve's range {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(where, x, y))


def linearity_error_pct(x, y, span):
    """Largest deviation of y from the line through zero input with the small-signal slope, within +-span.

    The deviation is a percentage of that line's value at the full span.
    """
    x, y = _points(x, y, 3)
    if not span > 0:
        raise MeasurementError(f"the span must be positive, not {span}")
    if x[0] > -span or x[-1] < span:
        raise MeasurementError(f"the points from {x[0]:.4g} to {x[-1]:.4g} do not cover +-{span:.4g}")
    gain = small_signal_gain(x, y)
    if gain == 0:
        raise MeasurementError("the small-signal slope is zero, so no line can be drawn")
    offset = value_at(x, y, 0.0)
    inside = np.abs(x) <= span
    ends = np.array([-span, span])
    deviations = np.concatenate([y[inside] - offset - gain * x[inside],
                                 np.interp(ends, x, y) - offset - gain * ends])
    return float(100 * np.max(np.abs(deviations)) / abs(gain * span))


def zero_of_line(x, y):
    """The x at which the straight line through two points crosses zero."""
    x, y = _points(x, y, 2)
    if x.size != 2:
        raise MeasurementError(f"a line needs exactly two points, not {x.size}")
    if y[0] == y[1]:
        raise MeasurementError("the two points are level, so the line never crosses zero")
    return float(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))


def slope_at_rise(time, signal, after):
    """Slope (V/s) of signal at its first rising zero crossing after the time after (s)."""
    time, signal = series(time, signal)
    rising = crossings(time, signal, 0.0, "rise")
    rising = rising[rising > after]
    if rising.size == 0:
        raise MeasurementError(f"no rising zero crossing after {after:.4g} s")
    low = np.searchsorted(time, rising[0] - SLOPE_WINDOW, side="left")
    high = np.searchsorted(time, rising[0] + SLOPE_WINDOW, side="right")
    if high - low < 3:
        raise MeasurementError(f"only {high - low} samples within {SLOPE_WINDOW * 1e12:g} ps of the crossing, "
                               "too few for a slope")
    offset = time[low:high] - time[low:high].mean()
    return float(np.sum(offset * (signal[low:high] - signal[low:high].mean())) / np.sum(offset**2))


def delay(time, first, second, after):
    """Time (s) from the first rising zero crossing of first after the time after to the next one of second."""
    time, first, second = series(time, first, second)
    start = crossings(time, first, 0.0, "rise")
    start = start[start > after]
    if start.size == 0:
        raise MeasurementError(f"the first signal has no rising zero crossing after {after:.4g} s")
    end = crossings(time, second, 0.0, "rise")
    end = end[end >= start[0]]
    if end.size == 0:
        raise MeasurementError(f"the second signal has no rising zero crossing after {start[0]:.4g} s")
    return float(end[0] - start[0])


def pulse_widths(time, signal, level):
    """Widths (s) of the complete high pulses of a logic signal at level (V)."""
    time, signal = series(time, signal)
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError(f"no complete pulse crosses {level:.3g} V")
    return np.array(widths)


def window_edges(held, inside):
    """Lower and upper edges (V) of the held voltages that a window flag calls inside.

    Each edge is midway between the last value outside and the first inside. The flag must be
    inside over one unbroken run of held voltages that has outside values on both sides.
    """
    held, inside = _points(held, np.asarray(inside, float), 3)
    if not np.all((inside == 0) | (inside == 1)):
        raise MeasurementError("the window flags must be 0 or 1")
    ones = np.nonzero(inside == 1)[0]
    if ones.size == 0:
        raise MeasurementError("the window flag is never inside")
    first, last = ones[0], ones[-1]
    if last - first + 1 != ones.size:
        raise MeasurementError("the window flag is inside over more than one run of held voltages")
    if first == 0 or last == held.size - 1:
        raise MeasurementError("the window flag is inside at an end of the sweep, so an edge is not reached")
    return float((held[first - 1] + held[first]) / 2), float((held[last] + held[last + 1]) / 2)


def pulse_timing(time, edges, signal, level):
    """Delay (s) from each sampling edge to the middle of the pulse that follows it, and that pulse's width (s).

    Each complete high pulse of signal at level (V) is taken with the last edge before its rise,
    and a pulse must rise after one edge and fall before the next.
    """
    time, signal = series(time, signal)
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("the sampling edges must be a rising list of times")
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    delays, widths = [], []
    for rise in rises[rises > edges[0]]:
        later = falls[falls > rise]
        if not later.size:
            break
        edge = edges[np.searchsorted(edges, rise) - 1]
        following = edges[edges > edge]
        if following.size and later[0] > following[0]:
            raise MeasurementError(f"the pulse rising at {rise:.4g} s runs past the next sampling edge")
        delays.append((rise + later[0]) / 2 - edge)
        widths.append(later[0] - rise)
    if not delays:
        raise MeasurementError(f"no complete pulse crosses {level:.3g} V after a sampling edge")
    return np.array(delays), np.array(widths)


def zero_of_curve(x, y):
    """The x at which a curve crosses zero, by linear interpolation between its two points either side.

    The curve must change sign exactly once.
    """
    x, y = _points(x, y, 2)
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if changes.size == 0:
        raise MeasurementError("the curve does not cross zero")
    exact = np.nonzero(y == 0)[0]
    if exact.size == 1 and changes.size <= 2:
        return float(x[exact[0]])
    if changes.size > 1:
        raise MeasurementError("the curve crosses zero more than once")
    low = changes[0]
    return float(x[low] - y[low] * (x[low + 1] - x[low]) / (y[low + 1] - y[low]))


def sampling_moment(time, signal, held, edge, span):
    """Time (s) within span of edge at which signal passed through the held value: the effective sampling moment."""
    time, signal = series(time, signal)
    found = crossings(time, signal, held, "both")
    found = found[np.abs(found - edge) <= span]
    if found.size == 0:
        raise MeasurementError(f"the signal does not pass {held:.4g} V within {span * 1e12:g} ps of the edge")
    return float(found[np.argmin(np.abs(found - edge))])

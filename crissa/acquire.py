"""Acquisition measurements"""

import numpy as np

from crissa.measure import MeasurementError, crossings, series


def both_high(time, first, second, level):
    """Total time (s) during which two logic signals are both above level (V), by linear interpolation."""
    time, first, second = series(time, first, second)
    low = np.minimum(first, second) - level
    total = 0.0
    for t0, t1, v0, v1 in zip(time[:-1], time[1:], low[:-1], low[1:]):
        if v0 >= 0 and v1 >= 0:
            total += t1 - t0
        elif v0 >= 0 or v1 >= 0:
            # Keep the part of the step on the high side of the crossing
            share = max(v0, v1) / abs(v1 - v0)
            total += share * (t1 - t0)
    return float(total)


def slips(errors, period):
    """Cycle slips in a wrapped phase error trajectory (s): steps between cycles of over half a period."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasurementError("need two or more finite phase errors")
    if not period > 0:
        raise MeasurementError(f"the period must be positive, not {period}")
    return int(np.count_nonzero(np.abs(np.diff(errors)) > period / 2))


def rise_time(time, signal, level):
    """Time (s) of the first rise of a logic signal through level (V), or None when it never rises."""
    time, signal = series(time, signal)
    edges = crossings(time, signal, level, "rise")
    return float(edges[0]) if edges.size else None


def pull_in_cycles(errors, band=10e-12, tail=32):
    """First cycle from which every error stays within band of the mean of the last tail cycles.

    errors are the phase errors (s) from the handoff on, one a reference cycle. A trajectory that
    leaves the band inside its last tail cycles has not settled and raises.
    """
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2 * tail or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"need {2 * tail} or more finite phase errors, not {errors.size}")
    final = float(np.mean(errors[-tail:]))
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    cycles = int(outside[-1]) + 1 if outside.size else 0
    if cycles > errors.size - tail:
        raise MeasurementError(f"not settled: cycle {outside[-1]} lies {(errors[outside[-1]] - final) * 1e12:.3g} ps "
                               f"from the final value, inside the last {tail} cycles")
    return cycles, final

"""Helper loop measurements"""

import numpy as np

from crissa.measure import MeasurementError, crossings


def _series(time, signal, what):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError(f"{what}: need a time and a signal of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError(f"{what}: the waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{what}: time does not increase")
    return time, signal


def _edges(edges, what):
    edges = np.asarray(edges, float)
    if edges.ndim != 1:
        raise MeasurementError(f"{what}: edges must be a flat list of times")
    if edges.size and np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what}: edge times do not increase")
    return edges


def input_cycles_per_output(input_edges, output_edges):
    """Input rising edges counted in each period of the output, from one output rising edge to the next."""
    input_edges = _edges(input_edges, "input")
    output_edges = _edges(output_edges, "output")
    if output_edges.size < 2:
        raise MeasurementError(f"only {output_edges.size} output edges, so no output period to count in")
    if input_edges.size == 0 or input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise MeasurementError("the input edges do not cover every output period")
    return np.diff(np.searchsorted(input_edges, output_edges))


def counts_exactly(input_edges, output_edges, ratio, periods):
    """True when each of the first periods output periods holds exactly ratio input edges.

    Too few output periods is a failure to count, not a measurement error, because a dead or
    slow divider gives exactly that.
    """
    if ratio < 1 or periods < 1:
        raise MeasurementError("ratio and periods must be 1 or more")
    if _edges(input_edges, "input").size == 0:
        raise MeasurementError("no input edges to count")
    output_edges = _edges(output_edges, "output")
    if output_edges.size < periods + 1:
        return False
    counts = input_cycles_per_output(input_edges, output_edges[:periods + 1])
    return bool(np.all(counts == ratio))


def highest_passing(frequencies, passed):
    """Highest frequency below which every tested frequency passed, or 0.0 when the lowest fails."""
    frequencies = np.asarray(frequencies, float)
    passed = np.asarray(passed, bool)
    if frequencies.ndim != 1 or frequencies.size == 0 or frequencies.shape != passed.shape:
        raise MeasurementError("need one pass flag for each tested frequency")
    order = np.argsort(frequencies)
    frequencies, passed = frequencies[order], passed[order]
    if np.any(np.diff(frequencies) == 0):
        raise MeasurementError("a frequency is listed twice")
    failing = np.nonzero(~passed)[0]
    if failing.size == 0:
        return float(frequencies[-1])
    if failing[0] == 0:
        return 0.0
    return float(frequencies[failing[0] - 1])


def _cycles(time, signal, edges, what):
    """A waveform and at least one whole reference cycle of edges inside it."""
    time, signal = _series(time, signal, what)
    edges = _edges(edges, "reference")
    if edges.size < 2:
        raise MeasurementError(f"only {edges.size} reference edges, so no whole cycle")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the reference edges run past the waveform")
    return time, signal, edges


def charge_per_cycle(time, current, edges):
    """Charge of current between consecutive edges, by the trapezoid rule with interpolated ends."""
    time, current, edges = _cycles(time, current, edges, "current")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, time, cumulative))


def raised_per_cycle(time, signal, edges, level):
    """Whether signal goes above level anywhere between consecutive edges."""
    time, signal, edges = _cycles(time, signal, edges, "signal")
    raised = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        raised.append(bool(np.any(signal[inside] > level)))
    return np.array(raised)


def dead_zone(offsets, charges, floor):
    """Smallest offset that gives charge, on one side of zero.

    offsets are magnitudes and charges are signed so that pumping in the expected direction is
    positive. The line through the first two offsets whose charge exceeds floor is followed back to
    zero charge, and the result is kept between the last quiet offset and the first pumping one.
    """
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.size < 3 or offsets.shape != charges.shape:
        raise MeasurementError("need three or more offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("offsets or charges hold nan or inf")
    if np.any(offsets < 0) or floor <= 0:
        raise MeasurementError("offsets must be magnitudes and floor must be positive")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    pumping = np.nonzero(charges > floor)[0]
    if pumping.size == 0:
        raise MeasurementError(f"no offset up to {offsets[-1]:g} gives more than {floor:g} of charge")
    first = pumping[0]
    if first == 0:
        raise MeasurementError(f"the smallest offset ({offsets[0]:g}) already pumps, so the dead zone is below the sweep")
    if first + 1 >= offsets.size:
        raise MeasurementError("only the largest offset pumps, so no slope to follow back")
    (x0, x1), (q0, q1) = offsets[first:first + 2], charges[first:first + 2]
    if q1 <= q0:
        raise MeasurementError(f"charge does not grow from {x0:g} to {x1:g}")
    crossing = x0 - q0 * (x1 - x0) / (q1 - q0)
    return float(np.clip(crossing, offsets[first - 1], x0))


def polarity(offsets, charges, floor):
    """1 when every pumping offset moves charge with its own sign and both signs pump, else 0."""
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.shape != charges.shape:
        raise MeasurementError("need one charge for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("offsets or charges hold nan or inf")
    pumping = np.abs(charges) > floor
    right = np.sign(charges[pumping]) == np.sign(offsets[pumping])
    both = np.any(pumping & (offsets > 0)) and np.any(pumping & (offsets < 0))
    return int(both and bool(np.all(right)))


def active_matches(charges, raised, quiet, pumping):
    """True when active was raised in every cycle that pumped and in no quiet cycle.

    A cycle that pumped less than pumping but more than quiet holds a runt pulse of a few
    picoseconds and is not judged.
    """
    charges = np.abs(np.asarray(charges, float))
    raised = np.asarray(raised, bool)
    if charges.ndim != 1 or charges.size == 0 or charges.shape != raised.shape:
        raise MeasurementError("need one active flag for each cycle's charge")
    if not 0 < quiet < pumping:
        raise MeasurementError("need 0 < quiet < pumping")
    return bool(np.all(raised[charges >= pumping]) and not np.any(raised[charges <= quiet]))


def mean_current(time, current, start):
    """Time average of current from start to the end of the waveform."""
    time, current = _series(time, current, "current")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points after {start:g} s")
    time, current = time[inside], current[inside]
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


def rising_edges(time, signal, level):
    """Rising crossings of level, failing when there are none."""
    time, signal = _series(time, signal, "signal")
    edges = crossings(time, signal, level, "rise")
    if edges.size == 0:
        raise MeasurementError(f"the signal never rises through {level:g}")
    return edges

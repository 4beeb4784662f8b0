"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


# Fewer samples than this read a sine's peak-to-peak more than 1.2% low
CYCLE_SAMPLES = 20

# Half width of the slope fit around a crossing
SLOPE_WINDOW = 3e-12


def series(time, *signals):
    time = np.asarray(time, float)
    signals = [np.asarray(signal, float) for signal in signals]
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError(f"time must be a flat array of two or more points, not shape {time.shape}")
    for signal in signals:
        if signal.shape != time.shape:
            raise MeasurementError(f"a signal of shape {signal.shape} does not match time of shape {time.shape}")
    for array in (time, *signals):
        if not np.all(np.isfinite(array)):
            raise MeasurementError("the waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return (time, *signals)


def _window(time, start, stop):
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasurementError(f"the window {start:.4g} s to {stop:.4g} s is empty or not a number")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:.4g} s to {stop:.4g} s lies outside the record "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")


def _nearest(sorted_times, targets):
    index = np.searchsorted(sorted_times, targets)
    before = sorted_times[np.clip(index - 1, 0, sorted_times.size - 1)]
    after = sorted_times[np.clip(index, 0, sorted_times.size - 1)]
    return np.where(np.abs(after - targets) < np.abs(before - targets), after, before)


def _trajectory(errors, cycles):
    errors = np.asarray(errors, float)
    if errors.ndim != 1:
        raise MeasurementError(f"phase errors must be a flat array, not shape {errors.shape}")
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} cycles of phase error, at least {cycles} needed")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("the phase errors hold nan or inf")
    return errors


def _final(errors, block):
    if block < 1:
        raise MeasurementError(f"a block must hold at least one cycle, not {block}")
    last = errors[-block:].mean()
    previous = errors[-2 * block:-block].mean()
    return last, abs(last - previous)


def crossings(time, signal, level=0.0, edge="rise"):
    """Times (s) at which signal crosses level (V), by linear interpolation. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be rise, fall or both, not {edge!r}")
    time, signal = series(time, np.asarray(signal, float) - level)
    below, above = signal[:-1] < 0, signal[1:] >= 0
    rising = np.nonzero(below & above)[0]
    falling = np.nonzero(~below & ~above)[0]
    chosen = {"rise": rising, "fall": falling, "both": np.sort(np.concatenate([rising, falling]))}[edge]
    t0, t1, s0, s1 = time[chosen], time[chosen + 1], signal[chosen], signal[chosen + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def frequency(time, signal, level=0.0, start=0.0):
    """Mean frequency (Hz) from the rising crossings of level (V) after start (s)."""
    edges = crossings(time, signal, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings after {start:g} s, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(time, clock, p1, n1, clock_level, period):
    """Phase error (s) of the ring at every rising edge of the sampling clock, one value a reference cycle.

    The error runs from the clock's rising crossing of clock_level (V) to the nearest rising zero
    crossing of p1 - n1, wrapped into (-period/2, period/2] with period the oscillator's period (s).
    A positive error means the ring crosses after the clock (oscillator late).
    """
    time, clock, p1, n1 = series(time, clock, p1, n1)
    if not period > 0:
        raise MeasurementError(f"the oscillator period must be positive, not {period}")

    # Find clock edges and ring crossings
    edges = crossings(time, clock, clock_level, "rise")
    if edges.size == 0:
        raise MeasurementError(f"the sampling clock never rises through {clock_level:g} V")
    ring = crossings(time, p1 - n1, 0.0, "rise")
    if ring.size == 0:
        raise MeasurementError("p1 - n1 never rises through zero")

    # Pair each edge with its nearest ring crossing
    delay = _nearest(ring, edges) - edges
    far = np.abs(delay) > period
    if np.any(far):
        raise MeasurementError(f"no rising ring crossing within one period of the clock edge at {edges[far][0]:.4g} s")

    # Wrap into the half-open interval
    return delay - period * np.ceil(delay / period - 0.5)


def first_edge_shift(time, clock, p1, n1, clock_level, lag):
    """Delay (s) to add to the reference so that ring phase 1 rises through zero lag after the first sampling edge.

    The first edge is the clock's first rising crossing of clock_level (V). The shift runs to the
    first rising zero crossing of p1 - n1 at least lag after that edge, so it lies within one
    oscillator period and is never negative.
    """
    time, clock, p1, n1 = series(time, clock, p1, n1)
    edges = crossings(time, clock, clock_level, "rise")
    if edges.size == 0:
        raise MeasurementError(f"the sampling clock never rises through {clock_level:g} V")
    zeros = crossings(time, p1 - n1, 0.0, "rise")
    later = zeros[zeros >= edges[0] + lag]
    if later.size == 0:
        raise MeasurementError("p1 - n1 never rises through zero after the first sampling edge")
    return later[0] - lag - edges[0]


def settling(errors, band=10e-12, block=10, agree=1e-12):
    """Settling of a phase error trajectory (s, one value a reference cycle).

    The final value is the mean of the last block cycles (the static phase error). settle_cycles is
    the first cycle index (0 for the first sampling edge) from which every error stays within band
    of the final value. A trajectory whose last two block means differ by more than agree has not
    settled and raises, and so does one that leaves the band inside its last block.
    Returns (settle_cycles, final).
    """
    errors = _trajectory(errors, 2 * block)

    # Refuse a trajectory that is still moving
    final, drift = _final(errors, block)
    if drift > agree:
        raise MeasurementError(f"not settled: the means of the last two {block}-cycle blocks differ by "
                               f"{drift * 1e12:.3g} ps, more than {agree * 1e12:g} ps")

    # Count from the last cycle outside the band
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    settle_cycles = int(outside[-1]) + 1 if outside.size else 0
    if settle_cycles > errors.size - block:
        raise MeasurementError(f"not settled: cycle {outside[-1]} lies {(errors[outside[-1]] - final) * 1e12:.3g} ps "
                               f"from the final value, inside the last {block} cycles")
    return settle_cycles, float(final)


def locked(errors, hold=40, band=10e-12, block=10, agree=1e-12):
    """1 when the phase error (s) stays within band of its final value over the last hold cycles and
    the last two block means agree within agree, else 0."""
    errors = _trajectory(errors, max(hold, 2 * block))
    final, drift = _final(errors, block)
    quiet = np.all(np.abs(errors[-hold:] - final) <= band)
    return int(bool(quiet) and drift <= agree)


def mean_power(time, current, vdd, start, stop):
    """Supply power (W) averaged from start to stop (s) by trapezoidal integration.

    current (A) is the current drawn from the supply. ngspice gives i(vdd) negative for a source
    that delivers current, so pass -i(vdd).
    """
    time, current = series(time, current)
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"the supply must be a positive voltage, not {vdd}")
    _window(time, start, stop)

    # Integrate with the window's ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    charge = np.trapezoid(np.interp(points, time, current), points)
    power = vdd * charge / (stop - start)

    # Catch a current of the wrong sign
    if power < 0:
        raise MeasurementError(f"negative supply power ({power:.4g} W): pass the current drawn from the supply, "
                               "which is -i(vdd) in ngspice")
    return float(power)


def swing_pp(time, positive, negative, start, stop, period):
    """Smallest differential peak-to-peak (V) of positive - negative over the whole periods (s) from start."""
    time, positive, negative = series(time, positive, negative)
    if not period > 0:
        raise MeasurementError(f"the period must be positive, not {period}")
    _window(time, start, stop)
    cycles = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if cycles < 1:
        raise MeasurementError(f"the window of {stop - start:.4g} s holds no whole period of {period:.4g} s")

    # Measure each cycle, ends interpolated
    difference = positive - negative
    bounds = start + period * np.arange(cycles + 1)
    index = np.searchsorted(time, bounds, side="right")
    ends = np.interp(bounds, time, difference)
    swings = []
    for cycle in range(cycles):
        samples = difference[index[cycle]:index[cycle + 1]]
        if samples.size < CYCLE_SAMPLES:
            raise MeasurementError(f"only {samples.size} samples in the cycle from {bounds[cycle]:.4g} s, "
                                   f"at least {CYCLE_SAMPLES} needed for a peak-to-peak")
        swings.append(max(samples.max(), *ends[cycle:cycle + 2]) - min(samples.min(), *ends[cycle:cycle + 2]))
    return float(min(swings))


def slope_at_crossings(time, signal, times, window=SLOPE_WINDOW):
    """Slope (V/s) of signal at its zero crossing nearest each of times (s), rising positive and falling negative.

    Each slope is a least-squares line through the samples within window (s) of the crossing.
    """
    time, signal = series(time, signal)
    times = np.atleast_1d(np.asarray(times, float))
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasurementError("the slope needs one or more finite times")
    found = crossings(time, signal, 0.0, "both")
    if found.size == 0:
        raise MeasurementError("the signal never crosses zero")

    # Fit a line around each nearest crossing
    slopes = []
    for crossing in _nearest(found, times):
        low = np.searchsorted(time, crossing - window, side="left")
        high = np.searchsorted(time, crossing + window, side="right")
        if high - low < 3:
            raise MeasurementError(f"only {high - low} samples within {window * 1e12:g} ps of the crossing "
                                   f"at {crossing:.4g} s, too few for a slope")
        offset = time[low:high] - time[low:high].mean()
        slopes.append(np.sum(offset * (signal[low:high] - signal[low:high].mean())) / np.sum(offset**2))
    return np.array(slopes)


def median_slope(time, signal, times, window=SLOPE_WINDOW):
    """Median slope (V/s) at the zero crossings nearest times. Crossings of both directions raise."""
    slopes = slope_at_crossings(time, signal, times, window)
    if np.any(slopes > 0) and np.any(slopes < 0):
        raise MeasurementError(f"{np.sum(slopes > 0)} rising and {np.sum(slopes < 0)} falling crossings, "
                               "and a median across both means nothing")
    return float(np.median(slopes))


def model_error_pct(model, transistor, step, cycles):
    """Largest difference (%) of two phase error trajectories (s) over their first cycles, as a share of step (s).

    Both trajectories count cycles from the same first sampling edge and use the same sign.
    """
    if not (np.isfinite(step) and step > 0):
        raise MeasurementError(f"the step must be a positive number of seconds, not {step}")
    model = _trajectory(model, cycles)[:cycles]
    transistor = _trajectory(transistor, cycles)[:cycles]
    return float(100 * np.max(np.abs(model - transistor)) / step)


def enabled_edge(time, clock, enable, level, after):
    """Index of the first rising edge of clock at which enable is high a time after (s) the edge.

    Both signals are logic levels crossing level (V). This is the first edge whose pump pulse an
    enable clocked by that same edge still opens.
    """
    time, clock, enable = series(time, clock, enable)
    edges = crossings(time, clock, level, "rise")
    edges = edges[edges + after <= time[-1]]
    if edges.size == 0:
        raise MeasurementError(f"the clock never rises through {level:g} V early enough to look {after:g} s on")
    high = np.interp(edges + after, time, enable) > level
    if not np.any(high):
        raise MeasurementError(f"the enable is never high {after * 1e12:g} ps after a clock edge")
    return int(np.argmax(high))


def flag_held_from(time, flag, level):
    """Time (s) from which a logic flag stays at or above level (V) to the end of the record.

    Returns None when the flag ends low, and the record's start when it never falls below level.
    """
    time, flag = series(time, flag)
    if flag[-1] < level:
        return None
    low = np.nonzero(flag < level)[0]
    if low.size == 0:
        return float(time[0])
    return float(crossings(time[low[-1]:], flag[low[-1]:], level, "rise")[0])


def flags_per_cycle(time, flag, edges, after, level):
    """A logic flag (V) read after (s) each of edges (s), as 0 or 1 against level (V)."""
    time, flag = series(time, flag)
    edges = np.atleast_1d(np.asarray(edges, float))
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasurementError("reading a flag needs one or more finite edges")
    moments = edges + after
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise MeasurementError(f"a flag read from {moments[0]:.4g} s to {moments[-1]:.4g} s lies outside the record "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    return (np.interp(moments, time, flag) >= level).astype(int)


def window_edges(errors, inside):
    """Edges (s) of the phase errors over which a window flag (0 or 1, one a cycle) is inside.

    The errors may come in any order. Each edge lies midway between the last error outside and the
    first inside, and the flag must be inside over one unbroken run of errors with errors outside
    on both sides. Returns (low, high).
    """
    errors, inside = np.asarray(errors, float), np.asarray(inside, float)
    if errors.ndim != 1 or errors.shape != inside.shape or errors.size < 3:
        raise MeasurementError(f"a window needs three or more errors, each with one flag, not {errors.shape} "
                               f"and {inside.shape}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(inside))):
        raise MeasurementError("the window's errors or flags hold nan or inf")
    if not np.all((inside == 0) | (inside == 1)):
        raise MeasurementError("the window flags must be 0 or 1")
    order = np.argsort(errors)
    errors, inside = errors[order], inside[order]
    if np.any(np.diff(errors) == 0):
        raise MeasurementError("two cycles have the same phase error")

    # Find the one run inside
    ones = np.nonzero(inside == 1)[0]
    if ones.size == 0:
        raise MeasurementError("the window flag is never inside")
    first, last = ones[0], ones[-1]
    if last - first + 1 != ones.size:
        raise MeasurementError("the window flag is inside over more than one run of phase errors")
    if first == 0 or last == errors.size - 1:
        raise MeasurementError("the window flag is inside at an end of the sweep, so an edge is not reached")
    return float((errors[first - 1] + errors[first]) / 2), float((errors[last] + errors[last + 1]) / 2)


def flag_agrees(errors, flags, hold=40, band=10e-12, block=10, agree=1e-12):
    """1 when a lock flag (0 or 1 a cycle) agrees with the verdict of locked() on the phase errors (s), else 0.

    They agree when the flag is high in the last cycle exactly when locked() calls the trajectory
    locked, and the flag is never high before the cycle from which settling() has it settled. A
    trajectory that never settles must never see the flag high.
    """
    errors = _trajectory(errors, max(hold, 2 * block))
    flags = np.asarray(flags, float)
    if flags.shape != errors.shape:
        raise MeasurementError(f"{flags.size} flags for {errors.size} cycles of phase error")
    if not np.all((flags == 0) | (flags == 1)):
        raise MeasurementError("the lock flags must be 0 or 1")

    # Judge the trajectory, then the flag against it
    verdict = locked(errors, hold, band, block, agree)
    try:
        settled_from = settling(errors, band, block, agree)[0]
    except MeasurementError:
        settled_from = errors.size
    early = bool(np.any(flags[:settled_from] == 1))
    return int(bool(flags[-1]) == bool(verdict) and not early)


def held_levels(slope, frequency, phases):
    """Voltages (V) of a sine with slope (V/s) at its rising zero crossing, at phases (s) from that crossing.

    Each phase must lie within a quarter of the sine's period of frequency (Hz), where the sine
    still rises.
    """
    phases = np.atleast_1d(np.asarray(phases, float))
    if not (np.isfinite(slope) and slope > 0 and np.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"a sine needs a positive slope and frequency, not {slope} and {frequency}")
    if phases.size == 0 or not np.all(np.isfinite(phases)) or np.any(np.abs(phases) >= 0.25 / frequency):
        raise MeasurementError("every phase must be finite and within a quarter period of the zero crossing")
    omega = 2 * np.pi * frequency
    return slope / omega * np.sin(omega * phases)


def held_at(time, signal, moments, target, tolerance, name="the signal"):
    """Values (V) of a held signal at moments (s), each of which must lie within tolerance (V) of target (V).

    The first moment at which the signal is off fails, with the value found, the value set and the moment.
    """
    time, signal = series(time, signal)
    moments = np.atleast_1d(np.asarray(moments, float))
    if moments.ndim != 1 or moments.size == 0 or not np.all(np.isfinite(moments)):
        raise MeasurementError(f"checking {name} needs one or more finite moments")
    if not (np.isfinite(target) and np.isfinite(tolerance) and tolerance > 0):
        raise MeasurementError(f"checking {name} needs a finite set value and a positive tolerance, not {target!r} "
                               f"and {tolerance!r}")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasurementError(f"{name} is checked from {moments.min():.4g} s to {moments.max():.4g} s, outside the "
                               f"record ({time[0]:.4g} s to {time[-1]:.4g} s)")

    # Read each moment and name the first that is off
    values = np.interp(moments, time, signal)
    off = np.nonzero(np.abs(values - target) > tolerance)[0]
    if off.size:
        first = off[0]
        raise MeasurementError(f"{name} is {values[first]:.4f} V at {moments[first] * 1e9:.3f} ns where it is set to "
                               f"{target:.4f} V, {abs(values[first] - target) * 1e3:.2f} mV off against at most "
                               f"{tolerance * 1e3:g} mV")
    return values


def edge_delays(time, first, second, level, longest):
    """Delay (s) from each rising crossing of level (V) by first to the next by second, which must come within longest (s).

    Both signals must rise the same number of times, each edge of second after its own edge of first,
    so that the edges of either signal can be counted alike.
    """
    time, first, second = series(time, first, second)
    if not (np.isfinite(longest) and longest > 0):
        raise MeasurementError(f"the longest delay must be a positive time, not {longest!r}")
    leading = crossings(time, first, level, "rise")
    trailing = crossings(time, second, level, "rise")
    if leading.size == 0:
        raise MeasurementError(f"the first signal never rises through {level:g} V")
    if leading.size != trailing.size:
        raise MeasurementError(f"the first signal rises {leading.size} times and the second {trailing.size} times")
    delays = trailing - leading
    wrong = np.nonzero((delays < 0) | (delays > longest))[0]
    if wrong.size:
        raise MeasurementError(f"the second signal rises {delays[wrong[0]] * 1e12:.2f} ps after the first's edge at "
                               f"{leading[wrong[0]]:.4g} s, outside 0 to {longest * 1e12:g} ps")
    return delays

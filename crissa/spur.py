"""Reference spur from the ripple on vctrl"""

import math

import numpy as np

from crissa.measure import MeasurementError, series

# Samples a period below which the fit is not trusted
LEAST_SAMPLES = 20


def ripple_tones(time, signal, frequency, start, periods, harmonics=5):
    """Peak amplitudes (V) of signal at frequency and its harmonics over whole periods from start.

    A straight line is fitted together with the tones, so that the loop's slow drift does not leak
    into them. Returns an array whose entry k is the amplitude at (k + 1) times frequency.
    """
    time, signal = series(time, signal)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"the tone's frequency must be positive, not {frequency}")
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"the fit needs a whole number of periods, not {periods}")
    if harmonics < 1:
        raise MeasurementError("the fit needs at least the fundamental")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the periods from {start:.4g} s to {stop:.4g} s lie outside the record "
                               f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    # Resample evenly over whole periods
    count = max(LEAST_SAMPLES * harmonics, 64) * int(periods)
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < LEAST_SAMPLES * periods:
        raise MeasurementError(f"{inside} samples over {periods} periods, at least {LEAST_SAMPLES} a period needed")
    moments = start + (np.arange(count) + 0.5) * (stop - start) / count
    values = np.interp(moments, time, signal)

    # Fit the line and the tones together
    phase = 2 * np.pi * frequency * (moments - start)
    centred = (moments - moments.mean()) / (stop - start)
    columns = [np.ones(count), centred]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    pairs = solution[2:].reshape(harmonics, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def harmonic_share_pct(amplitudes):
    """Share of the harmonics above the fundamental in the ripple's power, in percent."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.ndim != 1 or amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)):
        raise MeasurementError("the share needs the fundamental and one harmonic or more")
    total = np.sum(amplitudes**2)
    if total == 0:
        raise MeasurementError("the ripple is zero, so it has no share")
    return float(100 * np.sum(amplitudes[1:]**2) / total)


def sideband_dbc(kvco_hz_per_v, amplitude_v, frequency_hz):
    """Sideband of a sine on vctrl: 20 log10(Kvco A / (2 f)) for narrow-band frequency modulation."""
    for name, value in (("Kvco", kvco_hz_per_v), ("amplitude", amplitude_v), ("frequency", frequency_hz)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"the sideband needs a positive {name}, not {value}")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * frequency_hz))


def repeat_error_pct(first, second):
    """Difference of two periods' fundamental amplitudes as a percentage of the larger."""
    if not all(math.isfinite(value) and value >= 0 for value in (first, second)):
        raise MeasurementError("the repeat check needs two amplitudes of zero or more")
    larger = max(first, second)
    if larger == 0:
        raise MeasurementError("both amplitudes are zero")
    return 100 * abs(first - second) / larger

"""Model parameters from ngspice results"""

import math

import numpy as np
from scipy.optimize import least_squares

from model.parameters import ParameterError

FIT_TOLERANCE = 0.02


def _finite(values, what, size=None):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise ParameterError(f"{what}: not a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or (size is not None and array.size != size):
        raise ParameterError(f"{what}: needs a flat list of {size or 'one or more'} numbers")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{what}: holds nan or inf")
    return array


def filter_admittance(frequency, r1, c1, c2):
    """Y(j2πf) of C2 in parallel with R1 in series with C1."""
    s = 2j * math.pi * np.asarray(frequency, float)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def fit_filter(frequency, impedance):
    """R1, C1 and C2 from the impedance seen at vctrl over a sweep that spans both corners, with a shunt leak.

    The fit starts from the asymptotes (C1 + C2 at the lowest frequency, C2 at the highest) and
    fails when the fitted admittance misses a point by more than FIT_TOLERANCE.
    """
    frequency = _finite(frequency, "filter frequency").astype(float)
    impedance = _finite(impedance, "filter impedance", frequency.size).astype(complex)
    if frequency.size < 6 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ParameterError("filter: need six or more rising positive frequencies")
    if np.any(impedance == 0):
        raise ParameterError("filter: zero impedance")
    admittance = 1 / impedance
    omega = 2 * math.pi * frequency
    total = admittance[0].imag / omega[0]
    shunt = admittance[-1].imag / omega[-1]
    series = total - shunt
    if not (total > 0 and shunt > 0 and series > 0):
        raise ParameterError("filter: the sweep does not show two capacitances, the larger at low frequency")
    # R1 from the frequency where the series branch's conductance peaks in slope: the zero at 1/(R1 C1)
    conductance = admittance.real
    guess_r = 1 / max(conductance.max(), 1e-30)

    # Fit a shunt leak as well, which the loop model leaves out
    # The off preset switches leak about 0.1 uS at 125 C, which is 3% of C1's admittance at 100 kHz.
    leak_guess = max(conductance[0], 1e-15)

    def residual(logs):
        r1, c1, c2, leak = np.exp(logs)
        model = filter_admittance(frequency, r1, c1, c2) + leak
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log([guess_r, series, shunt, leak_guess]), method="lm", xtol=1e-14,
                           ftol=1e-14)
    r1, c1, c2, leak = np.exp(result.x)
    worst = np.max(np.abs(filter_admittance(frequency, r1, c1, c2) + leak - admittance) / np.abs(admittance))
    if not result.success or worst > FIT_TOLERANCE:
        raise ParameterError(f"filter: R1-C1 parallel C2 misses the sweep by {100 * worst:.1f}%")
    return float(r1), float(c1), float(c2)


def sensitivity(base, shifted, step):
    """Change of a figure per unit step, from two runs."""
    if not all(math.isfinite(value) for value in (base, shifted, step)):
        raise ParameterError("sensitivity needs finite figures")
    if step == 0:
        raise ParameterError("sensitivity needs a step that is not zero")
    return (shifted - base) / step


def rms_over_cycles(time, signal, edges):
    """rms of a signal about its mean over the whole cycles between the first and last edge."""
    time = _finite(time, "time").astype(float)
    signal = _finite(signal, "signal", time.size).astype(float)
    edges = _finite(edges, "edges").astype(float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0) or np.any(np.diff(time) <= 0):
        raise ParameterError("rms: need rising times and two or more rising edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ParameterError("rms: the edges run past the waveform")
    grid = np.linspace(edges[0], edges[-1], 20 * (edges.size - 1) * 50 + 1)
    values = np.interp(grid, time, signal)
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def preset_point(points, row, target):
    """Control voltage at which one band of the table reaches target, on its quadratic, inside the points' span.

    Raises when the band does not reach target inside the span.
    """
    points = _finite(points, "vctrl points").astype(float)
    row = _finite(row, "band row", points.size).astype(float)
    if points.size < 2 or np.any(np.diff(points) <= 0):
        raise ParameterError("preset: the control voltages must rise")
    order = min(2, points.size - 1)
    coefficients = np.polyfit(points, row, order)
    coefficients[-1] -= target
    roots = np.roots(coefficients)
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-12 and points[0] - 1e-9 <= root.real <= points[-1] + 1e-9]
    if len(inside) != 1:
        raise ParameterError(f"preset: the band reaches {target:g} Hz {len(inside)} times between "
                             f"{points[0]:g} and {points[-1]:g} V")
    return float(inside[0])


def preset_band(points, table, target):
    """The band whose frequency at the middle of the control window is nearest target."""
    points = _finite(points, "vctrl points").astype(float)
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != points.size or not np.all(np.isfinite(table)):
        raise ParameterError("preset: the table needs a row of finite frequencies for each band")
    middle = (points[0] + points[-1]) / 2
    values = np.array([np.polyval(np.polyfit(points, row, min(2, points.size - 1)), middle) for row in table])
    return int(np.argmin(np.abs(values - target)))


def fastest_frequency(points, table, samples=61):
    """Highest frequency of any band on its quadratic through the table, inside the points' span.

    This is the fastest the cold start's plant can run the ring, since it clamps vctrl to that span.
    """
    points = _finite(points, "vctrl points").astype(float)
    table = np.asarray(table, float)
    if points.size < 2 or np.any(np.diff(points) <= 0):
        raise ParameterError("fastest frequency: the control voltages must rise")
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != points.size or not np.all(np.isfinite(table)):
        raise ParameterError("fastest frequency: the table needs a row of finite frequencies for each band")
    span = np.linspace(points[0], points[-1], samples)
    order = min(2, points.size - 1)
    return float(max(np.polyval(np.polyfit(points, row, order), span).max() for row in table))


def centred_windows(edges, period):
    """Edges shifted back by half a period, so that each window holds one edge with the pulses either side."""
    edges = _finite(edges, "edges").astype(float)
    if not period > 0:
        raise ParameterError("windows need a positive period")
    return np.append(edges - period / 2, edges[-1] + period / 2)


def _sweep(frequency, values, what):
    frequency = _finite(frequency, f"{what} frequency").astype(float)
    values = _finite(values, what, frequency.size)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ParameterError(f"{what}: the frequencies must be positive and rise")
    return frequency, values


def at_frequency(frequency, values, where):
    """A complex or real sweep interpolated at one frequency inside it, on a log-frequency axis."""
    frequency, values = _sweep(frequency, values, "sweep")
    if not frequency[0] <= where <= frequency[-1]:
        raise ParameterError(f"{where:g} Hz is outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    axis = np.log(frequency)
    if np.iscomplexobj(values):
        return complex(np.interp(math.log(where), axis, values.real) + 1j * np.interp(math.log(where), axis, values.imag))
    return float(np.interp(math.log(where), axis, values))


def parallel_rc(frequency, impedance, where):
    """R and C of a parallel RC with the impedance of the sweep at one frequency."""
    admittance = 1 / at_frequency(frequency, np.asarray(impedance, complex), where)
    if not (admittance.real > 0 and admittance.imag > 0):
        raise ParameterError(f"the admittance at {where:g} Hz is not a positive conductance and capacitance")
    return float(1 / admittance.real), float(admittance.imag / (2 * math.pi * where))


def current_psd(voltage_psd, impedance):
    """Current noise density (A^2/Hz) of a source that gives voltage_psd (V^2/Hz) across impedance."""
    voltage_psd = _finite(voltage_psd, "voltage density").astype(float)
    impedance = _finite(impedance, "impedance", voltage_psd.size).astype(complex)
    if np.any(voltage_psd < 0) or np.any(impedance == 0):
        raise ParameterError("current density needs densities that are not negative and impedances that are not zero")
    return voltage_psd / np.abs(impedance) ** 2


def transconductance(response, impedance, upto_hz, frequency):
    """Tail current per volt at the tail's gate, from the common-mode response and impedance.

    A rise in tail current pulls the outputs down, so the current is minus the response over the
    impedance. The median below upto_hz is kept, and it must be positive.
    """
    frequency, response = _sweep(frequency, np.asarray(response, complex), "response")
    impedance = _finite(impedance, "impedance", frequency.size).astype(complex)
    low = frequency <= upto_hz
    if np.count_nonzero(low) < 1:
        raise ParameterError(f"no point of the sweep below {upto_hz:g} Hz")
    value = float(np.median((-response[low] / impedance[low]).real))
    if not value > 0:
        raise ParameterError(f"the tail current falls as its gate rises ({value:.3g} S)")
    return value


def combined_psd(gain_a, gain_b, psd_a, psd_b, psd_difference):
    """Density of gain_a·a + gain_b·b from the densities of a, b and a - b, which give their correlation."""
    psd_a = _finite(psd_a, "density a").astype(float)
    psd_b = _finite(psd_b, "density b", psd_a.size).astype(float)
    psd_difference = _finite(psd_difference, "density a - b", psd_a.size).astype(float)
    if np.any(psd_a < 0) or np.any(psd_b < 0) or np.any(psd_difference < 0):
        raise ParameterError("a noise density is negative")
    cross = (psd_a + psd_b - psd_difference) / 2
    total = gain_a ** 2 * psd_a + gain_b ** 2 * psd_b + 2 * gain_a * gain_b * cross
    # A combination of two real signals cannot have negative power; allow rounding only
    if np.any(total < -1e-6 * (gain_a ** 2 * psd_a + gain_b ** 2 * psd_b)):
        raise ParameterError("the three densities are not consistent with two correlated sources")
    return np.maximum(total, 0.0)


def edge_slope(time, signal, level, edge, after=0.0):
    """Slope (V/s, positive) of the first crossing of level in the given direction after a time, from the
    two samples either side of the crossing and their neighbours."""
    time = _finite(time, "time").astype(float)
    signal = _finite(signal, "signal", time.size).astype(float)
    if np.any(np.diff(time) <= 0):
        raise ParameterError("edge slope: time does not increase")
    if edge not in ("rise", "fall"):
        raise ParameterError(f"edge slope: unknown edge {edge!r}")
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    wanted = [index for index in change
              if time[index] >= after and above[index + 1] == (edge == "rise")]
    if not wanted:
        raise ParameterError(f"edge slope: no {edge} through {level:g} after {after:g} s")
    index = wanted[0]
    window = slice(max(index - 1, 0), min(index + 3, time.size))
    slope = np.polyfit(time[window], signal[window], 1)[0]
    return float(abs(slope))


def detector_transfer(errors, held, period, largest_gap):
    """The detector's transfer over one ring cycle from cycles of a phase walk, and its zero.

    errors are the cycles' phase errors in the sign of crissa.measure (ring phase 1 crossing after
    the sampling edge is positive), held the voltages held in those cycles. The transfer comes back
    in the model's sign, its errors counted from the held voltage's rising zero, wrapped into
    [-period/2, period/2) and rising. The zero is returned in the sign of crissa.measure.
    """
    errors = _finite(errors, "walk errors").astype(float)
    held = _finite(held, "walk held voltages", errors.size).astype(float)
    if not (math.isfinite(period) and period > 0 and math.isfinite(largest_gap) and largest_gap > 0):
        raise ParameterError("transfer: the period and the largest gap must be positive")
    if errors.size < 4:
        raise ParameterError(f"transfer: {errors.size} cycles are too few for a ring cycle")

    def wrapped(values):
        return values - period * np.floor(values / period + 0.5)

    # Put the cycles in the model's sign, in order over one cycle
    phase = wrapped(-errors)
    order = np.argsort(phase, kind="stable")
    phase, held = phase[order], held[order]
    if np.any(np.diff(phase) <= 0):
        raise ParameterError("transfer: two cycles have the same phase")
    gaps = np.append(np.diff(phase), phase[0] + period - phase[-1])
    if gaps.max() > largest_gap:
        raise ParameterError(f"transfer: the walk leaves a gap of {gaps.max() * 1e12:.1f} ps in the ring cycle")

    # Find the one rising zero, wrap included
    following = np.roll(held, -1)
    rising = np.nonzero((held < 0) & (following >= 0))[0]
    if rising.size != 1:
        raise ParameterError(f"transfer: the held voltage rises through zero {rising.size} times in a ring cycle")
    low = rising[0]
    high_phase = phase[(low + 1) % phase.size] + (period if low == phase.size - 1 else 0.0)
    zero = phase[low] - held[low] * (high_phase - phase[low]) / (following[low] - held[low])

    # Count the errors from the zero
    shifted = wrapped(phase - zero)
    order = np.argsort(shifted, kind="stable")
    return shifted[order], held[order], float(-wrapped(np.array([zero]))[0])

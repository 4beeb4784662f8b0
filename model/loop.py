"""Linear sampling loop: detector gain, loop gain, bandwidth and phase margin"""

import math

import control
import numpy as np

from model.parameters import HARMONIC, REF_HZ, ParameterError

PADE_ORDER = 6
SLOPE_SPAN_V = 0.32
SLOPE_POINTS = 5


def curve_slope_at_zero(held_v, charge_c, span=SLOPE_SPAN_V, points=SLOPE_POINTS):
    """dQ/dV of the pump curve at zero held voltage, from a polynomial through the points nearest zero.

    Up to five points within span are used, with a cubic through five or four and a parabola
    through three, so that neither the curve's bow nor its compression biases the slope.
    """
    held = np.asarray(held_v, float)
    charge = np.asarray(charge_c, float)
    if held.ndim != 1 or held.shape != charge.shape:
        raise ParameterError("the pump curve needs one charge for each held voltage")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(charge))):
        raise ParameterError("the pump curve holds nan or inf")
    if np.any(np.diff(held) <= 0):
        raise ParameterError("the pump curve's held voltages must rise")
    nearest = np.argsort(np.abs(held), kind="stable")[:points]
    nearest = nearest[np.abs(held[nearest]) <= span]
    if nearest.size < 3 or not (held[nearest].min() < 0 < held[nearest].max()):
        raise ParameterError(f"the pump curve needs three points within {span:g} V that straddle zero")
    order = min(3, nearest.size - 1)
    coefficients = np.polyfit(held[nearest], charge[nearest], order)
    return float(np.polyval(np.polyder(coefficients), 0.0))


def detector_gain(params):
    """Kpd in A/rad of oscillator phase: sampled sine, pump curve slope, averaged over a reference period.

    The held voltage is (slope/omega)·sin(phase), so its gain at zero is slope/omega. The sign is
    turned so that a loop with negative feedback has a positive Kpd; a curve of the wrong sign fails.
    """
    omega = 2 * math.pi * HARMONIC * REF_HZ
    volts_per_rad = params.sampler_slope_v_per_s / omega
    charge_per_volt = curve_slope_at_zero(params.pump_curve_v, params.pump_curve_c)
    gain = -charge_per_volt * volts_per_rad * REF_HZ
    if not gain > 0:
        raise ParameterError(f"the pump curve rises with the held voltage ({charge_per_volt:.3g} C/V), "
                             "so the loop would not correct a phase error")
    return gain


def filter_impedance(params):
    """Z(s) of R1 in series with C1, in parallel with C2, as a transfer function in ohms."""
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    return control.tf([r1 * c1, 1], [r1 * c1 * c2, c1 + c2, 0])


def open_loop(params, delay_s=None, order=PADE_ORDER):
    """L(s) = Kpd·Kvco·Z(s)/s·exp(-s·delay), with no 1/N because the detector sees the ring's phase."""
    delay = params.pulse_delay_s if delay_s is None else delay_s
    if delay < 0:
        raise ParameterError(f"the sample-to-pulse delay must not be negative, not {delay!r}")
    kvco = 2 * math.pi * params.kvco_hz_per_v
    if not kvco > 0:
        raise ParameterError(f"Kvco must be positive, not {params.kvco_hz_per_v!r}")
    gain = detector_gain(params) * kvco * filter_impedance(params) * control.tf([1], [1, 0])
    if delay == 0:
        return gain
    numerator, denominator = control.pade(delay, order)
    return gain * control.tf(numerator, denominator)


def closed_loop(params, delay_s=None):
    """Output phase over input phase, L/(1+L)."""
    gain = open_loop(params, delay_s)
    return control.feedback(gain, 1)


def margins(params, delay_s=None):
    """Unity-gain bandwidth in Hz and phase margin in degrees.

    A loop gain that crosses unity more than once, or never, fails, because a single bandwidth
    would not describe it.
    """
    gain = open_loop(params, delay_s)
    _, phase_margin, _, _, crossover, _ = control.stability_margins(gain, returnall=True)
    crossover = np.atleast_1d(crossover)
    phase_margin = np.atleast_1d(phase_margin)
    keep = np.isfinite(crossover) & (crossover > 0)
    if np.count_nonzero(keep) != 1:
        raise ParameterError(f"the loop gain crosses unity {np.count_nonzero(keep)} times")
    return float(crossover[keep][0] / (2 * math.pi)), float(phase_margin[keep][0])


def loop_gain_at(params, frequency_hz, delay_s=None):
    """L(j2πf) evaluated exactly, delay included, for a check of the Padé form."""
    frequency = np.asarray(frequency_hz, float)
    s = 2j * math.pi * frequency
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    delay = params.pulse_delay_s if delay_s is None else delay_s
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) + s * s * r1 * c1 * c2)
    return detector_gain(params) * 2 * math.pi * params.kvco_hz_per_v * impedance / s * np.exp(-s * delay)


def budget_extremes(params, gain_spread=(0.6, 1.6), passive_spread=(0.8, 1.2)):
    """Lowest and highest bandwidth and lowest phase margin over the plan's budget around params.

    Kpd·Kvco moves over gain_spread, and R1, C1 and C2 each over passive_spread, every combination.
    Returns (lowest bandwidth, highest bandwidth, lowest margin) in Hz and degrees.
    """
    import dataclasses
    import itertools

    results = []
    for gain, r1, c1, c2 in itertools.product(gain_spread, passive_spread, passive_spread, passive_spread):
        corner = dataclasses.replace(params, kvco_hz_per_v=params.kvco_hz_per_v * gain, r1_ohm=params.r1_ohm * r1,
                                     c1_f=params.c1_f * c1, c2_f=params.c2_f * c2)
        results.append(margins(corner))
    bandwidths = [bandwidth for bandwidth, _ in results]
    return min(bandwidths), max(bandwidths), min(margin for _, margin in results)

"""Cycle-by-cycle sampling loop: the detector's transfer, measured pump curve, loop filter and ring"""

import math

import numpy as np
from scipy.linalg import expm

from model.parameters import HARMONIC, REF_HZ, RING_PERIOD, ParameterError

REF_PERIOD = 1 / REF_HZ
SUBSTEPS = 40


def band_frequency(params, band, vctrl):
    """Ring frequency of a band at a control voltage, quadratic through the band table's columns."""
    if not 0 <= band < len(params.band_table_hz):
        raise ParameterError(f"band {band} is not in the table")
    points = np.asarray(params.vctrl_points, float)
    row = np.asarray(params.band_table_hz[band], float)
    order = min(2, points.size - 1)
    return float(np.polyval(np.polyfit(points, row, order), vctrl))


def held_voltage(params, error_s, frequency_hz):
    """Differential voltage held at the sampling edge, with the measured lag.

    With a measured transfer the ring's phase in cycles is looked up on it, so the buffer's limiting
    is kept. Without one it is the sampled sine with the measured slope.
    """
    if getattr(params, "transfer_error_s", None):
        phase = (error_s - params.detector_lag_s) * frequency_hz * RING_PERIOD
        return transfer_voltage(params.transfer_error_s, params.transfer_held_v, phase)
    omega = 2 * math.pi * frequency_hz
    return params.sampler_slope_v_per_s / omega * math.sin(omega * (error_s - params.detector_lag_s))


def transfer_voltage(error_s, held_v, phase_s):
    """Held voltage of a transfer over one ring cycle at phase_s (s at 4.0 GHz), wrapped into the cycle."""
    return float(np.interp(phase_s, error_s, held_v, period=RING_PERIOD))


def transfer_phase(error_s, held_v, target_v):
    """Phase (s) at which the transfer passes target_v on its rising stretch through zero error."""
    error, held = np.asarray(error_s, float), np.asarray(held_v, float)
    low = int(np.searchsorted(error, 0.0, side="right")) - 1
    if not 0 <= low < error.size - 1:
        raise ParameterError("the transfer has no points either side of zero error")
    high = low + 1
    while low > 0 and held[low - 1] < held[low]:
        low -= 1
    while high < error.size - 1 and held[high + 1] > held[high]:
        high += 1
    if not held[low] <= target_v <= held[high]:
        raise ParameterError(f"the transfer's rising stretch from {held[low] * 1e3:.1f} to {held[high] * 1e3:.1f} mV "
                             f"does not pass {target_v * 1e3:.1f} mV")
    return float(np.interp(target_v, held[low:high + 1], error[low:high + 1]))


def detector_lag(params, zero_charge_s):
    """Lag (s) of the held voltage behind ring phase 1, from the detector's measured zero-charge phase.

    zero_charge_s is where ring phase 1's rising zero crossing sits, after the sampling edge, when
    the pump delivers no net charge (the sign of crissa.measure, opposite to the model's). The pump
    curve's own zero is left out, because pump_charge already holds it. It is put on the measured
    transfer when there is one, else on the sampled sine's slope.
    """
    if not math.isfinite(zero_charge_s) or abs(zero_charge_s) > REF_PERIOD / (2 * HARMONIC):
        raise ParameterError(f"a zero-charge phase of {zero_charge_s!r} s is not within half a ring period")
    held = np.asarray(params.pump_curve_v, float)
    charge = np.asarray(params.pump_curve_c, float)
    if held.size < 2 or held.shape != charge.shape or not np.all(np.isfinite(held) & np.isfinite(charge)):
        raise ParameterError("the pump curve is garbled")
    if np.any(np.diff(held) <= 0):
        raise ParameterError("the pump curve's held voltages must rise")
    signs = np.sign(charge)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    exact = np.nonzero(charge == 0)[0]
    if exact.size == 1 and changes.size <= 2:
        zero_v = held[exact[0]]
    elif changes.size == 1 and exact.size == 0:
        low = changes[0]
        zero_v = held[low] - charge[low] * (held[low + 1] - held[low]) / (charge[low + 1] - charge[low])
    else:
        raise ParameterError("the pump curve must cross zero charge exactly once")
    if getattr(params, "transfer_error_s", None):
        return -zero_charge_s - transfer_phase(params.transfer_error_s, params.transfer_held_v, zero_v)
    return -zero_charge_s - zero_v / params.sampler_slope_v_per_s


def pump_charge(params, held_v):
    """Charge into vctrl in one pump pulse, interpolated on the measured curve and held at its ends."""
    return float(np.interp(held_v, params.pump_curve_v, params.pump_curve_c))


def phase_ok(params, held_v):
    return params.window_low_v < held_v < params.window_high_v


def wrap_error(cycles_ahead, frequency_hz):
    """Phase error (s) of the nearest rising zero crossing, from the ring's phase in cycles past the sampling edge."""
    return (cycles_ahead - math.floor(cycles_ahead + 0.5)) / frequency_hz


class Filter:
    """C2 on vctrl, R1 in series with C1 to ground, driven by a pump current."""

    def __init__(self, params, vctrl):
        r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
        # States vctrl and the C1 node, with the pump current as input
        self.a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]])
        self.b = np.array([1 / c2, 0.0])
        self.state = np.array([vctrl, vctrl], float)
        self._steps = {}

    @property
    def vctrl(self):
        return float(self.state[0])

    def _step(self, dt):
        key = round(dt, 18)
        if key not in self._steps:
            # Exact zero-order hold over dt
            block = np.zeros((3, 3))
            block[:2, :2] = self.a * dt
            block[:2, 2] = self.b * dt
            whole = expm(block)
            self._steps[key] = (whole[:2, :2], whole[:2, 2])
        return self._steps[key]

    def advance(self, dt, current=0.0):
        """Advance dt seconds with a constant pump current, and return the mean vctrl over the interval."""
        total, count = 0.0, SUBSTEPS
        phi, gamma = self._step(dt / count)
        for _ in range(count):
            before = self.state[0]
            self.state = phi @ self.state + gamma * current
            total += (before + self.state[0]) / 2
        return total / count


class SamplingLoop:
    """The sampling loop around one band, linear in vctrl about its preset point.

    cycle() takes one reference period: sample the ring's phase, fire the pump over its pulse,
    and let the ring run at the frequency that vctrl sets.
    """

    def __init__(self, params, vctrl, error_s, pulse_s=1.9e-9):
        self.params = params
        self.filter = Filter(params, vctrl)
        self.vctrl0 = vctrl
        self.f0 = HARMONIC * REF_HZ + params.ring_offset_hz
        self.error = error_s
        self.pulse = pulse_s
        self.held = 0.0

    def frequency(self, vctrl):
        return self.f0 + self.params.kvco_hz_per_v * (vctrl - self.vctrl0)

    def cycle(self, pump_on=True):
        """One reference cycle from a sampling edge to the next; returns the next edge's phase error."""
        frequency = self.frequency(self.filter.vctrl)
        self.held = held_voltage(self.params, self.error, frequency)
        charge = pump_charge(self.params, self.held) if pump_on else 0.0
        start = self.params.pulse_delay_s - self.pulse / 2
        quiet = REF_PERIOD - start - self.pulse
        cycles = self.error * frequency
        for dt, current in ((start, 0.0), (self.pulse, charge / self.pulse), (quiet, 0.0)):
            cycles += self.frequency(self.filter.advance(dt, current)) * dt
        self.error = wrap_error(cycles - HARMONIC, self.frequency(self.filter.vctrl))
        return self.error


def step_response(params, vctrl, start_error_s, cycles, pulse_s=1.9e-9):
    """Phase error at each sampling edge, the first being the start error."""
    loop = SamplingLoop(params, vctrl, start_error_s, pulse_s)
    errors = [start_error_s]
    for _ in range(cycles - 1):
        errors.append(loop.cycle())
    return np.array(errors)

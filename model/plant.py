"""Behavioural PLL around the logic's pins"""

import json
import math
import os
import random
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model.parameters import HARMONIC, REF_HZ, Parameters, ParameterError
from model.sampling import Filter, band_frequency, held_voltage, phase_ok, pump_charge, wrap_error

REF_PERIOD_PS = round(1e12 / REF_HZ)
STEP_PS = 200
PULSE_PS = 1900
COMPARATOR_PS = 100
DIVIDE = 16


@dataclass
class Options:
    """Plant settings and faults of one bench case. None of them reaches the RTL."""

    table_scale: float = 1.0          # every band's frequency multiplied by this
    pump_scale: float = 1.0           # sampling pump charge multiplied by this
    kvco_scale: float = 1.0           # tuning around mid vctrl multiplied by this
    dead_zone_s: float | None = None  # both dead zones, in place of the parameters'
    helper_current_a: float | None = None
    sspd_stuck_off: bool = False      # the sampling pump never fires
    vctrl_pinned_v: float | None = None
    helper_swapped: bool = False      # up and dn crossed between the PFD and the pump
    divider_limit_hz: float | None = None  # in place of the parameters' limit
    handoff_residual_hz: float = 0.0  # ring frequency error put in at the handoff
    ring_phase: float = 0.0           # ring phase at the start, in cycles
    helper_centre_s: float | None = None  # in place of the parameters' centre offset
    seed: int = 1


class PlantFilter(Filter):
    """The model's loop filter, stepped over whole picoseconds, with its state as two floats."""

    def __init__(self, params, vctrl):
        self._floats = {}
        super().__init__(params, vctrl)

    @property
    def state(self):
        return np.array([self.v, self.w])

    @state.setter
    def state(self, value):
        self.v, self.w = float(value[0]), float(value[1])

    @property
    def vctrl(self):
        return self.v

    def jump(self, dt_ps, current):
        """Advance dt_ps with a constant current by the filter's exact hold, and return vctrl."""
        if dt_ps not in self._floats:
            phi, gamma = self._step(dt_ps * 1e-12)
            self._floats[dt_ps] = (float(phi[0, 0]), float(phi[0, 1]), float(phi[1, 0]), float(phi[1, 1]),
                                   float(gamma[0]), float(gamma[1]))
        p00, p01, p10, p11, g0, g1 = self._floats[dt_ps]
        v, w = self.v, self.w
        self.v, self.w = p00 * v + p01 * w + g0 * current, p10 * v + p11 * w + g1 * current
        return self.v

    def hold(self, vctrl):
        self.v = self.w = float(vctrl)


class Plant:
    """Ring, divider, helper PFD and pump, sampling detector and pump, all on one filter.

    Times are whole picoseconds. Call edge() at each reference edge with the logic's outputs,
    then advance() to the time of the next edge.
    """

    def __init__(self, params, options=None, time_ps=0):
        self.params = params
        self.options = options or Options()
        self.random = random.Random(self.options.seed)
        options = self.options
        self.dead_zone_up_ps = round(1e12 * (options.dead_zone_s if options.dead_zone_s is not None
                                             else params.dead_zone_up_s))
        self.dead_zone_dn_ps = round(1e12 * (options.dead_zone_s if options.dead_zone_s is not None
                                             else params.dead_zone_dn_s))
        self.helper_current = options.helper_current_a or params.helper_current_a
        self.helper_sign = params.helper_polarity * (-1 if options.helper_swapped else 1)
        self.divider_limit = options.divider_limit_hz or params.divider_limit_hz
        self.vdd = params.vdd
        self.mid = params.vdd / 2

        # band_frequency is quadratic in vctrl, so three of its values give it exactly
        points = np.asarray(params.vctrl_points, float)
        self.v_low, self.v_high = float(points[0]), float(points[-1])
        probe = np.linspace(self.v_low, self.v_high, 3)
        center = (self.v_low + self.v_high) / 2
        self.coefficients = []
        for band in range(len(params.band_table_hz)):
            values = [band_frequency(params, band, v) for v in probe]
            a, b, c = np.polyfit(probe, values, 2)
            # Scale the tuning about mid vctrl and the whole band by the options
            f_center = a * center ** 2 + b * center + c
            self.coefficients.append((options.table_scale * options.kvco_scale * a,
                                      options.table_scale * options.kvco_scale * b,
                                      options.table_scale * (options.kvco_scale * c + (1 - options.kvco_scale) * f_center)))

        self.filter = PlantFilter(params, self.mid)
        self.time = time_ps
        self.ring = options.ring_phase

        # Start the count so that the divided edge falls at the centre offset's ring phase
        # The divider counts the ring's own cycles, so the edge keeps that phase until a count is lost above
        # the divider's limit.
        centre = options.helper_centre_s if options.helper_centre_s is not None else params.helper_centre_s
        self.counted = (self.ring - centre * HARMONIC * REF_HZ) % 1.0
        self.next_divided = DIVIDE * (math.floor(self.counted / DIVIDE) + 1)
        self.up_since = None
        self.dn_since = None
        self.sampling_pulse = None
        self.pins = dict(band=16, vctrl_preset=0, helper_en=0, sspd_en=0, pd=1)
        self.kick = None
        self.active = []
        self.errors = []
        self.ok = False
        self.held = 0.0

    # Ring

    def frequency(self, vctrl):
        if self.pins["pd"]:
            return 0.0
        a, b, c = self.coefficients[self.pins["band"]]
        v = min(max(vctrl, self.v_low), self.v_high)
        extra = 0.0
        if self.kick and self.kick[0] <= self.time < self.kick[1]:
            extra = self.kick[2]
        return (a * v + b) * v + c + extra

    @property
    def vctrl(self):
        return self.filter.vctrl

    def slip(self, cycles, span_ps):
        """Push the ring ahead by cycles of phase over span_ps, from now."""
        self.kick = (self.time, self.time + span_ps, cycles / (span_ps * 1e-12))

    # Currents into vctrl

    def _helper_current(self, time):
        if not self.pins["helper_en"]:
            return 0.0
        if self.up_since is not None and time >= self.up_since + self.dead_zone_up_ps:
            return self.helper_sign * self.helper_current
        if self.dn_since is not None and time >= self.dn_since + self.dead_zone_dn_ps:
            return -self.helper_sign * self.helper_current
        return 0.0

    def _sampling_current(self, time):
        if self.sampling_pulse and self.sampling_pulse[0] <= time < self.sampling_pulse[1]:
            return self.sampling_pulse[2]
        return 0.0

    def _boundaries(self):
        marks = []
        if self.up_since is not None:
            marks.append(self.up_since + self.dead_zone_up_ps)
        if self.dn_since is not None:
            marks.append(self.dn_since + self.dead_zone_dn_ps)
        if self.sampling_pulse:
            marks += self.sampling_pulse[:2]
        if self.kick:
            marks += self.kick[:2]
        return [mark for mark in marks if mark > self.time]

    # Events

    def edge(self, pins):
        """A reference edge now: take the logic's outputs, sample the ring and set the PFD."""
        if pins.get("sspd_en") and self.pins["helper_en"] and self.options.handoff_residual_hz:
            # Move vctrl so that the ring leaves the helper with the given frequency error
            slope = (self.frequency(self.vctrl + 1e-3) - self.frequency(self.vctrl - 1e-3)) / 2e-3
            self.filter.hold(self.vctrl + self.options.handoff_residual_hz / slope)
        self.pins.update(pins)
        frequency = self.frequency(self.vctrl)
        if frequency > 0:
            error = wrap_error(self.ring, frequency)
            self.held = held_voltage(self.params, error, frequency)
            self.errors.append((self.time, error))
        else:
            self.held = self.params.window_high_v * 2
        self.ok = phase_ok(self.params, self.held)

        self.sampling_pulse = None
        if self.pins["sspd_en"] and not self.options.sspd_stuck_off and frequency > 0:
            charge = self.options.pump_scale * pump_charge(self.params, self.held)
            start = self.time + round(self.params.pulse_delay_s * 1e12) - PULSE_PS // 2
            self.sampling_pulse = (start, start + PULSE_PS, charge / (PULSE_PS * 1e-12))

        if not self.pins["helper_en"]:
            self.up_since = self.dn_since = None
        elif self.dn_since is not None:
            self.dn_since = None
        elif self.up_since is None:
            self.up_since = self.time

    def _divided_edge(self):
        if not self.pins["helper_en"]:
            return
        if self.up_since is not None:
            self.up_since = None
        elif self.dn_since is None:
            self.dn_since = self.time

    def _counted_share(self, frequency):
        # Above its limit the divider runs erratically at about half rate
        if frequency <= self.divider_limit:
            return 1.0
        return self.random.uniform(0.3, 0.7)

    def _step(self, dt_ps):
        """Advance dt_ps with the present currents, and return the ring and counted cycles gained."""
        current = self._helper_current(self.time) + self._sampling_current(self.time)
        before = self.frequency(self.vctrl)
        if self.options.vctrl_pinned_v is not None:
            self.filter.hold(self.options.vctrl_pinned_v)
        elif self.pins["vctrl_preset"]:
            self.filter.hold(self.mid)
        else:
            self.filter.jump(dt_ps, current)
            if not 0.0 <= self.vctrl <= self.vdd:
                self.filter.hold(min(max(self.vctrl, 0.0), self.vdd))
        self.time += dt_ps
        after = self.frequency(self.vctrl)
        cycles = (before + after) / 2 * dt_ps * 1e-12
        return cycles, cycles * self._counted_share(max(before, after))

    def advance(self, until_ps):
        """Run to until_ps with the outputs held, and return the counted cycles gained."""
        start_counted = self.counted
        self.active = []
        while self.time < until_ps:
            stop = min([until_ps, self.time + STEP_PS] + self._boundaries())
            saved = (self.filter.v, self.filter.w, self.time, self.ring, self.counted)
            pumping = self._helper_current(self.time) != 0.0
            cycles, counted = self._step(stop - self.time)
            if self.counted + counted >= self.next_divided and counted > 0:
                # Step again to the divided edge, rounded up to the picosecond
                share = (self.next_divided - self.counted) / counted
                edge_time = saved[2] + max(1, math.ceil(share * (stop - saved[2])))
                if edge_time < stop:
                    self.filter.v, self.filter.w, self.time, self.ring, self.counted = saved
                    cycles, counted = self._step(edge_time - self.time)
                self.ring += cycles
                self.counted += counted
                self.next_divided += DIVIDE
                self._divided_edge()
            else:
                self.ring += cycles
                self.counted += counted
            if pumping:
                if self.active and self.active[-1][1] == saved[2]:
                    self.active[-1][1] = self.time
                else:
                    self.active.append([saved[2], self.time])
        return self.counted - start_counted


def scaled(params, **changes):
    """A copy of the parameters with fields replaced."""
    return replace(params, **changes)


def lock_time(errors, lock_flag_s, tolerance_s=10e-12, tail=32):
    """Later of the lock flag and the time after which every sampled error stays within
    tolerance of the mean of the last tail samples. errors holds (time_s, error_s) pairs."""
    if lock_flag_s is None:
        raise ValueError("the lock flag never rose")
    errors = [(float(t), float(e)) for t, e in errors]
    if len(errors) < tail + 1 or any(not (math.isfinite(t) and math.isfinite(e)) for t, e in errors):
        raise ValueError(f"need {tail + 1} or more finite phase errors, not {len(errors)}")
    if any(later <= earlier for (earlier, _), (later, _) in zip(errors, errors[1:])):
        raise ValueError("the phase error times do not increase")
    final = sum(e for _, e in errors[-tail:]) / tail
    settled = errors[0][0]
    for index, (t, e) in enumerate(errors):
        if abs(e - final) > tolerance_s:
            if index + 1 == len(errors):
                raise ValueError("the phase error is still outside the tolerance at the end")
            settled = errors[index + 1][0]
    return max(lock_flag_s, settled)


def cold_start(params, folder):
    """Cold start of the RTL in Icarus against the plant with one corner's parameters.

    Returns lock_us with the figures the run saw. A run that cannot finish raises.
    """
    from crissa import cosim

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params.save(folder / "parameters.json")
    result = folder / "cold_start.json"
    result.unlink(missing_ok=True)
    cosim.run_cocotb(folder, "closed_loop", "cold_start_test",
                     {"CRISSA_PARAMETERS": str(folder / "parameters.json"), "CRISSA_RESULT": str(result)})
    if not result.is_file():
        raise RuntimeError(f"{folder}: the cold start wrote no result")
    figures = json.loads(result.read_text())
    if figures.get("lock_us") is None:
        raise RuntimeError(f"{folder}: the cold start did not lock ({figures.get('reason', 'no reason given')})")
    return figures

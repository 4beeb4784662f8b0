"""Plants of the special cases and the band check"""

import math

from model.parameters import BANDS, HARMONIC, REF_HZ
from model.plant import REF_PERIOD_PS, Plant
from model.sampling import held_voltage, phase_ok

TARGET_COUNT = 128
WINDOW_CYCLES = 32

# Preset settling of the loop filter from empty capacitors, from the loop filter notes (Preset):
# the preset level and what was left 0.3 us after the start, in volts
PRESET_SETTLING = {"tt": (0.3519, 3.16e-3), "ss": (0.3320, 14.1e-3), "ff": (0.3711, 0.20e-3)}


def preset_tau_s(corner):
    """Time constant of the preset from empty capacitors, fitted to the loop filter notes' figures."""
    level, left = PRESET_SETTLING[corner]
    return 300e-9 / math.log(level / left)


def window_counts(frequencies_hz):
    """Counts of div4_clk over one search window at each ring frequency."""
    return [frequency / 4 * WINDOW_CYCLES / REF_HZ for frequency in frequencies_hz]


def kept_bands(counts, target=TARGET_COUNT, tolerance=1.0):
    """Bands that the search may keep, from each band's true window count.

    The search's result is the slowest band that counts at least the target, or band 0 when none
    does, and it must keep whichever of the result and its slower neighbour counts nearer the
    target. A count is read within tolerance of its true value, so a band near the target may go
    either way and two distances within twice the tolerance of each other allow either band.
    """
    counts = [float(count) for count in counts]
    if len(counts) != BANDS or not all(math.isfinite(count) and count > 0 for count in counts):
        raise ValueError(f"need {BANDS} positive finite counts")
    if any(later > earlier for earlier, later in zip(counts, counts[1:])):
        raise ValueError("the counts must fall from band 0 to band 31")
    if not tolerance >= 0:
        raise ValueError("the tolerance must not be negative")

    # Results that the counts allow
    results = {band for band in range(BANDS)
               if counts[band] >= target - tolerance
               and (band == BANDS - 1 or counts[band + 1] < target + tolerance)}
    if counts[0] < target + tolerance:
        results.add(0)

    # Of each result and its neighbour, the nearer, or both when too close to tell
    kept = set()
    for result in results:
        if result == BANDS - 1:
            kept.add(result)
            continue
        pair = (result, result + 1)
        distances = [abs(counts[band] - target) for band in pair]
        kept.update(band for band, distance in zip(pair, distances)
                    if distance <= min(distances) + 2 * tolerance)
    return kept


def preset_counts(plant):
    """True window count of every band with vctrl at the preset."""
    frequencies = []
    for a, b, c in plant.coefficients:
        v = min(max(plant.mid, plant.v_low), plant.v_high)
        frequencies.append((a * v + b) * v + c)
    return window_counts(frequencies)


def phase_window_s(params, frequency_hz, step_s=0.05e-12):
    """Edges of the phase error range around zero in which phase_ok stays high.

    phase_ok is also high near the falling zero crossing half a ring period away, so the scan
    stops at the first error outside the window on either side.
    """
    def inside(error):
        return phase_ok(params, held_voltage(params, error, frequency_hz))

    if not inside(0.0):
        raise ValueError("phase_ok is low at zero phase error")
    limit = round(0.25 / frequency_hz / step_s)
    edges = []
    for sign in (-1, 1):
        steps = next((index for index in range(1, limit + 1) if not inside(sign * index * step_s)), None)
        if steps is None:
            raise ValueError("phase_ok stays high over a quarter of a ring period")
        edges.append(sign * (steps - 1) * step_s)
    return tuple(edges)


def trailing_run(samples):
    """Number of true samples in a row at the end of samples."""
    run = 0
    for sample in reversed(samples):
        if not isinstance(sample, bool):
            raise ValueError(f"sample {sample!r} is not true or false")
        if not sample:
            break
        run += 1
    return run


def runt_share(runts_ps, end_ps, cycles):
    """Share of the reference cycles before end_ps, over the given count, with at least one runt."""
    if cycles < 1:
        raise ValueError("the count of cycles must be positive")
    start = end_ps - cycles * REF_PERIOD_PS
    hit = {(time - start) // REF_PERIOD_PS for time in runts_ps if start <= time < end_ps}
    return len(hit) / cycles


def settled_after(errors_s, tolerance_s):
    """Count of leading errors up to and including the last one outside tolerance_s of zero."""
    errors = [float(error) for error in errors_s]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise ValueError("need one or more finite phase errors")
    outside = [index for index, error in enumerate(errors) if abs(error) > tolerance_s]
    return outside[-1] + 1 if outside else 0


def drift_frequency(drift_s):
    """Ring frequency at which the sampled error grows by drift_s each reference cycle (T - HARMONIC/f)."""
    return HARMONIC / (1 / REF_HZ - drift_s)


class WindowPlant(Plant):
    """The model's plant with the phase window closed near the falling zero crossing, as the
    transistor window is, because its quadrature sample is negative there."""

    def edge(self, pins):
        super().edge(pins)
        frequency = self.frequency(self.vctrl)
        if frequency > 0 and abs(self.errors[-1][1]) * frequency >= 0.25:
            self.ok = False

    def tune(self, frequency_hz):
        """vctrl that runs the present band at frequency_hz."""
        low, high = self.v_low, self.v_high
        if not self.frequency(low) <= frequency_hz <= self.frequency(high):
            raise ValueError(f"band {self.pins['band']} cannot reach {frequency_hz / 1e9:.6f} GHz")
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(middle) < frequency_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class DriftPlant(WindowPlant):
    """A loop whose pump gives no charge, with the ring set at every handoff to drift through
    the phase window at drift_s a reference cycle, entering it from outside."""

    def __init__(self, params, options, time_ps=0, drift_s=1e-12, margin_s=1e-12):
        if not options.sspd_stuck_off:
            raise ValueError("a drifting plant needs the sampling pump stuck off")
        if drift_s == 0 or not math.isfinite(drift_s):
            raise ValueError("the drift must be finite and not zero")
        super().__init__(params, options, time_ps)
        self.drift_s = drift_s
        self.margin_s = margin_s
        self.handoffs = 0

    def drift_frequency(self):
        return drift_frequency(self.drift_s)

    def edge(self, pins):
        if pins.get("sspd_en") and self.pins["helper_en"]:
            self.handoffs += 1
            frequency = self.drift_frequency()
            self.filter.hold(self.tune(frequency))

            # Put the error just outside the edge of the window that the drift enters
            low, high = phase_window_s(self.params, frequency)
            start = low - self.margin_s if self.drift_s > 0 else high + self.margin_s
            self.ring = math.floor(self.ring + 0.5) + start * frequency
        super().edge(pins)


class SettlingPlant(WindowPlant):
    """Power-up with vctrl at start_v, and a preset that pulls vctrl to mid supply with time
    constant tau_s in place of holding it there at once."""

    def __init__(self, params, options, time_ps=0, tau_s=95e-9, start_v=0.0):
        if not tau_s > 0:
            raise ValueError("the preset's time constant must be positive")
        super().__init__(params, options, time_ps)
        self.tau_ps = tau_s * 1e12
        self.filter.hold(start_v)

    def _step(self, dt_ps):
        if not self.pins["vctrl_preset"] or self.options.vctrl_pinned_v is not None:
            return super()._step(dt_ps)
        before = self.frequency(self.vctrl)
        share = math.exp(-dt_ps / self.tau_ps)
        self.filter.v = self.mid + (self.filter.v - self.mid) * share
        self.filter.w = self.mid + (self.filter.w - self.mid) * share
        self.time += dt_ps
        after = self.frequency(self.vctrl)
        cycles = (before + after) / 2 * dt_ps * 1e-12
        return cycles, cycles * self._counted_share(max(before, after))


def drift_per_cycle_s(plant):
    """Change of the sampled phase error over one reference period at the ring's present frequency."""
    frequency = plant.frequency(plant.vctrl)
    return REF_PERIOD_PS * 1e-12 - HARMONIC / frequency


class RuntPlant(WindowPlant):
    """A helper pump whose switches pass a runt of 4 to 10 ps, with no charge, for every PFD pulse
    that falls short of the dead zone by at most runt_span_s, and raise active for it."""

    def __init__(self, params, options, time_ps=0, runt_span_s=20e-12, window_seen=True):
        if not runt_span_s > 0:
            raise ValueError("the runt span must be positive")
        super().__init__(params, options, time_ps)
        self.runt_span_ps = runt_span_s * 1e12
        self.window_seen = window_seen
        self.pending = []
        self.runts = []

    def _runt(self, start, end, dead_zone_ps):
        short = dead_zone_ps - (end - start)
        if 0 <= short <= self.runt_span_ps:
            length = round(4 + 6 * (self.runt_span_ps - short) / self.runt_span_ps)
            self.runts.append(end)
            return [end - length, end]
        return None

    def edge(self, pins):
        # A down pulse ends on the reference edge
        runt = None
        if self.pins["helper_en"] and pins.get("helper_en") and self.dn_since is not None:
            runt = self._runt(self.dn_since, self.time, self.dead_zone_dn_ps)
        super().edge(pins)
        if runt:
            self.pending.append(runt)
        if self.pins["helper_en"] and not self.window_seen:
            self.ok = False

    def _divided_edge(self):
        # An up pulse ends on the divided edge
        if self.pins["helper_en"] and self.up_since is not None:
            runt = self._runt(self.up_since, self.time, self.dead_zone_up_ps)
            if runt:
                self.pending.append(runt)
        super()._divided_edge()

    def advance(self, until_ps):
        counted = super().advance(until_ps)
        self.active = sorted(self.pending + self.active)
        self.pending = []
        return counted


class HandoffPlant(WindowPlant):
    """A helper that never sees the phase window, and a handoff placed at error_s from the stable
    point with the ring residual_hz off 4.0 GHz, as a helper that hands over on its quiet count."""

    def __init__(self, params, options, time_ps=0, error_s=0.0, residual_hz=0.0):
        if not (math.isfinite(error_s) and math.isfinite(residual_hz)):
            raise ValueError("the handoff error and residual must be finite")
        super().__init__(params, options, time_ps)
        self.error_s = error_s
        self.residual_hz = residual_hz
        self.handoffs = 0

    def edge(self, pins):
        if pins.get("sspd_en") and self.pins["helper_en"]:
            self.handoffs += 1
            frequency = HARMONIC * REF_HZ + self.residual_hz
            self.filter.hold(self.tune(frequency))
            self.ring = math.floor(self.ring + 0.5) + self.error_s * frequency
        super().edge(pins)
        if self.pins["helper_en"]:
            self.ok = False


class WindowDriftPlant(WindowPlant):
    """A helper whose phase drifts through the window at drift_s a reference cycle from its first
    cycle on, entering lead_cycles outside the window, with its pump idle inside the dead zone."""

    def __init__(self, params, options, time_ps=0, drift_s=2.9e-12, lead_cycles=3):
        if drift_s == 0 or not math.isfinite(drift_s):
            raise ValueError("the drift must be finite and not zero")
        super().__init__(params, options, time_ps)
        self.drift_s = drift_s
        self.lead_cycles = lead_cycles
        self.drifting = False
        self.window = None
        self.samples = []
        self.run_at_handoff = None

    def _helper_current(self, time):
        return 0.0 if self.drifting else super()._helper_current(time)

    def edge(self, pins):
        if pins.get("helper_en") and not self.pins["helper_en"] and self.run_at_handoff is None:
            # Start the drift on the helper's first edge, outside the window that it enters
            frequency = drift_frequency(self.drift_s)
            self.pins.update(band=pins["band"], pd=pins["pd"])
            self.filter.hold(self.tune(frequency))
            self.window = phase_window_s(self.params, frequency)
            low, high = self.window
            start = low - self.lead_cycles * self.drift_s if self.drift_s > 0 else high - self.lead_cycles * self.drift_s
            self.ring = math.floor(self.ring + 0.5) + start * frequency
            self.drifting = True
            self.samples = []
        elif self.drifting and pins.get("sspd_en"):
            # Count the samples in a row inside the window that the logic saw before it handed over
            self.drifting = False
            self.run_at_handoff = trailing_run(self.samples)
        super().edge(pins)
        if self.drifting:
            self.samples.append(bool(self.ok))

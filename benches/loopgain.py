# Loop-gain bench

import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import measure, oscillator, pump, spice  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402
from model import loop  # noqa: E402
from model.parameters import ParameterError  # noqa: E402


def load_bench(name, file):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / file)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The loop and model benches are loaded by path, because benches/model.py would shadow the model package
loop_bench = load_bench("loop_bench", "loop.py")
model_bench = load_bench("model_bench", "model.py")

TARGET_HZ = loop_bench.TARGET_HZ
BANDS = oscillator.BANDS

# Every ring run steps and converges as the loop deck does, and its first segment at mid vctrl is
# timed as the loop bench's band runs, so that both benches see the same band frequencies
MAX_STEP = loop_bench.MAX_STEP
TOLERANCES = loop_bench.TOLERANCES
FIRST_BANDS = loop_bench.FIRST_BANDS
MID_SETTLE = loop_bench.BAND_RUN.settle
CYCLES = loop_bench.BAND_RUN.cycles
STEP_SETTLE = model_bench.STEP_SETTLE

# The slope at the sampler is read on the ring run itself, at the hold capacitors, which track
# the isolation buffer because the ring deck holds ref_clk low. The fit takes the three samples
# around each rising crossing, as the loop bench does in lock.
HELD = ("v(xsspd.hp)", "v(xsspd.hn)")
SLOPE_WINDOW = loop_bench.SLOPE_WINDOW

# Runs a corner
LIMITS = {"ring": 4, "detector": 2, "ac": 1}

# A band is taken as nearest without running its neighbour only when it is nearer by this share of
# the estimated step. Steps near 4.0 GHz vary by up to a third about their mean (4.5%, and 5.9% at
# the carry into band 4), so an estimate from a line through two bands can be that far off.
STEP_DOUBT = 0.35

# Vctrl segments: one SPREAD below mid vctrl and two above it, or the mirror image when the band is
# estimated fast, and the lock point may lie up to SPREAD beyond them. The nearest band locks
# within half a band step of mid (up to 85 mV at 1.4 GHz/V), and the estimate's side is wrong only
# when the band lies within the estimate's error of the target, so the plan does not lean on the
# estimate's size.
SPREAD = 0.035

# Each ring run is made this much longer than the estimated frequency needs
GUESS_SHARE = 0.85
FIRST_GUESS = 0.6 * TARGET_HZ
SLOWER_GUESS = 0.5


def log(text):
    print(text, file=sys.stderr, flush=True)


class RunBudget:
    """Counts the bench's simulations of each kind against its limit a corner."""

    def __init__(self, limits):
        self.limits = {}
        for kind, limit in dict(limits).items():
            if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
                raise MeasurementError(f"the limit of {kind} runs must be a whole number of at least 1, not {limit!r}")
            self.limits[kind] = limit
        self.used = {kind: 0 for kind in self.limits}

    def take(self, kind, count=1):
        if kind not in self.limits:
            raise MeasurementError(f"the bench has no limit for {kind} runs")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise MeasurementError(f"a count of {count!r} {kind} runs is not a whole number of at least 1")
        if self.used[kind] + count > self.limits[kind]:
            raise MeasurementError(f"{kind} run {self.used[kind] + count} would pass the bench's limit of "
                                   f"{self.limits[kind]} a corner")
        self.used[kind] += count


def checked_bands(known):
    """Measured band frequencies at mid vctrl (Hz) by code, checked to fall strictly with the code."""
    if len(known) < 2:
        raise MeasurementError("a band estimate needs two measured bands or more")
    codes = sorted(known)
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < BANDS:
            raise MeasurementError(f"{code!r} is not a band code from 0 to {BANDS - 1}")
        value = known[code]
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"band {code} has no positive finite frequency ({value!r})")
    for faster, slower in zip(codes, codes[1:]):
        if not known[slower] < known[faster]:
            raise MeasurementError(f"band {slower} ({known[slower] / 1e9:.4f} GHz) is not slower than band {faster} "
                                   f"({known[faster] / 1e9:.4f} GHz)")
    return codes


def band_estimate(known, band):
    """Frequency (Hz) of band at mid vctrl: measured, or on the period's line through two measured bands.

    The two bands bracket band when they can, else they are the two nearest on its side.
    """
    codes = checked_bands(known)
    if band in known:
        return float(known[band])
    below = [code for code in codes if code < band]
    above = [code for code in codes if code > band]
    if below and above:
        low, high = below[-1], above[0]
    elif below:
        low, high = below[-2:]
    else:
        low, high = above[:2]
    per_band = (1 / known[high] - 1 / known[low]) / (high - low)
    period = 1 / known[low] + per_band * (band - low)
    if not period > 0:
        raise MeasurementError(f"the period's line through bands {low} and {high} reaches no positive period at "
                               f"band {band}")
    return 1 / period


def next_band(known, target=TARGET_HZ, doubt=STEP_DOUBT):
    """The band nearest target at mid vctrl and whether the measured bands settle it, as (band, settled).

    When they do not, band is the one to run next. A measured band is settled when its neighbour
    toward target is measured too, or when its own distance from target is under (1 - doubt)/2 of
    the estimated step to that neighbour.
    """
    if not (math.isfinite(target) and target > 0):
        raise MeasurementError(f"the target {target!r} is not a positive frequency")
    estimates = [band_estimate(known, code) for code in range(BANDS)]
    best = oscillator.nearest_bands(estimates, target, 1)[0]
    if best not in known:
        return best, False

    # Check the neighbour on the target's side
    found = known[best]
    toward = best + 1 if found > target else best - 1
    if not 0 <= toward < BANDS:
        raise MeasurementError(f"band {best} runs at {found / 1e9:.4f} GHz at mid vctrl and no band lies beyond it "
                               f"toward {target / 1e9:g} GHz")
    if toward in known:
        return best, True
    step = abs(estimates[toward] - found)
    if abs(found - target) < (1 - doubt) / 2 * step:
        return best, True
    return toward, False


def segment_plan(mid, mid_hz, target=TARGET_HZ):
    """Control voltages of a ring run's vctrl segments: SPREAD away from mid vctrl on either side, then
    twice SPREAD on the side where a band of mid_hz (Hz) reaches target."""
    if not all(math.isfinite(value) for value in (mid, mid_hz, target)) or not (mid_hz > 0 and target > 0):
        raise MeasurementError(f"a segment plan needs a finite vctrl and positive frequencies, not {mid!r}, "
                               f"{mid_hz!r} and {target!r}")
    toward = 1 if target >= mid_hz else -1
    return [mid - toward * SPREAD, mid + toward * SPREAD, mid + toward * 2 * SPREAD]


def lock_point(points, target=TARGET_HZ, reach=SPREAD):
    """The vctrl (V) at which a band reaches target, and Kvco (Hz/V) there, from (vctrl, frequency) points.

    The line through the points gives a first vctrl. A parabola through the three points nearest
    it gives the result and its slope. The frequency must rise with vctrl, and the result may lie at
    most reach beyond the points.
    """
    points = sorted((float(vctrl), float(frequency)) for vctrl, frequency in points)
    if len(points) < 3:
        raise MeasurementError("a lock point needs three (vctrl, frequency) points or more")
    if not all(math.isfinite(value) for point in points for value in point):
        raise MeasurementError("the lock point's points hold nan or inf")
    vctrls = np.array([vctrl for vctrl, _ in points])
    frequencies = np.array([frequency for _, frequency in points])
    if np.any(np.diff(vctrls) <= 0):
        raise MeasurementError("two of the lock point's points share a vctrl")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the ring's frequency does not rise with vctrl")

    # Fit the three points nearest the line's estimate, about that estimate and in units of target
    first = oscillator.estimate_vctrl(points, target)
    nearest = np.sort(np.argsort(np.abs(vctrls - first), kind="stable")[:3])
    shape = np.polyfit(vctrls[nearest] - first, frequencies[nearest] / target, 2)
    roots = np.roots(shape - np.array([0.0, 0.0, 1.0]))
    real = roots[np.abs(roots.imag) < 1e-9].real
    if real.size == 0:
        raise MeasurementError(f"the parabola through the points never reaches {target / 1e9:g} GHz")
    offset = float(real[np.argmin(np.abs(real))])
    vctrl = first + offset
    kvco = float(np.polyval(np.polyder(shape), offset)) * target
    if not vctrls[0] - reach <= vctrl <= vctrls[-1] + reach:
        raise MeasurementError(f"the lock point {vctrl:.4f} V lies more than {reach * 1e3:g} mV outside the "
                               f"points from {vctrls[0]:.4f} to {vctrls[-1]:.4f} V")
    if not kvco > 0:
        raise MeasurementError(f"Kvco at the lock point is {kvco / 1e9:.3f} GHz/V, not positive")
    return vctrl, kvco


class Segments(model_bench.RingCase):
    """A ring run whose first segment sits at mid vctrl with the loop bench's band-run timing."""

    def __init__(self, name, band, guess_hz, vctrls):
        super().__init__(name, band, guess_hz, (0, CYCLES, None), [(vctrl, {}) for vctrl in vctrls])
        self.vctrls = list(vctrls)

    def settles(self):
        return [MID_SETTLE] + [STEP_SETTLE] * (len(self.segments) - 1)


def ring_deck(case, waves, step, stepping):
    """The oscillator bench's ring deck at the case's band, with vctrl stepped through its segments and
    the hold capacitors recorded."""
    text = oscillator.ring_deck(case.band, case.vctrls[0], case.stop, waves, max_step=step, stepping=stepping,
                                options=TOLERANCES)
    source = f"Vc vctrl 0 {case.vctrls[0]:.6f}"
    record = f"wrdata {waves} v(p1) v(n1)"
    if source not in text or record not in text:
        raise spice.SimulationError("the ring deck's vctrl source or wrdata line is not where the loop-gain bench "
                                    "expects it")
    text = text.replace(source, f"Vc vctrl 0 PWL({case.pwl(case.vctrls).strip('[] ')})")
    return text.replace(record, f"{record} {' '.join(HELD)}")


def held_slope(time, held, first, last):
    """Median slope (V/s) of the held difference at its rising zero crossings from first to last (s)."""
    rising = measure.crossings(time, held, 0.0, "rise")
    rising = rising[(rising >= first) & (rising <= last)]
    if rising.size == 0:
        raise MeasurementError("the held difference does not rise through zero in the measured cycles")
    return measure.median_slope(time, held, rising, SLOPE_WINDOW)


def ring_run(band, vctrls, guess_hz):
    """Frequency (Hz), single-ended swing of phase 1 (V) and the slope at the hold capacitors (V/s) of
    each vctrl segment of one ring transient."""
    case = Segments(f"ring_b{band:02d}", band, guess_hz, vctrls)
    name = case.name
    waves = f"{name}.txt"
    decks = [ring_deck(case, waves, MAX_STEP, "source"), ring_deck(case, waves, MAX_STEP / 2, "gmin")]
    spice.run_first_passing(decks, name, "with half the step and gmin stepping")
    data = spice.read_wrdata(spice.folder() / waves, stop=case.stop)
    missing = [probe for probe in ("v(p1)", "v(n1)", *HELD) if probe not in data]
    if missing:
        raise spice.SimulationError(f"{name}: the run recorded no {', '.join(missing)}")
    time, signal = data["time"], data["v(p1)"] - data["v(n1)"]
    held = data[HELD[0]] - data[HELD[1]]
    ends = case.starts()[1:] + [case.stop]
    found = []
    for index, (start, settle, end) in enumerate(zip(case.starts(), case.settles(), ends)):
        try:
            frequency, first, last = oscillator.cycle_frequency(time, signal, start + settle, CYCLES)
            swing = oscillator.peak_to_peak(time, data["v(p1)"], first, last)
            slope = held_slope(time, held, first, last)
        except (oscillator.OscillatorError, MeasurementError) as error:
            raise MeasurementError(f"{name}, segment {index}: {error}") from None
        if last > end:
            raise MeasurementError(f"{name}, segment {index}: the ring runs slower than {guess_hz / 1e9:.3f} GHz")
        found.append((frequency, swing, slope))
    log("  " + name + ": " + ", ".join(f"{frequency / 1e9:.4f} GHz at {vctrl:.4f} V"
                                       for vctrl, (frequency, _, _) in zip(vctrls, found)))
    return found


def preset(ring, mid, budget, target=TARGET_HZ):
    """Preset band, the vctrl that puts it at target, Kvco there, the ring run's figures nearest it, and
    every band's frequency at mid vctrl.

    ring(band, vctrls, guess_hz) runs one transient and gives a tuple for each vctrl, frequency
    first. The band is the one nearest target at mid vctrl, as the loop bench chooses it. Two runs at
    mid vctrl place target on the period's line, and each later run takes mid vctrl and three
    segments about the estimated lock point.
    """
    known, runs = {}, {}
    guess = FIRST_GUESS
    for band in FIRST_BANDS:
        budget.take("ring")
        known[band] = ring(band, [mid], guess)[0][0]
        guess = SLOWER_GUESS * known[band]

    # Run the nearest band, or its neighbour while the choice is open
    while True:
        band, settled = next_band(known, target)
        if settled and band in runs:
            break
        estimate = band_estimate(known, band)
        vctrls = [mid] + segment_plan(mid, estimate, target)
        budget.take("ring")
        found = ring(band, vctrls, GUESS_SHARE * estimate)
        known[band] = found[0][0]
        runs[band] = list(zip(vctrls, found))

    points = runs[band]
    vctrl, kvco = lock_point([(v, result[0]) for v, result in points], target)
    nearest = min(points, key=lambda point: abs(point[0] - vctrl))[1]
    return band, vctrl, kvco, nearest, known


def main():
    corner = spice.corner()
    mid = corner["vdd"] / 2
    budget = RunBudget(LIMITS)

    # Choose the preset band and find its lock point
    log(f"loopgain: preset band and vctrl at {corner['name']}, mid vctrl {mid:.4f} V")
    band, vctrl, kvco, (_, swing, slope), known = preset(ring_run, mid, budget)
    log(f"loopgain: band {band} at {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, swing {swing * 1e3:.0f} mV, "
        f"slope at the sampler {slope * 1e-9:.2f} mV/ps, after {budget.used['ring']} ring runs")

    # Measure the pump curve and the pulse timing
    # The sine run's slope is printed beside the ring's. Kpd takes the ring's, because at tt the ring
    # crossed 12% slower than a sine of its own swing (4.63 against 5.27 mV/ps differential), and
    # the sine at half the swing read 17.61 mV/ps at the hold capacitors where the ring gave 15.65.
    budget.take("detector", 2)
    curve = pump.charge_curve(vctrl, amplitude=swing / 2, name="pump", window=False)

    # Fit the loop filter
    budget.take("ac")
    r1, c1, c2 = loop_bench.filter_values("filter")
    log(f"loopgain: R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")

    # Close the model's loop on the measured parameters
    params = SimpleNamespace(kvco_hz_per_v=kvco, sampler_slope_v_per_s=slope,
                             pump_curve_v=curve.pump_curve_v, pump_curve_c=curve.pump_curve_c,
                             pulse_delay_s=curve.pulse_delay_s, r1_ohm=r1, c1_f=c1, c2_f=c2)
    bandwidth, margin = loop.margins(params)

    figures = {
        "bw_mhz": bandwidth / 1e6,
        "pm_deg": margin,
        "kvco_ghz_per_v": kvco / 1e9,
        "preset_band": band,
        "preset_vctrl_v": vctrl,
        "ring_swing_mv": swing * 1e3,
        "sampler_slope_mv_per_ps": slope * 1e-9,
        "sine_slope_mv_per_ps": curve.sampler_slope_v_per_s * 1e-9,
        "pump_slope_fc_per_v": loop.curve_slope_at_zero(curve.pump_curve_v, curve.pump_curve_c) * 1e15,
        "kpd_ua_per_rad": loop.detector_gain(params) * 1e6,
        "pulse_delay_ps": curve.pulse_delay_s * 1e12,
        "pulse_width_ps": curve.pulse_width_s * 1e12,
        "r1_kohm": r1 / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        **{f"f_band{code}_mid_ghz": frequency / 1e9 for code, frequency in sorted(known.items())},
        "ring_runs": budget.used["ring"],
        "detector_runs": budget.used["detector"],
        "ac_runs": budget.used["ac"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, oscillator.OscillatorError, ParameterError) as error:
        log(f"loopgain: {error}")
        spice.print_minutes()
        sys.exit(1)

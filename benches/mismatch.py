# Zero-charge phase under threshold mismatch

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as loop_bench  # noqa: E402
from crissa import mismatch, oscillator, pump, spice  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402

SIGMA = mismatch.SIGMA
SEEDS = mismatch.SEEDS
BLOCKS = mismatch.BLOCKS

REF_PERIOD = pump.REF_PERIOD
OSC_HZ = pump.OSC_HZ

# Each run measures one reference cycle. The reference rises 1 ns into the run with the buffer's
# latch started low, which at tt gave the same zero as a whole settling cycle within 0.01 ps.
# The charge is taken from 0.25 ns before the sampling edge to 2.2 ns after it, which holds the
# whole pump pulse and leaves out about 0.002 fC of leakage.
REF_START = 1e-9
EDGE_GUESS = REF_START + 40e-12
WINDOW = (-0.25e-9, 2.2e-9)
STOP = EDGE_GUESS + WINDOW[1] + 0.1e-9

# Steps are at most 6 ps, and 1 ps within FINE_SPAN of the sampling edge, where the switch turns off.
# Against steps of at most 3 ps, the 6 ps steps moved each seed's zero-charge phase at tt by at most
# 0.09 ps (doc/notes/mismatch.md, Method), in less processor time.
MAX_STEP = 6e-12
FALLBACK_STEP = 1e-12
FINE_STEP = 1e-12
FINE_SPAN = 50e-12

# The nominal runs start at the detector bench's two crossing offsets, and each seed at the
# nominal zero. Runs are then aimed at the zero until one lands within NEAR of it.
NOMINAL_OFFSETS = (0.0, -16e-12)
NEAR = 1.5e-12
LEAST = 0.5e-12
RUNS = 5

# Each seed's ring runs as the loop bench's preset search does, with 6 measured cycles in place of 12,
# which saves processor time against the budget of 12 minutes a corner. Its lock point needs the frequency to
# about 0.05%, and the first 6 cycles of the long runs read within 0.02% of all 12 at every corner.
SEED_RING = oscillator.Run(0.5e-9, 6, step=loop_bench.MAX_STEP, options=loop_bench.TOLERANCES)

# A seed's ring may run bands away from the nominal one, so its lock band is the one that the band search
# keeps, the band nearest 4.0 GHz at vdd/2. The bands step by 5.1 to 5.4% near 4.0 GHz at the three corners
# (oscillator bench), and at ff a seed 25% slow needs five codes. A band is kept without its neighbour
# only when it lies within (1 - BAND_DOUBT)/2 of a step, as in the loop-gain bench.
BAND_STEP = 0.053
BAND_DOUBT = 0.35
BAND_TRIES = 4

# Beyond a quarter of the ring's period the held voltage falls with a later crossing, so a zero
# there is no lock point
QUARTER = 0.25 / OSC_HZ

# The sampling edge is ref_clk's mid-supply rise at the detector's input, where the phase is counted, and not
# sck's at the switch gates, two inverters later inside the detector
PROBES = {"clock": "v(ref_clk)", "vp": "v(vp)", "vn": "v(vn)", "pump": "i(vam)", "vctrl": "v(vctrl)"}


def log(text):
    print(text, file=sys.stderr, flush=True)


def fine_points():
    count = int(round(FINE_SPAN / FINE_STEP))
    moments = EDGE_GUESS + FINE_STEP * np.arange(-count, count + 1)
    return " ".join(f"{moment:.6e} {index % 2}" for index, moment in enumerate(moments))


def deck(netlist, phase, amplitude, vctrl, step, name, bias_guess=False):
    transient = spice.transient(step, STOP, name, list(PROBES.values()))
    return f"""{name} zero-charge phase, one reference cycle
{pump.fixture(pump.sine_inputs(phase, amplitude), "Ven en 0 {vdd}", vctrl, netlist, REF_START, latch_low=True,
              bias_guess=bias_guess)}
* Force the fine steps around the sampling edge
* Each corner of this source is a breakpoint that ngspice must step on. It drives only its own resistor.
Vfine fine 0 PWL({fine_points()})
Rfine fine 0 1k

* A 1 Gohm shunt on every node lets the operating point converge, as in the detector bench
.options method=trap rshunt=1e9
{transient.replace(f".tran {step:.1e}", ".tran 1.0e-12", 1)}.end
"""


def simulate(netlist, point, edge, offset, name):
    """Sampling edge, crossing offset and charge of one run that aims the ring's crossing at offset from edge.

    point is the ring's (amplitude of each side, vctrl) for the run.
    """
    phase = (-360 * OSC_HZ * (edge + offset)) % 360
    decks = [deck(netlist, phase, *point, step, name) for step in (MAX_STEP, FALLBACK_STEP)]
    decks.append(deck(netlist, phase, *point, FALLBACK_STEP, name, bias_guess=True))
    spice.run_first_passing(decks, name, f"with {FALLBACK_STEP * 1e12:g} ps steps throughout, or a first guess of the bias")
    waves = spice.read_wrdata(spice.folder() / f"{name}.txt", STOP)
    vdd = spice.corner()["vdd"]
    found = mismatch.cycle_point(waves["time"], waves[PROBES["clock"]], waves[PROBES["vp"]] - waves[PROBES["vn"]],
                                 waves[PROBES["pump"]], vdd / 2, REF_START, WINDOW, 0.5 / OSC_HZ)

    # Check the held vctrl at the measured edge
    pump.check_vctrl({"time": waves["time"], "vctrl": waves[PROBES["vctrl"]]}, point[1], found[0])
    return found


def zero_charge(netlist, point, edge, offsets, slope, name, lead=0.0):
    """Zero-charge phase (s), from runs at the given offsets and then runs aimed at the zero, and the runs as (aim, offset, charge).

    The ring's crossing at the detector lags the source's by the 600 ohm source resistance and the
    input load, so each run's aim is corrected by lead, the last run's found offset less its aim.
    """
    planned, runs = list(offsets), []
    for attempt in range(1, RUNS + 1):
        found = [run[1] for run in runs]
        charges = [run[2] for run in runs]
        target = planned.pop(0) if planned else mismatch.next_offset(found, charges, slope, LEAST)

        # Try the last lock point once before giving up on the seed
        if abs(target) > QUARTER:
            edge_run = np.copysign(QUARTER, target)
            if any(abs(offset - edge_run) < NEAR for offset in found):
                raise MeasurementError(f"{name}: the charge does not reach zero within a quarter of the ring's "
                                       f"period, so the loop has no lock point")
            target = edge_run
        _, offset, charge = simulate(netlist, point, edge, target - lead, f"{name}_{attempt}")
        runs.append((target - lead, offset, charge))
        lead = offset - (target - lead)
        if planned or len(runs) < 2:
            continue
        zero, _ = mismatch.zero_phase([run[1] for run in runs], [run[2] for run in runs])
        if min(abs(run[1] - zero) for run in runs) <= NEAR:
            return zero, runs
    if any(abs(abs(run[1]) - QUARTER) < NEAR for run in runs):
        raise MeasurementError(f"{name}: the charge does not reach zero within a quarter of the ring's period, "
                               f"so the loop has no lock point")
    raise MeasurementError(f"{name}: none of {RUNS} runs came within {NEAR * 1e12:g} ps of the zero-charge phase")


def ring_point(netlist, band, vctrl, kvco, name, search=True):
    """The ring on a netlist's bias at the preset band and vctrl: frequency, swing, bias currents, and where it runs at 4.0 GHz.

    With search, the lock band is the one that the band search keeps, the band nearest 4.0 GHz at vdd/2,
    and without it the preset band, which the loop bench found nearest on the nominal cells. Every band
    runs at the preset vctrl, and its frequency at vdd/2 is taken on the preset band's Kvco. Its lock
    band, vctrl and swing there ("lock_band", "vctrl", "lock_swing") are where its detector is measured.
    The swing and currents at the preset band stay the seed's figures.
    """
    freq, swing, ring_a, sspd_a = oscillator.biased_run(band, vctrl, netlist, name, OSC_HZ, SEED_RING)
    point = {"freq": freq, "swing": swing, "ib_ring": ring_a, "ib_sspd": sspd_a, "vctrl": float("nan"),
             "lock_band": band, "lock_swing": swing}
    if not np.isfinite(freq):
        return point
    runs = {band: (freq, swing)}
    shift = kvco * (spice.corner()["vdd"] / 2 - vctrl)

    # Run each band that the search visits
    def at_mid(code):
        if code not in runs:
            found, found_swing, _, _ = oscillator.biased_run(code, vctrl, netlist, f"{name}_band{code}", OSC_HZ,
                                                             SEED_RING)
            if not np.isfinite(found):
                raise MeasurementError(f"{name}: the ring does not oscillate on band {code}")
            runs[code] = (found, found_swing)
        return runs[code][0] + shift

    try:
        tries = BAND_TRIES if search else 0
        lock_band, _ = mismatch.nearest_band(at_mid, band, OSC_HZ, BAND_STEP, BAND_DOUBT, tries)
    except MeasurementError as error:
        log(f"mismatch: {error}")
        return point
    lock_freq, point["lock_swing"] = runs[lock_band]
    point.update(vctrl=mismatch.lock_vctrl(vctrl, lock_freq, OSC_HZ, kvco), lock_band=lock_band)
    if lock_band != band:
        log(f"mismatch: {name} runs at {freq / 1e9:.3f} GHz on band {band}, so its lock point is taken on band "
            f"{lock_band} at {lock_freq / 1e9:.3f} GHz, after {len(runs) - 1} more band runs")
    return point


def main():
    corner = spice.corner()
    source = Path(os.environ["SIGNOFF_NETLIST"])
    text = source.read_text()
    group = os.environ.get("CRISSA_MISMATCH_GROUP", "").strip() or None
    if group is not None and group not in mismatch.GROUPS:
        raise MeasurementError(f"no device group {group!r}; the groups are {', '.join(mismatch.GROUPS)}")
    ring_runs = group is None or group in mismatch.RING_GROUPS
    where = f"the group {group} alone" if group else ", ".join(BLOCKS)
    log(f"mismatch: {len(SEEDS)} seeds of {SIGMA * 1e3:g} mV sigma on {where} at {corner['name']}")

    # Find the preset band and vctrl as the loop bench does
    band, vctrl, kvco, _ = loop_bench.preset(corner)
    nominal_ring = ring_point(source, band, vctrl, kvco, "ring_nominal", search=False)
    log(f"mismatch: preset band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, nominal swing "
        f"{nominal_ring['swing'] * 1e3:.1f} mV")

    # Measure the nominal netlist, starting at the detector bench's two offsets
    point = (nominal_ring["swing"] / 2, nominal_ring["vctrl"])
    nominal, runs = zero_charge(source, point, EDGE_GUESS, NOMINAL_OFFSETS, float("nan"), "nominal")
    (_, first, low), (_, second, high) = runs[:2]
    slope = (high - low) / (second - first)
    lead = runs[-1][1] - runs[-1][0]
    log(f"mismatch: nominal {nominal * 1e12:+.3f} ps from {len(runs)} runs, {slope * 1e3:.4f} fC/ps, "
        f"crossings {lead * 1e12:.2f} ps after their aim")

    # Run each seed's ring on its varied bias, then its detector where that ring runs at 4.0 GHz
    rings, phases, failed = [], [], []
    for seed in SEEDS:
        varied, assigned = mismatch.draw(text, seed, group)
        path = spice.folder() / f"cells_seed{seed}.spice"
        path.write_text(varied)
        try:
            ring = ring_point(path, band, vctrl, kvco, f"ring_seed{seed}") if ring_runs else dict(nominal_ring)
        except (spice.SimulationError, oscillator.OscillatorError) as error:
            log(f"mismatch: seed {seed}, the ring run failed: {error}")
            ring = {"freq": float("nan"), "swing": float("nan"), "ib_ring": float("nan"),
                    "ib_sspd": float("nan"), "vctrl": float("nan"), "lock_band": band, "lock_swing": float("nan")}
        rings.append(ring)
        try:
            if not np.isfinite(ring["vctrl"]):
                raise MeasurementError(f"seed{seed}: the ring does not oscillate on this bias, so the loop has "
                                       f"no lock point")
            if not oscillator.WINDOW[0] <= ring["vctrl"] <= oscillator.WINDOW[1]:
                raise MeasurementError(f"seed{seed}: the lock point {ring['vctrl']:.3f} V is outside the tuning window "
                                       f"on band {ring['lock_band']}")
            phase, runs = zero_charge(path, (ring["lock_swing"] / 2, ring["vctrl"]), EDGE_GUESS, [nominal], slope,
                                      f"seed{seed}", lead)
        except (spice.SimulationError, MeasurementError) as error:
            log(f"mismatch: seed {seed} failed: {error}")
            failed.append(seed)
            phases.append(float("nan"))
            continue
        phases.append(phase)
        log(f"mismatch: seed {seed}, {len(assigned)} devices, band {ring['lock_band']}, vctrl {ring['vctrl']:.4f} V, "
            f"{phase * 1e12:+.3f} ps from {len(runs)} runs")

    table = np.column_stack([list(SEEDS), [ring["freq"] / 1e9 for ring in rings],
                             [ring["swing"] * 1e3 for ring in rings], [ring["ib_ring"] * 1e6 for ring in rings],
                             [ring["ib_sspd"] * 1e6 for ring in rings], [ring["vctrl"] for ring in rings],
                             np.array(phases) * 1e12])
    np.savetxt(spice.folder() / "seeds.txt", table, fmt=["%d", "%.5f", "%.2f", "%.3f", "%.3f", "%.4f", "%.4f"],
               header=f"nominal_ps {nominal * 1e12:.4f}\n{' '.join(mismatch.SEED_COLUMNS)} (nan where it failed)")
    if not ring_runs:
        log(f"mismatch: the group {group} cannot move the ring, so every seed took the nominal ring's lock point, "
            f"and the bias and ring figures are left out")

    # Report the bias and the ring over the seeds, also when some seeds failed
    figures = {"preset_band": band, "preset_vctrl_v": vctrl, "kvco_ghz_per_v": kvco / 1e9,
               "ring_nominal_swing_mv": nominal_ring["swing"] * 1e3,
               "ib_ring_nominal_ua": nominal_ring["ib_ring"] * 1e6, "ib_sspd_nominal_ua": nominal_ring["ib_sspd"] * 1e6}
    if ring_runs:
        ring_figures(figures, rings, nominal_ring)
    figures["seeds_without_lock_point"] = len(failed)

    if failed:
        measured = [phase for phase in phases if np.isfinite(phase)]
        if len(measured) >= 2:
            mean, sigma, _ = mismatch.statistic(measured)
            log(f"mismatch: the {len(measured)} measured seeds give a mean of {mean * 1e12:+.2f} ps and a sigma of "
                f"{sigma * 1e12:.2f} ps")
        print_figures(figures)
        raise MeasurementError(f"{len(failed)} of {len(SEEDS)} seeds have no lock point: {', '.join(map(str, failed))}")

    mean, sigma, static = mismatch.statistic(phases)
    seed, phase = mismatch.worst(SEEDS, phases)
    figures.update(static_error_ps=static * 1e12, mean_ps=mean * 1e12, sigma_ps=sigma * 1e12,
                   nominal_ps=nominal * 1e12, worst_seed_ps=abs(phase) * 1e12, worst_seed=seed, seeds=len(SEEDS),
                   sigma_mv=SIGMA * 1e3)
    print_figures(figures)
    spice.print_minutes()


def ring_figures(figures, rings, nominal_ring):
    """Add the bias spread, the smallest ring swing, the ring's frequency spread and the range of lock points."""
    try:
        spread_ring = mismatch.spread_pct([ring["ib_ring"] for ring in rings])
        spread_sspd = mismatch.spread_pct([ring["ib_sspd"] for ring in rings])
        figures.update(bias_spread_pct=max(spread_ring, spread_sspd), bias_spread_ring_pct=spread_ring,
                       bias_spread_sspd_pct=spread_sspd)
    except MeasurementError as error:
        log(f"mismatch: no bias spread: {error}")
    swings = [0.0 if not np.isfinite(ring["freq"]) else ring["swing"] for ring in rings]
    smallest = int(np.argmin(swings))
    figures.update(ring_min_swing_mv=swings[smallest] * 1e3,
                   ring_min_swing_pct=100 * swings[smallest] / nominal_ring["swing"],
                   ring_min_swing_seed=SEEDS[smallest])

    # Count a ring that does not oscillate, or whose run failed, as 0 Hz, so it shows as 100% slow
    stopped = [seed for seed, ring in zip(SEEDS, rings) if not np.isfinite(ring["freq"])]
    if stopped:
        log(f"mismatch: seeds {', '.join(map(str, stopped))} count as 0 Hz in the frequency spread")
    frequencies = [ring["freq"] if np.isfinite(ring["freq"]) else 0.0 for ring in rings]
    sigma, low, high, slowest, fastest = mismatch.frequency_spread(frequencies, nominal_ring["freq"])
    figures.update(ring_nominal_ghz=nominal_ring["freq"] / 1e9, ring_freq_sigma_pct=sigma,
                   ring_freq_low_pct=low, ring_freq_low_seed=SEEDS[slowest],
                   ring_freq_high_pct=high, ring_freq_high_seed=SEEDS[fastest])
    locking = [ring["vctrl"] for ring in rings if np.isfinite(ring["vctrl"])]
    if locking:
        figures.update(lock_vctrl_low_v=min(locking), lock_vctrl_high_v=max(locking))


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def shares(folder, corner):
    """Write and print the table of the group runs FOLDER/CORNER-GROUP, and return how many groups have no figure."""
    folder = Path(folder)
    rows, missing, sigmas = [], 0, []
    header = ("| Group | Devices | Seeds without a lock point | Mean (ps) | Mean less nominal (ps) | Sigma (ps) "
              "| \\|mean\\| + 3 sigma (ps) | Run |")
    for group in mismatch.GROUPS:
        run = folder / f"{corner}-{group}"
        found = sorted(run.glob("**/seeds.txt"))
        try:
            if len(found) != 1:
                raise MeasurementError(f"{len(found)} seed tables under {run}, 1 expected")
            _, phases, nominal = mismatch.read_seeds(found[0])
            cells = found[0].parent / "cells.spice"
            devices = len(mismatch.draw(cells.read_text(), 1, group)[1]) if cells.is_file() else "?"
            mean, sigma, static, failed = mismatch.share(phases)
        except MeasurementError as error:
            log(f"mismatch shares: {group}: {error}")
            rows.append(f"| {group} | | | | | | no figure | {run} |")
            missing += 1
            continue
        sigmas.append(sigma)
        rows.append(f"| {group} | {devices} | {failed} | {mean * 1e12:+.2f} | {(mean - nominal) * 1e12:+.2f} | "
                    f"{sigma * 1e12:.2f} | {static * 1e12:.2f} | {run} |")
        log(f"mismatch shares: {group}, {devices} devices, mean {mean * 1e12:+.2f} ps, sigma {sigma * 1e12:.2f} ps")
    total = f"Root-sum-square of the groups' sigmas: {np.sqrt(np.sum(np.square(sigmas))) * 1e12:.2f} ps"
    text = "\n".join([header, "|" + "---|" * 8, *rows, "", total, ""])
    (folder / f"{corner}.md").write_text(text)
    print(text)
    return missing


if __name__ == "__main__":
    if sys.argv[1:2] == ["--shares"]:
        if len(sys.argv) != 4:
            log("mismatch: give the shares' folder and corner, for example --shares build/mismatch-shares tt")
            sys.exit(2)
        sys.exit(1 if shares(sys.argv[2], sys.argv[3]) else 0)
    try:
        main()
    except (spice.SimulationError, MeasurementError, oscillator.OscillatorError) as error:
        log(f"mismatch: {error}")
        spice.print_minutes()
        sys.exit(1)

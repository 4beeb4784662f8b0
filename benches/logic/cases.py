"""Self-checking cases of the logic against the plant"""

import json
import math
import os
import random
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from closed_loop import (BAND, CONTROL, MANUAL_BAND, SEARCH_COUNTING, SEARCH_SETTLING, TARGET_HZ, Loop,
                         cold_start, now_ps)
from model.parameters import Parameters
from model.plant import REF_PERIOD_PS, Options, scaled
from plants import (DriftPlant, HandoffPlant, RuntPlant, SettlingPlant, WindowDriftPlant, drift_frequency, kept_bands,
                    phase_window_s, preset_counts, preset_tau_s, runt_share, settled_after)

CASES = Path(os.environ.get("CRISSA_CASES", Path(__file__).resolve().parents[2] / "tests" / "cases" / "logic"))
SEED = 20261222
LOCK_LIMIT = 2500
FAIL_LIMIT = 6000
BIAS_CYCLES = 25
GOOD_CYCLES = 64
QUIET_CYCLES = 64
WINDOW_CYCLES = 10
FALLBACK_CYCLES = 128
CAPTURE_CYCLES = 256
# Reset value of the helper timeout, 32 units of 16 cycles
HELPER_TIMEOUT_CYCLES = 512

# At this scale of the typical table band 14 counts 128.9 and band 15 124.5, so the search keeps band 14
NEAR_PAIR_SCALE = 1.125

# Cases that miss on the present design, with the reason; a listed miss is printed but not counted
WIDE_WINDOW = ("the window set in volts spans 91 ps at 5 mV/ps, so a drift of 0.4 or 1.0 ps a cycle stays inside it "
               "for 91 to 228 cycles, longer than the 64-cycle good run, and the flag rises before calibration fails")
WINDOW_IN_TIME = ("the window held in time spans -16.8 to 18.9 ps, wide enough for a locked die's static error under "
                  "mismatch, so a 0.4 ps drift stays inside it for 89 cycles, longer than the 64-cycle good run, and "
                  "the flag rises before calibration fails")
ON_EDGE = ("the plant's helper reaches its dead-zone edge from outside and stays on it, so a runt comes in every "
           "cycle, the quiet count never completes and no run inside the window is seen; each helper run times out and "
           "the third sets calibration failed")
LISTED_MISSES = {
    "helper_on_edge_tt_locks_in_3us": ON_EDGE,
    "helper_on_edge_ss_locks_in_3us": ON_EDGE,
    "slow_drift_1.0ps_rising_never_flagged": WIDE_WINDOW,
    "slow_drift_1.0ps_falling_never_flagged": WIDE_WINDOW,
    "slow_drift_0.4ps_rising_never_flagged": WIDE_WINDOW,
    "slow_drift_0.4ps_falling_never_flagged": WIDE_WINDOW,
    "slow_drift_0.4ps_rising_window_in_time_never_flagged": WINDOW_IN_TIME,
    "slow_drift_0.4ps_falling_window_in_time_never_flagged": WINDOW_IN_TIME,
}


def corner(name):
    return Parameters.load(CASES / f"parameters_{name}.json")


class Record:
    def __init__(self, loop):
        self.rows = []
        self.loop = loop

    def add(self, name, passed, detail):
        listed = name in LISTED_MISSES
        if self.loop.handoffs:
            detail += "; handoffs " + ", ".join(handoff_text(handoff) for handoff in self.loop.handoffs)
        self.rows.append(dict(name=name, passed=bool(passed), detail=detail, listed=listed))
        outcome = "pass" if passed else f"listed miss, {LISTED_MISSES[name]}" if listed else "miss"
        print(f"{name}: {outcome} ({detail})", flush=True)


def handoff_text(handoff):
    return (f"{handoff['path']} after {handoff['helper_cycles']} helper cycles at {handoff['error_ps']:+.1f} ps, "
            f"drift {handoff['drift_ps']:+.2f} ps a cycle")


def rules(loop):
    """Problems that every case checks: both pumps on together, or a lock away from the target."""
    problems = []
    if loop.overlap:
        problems.append(f"helper and sampling pump on together in {loop.overlap} cycles")
    if loop.false_lock:
        problems.append(f"lock flagged away from {TARGET_HZ / 1e9:g} GHz for {loop.false_lock} cycles past the loss window")
    if loop.stray_trials:
        problems.append(f"band search running outside the search or off the band pins in {loop.stray_trials} cycles")
    return problems


async def locks_cleanly(loop, params, options, plant=None):
    """Cold start that must lock on the first search, on a band that reaches the target."""
    if plant:
        await loop.restart(params, options, plant=plant)
    else:
        await loop.restart(params, options)
    locked = await loop.until(loop.locked, LOCK_LIMIT)
    band = int(loop.dut.band.value)
    problems = rules(loop)
    if not locked:
        problems.append(f"no lock in {LOCK_LIMIT} cycles, failed {int(loop.failed())}")
    if loop.retries():
        problems.append(f"{loop.retries()} retries")
    if not loop.reaches(band):
        problems.append(f"band {band} cannot reach the target")
    problems += band_kept(loop, band)
    lock_us = (loop.lock_rises[-1] - loop.started) / 1e6 if loop.lock_rises else float("nan")
    return not problems, band, lock_us, problems


def band_kept(loop, band):
    """Of the search's result and its slower neighbour, the band kept must count nearer 128."""
    counts = preset_counts(loop.plant)
    kept = kept_bands(counts)
    if band in kept:
        return []
    return [f"kept band {band} ({counts[band]:.1f} counts), where the search must keep "
            + " or ".join(f"{choice} ({counts[choice]:.1f})" for choice in sorted(kept))]


async def fails_cleanly(loop, limit=FAIL_LIMIT, flag_allowed=False):
    """Wait for calibration failure; it must come with no lock and the loop left on the helper."""
    failed = await loop.until(loop.failed, limit)
    await loop.cycles_pass(8)
    status = await loop.status()
    problems = rules(loop)
    if not failed or not status["failed"]:
        problems.append(f"calibration failure not reported in {limit} cycles")
    elif status["calibrated"] or status["locked"]:
        problems.append(f"status reads calibration done {status['calibrated']} and locked {status['locked']} "
                        "with the failure")
    if loop.lock_rises and not flag_allowed:
        problems.append(f"lock flagged {len(loop.lock_rises)} times")
    if not (int(loop.dut.helper_en.value) and not int(loop.dut.sspd_en.value)):
        problems.append("loop not left on the helper")
    return problems


async def band_sweep(loop, record, generator):
    # Step through the four pairings of the helper's extreme dead zone and current over the corners
    base = corner("tt")
    slow, fast = corner("ss"), corner("ff")
    dead_zones = (min(fast.dead_zone_up_s, fast.dead_zone_dn_s), max(slow.dead_zone_up_s, slow.dead_zone_dn_s))
    currents = (slow.helper_current_a, fast.helper_current_a)
    scales = [round(0.65 + 0.0025 * step, 4) for step in range(int(os.environ.get("CRISSA_SWEEP_STEPS", 401)))]
    for step, scale in enumerate(scales):
        dead_zone, current = dead_zones[step % 2], currents[step // 2 % 2]
        options = Options(table_scale=scale, dead_zone_s=dead_zone, helper_current_a=current,
                          ring_phase=generator.random(), seed=generator.randrange(1 << 30))
        passed, band, lock_us, problems = await locks_cleanly(loop, base, options)
        record.add(f"band_sweep scale {scale:.4f}", passed,
                   f"band {band}, lock {lock_us:.2f} us, dead zone {dead_zone * 1e12:.0f} ps, helper {current * 1e6:.1f} uA"
                   + ("; " + "; ".join(problems) if problems else ""))


async def named_scale(loop, record, generator, scale):
    options = Options(table_scale=scale, ring_phase=generator.random(), seed=generator.randrange(1 << 30))
    passed, band, lock_us, problems = await locks_cleanly(loop, corner("tt"), options)
    record.add(f"scale_{scale}", passed, f"band {band}, lock {lock_us:.2f} us" + ("; " + "; ".join(problems) if problems else ""))


async def no_band_fits(loop, record, generator):
    # Every band runs above the target at the bottom of the vctrl window
    await loop.restart(corner("tt"), Options(table_scale=2.0, ring_phase=generator.random()))
    problems = await fails_cleanly(loop)
    record.add("no_band_fits", not problems, "; ".join(problems) or f"failed with band {int(loop.dut.band.value)}, never locked")


async def handoff_residual(loop, record, generator):
    # Widest dead zone, least helper current and Kpd times Kvco at 0.6 of typical, with the largest
    # frequency error that 64 quiet cycles allow put in at the handoff
    params = corner("ss")
    dead_zone = 150e-12
    residual = 2 * dead_zone / (64 / 250e6) * TARGET_HZ
    options = Options(kvco_scale=0.75, pump_scale=0.8, dead_zone_s=dead_zone, handoff_residual_hz=residual,
                      ring_phase=generator.random(), seed=3)
    passed, band, lock_us, problems = await locks_cleanly(loop, params, options)
    if loop.helper_starts != 1:
        problems.append(f"helper started {loop.helper_starts} times")
    record.add("handoff_residual_low_gain", not problems,
               f"residual {residual / 1e6:.2f} MHz, band {band}, lock {lock_us:.2f} us" + ("; " + "; ".join(problems) if problems else ""))


async def sampling_pump_off(loop, record, generator):
    await loop.restart(corner("tt"), Options(sspd_stuck_off=True, ring_phase=generator.random(), seed=4))
    problems = await fails_cleanly(loop)
    record.add("sampling_pump_stuck_off", not problems, "; ".join(problems) or "failure reported, never locked")


async def cycle_slip(loop, record, generator):
    await loop.restart(corner("tt"), Options(ring_phase=generator.random(), seed=5))
    problems = []
    if not await loop.until(loop.locked, LOCK_LIMIT):
        problems.append("no lock before the slip")
    else:
        await loop.cycles_pass(40)
        loop.plant.slip(1.0, 8 * 4000)
        dropped = await loop.until(lambda: not loop.locked(), 64)
        relocked = await loop.until(loop.locked, LOCK_LIMIT)
        status = await loop.status()
        if not dropped:
            problems.append("lock held through the slip")
        if not status["lost_lock"]:
            problems.append("sticky loss of lock not set")
        if not relocked:
            problems.append("no lock again after the slip")
    problems += rules(loop)
    record.add("cycle_slip_after_lock", not problems, "; ".join(problems) or "loss of lock reported, locked again")


async def vctrl_pinned(loop, record, generator, rail, name):
    params = corner("tt")
    await loop.restart(params, Options(vctrl_pinned_v=rail * params.vdd, ring_phase=generator.random(), seed=6))
    problems = await fails_cleanly(loop)
    record.add(name, not problems, "; ".join(problems) or "failure reported, never locked")


async def reference_stop(loop, record, generator):
    await loop.restart(corner("tt"), Options(ring_phase=generator.random(), seed=8))
    problems = []
    if not await loop.until(loop.locked, LOCK_LIMIT):
        problems.append("no lock before the stop")
    else:
        band = int(loop.dut.band.value)
        await loop.cycles_pass(20)
        loop.stop_clock()
        await Timer(500, "ns")
        if loop.locked() or int(loop.dut.sspd_en.value):
            problems.append("lock or sampling pump still on 500 ns into the stop")
        await Timer(1500, "ns")
        await Timer(generator.randrange(1, 4000), "ps")
        loop.start_clock()
        relocked = await loop.until(loop.locked, LOCK_LIMIT)
        status = await loop.status()
        if not status["lost_reference"]:
            problems.append("sticky reference-lost bit not set")
        if not relocked:
            problems.append("no lock after the reference returned")
        if int(loop.dut.band.value) != band:
            problems.append(f"band moved from {band} to {int(loop.dut.band.value)}")
        if loop.helper_starts != 2:
            problems.append(f"helper started {loop.helper_starts} times, not twice")
    problems += rules(loop)
    record.add("reference_stopped_2us", not problems, "; ".join(problems) or "lock cleared, helper and handoff repeated, locked again")


async def band_write(loop, record, generator):
    await loop.restart(corner("tt"), Options(ring_phase=generator.random(), seed=9))
    problems = []
    if not await loop.until(loop.locked, LOCK_LIMIT):
        problems.append("no lock before the write")
    else:
        band = int(loop.dut.band.value)
        written = band + 1 if loop.reaches(band + 1) else band - 1
        await loop.cycles_pass(20)
        before, after, _ = await loop.write_watching_lock(MANUAL_BAND, 0x80 | written)
        dropped = await loop.until(lambda: not loop.locked() and int(loop.dut.helper_en.value), 4)
        relocked = await loop.until(loop.locked, LOCK_LIMIT)
        readback = await loop.read(BAND)
        if not before or after:
            problems.append(f"lock flag {int(before)} before the write's edge and {int(after)} on it")
        if not dropped:
            problems.append("lock held or helper off after the write")
        if not relocked:
            problems.append("no lock on the written band")
        if readback != written or int(loop.dut.band.value) != written:
            problems.append(f"band reads {readback}, pins {int(loop.dut.band.value)}, written {written}")
    problems += rules(loop)
    record.add("band_write_in_lock", not problems, "; ".join(problems) or "helper and handoff repeated, locked on the written band")


def search_point(loop, state, step=None, bit_index=None, window_cycle=None):
    """Whether the band search is in the given state, and at the given step, trial bit and window cycle."""
    search = loop.dut.dut.search
    return (int(search.state.value) == state
            and (step is None or int(search.step.value) == step)
            and (bit_index is None or int(search.bit_index.value) == bit_index)
            and (window_cycle is None or int(loop.dut.dut.counter.cycles.value) == window_cycle))


ENABLE_POINTS = {
    "first_settling": lambda loop: search_point(loop, SEARCH_SETTLING, step=0, bit_index=4)
                                   and int(loop.dut.dut.search.settle.value) == 0,
    "third_count": lambda loop: search_point(loop, SEARCH_COUNTING, step=0, bit_index=2, window_cycle=12),
    "neighbour_count": lambda loop: search_point(loop, SEARCH_COUNTING, step=2, window_cycle=12),
    "cycle_142": lambda loop: loop.cycles >= 140,
}


async def enable_cleared(loop, record, generator, point, low_cycles=2):
    # Clear the enable at a point of the cold start's search and set it again; the search must start
    # again from the bias wait on band 16 and keep the nearer of bands 14 and 15
    name = f"enable_cleared_{point}" + (f"_{low_cycles}_cycles" if low_cycles != 2 else "")
    options = Options(table_scale=NEAR_PAIR_SCALE, ring_phase=generator.random(), seed=18)
    await loop.restart(corner("tt"), options)
    problems = []
    detail = ""
    if not await loop.until(lambda: ENABLE_POINTS[point](loop), 600):
        problems.append(f"the search never reached the {point.replace('_', ' ')}")
    else:
        # The write is taken on the second edge from here
        cleared_at = loop.cycles + 2
        await loop.write(CONTROL, 0)
        if low_cycles > 2:
            await loop.cycles_pass(low_cycles - 1)
        await loop.write(CONTROL, 1)
        returned, trials = loop.cycles, len(loop.trials)
        preset = await loop.until(lambda: int(loop.dut.vctrl_preset.value), 4 * BIAS_CYCLES)
        waited = loop.cycles - returned
        locked = await loop.until(loop.locked, LOCK_LIMIT)
        band = int(loop.dut.band.value)
        bands = [trial_band for _, trial_band in loop.trials[trials:]]
        if not preset:
            problems.append("no search after the enable was set again")
        elif waited < BIAS_CYCLES:
            problems.append(f"search started {waited} cycles after the enable was set, inside the bias wait")
        if not bands or bands[0] != 16:
            problems.append(f"first trial after the enable was set on band {bands[0] if bands else 'none'}, not 16")
        if not locked:
            problems.append(f"no lock in {LOCK_LIMIT} cycles, failed {int(loop.failed())}")
        if loop.retries():
            problems.append(f"{loop.retries()} retries")
        problems += band_kept(loop, band)
        detail = (f"cleared at cycle {cleared_at} for {low_cycles} cycles, search {waited} cycles after, "
                  f"trials on bands {bands}, kept band {band}")
    problems += rules(loop)
    record.add(name, not problems, "; ".join([detail] + problems))


async def bypass_write_near_band(loop, record, generator):
    # Locked on band 14, band 15 is written with the override and bypass bits (0xCF), which runs the
    # ring some 3.5% slow at the locked vctrl
    await loop.restart(corner("tt"), Options(table_scale=NEAR_PAIR_SCALE, ring_phase=generator.random(), seed=19))
    problems = []
    detail = ""
    if not await loop.until(loop.locked, LOCK_LIMIT):
        problems.append("no lock before the write")
    else:
        band = int(loop.dut.band.value)
        written = band + 1
        if not loop.reaches(written):
            problems.append(f"band {written} cannot reach the target, so the case tests nothing")
        await loop.cycles_pass(20)
        offset = loop.band_frequency(written) / TARGET_HZ - 1
        off_cycles, helper_starts, rises = loop.locked_off_cycles, loop.helper_starts, len(loop.lock_rises)
        before, after, taken = await loop.write_watching_lock(MANUAL_BAND, 0xC0 | written)
        relocked = await loop.until(loop.locked, LOCK_LIMIT)
        await loop.cycles_pass(8)
        status = await loop.status()
        readback = await loop.read(BAND)
        problems += bypass_problems(loop, before, after, taken, rises, status)
        if loop.locked_off_cycles > off_cycles:
            problems.append(f"lock flagged for {loop.locked_off_cycles - off_cycles} cycles with the ring off frequency")
        if not relocked:
            problems.append("no lock again on the written band")
        if readback != written or int(loop.dut.band.value) != written:
            problems.append(f"band reads {readback}, pins {int(loop.dut.band.value)}, written {written}")
        detail = (f"band {band} to {written} at {offset:+.1%}, helper starts after the write "
                  f"{loop.helper_starts - helper_starts}, {relock_text(loop, taken, rises)}")
    problems += rules(loop)
    record.add("bypass_write_near_band", not problems, "; ".join([detail] + problems))


async def bypass_write_same_band(loop, record, generator):
    # The locked band written again with the bypass bit: the lock must be judged afresh without the
    # helper, and a slip soon after must fall back to the helper, not fail the calibration
    await loop.restart(corner("tt"), Options(ring_phase=generator.random(), seed=20))
    problems = []
    detail = ""
    if not await loop.until(loop.locked, LOCK_LIMIT):
        problems.append("no lock before the write")
    else:
        band = int(loop.dut.band.value)
        await loop.cycles_pass(20)
        helper_starts, rises = loop.helper_starts, len(loop.lock_rises)
        before, after, taken = await loop.write_watching_lock(MANUAL_BAND, 0xC0 | band)
        relocked = await loop.until(loop.locked, 4 * GOOD_CYCLES)
        sampled_again = loop.helper_starts == helper_starts
        problems_after = []
        if not relocked:
            problems_after.append(f"no lock within {4 * GOOD_CYCLES} cycles of the write")
        else:
            await loop.cycles_pass(40)
            slipped = round((now_ps() - taken) / REF_PERIOD_PS)
            loop.plant.slip(1.0, 8 * REF_PERIOD_PS)
            dropped = await loop.until(lambda: not loop.locked(), 64)
            locked_again = await loop.until(loop.locked, LOCK_LIMIT)
            if not dropped:
                problems_after.append("lock held through the slip")
            if loop.helper_starts != helper_starts + 1:
                problems_after.append(f"helper started {loop.helper_starts - helper_starts} times after the slip, not once")
            if not locked_again:
                problems_after.append("no lock again after the slip")
        status = await loop.status()
        problems += bypass_problems(loop, before, after, taken, rises, status)
        if not sampled_again:
            problems.append("the helper ran after the bypass write")
        if relocked and not status["lost_lock"]:
            problems.append("sticky loss of lock not set by the slip")
        problems += problems_after
        detail = (f"band {band}, {relock_text(loop, taken, rises)}"
                  + (f", slip {slipped} cycles after the write" if relocked else ""))
    problems += rules(loop)
    record.add("bypass_write_same_band", not problems, "; ".join([detail] + problems))


def relock_cycles(loop, taken, rises):
    later = [rise for rise in loop.lock_rises[rises:] if rise > taken]
    return round((later[0] - taken) / REF_PERIOD_PS) if later else None


def relock_text(loop, taken, rises):
    cycles = relock_cycles(loop, taken, rises)
    return "no lock again after the write" if cycles is None else f"locked again {cycles} cycles after the write"


def bypass_problems(loop, before, after, taken, rises, status):
    """Rules of a bypass write in lock: the flag falls on the write's edge, a new lock needs a whole
    good run, and the status never reads failed."""
    problems = []
    if not before or after:
        problems.append(f"lock flag {int(before)} before the write's edge and {int(after)} on it")
    cycles = relock_cycles(loop, taken, rises)
    if cycles is not None and cycles <= GOOD_CYCLES:
        problems.append(f"lock flagged {cycles} cycles after the write, inside a good run")
    if loop.failed_cycles or status["failed"]:
        problems.append(f"calibration failed for {loop.failed_cycles} cycles")
    if not status["calibrated"]:
        problems.append("status does not read the written band as calibrated")
    return problems


async def helper_swapped(loop, record, generator):
    await loop.restart(corner("tt"), Options(helper_swapped=True, ring_phase=generator.random(), seed=10))
    problems = await fails_cleanly(loop)
    record.add("helper_up_dn_swapped", not problems, "; ".join(problems) or "failure reported, never locked")


async def divider_miscounts(loop, record, generator):
    # At this scale band 16 runs below the target, so the second trial runs above 5 GHz
    await loop.restart(corner("tt"), Options(table_scale=1.15, divider_limit_hz=5e9,
                                             ring_phase=generator.random(), seed=11))
    problems = await fails_cleanly(loop)
    record.add("divider_miscounts_above_5ghz", not problems, "; ".join(problems) or "failure reported, never locked")


async def corner_cold_starts(loop, record, generator):
    for name in ("tt", "ss", "ff"):
        params = corner(name)
        _, figures = await cold_start(loop.dut, params, Options(ring_phase=generator.random(), seed=12), loop=loop)
        problems = rules(loop)
        if figures["lock_us"] is None:
            problems.append(figures["reason"])
        elif figures["lock_us"] > 3.0:
            problems.append("lock later than 3 us")
        lock = "none" if figures["lock_us"] is None else f"{figures['lock_us']:.2f} us"
        record.add(f"cold_start_{name}", not problems,
                   f"lock {lock}, band {figures['band']}" + ("; " + "; ".join(problems) if problems else ""))


async def slow_drift(loop, record, generator, drift_ps, name, window_in_time=False):
    # The detector's slope at 5 mV/ps widens the window set in volts, and the pump gives no charge.
    # A window that holds in time has its edges scaled with the slope instead.
    params = corner("tt")
    share = 5e9 / params.sampler_slope_v_per_s if window_in_time else 1.0
    params = scaled(params, sampler_slope_v_per_s=5e9, window_low_v=params.window_low_v * share,
                    window_high_v=params.window_high_v * share)
    options = Options(sspd_stuck_off=True, ring_phase=generator.random(), seed=13)
    await loop.restart(params, options, plant=lambda p, o, t: DriftPlant(p, o, t, drift_s=drift_ps * 1e-12))
    problems = await fails_cleanly(loop, flag_allowed=True)
    if not loop.plant.handoffs:
        problems.append("no handoff, so the drift never ran")
    low, high = phase_window_s(params, loop.plant.drift_frequency())
    span = (high - low) / abs(drift_ps * 1e-12)
    detail = (f"window {low * 1e12:.1f} to {high * 1e12:.1f} ps, {span:.0f} cycles inside, {loop.plant.handoffs} handoffs, "
              f"flagged {len(loop.lock_rises)} times for {loop.locked_cycles} cycles")

    # Every flag is false here, because the pump never corrects the drift
    record.add(f"{name}_ends_unlocked", not problems, detail + ("; " + "; ".join(problems) if problems else ""))
    record.add(f"{name}_never_flagged", loop.plant.handoffs and not loop.lock_rises, detail)


async def div4_on_reference_edge(loop, record, generator):
    # A divider whose rising edge lands on the reference edge reads 127 to 129 in lock
    await loop.restart(corner("tt"), Options(ring_phase=generator.random(), seed=14))
    problems = []
    if not await loop.until(loop.locked, LOCK_LIMIT):
        problems.append("no lock before the divided clock was moved")
    else:
        falls = len(loop.lock_falls)
        loop.dither_div4(10.0, seed=15)
        await loop.cycles_pass(40)
        start = len(loop.window_counts)
        await loop.cycles_pass(1500)
        counts = loop.window_counts[start:]
        status = await loop.status()
        seen = sorted(set(counts))
        if not (127 in counts and 129 in counts):
            problems.append(f"window counts {seen} hold no 127 and 129, so the case tests nothing")
        if len(loop.lock_falls) != falls or not loop.locked() or status["lost_lock"]:
            problems.append(f"lock dropped {len(loop.lock_falls) - falls} times on counts {seen}")
    problems += rules(loop)
    record.add("div4_on_reference_edge", not problems,
               "; ".join(problems) or f"lock held over {len(counts)} windows with counts {seen}")


async def neighbour_nearer(loop, record, generator):
    # At this scale the result, band 3, counts 133.5 and band 4 counts 126.2, which never reads 128
    options = Options(table_scale=0.71, ring_phase=generator.random(), seed=16)
    passed, band, lock_us, problems = await locks_cleanly(loop, corner("tt"), options)
    record.add("neighbour_nearer", passed, f"band {band}, lock {lock_us:.2f} us" + ("; " + "; ".join(problems) if problems else ""))


async def preset_settling(loop, record, generator):
    # Power-up from empty capacitors at ss, where the preset settles slowest; at this scale band 16
    # counts 132.3 and band 17 127.9 once vctrl has settled
    tau = preset_tau_s("ss")
    options = Options(table_scale=1.75, ring_phase=generator.random(), seed=17)
    passed, band, lock_us, problems = await locks_cleanly(
        loop, corner("ss"), options, plant=lambda p, o, t: SettlingPlant(p, o, t, tau_s=tau, start_v=0.0))
    record.add("preset_settling_ss", passed, f"preset time constant {tau * 1e9:.0f} ns, band {band}, lock {lock_us:.2f} us"
               + ("; " + "; ".join(problems) if problems else ""))


def capture_problems(loop, handoff):
    """A capture after a handoff must flag lock within the capture timeout, with no second helper run."""
    problems = []
    if not loop.lock_rises:
        return ["never locked"], None
    cycles = round((loop.lock_rises[0] - handoff["time_ps"]) / REF_PERIOD_PS)
    if cycles > CAPTURE_CYCLES:
        problems.append(f"locked {cycles} cycles after the handoff, past the {CAPTURE_CYCLES}-cycle capture timeout")
    if loop.retries() or loop.helper_starts != 1:
        problems.append(f"{loop.retries()} retries and {loop.helper_starts} helper starts")
    return problems, cycles


def pull_in_cycles(loop, handoff, tolerance_ps=10.0):
    """Cycles from the handoff until the plant's phase error stays within tolerance_ps of zero."""
    errors = [error for time, error in loop.plant.errors if time >= handoff["time_ps"]]
    return settled_after(errors, tolerance_ps * 1e-12)


async def fallback_handoff(loop, record, generator, corner_name, error_ps, outward=False):
    # A helper that never sees the window hands over on its quiet count after the wait, with the ring
    # at error_ps from the stable point. The outward rows add the largest drift that a quiet run of
    # 64 cycles inside the dead zone allows, away from the helper's centre.
    params = corner(corner_name)
    drift_ps = math.copysign(2 * abs(error_ps) / QUIET_CYCLES, error_ps) if outward else 0.0
    residual = drift_frequency(drift_ps * 1e-12) - TARGET_HZ
    options = Options(ring_phase=generator.random(), seed=22)
    await loop.restart(params, options,
                       plant=lambda p, o, t: HandoffPlant(p, o, t, error_s=error_ps * 1e-12, residual_hz=residual))
    await loop.until(loop.locked, LOCK_LIMIT)
    problems = rules(loop)
    wrapped = error_ps - 250.0 * math.floor(error_ps / 250.0 + 0.5)
    detail = f"handoff at {error_ps:+.0f} ps ({wrapped:+.0f} ps wrapped), residual {residual / 1e6:+.2f} MHz"
    if len(loop.handoffs) != 1:
        problems.append(f"{len(loop.handoffs)} handoffs")
    if loop.handoffs:
        handoff = loop.handoffs[0]
        if handoff["path"] != "quiet" or handoff["helper_cycles"] < FALLBACK_CYCLES:
            problems.append(f"{handoff['path']} handoff after {handoff['helper_cycles']} helper cycles, not the quiet "
                            f"count after the {FALLBACK_CYCLES}-cycle wait")
        if abs((handoff["error_ps"] - wrapped + 125.0) % 250.0 - 125.0) > 0.5:
            problems.append(f"handoff error {handoff['error_ps']:+.1f} ps, so the case tests nothing")
        captured, cycles = capture_problems(loop, handoff)
        problems += captured
        if cycles is not None:
            detail += f", locked {cycles} cycles after the handoff, within 10 ps after {pull_in_cycles(loop, handoff)}"
    name = f"fallback_handoff_{corner_name}_{error_ps:+.0f}ps" + ("_outward" if outward else "")
    record.add(name, not problems, "; ".join([detail] + problems))


async def window_handoff_drift(loop, record, generator, corner_name, drift_ps):
    # The helper's phase drifts through the window at drift_ps a cycle with its pump idle, so the
    # handoff must come on the tenth sample in a row inside the window, before the quiet count's wait
    params = corner(corner_name)
    options = Options(ring_phase=generator.random(), seed=21)
    await loop.restart(params, options, plant=lambda p, o, t: WindowDriftPlant(p, o, t, drift_s=drift_ps * 1e-12))
    await loop.until(loop.locked, LOCK_LIMIT)
    plant = loop.plant
    problems = rules(loop)
    detail = "no drift started"
    if plant.window:
        low, high = (edge * 1e12 for edge in plant.window)
        detail = f"window {low:.1f} to {high:.1f} ps, {(high - low) / abs(drift_ps):.1f} cycles inside"
    if len(loop.handoffs) != 1:
        problems.append(f"{len(loop.handoffs)} handoffs")
    if loop.handoffs and plant.window:
        handoff = loop.handoffs[0]
        detail += f", handoff at {handoff['error_ps']:+.1f} ps after {plant.run_at_handoff} samples inside"
        if handoff["path"] != "window":
            problems.append(f"{handoff['path']} handoff after {handoff['helper_cycles']} helper cycles")
        if plant.run_at_handoff != WINDOW_CYCLES:
            problems.append(f"handoff after {plant.run_at_handoff} samples in a row inside the window, not {WINDOW_CYCLES}")
        # The handoff's own sample is one drift step past the last one that the logic saw
        if not low - abs(drift_ps) <= handoff["error_ps"] <= high + abs(drift_ps):
            problems.append(f"handoff at {handoff['error_ps']:+.1f} ps, outside the window")
        captured, cycles = capture_problems(loop, handoff)
        problems += captured
        if cycles is not None:
            detail += f", locked {cycles} cycles after the handoff, within 10 ps after {pull_in_cycles(loop, handoff)}"
    direction = "rising" if drift_ps > 0 else "falling"
    record.add(f"window_handoff_{corner_name}_{abs(drift_ps)}ps_{direction}", not problems, "; ".join([detail] + problems))


async def helper_on_edge(loop, record, generator, corner_name, window_seen=True):
    # The helper settles on an edge of its dead zone, where every PFD pulse within 20 ps of the edge
    # raises active for a runt, so the quiet count keeps starting again. Each helper run must hand
    # over on the window, or on a quiet count with no runt, or time out and search again, and the
    # third timeout must report the failure.
    params = corner(corner_name)
    options = Options(ring_phase=generator.random(), seed=23)
    await loop.restart(params, options, plant=lambda p, o, t: RuntPlant(p, o, t, window_seen=window_seen))
    ended = await loop.until(lambda: loop.locked() or loop.failed(), FAIL_LIMIT)
    await loop.cycles_pass(8)
    status = await loop.status()
    problems = rules(loop)
    if not ended:
        problems.append(f"neither lock nor failure in {FAIL_LIMIT} cycles")
    if not loop.plant.runts:
        problems.append("no runt at all, so the case tests nothing")

    # Judge every helper run by how it ended
    runs = list(loop.helper_runs)
    if status["failed"]:
        runs.append((loop.failed_helper_cycles, "failed", loop.failed_time))
    texts = []
    for cycles, how, time in runs:
        share = runt_share(loop.plant.runts, time, QUIET_CYCLES)
        texts.append(f"{how} after {cycles} cycles with runts in {share:.0%} of the last {QUIET_CYCLES}")
        if how in ("search", "failed"):
            if cycles != HELPER_TIMEOUT_CYCLES + 1:
                problems.append(f"a helper run ended after {cycles} cycles, not on the timeout")
            if share < 0.5:
                problems.append("a helper run timed out with runts in fewer than half of its last cycles")
        elif how == "off":
            problems.append("a helper run ended with no handoff or search")
    for handoff in loop.handoffs:
        if handoff["path"] == "quiet" and runt_share(loop.plant.runts, handoff["time_ps"], QUIET_CYCLES) > 0:
            problems.append("handed over on the quiet count after a runt")
    if status["failed"]:
        if loop.retries() != 2 or loop.helper_starts != 3:
            problems.append(f"failed after {loop.helper_starts} helper runs, not three")
        if status["locked"] or loop.lock_rises or loop.handoffs:
            problems.append("handed over or locked before the failure")
    elif not status["locked"] or not loop.handoffs:
        problems.append("not locked after a handoff")
    else:
        problems += capture_problems(loop, loop.handoffs[-1])[0]
    if not window_seen and (not status["failed"] or loop.handoffs):
        problems.append("handed over with the window never seen")
    name = f"helper_on_edge_{corner_name}" + ("" if window_seen else "_window_never_seen")
    detail = "helper runs " + ", ".join(texts)
    record.add(name, not problems, "; ".join([detail] + problems))
    if window_seen:
        # The same start judged against the cold start row
        lock_us = (loop.lock_rises[-1] - loop.started) / 1e6 if loop.lock_rises else None
        late = lock_us is None or lock_us > 3.0
        record.add(f"{name}_locks_in_3us", not late and not problems,
                   "never locked" if lock_us is None else f"locked at {lock_us:.2f} us")


@cocotb.test()
async def logic_cases(dut):
    """Every case in turn; the outcome of each goes to CRISSA_RESULT."""
    generator = random.Random(SEED)
    loop = Loop(dut)
    record = Record(loop)
    only = os.environ.get("CRISSA_ONLY", "")
    steps = [
        ("corners", corner_cold_starts),
        ("scale_0.675", lambda l, r, g: named_scale(l, r, g, 0.675)),
        ("scale_1.02", lambda l, r, g: named_scale(l, r, g, 1.02)),
        ("no_band", no_band_fits),
        ("handoff", handoff_residual),
        ("pump_off", sampling_pump_off),
        ("slip", cycle_slip),
        ("pinned_low", lambda l, r, g: vctrl_pinned(l, r, g, 0.0, "vctrl_pinned_low")),
        ("pinned_high", lambda l, r, g: vctrl_pinned(l, r, g, 1.0, "vctrl_pinned_high")),
        ("reference", reference_stop),
        ("band_write", band_write),
        ("swapped", helper_swapped),
        ("divider", divider_miscounts),
        ("drift", lambda l, r, g: slow_drift(l, r, g, 1.0, "slow_drift_1.0ps_rising")),
        ("drift", lambda l, r, g: slow_drift(l, r, g, -1.0, "slow_drift_1.0ps_falling")),
        ("drift", lambda l, r, g: slow_drift(l, r, g, 0.4, "slow_drift_0.4ps_rising")),
        ("drift", lambda l, r, g: slow_drift(l, r, g, -0.4, "slow_drift_0.4ps_falling")),
        ("drift", lambda l, r, g: slow_drift(l, r, g, 0.4, "slow_drift_0.4ps_rising_window_in_time", True)),
        ("drift", lambda l, r, g: slow_drift(l, r, g, -0.4, "slow_drift_0.4ps_falling_window_in_time", True)),
        ("window_edge", div4_on_reference_edge),
        ("neighbour", neighbour_nearer),
        ("preset", preset_settling),
        ("sweep", band_sweep),
        # These come after the sweep so that it draws the same phases and seeds as before
        ("bypass", bypass_write_near_band),
        ("bypass", bypass_write_same_band),
        ("enable", lambda l, r, g: enable_cleared(l, r, g, "first_settling")),
        ("enable", lambda l, r, g: enable_cleared(l, r, g, "third_count")),
        ("enable", lambda l, r, g: enable_cleared(l, r, g, "neighbour_count")),
        ("enable", lambda l, r, g: enable_cleared(l, r, g, "cycle_142")),
        ("enable", lambda l, r, g: enable_cleared(l, r, g, "third_count", low_cycles=100)),
    ]
    for name, error_ps in (("tt", 104), ("tt", -104), ("ss", 125), ("ss", -125), ("ss", 136), ("ss", -136),
                           ("ss", 166), ("ss", -166)):
        for outward in (False, True):
            steps.append(("fallback", lambda l, r, g, c=name, e=error_ps, o=outward: fallback_handoff(l, r, g, c, e, o)))
    for name in ("tt", "ss", "ff"):
        for drift_ps in (2.9, -2.9):
            steps.append(("window", lambda l, r, g, c=name, d=drift_ps: window_handoff_drift(l, r, g, c, d)))
    for name in ("tt", "ss", "ff"):
        steps.append(("edge", lambda l, r, g, c=name: helper_on_edge(l, r, g, c)))
    steps.append(("edge", lambda l, r, g: helper_on_edge(l, r, g, "tt", window_seen=False)))
    for name, step in steps:
        if only and name not in only.split(","):
            continue
        await step(loop, record, generator)
    with open(os.environ["CRISSA_RESULT"], "w") as file:
        json.dump(record.rows, file, indent=1)

"""Self-checking cases of the logic against the plant"""

import json
import os
import random
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from closed_loop import BAND, MANUAL_BAND, TARGET_HZ, Loop, cold_start
from model.parameters import Parameters
from model.plant import Options

CASES = Path(os.environ.get("CRISSA_CASES", Path(__file__).resolve().parents[2] / "tests" / "cases" / "logic"))
SEED = 20261222
LOCK_LIMIT = 2500
FAIL_LIMIT = 6000


def corner(name):
    return Parameters.load(CASES / f"parameters_{name}.json")


class Record:
    def __init__(self):
        self.rows = []

    def add(self, name, passed, detail):
        self.rows.append(dict(name=name, passed=bool(passed), detail=detail))
        print(f"{name}: {'pass' if passed else 'miss'} ({detail})", flush=True)


def rules(loop):
    """Problems that every case checks: both pumps on together, or a lock away from the target."""
    problems = []
    if loop.overlap:
        problems.append(f"helper and sampling pump on together in {loop.overlap} cycles")
    if loop.false_lock:
        problems.append(f"lock flagged away from {TARGET_HZ / 1e9:g} GHz for {loop.false_lock} cycles past the loss window")
    return problems


async def locks_cleanly(loop, params, options):
    """Cold start that must lock on the first search, on a band that reaches the target."""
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
    lock_us = (loop.lock_rises[-1] - loop.started) / 1e6 if loop.lock_rises else float("nan")
    return not problems, band, lock_us, problems


async def fails_cleanly(loop, limit=FAIL_LIMIT):
    """Wait for calibration failure; it must come with no lock and the loop left on the helper."""
    failed = await loop.until(loop.failed, limit)
    await loop.cycles_pass(8)
    status = await loop.status()
    problems = rules(loop)
    if not failed or not status["failed"]:
        problems.append(f"calibration failure not reported in {limit} cycles")
    if loop.lock_rises:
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
        await loop.write(MANUAL_BAND, 0x80 | written)
        dropped = await loop.until(lambda: not loop.locked() and int(loop.dut.helper_en.value), 4)
        relocked = await loop.until(loop.locked, LOCK_LIMIT)
        readback = await loop.read(BAND)
        if not dropped:
            problems.append("lock held or helper off after the write")
        if not relocked:
            problems.append("no lock on the written band")
        if readback != written or int(loop.dut.band.value) != written:
            problems.append(f"band reads {readback}, pins {int(loop.dut.band.value)}, written {written}")
    problems += rules(loop)
    record.add("band_write_in_lock", not problems, "; ".join(problems) or "helper and handoff repeated, locked on the written band")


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


@cocotb.test()
async def logic_cases(dut):
    """Every case in turn; the outcome of each goes to CRISSA_RESULT."""
    record = Record()
    generator = random.Random(SEED)
    loop = Loop(dut)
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
        ("sweep", band_sweep),
    ]
    for name, step in steps:
        if only and name not in only.split(","):
            continue
        await step(loop, record, generator)
    with open(os.environ["CRISSA_RESULT"], "w") as file:
        json.dump(record.rows, file, indent=1)

"""Closed loop of the RTL and the plant under cocotb"""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.parameters import HARMONIC, REF_HZ, Parameters
from model.plant import COMPARATOR_PS, REF_PERIOD_PS, Options, lock_time
from plants import WindowPlant

PINS = ("band", "vctrl_preset", "helper_en", "sspd_en", "pd")
TARGET_HZ = HARMONIC * REF_HZ
TRUE_LOCK = 1e-3
LOSS_WINDOW = 16
CONTROL, MANUAL_BAND, HELPER_TIMEOUT, STATUS, BAND = range(5)
SEARCH_IDLE, SEARCH_SETTLING, SEARCH_COUNTING = range(3)


def now_ps():
    return round(get_sim_time("ps"))


class Loop:
    """The RTL's pins tied to a plant, one reference cycle at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.clock = None
        self.task = None
        self.plant = None
        self.handoffs = []

    def start_clock(self):
        self.clock = Clock(self.dut.ref_clk, REF_PERIOD_PS, unit="ps")
        self.clock.start(start_high=False)

    def stop_clock(self):
        self.clock.stop()
        self.clock = None
        self.dut.ref_clk.value = 0

    async def restart(self, params, options=None, plant=WindowPlant):
        """Reset the logic and start a fresh plant, made by plant(params, options, time_ps)."""
        dut = self.dut
        if self.task:
            self.task.cancel()
            self.task = None
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.active.value = 0
        dut.phase_ok.value = 0
        dut.div4_run.value = 0
        if self.clock is None:
            self.start_clock()
        await Timer(10, "ns")
        self.plant = plant(params, options or Options(), now_ps())
        self.overlap = 0
        self.false_lock = 0
        self.off_target = 0
        self.lock_rises = []
        self.lock_falls = []
        self.was_locked = 0
        self.helper_starts = 0
        self.was_helper = 0
        self.cycles = 0
        self.locked_cycles = 0
        self.window_counts = []
        self.trials = []
        self.stray_trials = 0
        self.locked_off_cycles = 0
        self.failed_cycles = 0
        self.div4_dither_ps = None
        self.handoffs = []
        self.helper_runs = []
        self.failed_helper_cycles = self.failed_time = None
        self.helper_cycles = 0
        self.started = now_ps()
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        dut = self.dut
        plant = self.plant
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            time = now_ps()
            pins = {name: int(getattr(dut, name).value) for name in PINS}
            locked = int(dut.locked.value)
            self.cycles += 1
            self.locked_cycles += locked

            # Check the pins against the rules every cycle
            if pins["helper_en"] and pins["sspd_en"]:
                self.overlap += 1
            # A lock away from the target may last only as long as the loss-of-lock window
            if locked and abs(plant.frequency(plant.vctrl) / TARGET_HZ - 1) > TRUE_LOCK:
                self.locked_off_cycles += 1
                self.off_target += 1
                if self.off_target > LOSS_WINDOW:
                    self.false_lock += 1
            else:
                self.off_target = 0
            if locked and not self.was_locked:
                self.lock_rises.append(time)
            if self.was_locked and not locked:
                self.lock_falls.append(time)
            if pins["helper_en"] and not self.was_helper:
                self.helper_starts += 1
                self.helper_cycles = 0
            handoff = pins["sspd_en"] and self.was_helper
            # The run counts on through the handoff's edge, so only a window handoff leaves it full
            control = dut.dut.control
            path = "window" if int(control.window_run.value) == int(control.WINDOW_CYCLES.value) else "quiet"
            if self.was_helper and not pins["helper_en"]:
                ended = "handoff" if handoff else "search" if int(dut.dut.searching.value) else "off"
                self.helper_runs.append((self.helper_cycles, ended, time))
            self.helper_cycles += pins["helper_en"]
            self.was_locked, self.was_helper = locked, pins["helper_en"]
            if int(dut.dut.count_valid.value):
                self.window_counts.append(int(dut.dut.count.value))
            failed = int(dut.dut.cal_failed.value)
            if failed and not self.failed_cycles:
                self.failed_helper_cycles = self.helper_cycles - pins["helper_en"]
                self.failed_time = time
            self.failed_cycles += failed

            # A band trial may run only while the sequencer searches, and count on the band at the pins
            trial = int(dut.dut.search.state.value)
            if trial != SEARCH_IDLE and (not int(dut.dut.searching.value) or trial == SEARCH_COUNTING
                                         and pins["band"] != int(dut.dut.search_band.value)):
                self.stray_trials += 1
            if int(dut.dut.window_start.value):
                self.trials.append((time, pins["band"]))
            shift = self.div4_shift(time)

            # Run the plant over the next reference period
            plant.advance(time)
            plant.edge(pins)
            if handoff:
                self.record_handoff(path)
            counted = plant.advance(time + REF_PERIOD_PS)
            pulses = [list(pulse) for pulse in plant.active]

            await Timer(COMPARATOR_PS, "ps")
            dut.phase_ok.value = int(plant.ok)
            if counted > 0:
                dut.div4_half_ps.value = 2 * REF_PERIOD_PS / counted + shift / (counted / 2)
                dut.div4_run.value = 1
            else:
                dut.div4_run.value = 0

            # Raise active over the pump's pulses
            for start, end in pulses:
                start = max(start, now_ps() + 1)
                end = min(max(end, start + 1), time + REF_PERIOD_PS - 1)
                if end <= start:
                    continue
                await Timer(start - now_ps(), "ps")
                dut.active.value = 1
                await Timer(end - start, "ps")
                dut.active.value = 0

    def record_handoff(self, path):
        """Keep the path, the helper's cycles and the plant's phase error and drift at a handoff."""
        plant = self.plant
        frequency = plant.frequency(plant.vctrl)
        self.handoffs.append(dict(path=path, helper_cycles=self.helper_cycles, error_ps=plant.errors[-1][1] * 1e12,
                                  drift_ps=(REF_PERIOD_PS * 1e-12 - HARMONIC / frequency) * 1e12,
                                  time_ps=plant.time))

    def dither_div4(self, spread_ps, seed):
        """Hold the nearest rising edge of div4_clk on the reference edge, moved each cycle by a
        uniform random offset within spread_ps, as a divider whose delay lands on that edge."""
        self.div4_dither_ps = spread_ps
        self.div4_random = random.Random(seed)

    def div4_shift(self, time):
        """Delay to spread over the next reference period's div4_clk half periods."""
        if self.div4_dither_ps is None:
            return 0.0
        # Take the rising edge nearest this reference edge, before or after it
        position = float(self.dut.div4_last_rise.value) - time
        if position < -REF_PERIOD_PS / 8:
            position += REF_PERIOD_PS / 4
        target = self.div4_random.uniform(-self.div4_dither_ps, self.div4_dither_ps)
        return target - position

    # Register bus

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0

    async def write_watching_lock(self, address, data):
        """Write as write() does, and return the lock flag before and just after the edge that
        takes the write, with the time of that edge."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        before = self.locked()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        after = self.locked()
        taken = now_ps()
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0
        return before, after, taken

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await FallingEdge(dut.ref_clk)
        return int(dut.reg_rdata.value)

    async def status(self):
        word = await self.read(STATUS)
        return dict(locked=word & 1, calibrated=word >> 1 & 1, failed=word >> 2 & 1,
                    lost_lock=word >> 3 & 1, lost_reference=word >> 4 & 1)

    # Waiting

    async def cycles_pass(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Wait until condition() holds at a falling edge, for at most limit cycles. Returns whether it held."""
        for _ in range(limit):
            await FallingEdge(self.dut.ref_clk)
            if condition():
                return True
        return False

    def locked(self):
        return int(self.dut.locked.value) == 1

    def failed(self):
        return int(self.dut.dut.cal_failed.value) == 1

    def retries(self):
        return int(self.dut.dut.control.retries.value)

    def band_frequency(self, band):
        """Frequency of a band of the plant at the present vctrl."""
        plant = self.plant
        saved = plant.pins["band"], plant.pins["pd"]
        plant.pins["band"], plant.pins["pd"] = band, 0
        frequency = plant.frequency(plant.vctrl)
        plant.pins["band"], plant.pins["pd"] = saved
        return frequency

    def reaches(self, band):
        """Whether a band of the plant reaches the target inside the table's vctrl range."""
        plant = self.plant
        saved = plant.pins["band"], plant.pins["pd"]
        plant.pins["band"], plant.pins["pd"] = band, 0
        low, high = plant.frequency(plant.v_low), plant.frequency(plant.v_high)
        plant.pins["band"], plant.pins["pd"] = saved
        return low <= TARGET_HZ <= high


async def cold_start(dut, params, options, settle_cycles=100, limit=3000, loop=None):
    """Start from reset, wait for lock and a settled phase error, and return the figures."""
    loop = loop or Loop(dut)
    await loop.restart(params, options)
    start = loop.started
    figures = dict(corner=params.corner)
    if not await loop.until(loop.locked, limit):
        figures.update(lock_us=None, reason=f"no lock in {limit} cycles",
                       failed=int(loop.failed()), band=int(dut.band.value))
        return loop, figures
    await loop.cycles_pass(settle_cycles)
    errors = [(t * 1e-12, e) for t, e in loop.plant.errors if t >= start]
    flag = loop.lock_rises[-1] * 1e-12
    figures.update(
        lock_us=(lock_time(errors, flag) - start * 1e-12) * 1e6,
        flag_us=(flag - start * 1e-12) * 1e6,
        band=int(dut.band.value),
        vctrl_v=loop.plant.vctrl,
        frequency_ghz=loop.plant.frequency(loop.plant.vctrl) / 1e9,
        static_error_ps=sum(e for _, e in errors[-32:]) / 32 * 1e12,
        retries=loop.retries(),
        helper_starts=loop.helper_starts,
        overlap_cycles=loop.overlap,
        false_lock_cycles=loop.false_lock,
    )
    return loop, figures


@cocotb.test()
async def cold_start_test(dut):
    """Cold start with the parameters named in CRISSA_PARAMETERS, figures to CRISSA_RESULT."""
    params = Parameters.load(os.environ["CRISSA_PARAMETERS"])
    _, figures = await cold_start(dut, params, Options(ring_phase=0.37, seed=7))
    print(f"cold start at {params.corner}: " + ", ".join(f"{key} {value}" for key, value in figures.items()),
          flush=True)
    with open(os.environ["CRISSA_RESULT"], "w") as file:
        json.dump(figures, file, indent=1)

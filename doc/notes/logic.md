# Logic

These notes cover the control logic in `rtl/`, its bench, its reset test and the plant in `model/plant.py`. The design itself is described in the logic's user guide (Control logic).

## Lock logic not found from a folder with capitals

A clean clone under a folder whose path held capitals (`/tmp/ciA`) stopped the loop bench's alignment run at tt and ss, because ngspice lowers the case of the d_cosim model line, quoted strings included, and the compiled logic's absolute path then named no file. The loop bench now passes `relative_to` to `crissa.cosim.lock_logic`, which names the compiled logic relative to the deck's folder (`logic/crissa_lock`). `tests/test_logic_cosim.py` runs the logic from a folder with capitals.

## Sticky reference-lost bit would not elaborate

The first register block set the reference-lost bit asynchronously from the watchdog, with a second asynchronous load next to the reset. `yosys` with `read_slang` stopped with "multiple asynchronous loads unsupported". The bit is now set synchronously while the loop reset is still held after the reference returns, and nobody can read it earlier because the bus runs on ref_clk.

## Reset at time zero raised no edge in Icarus

The first d_cosim wrapper declared its reset as `logic rst_n = 1'b0`. Icarus gives a declaration's initial value no edge, so the asynchronous resets never acted, the divided-clock counter stayed unknown and the logic never locked. The wrapper now holds rst_n high at time zero, then pulses it low for 1 ps.

## Lock logic answered 1 ns late in ngspice

In the first small deck sspd_en rose 1.03 ns after the third reference edge. d_cosim defaults its output delay to 1 ns, like the XSPICE bridges. `crissa.cosim.lock_logic` now sets 10 ps on the bridges and on d_cosim, and the deck's test checks that sspd_en rises within 0.2 ns of that edge.

## Slip case counted the detection time as a false lock

The first run of `cycle_slip_after_lock` was a miss because the lock flag stayed high for 6 cycles while the slip ran the ring 0.8% fast. The logic needs 4 bad cycles before it can drop lock, so the bench now calls a lock false only when it stays high for more than the 16-cycle loss window while the ring is away from 4.0 GHz.

## Plant used several processor cores

The first sweep took more processor time than wall time, because NumPy's linear algebra started threads. `crissa.cosim.run_cocotb` runs the simulator with one BLAS and OpenMP thread. The plant also keeps the filter state as two floats and steps it by the filter's exact hold over whole picoseconds, which took a reference cycle from 1.4 ms to 0.08 ms.

## Lock flagged on a slow drift

phase_ok is one bit a cycle, so a phase that drifts by d ps a cycle through a window W ps wide gives W/d good cycles in a row, and nothing in them tells it from a lock. The window count cannot see it either, because the count moves by one only after the ring has slipped a whole div4_clk period (1 ns) against the reference, which a drift of 1 ps a cycle takes 1000 cycles to do. With the window set in volts, a weak detector widens W. At 5 mV/ps the typical window (-95.2 to +123.6 mV) spans -19.9 to +26.6 ps, 46.5 ps, and the old 32-cycle run flagged any drift slower than 1.45 ps a cycle. A drift only shows itself when it leaves the window.

The lock logic now guards against a drift in two ways.

| Rule | Effect |
|---|---|
| Lock needs 64 consecutive good cycles (was 32), twice the count window | A drift faster than W/64 leaves the window before the flag rises: 0.73 ps a cycle for the 46.5 ps window, 0.33 ps a cycle for the typical window held in time (-9.2 to +12.0 ps) |
| A lock lost within 1024 cycles of the handoff counts as a failed capture | The search runs again, as after the capture timeout, and the third failed capture sets calibration failed. Only a lock that is still held 1024 cycles after the handoff clears the repeat count. A drift slower than W/64 is flagged, but it leaves the window inside that time and ends in a failed calibration, not in a loop that locks and falls back to the helper without end. A drift whose lock outlasts 1024 cycles (below about 0.05 ps a cycle in the 46.5 ps window) is taken as a lock |

A run longer than 64 cycles was not chosen, because every 32 cycles add 128 ns to every lock, the cold start at ss has little margin left (below), and the whole transistor loop runs only 85 cycles after the closing edge (120 when these runs were made), in which the flag must rise. Tying lock to the count over several windows was not chosen, because the count cannot see a drift below 1 ns over its span. The remaining gap is a drift slower than W/64, which is still flagged for up to W/d - 64 cycles before it leaves the window. Only a window that holds in time closes it, and the bench keeps that case as a listed miss (below).

The lock now comes one count window later. In the d_cosim deck of `tests/test_logic_cosim.py`, with phase_ok held high, the flag rises 65 reference cycles (260 ns) after sspd_en. The cold start, run by `model.plant.cold_start` outside signoff on the parameters that the last model bench runs saved in `build/work/model-CORNER`, moved as below. The model bench, run on a copy of commit fec59ef with the present RTL (`signoff sim signoff/crissa.toml model --corner C`, runs `build/work/logic/model-C-copy`), gave the same three figures, and the cold start row is met at each corner. At ss it is met with only 60 ns to spare.

| Corner | Before (model bench) | With the 64-cycle run |
|---|---|---|
| tt | 1.964 µs | 2.092 µs |
| ss | 2.812 µs | 2.940 µs |
| ff | 1.708 µs | 1.836 µs |

The whole transistor loop flagged lock 65 cycles after the loop closed, at the end of the second count window. With the 64-cycle run the loop bench at tt, on a copy of commit fec59ef with the present RTL (`signoff sim signoff/crissa.toml loop --corner tt`, run `build/work/logic/loop-tt-copy`), gave logic_lock_cycles = 75 and logic_locked = 1, so the flag rose and held inside the 120-cycle run of that time (settling 9 cycles, static error 6.71 ps, every row of the bench met). The loop bench was not run at ss and ff.

## Drift cases

The case plant (`benches/logic/plants.py`, `DriftPlant`) takes the typical parameters with the detector's slope at 5 mV/ps, and its sampling pump gives no charge. At every handoff it sets vctrl so that the phase error grows by a set drift each reference cycle, and puts the error 1 ps outside the window on the side that the drift enters from. Every flag in these runs is false. Each run gives two rows: `_ends_unlocked` passes when calibration failure is reported with the lock low and the loop on the helper, and `_never_flagged` passes when the flag never rose.

| Run | Window | Cycles inside | Commit fec59ef | Present RTL |
|---|---|---|---|---|
| slow_drift_1.0ps_rising, _falling | in volts, 46.5 ps | 46 | both rows missed, flagged 22 times | both pass |
| slow_drift_0.4ps_rising, _falling | in volts, 46.5 ps | 116 | both rows missed, flagged 17 to 18 times | ends unlocked, flagged 3 times for 56 cycles each (listed miss) |
| slow_drift_0.4ps_rising_window_in_time, _falling_window_in_time | edges scaled with the slope, 21.2 ps | 53 | both rows missed, flagged 21 to 22 times | both pass |

On commit fec59ef the logic flagged lock in every pass through the window, lost it when the phase left, handed over again and never reported a failed calibration, as in the transistor loops under mismatch. The rows `slow_drift_0.4ps_rising_never_flagged` and `_falling_never_flagged` are listed misses (`LISTED_MISSES` in `benches/logic/cases.py`). The bench prints them but does not count them in `failures`. They should pass once the window holds in time.

## Band kept by the search

Every case that must lock now also checks the band that the search keeps (`band_kept` in the cases, `plants.kept_bands`). The true window count of each band at the preset vctrl is f × 32 ns. The search's result is the slowest band that counts at least 128 (band 0 when none does), and of the result and its slower neighbour the band kept must count nearer 128. A count is read within one of its true value, so a band within one count of 128 may go either way, and two distances within 2 counts of each other allow either band.

Two slips passed the bench before (Planted faults, Band search keeps the farther band). Each now has its own case.

| Case | Set-up | Slip that it catches |
|---|---|---|
| div4_on_reference_edge | After lock at tt, the harness holds the nearest rising edge of div4_clk on the reference edge, moved each cycle by up to ±10 ps, as a divider whose delay lands there. The window counts then read 127 to 129. It passes when the lock holds for 1500 cycles with no loss, and it fails if the counts never reach 127 and 129. | A lock window of 127 to 128 |
| neighbour_nearer | The band table at 0.71 of typical, where the result (band 3) counts 133.5 and its neighbour 126.2, which never reads 128 | A search that always keeps its result band |

## First trial while vctrl settles

The search's first window opens 5 cycles after vctrl_preset rises, but the loop filter's preset from empty capacitors takes about 0.6 µs to come within 1 mV at ss (Loop filter, Preset). The case `preset_settling_ss` (`SettlingPlant`) starts vctrl at 0 V and pulls it to mid supply with a time constant fitted to the notes' figure of 14.1 mV left of 0.332 V after 0.3 µs, which gives 95 ns at ss. With the table at 1.75 of the ss parameters, band 16 counts 132.3 and band 17 127.9 once vctrl has settled. The first trial read band 16 slow, the search ended on band 15, and its neighbour check kept band 16.

This was a real fault. A wait for the preset before the first trial would cost up to 0.5 µs of the cold start, which the margin at ss does not allow. The search now walks on instead. When the neighbour also counts at least 128, an earlier trial must have read slow, so the neighbour becomes the result and the next slower band is counted and compared. In a correct search the neighbour was already a trial below 128, so the walk costs a trial only after a trial read slow, or when the neighbour sits within a count of 128. The case then keeps band 17. A first trial that reads fast, which can happen on a repeated search that starts from a vctrl above mid supply, is not corrected, and no case tries it.

## Slips tried on copies

Each slip was applied to a copy of the work tree taken with `git archive HEAD` and overlaid with the present `rtl/` and `benches/logic/`, outside the repository, and the whole bench was run there by `benches/logic/run.py`. None of them is a planted fault of the project. The logs and the diff of each slip are in `build/work/logic/slips-final/`. The clean bench gave `failures = 0` (`signoff sim signoff/crissa.toml logic --corner tt`, run `build/work/logic/final`).

| Slip | Change | failures | Missed cases |
|---|---|---|---|
| Lock window 127 to 128 | `count <= TARGET` in `in_range` | 1 | div4_on_reference_edge |
| Search keeps its result | The neighbour's distance compared with itself | 54 | neighbour_nearer, scale_0.675 and 52 sweep points |
| First trial while vctrl settles | The walk removed | 1 | preset_settling_ss |
| 32-cycle good run | `GOOD_CYCLES = 32` | 4 | slow_drift_1.0ps_rising and _falling, slow_drift_0.4ps_rising_window_in_time and _falling_window_in_time, each `_never_flagged` |
| No failed capture on an early loss | `early_loss` held low | 2 | slow_drift_0.4ps_rising_ends_unlocked and _falling_ends_unlocked |
| Band search keeps the farther band (the planted fault) | The two results swapped | 219 | handoff_residual_low_gain, neighbour_nearer, preset_settling_ss, scale_0.675 and 215 sweep points |

On commit fec59ef with the new bench (`build/work/logic/base-full.log`) the bench missed 11 rows: the ten drift rows above and preset_settling_ss. Every sweep point passed the band check there.

## Runs after the change

These runs are on the present RTL, with `signoff sim signoff/crissa.toml BENCH --corner tt -j 1`. The flow's figures come from the routed layout, the others from RTL simulation.

| Bench | Figures | Run |
|---|---|---|
| logic | failures = 0 over 30 case rows and 401 sweep points, two listed misses, 1.18 CPU minutes | `build/work/logic/final` |
| reset | unknown_outputs = 0 | `build/work/logic/reset-final` |
| flow | violations = 0, setup slack 0.0941 ns slow and 0.3457 ns fast, hold slack 0.043 ns slow and 0.021 ns fast, 5.85 CPU minutes | `build/work/logic/flow-final` |

Signoff's own check of the planted faults was not run. The model bench at tt, ss and ff and the loop bench at tt ran on a copy of commit fec59ef with the present RTL, outside the work tree, so that the analog blocks being changed in the work tree did not enter them.

## Window held in time in the logic parameters

The parameter files in `tests/cases/logic/` now carry the phase window held in time, put on each file's own sampled sine (tt -0.170 to 0.190 V, ss -0.190 to 0.150 V, ff -0.154 to 0.164 V). At tt that is -16.8 to 18.9 ps, and at 5 mV/ps the same volts span -40.8 to 50.5 ps. With these files the logic bench (`signoff sim signoff/crissa.toml logic --corner tt`, run `build/work/integ/logic2`) gave `failures = 0` in 1.07 CPU minutes, with six listed misses, every `_never_flagged` row of the slow drifts. The drifts stay inside the window for 89 to 228 cycles, longer than the 64-cycle good run, so the flag rises and then falls before calibration fails, and every `_ends_unlocked` row passes. A window narrower than a locked die's static error under mismatch would drop true locks, so the good run, not the window, is what a further fix must change.

## Enable cleared during the band search

Clearing the enable during the search and setting it again did not restart the search. The search was reset only by the loop reset and read its start only when idle, so its trials ran on through the power-down and the bias wait. The sequencer copies the search's band to the pins only while it searches, so those trials counted with the pins frozen on an older band. When the sequencer started a new search after the bias wait, the search was still busy and ignored the start, and its result was taken as the calibration. The sequencer also set calibration done on any done pulse from the search, whatever its own state.

The search now has a run input, high only while the sequencer is in its search state with the enable set and no band write on the bus. When run is low the search returns to idle and clears its state on the same edge where the sequencer leaves the search. Calibration done is set only by a done pulse that comes while the sequencer searches. Setting the enable again then starts from the bias wait with a new search from band 16, as the user guide describes.

The bench's cases `enable_cleared_*` clear the enable for 2 cycles (100 in one row) at the first trial's settling, in the middle of the third trial's count, in the middle of the neighbour's count and at cycle 142 of a cold start, with the typical table at 1.125, where band 14 counts 128.9 and band 15 124.5. Every case now also fails if a trial runs while the sequencer is not searching, or counts on a band other than the one on the pins. On the old RTL each of the five rows missed. The search ran off the pins for 18 to 126 cycles, and after the toggle at cycle 142 it kept band 15 (124.5 counts) where band 14 (128.9) was nearer, as in the fault first reported.

Removing the stale search had a side effect on a repeated search. The search used to hold its result on its band output until its next start, so the first cycle of a repeated search put the old result (band 31 in `no_band_fits`) on the band pins. The pins now go to band 16. That case then ran 6 cycles longer, which moved the start of the next case against the harness's free-running div4_clk, so `handoff_residual_low_gain` now locks at 2.50 µs where it locked at 2.48 µs.

## Band write with the bypass bit in lock

A band written with the override and bypass bits in lock (0xCF, band 15 while locked on band 14) sent the sequencer straight to sampling, and the lock detector cleared its flag only when sampling stopped. The flag stayed high for 16 cycles with the ring 3.8% off frequency, until 4 bad cycles dropped it. That loss came within 1024 cycles of the write, so it counted as a failed capture, and a manual band gets no repeat, so the status went straight to calibration failed (01110).

The lock detector now takes a restart input, driven by the band write decode on the bus. It clears the flag, the good run, the bad-cycle history and the last window count on the edge that takes the write, with or without the bypass bit, and sets no loss. The free-running count window is not restarted. The good run is 64 cycles, twice the window, so the last window count before any new lock always covers a window that began after the write. Restarting the window as well was tried first. In the d_cosim deck of `tests/test_logic_cosim.py`, whose write comes on the edge where the reset is released, that moved the flag from 65 to 66 cycles after sspd_en, at the test's limit, with no gain.

The sequencer keeps a bypass flag, set by a write with both bits and cleared by any other write, by the handoff, by clearing the enable and by the loop reset. While it is set, a loss of lock is never an early loss. The capture timeout still runs, 256 cycles after the write as after a handoff, but if the loop has not locked by then, the sequencer falls back to the helper and handoff on the written band, as after a loss, and counts no failed capture. A written band whose vctrl point is off therefore gets one helper run before it can fail. It fails only if that helper times out or the capture after its handoff fails.

| Case | Old RTL | Present RTL |
|---|---|---|
| bypass_write_near_band (0xCF at 1.125 of the typical table, band 15 runs 3.4% slow) | flag high on the write's edge and for 6 cycles with the ring off, calibration failed | flag low on the write's edge, never high off frequency, one helper run, locked on band 15 539 cycles after the write |
| bypass_write_same_band (the locked band written again with the bypass bit, then a slip) | flag never fell, so the slip 41 cycles after the write was an early loss and calibration failed | locked again 65 cycles after the write with no helper, the slip 105 cycles after it fell back to the helper once and locked again |
| band_write_in_lock (override only) | flag still high on the write's edge | flag low on the write's edge |

## Failed calibration read done and failed

A failed calibration set the failed bit but left the done bit from the last search or manual write, so the status read 00110. The done bit is now cleared when the failed bit is set. Every case that ends in a failed calibration (`no_band_fits`, `sampling_pump_stuck_off`, `vctrl_pinned_*`, `helper_up_dn_swapped`, `divider_miscounts_above_5ghz` and the six `_ends_unlocked` drift rows) now reads the status and fails unless it reads failed with done and locked clear. All 12 missed on the old RTL.

## Bands out of order

Two adjacent bands out of order (14 and 15 swapped) make the search keep band 14 at 124.4 counts and never try band 15 at 129.4. This is left as it is. The search compares its result only with the slower neighbour, and that is sound only while the oscillator's bands are in order at every corner, which the row band_order holds on transistors.

## Runs after the band-write and enable fixes

These runs are on the present RTL, with `signoff sim signoff/crissa.toml BENCH --corner tt -j 1`. The flow's figures come from the routed layout, the others from RTL simulation.

| Bench | Figures | Run |
|---|---|---|
| logic | failures = 0 over 37 case rows and 401 sweep points, six listed misses (the `_never_flagged` drift rows), 1.49 CPU minutes | `build/work/logic/bench` |
| reset | unknown_outputs = 0 | `build/work/logic/reset` |
| flow | violations = 0, setup slack 0.0947 ns slow and 0.3461 ns fast, hold slack 0.0501 ns slow and 0.0225 ns fast, 8.4 CPU minutes | `build/work/logic/flow` |

The reset test now also clears the enable in the band search, writes 0xCF and lets the reference stop while the loop samples on the bypassed band. Its count includes the bypass flag, and a test plants the flag left out of the reset and checks that the count rises.

The old RTL (commit 33601b8) with the new bench, on a copy outside the work tree (`benches/logic/run.py`, log `build/work/logic/old-rtl/bench.log`), gave failures = 20: the 12 failed-calibration rows, `band_write_in_lock`, both bypass rows and the five enable rows. Every sweep point passed there as here. The planted fault (Planted faults, Band search keeps the farther band) applied with a 14-line offset to a copy of the work tree gave failures = 224 (`signoff sim signoff/crissa.toml logic --corner tt -j 1`, cases in `build/work/logic/planted`), the 219 rows that it missed before and the five enable rows, which check the kept band too.

## Handoff on an edge of the dead zone

Whole-top acquisition runs on transistors, with the RTL in d_cosim, showed that the helper settles on an edge of its dead zone. The quiet-count handoff therefore landed the centre's offset plus the widest dead zone away from the sampler's stable point, +104 ps at tt and -87 ps at ff. At ss the dead zone is 132 to 136 ps, past the detector's ±125 ps wrap, so the sampling loop would start outside its fast pull-in region. At ff the helper left the ring 2.9 MHz fast, and the phase drifted 2.9 ps a cycle across the dead zone, from +101 to -96 ps in 66 cycles, so the handoff came a few cycles before a down pulse would have restarted the count. Those runs are not reproduced in this note. Once active reports every runt of the pump's switches, a helper that sits on an edge with a runt in most cycles (56 of 64 at tt) never completes the quiet count.

The sequencer now hands over when phase_ok has been high on 10 consecutive reference edges with active not seen on any of them. A run of 10 inside the window, at most 40 ps wide (ss), bounds the drift to 40/9 = 4.4 ps a cycle, or about 4.4 MHz, under the 4.69 MHz that `handoff_residual_low_gain` shows the sampling loop pulling in. A drift of 2.9 ps a cycle still gives 10 samples in the narrowest window (31.7 ps at ff). The quiet count stays as the fallback, but acts only from 128 cycles after the helper starts. The helper timeout and the retries are as before, so a helper that never shows a run in the window and never goes quiet times out and searches again.

The first version counted phase_ok alone. In its bench run (`build/work/handoff/first`, outside signoff), `divider_miscounts_above_5ghz` handed over with the ring near 8 GHz while the helper pump was busy, and the flag stood high for 358 cycles past the loss window. The run now also needs active low, because a ring on another harmonic keeps the helper pump busy. The same run missed 11 sweep points, each of which handed over on the window, 9 of them with the ring 99 to 124 ps from its stable point, and then missed its capture. The model's window in volts is open near the falling zero crossing, where the transistor window is empty. The bench and the model's cold start now run the plant through `WindowPlant`, which closes the window more than a quarter ring period from the stable point. Both changes were made before the next run (`build/work/handoff/second`), which gave `failures = 0`, so their separate effects were not measured.

## Cases of the handoff

The new cases and their plants are described in the logic's user guide (Logic bench). In the bench run below every one of them passed, except the two listed rows.

| Cases | Outcome |
|---|---|
| fallback_handoff, 16 rows at ±104 ps (tt) and ±125, ±136 and ±166 ps (ss), each with and without the outward drift | locked 71 to 94 cycles after the handoff, within 10 ps after 9 to 46 cycles, with one helper run |
| window_handoff at tt, ss and ff, 2.9 ps a cycle each way | handed over after exactly 10 samples inside, 13 cycles into the helper, at -12.7 to +13.7 ps, and locked 65 cycles later |
| helper_on_edge_tt, _ss, _tt_window_never_seen | three helper runs of 513 cycles each (the entry edge and the 512-cycle timeout), runts in every one of their last 64 cycles, then calibration failed with no handoff |
| helper_on_edge_ff | the helper came to rest inside the dead zone with no runt, handed over on the quiet count after 401 cycles and locked at 2.92 µs |
| helper_on_edge_tt_locks_in_3us, _ss_locks_in_3us | listed misses, never locked |

This leaves a fault open. The plant's helper reaches its dead-zone edge from outside and stops on it, with each pulse a little wider than the dead zone until the last one. It seldom crosses the window slowly on the way. In the final run only 7 of the 401 sweep points handed over on the window. With a runt for every PFD pulse within 20 ps of the dead zone, a scratch run of the same 401 sweep points (`build/work/handoff/trace/sweep-new`, outside the bench) locked 12 of them within 3 µs and 38 within 2500 cycles. The other 363 had not locked after 2500 cycles and had used both repeats. The old RTL was not run with runts, but its quiet count restarts on the same runts. The handoff must therefore still be made to work for a helper at rest on its edge, for example by an active that reports only switch pulses that move charge, or by a dead zone inside the wrap in the ring's phase. The plant's runt model is a guess fitted to the transistor report of runts in most cycles and has not been compared with the pump.

## Runs of the handoff change

These ran on the work tree of this change, which also held another engineer's uncommitted changes to `model/plant.py` and `model/parameters.py` (the helper's centre offset), and the plant's handoff phases moved between the runs as those changed. The flow's figures come from the routed layout, the others from RTL simulation against the plant.

| Run | Figures | Folder |
|---|---|---|
| `signoff sim signoff/crissa.toml logic --corner tt -j 1` | failures = 0 over 66 case rows and 401 sweep points, eight listed misses, 1.86 CPU minutes | `build/work/handoff/logic` |
| `signoff sim signoff/crissa.toml reset --corner tt -j 1` | unknown_outputs = 0 | `build/work/handoff/reset` |
| `signoff sim signoff/crissa.toml flow --corner tt -j 1` | violations = 0, setup slack 0.055 ns slow and 0.3253 ns fast, hold slack 0.0487 ns slow and 0.0205 ns fast, 8.32 CPU minutes | `build/work/handoff/flow` |
| The planted fault (Planted faults, Band search keeps the farther band) on a copy of the work tree, `benches/logic/run.py` | failures = 225 | `build/work/handoff/planted` |

The worst setup slack at the slow corner, 0.055 ns against 0.0947 ns in the last flow run above, is on a path of the div4_clk counter (`counter.binary[1]` to `counter.gray[8]`), which this change does not touch.

`model.plant.cold_start` ran on the parameters of the model bench runs (`build/work/lead/model-C-bw`) and on those in `tests/cases/logic/`, once with this RTL and once with the RTL before it on a copy of the same work tree (`build/work/handoff/cold` and `cold-oldrtl`). Only the start on the model bench's ff parameters moved, by 72 ns (18 cycles).

| Parameters | Before | With the window handoff |
|---|---|---|
| model bench, tt | 2.040 µs | 2.040 µs |
| model bench, ss | 2.092 µs | 2.092 µs |
| model bench, ff | 1.740 µs | 1.812 µs |
| logic bench, tt | 2.112 µs | 2.112 µs |
| logic bench, ss | 2.284 µs | 2.284 µs |
| logic bench, ff | 2.380 µs | 2.380 µs |

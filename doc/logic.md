# Control logic

The control logic starts Crissa from reset, finds the oscillator band, hands the loop from the helper to the sampling detector, watches the lock and holds the registers. It is synthesisable SystemVerilog in `rtl/`, clocked by ref_clk at 250 MHz. The reset is asserted asynchronously and released synchronously to ref_clk. The top module is `crissa_ctrl`.

| Module | Contents |
|---|---|
| crissa_ctrl | Pins, reset synchronisers for the power-on reset and the loop reset |
| sequencer | Start-up states, helper and handoff on the phase window or the quiet count, retries, timeouts, the catcher for active |
| band_search | Successive approximation over band[4:0] and the neighbour check, cleared whenever the sequencer leaves the search |
| freq_count | Gray counter of div4_clk in its own domain, two-flip-flop synchroniser, 32-cycle window |
| lock_detect | Lock and loss of lock from phase_ok and the window count, reference watchdog on div4_clk |
| regs | Register bus and status |

## Pins

| Pin | Direction | Description |
|---|---|---|
| ref_clk | input | 250 MHz reference from the reference buffer (ref_clk_logic) |
| rst_n | input | Active-low reset, asserted asynchronously |
| div4_clk | input | Ring divided by 4 (1 GHz in lock), counted in its own domain |
| active | input | High while the dead-zone pump passes a pulse, caught by a flip-flop |
| phase_ok | input | Window comparator on the held sample, valid for the whole reference cycle, read by the handoff and the lock detector |
| reg_addr[3:0], reg_wdata[7:0], reg_write | input | Register bus, synchronous to ref_clk |
| reg_rdata[7:0] | output | Read data, registered, one cycle after the address |
| band[4:0] | output | Ring band, band 0 the fastest (reset 16) |
| vctrl_preset | output | High holds vctrl at vdd/2 during the band search |
| helper_en | output | Enables the helper PFD and dead-zone pump |
| sspd_en | output | Enables the sampling pump |
| pd | output | High powers the analog blocks down (the inverse of the enable bit) |
| locked | output | Lock flag, the same as status bit 0 |

Every output is reset. helper_en and sspd_en are never high together.

## Registers

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | Control | [0] enable | 1 | read, write |
| 1 | Manual band | [4:0] band, [6] bypass the helper, [7] override | 16 | read, write |
| 2 | Helper timeout | [7:0] limit in units of 16 reference cycles | 32 (2.05 µs) | read, write |
| 3 | Status | [0] locked, [1] calibration done, [2] calibration failed, [3] loss of lock (sticky), [4] reference lost (sticky) | 0 | read, write 1 to clear bits 3 and 4 |
| 4 | Band | [4:0] current band | 16 | read |

A write to the manual band register acts at once, also in lock. Every band write clears the lock flag on the ref_clk edge that takes it and starts the lock count again. The good run, the history of bad cycles and the last window count are cleared, and because the good run is twice the count window, the count that a new lock needs is always taken after the write. A write with the override bit clear starts a new band search. With the override bit set the band is taken as written and the helper and handoff start again. With the bypass bit set as well, the logic goes straight to the sampling loop with the helper off. This is how a preset band and vctrl are started, for example in the transistor loop.

Sampling started by a bypass write is judged by the normal lock rules, but it had no handoff, so nothing in it counts as a failed capture. If it has not locked 256 cycles after the write (the capture timeout), or if its lock is lost, the logic falls back to the helper and handoff on the written band, as after any loss of lock. A manual band then fails only if that helper times out or the capture after its handoff fails.

A failed calibration reads calibration failed alone, because status bit 1 is cleared when bit 2 is set.

## Operating sequence

With the enable bit set (its reset value), the sequencer waits 25 reference cycles for the bias. It then raises vctrl_preset and searches the band. Each step sets a band, waits 4 cycles and counts div4_clk over 32 reference cycles, where 128 counts is the target. The search keeps a bit while the count is at least 128, so after five steps it holds the slowest band that still runs at or above the target. It then counts the next slower band and keeps the one whose count is nearer 128. When no trial reaches 128, band 0 is counted before the neighbour check. If the neighbour also counts at least 128, an earlier trial read slow, as the first one can while vctrl still settles after the preset. The search then takes the neighbour as its result and counts the next slower band, at the cost of one trial for each such step. The result is compared only with its slower neighbour, because the bands are in order at every corner on transistors (the row band_order), so the faster neighbour always counts farther from 128.

The helper then pulls vctrl, and the handoff watches phase_ok, which the sampling detector gives in every cycle while the helper runs. When phase_ok has been high on 10 consecutive reference edges, with active not seen on any of them, helper_en falls and sspd_en rises on the same edge. Ten samples inside a window at most 40 ps wide bound the drift to 4.4 ps a cycle, which is a frequency error of about 4.4 MHz, so the sampling loop starts inside its window with no more error than the quiet count used to leave. The run needs the helper pump idle because the window opens at every harmonic of the reference, and a ring on the 15th or 17th harmonic keeps the pump busy.

The helper settles on an edge of its dead zone, which can lie outside the window, so the quiet count stays as a fallback. After 128 cycles in the helper, the handoff also takes place on any edge that ends 64 consecutive cycles in which active was never seen. A helper that never shows a run in the window and never goes quiet times out, and the search runs again as below. Note that a helper timeout of 7 units (112 cycles) or less leaves only the window handoff.

Lock is flagged after 64 consecutive cycles with phase_ok high, provided the last window count was 128 ± 1. The run is this long so that a phase drifting slowly through the window leaves it before lock is flagged. Lock is lost on 4 bad phase_ok cycles among the last 16 or on a window count outside 128 ± 1. The sticky loss-of-lock bit is then set, the sampling pump is turned off and the helper and handoff repeat.

If the helper does not hand over within the helper timeout, or the sampling loop does not lock within 256 cycles of the handoff, the search runs again. A lock that is lost within 1024 cycles of the handoff counts the same way, because a drift too slow for the 64-cycle run is flagged and then leaves the window. After two repeats the calibration-failed bit is set, the calibration-done bit is cleared and the loop is left on the helper with the lock flag low. A manual band does not repeat the search and fails at its first timeout. A lock that is still held 1024 cycles after the handoff clears the repeat count.

| Step | Reference cycles | At 250 MHz |
|---|---|---|
| Bias wait | 25 | 100 ns |
| One band trial (counting window) | 38 (32) | 152 ns (128 ns) |
| Band search | 5 to 7 trials, and one more for each trial that read slow | 0.76 µs or more |
| Run inside the phase window before the handoff | 10 | 40 ns |
| Wait in the helper before the quiet-count handoff | 128 | 512 ns |
| Quiet cycles before the fallback handoff | 64 | 256 ns |
| Good cycles before lock | 64 | 256 ns |
| Capture timeout after the handoff or a bypass write | 256 | 1.024 µs |
| Lock that clears the repeat count, and before which a loss is a failed capture | 1024 after the handoff | 4.096 µs |
| Loss of lock | 4 bad of the last 16 | |
| Reference watchdog | 64 div4_clk cycles | 64 ns in lock |

The watchdog counts div4_clk cycles since the last reference edge. After 64 of them it clears the lock, turns both pumps off and holds the loop state in reset. When the reference returns, the reset is released on the second reference edge, the sticky reference-lost bit is set, and the helper and handoff repeat on the band already found. Clearing the enable bit raises pd, turns every pump off, clears the calibration, and stops and clears the band search on the same edge. Setting it again starts from the bias wait, with a new search from band 16.

Note that sspd_en cannot rise before the third ref_clk edge after reset, because the reset is released through two flip-flops and the bus write is taken on the next edge.

## Logic bench

The bench `logic` closes the logic's loops around the plant in `model/plant.py`, a cycle-accurate behavioural PLL built on the model's sampling loop. It runs in Icarus under cocotb and is run by `signoff sim signoff/crissa.toml logic --corner tt` (`no_corners`, because the cases carry their own corner parameters). It prints each case as it runs, with the path, helper cycles, phase error and drift of every handoff, then `failures = N`, the number of missed cases and missed sweep points.

Every case runs the plant through `WindowPlant` in `benches/logic/plants.py`, which closes the phase window where the ring is more than a quarter period from its stable point. The model's window in volts also opens near the falling zero crossing, half a ring period from lock, where the transistor window is empty. The handoff reads phase_ok while the helper runs, so the window of the model would let it hand over near that unstable point, which the transistor detector cannot do.

The plant's parameters for tt, ss and ff are typed in `tests/cases/logic/` with the bench run that gave each figure. The band table is not a measured table. It is a 1/(c0 + band) curve through the oscillator bench's lowest and highest frequency at the corner, with the fine span of the band nearest 4 GHz. The helper current is the smaller of the up and down currents from the helper testbench, and the divider limit is the highest frequency that the divider testbench tries (10 GHz).

| Case | Passes when |
|---|---|
| cold_start_tt, _ss, _ff | the corner's parameters lock within 3 µs with no repeat |
| band_sweep, 401 scales from 0.65 to 1.65 of the band table in 0.25% steps | each scale locks on the first search, on a band that reaches 4.0 GHz inside the vctrl table, at a random ring phase, with the helper's dead zone and current stepped through their corner extremes |
| scale_0.675, scale_1.02 | as for the sweep |
| no_band_fits (table at twice the typical) | calibration failed, the loop left on the helper, lock never flagged |
| handoff_residual_low_gain | at ss with Kvco at 0.75 and the sampling pump at 0.8 of the parameters, a 150 ps dead zone and a 4.69 MHz frequency error put in at the handoff, the loop locks with one handoff |
| sampling_pump_stuck_off | calibration failed, never locked |
| cycle_slip_after_lock | one cycle pushed in over 8 reference cycles clears the lock, sets the sticky bit, and the loop locks again |
| vctrl_pinned_low, vctrl_pinned_high | calibration failed, never locked |
| reference_stopped_2us | lock and sampling pump off 500 ns into the stop, the sticky bit set, the helper run again and the loop locked again on the same band after a restart at a random phase |
| band_write_in_lock | the lock flag falls on the edge that takes the write, the helper restarts and the loop locks on the written band |
| bypass_write_near_band | at 1.125 of the typical table, locked on band 14, band 15 is written with the override and bypass bits (0xCF), which runs the ring 3.4% slow. The flag falls on the write's edge, never stands high while the ring is more than 0.1% off, does not rise again within 64 cycles, the status never reads failed, and the loop locks on band 15 |
| bypass_write_same_band | the locked band is written again with the bypass bit. The flag falls on the write's edge and rises again after a whole good run with no helper. A slip of one cycle within 1024 cycles of the write then sets the sticky bit, falls back to the helper once and locks again, and the status never reads failed |
| enable_cleared_first_settling, _third_count, _neighbour_count, _cycle_142, _third_count_100_cycles | at 1.125 of the typical table (band 14 counts 128.9, band 15 124.5), the enable is cleared at that point of the cold start's search (the first trial's settling, the middle of the third trial's or the neighbour's count, cycle 142) for 2 cycles, or 100 in the last row, and set again. The next search starts at least 25 cycles later, its first trial is band 16, and the loop locks with no repeat on band 14 |
| helper_up_dn_swapped | calibration failed, never locked |
| divider_miscounts_above_5ghz | with the table at 1.15, where the second trial runs above 5 GHz, calibration failed, never locked |
| slow_drift_1.0ps, _0.4ps, _0.4ps_window_in_time, each rising and falling | with the detector's slope at 5 mV/ps and a pump that gives no charge, the phase drifts through the window at the given rate after every handoff; `_ends_unlocked` passes when calibration failure is reported with the flag low, `_never_flagged` when the flag never rose. The window is set in volts, or scaled with the slope in the `_window_in_time` runs |
| div4_on_reference_edge | after lock, div4_clk's rising edge is held on the reference edge within ±10 ps, so the window counts read 127 to 129, and the lock holds for 1500 cycles |
| neighbour_nearer | with the table at 0.71, the neighbour of the search's result counts nearer 128, and the search keeps it |
| preset_settling_ss | at ss the preset pulls vctrl up from 0 V with a 95 ns time constant while the first trial counts, and the search still keeps the nearer band |
| fallback_handoff_tt_+104ps, _-104ps, fallback_handoff_ss_±125ps, ±136ps, ±166ps, each also `_outward` | the helper never sees the window (`HandoffPlant`), hands over on the quiet count after the 128-cycle wait, and the ring is put at that error from the stable point (wrapped), with no frequency error or, in the `_outward` rows, with the drift of 2 × error / 64 ps a cycle away from the helper's centre. The loop must flag lock within the 256-cycle capture timeout with one helper run |
| window_handoff_tt, _ss, _ff, each 2.9ps_rising and 2.9ps_falling | from the helper's first cycle the phase drifts through the window at 2.9 ps a cycle with the helper pump idle (`WindowDriftPlant`), entering 3 cycles outside. The handoff must come on the window path after exactly 10 samples in a row inside, and the loop must flag lock within the capture timeout with one helper run |
| helper_on_edge_tt, _ss, _ff | every PFD pulse within 20 ps short of the dead zone raises active for a runt of 4 to 10 ps that carries no charge (`RuntPlant`). Every helper run must hand over on the window, or on a quiet count with no runt in its last 64 cycles, or time out after exactly 512 cycles with runts in at least half of its last 64. Three timeouts must end in calibration failed with no handoff, and a handoff must lead to lock within the capture timeout |
| helper_on_edge_tt_window_never_seen | as above with phase_ok held low while the helper runs, which must end in three timeouts and calibration failed |
| helper_on_edge_tt, _ss, _ff, each `_locks_in_3us` | the same starts judged as cold starts, which must lock within 3 µs |

Every case that must lock also fails if the search kept a band other than the nearer of its result and the slower neighbour, judged on each band's true count at the preset vctrl and allowing for one count of error in each reading. Every case that must end in a failed calibration reads the status, and fails unless calibration failed is set with calibration done and locked clear. Every case also fails if helper_en and sspd_en are ever high together, if the lock flag stays high for more than 16 cycles while the ring is more than 0.1% from 4.0 GHz, or if a band trial runs while the sequencer is not searching or counts on a band other than the one on the band pins. Above its limit the plant's divider passes a random 30 to 70% of the ring's cycles, so its counts are erratic.

The bench does not cover gate-level timing, metastability of the synchronisers, leakage on vctrl, or the helper pump's charge curve beyond a constant current past the dead zone. A divider that halved the count cleanly at a frequency that some band reaches (8 GHz) could not be told apart from a good lock by counting, and no case tries it.

A case that misses on the present design can be listed in `LISTED_MISSES` in `benches/logic/cases.py` with its reason. The bench prints it as a listed miss and leaves it out of `failures`. Eight rows are listed, every `_never_flagged` row of the slow drifts, and `helper_on_edge_tt_locks_in_3us` and `_ss_locks_in_3us`. In those two the plant's helper reaches an edge of its dead zone from outside and stays on it, so a runt comes in every cycle, the quiet count never completes and no run in the window is seen. Each helper run times out and the third sets calibration failed, which is the designed outcome but not a lock. The logic parameters now carry the phase window held in time, which at tt spans -16.8 to 18.9 ps so that it holds a locked die's static error under mismatch. A drift of 0.4 ps a cycle stays inside it for 89 cycles, and inside the same window set in volts at 5 mV/ps (91 ps) a drift of 0.4 or 1.0 ps a cycle stays for 91 to 228 cycles. Each is longer than the 64-cycle good run, so the flag rises and then falls before calibration fails. The `_ends_unlocked` rows of the same drifts pass.

The last measured run (`signoff sim signoff/crissa.toml logic --corner tt -j 1`, run `build/work/handoff/logic`) is quoted in the logic notes.

## Reset test

The bench `reset` runs `benches/reset/reset_tb.sv` in Icarus and prints `unknown_outputs = N`, the number of output bits that are x or z at its checks. The count also takes in the sequencer's bypass flag, which reaches no output until the loop samples. It checks in and after reset with no clocks and the analog inputs unknown, and with both clocks running. It then clears the enable in the band search and sets it again, writes band 15 with the bypass bit, and checks after each. It checks again after the reference stops with the loop sampling on that band, and in and after a reset while the reference is stopped. Two tests plant sspd_en and the bypass flag left out of the reset in copies of the RTL and check that the count rises.

## Cold start for the model

`model.plant.cold_start(params, folder)` runs the RTL against the plant, with the window closed near the falling crossing as in the bench, and one corner's parameters and returns `lock_us`, the later of the last rise of the lock flag and the time after which the plant's sampled phase error stays within 10 ps of its mean over the last 32 cycles. It also returns the band, vctrl, the ring frequency, the static error and the counts of repeats, helper starts, overlapping pump cycles and false lock cycles. It raises when the loop does not lock in 3000 cycles. One call takes about 4 s, most of it starting Icarus.

## Lock logic in the transistor loop

`crissa.cosim.lock_logic(folder, band, vdd, nodes)` compiles `crissa_lock` (the top of `benches/logic/lock_top.sv`) for ngspice's d_cosim and returns the netlist lines: input bridges on ref_clk, div4_clk and phase_ok, the d_cosim instance, and output bridges for sspd_en, helper_en and locked. The wrapper resets the logic at the start of the run and writes the band with its override and bypass bits, so the sampling pump is on and the helper off from the third reference edge. With phase_ok high from the start, the lock flag rises 65 cycles after sspd_en. Without a lock 256 cycles after the write the logic would fall back to the helper, which no run of the transistor loop reaches. The bridges and d_cosim use 10 ps delays. `tests/test_logic_cosim.py` runs it in a small deck with sources standing in for phase_ok and div4_clk.

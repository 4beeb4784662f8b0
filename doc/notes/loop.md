# Loop bench design notes

The loop bench runs the whole transistor loop for 85 reference cycles after the closing edge, from a
preset band and vctrl with a 40 ps phase error, with the lock logic running in Icarus inside the deck. It also
measures the blocks that the phase-domain model needs at the same corner and runs the model's
sampling loop from the same start. The figures in these notes come from
`signoff sim signoff/crissa.toml loop --corner CORNER` on the schematic, and from scratch decks
cut from those runs.

## How a run goes

| Step | Runs | What it gives |
|---|---|---|
| Preset band | ring with its loads at mid vctrl, 6 cycles, about 4 runs | the band nearest 4.0 GHz |
| Preset vctrl | the same ring, 12 cycles, 2 or 3 runs | vctrl within 1 mV of 4.0 GHz, Kvco from the two runs nearest it, the ring's swing |
| Detector and pump | `crissa.pump.charge_curve` and `zero_charge_phase` with vctrl held by a source at the preset vctrl, and the ring's swing | pump curve, slope at the hold capacitors, pulse delay and width, zero-charge phase |
| Loop filter | AC sweep of the filter's vctrl node, 100 kHz to 10 GHz | R1, C1 and C2, fitted |
| Alignment | the whole deck for 5 reference cycles (the logic closed the loop at edge 2 at tt) | the reference edge at which the logic closes the loop, and the reference delay that puts ring phase 1 40 ps after it |
| Loop | the whole deck for the closing edge plus 85 cycles (`CRISSA_LOOP_CYCLES` outside CI) | every loop figure |
| Model | `model.sampling.step_response` from the first measured error, 40 cycles | model_error_pct |

Every ring run steps and converges exactly as the loop deck does (4 ps, `abstol=1e-10 vntol=1e-5`),
because the ring's frequency moves with both. The bench notes give the error of this setting
against 2 ps steps and default tolerances.

## Run length

The loop run lasts 85 reference cycles after the closing edge, which is what it must show: the
settling (4 to 5 cycles from 40 ps in CI, 21 cycles from 60 ps at ff), the two 10-cycle blocks of
the static error after it, the 40 cycles that `crissa.measure.locked` holds, and the logic's lock
flag after its 64-cycle count. The flag rose 68 to 69 cycles after the closing edge in CI, so 85
cycles hold it for 16 more, one whole span of the logic's bad-phase history. A flag that rises
after the last cycle leaves `logic_flag_agrees` at 0, and a phase error that has not settled gives
no `settle_cycles` and `locked = 0`, so both still fail. The bench ran 120 cycles before and took
27.8 to 30.1 processor minutes a corner in CI (30.7 minutes of wall time at ff), past the 30
minutes a corner after which the specification replaces the whole transistor loop by two shorter
runs.

Runs outside CI keep 120 cycles, because a mismatch seed or a start error of 80 ps can settle too
late for 85. `make mismatch-loop` and `make agreement` set `CRISSA_LOOP_CYCLES=120`. The bench
takes a whole number from 85 to 1000 there, fails on anything else, and prints the count as
`loop_cycles`.

### Run at ff with 85 cycles

You can repeat this run with `signoff sim signoff/crissa.toml loop --corner ff -j 1 --out
build/work/loop/ff`. It ran on the working tree of 25 December 2026 (commit 6e96bd7 with the cut
and the pump curve's extension below), on the schematic, and met every row of the bench. It was
not run at tt or ss.

| Figure | Value |
|---|---|
| locked, logic_locked, logic_flag_agrees | 1, 1, 1 |
| logic_lock_cycles, logic_flag_cycles | 69.0, 16 |
| settle_cycles | 5 |
| static_error_ps (final_error_ps) | 1.596 (-1.596) |
| static_error_sck_ps, sck_delay_ps | 7.205, 5.597 |
| model_error_pct | 4.56 |
| first_correction_ps, model_first_correction_ps | 5.839, 6.040 |
| power_mw | 6.626 |
| out_swing_mv | 567.2 |
| sampler_slope_mv_per_ps | 15.86 |
| preset band, vctrl, Kvco | 24, 0.3633 V, 1.449 GHz/V |
| zero_charge_ps, model_detector_lag_ps, model_ring_offset_mhz | -2.476, 0.259, -0.533 |
| model_transfer_low_mv, model_transfer_high_mv | -378.55, 379.13 |
| pump_curve_low_mv, pump_curve_high_mv, pump_curve_extrapolated | -379.40, 379.32, 2 |
| bench_minutes, bench_cpu_minutes | 35.89, 37.51 |

The loop run (closing edge 2 plus 85 cycles) took 24.7 minutes for 88,971 time points, and the
preset search, pump curve, zero-charge runs, walk and alignment took about 13 minutes together.
The same steps with 120 cycles would have taken about 48 minutes at this pace against CI's 27.8 to
30.1, so the machine ran about 1.6 times slower than in CI's run. The cut is therefore stated by
count: the loop run has 87 cycles in place of 122, 29% fewer time points. At the pace of the bench
notes' profile (21.4 minutes for the 120-cycle run at tt) that is about 6 processor minutes less a
corner.

### The sign-off run with 85 cycles

A clean clone of commit 1fc6dd5, run with `.ci/run` alone on the machine, gave the figures below (schematic,
build/signoff/crissa/spec/loop/C in that clone). Every row of the bench was met at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_cycles | 4 | 4 | 5 |
| static_error_ps | 0.831 | 3.764 | 1.596 |
| logic_lock_cycles | 68.0 | 68.0 | 69.0 |
| logic_flag_agrees | 1 | 1 | 1 |
| model_error_pct | 4.53 | 2.30 | 4.56 |
| power_mw | 5.599 | 4.991 | 6.626 |
| bench_cpu_minutes | 46.15 | 47.38 | 47.31 |

These minutes are not inside the specification's 30 minutes a corner. The sign-off kept all eight
cores busy for most of its hour, and every bench ran slower than in the run of commit 6e96bd7, where
about four cores were busy: the model bench took 25.3 to 28.9 processor minutes against 12.9 to 14.4,
and the loop bench's 87-cycle run at tt alone took 30.4 minutes of wall time (09:27 to 09:58), where
the 122-cycle run took 21.4 in the profile. The preset search, pump curve, zero-charge runs, phase
walk and alignment run took 16 minutes at tt before the loop run began, the walk alone 7.5. The
cut by count stands, but a loop bench inside 30 processor minutes a corner is not shown on this
machine's present pace, and the pending list holds it (`loop-minutes`).

With the bias's fifth attempt and the ring's stage devices split into instances (the loop deck at 705
transistors, ring 166), the sign-off run of `.ci/run` on a clean clone of commit f2aea48 gave the
figures below. That run shared the machine with margin runs at low priority for most of its spec
phase, at a load of 11 to 19 on the eight cores.

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_cycles | 4 | 4 | 5 |
| static_error_ps | 0.710 | 3.636 | 1.514 |
| logic_lock_cycles | 68.0 | 68.0 | 70.0 |
| model_error_pct | 5.50 | 2.13 | 4.73 |
| power_mw | 5.491 | 4.930 | 6.525 |
| bench_cpu_minutes | 45.79 | 45.69 | 48.01 |
| bench_minutes (wall) | 62.77 | 62.91 | 60.22 |

A second clean clone, of commit ac40936 with nothing beside it, gave the same loop figures in 49.38,
48.35 and 51.97 processor minutes at tt, ss and ff. In that run the model bench took 31.24 minutes of
wall time at ff and the mismatch bench 36.82, past the 30 minutes that a run got by default before
their time-outs were raised to 60 and 45 minutes.

The loop deck holds 657 transistors, counted from the run's cells and the top (`analog/crissa.sp`)
with each subcircuit's devices once for every instance.

| Block | Transistors |
|---|---|
| Detector (sspd, with the phase window's 68) | 228 |
| Ring | 118 |
| Bias | 106 |
| Dead-zone pump | 73 |
| Divider | 58 |
| PFD | 40 |
| Reference buffer | 16 |
| Loop filter | 8 |
| Output buffer | 8 |
| Divider enable in the top | 2 |
| Total | 657 |

## Lock logic in the loop

The lock logic runs through ngspice's d_cosim with Icarus (`crissa.cosim.lock_logic`). It reads
ref_clk_logic, div4_clk and phase_ok through bridges with thresholds at mid-supply, and drives
sspd_en, helper_en and its lock flag (node logic_locked). After its reset it writes the preset
band over the register bus with the override and bypass bits set, so the sequencer goes straight
to the sampling loop with the helper off. It raises sspd_en just after reference edge 2, in time
for that edge's pump pulse, so the loop closes at edge 2 and the phase error is counted from there.
The band pins, vctrl_preset and pd stay held by sources, and the logic's power is not in
power_mw.

| Figure | Meaning |
|---|---|
| logic_flag_agrees | 1 when the lock flag agrees with the bench's own verdict (below), else 0 |
| logic_flag_cycles | reference cycles of the run in which the flag was high |
| logic_locked | 1 when the lock flag rises and stays high to the end of the run |
| logic_lock_cycles | reference cycles from the closing edge to the flag's last rise |
| logic_close_edge | reference edge at which sspd_en first opens a pump pulse |
| logic_helper_on | 1 if helper_en was ever high |
| logic_sspd_dropped | 1 if sspd_en fell after the loop closed |

The row on the lock logic judges `logic_flag_agrees`, not the flag alone, because a window that widens when the detector's slope falls let the flag rise over a loop that drifted and never locked. The flag is read once a cycle, in the middle of each reference cycle of the run from the closing edge (`crissa.measure.flags_per_cycle`), and `crissa.measure.flag_agrees` compares it with the phase error of the same cycles. The two agree when the flag is high in the last cycle exactly when `locked` is 1, and the flag is never high before the cycle from which `settling` has the phase error settled. A run that never settles must never see the flag high. A record of flags that is missing, short or not at logic levels fails the bench.

## Model comparison

The model runs on the figures measured by the same bench at the same corner, with two terms taken
from the transistors before the loop closes: the ring's frequency over the last reference cycle of
the alignment run (pump still off), and the detector's zero-charge phase at the preset vctrl, which
sets the model's detector lag. `doc/notes/model.md` (Agreement with the transistor loop) gives the
attempts. The phase-domain model counts the error with the opposite sign, so it runs on the negated
error. model_error_pct is the largest difference of the two trajectories over the first 40 cycles,
as a percentage of 40 ps.

A failure while the model's figures are taken (the pump curve, the zero-charge phase, the filter
fit, the ring's frequency before the loop closes, the detector lag or the model's step response)
fails the row model_agreement alone. The bench logs the reason, still runs the loop, prints every
loop figure and `model_error_pct = nan`, and exits 0, so that signoff reports model_agreement as
having no value and keeps the loop's other rows. A failure of the loop's own runs or figures still
exits 1.

## Pump curve's ends

The model looks up the pump's charge on the pump curve at every held voltage of the detector's
transfer, and `model.parameters.check_reach` fails the model when the transfer holds a voltage past
either end of the curve. The curve's stepped levels run to ±0.56 V of differential input, past the
ring's peak, but the isolation buffer limits the held voltage there. A scratch run of the pump
fixture at ff with vctrl held at 0.39 V (build/work/loop/reach, schematic, working tree of 25
December 2026) held 379.3 mV at 0.56 V and 381.0 mV at 0.96 V, so a larger DC input would carry
the curve only 1.6 mV further. A ring's sine can hold a little more than any DC level. Under
mismatch seed 47 at ff the walk held -332.9 mV against the curve's end at -328.9 mV, and
model_agreement had no value.

The bench therefore extends the curve to the transfer that it measures itself
(`crissa.pump.reach_transfer`), after the walk and with no further run. An end that lies less than
5 mV past the transfer's extreme gets one extrapolated point 5 mV past that extreme, on the line
through the end's two outermost measured points. In the scratch run the charge stayed on that line
within 0.1 aC from 0.40 to 0.96 V of input, at 5.3 to 5.5 fC/V (`tests/cases/pump_curve_reach_ff.txt`
holds its levels). An extension of more than 20 mV past the measured end fails, and model_agreement
then has no value. `check_reach` is unchanged and still judges the extended curve.

The bench prints the measured ends (`pump_curve_low_mv`, `pump_curve_high_mv`) and the number of
extrapolated points (`pump_curve_extrapolated`). In the run at ff above the transfer held -378.55
to 379.13 mV against a measured curve of -379.40 to 379.32 mV, so both ends gained a point (-383.5
and 384.1 mV) that the model never reaches. Note that the model bench still uses its measured
curve alone. `make mismatch-loop SEEDS=47 CORNER=ff` has not been run since the change.

## Static error at the switch gate

The rows count the phase error from the mid-swing rise of ref_clk, the detector's clock input,
which also clocks the logic. The sampling switches take `sck` (node `xdut.xsspd.sck`), which is
ref_clk through two inverters inside the detector, so the error at the switch gate is smaller (more
negative) by sck's delay. The bench prints it beside the row's figure, measured with the same
`phase_errors` and `settling`, for reading only. These figures judge no row, so a failure to
measure them leaves them nan and does not fail the bench.

| Figure | Meaning |
|---|---|
| `static_error_ps`, `final_error_ps` | magnitude and signed mean of the last 10 cycles of the run, from ref_clk (row static_phase_error) |
| `static_error_sck_ps`, `final_error_sck_ps` | the same from sck's mid-swing rise |
| `sck_delay_ps` | mean delay of sck's rise after ref_clk's over the run's cycles (`crissa.measure.edge_delays`, which fails when the two clocks do not rise in pairs within 30 ps) |

## Results

These figures come from `signoff sim signoff/crissa.toml loop --corner CORNER` on the schematic at
commit ad9fd9b, with ngspice's stock build and the 120 cycles that the bench ran then. doc/lock.png is drawn from the same runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| logic_locked | 1 | 1 | 1 |
| logic_lock_cycles | 65 | 65 | 65 |
| settle_cycles | 9 | 10 | 12 |
| static_error_ps | 5.77 | 8.32 | 4.44 |
| model_error_pct | 6.55 | 13.59 | 3.63 |
| power_mw | 2.68 | 2.30 | 3.12 |
| out_swing_mv | 631 | 624 | 557 |
| sampler_slope_mv_per_ps | 15.0 | 13.1 | 14.8 |
| preset band, vctrl | 12, 0.3737 V | 5, 0.3730 V | 25, 0.3928 V |
| kvco_ghz_per_v | 1.82 | 2.05 | 1.38 |
| zero_charge_ps | -5.94 | -7.96 | -3.90 |
| model_ring_offset_mhz | -2.28 | -2.09 | -1.77 |
| bench CPU minutes | 17.7 | 18.0 | 18.0 |

With the phase window held in time, the bench was run at tt on the work tree of 23 December 2026 (`signoff sim signoff/crissa.toml loop --corner tt -j 1`, run build/work/phasewin/loop-tt, schematic, 23.8 processor minutes with the session's ngspice build). The work tree also held other changes in progress, among them a sampling clock two inverters after ref_clk and changes to the lock logic. Every row was met: locked 1, settling in 9 cycles, static error 0.57 ps, model_error_pct 10.37, power 2.69 mW, output swing 631 mV and sampler slope 14.55 mV/ps. The flag rose 72 cycles after the closing edge, was high in 48 cycles, and `logic_flag_agrees` was 1. The bench was not run at ss and ff on this tree.

With vctrl held by a source in the pump-curve and zero-charge runs, the bench was run at tt on the work tree after commit 33601b8 (`signoff sim signoff/crissa.toml loop --corner tt -j 1 --out build/work/pump/loop-tt`, schematic, 24.8 processor minutes). The check of the preset vctrl in the alignment and loop runs was added after this run, and on its saved waves vctrl sits 0.04 mV under the preset at the edges that the check reads.

| Figure | This run | Results table of the datasheet (commit 863b0de) |
|---|---|---|
| settle_cycles | 9 | 9 |
| static_error_ps (final_error_ps) | 0.57 (-0.57) | 6.75 |
| static_error_sck_ps (final_error_sck_ps) | 7.94 (-7.94) | |
| sck_delay_ps | 7.36 | |
| model_error_pct | 10.73 | 10.1 |
| power_mw | 2.688 | 2.685 |
| out_swing_mv | 630.6 | 630.6 |
| sampler_slope_mv_per_ps | 14.55 | 14.97 |
| locked, logic_flag_agrees | 1, 1 (flag from cycle 72, high in 48) | 1 |
| preset band, vctrl, Kvco | 12, 0.3757 V, 1.808 GHz/V | |
| zero_charge_ps, model_detector_lag_ps | -1.728, 0.977 | |

The static error and the slope differ from the datasheet's because the sampling clock moved to sck after commit 863b0de. The CI run on commit 401b728 gave the same 0.57 ps, and the run of 23 December above gave 0.57 ps, 14.55 mV/ps and 10.37%. The loop's own deck did not change, so only model_error_pct moved. To split that move out, the model was run on this run's transistor trajectory once with this run's pump figures and once with the pump-curve and zero-charge runs of commit 33601b8's fixture at the same preset (scratch script build/work/pump/scratch/attribute.py, outside the project). It gave 10.73% and 10.37%. With the filter the charges were up to 8 aC smaller (0.6% at the ends of the curve) and the detector lag 0.995 ps in place of 0.977 ps, so the source alone moves the figure by +0.36.

## The model's failure voided the loop's figures

Cause: at ff under mismatch seed 19 the pump curve's runs lost their vctrl (mismatch notes, Seed 19 at ff), and the model's detector lag then stopped the bench with "the pump curve must cross zero charge exactly once". The loop had locked, but the bench exited 1 and signoff voided every figure of the run.

Fix: the pump's fixture holds vctrl with a source and checks it, and any failure while the model's figures are taken now fails model_agreement alone (Model comparison above).

## The whole loop had no operating point

With every block on transistors, ngspice failed gmin stepping, source stepping and the transient
operating point, and no single block removed from the deck mended it. The loop deck now sets
`.options rshunt=1e9`, as the oscillator bench does. The shunts leak at most 0.7 nA, which is
negligible against the pumps and the loop filter.

## The reference buffer came up high at ss

The reference buffer has hysteresis, so its operating point is bistable. At ss it settled with
`ref_clk` high while the reference source sat low, so the first rising edge of the reference gave
no sampling edge and the alignment run failed. The deck now sets `.ic` on the buffer's latch node
(low), which is the state that a running reference leaves when it is low.

## The ring in the loop ran slower than in the oscillator bench

At the same band and vctrl the ring in the loop ran 0.29% slower than in the oscillator bench at
tt. The phase error first grew from 40 to 45 ps at tt, and at ss it grew by 6 ps a cycle and
slipped a whole oscillator cycle before the loop turned it, so settling took 66 cycles. The cause
was the 0.15 fF wire load that the top netlist puts on each ring phase and the oscillator bench
left out: a ring node carries only tens of femtofarads, so this small load moved the frequency by
0.27%. The oscillator bench now loads the six phase nets with the same wire capacitance, and the
preset vctrl comes from a ring that matches the one in the loop. Settling is now 5 cycles at tt
and 7 at ss and ff.

## The filter fit failed at ss

At ss (125 °C) the fit of R1, C1 and C2 missed the AC sweep by 9.4% at its lowest point, 10 kHz,
because the leakage of the preset switches showed there. From 100 kHz the misfit is under 1% and the
fit gives 11.94 kΩ, 12.01 pF and 0.300 pF against the netlist's 12 kΩ, 12 pF and 0.3 pF. The sweep
now starts at 100 kHz, well below the zero at about 1.3 MHz.

## The logic dropped lock at ss and ff

In the runs at ss and ff on the working tree after commit b99c293 the loop settled and the logic
raised its lock flag, then declared a loss of lock at the end of a 32-cycle count window, turned
sspd_en off and helper_en on, and the ring drifted away. A rerun at ff with the logic's signals
dumped from Icarus showed window counts of 127 and 135, where the recorded div4_clk had exactly 4
edges a reference cycle. The bridges into Icarus had two thresholds 20 mV apart, and a slow
div4_clk edge that spent a time step between them became 0 to x to 1, which Icarus takes as two
rising edges. The bridges now use one threshold at mid-supply, `tests/test_logic_cosim.py` runs
400 ps edges through them, and the logic holds lock at all three corners.

## The model and the transistors differed

At tt the model's first correction was 5.2 ps where the transistors made 2.4 ps, and its phase
error settled to -3.5 ps where the transistors settled to -8.2 ps, a largest difference of 25.5% of
the 40 ps step against the specification's 20%. The model lacked the ring's frequency offset in
the loop (about 2 MHz slow against the preset search) and the detector's own lag. Both are now
measured by the bench, and the figure is 3.6 to 13.6% (Results above).

## The first deck stopped at ff with 0.15 fF a local net

With the stages split into instances, the loop run at ff in the margins run at 0.15 fF a local net (make margins of commit ab695b8) stopped with "Timestep too small" at 2.149 ns under KLU and at 2.753 ns with the default solver, and the bench went on with half the step, which costs about twice the processor time. A copy of that deck stopped at 6 ns with `stop when` showed the same stop at 2.149 ns, and the same copy with the bias before its fifth attempt stopped at 1.249 ns, so the bias change is not the cause. With the wire load at 0.3 fF, as in sign-off, the same copy ran past 6 ns with the 4 ps step. Which node made the step collapse was not found.

## Acquisition from reset

`make -j7 acquire MODEL_RUNS=DIR` runs the whole transistor top with the whole control logic (`crissa_ctrl` in Icarus through d_cosim, wrapper `benches/logic/acquire_top.sv`) from its reset, outside CI, one ngspice thread a run. Each corner starts at vdd/2 on the band that the model's cold start chose in the model bench run `DIR/CORNER`, and on its faster neighbour (one code lower), and one run at tt writes no band, so the logic goes through the bias wait and the band search itself. A manual run lasts 360 reference cycles (1.44 µs) and the search run 750 (3.0 µs, the cold start's limit). The first runs of the window handoff lasted 250 and 500 cycles, and at tt and ss they ended before the lock flag rose, because the handoff came on the quiet count after the 128-cycle wait, at 763 and 911 ns (Runs of the window handoff, below). The deck starts from a ramped supply with `uic` and no operating point, because the operating point of the whole top needed gmin stepping with singular matrices in the dead-zone pump, the PFD and the detector. With the ramp no gmin stepping is needed (scratch run `build/work/acquire/try-tt`). `benches/acquire.py` writes `acquire.json` with the figures below, measured by `crissa.acquire` and `crissa.measure` (tests in `tests/test_acquire.py`). Phases are ring phase 1's crossing against the sampling switches' clock (`sck`), positive when the ring is late, so the stable point of a run is its final phase.

| Figure | Meaning |
|---|---|
| handoff_ns, handoff_phase_ps | the ref_clk edge at which sspd_en opens the first sampling pulse, and the phase there |
| gate_pulses_before_handoff | cycles among the last 64 before the handoff in which a helper switch gate crossed vdd/2 |
| pull_in_cycles, true_lock_ns | first cycle after the handoff from which the phase stays within 10 ps of its mean over the last 32 cycles |
| flag_ns | time from which the lock flag stays high to the end of the run |
| slips | steps of over half a ring period between cycles after the handoff |
| enables_overlap_ps, pumps_overlap_ps | time with helper_en, or a helper switch gate, and sspd_en both high |

### Runs on the design before the window handoff

These three runs used the circuits and RTL of commit fc7ea5c, started from an operating point (which needed gmin stepping), 300 cycles, bands 11, 3 and 24 from the model runs `build/work/lead/model-CORNER-bw` (runs `build/work/acquire/base-CORNER-bBAND`, schematic, about 75 processor minutes each). Every run locked with the flag true, with no slip and no overlap of the pumps or the enables.

| | tt, band 11 | ss, band 3 | ff, band 24 |
|---|---|---|---|
| Handoff | 335.0 ns | 563.1 ns | 443.0 ns |
| Phase at the handoff | -116.9 ps | +66.3 ps | +51.9 ps |
| Final phase (stable point) | -8.2 ps | -12.6 ps | -7.2 ps |
| Handoff from the stable point | -108.7 ps | +78.9 ps | +59.2 ps |
| Drift before the handoff | -3.1 ps a cycle | 0.0 ps a cycle | -0.55 ps a cycle |
| Gate pulses in the last 64 cycles | 0 | 64 | 1 |
| Pull-in | 13 cycles | 7 cycles | 22 cycles |
| True lock | 387 ns | 591 ns | 531 ns |
| Lock flag | 647 ns | 843 ns | 727 ns |

At tt the helper left the ring about 3 MHz off and the quiet count ran out while the phase crossed the dead zone, 109 ps from the stable point. At ss the helper sat on the edge of its dead zone with a gate pulse in every one of its last 64 cycles, none of which raised active, and handed over 79 ps from the stable point. The model bench's handoff run gives the same geometry (doc/notes/model.md, Handoff phase): the dead-zone edges lie +103 and -117 ps from the stable point at tt, +101 and +83 ps (-167 ps before wrapping) at ss, and +99 and -81 ps at ff.

### Runs of the window handoff

These runs used the circuits and RTL of commit 9e0f520 (handoff on a run of 10 cycles inside the phase window with the helper quiet, or on the quiet count after a 128-cycle wait), started with `uic` from the ramped supply, from the model bench runs `build/work/lead/model-CORNER` of the same commit (bands 11, 3 and 24 chosen at tt, ss and ff; schematic). The runs at ff lasted 250 cycles (`build/work/acquire/win/ff-*`) and the others 360 (`build/work/acquire/long/*`), one ngspice thread each.

| | tt, band 11 | tt, band 10 | ss, band 3 | ss, band 2 | ff, band 24 | ff, band 23 |
|---|---|---|---|---|---|---|
| Handoff | 763.0 ns | 767.0 ns | 911.1 ns | 907.1 ns | 539.0 ns | 587.0 ns |
| Handoff by | quiet count | quiet count | quiet count | quiet count | quiet count | quiet count |
| Phase at the handoff | +96.6 ps | +96.8 ps | +96.1 ps | +96.0 ps | +98.7 ps | +98.4 ps |
| Final phase (stable point) | -8.2 ps | -9.9 ps | -12.7 ps | -24.9 ps, still moving | -7.2 ps | -9.5 ps |
| Handoff from the stable point | +104.8 ps | +106.7 ps | +108.8 ps | about +121 ps | +105.9 ps | +107.9 ps |
| Cycles to the phase's first zero crossing | 9 | 8 | 9 | 10 | 12 | 8 |
| Gate pulses in the last 64 cycles | 61 | 57 | 56 | 51 | 51 | 41 |
| Pull-in | 16 cycles | 19 cycles | 10 cycles | 70 cycles | 30 cycles | 24 cycles |
| True lock | 827 ns | 843 ns | 951 ns | 1187 ns | 659 ns | 683 ns |
| Lock flag | 1059 ns | 1055 ns | 1207 ns | never (run to 1443 ns) | 915 ns | 943 ns |
| Final vctrl | 0.362 V | 0.283 V | 0.294 V | 0.185 V | 0.363 V | 0.301 V |
| gmin stepping | none | none | none | none | none | none |
| Processor minutes | 73.4 | 74.7 | 74.6 | 73.9 | 59.2 | 61.4 |

No run slipped a cycle, and in none were the pumps or the enables on together. The window handoff never acted: at every corner and from both starts the helper came to rest on the up edge of its dead zone, 96 to 99 ps late, where the model bench's handoff run puts it (`handoff_up_ps` +102.8, +100.7 and +99.2 ps), far outside the phase window (about -19 to +17 ps), so every handoff came on the quiet count after the 128-cycle wait. A switch gate still crossed vdd/2 in 41 to 61 of the 64 quiet cycles, unseen by active. From there the sampling loop crossed the stable point within 8 to 12 cycles at every corner and settled without a slip, so a handoff about 100 ps from the stable point lies inside the region from which the loop pulls in quickly, with about 20 ps to spare before the unstable point half a ring period away. The wait of 128 cycles makes the acquisition about 430 ns longer than on commit fc7ea5c (tt, band 11: handoff 763 against 335 ns, flag 1059 against 647 ns).

The run at ss on band 2, the faster neighbour, ended with vctrl at 0.185 V, under the 0.2 to 0.5 V window of the band table, in which band 2 does not reach 4.0 GHz at ss. There the phase settled 25 ps early and still moved 0.05 ps a cycle at the end of the run, outside the phase window (-17.2 to +22.7 ps at ss), so the flag stayed low, truthfully; the logic would have failed the manual band at its capture timeout. The sampling loop's pump near its lower compliance at 0.185 V is the likely cause of the larger static error; it was not simulated separately.

The first runs of 250 cycles at tt and ss (`build/work/acquire/win/tt-*` and `ss-*`) handed off at the same times and phases and ended 60 and 23 cycles after the handoff, before the flag. The first run at ss on band 3 with 360 cycles and the first search run with 500 cycles were killed by the machine's memory limit (each ngspice run kept every node, 3.7 GB after an hour), so the acquisition deck now keeps only its probes (`.save`), and the run at ss on band 3 was started again with it (33 MB in place of 3.7 GB). A search run of 750 cycles, started before that change, ran on with every node kept (`build/work/acquire/long/tt-search`, 160.6 processor minutes): the search ended at 1031 ns on band 11, the band that the model's search chose, the helper handed over on the quiet count at 1543 ns at +96.0 ps, 104.2 ps from the stable point of -8.2 ps, with 19 gate pulses in the last 64 cycles, the phase crossed zero 9 cycles later and pulled in within 16 cycles (true lock 1607 ns), and the flag rose at 1835 ns and held, with vctrl at 0.362 V, no slip, no overlap and no gmin stepping. The model's cold start at tt flags at 2.048 µs.

### A first attempt at landing the handoff near lock

The handoff must land near the stable point wherever the helper rests. Because the dead zone at tt is about one ring period wide (110 ps each way), both its edges can be moved near stable points of the sampling loop at once by shifting the helper's zero by half a ring period. The attempt counted ring phase 2 inverted in the divider (n2 on its positive input), which puts the edges at -22 and +8 ps at tt, -24 and -42 ps at ss and -26 and +44 ps at ff from the figures above, and handed over after a 128-cycle wait on the first cycle with active seen (a helper at an edge) or after 16 quiet cycles, each with the last two window counts in range. It ran together with the latch for active (doc/notes/dzpump.md). The model bench's handoff run of that top failed its operating point at tt through the latch, so the attempt was taken out before its transistor runs ended, and the submitted design keeps the window handoff with the quiet count after the wait (doc/logic.md). The acquisition runs of the attempt (`build/work/acquire/run1`, `make acquire` from the model runs `build/work/lead/model-CORNER-bw`, 250 cycles, schematic) are given below. The runs from the faster neighbour and through the band search were stopped unfinished to free the machine.

| | tt, band 11 | ss, band 3 | ff, band 24 |
|---|---|---|---|
| Handoff | 443.0 ns | 527.1 ns | 523.0 ns |
| Phase at the handoff | -8.1 ps | +11.3 ps | -26.1 ps |
| Final phase (stable point) | -8.1 ps | -11.4 ps | -7.2 ps |
| Handoff from the stable point | 0.0 ps | +22.7 ps | -18.9 ps |
| Drift before the handoff | -1.7 ps a cycle | -1.7 ps a cycle | 0.0 ps a cycle |
| Gate pulses in the last 64 cycles | 64 | 64 | 55 |
| Pull-in | 8 cycles | 31 cycles | 3 cycles |
| True lock | 475 ns | 651 ns | 535 ns |
| Lock flag | 703 ns | 871 ns | 791 ns |
| gmin stepping | none | none | none |
| Processor minutes | 58.6 | 57.4 | 63.8 |

Every run locked with the flag true, with no slip and no overlap of the pumps or the enables, and the handoff came 19 to 23 ps from the stable point against 59 to 109 ps before. At every corner the helper pumped in most of its last 64 cycles, so it handed over at an edge of its dead zone, as the attempt intends. The geometry therefore works on transistors. What blocks it is the operating point of the decks in CI with the latch (Dead-zone pump design notes), and the next step is to give the loop bench and the model bench's handoff run the same ramped start as these runs, or a latch without floating gate capacitors, and then to rerun the model, loop and logic benches and the whole of `make acquire`.

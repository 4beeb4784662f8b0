# Phase window design notes

The phase window (`analog/phasewin.sp`, instance `Xwin` of the sampling detector) raises phase_ok in every reference cycle whose held sample lies nearer its zero than a fixed share of a second sample of the same buffer, taken about a quarter of a ring period later. Both samples scale with the ring's swing and the isolation buffer's gain, so their ratio, and with it the window's edges, is a share of the 250 ps ring period and not a voltage. The window therefore keeps its width in time when the detector's slope falls, where a window set in volts widened from about ±7 ps to ±20 to ±50 ps and let a slow drift pass as lock.

## How it works

| Part | Devices | What it does |
|---|---|---|
| Common mode | 200 kΩ from each buffer output to `cm`, 4 fF | biases the quadrature taps at the buffer's own common mode |
| Quadrature taps | 1.3 fF from `bufp` and `bufn` to `ap` and `an`, 1 MΩ to `cm` | ac-coupled copies of the buffer outputs at about 0.57 of their swing, from the capacitor ratio |
| Quadrature delay | seven inverters from `clk_b` to `qclk` | opens the quadrature switches 63 ps after the ref_clk edge at tt |
| Quadrature samplers | 4-fin PMOS switches onto 0.3 fF (`qp`, `qn`) | hold the taps near the peak of the buffer's swing |
| Preamps | two degenerated 1-fin NMOS pairs on one pair of loads, each | the held pair against the quadrature pair, one preamp for each edge |
| Latches and hold | StrongARM latch on `late`, NAND latches | as before, phase_ok valid for the whole cycle |

Write the held sample as V_h = v(hp) - v(hn) and the quadrature sample as V_q = v(qp) - v(qn). The preamp above the window trips when V_h exceeds V_q plus a floor, and the preamp below it when V_h falls under -(V_q plus the floor). The taps already scale the swing by the window's ratio, so at the trip point both pairs of a preamp see about the same swing and their compression cancels. Each pair is a copy of the other (device, tails and degeneration), and the taps sit at the held sample's common mode (0.466 against 0.465 V at ss, 0.551 against 0.539 V at tt), which keeps that true over the corners.

For an unclipped sine the quadrature sample is the swing times cos(ωt), so an edge lies where tan(ωt) equals the ratio, about 30° or 20 ps from the zero. The buffer clips hard in normal operation (the held sample saturates near ±0.4 V at tt and ±0.3 V at ss), so the held sample rises faster near its zero than a sine of its peak would, and the edges sit at 15 to 22 ps. The ratio was chosen so that the edges lie where the held sample still rises at 6 mV/ps or more at every corner. With a larger ratio (0.65 and 0.72 were run) the late edge at ss moved onto the flat top of the clipped swing and was not reached within +37 ps.

The loads of each preamp differ slightly (13.8 and 14.2 kΩ above, 14.6 and 13.4 kΩ below). This gives a floor, together with the latch's own lean, so that the window stays bounded when there is no swing at all, for example with a held DC input or a stopped ring. With held DC inputs the floor was -12 to -18 mV and +35 to +54 mV (sspd_tb at the crossings of its slope rows with the tt and ss devices, runs build/work/phasewin/sspd_tb-tt and sspd_tb-ss). With a held DC input the quadrature taps see nothing, and phase_ok is high only within the floor.

The quadrature sample is negative near the falling zero crossing of the ring, half a ring period from the lock point, so the window is empty there. A window set in volts was open near both crossings.

## Interface

| Pin | Level or load |
|---|---|
| hp, hn | the held sample, two 1-fin gates a side, as before |
| bufp, bufn | 1.3 fF in series with the tap (about 0.9 fF) and 200 kΩ a side |
| clk_b | one 1-fin inverter |
| late | the two latch clocks, as before |
| phase_ok | CMOS, 2-fin inverter |

## The window in time

The edges were measured on the schematic by a scratch deck (`build/work/phasewin/scratch/sweep.py`, outside the project) that drives the detector fixture of `crissa.pump` with a ring-like sine (0.0875 V a side) 2 ps a reference cycle faster than the 16th harmonic. Ring phase 1's crossing then walks through the window from late to early, one phase error a cycle, and each cycle gives the phase error, the held sample and phase_ok. Each edge is midway between the last cycle outside and the first inside, so it is good to ±1 ps. The edges are given from the held sample's own zero, because that is where a locked loop holds it. The runs used 4 ps steps, as the loop bench does, with the detector netlist of the work tree of 23 December 2026 (whose sampling switches open two inverters after ref_clk).

| Case | Run | Quadrature delay | Held zero (phase error) | Early edge | Late edge |
|---|---|---|---|---|---|
| tt | model bench, build/work/phasewin/model-tt, run `window` | 63 ps (scratch/tt) | +0.52 ps | -18.9 ps | +16.9 ps |
| ss | scratch/ss | 88.2 ps | -0.52 ps | -17.4 ps | +22.5 ps |
| ff | scratch/ff | 46.1 ps | -0.29 ps | -16.4 ps | +15.3 ps |
| tt, seed 4 (slowest bias) | scratch/tt-seed4 | 64.1 ps | +2.16 ps | -12.2 ps | +15.7 ps |
| tt, seed 25 (fastest bias) | scratch/tt-seed25 | 60.1 ps | +0.17 ps | -15.6 ps | +28.3 ps |

Seeds 4 and 25 are the mismatch bench's seeds with the smallest and largest `ib_ring` at tt (73.0 and 90.5 µA against 79.5 µA nominal, run build/work/mismatch/new-tt). Their runs put every offset of the seed on the bias, the reference buffer, the detector and the window itself, drawn by `crissa.mismatch`. The bias of either seed hardly changes the quadrature delay or the swing, and the edges move mostly through the window's own offsets. In seed 4 the preamp above the window trips at +180 mV held where the nominal one trips at +270 mV, so the early edge comes in to -12.2 ps. In seed 25 the preamp below it trips at -348 mV, on the flat top of the swing, so the late edge goes out to +28.3 ps. The 1-fin pairs and the latches therefore give the window an offset of several picoseconds under a 15 mV sigma, which the nominal corners do not show. A run with the ring's swing cut to stand for a starved ring was planned and not run.

The quadrature delay is that of an inverter chain, so it spreads from 46 ps at ff to 88 ps at ss. A longer delay moves the quadrature sample past the peak for an early ring, and a shorter one moves it before the peak for a late ring, which is why the window leans late at ss and is narrowest at ff. The sum of the two edges varies less, from 31.7 ps (ff) to 39.9 ps (ss), and 35.8 ps at tt.

## Choice of width

A locked die holds its held sample where the pump delivers no charge, at the pump's own input offset. The parts of the static phase error that come before the sampler (the reference buffer, the isolation buffer's delay and the switch's sampling moment) move the held sample and the ring's crossing together and do not move the lock point within the window. The pump's own share is -1.4 ps systematic with a sigma of about 2 ps in the detector notes (Offset under mismatch), and with the slope lowered by a weak bias it can approach the static limit of 15 ps. The narrowest edge at the nominal corners is 15.3 ps (ff, late; 14.9 ps in the CI run on commit f2a5ea2), so a die locked within 14.9 ps of its held zero is inside the window at every corner, and at ff a die at the full 15 ps limit could sit on the late edge. The mismatch bench puts the lock point within 7.6 ps at every corner (mean plus three sigma), about half of that. A wider window was not taken, because its edges would move onto the flat top of the clipped swing at ss, where a few millivolts of latch offset move an edge by several picoseconds and the late edge was not reached at all. The widest edge, 22.5 ps at ss, keeps a drift slower than about 1.2 ps a reference cycle inside the window for 32 cycles, which the lock logic's own drift checks must catch.

Under mismatch the window's own offsets take the early edge of seed 4 to -12.2 ps, inside the 15 ps, so this part of the goal is not met. Repeated instances of the preamp pairs and the latch inputs would cut those offsets. The held pairs load the hold capacitors, so their repeats must be weighed against the sampler's tracking, and this was not done here.

## The window in the benches and the model

With the window held in time, the DC-stepped levels of `crissa.pump.charge_curve` find only the floor, so sspd_tb no longer runs that search or prints `window_low_mv`, `window_high_mv` and `window_ps`. The model bench measures the window itself (run `window`) with the walking sine above, over 39 cycles from 34 ps late to 42 ps early after three warm cycles that it passes over (Bench failure below), and prints `window_early_ps`, `window_late_ps` and `window_zero_ps`. It puts the two edges on the model's own sampled sine at the corner's slope, as `window_low_v` and `window_high_v`, so the model's phase_ok holds the same window in time at that corner. A copy of the parameters with another slope must scale those voltages with the slope to keep the window in time. The model's window is open near the falling crossing, where the transistor window is empty, which matters only for a phase far from lock. The walking sine took the model bench at tt from 9.48 to 12.86 processor minutes with the session's ngspice build (runs build/work/model-tt and build/work/phasewin/model-tt), less the fine DC levels that it replaces. CI runs the same ngspice, so this adds about 3.4 processor minutes a corner there. sspd_tb no longer runs the DC-stepped window search, which saves part of it. A walk of 3 ps a cycle would save a third of it at ±1.5 ps on each edge, and was not run.

The model bench at tt (`signoff sim signoff/crissa.toml model --corner tt`, run build/work/phasewin/model-tt, schematic, 12.9 processor minutes with the session's ngspice build) gave edges of -18.9 and +16.9 ps about a held zero at +0.5 ps, which the model holds as -242 and +269 mV at 14.77 mV/ps. Its rows were as before: 12.1 MHz, 67.2°, cold start lock at 2.06 µs, and the jitter estimate of 5.76 ps, which stays unmet.

## Benches rerun on the window

These come from the schematic with `signoff sim signoff/crissa.toml BENCH --corner C -j 1`, runs build/work/phasewin/BENCH-C, on the work tree of 23 December 2026, which also held other changes in progress. sspd_tb runs the crossings of its two slope rows at the corner's devices.

| Bench and corner | Figures |
|---|---|
| sspd_tb, tt devices | slope 14.50, 11.78 and 12.05 mV/ps (-40 °C with passives at 0.8, 125 °C with passives at 0.8, 125 °C at 0.665 V) |
| sspd_tb, ss devices | slope 12.89, 10.07 and 11.92 mV/ps in the same order, row sampler_slope_crossings met at 10.07 |
| sspd_tb, ff devices | slope 15.98, 13.39 and 11.98 mV/ps in the same order, row sampler_slope_fast_hot met at 11.98 |
| pdcp, tt | spur -56.5 dBc, slope 14.77 mV/ps, 4.4 processor minutes |
| pdcp, ss | spur -59.6 dBc |
| pdcp, ff | spur -58.2 dBc |
| model, tt | as above |
| loop, tt | every row met, `logic_flag_agrees` 1 (details in the loop bench notes) |

## Bench failure: a flagged first cycle

Cause: the first sign-off run of the whole project on the window (CI on commit f2a5ea2) stopped the model bench at ss with "the window flag is inside over more than one run of phase errors". The walk was measured from the first cycle after the operating point, and in that cycle phase_ok was high with the crossing 37 ps late, while the cycles at 35 to 23 ps were low and a later cycle at 37 ps is low too. The runs at tt and ff had that first cycle low, and the window had been run through the model bench at tt only.

Fix: the walk starts three cycles earlier and the bench passes over those cycles before it reads the 39 measured ones. The model bench at ss then ran to its end (`signoff sim signoff/crissa.toml model --corner ss -j 1`, run build/work/windowfix/model-ss, schematic, 11.8 processor minutes): edges -17.3 and +22.5 ps about a held zero at -0.4 ps, bandwidth 10.03 MHz, phase margin 67.2°, cold start lock at 2.38 µs, and every row as before except jitter, still unmet at 6.94 ps. The same CI run gave edges (schematic) of -18.9 and +16.9 ps at tt and -16.8 and +14.9 ps at ff, so the late edge at ff lies 0.1 ps inside the static limit of 15 ps.

## What was not run

The window was not run at the crossings, with the doubled wire load, with a starved ring, or under the mismatch bench's other seeds than 4 and 25.

# Bench run time notes

## The sign-off run timed out in CI

The first CI run stopped the osc and loop benches at every corner after their limits of 40 and 45 minutes. The same `.ci/run` had finished in 19 minutes in a session, with the loop bench taking 14 to 16 minutes a corner. A session's `ngspice` on this machine is a faster build of ngspice 45, and CI runs the stock build (the machine's wrapper selects it with `FARM_NGSPICE=0`). The stock build takes 3.5 to 4.3 times as long for the same decks and the same Newton iterations: 8.1 s against 2.4 s for a ring run at tt, and 73 s against 17 s for the first 10 ns of the loop deck. Judge a bench's run time with `FARM_NGSPICE=0`.

The benches were cut as follows.

| Bench | Change |
|---|---|
| osc | shorter ring runs and source stepping for the operating point, see the ring notes |
| loop | 3 ps steps in place of 2 ps, with the preset search stepping the ring at 3 ps too; the time-out is 90 minutes |
| helper_tb | one run at a time, 2 ps steps (1 ps on a failed run), two measured cycles in place of three |
| divider_tb | one run at a time, 100 steps an input cycle from 1 ps to 5 ps (half that on a failed run) |

After these changes a run of `.ci/run` in a fresh clone (commit 3a808a4, stock ngspice) took 50 minutes. The bench wall times were 45 to 50 minutes for loop, 17 to 25 for osc, 6 to 9 for helper_tb and 5 to 6 for divider_tb. The loop bench sets the total, because its 120 reference cycles at 3 ps steps take about 40 minutes with 350 FinFETs in the deck, a third of them in the sampling detector. By the sum of these times, a machine with two cores would need about two hours for the same job.

## The loop's settling changed with the time step

With steps of 4, 2 and 1 ps, and the ring as it was before its third drift attempt, the loop at tt made a first correction of 5.1, 8.4 and 9.0 ps, and it settled in 7, 5 and 4 cycles, while the static error moved by only 0.3 ps. The cause is the ring's own frequency, which falls by about 0.09% with 4 ps steps against 1 ps. The preset vctrl had been found with another step, so the loop started with a frequency error of up to 3.7 ps a reference cycle. With the pump off, the phase drifted by +3.3, +0.3 and -0.4 ps a cycle at 4, 2 and 1 ps, and once that drift is taken out the pump's correction is 8.4 to 8.7 ps at every step. The preset search now steps the ring exactly as the loop deck does. The loop deck stalled on a time step too small at ff with 4 ps steps and ran with 3.5 and 3 ps, so it uses 3 ps.

## The sampler slope depended on the fit width

With 3 ps steps a fit over ±3 ps held only two samples and the loop bench failed. Wider fits gave 10.4, 11.9 and 11.4 mV/ps at tt over ±4.5, ±6 and ±7.5 ps, because the sampling edge comes about 5 ps after the crossing in lock and the opening switch kicks the buffer outputs there. The bench then fitted the three samples around the crossing (±1.5 steps), which matched the 10.3 mV/ps of a ±3 ps fit at 2 ps steps. With 4 ps steps that fit failed in turn, as described below.

## The loop bench's CPU time

The loop bench took 23.2 CPU minutes at tt with the stock ngspice build on this machine (commit 3d1919b, `signoff sim signoff/crissa.toml loop --corner tt`), and 38 to 43 minutes a corner in CI. The preset search took 2.2 minutes of it in 12 ring runs, the alignment run a few seconds, and the 120 reference cycles the rest. In the loop deck nearly every time point sat at the 3 ps maximum step, with 3.7 Newton iterations a point and the time spent in device evaluation. The bench was cut in three ways.

| Change | Effect on a 20 ns piece of the loop deck at tt |
|---|---|
| `abstol=1e-10 vntol=1e-5` in place of ngspice's defaults, in the loop deck and in every ring run of the preset search | 11% fewer Newton iterations at 3 ps steps, 15% fewer at 4 ps |
| Maximum step of 4 ps in place of 3 ps (62 steps a ring cycle) | 25% fewer time points, 18% fewer iterations |
| Both | 17274 iterations in place of 24871, 36 s in place of 56 s |

The preset search now places the target on a straight line of period against band code through two short runs (bands 8 and 20, 6 ring cycles), steps to the pair of adjacent bands that straddles 4.0 GHz, and searches vctrl by the secant method from two long runs 10 mV apart. At tt this takes 4 short and 3 long runs (40 s) where the bisection took 12 long runs.

Looser tolerances and longer steps did not help further. `method=gear` took as many iterations as trapezoidal integration. `abstol=1e-9` or `vntol=1e-4` saved under 3% more. A 5 ps step saved another 11% of the time but leaves only 50 steps a ring cycle, and 4 ps had already stalled the old loop deck at ff with default tolerances, so it was not taken.

### Error of each change

Each setting ran the same snapshot of the cells at tt for 60 cycles (120 for the chosen one) with the new preset search, so the preset vctrl follows each setting's ring. The reference is 2 ps steps with default tolerances. The static error here is the mean of cycles 50 to 59, and the minutes of the 60-cycle runs are doubled. Two runs shared the machine at a time, so the minutes are wall times with a few percent of spread.

| Run | Step | Tolerances | Preset vctrl | First correction | Settling | Static error | Loop run, minutes for 120 cycles |
|---|---|---|---|---|---|---|---|
| reference | 2 ps | default | 0.3711 V | 5.96 ps | 6 cycles | 8.71 ps | 28 |
| step only | 4 ps | default | 0.3727 V | 5.82 ps | 6 cycles | 9.36 ps | 18 |
| tolerances only | 3 ps | loosened | 0.3718 V | 5.80 ps | 6 cycles | 8.67 ps | 19 |
| chosen | 4 ps | loosened | 0.3727 V | 5.82 ps | 6 cycles | 9.36 ps | 14.3 |

The loosened tolerances changed no figure by more than 0.05 ps. The 4 ps step moved the ring's frequency by 0.07% (1.6 mV of preset vctrl at 1.82 GHz/V), which the preset search takes up because its ring runs step as the loop deck does. It cut the pump's first correction by 0.14 ps (2.4%) and raised the static error by 0.65 ps. The higher static error errs on the side of the row's limit.

### The sampler slope read high at 4 ps steps

With 4 ps steps the three-sample fit at the sampling edge spans ±6 ps and reaches the kick of the opening switch, so it read 17.5 mV/ps where 2 ps steps read 14.9. The slope is now fitted at the crossing one ring period before each sampling edge, where the sampler tracks with the same load and nothing kicks. There the 2 ps and 4 ps runs agree to 0.3% (14.82 and 14.78 mV/ps).

### The bench with the lock logic

On one snapshot of the cells at tt, the bench took 16.3 CPU minutes with sspd_en and helper_en
held by sources and 19.6 with the lock logic in d_cosim driving them (stock build, one run each on
a shared machine). The logic run had the same number of time points a nanosecond and two more reference cycles
before the loop closes. Part of the 3 minutes may be the machine's load, and the split was not
measured further. At ss and ff the runs took about 19 and 18 minutes
of wall time before they failed.

## The benches' processor minutes over 200 in CI

Two clean-clone runs of `.ci/run` on commit 401b728 summed 196.84 and 220.65 processor minutes over the benches, and one on 42518db 214.80, with the same figures in every run. The same circuits had summed about 181 earlier on the same machine, so the machine's speed alone moves the sum by a tenth or more. The loop bench took a third of it (24 to 28 a corner), the model bench 12 to 18, the mismatch bench 11 to 13, and the oscillator, pdcp, detector and tone benches the rest.

Profiles of one run of each bench at tt (runs build/work/prof/BENCH, schematic, three benches sharing the machine) showed where the time went. In every deck the device evaluation takes about 90% (the loop's alignment run: 98 s of 110 s in matrix loading, 3.4 Newton iterations a time point, 17 of 9131 time points rejected), so only fewer time points or a cheaper solve can help. Of the loop bench's 25.5 minutes the 120-cycle run took 21.4 and the alignment run 1.3; of the model bench's 12.8 the band table took 5.4, the phase window's walk 3.5 and the helper 1.6; of the mismatch bench's 11.1 the 64 zero-charge runs took 8.1.

| Change | Check | Saving |
|---|---|---|
| Every transient solves with KLU (`option klu` in its control section, `crissa.spice.SOLVER`); `.noise` and AC runs keep the default solver. A KLU run that fails runs again with the default solver (`crissa.spice.run`): in the first CI run with KLU the operating point of the first sweep run at ss (band 0, 0.2 V, no start from an earlier run) and of some mismatch seeds' rings failed with KLU, and the bench failed; with the fallback, one run of the osc, one of the model and two of the mismatch bench at ss fell back and the figures matched the earlier CI runs (runs build/work/ss/BENCH) | The loop's alignment run gave the same crossings to 0.2 fs and vctrl to 4 nV; two zero-charge runs of the mismatch bench gave the same crossing offsets to 0.0005 ps and charges to 0.04 aC; at tt the osc, pdcp, tone and loop benches printed the same figures to the fifth digit (runs build/work/klu/BENCH) | 5% on the loop and on the phase window's walk, 8% on the alignment run, 21 to 23% on the zero-charge runs, 28% on the oscillator sweep, each deck run twice side by side |
| The loop's alignment run holds 5 reference cycles in place of 8 | The logic closed the loop at edge 2 at tt (run build/work/prof/loop); it counts reference cycles from its reset, so the edge does not move with the corner, and an edge past the run fails the bench | about 0.5 minutes a corner |
| The pdcp bench chooses its band from short ring runs (6 cycles after 0.3 ns), as the loop bench does, and only the vctrl search takes the long ones | The same band and vctrl at tt | about 1 minute a corner |
| The model bench's band table takes the oscillator bench's sweep runs (`crissa.oscillator.sweep_bands`) | The errors are in the model notes (Run lengths and their errors); at tt the preset vctrl moved from 0.3747 to 0.3775 V, the lock point's frequency read 4.005 GHz, the cold start 2.128 µs in place of 2.064 and the jitter 5.78 ps in place of 5.76 (run build/work/cut/model) | 100 s a corner |
| The mismatch bench's zero-charge runs step by at most 6 ps in place of 3 ps, with the same 1 ps window about the sampling edge | Each seed's zero-charge phase at tt moved by at most 0.087 ps and the row's figure by 0.002 ps (mismatch notes, Method) | the bench took 10.65 processor minutes at tt alone on the machine |

The machine's own spread of a tenth remains in any sum.

### The first CI runs with these changes

The first clean clone (commit 49dba59, `../shared` beside it) failed: with KLU the operating point of the first sweep run at ss (band 0 at 0.2 V, which starts from no earlier run) failed, and so did its retry, so the osc bench at ss and ff and the model bench at ss gave no figures, and five mismatch seeds at ss had no ring. The run was stopped in its fault phase. The fallback to the default solver above mends it.

A clean clone of commit 769f5ab with nothing beside it, alone on the machine, exited 0 with the sign-off OPEN on the three pending rows only (35 of 38 spec items, faults 4 of 4, 645 tests), in 57 minutes. The benches summed 220.53 processor minutes (whole job 269.6): loop 28.41, 28.20 and 28.64 at tt, ss and ff, model 12.17, 12.32 and 15.78, mismatch 10.65, 11.47 and 14.31, osc 6.56, 7.46 and 6.30, pdcp 5.47, 4.98 and 4.47, tone 2.58, 2.22 and 2.58, sspd_tb 2.78, 2.52 and 2.32 at its three crossings, flow 7.18, logic 1.16. The sum is the same as commit 401b728's 220.65 in the same kind of clone, although each cut saved time side by side, because the machine ran slower: the loop bench took 28.2 to 28.6 minutes a corner here, 27.0 to 27.9 on 401b728, and 24.0 to 25.5 at tt earlier the same day. The tone bench at tt took 2.58 minutes inside the run, 2.09 alone on the machine just after it, and 1.88 earlier in the day with seven benches sharing the machine, so the load of the sign-off run's eight parallel jobs adds about a fifth and the machine's own speed a tenth or more. The sum is still over 200.

## The helper and divider rows left the model bench

The rows divider_count, helper_polarity, helper_active, helper_dead_zone_up and helper_dead_zone_dn came from the model bench, so the planted fault on active reran the whole model bench at every corner to reach one schematic row. They now come from the helper bench (`benches/helper.py`, cells divider, pfd, dzpump and bias), which runs the helper's pump sweep and the divider's count (`crissa.helper.pump_sweep` and `crissa.helper.divider_counts`) and nothing else. The model bench keeps shorter runs of the same decks for the cold start's parameters, as the model notes describe (Helper and divider parameters).

| Bench | tt | ss | ff |
|---|---|---|---|
| helper, clean | 2.35 | 2.76 | 5.33 |
| helper, with active_flag_inverted | 2.79 | 2.37 | 6.00 |
| model, clean | 10.49 | not run | not run |
| model, with filter_shunt_decade_high | 10.55 | 12.02 | 11.62 |

These are the benches' processor minutes (`bench_cpu_minutes`) in runs `build/work/helperbench/helper-C`, `fault-active-C`, `model-tt` and `fault-filter-C` (`signoff sim signoff/crissa.toml BENCH --corner C -j 1`, schematic, shell's ngspice, two runs sharing the machine). At tt the bench with the filter fault took 10.55 minutes against 10.49 clean, so its runs at ss and ff stand for the clean bench's time there. At ff the helper bench's pump run and divider run both stopped with KLU and with the default solver and were repeated with shorter steps, which is why ff costs twice as much.

The model bench's helper and divider runs took 75 and 5 s of wall time at tt, 83 and 5 s at ss and 172 and 7 s at ff, against 104 and 36 s at tt, 130 and 35 s at ss and 189 and 53 s at ff for the helper bench's runs of the whole sweep, which the model bench used to make. It therefore saves about a minute a corner. The active fault now costs 2.4 to 6.0 processor minutes a corner in place of a whole model bench, which took 12.17, 12.32 and 15.78 minutes at tt, ss and ff in the CI run of commit 769f5ab. The filter fault reruns the model bench in place of the sampler fault's single detector run (sspd_tb took 2.3 to 2.8 minutes at each of its crossings in the CI run of commit 769f5ab), so the faults together take about as long as before plus the helper bench's three corners, and the whole sign-off run gains the helper bench's 10.4 minutes less the model bench's 3 or so.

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

With 3 ps steps a fit over ±3 ps held only two samples and the loop bench failed. Wider fits gave 10.4, 11.9 and 11.4 mV/ps at tt over ±4.5, ±6 and ±7.5 ps, because the sampling edge comes about 5 ps after the crossing in lock and the opening switch kicks the buffer outputs there. The bench now fits the three samples around the crossing (±1.5 steps), which matches the 10.3 mV/ps of a ±3 ps fit at 2 ps steps.

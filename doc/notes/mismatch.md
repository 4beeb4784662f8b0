# Mismatch bench

The bench `mismatch` (`benches/mismatch.py`) measures the detector's zero-charge phase under threshold mismatch and gives the figure of the specification's row static_phase_error_mismatch. It also gives the bias outputs' spread and the ring's smallest swing over the same seeds, which the project's own rows bias_spread and ring_swing_mismatch judge. It takes the netlist that signoff hands it and writes one copy for each of 30 fixed seeds (1 to 30), in which every device of the detector (`sspd`), its phase window (`phasewin`), the reference buffer (`refbuf`), the bias (`bias`) and the ring (`ring`, each of its three stages included) gets its own `delvtrand`. The loop filter, the output buffer and the divider carry no mismatch.

Each device's offset is drawn from a normal distribution with a sigma of 15 mV by `crissa.mismatch.offset`, from the seed and a hash of the device's subcircuit and name. A seed therefore means the same offsets in every netlist, so the loop bench (`make mismatch-loop`) and this bench put the same offsets on the same devices. The values are written into the subcircuits' definitions, so a subcircuit that is instantiated more than once under the varied blocks is written out again once for each instance, and each X line is pointed at its own copy (Offsets on every ring stage, below). `ring_stage` is the only such subcircuit today.

For each seed the bench first runs the ring with its real loads (sampler, output buffer and divider) on the seed's bias, at the corner's preset band and vctrl, which it finds as the loop bench does. That run gives the ring's frequency, the single-ended swing of phase 1, and the bias currents into the ring (`ib_ring`) and the detector (`ib_sspd`). The seed's lock point is the vctrl at which its ring runs at 4.0 GHz, taken on the line of the nominal ring's Kvco. The detector's zero-charge phase is then measured at that vctrl, with the fixture's ring phase set to half the seed's swing on each side.

The figure is the magnitude of the mean plus three times the sample sigma of the 30 zero-charge phases. The phase runs from ring phase 1's rising zero crossing at the detector pins (`vp`, `vn`) to the mid-supply crossing of `ref_clk` at the detector's pin, so the isolation buffer's delay and the sampling clock's delay from that pin to the switch gates are both included. It is negative when the ring crosses before the sampling edge, as in the detector bench.

| Figure | Meaning |
|---|---|
| `static_error_ps` | \|mean\| + 3 sigma over the seeds |
| `mean_ps`, `sigma_ps` | mean and sample sigma (n-1) of the seeds' phases |
| `nominal_ps` | zero-charge phase of the netlist without mismatch |
| `worst_seed`, `worst_seed_ps` | the seed with the largest magnitude, and that magnitude |
| `seeds`, `sigma_mv` | 30 and 15 |
| `bias_spread_pct` | three sigma over the mean of `ib_ring` and of `ib_sspd` over the seeds, the larger of the two (`bias_spread_ring_pct`, `bias_spread_sspd_pct`) |
| `ring_min_swing_mv`, `ring_min_swing_seed` | smallest swing of phase 1 over the seeds, and its seed (0 where a ring does not oscillate) |
| `ring_min_swing_pct` | that swing as a share of the nominal ring's (`ring_nominal_swing_mv`) |
| `ring_freq_sigma_pct` | sample sigma of the seeds' ring frequencies at the preset band and vctrl, in percent of the nominal ring's (`ring_nominal_ghz`) |
| `ring_freq_low_pct`, `ring_freq_high_pct` | the slowest and the fastest of those rings in percent off nominal, with their seeds (`ring_freq_low_seed`, `ring_freq_high_seed`) |
| `lock_vctrl_low_v`, `lock_vctrl_high_v` | range of the seeds' lock points |
| `preset_band`, `preset_vctrl_v`, `kvco_ghz_per_v` | the corner's preset and the nominal Kvco there |
| `seeds_without_lock_point` | seeds whose charge never crosses zero within a quarter period, or whose ring does not oscillate |
| `bench_minutes`, `bench_cpu_minutes` | wall and processor time of the whole bench |

A seed whose run fails, whose ring does not oscillate, or whose charge does not cross zero within a quarter of the ring's period (62.5 ps) either side of the edge, has no lock point and fails the bench. Beyond a quarter period the held voltage falls as the crossing moves later, so such a seed has no lock point. The bench still runs every seed, writes `seeds.txt` (the nominal phase on its first line, then the frequency, swing, currents, lock point and phase of each seed, nan where one failed), prints the bias and ring figures and its processor minutes, and then exits with 1 without printing the phase figures.

## Sign and unit of delvtrand

`delvtrand` is an instance parameter of the BSIM-CMG OSDI model, in volts. A one-fin `nmos_lvt` at 0.25 V gate and 0.7 V drain (tt, 25 °C) carried 0.943 µA with no offset, 1.391 µA with `delvtrand=0.015` and 0.614 µA with `delvtrand=-0.015`. With no offset and the gate at 0.265 V and 0.235 V it carried the same 1.391 µA and 0.614 µA to four digits. A one-fin `pmos_lvt` at 0.25 V source-gate behaved the same way (0.875, 1.214 and 0.611 µA, and 1.214 µA at 0.265 V). A positive `delvtrand` therefore lowers the magnitude of the threshold by its own value for both polarities. The sigma is symmetric, so the sign does not change the figure.

## Method

Each run is one reference cycle of the detector bench's fixture, which `crissa.pump.fixture` builds for both benches (bias with the unused branches on diodes, reference buffer fed through 50 Ω, detector fed by a 4 GHz sine through 600 Ω, and vctrl held by a voltage source through an ammeter at the seed's lock point). Until commit e4e0295 the sine was 87.5 mV a side and the loop filter sat at 0.375 V for every seed. Up to commit 33601b8 the fixture put the loop filter on vctrl, started at the lock point by `.ic`, and Seed 19 at ff below gives the failure that the source mends. Each run checks that vctrl lies within 1 mV of its set value at the sampling edge that it measures. The reference rises 1 ns into the run, with the buffer's latch started low by `.ic`, so the sampling edge needs no settling cycle. The charge into vctrl is taken from 0.25 ns before the edge to 2.2 ns after it, which holds the whole pump pulse. The crossing offset and the charge come from `crissa.mismatch.cycle_point`.

Time steps are at most 3 ps, and a dummy PWL source with a corner every picosecond from 50 ps before the expected edge to 50 ps after it makes ngspice step on each corner there. The switch's turn-off needs the fine steps. At tt uniform steps of 2 ps and 3 ps moved the zero by 0.2 to 0.3 ps against 1 ps steps, while 3 ps steps with the fine window moved it by 0.01 ps. A run then takes less than half the Newton iterations of a 1 ps run of the same length. The longest step is now 6 ps, with the same fine window: at tt, against the 3 ps steps and ngspice's default solver, each seed's zero-charge phase moved by at most 0.087 ps (mean -0.016 ps), the nominal zero from -1.169 to -1.193 ps, and the row's figure from 6.148 to 6.149 ps, while the 62 zero-charge runs took 410 s where 64 took 488 s and the bench 10.65 processor minutes, alone on the machine (runs build/work/prof/mismatch and build/work/cut/mismatch6, schematic). A dummy source with a corner every 3 ps before the fine window, to keep 3 ps steps while the sampler tracks, made the runs slower (691 s), because ngspice shortens the step after every breakpoint.

The nominal netlist is run first with the crossing 0 ps and 16 ps ahead of the edge, as the detector bench does, and then at the zero of the line through them. Each seed starts at the nominal zero and is then aimed at the zero of its own runs (the nominal slope after one run, the line through the nearest two after that) until a run lies within 1.5 ps of the zero, at most five runs. The zero is interpolated between the two neighbouring runs whose charges differ in sign, or extrapolated from the two of least charge. The crossing at the detector pins lags the source's by about 2 ps at tt (the 600 Ω into the buffer's input), so each aim is corrected by the last run's lag.

The source moved nothing that matters here. Between a copy of commit 33601b8, with the filter, and the work tree with the source, at tt, each seed's zero-charge phase moved by at most 0.0011 ps, the nominal from -1.1927 to -1.1932 ps, and the row's figure stayed at 6.147 ps (mean -0.442 ps, sigma 1.902 ps), with every ring figure the same (runs build/work/pump/base-mismatch-tt and build/work/pump/mismatch-tt, `signoff sim signoff/crissa.toml mismatch --corner tt -j 1`, schematic, 9.2 and 8.8 processor minutes).

## Check against the detector bench's measurement

All at tt, vctrl 0.375 V, on the committed netlist of commit 8f8314e, by scratch scripts in `build/work/mismatch/scratch` that call the same code, with the fine-step window at ±40 ps where the bench has ±50 ps. `crissa.pump.zero_charge_phase` runs a settling cycle and a measured cycle at 1 ps steps and integrates a whole period.

| Measurement | Crossings (ps) | Zero (ps) |
|---|---|---|
| `zero_charge_phase`, one settling cycle | +3.17, -13.21 | -5.904 |
| the same with two settling cycles | +3.17, -13.22 | -5.905 |
| its deck with crossings near the zero (1 ps steps, whole period) | -4.56, -8.48 | -6.087 |
| this bench's runs, crossings as in `zero_charge_phase` | +3.09, -13.40 | -5.925 |
| this bench's runs, crossings near the zero | -4.52, -8.52 | -6.107 |
| this bench's nominal (three runs) | +2.36, -16.45, -6.22 | -6.081 |

With the crossings placed alike, the bench agrees with `zero_charge_phase` within 0.02 ps. Note that the zero of a line through two crossings 16 ps apart depends on where they fall, so the charge is not linear in the crossing over that span. `zero_charge_phase`'s own deck read 0.18 ps later with its crossings 16 ps apart than with crossings 4 ps apart. The cause was not traced further. The bench therefore lands a run near each seed's zero, and its nominal is 0.18 ps earlier than the detector bench's figure.

A shorter start was tried first. With the reference rising 0.3 ns into the run the zero came out about 0.1 ps earlier than with 1 ns, so 1 ns is used. At crossings near the zero, a run that starts 1 ns before the edge and one with a whole settling cycle (both at 3 ps steps with the fine window) gave -6.107 and -6.109 ps.

## Results under the draw by device name

### The bias of commit e4e0295

Before any circuit was changed, the bench was run on the netlist of commit e4e0295 (the same circuits as commit 7882db9, which holds the new draw and the bench's ring runs), from the schematic, with `signoff sim signoff/crissa.toml mismatch --corner CORNER --out build/work/mismatch/today-CORNER` in a work tree of that commit.

| Figure | tt | ss | ff |
|---|---|---|---|
| seeds without a lock point | 5 (13, 18, 22, 23, 30) | 2 (13, 22) | 9 (1, 3, 13, 14, 18, 21, 22, 23, 30) |
| mean and sigma of the seeds that lock | -5.19 and 4.01 ps | -7.05 and 3.73 ps | -2.99 and 6.18 ps |
| nominal zero-charge phase | -7.00 ps | -9.10 ps | -6.31 ps |
| `ib_ring` nominal, and its spread | 80.6 µA, 175% | 81.6 µA, 113% | 82.4 µA, 222% |
| `ib_sspd` nominal, and its spread | 19.6 µA, 150% | 19.1 µA, 95% | 20.3 µA, 190% |
| smallest ring swing (seed), against nominal | 3.8 mV (22), 201 mV | 0 (22, no oscillation), 202 mV | 0.9 mV (23), 190 mV |
| lock points | 0.275 to 1.164 V | 0.324 to 0.751 V | 0.230 to 0.844 V |
| processor minutes | 8.36 | 8.46 | 9.88 |

Over the seeds `ib_ring` ran from 14 to 183 µA at tt and from 18 to 248 µA at ff, and the ring's swing followed it from a few millivolts to 379 mV. Every seed without a lock point but one had `ib_ring` under 42 µA or `ib_sspd` under 5.2 µA. The exception, seed 14 at ff, ran with 78 µA and 33 µA and failed in the detector itself. The draw by name is not the draw of the earlier runs below, so the seeds that fail are others.

### The bias with repeated instances

The bench was then run on commit 518e107, whose bias has repeated, degenerated instances (`doc/notes/bias.md`), from the schematic, with `signoff sim signoff/crissa.toml mismatch --corner CORNER -j 1 --out build/work/mismatch/new-CORNER`, the three corners at once.

| Figure | tt | ss | ff |
|---|---|---|---|
| seeds without a lock point | 0 | 0 | 0 |
| \|mean\| + 3 sigma (`static_error_ps`) | 12.03 ps | 14.81 ps | 12.50 ps |
| mean and sigma | -6.26 and 1.92 ps | -8.38 and 2.15 ps | -4.99 and 2.50 ps |
| nominal zero-charge phase | -6.97 ps | -9.14 ps | -6.20 ps |
| worst seed | 19, 9.31 ps | 8, 11.75 ps | 19, 9.88 ps |
| `ib_ring` nominal, and its spread | 79.5 µA, 16.3% | 82.9 µA, 10.8% | 83.6 µA, 20.9% |
| `ib_sspd` nominal, and its spread | 19.6 µA, 15.4% | 19.5 µA, 7.6% | 20.8 µA, 20.2% |
| smallest ring swing (seed), against nominal | 185.2 mV (4), 93.2% | 195.3 mV (4), 95.4% | 177.0 mV (4), 91.9% |
| lock points | 0.356 to 0.392 V | 0.360 to 0.379 V | 0.363 to 0.417 V |
| processor minutes | 12.85 | 12.89 | 13.67 |

Every seed now has a lock point at every corner, and the static phase error under mismatch is inside its 15 ps at all three, with 0.19 ps to spare at ss. The bias spread misses its 20% row at ff by 0.9%, which the bias notes discuss. The bench ran over its budget of 12 processor minutes a corner, so each seed's ring run was then cut from 12 to 6 measured cycles. Over the nominal and the 30 seeds of these runs, the first 6 cycles read within 0.02% of all 12 (0.4 mV of lock point) at every corner. The figures of the sign-off run reflect the shorter runs.

The closed-loop runs below use the three seeds with the largest zero-charge phase at tt in this run (19, 6 and 8, at -9.31, -9.26 and -9.10 ps), and seed 4, whose ring has the smallest swing and `ib_ring` (73.0 µA). The seeds were named here before any loop ran.

### The sampling clock after the buffer

The switch gates are now driven through the sampling clock's two inverters (the detector notes, Mean under mismatch). The bench was run on a copy of commit fec59ef with the final detector, `crissa/pump.py` with its source scaled by rscale, and this change's measurement code, from the schematic, by `signoff sim signoff/crissa.toml mismatch --corner CORNER -j 1 --out build/work/sspd/final-mismatch-CORNER`. The tt run is build/work/sspd/candC-mismatch-tt, whose detector differs from the final one in its comments only (rscale is 1 at tt, so the scaled source makes no difference there).

| Figure | tt | ss | ff |
|---|---|---|---|
| \|mean\| + 3 sigma (`static_error_ps`) | 5.85 ps | 6.47 ps | 7.55 ps |
| mean and sigma | +0.20 and 1.88 ps | +0.13 and 2.11 ps | +0.08 and 2.49 ps |
| nominal zero-charge phase | -0.53 ps | -0.63 ps | -1.05 ps |
| worst seed | 18, 3.07 ps | 18, 3.97 ps | 19, 4.55 ps |
| seeds without a lock point | 0 | 0 | 0 |
| `bias_spread_pct` | 16.3% | 10.8% | 20.9% |
| `ring_min_swing_pct` | 93.2% | 95.4% | 91.9% |
| processor minutes | 10.53 | 10.45 | 10.82 |

Before the change the same bench gave 12.03, 14.82 and 12.50 ps, so every seed's phase moved by about +6.4 ps at tt and the sigma stayed within 0.04 ps of its old value. The bias rows are those of the bias block and did not change. The bias spread still misses its 20% at ff by 0.9%.

### The sign-off run in CI

The CI run on a clean clone of commit 401b728 (`bash .ci/run`, with the phase window among the varied cells and the refbuf and model bench repairs of that commit, schematic) gave these figures from `signoff run signoff/crissa.toml`. They differ from the table above by up to 0.8 ps in the mean. The runs above were on a copy of commit fec59ef with the final detector, and the phase window was redrawn after them (commit 0639e3d); which change moves the mean was not run apart.

| Figure | tt | ss | ff |
|---|---|---|---|
| \|mean\| + 3 sigma (`static_error_ps`) | 6.15 ps | 7.06 ps | 7.69 ps |
| mean and sigma | -0.43 and 1.91 ps | -0.62 and 2.15 ps | -0.36 and 2.45 ps |
| seeds without a lock point | 0 | 0 | 0 |
| `bias_spread_pct` | 16.3% | 10.8% | 20.9% |
| `ring_min_swing_pct` | 93.2% | 95.4% | 91.9% |
| processor minutes | 11.18 | 11.31 | 11.40 |

The loop bench of the same run locked at every corner with `logic_flag_agrees` 1, the flag high over the last 48, 49 and 45 of its 120 cycles, and a static phase error of 0.57, 1.49 and 1.03 ps at tt, ss and ff. A second clean clone of the same commit, with nothing beside it, ran the mismatch bench in 12.16, 12.17 and 12.95 processor minutes, over the bench's budget of 12 a corner, with the same figures.

## Whole loop under mismatch

`make mismatch-loop SEEDS="..."` runs the loop bench at the corner given by `CORNER` (tt by default) once for each seed, outside CI, with that seed's offsets on every device of the bias, the reference buffer, the detector and the ring (each stage its own), drawn by `crissa.mismatch` exactly as this bench draws them. Each run finds its own preset band and vctrl on the varied ring, closes the loop with the lock logic in Icarus, and runs the 120 reference cycles. The loop bench prints the seed (`mismatch_seed`) and the signed mean error of the last 10 cycles (`final_error_ps`), whose sign follows this bench's zero-charge phase. The runs are in build/mismatch-loop/CORNER-seedSEED.

On commit 518e107 (the bias with repeated instances), from the schematic, with `make -j4 mismatch-loop SEEDS="19 6 8 4"` at tt:

| Seed | Why chosen | Locked | Logic's flag held | Settling | Final error | Bench zero-charge phase | Difference | Preset vctrl | Processor minutes |
|---|---|---|---|---|---|---|---|---|---|
| 19 | largest phase | yes | yes | 10 cycles | -9.48 ps | -9.31 ps | 0.17 ps | 0.3731 V | 24.2 |
| 6 | second largest phase | yes | yes | 9 cycles | -9.79 ps | -9.26 ps | 0.54 ps | 0.3658 V | 24.4 |
| 8 | third largest phase | yes | yes | 8 cycles | -9.48 ps | -9.10 ps | 0.38 ps | 0.3754 V | 24.3 |
| 4 | smallest swing and ib_ring | yes | yes | 9 cycles | -4.84 ps | -5.40 ps | 0.55 ps | 0.3907 V | 24.1 |

Every loop locked, the logic raised its flag and held it to the end, and each static error lies within 0.6 ps of the seed's zero-charge phase on this bench (run new-tt, with 12-cycle ring runs). The model agreed with each step within 8.1 to 10.3%, and the sampler slope in lock was 13.7 to 15.3 mV/ps.

The same target was first run on the circuits of commit e4e0295 with seeds 20 and 28 under the first draw, which puts on every device the offset that the old bench gave it (runs build/mismatch-loop/olddraw-tt-seed20 and olddraw-tt-seed28, in a work tree of commit 7882db9, whose circuits are those of e4e0295, with the first draw's offsets read from a table by a scratch change that was not committed). These are the failing cases that the new bias mends.

| Seed | Result |
|---|---|
| 20 | The ring did not oscillate on the varied bias at band 8 and 0.35 V, the first run of the preset search, and the bench stopped there. |
| 28 | The preset search found band 11 at 0.3664 V, and the detector's stepped run then held only -0.113 to 0.103 V against the ±0.3 V that the model's pump curve needs, so the bench stopped before it closed the loop. |

### Seed 19 at ff

An earlier run of `make mismatch-loop SEEDS=19 CORNER=ff`, with the fixture that put the loop filter on vctrl, locked and printed no figures. In its pump-curve runs ngspice found no operating point (gmin and source stepping both failed) and fell back to its transient operating point, which dropped the `.ic` on the loop filter, so vctrl sat at 0.715 V for the whole run. The curve read -0.93 to -2.02 fC at every held level, with half the slope, and the model's detector lag stopped the bench with "the pump curve must cross zero charge exactly once". The bench exited 1, and signoff voided the loop's own figures with it.

That run's folder is not in this checkout. Its stepped deck, rebuilt from the new run below with the filter and the `.ic` in place of the source (scratch run build/work/pump/scratch/seed19-old, 42 s), failed gmin stepping, true gmin stepping and source stepping in the same way, and ran from the transient operating point with vctrl between 0.706 and 0.715 V. Its charges were -0.925 to -2.024 fC at held levels of -0.305 to +0.304 V, with a gain of -1.66 fC/V at zero, and the new check, run on its waves, fails it with "vctrl is 0.7146 V at 4.036 ns where it is set to 0.3850 V".

Two changes mend it. The fixture of the pump curve and the zero-charge phase now holds vctrl with a voltage source at the lock point through the ammeter, and every run checks that vctrl lies within 1 mV of its set value at the sampling edges that it measures (the detector notes describe the check). With the source, gmin stepping found the operating point of every pump run of the seed. The loop bench also keeps its loop figures when the model's extraction fails, and then prints `model_error_pct = nan` and exits 0 (loop notes, Model comparison).

The rerun (`make mismatch-loop SEEDS=19 CORNER=ff` on the work tree after commit 33601b8 with these changes, run build/mismatch-loop/ff-seed19, schematic, 24.7 processor minutes) gave these figures. The loop bench's check of the preset vctrl in the alignment and loop runs was added after this run, and on its saved waves vctrl sits 0.03 mV under the preset at the edges that the check reads.

| Figure | Value |
|---|---|
| preset band and vctrl, Kvco | 25, 0.3850 V, 1.360 GHz/V |
| locked, flag agrees | 1, 1 |
| logic's flag held from | 78 cycles after the closing edge, high in 42 of 120 |
| settling | 13 cycles |
| static error at ref_clk (`final_error_ps`) | 2.89 ps (-2.89 ps) |
| static error at sck (`final_error_sck_ps`) | 9.19 ps (-9.19 ps), sck 6.30 ps after ref_clk |
| zero-charge phase at the preset vctrl | -4.32 ps |
| model agreement | 5.95% |
| pump curve | held -0.305 to +0.304 V, charge +1.305 to -1.029 fC, -3.32 fC/V at zero |
| sampler slope | 15.87 mV/ps from the sine, 13.49 mV/ps in lock |
| power, output swing | 3.15 mW, 566 mV |

The pump curve now crosses zero once, near +0.04 V held, and its gain at zero is twice that of the failed run. The static error at ref_clk is 1.4 ps smaller than the seed's zero-charge phase at the preset vctrl, and the loop's final vctrl was 0.3865 V.

## Shares of the device groups

`make mismatch-shares CORNER=tt` runs the bench once for each device group below, outside CI, with `CRISSA_MISMATCH_GROUP` naming the group. A group run keeps the offsets that the full draw gives that group's devices (`crissa.mismatch.offset` by block and device name) and leaves every other device without one, so the groups' draws together are exactly the full draw. A device that falls in no group, or in two, fails the run. `make -j4 mismatch-shares` runs four groups at once. Each run goes to SHARES/CORNER-GROUP (`SHARES` is build/mismatch-shares unless you set it), and `benches/mismatch.py --shares SHARES CORNER` then reads each run's `seeds.txt` and writes the table to SHARES/CORNER.md. It exits with 1 when a group has no figure.

| Group | Block | Devices |
|---|---|---|
| bias | bias | every device |
| refbuf | refbuf | every device |
| buffer | sspd | isolation buffer pair (`Nbin`, `Nbip`), tails (`Nbt`) and the bias diodes that set them (`Nbias`) |
| samplers | sspd | samplers and dummies (`Nshp`, `Nshn`, `Nsdp`, `Nsdn`) |
| clocks | sspd | clock copies (`Nck`), sampling clock (`Nsc`), guard delay (`Ngd`) and pulse logic (`Nf`) |
| pair | sspd | transconductor pair (`Ngp`, `Ngn`) |
| loads | sspd | core loads (`Ncl1`, `Ncl2`) |
| sink | sspd | side 1's copies, the NMOS diodes and the sink copies (`Nsm`, `Nsd`, `Nsk`) |
| source | sspd | source copies (`Nso`) |
| steering | sspd | steering switches (`Nxs`, `Nxk`) |
| window | phasewin | every device |
| ring | ring | every device of `ring` itself (its references) |
| stage | ring_stage | every device of the three stage copies |

Only the bias, buffer, ring and stage groups run each seed's ring. The reference buffer is not in the ring's run, and the rest of the detector sits behind the isolation buffer, so for the other groups every seed takes the nominal ring's swing and lock point. Those runs print no bias spread or ring swing, and signoff then reports the two rows as not measured and exits with 1, which the target reports and passes over. A group run takes 8 to 10 processor minutes at tt.

### Shares at tt before the sampling clock

The runs are `build/work/sspd/shares/tt-GROUP`, on the circuits of commit fec59ef with the group selection of this change (a copy of that commit with the measurement code added, uncommitted), from the schematic, by `make -j1 mismatch-share-GROUP CORNER=tt SHARES=build/work/sspd/shares` one or two groups at a time. The nominal zero-charge phase of every run is -6.97 ps.

| Group | Devices | Seeds without a lock point | Mean (ps) | Mean less nominal (ps) | Sigma (ps) | \|mean\| + 3 sigma (ps) |
|---|---|---|---|---|---|---|
| bias | 106 | 0 | -7.01 | -0.04 | 0.10 | 7.31 |
| refbuf | 16 | 0 | -7.01 | -0.03 | 0.01 | 7.05 |
| buffer | 34 | 0 | -6.74 | +0.23 | 1.24 | 10.45 |
| samplers | 4 | 0 | -7.01 | -0.04 | 0.15 | 7.46 |
| clocks | 14 | 0 | -6.99 | -0.02 | 0.05 | 7.15 |
| pair | 8 | 0 | -6.96 | +0.01 | 0.56 | 8.65 |
| loads | 64 | 0 | -6.88 | +0.09 | 0.38 | 8.03 |
| sink | 18 | 0 | -6.54 | +0.43 | 0.92 | 9.31 |
| source | 6 | 0 | -7.16 | -0.19 | 0.85 | 9.72 |
| steering | 6 | 0 | -7.00 | -0.03 | 0.05 | 7.14 |
| window | 48 | 0 | -7.00 | -0.03 | 0.00 | 7.01 |

The root-sum-square of the groups' sigmas is 1.90 ps, against 1.92 ps for the full draw (run build/work/mismatch/new-tt, commit 518e107, whose draw did not yet hold the window's 48 devices). The groups therefore add in quadrature, and the window adds nothing. A full run of commit fec59ef was started for this table and stopped at seed 7 to free the processors for the reruns of the final design, so it is not given.

The isolation buffer (1.24 ps) and the pump's copies of the core currents (sink 0.92 ps, source 0.85 ps) set the sigma. The pair and the core loads follow (0.56 and 0.38 ps). The bias moves every seed's ring by up to 16% of its current and yet moves the phase by only 0.10 ps sigma. The reference buffer, the samplers, the clocks and the steering switches are each under 0.2 ps, because the phase is counted from the reference buffer's own output and a sharp clock edge leaves little time for a threshold offset to act. No group shifts the mean by more than 0.43 ps, and the mean of the full draw (-6.26 ps) lies within 0.71 ps of the nominal (-6.97 ps). The mean is therefore the detector's systematic timing, not a product of mismatch, and it is cut by moving the sampling instant (the detector notes, Mean under mismatch). The ss shares were not run.

## Results under the first draw

Until commit 7882db9 the offsets were drawn by `default_rng(seed)` in the order of the device lines of the bench's own netlist, so the same seed gave other offsets in the loop bench's netlist.


The detector's pump was being resized while these runs were made, so each run names the state of `analog/sspd.sp` that it read. State 8f8314e is the committed detector. States A, B and C are uncommitted work trees of 22 December 2026, in that order, with a larger pump (about 200 devices in the detector against 131). The netlist that each run read is kept in its folder as `cells.spice`. The figures come from the schematic, with the stock ngspice 45 build of this machine, by `signoff sim signoff/crissa.toml mismatch --corner CORNER --out build/work/mismatch/RUN`. Setting `FARM_NGSPICE=0` made no difference to the run time on this machine, which has one ngspice build, and the detector bench took the 1.7 to 1.8 CPU minutes a run there that its notes give for the stock build.

| Run | Corner | Detector | Seeds with a lock point | Nominal | Mean | Sigma | \|mean\| + 3 sigma | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt-committed | tt | 8f8314e | 22 of 30 | -6.08 ps | -6.87 ps | 14.74 ps | not printed (bench failed) | 5.38 |
| ss-first | ss | state A | 30 of 30 | -3.09 ps | +0.20 ps | 6.65 ps | 20.1 ps | 6.97 |
| tt | tt | state C | 28 of 30 | -7.13 ps | -8.27 ps | 9.44 ps | not printed (bench failed) | 6.52 |
| ss | ss | state C | 30 of 30 | -9.14 ps | -9.67 ps | 5.39 ps | 25.9 ps | 5.77 |
| ff | ff | state C | 25 of 30 | -6.89 ps | -7.61 ps | 5.38 ps | not printed (bench failed) | 6.51 |

State C is the detector of commit 863b0de. The sign-off run with `--release` on the work tree of 2026-12-22, whose detector is state C, gave the same figures at every corner: at tt seeds 20 and 28, and at ff seeds 6, 12, 17, 20 and 28 have no lock point, and at ss the figure is 25.85 ps (mean -9.67 ps, sigma 5.39 ps, nominal -9.14 ps, worst seed 17 at 31.6 ps), in 7.1 to 9.2 processor minutes a corner under a full machine.

The mean and sigma of a failed run are those of the seeds that had a lock point. The row's limit of 15 ps is missed at ss, and at tt and ff the bench fails because some seeds have no lock point at all. In state C the seeds that lock spread by 5 to 9 ps sigma, and a few seeds near -31 to -39 ps (6 and 17) set the tails.

Per seed (ps, nan where the charge never reaches zero within a quarter period):

| Seed | tt-committed | ss-first | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | nan | -1.6 | -7.1 | -7.2 | -18.6 |
| 2 | -7.0 | -6.6 | -8.0 | -9.7 | -12.3 |
| 3 | -17.9 | +3.6 | -7.2 | -8.8 | -9.4 |
| 4 | +18.7 | +1.9 | -3.6 | -5.6 | -0.6 |
| 5 | -33.9 | -6.4 | -9.2 | -12.4 | -7.0 |
| 6 | -2.4 | -0.0 | -39.2 | -18.9 | nan |
| 7 | +0.7 | -4.5 | -6.0 | -8.3 | -5.0 |
| 8 | +10.1 | -2.4 | -6.7 | -8.8 | -6.7 |
| 9 | -10.6 | -0.9 | -11.4 | -8.5 | -16.7 |
| 10 | -12.5 | +0.5 | -5.1 | -6.6 | -3.8 |
| 11 | nan | +8.0 | -2.9 | -4.2 | -1.6 |
| 12 | nan | -0.5 | +11.9 | -4.4 | nan |
| 13 | nan | +19.4 | -8.3 | -10.4 | -6.8 |
| 14 | -11.4 | +0.2 | -5.6 | -7.6 | -8.8 |
| 15 | -10.5 | +0.9 | -4.2 | -5.3 | -2.9 |
| 16 | -27.2 | -7.0 | -10.3 | -12.1 | -16.7 |
| 17 | nan | -4.5 | -37.1 | -31.6 | nan |
| 18 | nan | +20.1 | -2.6 | -3.9 | -1.3 |
| 19 | -5.6 | +4.5 | -4.3 | -5.8 | -4.7 |
| 20 | -18.6 | +1.7 | nan | -12.3 | nan |
| 21 | +12.0 | -0.0 | -5.7 | -7.4 | -4.5 |
| 22 | +3.3 | +5.0 | -6.0 | -7.9 | -4.2 |
| 23 | nan | -5.1 | -9.0 | -11.8 | -7.1 |
| 24 | -38.3 | -2.5 | -6.8 | -8.9 | -7.4 |
| 25 | +6.3 | -5.8 | -8.6 | -10.2 | -14.8 |
| 26 | -7.3 | -2.2 | -4.1 | -5.3 | -2.9 |
| 27 | +13.8 | +4.0 | -6.9 | -8.9 | -5.7 |
| 28 | -8.2 | -6.4 | nan | -15.3 | nan |
| 29 | nan | -7.9 | -12.1 | -14.1 | -17.0 |
| 30 | -4.6 | +0.6 | -5.6 | -7.8 | -3.9 |

## Share of each block at tt

Scratch runs of the same bench at tt on the committed detector (8f8314e) kept the offsets of the full draw on one block or one group of devices and removed the rest (`build/work/mismatch/block-*`, by `build/work/mismatch/scratch/blocks.py`, which is not part of the project).

| Offsets on | Seeds with a lock point | Mean | Sigma | Largest magnitude | CPU minutes |
|---|---|---|---|---|---|
| every device of the three blocks | 22 of 30 | -6.87 ps | 14.74 ps | 38.3 ps | 5.38 |
| detector (`sspd`) only | 30 of 30 | -3.01 ps | 14.56 ps | 34.0 ps | 5.40 |
| pump only (transconductor, loads, mirrors, gate switches, pulse gates, guard) | 30 of 30 | -4.26 ps | 13.49 ps | 31.5 ps | 4.87 |
| isolation buffer only (pair, tails, bias diode) | 30 of 30 | -5.56 ps | 1.38 ps | 9.4 ps | 4.21 |
| bias only | 29 of 30 | -7.67 ps | 3.56 ps | 23.3 ps | not recorded |
| reference buffer only | 30 of 30 | -6.10 ps | 0.02 ps | 6.1 ps | 4.19 |

The pump sets the sigma. The switches, clock copies and window comparator were not run alone, and by difference they add about 5 ps in quadrature. The reference buffer hardly matters, because the phase is taken from its own output edge. The bias shifts every seed the same way (all 29 were later than nominal) and lost its lock point in seed 29 alone, while none of the detector's own seeds did. With both, eight seeds had no lock point, so the failures come from the two together.

## Failures met

### The loop has no lock point in some seeds

At tt on the committed detector, 8 of 30 seeds gave a charge of one sign at every crossing up to a quarter of the ring's period. In seed 1 the held voltage moved only 2.3 mV/ps against about 15 mV/ps nominal and the charge stayed near -0.5 fC from -32 ps to +28 ps. The bias current had fallen (`xbias.na` at 0.284 V against 0.371 V, `ib_sspd` at 0.300 V against 0.397 V) and the buffer's loads dropped 55 mV in place of 0.24 V, about a quarter of its tail current, and the pump's own offset was larger than anything the weakened detector could correct. The cause is that the beta multiplier's current depends on the offset between its pairs, and a 15 mV sigma on every device is a large part of its designed difference of gate voltages. The fix is in the bias and the pump and was not made here: the bias needs a larger designed difference or more instances to average, and the pump's offset must shrink, which the resized pump (state C) partly does (2 seeds without a lock point at tt, none at ss, 5 at ff).

### Run time near the budget

With the larger pump of states A to C a run costs about a third more, and the seeds without a lock point take up to four runs. The bench took 5.4 to 7.0 CPU minutes a corner and 8.42 at ff in state B (a run not kept in the table, with 8 seeds without a lock point), against a budget of 8. Two benches shared the machine in each case.

### Whole loop with the sampling clock after the buffer

The three seeds with the largest zero-charge phase at tt on the new detector (run `build/work/sspd/candC-mismatch-tt`) are 18, 9 and 10, at +3.07, +2.98 and +2.86 ps. Seed 4 is run too, because its window edge came closest to the sampling edge in the phase window's seed runs (-12.2 ps, phase window notes). The seeds were named here before the loop runs, which use commit 0639e3d with `make -j4 mismatch-loop SEEDS="18 9 10 4"` at tt.

Every loop locked, the logic's flag rose 71 to 74 cycles after the loop closed, and the loop bench judged the flag to agree with its own lock verdict (`logic_flag_agrees = 1`). Each final error lies within 0.7 ps of the seed's zero-charge phase on the bench. The runs are in build/mismatch-loop/tt-seedSEED, from the schematic.

| Seed | Why chosen | Locked | Flag agrees | Flag from cycle | Settling | Final error | Bench zero-charge phase | Difference | Preset vctrl | Processor minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| 18 | largest phase | yes | yes | 71 | 7 cycles | +3.12 ps | +3.07 ps | 0.05 ps | 0.3608 V | 22.0 |
| 9 | second largest phase | yes | yes | 74 | 9 cycles | +3.56 ps | +2.98 ps | 0.58 ps | 0.3786 V | 21.9 |
| 10 | third largest phase | yes | yes | 71 | 11 cycles | +3.56 ps | +2.86 ps | 0.69 ps | 0.3770 V | 22.0 |
| 4 | window edge nearest the edge | yes | yes | 73 | 9 cycles | +1.79 ps | +1.36 ps | 0.43 ps | 0.3900 V | 22.0 |

The four runs shared the machine with a sign-off run, so their processor minutes are a little high.

## Offsets on the ring's references

The ring's own devices were the next to carry offsets. These are the 64 devices of the subcircuit `ring` outside its stages: the input diodes and copies (`Nib`, `Npf`, `Npfd`), the two steering pairs with their tails and mirrors (`Ntn`, `Ncn`, `Nrn`, `Npcn`, `Nprn`, `Npcn2`, `Nprn2`, `Ntp`, `Ncp`, `Nrp`) and the tail references (`Nsf`, `Nds`, `Ndx`), each four instances of one size. In that draw the devices of `ring_stage` and of the ring's loads carried none. `ring_stage` is instantiated three times, and an offset written into its definition would have given the three stages the same offsets, which is not mismatch.

For these runs `crissa.mismatch.vary` took blocks to keep to their own devices (`own_only`), and `crissa.mismatch.draw` kept `ring` to its own devices. The stage copies described under Offsets on every ring stage have since replaced that option. Offsets are still drawn by seed, block and device name, so every other device keeps the offset it had before, and the draw now holds 414 devices in place of 350.

| Group | Block | Devices |
|---|---|---|
| ring | ring | every device of `ring` itself, none of `ring_stage` |

The ring group runs each seed's ring, as the bias and buffer groups do. The Makefile's list of share groups (`SHARE_GROUPS`) names `ring`, and now `stage` too, and a project test checks that the list matches the groups.

### Results on the scaled ring

The runs below are on the working tree of commit 3c89a41 with the uncommitted ring scaled by four in impedance (`analog/ring.sp`), the bias at 160 µA a branch (`analog/bias.sp`) and this change's draw, from the schematic, by `signoff sim signoff/crissa.toml mismatch --corner CORNER -j 1 --out build/work/mismatch/k4-CORNER`. The work tree also held uncommitted edits to `benches/loop.py` and `crissa/pump.py`, which the bench imports. Between the tt and ss runs and the ff run, `crissa/pump.py` changed in its phase walk only, which this bench does not call. Each run folder's start state is kept beside it (`build/work/mismatch/k4-start.diff`, `k4-ff-start.diff`). The tt and ss runs shared the machine with each other and with other benches.

| Figure | tt | ss | ff |
|---|---|---|---|
| seeds without a lock point | 4 (1, 14, 22, 23) | 4 (8, 15, 22, 23) | 8 (1, 8, 13, 14, 15, 20, 22, 23) |
| \|mean\| + 3 sigma (`static_error_ps`) | not printed (bench failed) | not printed (bench failed) | not printed (bench failed) |
| mean and sigma of the seeds that lock | -2.33 and 8.34 ps (26 seeds) | -2.46 and 4.99 ps (26 seeds) | -2.35 and 12.89 ps (22 seeds) |
| nominal zero-charge phase | -1.37 ps | -3.07 ps | -2.04 ps |
| worst seed that locks, from `seeds.txt` | 8, -33.13 ps | 27, -19.02 ps | 16, +32.71 ps |
| `bias_spread_pct` (`ib_ring`, `ib_sspd`) | 16.44% (16.44, 15.43) | 11.15% (11.15, 7.82) | 20.98% (20.98, 20.21) |
| `ring_min_swing_pct` (seed, swing, nominal swing) | 54.61% (1, 114.5 mV, 209.7 mV) | 67.94% (1, 157.9 mV, 232.4 mV) | 46.11% (1, 92.6 mV, 200.9 mV) |
| `ib_ring_nominal_ua`, `ib_sspd_nominal_ua` | 318.0 µA, 19.63 µA | 332.3 µA, 19.56 µA | 334.2 µA, 20.75 µA |
| preset band, vctrl, Kvco | 11, 0.3616 V, 1.859 GHz/V | 3, 0.2936 V, 2.081 GHz/V | 24, 0.3633 V, 1.449 GHz/V |
| lock points | 0.112 to 0.673 V | 0.120 to 0.498 V | -0.008 to 0.848 V |
| ring frequency at the preset band and vctrl | 3.421 to 4.465 GHz | 3.574 to 4.362 GHz | 3.298 to 4.537 GHz |
| processor minutes (wall) | 12.23 (12.26) | 13.09 (13.15) | 18.72 (20.95) |

The bench failed at every corner, so it printed neither the phase figures nor the worst seed, and signoff voided the ring swing row with it. The worst seeds above are read from each run's `seeds.txt`, over the seeds that lock. The largest magnitude is seed 8 at tt (-33.13 ps), just ahead of seed 16 at ff (+32.71 ps), so tt is the row's worst corner by that measure. Over the seeds that lock, ff has the widest spread and the most seeds without a lock point. The bias spread is the bias block's own and hardly moved. The ring swing row (at least 80%) is missed at all three corners, and the smallest swing is seed 1's at every corner, a ring that runs 9 to 17% slow.

A run with the ring group alone at tt (`CRISSA_MISMATCH_GROUP=ring`, same command, run build/work/mismatch/k4-ring-tt, 13.28 processor minutes) left 5 seeds without a lock point (1, 14, 15, 22, 23), gave a mean of -2.59 ps and a sigma of 6.87 ps over the 25 that lock, a smallest swing of 57.20% (seed 1, 119.9 mV) and lock points of 0.112 to 0.662 V. Its rings ran at 3.441 to 4.465 GHz, a sigma of 7.63% against 7.66% for the full draw, and the two sets of frequencies correlate at 0.999. The ring's own references therefore set the whole frequency spread, and `ib_ring` moved by under 0.5% in that run.

### Whole loop under the worst seeds

`make mismatch-loop SEEDS="8" CORNER=tt` runs the worst seed at tt, which is also the worst corner by the largest magnitude. Seed 16 at ff is run as well (`make mismatch-loop SEEDS="16" CORNER=ff`), because it is within 0.4 ps of seed 8 and ff has the widest spread. Both ran on the same work tree as the bench runs above, from the schematic, into build/mismatch-loop/tt-seed8 and build/mismatch-loop/ff-seed16, two at a time beside other benches.

| Figure | Seed 8 at tt | Seed 16 at ff |
|---|---|---|
| bench zero-charge phase (nominal band) | -33.13 ps at 0.132 V, band 11 | +32.71 ps at 0.678 V, band 24 |
| preset band and vctrl, Kvco | 14, 0.4030 V, 1.114 GHz/V | 20, 0.3861 V, 1.808 GHz/V |
| locked, flag agrees | 1, 1 | 1, 1 |
| logic's flag held from | 69 cycles after the closing edge, high in 51 of 120 | 68 cycles, high in 52 of 120 |
| settling | 6 cycles | 4 cycles |
| static error at ref_clk (`final_error_ps`) | 2.13 ps (-2.13 ps) | 4.25 ps (-4.25 ps) |
| static error at sck (`final_error_sck_ps`) | 9.29 ps (-9.29 ps), sck 7.16 ps after ref_clk | 9.41 ps (-9.41 ps), sck 5.15 ps after ref_clk |
| zero-charge phase at the preset vctrl | -3.36 ps | -4.60 ps |
| model agreement | 3.83% | none, the model's step response failed |
| sampler slope in lock | 16.77 mV/ps | 13.35 mV/ps |
| power, output swing | 6.16 mW, 667 mV | 5.75 mW, 574 mV |
| final vctrl | 0.4036 V | 0.3868 V |
| processor minutes | 33.82 | 34.26 |

Both loops locked, and their static errors are far inside 15 ps. The loop bench's preset search ran on the varied ring and chose its own band, three bands above the nominal at tt and four below at ff, so the loop never sat at the bench's extrapolated lock point. At ff the loop bench exited with 1 because the model comparison gave no figure: "the transfer holds -433.7 to 418.1 mV, past the pump curve's -431.4 to 423.2 mV". Every other row of that run was met. The loop's figures are from the transistor run and do not depend on the model.

### The bench's lock point leaves the tuning range

With offsets on its references the ring runs 3.3 to 4.5 GHz at the nominal preset band and vctrl, a sigma of 5.8% at ss, 7.7% at tt and 9.1% at ff. The bench puts each seed's lock point on the nominal Kvco line in the nominal band, so a seed that runs 10% fast or slow gets a lock vctrl far outside the 0.2 to 0.5 V over which the steering tunes linearly (down to -0.008 V and up to 0.848 V at ff). Every seed without a lock point, and every seed whose phase exceeds 13 ps, has its lock point outside that span, 14 seeds at tt, 6 at ss and 20 at ff. Over the seeds that lock inside it the mean and sigma are -0.76 and 3.23 ps at tt (16 seeds), -1.70 and 3.80 ps at ss (24) and -4.52 and 5.15 ps at ff (10). The whole loop shows the same: seed 8 at tt and seed 16 at ff chose another band and locked within 4.3 ps at ref_clk.

The cause is the bench's method, which a ring without offsets never exercised: a chip picks its band after its own ring's offsets, and the bench does not. The fix, not made here, is for each seed to take its band and vctrl from the preset search on its own varied ring, as the loop bench does, which costs about seven ring runs a seed against the present one. Note also that the frequency spread itself is a design matter. A 9% sigma at ff takes a large part of the margin that the bands leave at the range's ends (3.14 GHz against 3.5 GHz, 5.37 GHz against 4.5 GHz), and the swing falls to 46% of nominal in the slowest seed. The ring's references, and not its bias current, set both, so the next step in the ring is to find which of its mirrors carry the spread. They were not run apart here.

### Each seed's lock point on its own band

With the ring's references varied, a seed's ring runs anywhere from 3.3 to 4.5 GHz at the nominal band and vctrl, and its lock point on the nominal Kvco line left the tuning window. The band search would put such a ring on another band. The bench now does the same. A seed whose lock point falls outside 0.2 to 0.5 V runs again on the band stepped by its frequency error over the 5.3% band step (`crissa.mismatch.next_band`), at most twice, and its detector is measured at the lock point and swing on that band. The swing and the bias currents at the preset band stay the seed's figures for the rows.

The bench with this change (`signoff sim signoff/crissa.toml mismatch --corner CORNER -j 1 --out build/work/lead/mismatch-CORNER`, schematic, the ring scaled by four and the widened filter, uncommitted on commit 3c89a41) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| seeds without a lock point | 0 | 0 | 0 |
| \|mean\| + 3 sigma (`static_error_ps`) | 9.32 ps | 12.77 ps | 18.72 ps |
| mean and sigma | -0.78 and 2.84 ps | -1.88 and 3.63 ps | -2.36 and 5.45 ps |
| nominal zero-charge phase | -1.37 ps | -3.07 ps | -2.04 ps |
| worst seed | 2, 5.35 ps | 2, 7.85 ps | 12, 12.63 ps |
| `bias_spread_pct` | 16.4% | 11.1% | 21.0% |
| `ring_min_swing_pct` (seed 1) | 54.6% | 67.9% | 46.1% |
| lock points | 0.239 to 0.490 V | 0.223 to 0.498 V | 0.220 to 0.484 V |
| processor minutes | 13.32 | 14.90 | 20.91 |

Every seed now has a lock point, but the static error under mismatch misses its 15 ps at ff, and the ring's smallest swing misses its 80% at every corner. Both come from the ring's references: the seeds whose rings swing least hold the detector's offset over the smallest slope. This is the first run of these rows with the references varied, and the references were not yet changed for it. More repeated instances (16 in place of 4 would halve the spread) or degeneration in the mirrors from Nds and Ndx to the stage tails are the remedies to try. The closed loop under seed 8 at tt and seed 16 at ff (runs above) locked with 2.13 and 4.25 ps at ref_clk, well inside the row, so the bench's figure, which puts each seed's detector at the nominal Kvco line with a sine of the seed's swing, may read high for the seeds far from nominal. That was not checked with a loop run of seed 12 at ff.


## Offsets on every ring stage

The draw now covers every device of the ring, and each of its three stages carries its own offsets. `crissa.mismatch.vary` writes a subcircuit that is instantiated more than once under the varied blocks out again after its definition, once for each instance, and points each X line at its own copy. The original definition stays in the netlist without offsets, and no varied block calls it any more. For the ring this gives `ring_stage_ring_x1`, `ring_stage_ring_x2` and `ring_stage_ring_x3`, called by X1, X2 and X3 of `ring`. A subcircuit called inside a copied one is copied for each path in the same way.

A device in a copy is drawn under its subcircuit's name, with its instance path ahead of its own name. The path starts at the nearest subcircuit above that is instantiated once, so the signal pair device of the first stage is drawn as block `ring_stage`, device `ring.x1.Nsp`. Every device that the earlier draw varied keeps its block and name, and with them exactly its offset. The draw now holds 468 devices: the 414 of before and 18 in each stage.

`crissa.mismatch.draw` checks the copies before it draws. It expects `ring_stage` three times under the varied blocks (`REPEATED`) and fails when the netlist has another count, for example a ring with no stage, or when another subcircuit under the varied blocks is instantiated more than once. No other such subcircuit exists today. The divider repeats `divider_tspc` and `divider_inv`, but the divider is not varied. The option to keep a block to its own devices (`own_only`) has been removed, and a named block that is itself instantiated more than once under the named blocks fails the draw, because the top level may still call its original. The loop bench's seeded runs (`CRISSA_MISMATCH_SEED`, `make mismatch-loop`) and the shares runs use the same draw.

| Group | Block | Devices |
|---|---|---|
| stage | ring_stage | every device of the three stage copies (pairs, tails and band switches) |

The bench also prints the spread of the seeds' ring frequencies at the preset band and vctrl (`ring_freq_sigma_pct`, `ring_freq_low_pct`, `ring_freq_high_pct`), in percent of the nominal ring's frequency, as a figure of the project's own with no row. A ring that does not oscillate, or whose run fails, counts as 0 Hz, which is 100% slow. It therefore sets the lowest figure and widens the sigma, and the bench logs its seed.

### Results

The runs below are on the working tree of 25 December 2026 (commit 6e96bd7 with this change and other uncommitted edits, among them one to `benches/loop.py`, which the bench imports), from the schematic, by `signoff sim signoff/crissa.toml mismatch --corner CORNER -j 1 --out build/work/mismatch/CORNER`. The three corners ran at once, beside other benches. The work tree at their start is kept as build/work/mismatch/start.diff.

| Figure | tt | ss | ff |
|---|---|---|---|
| seeds without a lock point | 0 | 0 | 1 (14) |
| \|mean\| + 3 sigma (`static_error_ps`) | 9.24 ps | 9.86 ps | not printed (bench failed), 23.21 ps over the 29 seeds that lock, computed from `seeds.txt` |
| mean and sigma | -0.63 and 2.87 ps | -1.89 and 2.65 ps | -2.59 and 6.87 ps (29 seeds) |
| nominal zero-charge phase | -1.37 ps | -3.07 ps | -2.04 ps |
| worst seeds | 7 (-6.36 ps), 8 (-6.03), 12 (-5.76) | 27 (-6.11 ps), 19 (-5.63), 8 (-5.25) | 12 (-24.45 ps), 23 (-16.32), 8 (-13.65), from `seeds.txt` |
| `bias_spread_pct` | 16.44% | 11.15% | 20.98% |
| `ring_min_swing_pct` (seed) | 56.67% (1) | 68.93% (30) | 47.63% (1) |
| seeds under 80% of the nominal swing | 11 | 8 | 10 |
| `ring_freq_sigma_pct` | 8.31% | 6.30% | 9.92% |
| `ring_freq_low_pct` (seed) | -19.82% (14) | -13.53% (14) | -25.27% (14) |
| `ring_freq_high_pct` (seed) | +14.28% (29) | +12.64% (29) | +14.79% (29) |
| lock points | 0.205 to 0.476 V | 0.210 to 0.431 V | 0.203 to 0.516 V |
| processor minutes | 17.05 | 18.13 | 26.75 |

Against the draw with the stages left out (9.32, 12.77 and 18.72 ps, smallest swing 54.6, 67.9 and 46.1%, bias spread 16.4, 11.1 and 21.0% at tt, ss and ff), the static error fell slightly at tt and by 2.9 ps at ss, and rose at ff, where one seed now has no lock point. The smallest swing moved by 1 to 2% at each corner and still misses its 80% at all three. The bias spread is the bias block's own and did not change. The frequency sigma rose from 7.7, 5.8 and 9.1% to 8.3, 6.3 and 9.9%, and the slowest ring is seed 14's at every corner. The seeds that move the static error at ff (12, 23, 8 and 22) all lock between 0.203 and 0.218 V, at the bottom of the tuning window. Why they do was not investigated.

Seed 14 fails at ff because the bench stops searching too early. Its ring runs at 2.989 GHz on the preset band 24, 25% slow. The bench's two band steps took it to band 18 (3.548 GHz) and band 16 (3.779 GHz), where the lock point of 0.516 V lies above the 0.5 V end of the tuning window. The bench allows two steps (`BAND_TRIES`), so the band that the loop's own search would reach next was not tried. A third step was not run here.

## Each seed on the band that the search keeps

The band search of the control logic holds vctrl at vdd/2 and keeps the band whose count lies nearest 128, which is the band nearest 4.0 GHz at vdd/2 (datasheet, Band search). The bench now does the same for every seed (`crissa.mismatch.nearest_band`). Every band runs at the preset vctrl, and its frequency at vdd/2 is taken on the preset band's Kvco line. The code first jumps by the number of 5.3% band steps that the frequency lies from 4.0 GHz. A band that lies within (1 - 0.35)/2 of a step from 4.0 GHz is kept at once, as in the loop-gain bench, and otherwise its neighbour toward 4.0 GHz is run and the nearer of the two is kept. At most four more bands run for a seed. The nominal ring keeps the preset band, which the loop bench found nearest on the nominal cells.

Before, a seed stepped bands only while its lock point lay outside 0.2 to 0.5 V, at most twice. Seeds then locked anywhere in the window, and the static error followed the lock point: at ff the four seeds that locked between 0.203 and 0.218 V gave -11.9 to -24.4 ps, while no seed that locked between 0.25 and 0.45 V gave more than 7.5 ps. A chip's own search never leaves its loop there, so the bench judged seeds at lock points that the product does not reach.

The bench with this change alone, on the circuits of commit 8e7d31b (`signoff sim signoff/crissa.toml mismatch --corner CORNER -j 1 --out build/work/lead/mm-CORNER`, schematic, beside other benches) gave:

| Figure | ss | ff |
|---|---|---|
| seeds without a lock point | 0 | 0 |
| \|mean\| + 3 sigma (`static_error_ps`) | 8.12 ps | 9.43 ps |
| mean and sigma | -1.50 and 2.21 ps | -1.01 and 2.81 ps |
| worst seed | 27, 6.11 ps | 11, 7.08 ps |
| lock points | 0.293 to 0.380 V | 0.323 to 0.413 V |
| processor minutes | 24.91 | 34.58 |

Seed 14 at ff, 25% slow on band 24, now locks on band 14 at 0.329 V with -1.28 ps. The swing and bias rows are taken at the preset band and do not change with the band search. The extra band runs cost a few processor minutes a corner, and the bench's time-out is 90 minutes, as the loop bench's.

### On the final ring and bias

With the bias's fifth attempt and the ring's stage devices split into instances, the draw holds 516 devices. The sign-off run of `.ci/run` on a clean clone of commit f2aea48 (build/signoff/crissa/spec/mismatch/CORNER in that clone, schematic) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| seeds without a lock point | 0 | 0 | 0 |
| \|mean\| + 3 sigma (`static_error_ps`) | 6.70 ps | 8.37 ps | 9.28 ps |
| mean and sigma | -0.76 and 1.98 ps | -1.67 and 2.23 ps | -1.18 and 2.70 ps |
| worst seed | 6, 4.80 ps | 6, 6.28 ps | 19, 7.38 ps |
| `bias_spread_pct` | 13.05% | 9.81% | 16.01% |
| `ring_min_swing_pct` (seed) | 58.62% (1) | 70.70% (30) | 50.91% (1) |
| `ring_freq_sigma_pct` | 8.23% | 6.38% | 9.67% |
| lock points | 0.309 to 0.387 V | 0.293 to 0.379 V | 0.319 to 0.402 V |
| processor minutes | 25.10 | 28.02 | 38.79 |
| wall minutes | 37.28 | 40.42 | 45.51 |

The static error under mismatch and the bias spread are met at every corner, and the swing is not. The run shared the machine with margin runs at low priority, so its wall minutes are high.

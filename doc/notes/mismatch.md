# Mismatch bench

The bench `mismatch` (`benches/mismatch.py`) measures the detector's zero-charge phase under threshold mismatch and gives the figure of the specification's row static_phase_error_mismatch. It takes the netlist that signoff hands it and writes one copy for each of 30 fixed seeds, in which every device of the detector (`sspd`), the reference buffer (`refbuf`) and the bias (`bias`) gets its own `delvtrand`, drawn from a normal distribution with a sigma of 15 mV by numpy's `default_rng(seed)` for seeds 1 to 30. The loop filter is the detector's load in the bench and carries no mismatch. `crissa.mismatch.vary` writes the offsets, in the order of the device lines, and it includes any subcircuit that the named blocks call.

The figure is the magnitude of the mean plus three times the sample sigma of the 30 zero-charge phases. The phase runs from ring phase 1's rising zero crossing at the detector pins (`vp`, `vn`) to the mid-supply crossing of `ref_clk`, which drives the switch gates, so the buffer's delay is included. It is negative when the ring crosses before the sampling edge, as in the detector bench.

| Figure | Meaning |
|---|---|
| `static_error_ps` | \|mean\| + 3 sigma over the seeds |
| `mean_ps`, `sigma_ps` | mean and sample sigma (n-1) of the seeds' phases |
| `nominal_ps` | zero-charge phase of the netlist without mismatch |
| `worst_seed`, `worst_seed_ps` | the seed with the largest magnitude, and that magnitude |
| `seeds`, `sigma_mv` | 30 and 15 |
| `bench_minutes`, `bench_cpu_minutes` | wall and processor time of the whole bench |

A seed whose run fails, or whose charge does not cross zero within a quarter of the ring's period (62.5 ps) either side of the edge, fails the bench. Beyond a quarter period the held voltage falls as the crossing moves later, so such a seed has no lock point. The bench still runs every seed, writes `phases_ps.txt` (nan for a failed seed) and logs the mean and sigma of the seeds that were measured, and then exits with 1 without printing figures.

## Sign and unit of delvtrand

`delvtrand` is an instance parameter of the BSIM-CMG OSDI model, in volts. A one-fin `nmos_lvt` at 0.25 V gate and 0.7 V drain (tt, 25 °C) carried 0.943 µA with no offset, 1.391 µA with `delvtrand=0.015` and 0.614 µA with `delvtrand=-0.015`. With no offset and the gate at 0.265 V and 0.235 V it carried the same 1.391 µA and 0.614 µA to four digits. A one-fin `pmos_lvt` at 0.25 V source-gate behaved the same way (0.875, 1.214 and 0.611 µA, and 1.214 µA at 0.265 V). A positive `delvtrand` therefore lowers the magnitude of the threshold by its own value for both polarities. The sigma is symmetric, so the sign does not change the figure.

## Method

Each run is one reference cycle of the detector bench's fixture (bias with the unused branches on diodes, reference buffer fed through 50 Ω, detector fed by a 4 GHz sine of 87.5 mV a side through 600 Ω, loop filter through an ammeter at 0.375 V). The reference rises 1 ns into the run, with the buffer's latch started low by `.ic`, so the sampling edge needs no settling cycle. The charge into vctrl is taken from 0.25 ns before the edge to 2.2 ns after it, which holds the whole pump pulse. The crossing offset and the charge come from `crissa.mismatch.cycle_point`.

Time steps are at most 3 ps, and a dummy PWL source with a corner every picosecond from 50 ps before the expected edge to 50 ps after it makes ngspice step on each corner there. The switch's turn-off needs the fine steps. At tt uniform steps of 2 ps and 3 ps moved the zero by 0.2 to 0.3 ps against 1 ps steps, while 3 ps steps with the fine window moved it by 0.01 ps. A run then takes less than half the Newton iterations of a 1 ps run of the same length.

The nominal netlist is run first with the crossing 0 ps and 16 ps ahead of the edge, as the detector bench does, and then at the zero of the line through them. Each seed starts at the nominal zero and is then aimed at the zero of its own runs (the nominal slope after one run, the line through the nearest two after that) until a run lies within 1.5 ps of the zero, at most five runs. The zero is interpolated between the two neighbouring runs whose charges differ in sign, or extrapolated from the two of least charge. The crossing at the detector pins lags the source's by about 2 ps at tt (the 600 Ω into the buffer's input), so each aim is corrected by the last run's lag.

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

## Results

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

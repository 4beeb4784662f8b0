# Bias

The bias block is a beta multiplier. Nn1 and Nn2 run at equal currents set by the PMOS mirror Np1/Np2, so the difference of their gate-source voltages appears across Rs (927.5 Ω, about 0.15 V at tt). Each core branch carries about 160 µA. Four PMOS outputs source current into the diode-connected NMOS of the receiving blocks: 320 µA to the ring and 20 µA to each of the others. A receiving block's gm follows 1/Rs and with it the resistor loads that share the same rscale.

Every group of the core and of the mirrors is written as separate instances, because the mismatch model gives each instance its own 15 mV threshold offset whatever its size. N instances in parallel average the offset to about 15 mV/√N, while one wide device keeps all of it. A wider instance does not help, so the fins of a group only set its current density.

| Group | Instances | Fins | Role |
|---|---|---|---|
| Nn1 | 14 | 16 each | NMOS diode, weak inversion at 0.7 µA a fin |
| Nn2 | 12 | 9 lvt of 2400, 3 slvt of 576 | wide side of the pair, source on Rs |
| Np1 | 4 | 64 each | PMOS mirror into na, on Rp1 |
| Np2 | 24 | 12 lvt of 6, 12 slvt of 3 | PMOS diode on pg, no source resistor |
| Np3 (ib_ring) | 16 | 32 each | twice Np1, on Rp3 |
| Np4 (ib_sspd) | 16 | 2 each | an eighth of Np1, on Rp4 |
| Np5 (ib_dzpump), Np6 (ib_outbuf) | 4 each | 8 each | an eighth of Np1, on Rp5 and Rp6 |

Np1 and every output have their own source resistor (Rp1 and Rp3 to Rp6, scaled by rscale) with 85 mV across it at tt, and they run at 0.63 µA a fin. The degeneration divides the effect of a PMOS offset on the copy and also raises the output resistance of the mirrors. Np2, the diode that sets pg, has no resistor. Each output then settles where its own drop balances the difference of its gate voltage from Np2's, so it follows the core current only logarithmically. A change of the core current reaches the outputs reduced to about 40% at ff, and the offsets of Nn1, Nn2 and Np1 are reduced with it. The offsets of Np2 and of each output's own group still count in full.

The mirrors are pmos_slvt for headroom. Np2 mixes lvt and slvt instances, because an output held against an undegenerated diode behaves like a second beta multiplier. With all of Np2 slvt the outputs followed temperature over R and rose 14% from tt to ss, and with all of Np2 lvt the fixed threshold step took over and ff came out 12% above tt (DC runs /work/scratch/bias/fast/g_9_CORNER and k_24_2_CORNER). Nn2 mixes lvt and slvt instances for the same reason in the core (all lvt gave +9% at ss and all slvt +8% at ff). Nsd of the start-up is nmos_slvt for the reason given under the failures below.

The block has 106 BSIM-CMG devices, against 18 in the first core.

A weak start-up pulls current from the PMOS diode into na while na is low. Once the core runs, Nsd holds su near vss and only the small current of the series pull-up flows. pd high pulls na to vss, pulls the PMOS gate pg to vdd and holds su low. It also turns off Npd4, which feeds Np2 and every mirror resistor from vdd, and Npd5 holds that feed (vsw) at vss, so every output is off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| pd | input | power-down, CMOS level, high turns every output off |
| ib_ring | output | 320 µA at tt, sourced from vdd into a diode-connected NMOS at 0.3 to 0.45 V |
| ib_sspd, ib_dzpump, ib_outbuf | output | 20 µA each at tt, sourced from vdd into a diode-connected NMOS at 0.3 to 0.45 V |

## Results

Every figure comes from the schematic, in the working tree of 25 December 2026. The rows marked "before" are the committed design of commit 8e7d31b, measured by the same method. The cold crossing is ss at -40 °C and 0.665 V with the passives at 1.2, and the hot crossing is ff at 125 °C and 0.665 V with the passives at 0.8.

The currents and the headroom come from DC operating points of the block alone into loads like the real ones: ib_ring into four 32-fin nmos_lvt diodes with l=42n (the ring's Nib), ib_sspd into two 1-fin nmos_lvt diodes, and ib_dzpump and ib_outbuf into 2-fin diodes (runs /work/scratch/bias/fast/prod_CONDITION, and base_CONDITION before). ib_dzpump and ib_outbuf come out equal to ib_sspd within 0.01 µA.

| Current (µA) | tt | ss | ff | cold | hot |
|---|---|---|---|---|---|
| ib_ring | 309.6 | 324.0 | 327.6 | 220.7 | 476.2 |
| ib_ring, before | 318.0 | 332.3 | 334.2 | 219.8 | 502.1 |
| ib_sspd | 19.17 | 19.50 | 20.35 | 13.69 | 28.97 |
| ib_sspd, before | 19.62 | 19.50 | 20.75 | 13.60 | 29.87 |

The spread is three sigma over the mean for seeds 1 to 30. Two methods were used. The first varies the bias alone with `crissa.mismatch.vary(text, ["bias"], seed, 0.015)` in the DC runs above (runs /work/scratch/bias/fast/prod_sN_CONDITION and base_sN_CONDITION). For the committed design at ff it gives 20.89% and 20.29%, the same figures as ring runs that vary the bias group alone. The second applies the mismatch bench's draw to every block and reads the bias currents while the ring runs at its preset band and vctrl with the detector and the output buffer as its loads, as the bench does (scratch ring runs, /work/scratch/bias/new_CORNER_all).

| Spread (%) | tt | ss | ff | cold | hot |
|---|---|---|---|---|---|
| ib_ring, bias varied | 12.95 | 9.59 | 15.81 | 15.61 | 9.90 |
| ib_sspd, bias varied | 12.97 | 8.33 | 16.09 | 15.74 | 9.14 |
| ib_ring, bias varied, before | 16.33 | 10.85 | 20.89 | 20.72 | 11.28 |
| ib_sspd, bias varied, before | 15.62 | 8.35 | 20.29 | 19.98 | 9.23 |
| ib_ring, every block varied | 13.05 | 9.81 | 15.90 | not run | not run |
| ib_sspd, every block varied | 12.85 | 7.91 | 16.01 | not run | not run |
| ib_ring, every block varied, before | not run | not run | 20.98 | not run | not run |
| ib_sspd, every block varied, before | not run | not run | 20.21 | not run | not run |
| the larger, mismatch bench, before | 16.44 | 11.15 | 20.98 | not run | not run |

The ring runs of the committed design at ff are in /work/scratch/bias/base_ff_all, and they match the mismatch bench's 20.98%. Every ring run took the cells of the mismatch bench's own runs (build/work/mismatch/CORNER/spec/mismatch/CORNER/cells.spice) with only the bias replaced.

The bias_spread row (at most 20%) is met at tt, ss and ff by both methods, with 4 points to spare at ff. The mismatch bench itself has not been run on this design, so the row's own figure is still the committed one until the next sign-off run. With 30 seeds the estimate of a sigma carries about ±13% of its own, so 16% at ff is clear of the limit but not by a wide margin.

The testbench was run with `signoff sim signoff/crissa.toml bias_tb --corner CORNER -j 1`, which applies the bias_startup_cold row's -40 °C and 0.665 V at every corner (runs build/work/bias/tb5-CORNER), and again with `--at temp` and `--at vdd` set to the corner's own values (runs build/work/bias/tb5-CORNER-own). The rows marked "before" are raw ngspice runs of the same decks with the committed bias in place (/work/scratch/bias/tb_before/RUN).

| bias_tb figure | tt | ss | ff | tt, -40 °C, 0.665 V | ss, -40 °C, 0.665 V | ff, -40 °C, 0.665 V |
|---|---|---|---|---|---|---|
| startup_ns | 86.1 | 93.5 | 75.5 | 83.5 | 85.5 | 82.5 |
| startup_ns, before | 88.2 | 93.8 | 78.0 | 85.4 | 86.9 | 84.7 |
| ib_pd_na | 0.017 | 0.031 | 0.010 | 0.008 | 0.008 | 0.009 |
| ib_pd_na, before | 0.008 | 0.015 | 0.005 | 0.004 | 0.004 | 0.004 |
| idd_ua | 678.2 | 658.9 | 726.0 | 574.9 | 483.2 | 714.9 |
| idd_ua, before | 687.6 | 657.8 | 736.7 | 576.1 | 479.4 | 721.4 |

The bias_startup_cold row (at most 100 ns at ss) is met with 85.5 ns. The power-down leakage doubled with the outputs' fins and stays below 0.04 nA. Note that bias_tb loads ib_ring with a 16-fin diode, which is too small for 320 µA, so its ib_ring_ua reads low and is not the ring's current.

The noise of the outputs and their supply sensitivity were not measured again on this design. The core's noise reaches the outputs reduced in the same way as its offsets, and Np2's own noise in full.

## Headroom

The figures come from the DC runs of the Results section. The earlier table of these notes (0.126 V on Np4 and 0.125 V on Nn2 at ss) was taken with the loads of the 80 µA version, so the committed design was measured again here.

| Voltage (V) | tt | ss | ff | cold | hot |
|---|---|---|---|---|---|
| Np3 source-drain, into the ring's load | 0.285 | 0.218 | 0.337 | 0.251 | 0.238 |
| Np3, before | 0.281 | 0.214 | 0.334 | 0.251 | 0.229 |
| Np4 source-drain, into the detector's load | 0.215 | 0.129 | 0.280 | 0.193 | 0.148 |
| Np4, before | 0.210 | 0.129 | 0.277 | 0.194 | 0.140 |
| Nn2 drain-source | 0.250 | 0.185 | 0.299 | 0.225 | 0.193 |
| Nn2, before | 0.211 | 0.129 | 0.270 | 0.198 | 0.134 |

Np4 at ss keeps its 0.129 V, and the cold crossing loses 1 mV. Every other figure is the same or higher, and Nn2 gains the 56 mV that Rp2 used to take at ss. The sspd output at ss is still in the soft knee of the FinFET output curve, so Rp4 cannot grow.

## Spread attempts

At -40 °C with the passives at 0.8 the drops across Rs and across the mirror resistors are smallest and gm/I is largest, so every offset counts most at ff and at the cold crossing. Because the drops are set by the core, which holds gm·R, each drop at ff is about 0.85 of its tt value and at ss about 1.2, whatever the resistor. A resistor that gives more degeneration at ff therefore takes the same share of headroom at ss, where Np4 and Nn2 have none to spare.

Five versions were measured on the same 30 seeds, from the schematic. The first three were measured with scratch ring runs that varied the bias alone, the fourth with the mismatch bench and the fifth with the DC runs of the Results section.

| Attempt | Devices | Change | ib_ring spread tt, ss, ff | ib_sspd spread tt, ss, ff | Run |
|---|---|---|---|---|---|
| 1 | 87 | 10 instances each in Nn1 and Nn2, 16 in Np2, 12 in Np3, Rs 4.05 kΩ | not kept, 11.8%, 23.6% | not kept, 8.7%, 22.3% | build/work/bias/mc-h1 |
| 2 | 106 | every group degenerated by 85 mV, at 80 µA on ib_ring | 16.3%, 10.8%, 20.9% | 15.6%, 8.2%, 20.3% | build/work/bias/mc-final |
| 3 | 156 | twice the instances in Nn1 and Nn2 (28 and 24), Np2 as 32 single fins, Np3 as 32 instances of 2 fins | 15.1%, 9.3%, 20.4% | 15.4%, 7.7%, 21.0% | build/work/bias/mc-v2 |
| 4 | 106 | the second at four times the core current (160 µA a branch, 320 µA on ib_ring), every core instance four times wider | 16.4%, 11.2%, 21.0% (the larger of the two outputs) | | build/work/mismatch/k4-CORNER |
| 5 | 106 | the fourth with Rp2 removed, Np2 as 12 lvt and 12 slvt instances, Np1 and the outputs at half the density | 13.0%, 9.6%, 15.8% | 13.0%, 8.3%, 16.1% | /work/scratch/bias/fast/prod_sN_CORNER |

The fifth is kept. It meets the row at every corner, adds no device and keeps every device name, so each seed draws the same offsets as before.

A sensitivity run at ff, varying one group at a time over the 30 seeds in the DC runs, shows where the gain came from (three sigma, %, runs /work/scratch/bias/fast/base_GROUP_sN_ff and prod_GROUP_sN_ff).

| Group | Nn1 | Nn2 | Np1 | Np2 | Np3 | Np4 |
|---|---|---|---|---|---|---|
| fourth attempt | 11.2 | 10.1 | 4.2 | 10.3 | 10.7 (ib_ring) | 11.4 (ib_sspd) |
| fifth attempt | 4.6 | 4.3 | 1.9 | 9.4 | 11.7 (ib_ring) | 12.5 (ib_sspd) |

The core groups and Np1 now reach the outputs at about 40% of their former share. With Np2 in weak inversion the ratio would be n·UT/(n·UT + I·R), about 0.27 at ff, and Np2's moderate inversion makes it larger. Np3 and Np4 rose a little, because at half the density their gm/I is larger. Np2, Np3 and Np4 are what remains. Np4 cannot take more degeneration at ss, and more instances of Np3 and Np4 would add devices to every ring deck of the project. The lvt share of Np2 was chosen for the headroom above. With 16 of the 24 instances lvt the spread at ff fell to 15.2% and 15.3%, but ff and the cold crossing gave 3 to 5% more current and Np4 lost 8 mV at the cold crossing (runs /work/scratch/bias/fast/m_16_6_3_CONDITION).

The same draw depends on the device names. A copy of the second attempt whose devices had other names (No_ring in place of Np3, Nsw in place of Npd4), and so other offsets for the same seeds, gave 19.9% and 18.7% at ff (build/work/bias/mc-k1).

An earlier sensitivity run of the third attempt at ff (15 mV on one instance of each group, scaled by the square root of the group's count, build/work/bias/sens-v2ff) predicted a sigma of 5.6% on ib_ring and 6.1% on ib_sspd, made of Np4 (3.6%), Np2 (3.1%), Nn1 (2.8%), Np3 (2.6%), Nn2 (2.0%) and Np1 (1.7%). It explains why more instances in the core did not help while every mirror carried the core's current one for one. The fourth attempt scaled the core by four for the ring's noise. A wider instance carries the same 15 mV offset as a narrow one in this draw, so the spread did not move (`signoff sim signoff/crissa.toml mismatch --corner CORNER -j 1 --out build/work/mismatch/k4-CORNER`, with the offsets on the ring's references as well).

## Results of the 80 µA version

The figures below were measured on the second attempt, with 40 µA a core branch and 80 µA on ib_ring, before the core was scaled by four. They are kept for the comparison with the first core.

Every figure comes from the schematic. The currents and the spread were measured into loads like the real ones: ib_ring into a 32-fin nmos_lvt diode with l=42n (the ring's Nib), ib_sspd into two 1-fin nmos_lvt diodes, ib_dzpump into a 4-fin diode with l=42n and ib_outbuf into a 2-fin diode. Each run is a 300 ns transient with the supply ramped over the first 100 ns, and the values are read at its end. The spread runs apply `crissa.mismatch.vary(text, ["bias"], seed, 0.015)` for seeds 1 to 30 and put no offset on the loads. The runs are in build/work/bias/mc-final (that version) and build/work/bias/mc-before (the 19-device first core). The cold crossing is ss at -40 °C and 0.665 V.

| Figure | tt | ss | ff | cold |
|---|---|---|---|---|
| ib_ring into the ring's load (µA) | 79.45 | 82.88 | 83.52 | 54.91 |
| ib_sspd into the detector's load (µA) | 19.62 | 19.41 | 20.75 | 13.60 |
| ib_ring spread, 3σ/mean | 16.3% | 10.8% | 20.9% | 20.7% |
| ib_ring worst seed (µA) | 90.44 (seed 25) | 90.48 (seed 3) | 98.09 (seed 25) | 64.40 (seed 25) |
| ib_sspd spread, 3σ/mean | 15.6% | 8.2% | 20.3% | 19.9% |
| ib_sspd worst seed (µA) | 21.97 (seed 18) | 18.29 (seed 20) | 18.13 (seed 15) | 11.91 (seed 15) |
| startup_ns, bias_tb | 88.5 | 93.9 | 78.2 | 87.2 |
| ib_pd_na, bias_tb | 0.0023 | 0.0046 | 0.0016 | 0.0010 |
| idd_ua, bias_tb | 221.4 | 213.0 | 239.8 | 154.3 |

The bias_tb figures come from `signoff sim signoff/crissa.toml bias_tb --corner CORNER` with `--at temp` and `--at vdd` set to the corner's own values (runs build/work/bias/tb-tt, tb-ss and tb-ff), and without them for the cold crossing, which is the row's own condition (run build/work/bias/tb-cold). At the hot crossing (ff, 125 °C, 0.665 V) the outputs give 125.3 µA and 29.77 µA, with a spread of 11.2% and 9.1%.

Note that bias_tb then loaded every output with a 4-fin diode. That diode is too small for 80 µA, so its ib_ring_ua reads low (75.6, 63.2, 82.1 and 53.2 µA at tt, ss, ff and cold) and is not the ring's current.

### Against the first core

The first core was measured on a copy in build/work/bias/before, with the same loads and method (run build/work/bias/mc-before).

| Figure | tt | ss | ff | cold |
|---|---|---|---|---|
| ib_ring, first core (µA) | 80.58 | 81.64 | 82.38 | 52.27 |
| ib_ring, 80 µA version | -1.4% | +1.5% | +1.4% | +5.1% |
| ib_sspd, first core (µA) | 19.62 | 19.07 | 20.30 | 12.82 |
| ib_sspd, 80 µA version | 0.0% | +1.8% | +2.2% | +6.1% |
| ib_ring spread, first core | 174.5% | 112.5% | 221.9% | 220.4% |
| ib_sspd spread, first core | 149.5% | 95.2% | 189.7% | 187.2% |

With the first core some seeds put ib_ring anywhere from 14 µA to 183 µA at tt.

The current noise into the ring's load at tt fell from 19.2 to 7.5 pA/√Hz at 1 MHz and from 17.0 to 7.4 pA/√Hz at 10 MHz (`.noise` with the default sparse solver, output taken as the current of the load through a 1 Ω CCVS, run build/work/bias/noise). The larger drop across Rs lowers the core's share and the degeneration lowers that of the PMOS mirrors.

Over a ±5% supply at tt the outputs of the 80 µA version moved by -1.0% and +0.8% (ib_ring) and -1.4% and +1.0% (ib_sspd), against -4.3% and +3.9% and -4.6% and +4.2% before (runs build/work/bias/supply-final-VDD and supply-bias-VDD).

With the first core the start-up took 91.3, 94.3 and 87.5 ns at tt, ss and ff and 90.6 ns at the cold crossing (runs build/work/jitter/bias_tb-CORNER and the crossings runs). The output leaked 1.21, 54.7 and 0.02 nA with pd high.

## Output current does not follow 1/R over the corners

At a fixed temperature the output follows Rs. Over the corners the temperature moves the drop across Rs the other way, so ss and ff both give close to the tt current. This is expected of a beta multiplier: it holds gm·R, not the current, constant. Blocks that need a current in proportion to 1/R must not rely on this block for it.

## Failures during the redesign

- Start-up fed the core when cold. With Nn1 in weak inversion na sits near 0.28 V at ff, where the lvt Nsd no longer pulled su low. Nst then fed the core, the ff output sat 10.5% above the first core's instead of 2.9%, and a 15 mV offset on Nsd alone moved the outputs by 7%. Nsd was made nmos_slvt, which removed both.
- Power-down leaked through the new switch. With Npd4 alone, its own leakage (about 6 nA a fin at ss) flowed through the mirror resistors into the outputs and ib_pd_na rose to 274 nA at ss. Npd5 now holds vsw at vss in power-down.
- Nn2 ran out of headroom. With lvt mirrors, 90 mV of degeneration and 0.16 V across Rs, Nn2 had only 55 to 60 mV of drain-source voltage at ss and at the hot crossing. The mirrors were moved to pmos_slvt with the switch Npd4, which gave back about 40 mV on pg.
- Lower mirror density did not help. A version with the PMOS at 0.6 µA a fin and 75 mV of degeneration gained pg headroom but had a larger gm/I, and its predicted sigma was 11% against 9% for 1.25 µA a fin and 90 mV (sensitivity runs build/work/bias/sens-e5 and sens-b3).
- A detector run could not find its operating point. In the first sign-off run with this design, the loop bench's sine run at ff (vctrl 0.390 V) failed its operating point on `xbias.na` through every gmin and source stepping, while the stepped run of the same fixture converged. A `.nodeset` of 0.27 V on na and 0.36 V on pg, near their values at every corner, let it converge. The pump runs of `crissa.pump` and the mismatch bench now retry once from that guess, so every deck that converged before runs exactly as before.
- The DC operating point did not converge for the first core at ff with the mismatch runs, so every spread run is a transient with a supply ramp instead. This also checks that each seed starts.

## First cut gave 36 µA

The first cut used 5 kΩ for Rs. Nn1 and Nn2 then sat in strong inversion, where the current goes as 1/R², and each output gave 36 µA. Rs was raised to 7.8 kΩ, which gave 20 µA at tt.

## Core noise moved the ring's frequency

The model bench's jitter estimate (see the model's notes) found that the shot noise of the core reached every tail of the ring at once, through ib_ring and the ring's own reference chain. At tt the first core gave 65% of the noise power on the ring's signal tail reference at 10 MHz. The core was then scaled to 40 µA a branch, and this design keeps that current.

An RC low-pass on the ring's copy of the bias was tried first and dropped. With a pole low enough to help (318 kHz) the ring's tail current needed 2.8 µs after the supply ramp to come within 1%, while the cold start allows the bias 0.1 µs.

## Start-up stalled in the testbench at ss and -40 °C

At ss, -40 °C and 0.665 V the transient of bias_tb stopped with a time step too small at 55.9 ns, on the node of the supply ramp. The ramp had reached 0.37 V there, and the core was just leaving its zero-current state. The same netlist ran through with 10 ps steps and with gear integration. In the 10 ps run su fell from 0.34 V to 2 mV within 0.5 ns, most of it in 0.15 ns, na rose from 0.21 V to 0.31 V within 0.6 ns, and the core then followed the ramp. The circuit therefore starts, and the stall came from the bench's 0.2 ns steps, which trapezoidal integration could not cut short enough across this edge. A 1 Ω resistance in series with the ramp source did not help.

Over a sweep of tt, ss and ff at -40, 0, 25, 85 and 125 °C and 0.665, 0.7 and 0.735 V (raw ngspice with the bench deck), the old bench stalled at 2 of the 45 points with the passives at 1.2 (ss at -40 °C with 0.665 and 0.735 V) and at 2 with the passives at 0.8 (ss at -40 °C with 0.735 V, ff at -40 °C with 0.665 V). With the step held to 50 ps every point of both sweeps ran, and so did every point of the first sweep with 100 ps. The bench now holds the step to 50 ps. That sweep was made with the first core and has not been repeated for this design.

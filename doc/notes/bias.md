# Bias

The bias block is a beta multiplier. Nn1 and Nn2 run at equal currents set by the PMOS mirror Np1/Np2, so the difference of their gate-source voltages appears across Rs (3.71 kΩ, about 0.15 V at tt). Each core branch carries about 40 µA. Four PMOS outputs source current into the diode-connected NMOS of the receiving blocks: 80 µA to the ring and 20 µA to each of the others. A receiving block's gm follows 1/Rs and with it the resistor loads that share the same rscale.

Every group of the core and of the mirrors is written as separate instances, because the mismatch model gives each instance its own 15 mV threshold offset whatever its size. N instances in parallel average the offset to about 15 mV/√N, while one wide device keeps all of it.

| Group | Instances | Fins | Role |
|---|---|---|---|
| Nn1 | 14 | 4 each | NMOS diode, weak inversion at 0.7 µA a fin |
| Nn2 | 12 | 9 lvt of 600, 3 slvt of 144 | wide side of the pair, source on Rs |
| Np1 | 4 | 8 each | PMOS mirror, drives na |
| Np2 | 24 | 8 of 2, 16 of 1 | PMOS diode on pg, 1.25 µA a fin |
| Np3 (ib_ring) | 16 | 4 each | twice Np2 |
| Np4 (ib_sspd) | 16 | 1 each | half of Np2 |
| Np5 (ib_dzpump), Np6 (ib_outbuf) | 4 each | 4 each | half of Np2 |

Every PMOS group has its own source resistor (Rp1 to Rp6, scaled by rscale) with 85 mV across it at tt. The degeneration divides the effect of a PMOS offset on the copy and also raises the output resistance of the mirrors. The mirrors are pmos_slvt, because the lvt mirrors with their degeneration left Nn2 only 55 mV of drain-source voltage at ss. Nn2 mixes lvt and slvt instances. With all lvt the drop across Rs follows temperature and the output rose by 9% at ss, and with all slvt the fixed threshold step took over and the output rose by 8% at ff. Nsd of the start-up is nmos_slvt for the reason given under the failures below.

The block has 106 BSIM-CMG devices, against 18 in the first core.

A weak start-up pulls current from the PMOS diode into na while na is low. Once the core runs, Nsd holds su near vss and only the small current of the series pull-up flows. pd high pulls na to vss, pulls the PMOS gate pg to vdd and holds su low. It also turns off Npd4, which feeds every mirror resistor from vdd, and Npd5 holds that feed (vsw) at vss, so every output is off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| pd | input | power-down, CMOS level, high turns every output off |
| ib_ring | output | 80 µA at tt, sourced from vdd into a diode-connected NMOS at 0.3 to 0.45 V |
| ib_sspd, ib_dzpump, ib_outbuf | output | 20 µA each at tt, sourced from vdd into a diode-connected NMOS at 0.3 to 0.45 V |

## Results

Every figure comes from the schematic. The currents and the spread were measured into loads like the real ones: ib_ring into a 32-fin nmos_lvt diode with l=42n (the ring's Nib), ib_sspd into two 1-fin nmos_lvt diodes, ib_dzpump into a 4-fin diode with l=42n and ib_outbuf into a 2-fin diode. Each run is a 300 ns transient with the supply ramped over the first 100 ns, and the values are read at its end. The spread runs apply `crissa.mismatch.vary(text, ["bias"], seed, 0.015)` for seeds 1 to 30 and put no offset on the loads. The runs are in build/work/bias/mc-final (this design) and build/work/bias/mc-before (the committed 19-device bias). The cold crossing is ss at -40 °C and 0.665 V.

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

Note that bias_tb still loads every output with a 4-fin diode. That diode is too small for 80 µA, so its ib_ring_ua reads low (75.6, 63.2, 82.1 and 53.2 µA at tt, ss, ff and cold) and is not the ring's current.

## Against the first core

The committed bias was measured first, on a copy in build/work/bias/before, with the same loads and method (run build/work/bias/mc-before).

| Figure | tt | ss | ff | cold |
|---|---|---|---|---|
| ib_ring, first core (µA) | 80.58 | 81.64 | 82.38 | 52.27 |
| ib_ring, this design | -1.4% | +1.5% | +1.4% | +5.1% |
| ib_sspd, first core (µA) | 19.62 | 19.07 | 20.30 | 12.82 |
| ib_sspd, this design | 0.0% | +1.8% | +2.2% | +6.1% |
| ib_ring spread, first core | 174.5% | 112.5% | 221.9% | 220.4% |
| ib_sspd spread, first core | 149.5% | 95.2% | 189.7% | 187.2% |

With the first core some seeds put ib_ring anywhere from 14 µA to 183 µA at tt.

The current noise into the ring's load at tt fell from 19.2 to 7.5 pA/√Hz at 1 MHz and from 17.0 to 7.4 pA/√Hz at 10 MHz (`.noise` with the default sparse solver, output taken as the current of the load through a 1 Ω CCVS, run build/work/bias/noise). The larger drop across Rs lowers the core's share and the degeneration lowers that of the PMOS mirrors.

Over a ±5% supply at tt the outputs now move by -1.0% and +0.8% (ib_ring) and -1.4% and +1.0% (ib_sspd), against -4.3% and +3.9% and -4.6% and +4.2% before (runs build/work/bias/supply-final-VDD and supply-bias-VDD).

The start-up took 91.3, 94.3 and 87.5 ns at tt, ss and ff and 90.6 ns at the cold crossing before (runs build/work/jitter/bias_tb-CORNER and the crossings runs). The output leaked 1.21, 54.7 and 0.02 nA with pd high.

## Spread at ff misses by a small margin

The 20% row (bias_spread) is met at tt and ss, but at ff the spread is 20.9% on ib_ring and 20.2% on ib_sspd in the mismatch bench, where each seed's bias feeds the ring and the detector themselves (runs build/work/mismatch/new-CORNER, `doc/notes/mismatch.md`). The cold crossing is at the limit too. At -40 °C with the passives at 0.8 the drops across Rs and across the mirror resistors are smallest and gm/I is largest, so every offset counts most there. With 30 seeds the estimate of a sigma carries about ±13% of its own, so the ff figures are at the limit rather than clearly out.

Three versions were measured on the same 30 seeds with the scratch spread runs described above, from the schematic.

| Attempt | Devices | Change | ib_ring spread tt, ss, ff | ib_sspd spread tt, ss, ff | Run |
|---|---|---|---|---|---|
| 1 | 87 | 10 instances each in Nn1 and Nn2, 16 in Np2, 12 in Np3, Rs 4.05 kΩ | not kept, 11.8%, 23.6% | not kept, 8.7%, 22.3% | build/work/bias/mc-h1 |
| 2 | 106 | this design | 16.3%, 10.8%, 20.9% | 15.6%, 8.2%, 20.3% | build/work/bias/mc-final |
| 3 | 156 | twice the instances in Nn1 and Nn2 (28 and 24), Np2 as 32 single fins, Np3 as 32 instances of 2 fins | 15.1%, 9.3%, 20.4% | 15.4%, 7.7%, 21.0% | build/work/bias/mc-v2 |
| 4 | 106 | this design at four times the core current (160 µA a branch, 320 µA on ib_ring), every core instance four times wider, the same instances | 16.4%, 11.2%, 21.0% (the larger of the two outputs) | | build/work/mismatch/k4-CORNER |

The draw by device name also shows how far 30 seeds can be trusted. A copy of the second version whose devices had other names (No_ring in place of Np3, Nsw in place of Npd4), and so other offsets for the same seeds, gave 19.9% and 18.7% at ff (build/work/bias/mc-k1). The row is judged on the committed names, and the true three-sigma spread of this design at ff lies near 20%.

The second is kept, because the others add devices to every bench of the project and gain nothing at ff within the estimate's error.

A sensitivity run of the third version at ff (15 mV on one instance of each group, scaled by the square root of the group's count, build/work/bias/sens-v2ff) explains why more instances of the core did not help. It predicts a sigma of 5.6% on ib_ring and 6.1% on ib_sspd, made of Np4 (3.6%, ib_sspd only), Np2 (3.1%), Nn1 (2.8%), Np3 (2.6%, ib_ring only), Nn2 (2.0%) and Np1 (1.7%). Np4 is already 16 single fins at the mirrors' density of 1.25 µA a fin, so it cannot be split further, and Np2's offset counts twice, once through the mirror ratio of the core and once through the ratio of each output to Np2. Neither voltage can grow at 0.665 V. At ss the sspd output already has only 0.126 V across it and Nn2 0.125 V.

The remedies that remain are more current in the core, so that every PMOS group has more single-fin instances at the same density (80 µA a branch would double them for about 0.1 mW), and a lower voltage on the detector's bias diode, which would leave room for more degeneration on Np4. Neither was tried here, because the first adds about 150 devices to every bench and the second changes the detector's mirrors.

## Headroom

| Voltage (V) | tt | ss | ff | cold | hot |
|---|---|---|---|---|---|
| Np3 source-drain, into the ring's load | 0.278 | 0.210 | 0.333 | 0.249 | 0.226 |
| Np4 source-drain, into the detector's load | 0.207 | 0.126 | 0.275 | 0.192 | 0.137 |
| Nn2 drain-source | 0.208 | 0.125 | 0.268 | 0.197 | 0.131 |

The sspd output at ss is in the soft knee of the FinFET output curve. The degeneration keeps the resulting error small (the ss figure is within 2% of the first core's).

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

The fourth attempt came with the ring scaled by four for noise, which needs 320 µA on ib_ring. The core was scaled with it, every device four times wider and its resistors a quarter, so the current a fin and every voltage stay where they were. The mismatch bench on that design (`signoff sim signoff/crissa.toml mismatch --corner CORNER -j 1 --out build/work/mismatch/k4-CORNER`, schematic, with the offsets on the ring's references as well) gave a spread of 16.4%, 11.2% and 21.0% at tt, ss and ff. A wider instance carries the same 15 mV offset as a narrow one in this draw, so the spread did not move, as the sensitivity run above predicts. The part of the remedy that counts, more single-fin instances in every PMOS group, would put about 450 devices into the core at this current and was not tried, because every ring deck of the project carries the bias. The row stays unmet at ff.


# Sampling detector and pump

Ring phase 1 drives an NMOS pair of 15 instances of 4 fins a side with 1.2 kΩ loads and a 0.4 mA tail (bias current times 20), which gives a gain of about 3.3 at 4 GHz at tt. PMOS switches put the buffer outputs `bufp` and `bufn` on 1 fF hold capacitors (`hp`, `hn`). Their gates are driven by `sck`, a copy of ref_clk through two inverters (6 fins, then 14 and 8 fins). They track while ref_clk is low and hold from the rising edge of `sck`, which comes later than ref_clk's by about as much as the buffer delays the ring's crossing and the switch turns off early. A dummy pair of switches and capacitors, clocked by `sck_d` (sck inverted once more), tracks while the real pair holds and keeps the buffer's load constant. It turns on after the real pair has sampled.

The transconductor is an lvt NMOS pair on the hold capacitors, four 1-fin instances a side, with resistor tails (42 kΩ) and a 140 kΩ degeneration resistor. Each side's load is 32 diode-connected 2-fin PMOS instances on a shared 12 kΩ source resistor. Six 1-fin copies of each side, on source resistors of 64/6 times the loads' (128 kΩ), carry 6/64 of the side currents, so the copies run at the loads' current density with the same 50 mV drop. Side 2's copies source into vctrl. Side 1's copies feed six NMOS diodes on 380 kΩ, and six NMOS copies on 380 kΩ sink from vctrl. A positive held v(hp)-v(hn) draws charge from vctrl. The copies are always on and their drain currents are steered, through pass gates to vctrl while `fire` is high and to the rails while it is low. `fire` is ref_clk and a copy of it delayed by an RC (10 kΩ, 8 fF) and en, so the pulse starts about 140 ps after the sampling edge and ends with the high half of the reference. With en low both currents go to the rails and vctrl sees only leakage.

Two degenerated preamps with unequal loads (20 kΩ against 30 kΩ) set the window thresholds of phase_ok. Each feeds a StrongARM latch clocked by the delayed clock, and NAND latches hold both decisions until the next cycle. phase_ok is therefore valid for the whole cycle and changes shortly after the guard delay.

## Interface

| Pin | Level or load |
|---|---|
| vp, vn | 4.0 fF a side at 4 GHz (tt, from the current through the 600 Ω source in a sine run with 2 fF hold capacitors), up from 1.8 fF before the buffer was widened |
| ref_clk | a 6-fin inverter (the sampling clock) and a 2-fin inverter (the pulse and window clocks) |
| ib | 20 µA sunk in two 1-fin diodes |
| vctrl | pump current within ±1 µA at ±0.3 V held |
| phase_ok | CMOS, 2-fin inverter |

## Pump curve for the model

`crissa.pump.charge_curve(vctrl, amplitude, name)` simulates the detector with the real bias and reference buffer at the signoff corner and returns a `Curve`, whose `parameters()` are the model's `pump_curve_v`, `pump_curve_c`, `sampler_slope_v_per_s`, `pulse_delay_s`, `window_low_v` and `window_high_v`. It runs two decks at once. The first holds one differential input level through 600 Ω for each reference cycle (11 levels from -0.24 V to 0.24 V and 28 fine levels where phase_ok changes), at 5 ps steps. The second applies a 4 GHz sine of the given amplitude (0.0875 V a side by default, a ring-like source) for 3 ns at 1 ps steps and gives the slope at the hold capacitors while they track. The charge is taken into vctrl through an ammeter, one value per reference cycle, with vctrl held by a voltage source where you ask. Every run of the fixture (`crissa.pump.fixture`) checks that vctrl lies within 1 mV of its set value (`crissa.measure.held_at`) at each sampling edge after its settling cycle, and the 3 ns sine run where it reads the slope. A run that fails the check stops with the value found, the value set and the time. The mismatch notes (Seed 19 at ff) give the failure that led to the source. The pulse delay runs from the sampling edge to the middle of `fire`. The call fails when the held voltages do not cover ±0.3 V.

With `window=False` only the 11 coarse levels run and the window's edges are nan. A call with the window cost 1.00 CPU minute at tt with the stock ngspice build (a scratch run of `charge_curve(vctrl=0.3728)` on the final netlist).

Against 1 ps steps, the 5 ps steps read the held voltage 1.2% low and the charge 0.3% low (tt). The zero of the curve moves with vctrl, because the source and sink devices have finite output resistance. Before the pump change (undegenerated 1-fin copies), at tt the pump's own zero-charge point was +31 mV held at vctrl 0.25 V, +1.8 mV at 0.372 V and -17 mV at 0.45 V, which is 16 ps/V of vctrl at 14.7 mV/ps. You should therefore pass the preset vctrl of your corner.

## Results

The tables of this section were made before the pump change described under Offset under mismatch, and the present pump's figures are given there. The figures come from the schematic by `signoff sim signoff/crissa.toml sspd_tb` with the stock ngspice build (`FARM_NGSPICE=0`), runs `build/work/sspd/final-sspd-CORNER`. The plain corners were run with `--at` set to the corner's own temperature, supply and passives. The timing figures use the 4 GHz sine through 600 Ω with the ring crossing aligned to the sampling edge. zero_charge_ps is the position of ring phase 1's rising zero crossing, relative to the ref_clk edge at mid-supply, at which the pump delivers no net charge.

| Figure | tt | ss | ff | ss, -40 °C, passives 0.8 | ss, passives 0.8 | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|---|
| slope_mv_per_ps | 14.97 | 12.15 | 15.90 | 13.37 | 10.15 | 12.08 |
| buffer_delay_ps | 3.58 | 4.08 | 2.93 | 2.69 | 2.70 | 2.66 |
| zero_charge_ps | -6.36 | -8.45 | -5.53 | -6.20 | -5.96 | -4.34 |
| kpd_ua_per_rad | 0.690 | 0.468 | 0.488 | 0.680 | 0.545 | 0.717 |
| kpd_sine_ua_per_rad | 0.681 | 0.454 | 0.555 | 0.636 | 0.483 | 0.702 |
| pump_gm_us | 2.44 | 2.08 | 1.60 | 2.65 | 2.79 | 3.09 |
| linearity_error_pct | 15.0 | 8.1 | 21.1 | 19.8 | 7.2 | 6.9 |
| q_m300_fc | 1.228 | 1.106 | 1.172 | 1.306 | 1.541 | 1.657 |
| q_0_fc | 0.041 | 0.019 | 0.095 | 0.076 | 0.021 | -0.043 |
| q_p300_fc | -1.140 | -1.048 | -1.026 | -1.156 | -1.483 | -1.709 |
| pulse_ns | 1.90 | 1.86 | 1.93 | 1.93 | 1.93 | 1.93 |
| pulse_delay_ps | 1090 | 1128 | 1063 | 1089 | 1101 | 1074 |
| q_off_fc (en low) | -0.004 | 0.006 | -0.004 | -0.004 | 0.006 | 0.008 |
| window_low_mv | -90.6 | -73.4 | -129.5 | -80.0 | -87.8 | -72.6 |
| window_high_mv | 119.4 | 96.9 | 129.5 | 106.0 | 104.1 | 116.0 |
| window_ps | 7.0 | 7.0 | 8.1 | 7.0 | 9.5 | 7.8 |
| supply_ma | 0.394 | 0.360 | 0.432 | 0.424 | 0.464 | 0.558 |
| bench_cpu_minutes | 1.56 | 1.65 | 1.94 | 1.57 | 1.88 | 1.66 |

At ff with -40 °C and the passives at 1.2 (run `build/work/sspd/final-sspd-ffr12`, 3.23 CPU minutes with the stepped run repeated at 2 ps) the slope was 15.95 mV/ps, the buffer delay 4.74 ps and zero_charge_ps -8.00 ps (switch -2.27, pump -2.49, remainder +1.49 ps). Kpd fell to 0.330 µA/rad (0.320 from the sine pair), 0.48 of typical, because the pump's Gm follows 1/R of its degeneration and fell to 1.11 µS. With Kvco at ff 0.72 of typical, the product Kpd·Kvco at this crossing is below the 0.6 to 1.6 window.

At ff the window came out symmetric (±129.5 mV), between the same two fine levels on either side, and a rerun with the fine levels extended to 0.124 V (run `build/work/sspd/final2-sspd-ff`, 1.81 CPU minutes) gave the same edges. The rows sampler_slope_crossings (ss at -40 and 125 °C with the passives at 0.8) and sampler_slope_fast_hot (ff at 125 °C and 0.665 V) hold this bench's slope to 8 mV/ps at those crossings. The bench took about 1.6 to 1.9 CPU minutes a run, before the fine window levels were extended by 8 cycles (about 0.25 minutes more), so the two rows, three runs in a sign-off, cost about 5.5 CPU minutes.

### Parts of the zero-charge phase

The detector bench splits zero_charge_ps into three parts and a remainder. offset_switch_ps is the effective sampling moment, the time at which the buffered signal had the value that was held, relative to the ref_clk edge. buffer_delay_ps is the time from the ring's zero crossing to the buffer output's, and it counts against the phase. offset_pump_ps is the pump's own zero-charge held voltage over the slope, with a minus sign. offset_other_ps is what the three parts leave of zero_charge_ps, which covers the sine's feedthrough onto the held voltage during the pulse and the pump's curvature.

| Part (ps) | tt | ss | ff | ss, -40 °C, passives 0.8 | ss, passives 0.8 | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|---|
| offset_switch_ps | -3.22 | -5.04 | -1.72 | -3.01 | -2.85 | -2.91 |
| buffer delay, as a part | -3.58 | -4.08 | -2.93 | -2.69 | -2.70 | -2.66 |
| offset_pump_ps | -0.60 | -0.40 | -1.93 | -1.11 | -0.39 | +0.59 |
| offset_other_ps | +1.04 | +1.07 | +1.05 | +0.61 | -0.03 | +0.64 |
| zero_charge_ps | -6.36 | -8.45 | -5.53 | -6.20 | -5.96 | -4.34 |

The switch and the buffer are the largest parts, so the mismatch work should look at the switch's turn-off first. The switch part includes the tracking lag of the switch's on-resistance into the hold capacitor. The pump's part also moves with vctrl by 16 ps/V (above), which is ±2.4 ps over the 0.2 to 0.5 V window.

The hold capacitors were cut from 2 fF to 1 fF, with the rest of the circuit as it is now. At ss this moved zero_charge_ps from -12.1 ps to -8.45 ps and at tt from -8.30 ps to -6.36 ps (runs `build/work/sspd/sspd_tb-ss`, `build/work/sspd/sspd_tb-tt` and scratch runs of the bench on the changed netlist). kT/C on 1 fF is 3.3 mV rms differential at 125 °C, 0.27 ps at 12 mV/ps for each sample, and the loop averages it over about ten samples.

### Reference spur

The `pdcp` bench (`signoff sim signoff/crissa.toml pdcp --corner CORNER`) runs the ring with its loads, the reference buffer, the detector and the loop filter in lock. It finds the preset band for 4.0 GHz at the corner by bisecting the band code on short ring runs (6 cycles after 0.3 ns), and the vctrl there on long ones (12 cycles after 0.5 ns), takes Kvco against the simulated point nearest 20 mV away, aligns the ring's crossing 3 ps ahead of the first sampling edge and runs 8 reference cycles at 3 ps steps. The 250 MHz component of vctrl and five harmonics are fitted together with a straight line over the last three whole periods (`crissa.spur.ripple_tones`), and the sideband is 20·log10(Kvco·A/(2·f_ref)). The fit fails if the fundamental of the last two single periods differs by more than 20%.

| Figure | tt | ss | ff |
|---|---|---|---|
| spur_dbc | -56.8 | -59.6 | -58.5 |
| ripple_mv | 0.383 | 0.249 | 0.437 |
| harmonic_share_pct | 3.7 | 4.2 | 4.6 |
| ripple_repeat_pct | 1.0 | 0.9 | 5.0 |
| kvco_ghz_per_v | 1.884 | 2.110 | 1.365 |
| preset band, vctrl | 12, 0.3728 V | 5, 0.3724 V | 25, 0.3914 V |
| final_error_ps | 0.13 | -1.46 | 3.49 |
| linearity_error_pct | 14.6 | 7.6 | 21.6 |
| bench_cpu_minutes (stock build) | 3.18 | 3.36 | 3.57 |

These are the runs `build/work/sspd/final-pdcp-CORNER` on the final circuit. The harmonics' sidebands (spur_h2_dbc to spur_h6_dbc) were all below -82 dBc. Earlier runs on the circuit with 2 fF hold capacitors, with the window search in the pump curve and a 9 ps start, gave -56.7, -59.4 and -57.5 dBc for 3.58, 4.03 and 3.11 CPU minutes. The pump curve now runs without the window, which saves about 0.6 CPU minutes.

The ripple is an upper bound of the ripple in steady lock. Over the 8 cycles the loop still pumps about 0.5 fC a cycle into C1 to follow the ring, whose frequency at the preset vctrl drifts slowly after the start (in the earlier tt run `build/work/sspd/pdcp-tt`, probed again for the held voltage, vctrl rose 1.1 mV over the run and the held voltage settled at -100 mV, where the pump's curve gives +0.49 fC). With no net charge the pump current during the pulse would be near zero and only the switching feedthrough would remain.

## Open points

The following were not met or not run:

- Linearity is 18.8% at tt and up to 22.6% at ss with -40 °C and the passives at 0.8, against the 10% target at ±0.3 V held. The model uses the measured curve.
- Before the sampling clock, the detector's systematic timing was -6.2 to -9.6 ps over the corners and crossings, above the 3 ps budget. The sampling clock (Mean under mismatch) brings the nominal to -0.5 to -1.0 ps at tt, ss and ff.
- Before the pump change, Kpd·Kvco at ff with the passives at 1.2 was about 0.35 of typical, below the 0.6 to 1.6 window. This crossing was not rerun on the kept circuit.
- Kpd at ss is 0.63 of typical on the kept circuit. With Kvco 2.12 GHz/V against 1.89 at tt, the product is 0.71 of typical, inside 0.6 to 1.6.
- The wider buffer raised the input load on ring phase 1 from 1.8 fF to 4.0 fF a side, so the preset vctrl at tt moved to 0.372 V. The oscillator and loop benches must be rerun on this netlist.
- The planted fault sampler_gate_wrong_phase, which put Nshn's gate on sck_d, was moved to the delayed sampling clock and later left the set of planted faults, because neither of the two circuit faults then moved a row of the model (Planted faults, section Why the sampler fault left the set).
- ref_clk now carries two inverters (6 and 2 fins) in place of the samplers' 16 fins of gate, so the reference buffer's testbench load no longer matches the detector.
- Mismatch was first estimated by linear sensitivity at tt only (under Offset under mismatch). The 30-seed bench now gives 5.85, 6.47 and 7.55 ps at tt, ss and ff (Mean under mismatch).
- The spur was not run at the crossings or with the doubled wire load.

## Failures met

### Slope at the cold and low-passive crossings (three attempts)
With 800 Ω loads, a 0.6 mA tail and 10 instances a side, the slope from the ring-like sine fell to 8.13 mV/ps at ss with -40 °C and the passives at 0.8, and to 6.27 mV/ps at ss with 125 °C and the passives at 0.8. The bias current rises only as about R^-0.45 when the passives fall, so the load drop I·R fell from 0.24 V to 0.18 V, and the pair's gm/I fell at the high current density. The gain is gm·R = (gm/I)·(I·R), so both had to rise. Scratch runs of the sine deck (3 ns, 1 ps steps) at tt and at the crossings, worst slope first:

| Attempt | Buffer | ss, passives 0.8 | tt | ss delay | Supply at tt |
|---|---|---|---|---|---|
| 1 | 1 kΩ loads, 0.6 mA, 10 instances | 7.52 mV/ps | 11.9 mV/ps | | 0.53 mA |
| 2 | 800 Ω, 0.6 mA, 10 instances, NMOS cross-coupled pair of 8 fins on 50 µA | 7.66 mV/ps | 12.8 mV/ps | | 0.58 mA |
| 3 | 1.2 kΩ, 0.4 mA, 10 instances | 8.09 mV/ps | 12.3 mV/ps | | 0.39 mA |
| 4 | 1 kΩ, 0.48 mA, 15 instances | 9.17 mV/ps | 13.7 mV/ps | 10.5 ps | 0.46 mA |
| 5 | 1.2 kΩ, 0.4 mA, 15 instances (kept) | 10.01 mV/ps | 14.7 mV/ps | 11.2 ps | 0.40 mA |

The kept buffer runs its pair at 3.3 µA a fin against 7.5 µA before, with a larger drop and less power. Its slope is higher at tt, so the pump's mirror went from one fifth to one eighth to hold Kpd at 0.69 µA/rad. In the closed loop at the cold crossing the ring gave 12% less slope than this sine did, so the 10 mV/ps here leaves about 8.8 mV/ps in the loop.

### vctrl on a source in place of the loop filter
The fixture used to put the loop filter on vctrl and start it at the set value by `.ic`. When gmin and source stepping both failed, ngspice's transient operating point dropped the `.ic`, and vctrl sat at 0.715 V through a whole pump-curve run at ff under mismatch seed 19 (mismatch notes, Seed 19 at ff). A source now holds vctrl. With the filter, vctrl also moved with each pulse's charge on C2 and with the charge left on C1 by the earlier levels: over the stepped run at tt and the loop bench's preset it lay between -4.6 and +5.6 mV of its set value (scratch run build/work/pump/scratch/model-tt/head of the fixture of commit 33601b8).

The detector bench was run at tt on a copy of commit 33601b8, with the filter, and on the work tree with the source (`signoff sim signoff/crissa.toml sspd_tb --corner tt -j 1`, runs build/work/pump/base-sspd-tt and build/work/pump/sspd-tt, schematic). At its three crossings the slopes (14.503, 11.784 and 12.045 mV/ps) and the buffer delays are unchanged. The charges grew by up to 10 aC (0.7% at ±0.3 V held), pump_gm_us by 0.4 to 0.5%, Kpd by 0.4 to 0.7%, and zero_charge_ps moved by +0.002 to +0.004 ps. The pump's own part of the zero (offset_pump_ps) moved by -0.02 to -0.03 ps and the remainder by as much the other way.

The model bench takes its pump curve and its phase-window run from the same fixture. At tt its window came out the same with and without the change (edges -18.94 and +16.87 ps about a held zero at +0.52 ps), Kpd rose from 0.691 to 0.695 µA/rad, the bandwidth from 12.07 to 12.14 MHz, the phase margin went from 67.28° to 67.23°, the jitter estimate from 5.78 to 5.76 ps, and the cold start stayed at 2.128 µs (`signoff sim signoff/crissa.toml model --corner tt -j 1`, runs build/work/pump/base-model-tt and build/work/pump/model-tt, schematic for the blocks and the model for the loop figures, 12.5 and 11.2 processor minutes).

The pdcp bench keeps the loop filter, because the ripple is its figure, and its decks still start vctrl by `.ic`. It now checks that vctrl lies within 1 mV of the preset at the first reference edge of its alignment and lock runs, which it measures before the loop moves vctrl. At tt it gave the same spur (-56.54 dBc), ripple and final error with and without the change, its pump-curve charges at vctrl 0.35 V grew by 0.4 to 0.6% at ±0.15 V and ±0.3 V held, and vctrl sat 0.02 mV under the preset at the checked edges (`signoff sim signoff/crissa.toml pdcp --corner tt -j 1`, runs build/work/pump/base-pdcp-tt and build/work/pump/pdcp-tt, schematic).

### Operating point at ss and -40 °C
The detector decks failed their operating point at ss with -40 °C and the passives at 0.8 with a 1 TΩ shunt on every node. With 1 GΩ they converge. The shunt adds at most 1 nA, 4 aC a reference cycle.

### Reference buffer starting high
At ss the reference buffer's operating point can start with ref_clk high, so a 3 ns sine run has no rising reference edge. The slope is therefore read 0.3 ns after the first falling edge, in the track half.

### Time step too small in the bias core
Steps of 10 ps and more stalled the bias core at the first reference edges, and at ff with -40 °C and the passives at 1.2 the 5 ps stepped run stalled at 42 ns on node xbias.na. The stepped run is repeated with 2 ps steps when it fails.

### Pump linearity (three attempts)
The transconductor compresses because its resistor tails carry only about 5 µA at 0.3 V across them, so a held voltage of 0.3 V swings the pair's currents by a ratio of about 5 and the difference of the gate-source voltages takes a growing share of the input. The core was simulated alone and in the bench with the earlier buffer:

| Attempt | Core | Linearity at tt |
|---|---|---|
| 1 | 1-fin pair instances, 200 kΩ degeneration | 18.4% |
| 2 | 4-fin pair instances, 400 kΩ degeneration | 19.2% |
| 3 | 4-fin pair instances, 200 kΩ degeneration | 19.2% |

The ratio is set by the headroom across the tail resistors (about 0.3 V at 0.7 V supply), not by the pair's current density, so more fins did not help. Current-source tails would remove the compression, but their mismatch times the degeneration resistor gives an offset of tens of millivolts. The first core is kept.

### Buffer delay against slope (three attempts)
An RC source degeneration (split tails, 300 Ω to 1 kΩ with 20 fF to 50 fF) was tried to cancel the output pole. It cut the systematic timing to -2 to -5 ps but lowered the slope at the hold capacitors to 5.6 to 7.3 mV/ps, below the 8 mV/ps floor. More tail current (0.8 mA and 1 mA with lower loads) lowered the slope further, because the pair's gm per current fell.

### Guard delay had the wrong polarity
The first guard chain had three inversions, so `late` was the inverse of the clock and the pump fired only for a few picoseconds at each edge. The chain is now the clock inverter, the RC and one inverter.

## Offset under mismatch

The locked row judges |mean| + 3σ of the absolute zero-charge phase over 30 seeds, with a 15 mV σ threshold offset (`delvtrand`) on every device instance of the reference buffer, the detector and the bias. Before the 30-seed bench, the offset was estimated linearly on the schematic at tt. Each device instance of refbuf, sspd and bias got `delvtrand=15mV` alone, and one sine run (4 GHz, 0.0875 V a side through 600 Ω, 8.1 ns at 1 ps steps, vctrl 0.372 V) put the ring's crossing at the nominal zero-charge phase. The shift of the zero is the change of that cycle's charge over dQ/dt, which two nominal runs at 0 and -16 ps give, as in `crissa.pump.zero_charge_phase`. Instances with identical connections (for example the 15 buffer instances a side) have equal shifts, so one of each group was run and the group counts √N times it. σ is the root-sum-square over all instances. The window comparators, their latches and the phase_ok gates were left out, because they drive only phase_ok. The script was a scratch tool in the run folder and is not part of the project. A full run (68 groups, 117 instances) cost 22 CPU minutes with the fast ngspice build.

The sensitivity is linear and one-sided (+15 mV only), so it says nothing about the curvature that a 30-seed run would add to the mean. It is an estimate, not the row's figure.

### Before the change

Run on the netlist of commit 8f8314e. The nominal zero-charge phase was -6.36 ps and σ 12.7 ps, so |mean| + 3σ was about 44.5 ps. The hand estimate (about 11 ps σ, about 40 ps in all) had the right order and the right leaders.

| Device | Instances | Shift each (ps) | Group (ps) |
|---|---|---|---|
| Nso1, source copy, 1 fin | 1 | -8.27 | 8.27 |
| Nsm1, sink-path copy, 1 fin | 1 | +7.70 | 7.70 |
| Nsk1, sink output on 100 kΩ | 1 | +2.85 | 2.85 |
| Ncl2, side 2 diodes | 8 | +0.96 | 2.71 |
| Ncl1, side 1 diodes | 8 | -0.91 | 2.57 |
| Nsd1, sink diode on 100 kΩ | 1 | -2.43 | 2.43 |
| refbuf Nin_n, input inverter | 1 | -1.53 | 1.53 |
| Nbin, buffer pair, vp side | 15 | +0.28 | 1.06 |
| Nbip, buffer pair, vn side | 15 | -0.27 | 1.06 |
| refbuf Nin_p | 1 | +0.59 | 0.59 |

By block the σ was 12.5 ps from the pump, 1.8 ps from the reference buffer, 1.5 ps from the isolation buffer, 0.6 ps from the bias and 0.2 ps from the switches. Every clock, pulse and gate-switch device gave under 0.02 ps.

### Attempts

The parts that the pump change does not touch (reference buffer, isolation buffer, switches) were taken from the run above. Where the bias block was not rerun, its baseline figures were used. Kpd, slope and linearity come from scratch runs of `benches/sspd_tb.py` at tt on the changed netlist, whose zero-charge phase is at vctrl 0.35 V.

| Attempt | Change | σ (ps) | Zero, tt (ps) | Kpd, tt (µA/rad) | Slope, tt (mV/ps) | Linearity, tt |
|---|---|---|---|---|---|---|
| 1 | 32 two-fin diodes a side on 20 kΩ, eight 1-fin copies on 160 kΩ, NMOS mirror of 8 and 8 on 250 kΩ, gates switched as before | 3.56 (bias not rerun) | -8.61 | 0.498 | 14.98 | 16.1% |
| 2 | Copies always on with their drains steered, lvt pair on 42 kΩ tails and 140 kΩ, 12 kΩ loads, five source and seven sink copies for a standing sink of 2/64 of the core current | 5.80 | -1.99 | 0.685 | 14.94 | 22.9% |
| 3 (kept) | As 2 with six copies on each side, and the bias diode split in two instances | 3.11 | -7.50 | 0.693 | 14.94 | 18.8% |

In attempt 1, Kpd fell by 28% and the copies matched worse than their 95 mV drop promised. With gates switched, each copy's source node and the sink diode's node (300 kΩ) had to settle inside the 1.9 ns pulse, and the loads' node had grown from 8 to 64 fins behind 27 kΩ. Steering the drains instead keeps every degenerated node at its operating point.

Attempt 2 went through these scratch variants on the way:

| Variant | tt zero, Kpd | ss zero, Kpd | ff zero, Kpd | Why it was left |
|---|---|---|---|---|
| steered, slvt pair, 20 kΩ loads, 8 and 8 copies | -6.85 ps, 0.500 | | | Kpd low, no skew |
| slvt pair, 20 kΩ loads, 10 and 13 copies | +0.14 ps, 0.724 | -1.97 ps, 0.609 | +18.8 ps, 0.176 | the pair is starved at cold ff |
| as above with pass gates on vctrl | -0.48 ps, 0.729 | | +16.4 ps, 0.180 | same |
| slvt pair, 12 kΩ loads | -1.42 ps, 0.927 | -2.65 ps, 0.627 | +5.59 ps, 0.413 | ff still compressed (70%) |
| lvt pair, 16 kΩ loads, 10 and 13 copies | -2.61 ps, 1.29 | -4.08 ps, 0.832 | +2.54 ps, 0.680 | ff 0.53 of tt |
| lvt pair, 8 kΩ loads, 5 and 7 copies | -2.13 ps, 0.696 | -3.11 ps, 0.435 | +0.54 ps, 0.775 | copies degenerated by only 34 mV |
| lvt pair, 12 kΩ loads, 5 and 7 copies | -1.99 ps, 0.685 | -3.17 ps, 0.431 | +2.09 ps, 0.570 | bias sensitivity, below |

At cold ff the held voltages sit 75 to 90 mV above the tracking level (the switches' turn-off kick), and the pair's sources rise with them. With the slvt pair and 20 kΩ loads at zero held voltage, c1 was 0.381 V and gs1 0.363 V during the pulse, so the pair left saturation near zero input. The lvt pair lowers its sources by about 0.1 V. The loads' resistor is therefore held to 12 kΩ.

The standing sink in attempt 2 cut the systematic phase to about -2 ps, but it turns any change of the core's common-mode current into timing. The bias block's own devices then led the list (Np2 3.46 ps, Nn1 2.40 ps, Nn2 1.48 ps, Np1 1.33 ps, Np4 1.12 ps, and the detector's bias diode 1.06 ps), so σ rose to 5.8 ps and |zero| + 3σ to about 19 ps. Attempt 3 removes the skew.

### Kept circuit

Run on the uncommitted work tree of 22 December 2026 at tt, with the bias block and every pump, switch and buffer-tail device rerun, and the rest from the baseline. The nominal zero-charge phase is -7.39 ps at vctrl 0.372 V, σ is 3.11 ps, and |mean| + 3σ is about 16.7 ps, so the estimate still misses the 15 ps limit. By block the σ is 1.96 ps from the pump, 1.77 ps from the reference buffer, 1.50 ps from the isolation buffer, 0.65 ps from the bias and 0.12 ps from the switches.

| Device | Instances | Shift each (ps) | Group (ps) | Run |
|---|---|---|---|---|
| refbuf Nin_n | 1 | -1.53 | 1.53 | before the change |
| Nso, source copies | 6 | -0.46 | 1.14 | kept circuit |
| Nbin, buffer pair, vp side | 15 | +0.28 | 1.06 | before the change |
| Nbip, buffer pair, vn side | 15 | -0.27 | 1.06 | before the change |
| Nsm, sink-path copies | 6 | +0.42 | 1.03 | kept circuit |
| refbuf Nin_p | 1 | +0.59 | 0.59 | before the change |
| Ngn, pair, hn side | 4 | -0.29 | 0.58 | kept circuit |
| bias Np2 | 1 | -0.55 | 0.55 | kept circuit |
| Ngp, pair, hp side | 4 | +0.26 | 0.53 | kept circuit |
| Nsk, sink copies | 6 | +0.20 | 0.49 | kept circuit |

The detector bench was run on the kept circuit by `signoff sim signoff/crissa.toml sspd_tb --corner C -j 1 --out build/work/offset/sspd_tb-C` for C = tt, ss and ff with the fast ngspice build (uncommitted work tree of 22 December 2026). Each call runs the crossings of the two slope rows at the corner's process, and two of them are the plain ss and ff corners. The plain tt column is the scratch run of the bench on the same netlist (vctrl 0.35 V, fast build).

| Figure | tt | ss | ff | ss, passives 0.8, -40 °C | ss, passives 0.8, 125 °C | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|---|
| slope_mv_per_ps | 14.94 | 12.13 | 15.89 | 13.34 | 10.14 | 12.07 |
| zero_charge_ps | -7.50 | -9.58 | -7.41 | -6.20 | -7.33 | -6.34 |
| buffer_delay_ps | 3.59 | 4.09 | 2.94 | 2.70 | 2.71 | 2.67 |
| offset_switch_ps | -3.40 | -5.19 | -1.93 | -3.23 | -3.03 | -3.09 |
| offset_pump_ps | -1.39 | -1.11 | -3.28 | -0.82 | -1.14 | -1.02 |
| kpd_ua_per_rad | 0.693 | 0.438 | 0.568 | 0.763 | 0.548 | 0.671 |
| kpd_sine_ua_per_rad | 0.671 | 0.407 | 0.588 | 0.731 | 0.482 | 0.639 |
| pump_gm_us | 2.46 | 1.95 | 1.86 | 2.98 | 2.81 | 2.90 |
| linearity_error_pct | 18.8 | 12.2 | 2.7 | 22.6 | 12.5 | 11.9 |
| q_off_fc (en low) | -0.007 | 0.000 | -0.007 | -0.007 | -0.001 | 0.000 |
| supply_ma | 0.396 | 0.362 | 0.435 | 0.426 | 0.466 | 0.561 |

Against the circuit before the change, Kpd is 0.94 of its old value at ss and 1.16 at ff, the slope rows hold (10.14 and 12.07 mV/ps against 8), and the supply current is within 2%. The systematic zero-charge phase moved by -1.1 ps at ss and tt and by -1.9 ps at ff.

The spur bench on the kept circuit (`signoff sim signoff/crissa.toml pdcp --corner C -j 1 --out build/work/offset/pdcp-C`, fast build) gave -57.5, -60.2 and -58.4 dBc at tt, ss and ff against the -35 dBc limit, with 0.355, 0.232 and 0.442 mV of ripple and a final error of -1.09, -2.13 and +0.90 ps. The loop bench was not run on the kept circuit.

The mean now dominates. The buffer delay (-3.6 ps) and the switch's early sampling moment (-3.4 ps) are systematic, and the pump's own part is -1.4 ps. A standing pump offset can cancel them only if it does not follow the core's common-mode current, as attempt 2 shows. A sampling clock delayed to match the buffer, or a faster isolation buffer, would cut the mean without that cost.

## Mean under mismatch

On the circuit above, the mismatch bench gave 12.03, 14.82 and 12.50 ps at tt, ss and ff, with a mean of -6.26, -8.38 and -4.99 ps and a sigma of 1.92, 2.15 and 2.50 ps. The group shares (the mismatch notes, Shares of the device groups) show that no group of devices moves the mean by more than 0.43 ps, so the mean is the detector's systematic timing: the isolation buffer's delay (-3.6 ps at tt) and the switches' turn-off ahead of ref_clk's mid-supply crossing (-3.2 ps at tt). The change below therefore moves the sampling instant and leaves the pump alone.

### Ideas weighed

| Idea | Verdict |
|---|---|
| Delay the switch gates by a chain that tracks the buffer over the corners | Tried and kept. The held voltage at lock stays near zero, so the pump curve and the phase window stay centred. |
| Move the switches' turn-off point up by raising the buffer outputs' common mode | Not tried. The switch turns off when its gate comes within a threshold of the common mode (0.46 V at tt). Bringing that point to mid-supply needs about 0.1 V less drop across the buffer's loads, and the gain falls with the drop, so the slope at ss with the passives at 0.8 (10.1 mV/ps) would fall to about 6 mV/ps against the 8 mV/ps row. |
| A standing pump offset | Not tried. It puts the lock point at a held voltage of about 90 mV, near the edge of the phase window (-91 to +119 mV at tt), and the pump change's attempt 2 (Offset under mismatch) showed that such a skew follows the core's common-mode current and brings the bias into the sigma. |
| A transconductor with little degeneration and a short pump pulse | Not tried. To first order it divides the input-referred offset of the loads and copies by the rise of Gm, and leaves the pair's own offset and the buffer's. With the shares at tt (loads 0.38, sink 0.92, source 0.85 ps, against pair 0.56 and buffer 1.24 ps), even an unbounded rise of Gm would take the sigma from 1.90 to about 1.37 ps, 1.6 ps less in the figure. A pulse some times shorter than today's 1.9 ns would carry some times the peak current into R1, raising the ripple, and its width would spread with the process where today's is set by the reference's half period. With the mean removed the figure is 5.9 to 7.6 ps, so this step was left out. |

### Attempt 1: sampling clock through two inverters (kept)

The switch gates take `sck`, ref_clk through two inverters, and the dummies take `sck_d`, sck inverted once more, so that the dummies turn on after the real switches open, as they did on `clk_b` before. The first inverter is the only load the chain adds to ref_clk. An inverter's delay grows at ss and shrinks at ff as the buffer's delay and the switch's early turn-off do, so one chain can serve every corner.

The sizes were set by scratch runs of the mismatch bench's nominal measurement (three runs aimed at the zero, at the nominal ring's swing and lock point) on the netlist of commit fec59ef with each candidate detector (build/work/sspd/scratch/NAME-CORNER, by build/work/sspd/scratch/zero.py, a scratch tool that is not part of the project). Sizes are fins of the first inverter and of the second inverter's PMOS and NMOS.

| Sampling clock | tt | ss | ff |
|---|---|---|---|
| none (ref_clk on the gates) | -6.97 ps | -9.14 ps | -6.20 ps |
| 2, then 6 and 4 (candA) | +2.96 ps | +3.63 ps | +1.88 ps |
| 4, then 10 and 6 (candB) | +0.36 ps | not run | not run |
| 6, then 14 and 8 (candC, kept) | -0.52 ps | -0.62 ps | -1.04 ps |

The first sizing moved the zero by +9.9, +12.8 and +8.1 ps, which is 1.29 and 0.81 of the tt shift at ss and ff, against 1.31 and 0.89 that the means asked for. The tracking was therefore good and only the delay was too long, so the inverters were widened until the nominal came near -0.7 ps at tt, the nominal that puts the seeds' mean (0.7 ps later than the nominal at tt) on zero. In the kept chain, sck's mid-supply crossing comes 6.6, 8.6 and 5.2 ps after ref_clk's at tt, ss and ff, and sck rises from 20% to 80% in 2.3, 3.3 and 1.8 ps (raw runs of the bench's nominal decks with sck probed, build/work/sspd/scratch/delay). ref_clk itself now rises in 2.2 ps at tt, because it no longer carries the switch gates.

With the kept chain the mismatch bench gave 5.85, 6.47 and 7.55 ps at tt, ss and ff (mean +0.20, +0.13 and +0.08 ps, sigma 1.88, 2.11 and 2.49 ps), within the 11 ps aimed at (runs in the mismatch notes, The sampling clock after the buffer). The sigma did not move, and the six chain devices are in the clocks group.

### Reruns of the final design

Every figure below comes from the schematic, on a copy of commit fec59ef with the final detector, `crissa/pump.py` with its source scaled by rscale, and this change's measurement code (build/work/sspd/final-tree), by `signoff sim signoff/crissa.toml BENCH --corner CORNER -j 1 --out build/work/sspd/final-BENCH-CORNER`. The phase window in that copy is the committed one. The detector bench at each corner runs only the crossings of its two slope rows at that corner's process, so its plain-corner column is the 125 °C, 0.665 V crossing, which at ss is the ss corner itself.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| static phase error under mismatch (mismatch) | at most 15 ps | 5.85 | 6.47 | 7.55 |
| lock, lock flag (loop) | 1 | 1, 1 | 1, 1 | 1, 1 |
| settling (loop) | at most 40 cycles | 8 | 9 | 11 |
| static phase error (loop) | at most 15 ps | 0.13 | 0.70 | 0.50 |
| model agreement (loop) | at most 20% | 10.0 | 13.9 | 6.5 |
| power (loop) | at most 12.5 mW at tt | 2.68 | 2.32 | 3.17 |
| output swing (loop) | at least 300 mV | 631 | 633 | 567 |
| sampler slope in lock (loop) | at least 8 mV/ps | 14.7 | 13.3 | 15.1 |
| sampler slope, passives 0.8, -40 and 125 °C (sspd_tb) | at least 8 mV/ps | 14.6, 11.9 | 13.0, 10.2 | 16.1, 13.5 |
| sampler slope, 125 °C, 0.665 V (sspd_tb) | at least 8 mV/ps | 12.2 | 12.1 | 12.1 |
| spur (pdcp) | at most -35 dBc | -57.5 | -61.0 | not finished |
| bandwidth (model) | 6 to 24 MHz (plan 7.5 to 21) | 12.25 | 10.15 | 9.11 |
| phase margin (model) | at least 50° (plan 55°) | 67.2 | 67.1 | 66.1 |
| cold start (model) | at most 3 µs | 1.96 | 2.81 | 1.75 |
| jitter (model, estimate) | at most 5 ps | 5.74 | 6.90 | 6.01 |

The loop's static error was 6.71 ps at tt before the change (build/work/check-loop-tt), so it follows the mismatch bench's nominal. Kpd on the model bench is 0.699, 0.435 and 0.617 µA/rad at tt, ss and ff (0.695, 0.437 and 0.602 before), so Kpd·Kvco is 0.70 and 0.89 of typical at ss and ff (inside 0.6 to 1.6) and the bandwidth and phase margin are where they were. The jitter row stays unmet, as before the change (5.75, 6.89 and 6.08 ps). The pdcp run at ff had not finished when these notes were written. The detector bench's zero-charge phase at the 125 °C, 0.665 V crossing is -0.96, -1.64 and -0.37 ps at tt, ss and ff process, against -7.68 ps at tt process before, and at the passive crossings it lies between -2.7 and +1.1 ps. Its offset_switch_ps, counted from ref_clk, now includes the chain and reads +3.7 to +5.4 ps.

The pdcp bench starts the ring's crossing 3 ps ahead of the ref_clk edge, which lay about 4 ps after the old zero-charge phase and now lies about 2.5 ps before the new one. Its final error at tt reads +5.86 ps after its 8 cycles, against -0.97 ps before, and the ripple (0.353 mV) is the same. The start was left as it is.

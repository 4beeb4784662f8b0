# Sampling detector and pump

Ring phase 1 drives an NMOS pair of 15 instances of 4 fins a side with 1.2 kΩ loads and a 0.4 mA tail (bias current times 20), which gives a gain of about 3.3 at 4 GHz at tt. PMOS switches with their gates on ref_clk put the buffer outputs `bufp` and `bufn` on 1 fF hold capacitors (`hp`, `hn`). They track while ref_clk is low and hold from its rising edge, so the sampling edge is the ref_clk pin itself. A dummy pair of switches and capacitors, clocked from the inverted clock, tracks while the real pair holds and keeps the buffer's load constant.

The transconductor is an NMOS pair on the hold capacitors with resistor tails (60 kΩ) and a 200 kΩ degeneration resistor. Its drain currents are mirrored at one eighth to a PMOS source and an NMOS sink on vctrl. A positive held v(hp)-v(hn) draws charge from vctrl. The output gates are switched, not the currents, so the pump is connected only while `fire` is high. `fire` is ref_clk and a copy of it delayed by an RC (10 kΩ, 8 fF) and en, so the pulse starts about 140 ps after the sampling edge and ends with the high half of the reference. With en low both output devices are held off and vctrl sees only leakage.

Two degenerated preamps with unequal loads (20 kΩ against 30 kΩ) set the window thresholds of phase_ok. Each feeds a StrongARM latch clocked by the delayed clock, and NAND latches hold both decisions until the next cycle. phase_ok is therefore valid for the whole cycle and changes shortly after the guard delay.

## Interface

| Pin | Level or load |
|---|---|
| vp, vn | 4.0 fF a side at 4 GHz (tt, from the current through the 600 Ω source in a sine run with 2 fF hold capacitors), up from 1.8 fF before the buffer was widened |
| ref_clk | 2 switch gates of 8 fins and one 2-fin inverter |
| ib | 20 µA sunk in a 2-fin diode |
| vctrl | pump current within ±1 µA at ±0.3 V held |
| phase_ok | CMOS, 2-fin inverter |

## Pump curve for the model

`crissa.pump.charge_curve(vctrl, amplitude, name)` simulates the detector with the real bias, reference buffer and loop filter at the signoff corner and returns a `Curve`, whose `parameters()` are the model's `pump_curve_v`, `pump_curve_c`, `sampler_slope_v_per_s`, `pulse_delay_s`, `window_low_v` and `window_high_v`. It runs two decks at once. The first holds one differential input level through 600 Ω for each reference cycle (11 levels from -0.24 V to 0.24 V and 28 fine levels where phase_ok changes), at 5 ps steps. The second applies a 4 GHz sine of the given amplitude (0.0875 V a side by default, a ring-like source) for 3 ns at 1 ps steps and gives the slope at the hold capacitors while they track. The charge is taken into vctrl, one value per reference cycle, with vctrl starting where you ask. The pulse delay runs from the sampling edge to the middle of `fire`. The call fails when the held voltages do not cover ±0.3 V.

With `window=False` only the 11 coarse levels run and the window's edges are nan. A call with the window cost 1.00 CPU minute at tt with the stock ngspice build (a scratch run of `charge_curve(vctrl=0.3728)` on the final netlist).

Against 1 ps steps, the 5 ps steps read the held voltage 1.2% low and the charge 0.3% low (tt). The zero of the curve moves with vctrl, because the source and sink devices have finite output resistance. At tt the pump's own zero-charge point was +31 mV held at vctrl 0.25 V, +1.8 mV at 0.372 V and -17 mV at 0.45 V, which is 16 ps/V of vctrl at 14.7 mV/ps. You should therefore pass the preset vctrl of your corner.

## Results

The figures come from the schematic by `signoff sim signoff/crissa.toml sspd_tb` with the stock ngspice build (`FARM_NGSPICE=0`), runs `build/work/sspd/final-sspd-CORNER`. The plain corners were run with `--at` set to the corner's own temperature, supply and passives. The timing figures use the 4 GHz sine through 600 Ω with the ring crossing aligned to the sampling edge. zero_charge_ps is the position of ring phase 1's rising zero crossing, relative to the ref_clk edge at mid-supply, at which the pump delivers no net charge.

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

The `pdcp` bench (`signoff sim signoff/crissa.toml pdcp --corner CORNER`) runs the ring with its loads, the reference buffer, the detector and the loop filter in lock. It finds the preset band and vctrl for 4.0 GHz at the corner as the loop bench does, takes Kvco against the simulated point nearest 20 mV away, aligns the ring's crossing 3 ps ahead of the first sampling edge and runs 8 reference cycles at 3 ps steps. The 250 MHz component of vctrl and five harmonics are fitted together with a straight line over the last three whole periods (`crissa.spur.ripple_tones`), and the sideband is 20·log10(Kvco·A/(2·f_ref)). The fit fails if the fundamental of the last two single periods differs by more than 20%.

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

- Linearity is 15% at tt and 21% at ff against the 10% target at ±0.3 V held. The model uses the measured curve.
- The detector's systematic timing is -4.3 to -8.5 ps over the corners and crossings, above the 3 ps budget. Its parts are listed above.
- Kpd·Kvco at ff with the passives at 1.2 is about 0.35 of typical, below the 0.6 to 1.6 window, because the pump's Gm falls with its degeneration resistors. The model bench should judge the bandwidth there.
- Kpd at ss is 0.68 of typical. With Kvco 2.12 GHz/V against 1.89 at tt, the product is 0.76 of typical, inside 0.6 to 1.6.
- The wider buffer raised the input load on ring phase 1 from 1.8 fF to 4.0 fF a side, so the preset vctrl at tt moved to 0.372 V. The oscillator and loop benches must be rerun on this netlist.
- Mismatch was not simulated.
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

## Offset under mismatch, estimated by hand

This estimate was made by hand from the figures above at tt and has not been simulated. A 15 mV threshold offset moves a single-fin device's current by about 40% in weak inversion (a 1-fin nmos_lvt at 0.25 V gate: 0.96 µA, 1.41 µA and 0.63 µA at 0, +15 and -15 mV of delvtrand).

| Device | Current | Held-voltage sigma | Timing sigma at 14.7 mV/ps |
|---|---|---|---|
| Nso1, source copy of one fin | about 0.6 µA | about 100 mV | about 7 ps |
| Nsm1, sink copy of one fin | about 0.6 µA | about 100 mV | about 7 ps |
| Nsd1 and Nsk1, sink mirror with 100 kΩ | about 0.6 µA | about 35 mV each | about 2.5 ps each |
| Ncl1 and Ncl2, eight diodes a side | about 5 µA a side | about 35 mV a side | about 2.4 ps a side |
| transconductor pair, four fins a side | about 5 µA a side | about 11 mV | about 0.7 ps |
| buffer pair, 15 instances of 4 fins a side | 0.2 mA a side | 5.5 mV at the ring | about 1.3 ps |

The root-sum-square is about 11 ps, so three sigma is near 33 ps, and with the systematic part of -6 to -8 ps the figure would be near 40 ps against the 15 ps limit. The output mirrors dominate because their standing current is large against the pump's Gm of 2.4 µS. They need many more instances with resistor degeneration on both sides of each mirror, before the buffer or the pair are worth changing.

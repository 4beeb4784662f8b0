# Sampling detector and pump

Ring phase 1 drives an NMOS pair with 800 Ω loads and a 0.6 mA tail (bias current times 30), which gives a gain of about 2.3 at 4 GHz. PMOS switches with their gates on ref_clk put the buffer outputs `bufp` and `bufn` on 2 fF hold capacitors (`hp`, `hn`). They track while ref_clk is low and hold from its rising edge, so the sampling edge is the ref_clk pin itself. A dummy pair of switches and capacitors, clocked from the inverted clock, tracks while the real pair holds and keeps the buffer's load constant.

The transconductor is an NMOS pair on the hold capacitors with resistor tails (60 kΩ) and a 200 kΩ degeneration resistor. Its drain currents are mirrored at one fifth to a PMOS source and an NMOS sink on vctrl. A positive held v(hp)-v(hn) draws charge from vctrl. The output gates are switched, not the currents, so the pump is connected only while `fire` is high. `fire` is ref_clk and a copy of it delayed by an RC (10 kΩ, 8 fF) and en, so the pulse starts about 100 ps after the sampling edge and ends with the high half of the reference. With en low both output devices are held off and vctrl sees only leakage.

Two degenerated preamps with unequal loads (20 kΩ against 30 kΩ) set the window thresholds of phase_ok. Each feeds a StrongARM latch clocked by the delayed clock, and NAND latches hold both decisions until the next cycle. phase_ok is therefore valid for the whole cycle and changes shortly after the guard delay.

## Interface

| Pin | Level or load |
|---|---|
| vp, vn | 1.8 fF a side at 4 GHz (AC, tt) |
| ref_clk | 2 switch gates of 8 fins and one 2-fin inverter |
| ib | 20 µA sunk in a 2-fin diode |
| vctrl | pump current within ±1 µA at ±0.3 V held, measured with vctrl near 0.35 V |
| phase_ok | CMOS, 2-fin inverter |

## Results

The figures come from the schematic, with the real bias, reference buffer and loop filter, by `signoff sim signoff/crissa.toml sspd_tb --corner CORNER`. The held voltage is swept with DC inputs through 600 Ω, and the timing figures use a 4 GHz sine with 0.175 V differential amplitude through 600 Ω. zero_charge_ps is the position of ring phase 1's rising zero crossing, relative to the ref_clk edge at mid-supply, at which the pump delivers no net charge. It is the detector's contribution to the static phase error.

| Figure | tt | ss | ff |
|---|---|---|---|
| q_m300_fc | 1.777 | 1.587 | 1.833 |
| q_m150_fc | 1.041 | 0.876 | 1.019 |
| q_0_fc | 0.081 | 0.029 | 0.206 |
| q_p150_fc | -0.877 | -0.804 | -0.644 |
| q_p300_fc | -1.618 | -1.491 | -1.510 |
| linearity_error_pct | 18.5 | 13.0 | 6.9 |
| pump_gm_us | 3.65 | 3.13 | 2.77 |
| pulse_ns | 1.90 | 1.86 | 1.94 |
| q_off_fc (en low) | 0.00005 | 0.011 | -0.00002 |
| slope_mv_per_ps | 9.97 | 8.25 | 10.84 |
| buffer_delay_ps | 5.65 | 8.84 | 3.76 |
| zero_charge_ps | -7.24 | -9.90 | -7.09 |
| kpd_ua_per_rad | 0.687 | 0.478 | 0.577 |
| kpd_sine_ua_per_rad | 0.691 | 0.474 | 0.602 |
| window_low_mv | -95.2 | -89.8 | -103.7 |
| window_high_mv | 123.6 | 112.8 | 149.7 |
| window_ps | 11.0 | 12.3 | 11.7 |
| supply_ma | 0.535 | 0.474 | 0.595 |

kpd_ua_per_rad is computed from the pump's Gm, the slope and the pulse width. kpd_sine_ua_per_rad is the change of charge between two sine phases 16 ps apart, and the two agree within 4%.

## Open points

The following were not met or not run:

- Linearity is 18.5% at tt against the 10% target at ±0.3 V held. The loop model must use the measured charge curve.
- The detector's systematic timing is -7 to -10 ps, well above the 3 ps budget, so it takes most of the 15 ps static phase error row by itself.
- Kpd at ss is 0.70 of typical, and the product with Kvco at ss must still be checked against the 0.6 to 1.6 window.
- Mismatch was not simulated. From the instance counts, the buffer pair (10 instances a side) contributes about 6.7 mV sigma at its input, which is 15 mV at the hold capacitors. The transconductor pair (4 instances a side) adds about 10.6 mV, and the single-fin output mirrors are expected to dominate.
- The vctrl ripple at 250 MHz and the output compliance over 0.2 to 0.5 V were not measured here.

## Failures met

### Pump linearity (three attempts)
The transconductor compresses because its resistor tails carry only about 5 µA at 0.3 V across them, so a held voltage of 0.3 V swings the pair's currents by a ratio of about 5 and the difference of the gate-source voltages takes a growing share of the input. The core was simulated alone and in the bench:

| Attempt | Core | Linearity at tt |
|---|---|---|
| 1 | 1-fin pair instances, 200 kΩ degeneration | 18.4% |
| 2 | 4-fin pair instances, 400 kΩ degeneration | 19.2% |
| 3 | 4-fin pair instances, 200 kΩ degeneration | 19.2% |

The ratio is set by the headroom across the tail resistors (about 0.3 V at 0.7 V supply), not by the pair's current density, so more fins did not help. Current-source tails would remove the compression, but their mismatch times the degeneration resistor gives an offset of tens of millivolts. The first core is kept.

### Buffer delay against slope (three attempts)
An RC source degeneration (split tails, 300 Ω to 1 kΩ with 20 fF to 50 fF) was tried to cancel the output pole. It cut the systematic timing to -2 to -5 ps but lowered the slope at the hold capacitors to 5.6 to 7.3 mV/ps, below the 8 mV/ps floor. More tail current (0.8 mA and 1 mA with lower loads) lowered the slope further, because the pair's gm per current fell. The kept version has no degeneration, 2 fF hold capacitors to shorten the sampler's own time constant, and LVT input devices, which hold the slope above 8 mV/ps at 125 °C.

### Guard delay had the wrong polarity
The first guard chain had three inversions, so `late` was the inverse of the clock and the pump fired only for a few picoseconds at each edge. The chain is now the clock inverter, the RC and one inverter.

### Operating point at -40 °C with an ideal bias source
With an ideal 20 µA source into ib, the transient's operating point failed at ff and at ss with -40 °C. The testbench uses the real bias block and keeps a 1 TΩ shunt (`rshunt`) on every node so that the operating point converges.

# Crissa datasheet

Crissa is a 4.0 GHz sub-sampling PLL for the sampling clock of a high-speed data converter. A 250 MHz reference samples the oscillator's own waveform, so the phase detector sees the oscillator's phase directly and the loop locks the 16th harmonic of the reference with no divider in its path. A helper frequency loop with a divide-by-16 chain brings the oscillator to the right harmonic at start-up and after a loss of lock. Its PFD and pump are then powered down, and only its divider keeps running for lock detection. Control logic clocked by the reference sequences start-up, searches the oscillator's band, hands the loop from the helper to the sampling detector, watches the lock and holds the registers.

The design is transistor-level SPICE on the ASAP7 predictive FinFET models, for 0.7 V ±5% and -40 to 125 °C. It is a schematic and has not been laid out. Nothing analog is drawn on ASAP7, so no figure comes from an extracted layout. Every local net instead carries an estimated wire load of 0.15 fF, and every row is judged with that load doubled to 0.3 fF. The design is not signed off while rows stay unmet (Open items). Resistors and capacitors are ideal elements that spread by ±20% over the corners. The logic is SystemVerilog on the ASAP7 standard cells.

## Block diagram

```
 ref_in --50 ohm--[refbuf]--+-- ref_clk ---------> [sspd] sampling clock and pump pulse
  (pin)   self-biased       +-- ref_clk_pfd -----> [pfd] reference input
          inverter          +-- ref_clk_logic ---> logic clock

 ring phase 1 --> [sspd] buffer, PMOS samplers, Gm pump ----------+
                         window comparator --> phase_ok --> logic |
 div_clk --> [pfd] -- up, dn --> [dzpump] dead zone --------------+--> vctrl
                                    +--> active --> logic         |
                                        [loopfilter] R1-C1 || C2  |
                                                                  |
 band[4:0] from logic -----------------------------> [ring] <-----+
                  3 CML stages, resistor loads, steered tails, capacitor bands
                     |-- phase 1 --> [sspd], [outbuf] --> out_p, out_n (20 fF each)
                     +-- phase 2 --> [divider] CML to CMOS, TSPC /2 x4
                                         |-- div_clk (/16) --> [pfd]
                                         +-- div4_clk (/4) --> logic

 [bias] beta multiplier --> ring, sspd, dzpump, outbuf
 logic --> vctrl_preset to [loopfilter], helper_en to [pfd] and [dzpump],
           sspd_en to [sspd], pd to [bias] and [divider]
 logic <--> rst_n, register bus, locked
```

## Blocks

Each analog block is one hand-written subcircuit under `analog/`, and `analog/crissa.sp` connects them. The phase window is a cell of its own, which the sampling detector contains.

| Block | Function | Main design values |
|---|---|---|
| Bias (`bias`) | Beta multiplier with start-up and power-down. Every group is split into repeated instances, so that their threshold offsets average out. The core's PMOS diode has no source resistor, and every mirror copy of it has its own. A receiving block's gm follows 1/R of the same ideal resistors as the loads. | Rs 927.5 Ω (0.15 V at tt), 160 µA a core branch, 85 mV across each output's resistor, 320 µA to the ring and 20 µA to each other block, 106 devices |
| Reference buffer (`refbuf`) | AC coupling into an inverter held at its trip point, hysteresis so that a held reference leaves defined levels, then three branches for the sampler, the PFD and the logic | Cc 60 fF, Ca 30 fF, Rf 20 kΩ, Rh 10 kΩ |
| Ring (`ring`) | Three differential CML stages. Fine tuning steers tail current between the signal pair and a cross-coupled pair, and 32 bands switch capacitors on every node. | 275 Ω loads, 112 fF a node, band unit 10.8 fF |
| Sampling detector and pump (`sspd`) | Isolation buffer from ring phase 1, PMOS sampling switches onto hold capacitors, their gates on ref_clk through two inverters (`sck`) whose delay follows the buffer's, dummy samplers one inverter later (`sck_d`), a degenerated transconductor whose mirrored outputs drive vctrl during a pulse, and the phase window on the held sample | Buffer loads 1.2 kΩ, hold capacitors 1 fF, sampling clock inverters of 6 and 14/8 fins, degeneration 140 kΩ, output copies at 6/64 of a side, guard delay 10 kΩ with 8 fF |
| Phase window (`phasewin`) | Window comparator that holds its edges in time. The buffer outputs are also sampled a quarter ring period after the edge, through capacitive taps that scale the swing by about 0.57, and each preamp compares the held sample with that second sample, so the thresholds follow the swing. Latches on the delayed clock decide each edge and hold both decisions for the cycle. | Seven-inverter delay from clk_b, 1.3 fF taps, 1-fin preamp pairs |
| Loop filter (`loopfilter`) | R1 in series with C1, with C2 in parallel, and switches that preset vctrl and C1 to vdd/2 for the band search | R1 15 kΩ, C1 4.4 pF, C2 0.11 pF, preset divider 10 kΩ and 10 kΩ |
| Divider (`divider`) | CML-to-CMOS converter from ring phase 2, then four TSPC divide-by-two stages | div4_clk after the second stage, div_clk after the fourth |
| PFD (`pfd`) | Tri-state detector of two resettable flip-flops with a delayed reset | Reset delayed by four inverters |
| Dead-zone pump (`dzpump`) | Passes only the part of an up or down pulse longer than the dead zone, and raises active while it pumps | Dead zone set by 28 kΩ into 24 NMOS and 24 PMOS fins of gate |
| Output buffer (`outbuf`) | AC-coupled pre-driver and a CML output stage from ring phase 1 | Input coupling 25 fF, pre-driver loads 1.2 kΩ, output loads 200 Ω |

The loop gain is Kpd·Kvco·Z(s)/s with no 1/N, because the detector compares the oscillator's phase directly. The sampler tracks while ref_clk is low and holds from its rising edge. A positive held difference draws charge from vctrl, and higher vctrl makes the ring faster. The pump drives vctrl only during the high half of the reference period, after the guard delay, so the width of its pulse is set by the reference's duty cycle and the guard, and not by the held voltage.

The samplers are PMOS devices because an NMOS switch has under 0.2 V of gate drive at a 0.5 V common mode on a 0.7 V supply. The isolation buffer is there because the ring's own slope at its zero crossing is too small for the detector gain and the offset budget. The sampler slope row (`sampler_slope`) holds the buffered slope to at least 8 mV/ps in lock.

## Pins

The analog top (`crissa` in `analog/crissa.sp`) and the control logic (`crissa_ctrl` in `rtl/`) are separate views. You connect them as the tables show. vctrl is internal and is not a pin.

### Analog top

| Pin | Direction | Connects to | Description |
|---|---|---|---|
| vdd, vss | supply | | 0.7 V ±5% and ground |
| ref_in | input | reference source | 250 MHz reference, AC coupled inside. The benches drive it from 0 to vdd with 60 ps edges through 50 Ω. |
| out_p, out_n | output | converter clock input | Differential 4.0 GHz clock, designed for 20 fF a side. out_p is in phase with ring phase 1. |
| band4 to band0 | input | logic band[4:0] | Band code, CMOS levels. Band 0 is the fastest and band 31 the slowest. Bit k drives 18·2^k fins of switch gate. |
| vctrl_preset | input | logic vctrl_preset | High holds vctrl and the filter's internal node at vdd/2 |
| helper_en | input | logic helper_en | High enables the helper PFD and dead-zone pump. Low holds the PFD in reset and turns the pump off. |
| sspd_en | input | logic sspd_en | High lets the sampling pump drive vctrl. Low holds both of its output devices off. |
| pd | input | logic pd | High turns every bias output off and stops the divider. The reference buffer keeps running. |
| ref_clk_logic | output | logic ref_clk | CMOS copy of the reference, in phase with ref_in |
| div4_clk | output | logic div4_clk | Ring divided by 4, CMOS, 1 GHz in lock |
| active | output | logic active | CMOS, high while the dead-zone pump drives vctrl |
| phase_ok | output | logic phase_ok | CMOS, high when the held sample lies inside the comparator's window, valid for the whole reference cycle |

### Control logic

| Pin | Direction | Connects to | Description |
|---|---|---|---|
| ref_clk | input | analog ref_clk_logic | 250 MHz logic clock |
| rst_n | input | system | Active-low reset, asserted asynchronously and released on the second ref_clk edge |
| div4_clk | input | analog div4_clk | Counted in its own clock domain |
| active | input | analog active | Caught by a flip-flop, so a short pulse is seen |
| phase_ok | input | analog phase_ok | Sampled on ref_clk |
| reg_addr[3:0], reg_wdata[7:0], reg_write | input | system | Register bus, synchronous to ref_clk |
| reg_rdata[7:0] | output | system | Read data, registered, valid one cycle after the address |
| band[4:0] | output | analog band4 to band0 | Ring band, 16 after reset |
| vctrl_preset | output | analog vctrl_preset | High during the band search |
| helper_en | output | analog helper_en | Never high together with sspd_en |
| sspd_en | output | analog sspd_en | Never high together with helper_en |
| pd | output | analog pd | The inverse of the enable bit |
| locked | output | system | Lock flag, the same as status bit 0 |

Every output of the logic is reset. After reset the enable bit is set, so the start-up runs without any register access.

## Electrical interface

The figures in this section come from the schematic. Runs named `.ci/run` are the whole sign-off run on a clean clone of commit 3c89a41, whose circuits, benches and model are those of commit a6ef8b1. Its run folder is `build/signoff/crissa` of that clone.

### Reference input

Drive ref_in with a square wave at 250 MHz through 50 Ω. The input is AC coupled inside the reference buffer (Cc, 60 fF), so its DC level is free. Every bench of the sign-off drives it from 0 to vdd with 60 ps edges and a 50% duty cycle, and every loop, jitter and spur figure in this datasheet holds for that drive only.

| Quantity | tt | ss | ff | Run |
|---|---|---|---|---|
| ref_in to ref_clk delay, rising, full swing | 10.5 ps | 18.5 ps | 4.5 ps | refbuf_tb |
| ref_clk duty cycle with a 50% input | 50.1% | 50.1% | 50.1% | refbuf_tb |
| Smallest input swing of those tried that toggled ref_clk | 250 mV | 200 mV | 250 mV | raw, amplitude |
| ref_in to ref_clk delay, rising, at that swing | 43.8 ps | 74.4 ps | 39.5 ps | raw, amplitude |
| ref_in to ref_clk delay, rising, at 300 mV | 34.9 ps | 40.7 ps | 30.5 ps | raw, amplitude |
| ref_clk duty cycle with a 30% and a 70% input | 30.2%, 70.0% | 30.3%, 69.9% | 30.2%, 70.1% | raw, duty |

The refbuf_tb rows come from `signoff sim signoff/crissa.toml refbuf_tb --corner C -j 1 --out build/work/integrator/refbuf-C`. The rows marked raw are outside CI. They are raw ngspice runs of a copy of the deck that signoff wrote for that refbuf_tb run, with only the running copy's reference source changed, in build/work/integrator/refbuf-raw/C-CASE. The amplitude runs centre the swing on vdd/2 and try 300, 250, 200 and 150 mV peak-to-peak, and at the next smaller swing ref_clk stopped following the reference at every corner, and the duty runs keep the full swing and set the high time to 30% or 70% of the period.

Each input edge moves the buffer's input node by about two thirds of the swing, and the hysteresis needs about vdd/6 to cross the trip point, so a small swing first slows the buffer and then stops it. Below the full swing the delay grows, so the output's phase against the ref_in pin moves with the reference's amplitude. The phase error of the loop is taken from ref_clk, and does not move with it. The buffer passes a 30% to 70% duty cycle, but the sampling pump drives vctrl only during the high half of the reference period, so the detector gain and the loop bandwidth scale with the high time. No loop run covers a duty cycle other than 50%.

### Output

out_p and out_n come from a CML stage with 200 Ω loads, and are designed for 20 fF a side. The row `output_swing` is the smallest differential peak-to-peak of out_p minus out_n over each 250 ps ring period in the last 10 reference cycles of the loop bench's 85-cycle run, in lock, with 20 fF on each output. Each output on its own swings about half of that figure. The limit is at least 300 mV, and `.ci/run` gave 630.6, 632.9 and 567.4 mV at tt, ss and ff.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Common mode, mean of out_p and out_n | 0.543 V | 0.496 V | 0.597 V |
| Duty cycle of out_p minus out_n | 50.0% | 50.0% | 50.0% |
| Rise time, 20 to 80% of the differential swing | 25.4 ps | 30.7 ps | 21.7 ps |
| Fall time, 20 to 80% of the differential swing | 25.4 ps | 30.7 ps | 21.7 ps |

These figures come from the power bench's run in lock below, over the same 10 reference cycles as its power, with 20 fF on each output and a maximum time step of 4 ps as in the loop bench, which puts five to eight points on each edge. The output buffer's guide gives the common mode of the buffer alone, driven by ring-like sines (0.54, 0.50 and 0.60 V).

### Power

The power bench (`benches/power.py`) runs every block of `analog/crissa.sp` with the same connections as the top, each block's vdd pin through its own 0 V ammeter from the common supply. The logic's pins are held as the logic holds them. In lock the band is the corner's preset band, vctrl starts at the preset value, the sampling pump is enabled and the helper's PFD and pump are off. In power-down pd is high and both pumps are off. The reference is driven as in the loop bench. Each block's power is vdd times its mean supply current over 10 whole reference cycles, from the sixth rising edge of ref_clk, and the bench fails when the blocks' sum and the supply differ by more than 0.1%. The preset band and vctrl, the corner's header and the cells come from a model bench run, so the figures always belong to the cells that the model measured.

| Block | tt, lock | ss, lock | ff, lock | tt, power-down | ss, power-down | ff, power-down |
|---|---|---|---|---|---|---|
| Ring (`ring`) | 3449.4 µW | 3071.7 µW | 4121.8 µW | 24.5 µW | 22.2 µW | 25.0 µW |
| Output buffer (`outbuf`) | 1314.3 µW | 1131.3 µW | 1515.5 µW | under 0.1 µW | 0.3 µW | under 0.1 µW |
| Bias (`bias`) | 477.7 µW | 473.5 µW | 530.1 µW | 6.0 µW | 16.3 µW | 8.9 µW |
| Sampling detector with the phase window (`sspd`) | 288.4 µW | 237.2 µW | 349.8 µW | 61.9 µW | 46.3 µW | 86.4 µW |
| Divider (`divider`) | 54.1 µW | 34.0 µW | 87.3 µW | under 0.1 µW | 14.7 µW | under 0.1 µW |
| Reference buffer (`refbuf`) | 14.7 µW | 11.1 µW | 20.8 µW | 14.7 µW | 11.1 µW | 20.8 µW |
| PFD, dead-zone pump, loop filter and the divider's enable gate | under 0.1 µW | 0.2 µW | under 0.1 µW | under 0.1 µW | 0.2 µW | under 0.1 µW |
| Total | 5.599 mW | 4.959 mW | 6.625 mW | 0.107 mW | 0.111 mW | 0.141 mW |
| Loop bench's `power_mw` | 5.599 mW | | | | | |

The specification binds only the total at tt with the helper's PFD and pump off (at most 12.5 mW, the row `power`), which the loop bench measures on the whole transistor loop with the logic running. At tt the power bench's total in lock lies 0.002% from the loop bench's figure on the same cells. The bias block's figure includes the reference currents that it sends to the other blocks. Neither figure includes the control logic or the power that the reference source delivers into ref_in.

In power-down the reference buffer keeps running, and the sampling detector, which takes its clock from ref_clk, draws the largest share. More than half of the ring's share comes from its band switches' 500 kΩ pull-ups into the switches that are on. At ss (125 °C) the divider draws 14.7 µW in power-down, against under 0.1 µW at tt and ff. No run has stopped the reference in power-down.

Every figure comes from `make power CORNER=C MODEL_RUN=build/work/lead/model-C-bw/spec/model/C POWER_OUT=build/work/lead/power-C`, on the schematic of the ring scaled by four and the widened loop filter, with `LOOP_RUN=build/work/lead/loop-tt-bw/spec/loop/tt` at tt. Each corner took about 6.5 processor minutes. To measure them again, run the model bench at each corner and then `make power` on its run folder.

## Registers

The bus is synchronous to ref_clk, so it works only while the reference runs. A write is taken on the rising edge of ref_clk with reg_write high. Addresses 5 to 15 read 0 and ignore writes.

| Address | Register | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0 | Control | [0] enable | 1 | read, write | Clearing it raises pd, turns both pumps off, stops the band search and clears the calibration. Setting it again starts from the bias wait with a new search. Bits 7 to 1 read 0. |
| 1 | Manual band | [4:0] band, [6] bypass, [7] override | 16 | read, write | Acts at once, also in lock. Bit 5 reads 0. See below. |
| 2 | Helper timeout | [7:0] limit | 32 | read, write | Time allowed for the helper to hand over, in units of 16 reference cycles (64 ns). The reset value gives 2.048 µs. A value of 0 ends every helper attempt at once. |
| 3 | Status | [0] locked, [1] calibration done, [2] calibration failed, [3] loss of lock, [4] reference lost | 0 | read, write 1 to clear bits 3 and 4 | Bit 1 is set when the search has chosen a band or a band was written with the override bit, and is cleared when the search runs again or the calibration fails, so a failed calibration reads bit 2 alone. Bits 3 and 4 are sticky. |
| 4 | Band | [4:0] current band | 16 | read | The band on the band pins |

Every write to the manual band register clears the lock flag on the ref_clk edge that takes it and starts the lock count again. A write with the override bit clear starts a new band search. With the override bit set, the written band is applied and the helper and the handoff start again. With the bypass bit set as well, the logic goes straight to the sampling loop with the helper off. This starts the loop from a preset band and vctrl, as the transistor loop bench does. A manual band gets no repeated search, so it fails at its first timeout.

The sampling loop that a bypass write starts is judged by the normal lock rules, but it had no handoff, so it can't fail a capture. If it has not locked within the capture timeout of 256 cycles after the write, or if it loses lock, the logic falls back to the helper and the handoff on the written band, as after any loss of lock, and the status does not report a failure.

## Operating sequence

### Start-up

Power Crissa up in this order:
1. Hold rst_n low while vdd comes up. The reset acts asynchronously, so pd, vctrl_preset, helper_en and sspd_en are low from the start and the bias starts with the supply.
2. Start the reference. The logic's clock is ref_clk_logic, which the reference buffer makes from ref_in, and the buffer runs whatever pd is. Its first edge after power-up leaves it early, so you should not rely on that edge for timing.
3. Release rst_n. The reset is released on the second ref_clk edge after rst_n rises. With the enable bit set (its reset value), the sequencer then waits 25 reference cycles (100 ns) for the bias and starts the band search. No register access is needed.

The bias reaches 90% of its final current within 100 ns of the start of a 100 ns supply ramp at the slow crossing (ss, -40 °C, 0.665 V), which is the row `bias_startup_cold`. The bias wait ends 27 reference cycles (108 ns) after rst_n rises, so you can release rst_n as soon as vdd is up and the reference runs.

The row `cold_start` is timed from a moment when the supply is up, the reference is running and rst_n is still low. rst_n rises on the next falling edge of ref_clk, at most one reference period (4 ns) later. The lock time is the later of the rise of the lock flag and the time after which the plant's phase error stays within 10 ps of its final value. The plant does not model the supply ramp or the bias start-up, and its ring runs as soon as pd is low, so the time from the supply ramp adds the time that you take to start the reference and release rst_n.

### Band search

The sequencer raises vctrl_preset, which holds vctrl at vdd/2, and searches the 32 bands by successive approximation from band 16. Each trial applies a band and counts div4_clk over a window of 32 reference cycles, where a ring at 4.0 GHz gives 128 counts and one count is 0.8%. A trial lasts 38 reference cycles (152 ns) in all. The search keeps a bit while the count is at least 128, so after five trials it holds the slowest band that still runs at or above 4.0 GHz. It then counts the next slower band and keeps whichever count is nearer 128. When no trial reaches 128, band 0 is counted before that neighbour check. If the neighbour also counts at least 128, an earlier trial read slow, as the first one can while vctrl still settles after the preset, so the search takes the neighbour as its result and counts the next slower band. The search therefore takes six trials, seven when no band reaches the target, five when it ends on band 31, and one more for each trial that read slow.

### Handoff

When the search is done, vctrl_preset falls and helper_en rises. The PFD compares the reference with div_clk, and the dead-zone pump pulls vctrl until the remaining phase difference stays inside the dead zone. The sampling detector's phase window runs meanwhile. When phase_ok has been high on 10 consecutive reference edges (40 ns) with active not seen on any of them, helper_en falls and sspd_en rises on the same ref_clk edge. The ring is then inside the window around the sampler's stable point and within about 4.4 MHz of 4.0 GHz. The helper can also come to rest on an edge of its dead zone, outside the window, so from 128 cycles (512 ns) after helper_en rose the handoff also takes place after 64 consecutive cycles (256 ns) in which active was never seen. A helper that does neither before the helper timeout starts the search again. The two detectors never drive vctrl together. The sampling loop then pulls the phase to the nearest zero crossing of the oscillator.

### Lock and loss of lock

The divided clock is counted in every window of 32 reference cycles, also in lock. Lock is flagged, on the locked pin and status bit 0, after 64 consecutive cycles with phase_ok high, provided the last window count was 128 ± 1. The run is this long so that a phase drifting slowly through the window leaves it before lock is flagged. Lock is lost on 4 cycles with phase_ok low among the last 16, or on a window count outside 128 ± 1. The logic then sets the sticky loss-of-lock bit, turns the sampling pump off and runs the helper and the handoff again on the same band. A band write clears the flag on the edge that takes it, and a new lock then needs a whole good run and a window count taken after the write.

### Retries and failed calibration

If the helper does not hand over within the helper timeout, or the sampling loop does not lock within 256 cycles (1.024 µs) of the handoff, the band search runs again. A lock that is lost within 1024 cycles (4.096 µs) of the handoff counts the same way, because a drift too slow for the 64-cycle run can be flagged before it leaves the window. After two repeats the calibration-failed bit is set and the calibration-done bit cleared, and the loop is left on the helper with the lock flag low. A lock still held 1024 cycles after the handoff clears the count of repeats.

### Lost reference and power-down

A watchdog clocked by div4_clk counts its cycles since the last reference edge. After 64 of them (64 ns with the ring at 4.0 GHz) it clears the lock, turns both pumps off and holds the loop state in reset. When the reference returns, the reset is released synchronously a few reference edges later, the sticky reference-lost bit is set, and the helper and the handoff repeat on the band already found. Clearing the enable bit raises pd, which stops the bias, the ring and the divider, and it stops and clears the band search on the same edge. Setting the bit again starts from the bias wait with a new search from band 16.

### Timing summary

| Step | Length in reference cycles | At 250 MHz |
|---|---|---|
| Reset release | 2 | 8 ns |
| Bias wait | 25 | 100 ns |
| One band trial (counting window) | 38 (32) | 152 ns (128 ns) |
| Band search, 5 to 7 trials, and one more for each trial that read slow | 190 to 266, or more | 0.76 to 1.06 µs, or more |
| Run inside the phase window before the handoff | 10 | 40 ns |
| Wait in the helper before the quiet-count handoff | 128 | 512 ns |
| Quiet cycles before the quiet-count handoff | 64 | 256 ns |
| Helper timeout | 16 × register 2 | 2.048 µs after reset |
| Good cycles before lock | 64 | 256 ns |
| Capture timeout after the handoff or a bypass write | 256 | 1.024 µs |
| Lock that clears the repeat count, before which a loss is a failed capture | 1024 after the handoff | 4.096 µs |
| Loss of lock | 4 bad of the last 16 | |
| Reference watchdog | 64 div4_clk cycles | 64 ns in lock |

The helper's pull-in time depends on the analog loop and is not set by the logic. The cold start as a whole is the row `cold_start`, which the model bench measures by running this RTL in Icarus against the model's plant.

## Ring oscillator

The ring descends from the three-stage fully differential ring with tail-current control in Razavi, "A Study of Phase Noise in CMOS Oscillators" (section V), whose prototype was built in 0.5 µm CMOS (section IX). The phase-domain model keeps that study's linearised ring, with ω0 = √3/(RC) and GmR = 2. Carrying the ring to FinFETs at 0.7 V needed the changes below.

| Change | Reason |
|---|---|
| Resistor loads in place of the study's active loads | The linearised model then holds with an ideal R that the bias tracks. With resistor loads the stage delay hardly depends on the tail current, so the tail current alone no longer tunes the ring. |
| Fine tuning by steering a nearly constant current between the signal pair and a cross-coupled pair on the same loads | More current in the cross-coupled pair raises the effective load resistance and lowers the frequency at a nearly constant swing. Only a small share of the current is steered, because equal shares latched the stage. |
| One NMOS tail under each pair, with the two tail gate voltages (vbs and vbx) made once in a steering circuit that the three stages share | At 0.7 V there is no headroom for a steering pair stacked under each stage. |
| Two degenerated steering pairs, an NMOS pair against 0.6·vdd and a PMOS pair against 0.4·vdd | A single pair against vdd/2 lost its tail headroom at one end of the 0.2 to 0.5 V window, and without degeneration it steered as tanh with a steep Kvco at mid vctrl. Each pair now works in its own half of the window. |
| Unequal degeneration, 3.75 kΩ on the PMOS pair and 6.25 kΩ on the NMOS pair | A band chosen at one temperature and supply mostly runs faster at the others, so the tuning reaches further below mid vctrl than above it. |
| Sizing in whole fins | Signal pairs are 320 fins of nmos_slvt, in weak inversion for enough gain at the stage current. Cross-coupled pairs are 64 fins. Mirror ratios are set by fin counts. Every device in the signal path and the mirrors has l=42n against flicker noise, because the node capacitance is set by the 112 fF capacitors and not by the devices. |
| Mixed threshold flavours in the tails | The bias current rises nearly in proportion to absolute temperature, and tails that simply copied it made the ring faster when hot. The signal tail is 240 lvt and 76 slvt fins against the lvt diode Nds of four 40-fin instances, and the cross-coupled tail is 148 slvt and 120 lvt fins against the slvt diode Ndx of four 16-fin instances. The frequency at a fixed band and vctrl then stays nearly flat over temperature. Ndx is slvt so that vbx stays low enough for the PMOS steering pair that drains into it. |
| Band switching, 32 bands of binary-weighted capacitors | The passive spread alone moves 1/(RC) from 0.69 to 1.56 of its typical value, far beyond a fine span that keeps Kvco within ±25%. Bit k switches 2^k units of 10.8 fF onto each of the six ring nodes through an nmos_lvt switch of 12 fins a unit. |
| 500 kΩ from every band switch node to vdd | A floating switch node was charged by the off switch rectifying the swing, and the frequency drifted for tens of nanoseconds. |
| Tail references fed from a 320 µA bias output, with every current-setting device of the reference path as four repeated instances | The shot noise of the reference chain moves every tail at once and led the first jitter estimate. |
| The whole stage scaled by four in impedance (four times the currents, fins and capacitors, a quarter of the load resistance) | The ring's node noise carried the jitter estimate. Four times the current at the same swing cuts the ring's phase noise power by four, for about 2.6 mW more at tt. |

The ring's range, band overlap and drift over temperature and supply are the rows `range_low`, `range_high`, `band_overlap`, `band_order` and `band_drift`, all from the oscillator bench with the real sampler, output buffer and divider as loads. The ring's guide (Ring oscillator) and its design notes (Ring oscillator design notes) give the attempts behind each change.

## Loop gain

The loop gain is Kpd·Kvco·Z(s)/s with the sample-to-pulse delay, and no 1/N, because the detector sees the ring's own phase. The bandwidth in this section and in the results table is the open loop's unity-gain frequency. The closed loop's -3 dB frequency, which no row judges, lies above it. The rows `bandwidth` and `phase_margin` come from the loop-gain bench, which closes the model's loop on parameters that it measures on the schematic at the corner: Kvco at the preset band and the vctrl that puts it at 4.0 GHz, the slope at the sampler in the ring run itself, the pump curve's slope at zero held voltage, the pulse timing and R1, C1 and C2 fitted to the filter's impedance. The model bench closes the same loop on its own parameters and prints its figures beside the jitter and the cold start.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth, loop-gain bench | 19.98 MHz | 18.58 MHz | 11.43 MHz | 6 to 24 MHz |
| Bandwidth, model bench | 18.80 MHz | 13.36 MHz | 11.33 MHz | none |
| Phase margin, loop-gain bench | 63.85° | 62.22° | 63.15° | at least 50° |
| Phase margin, model bench | 64.5° | 66.5° | 63.1° | none |
| Preset band, loop-gain bench | 11 | 3 | 24 | |
| Kvco, loop-gain bench | 1.878 GHz/V | 2.073 GHz/V | 1.495 GHz/V | |
| Kpd, loop-gain bench | 0.737 µA/rad | 0.530 µA/rad | 0.622 µA/rad | |

Both benches' figures come from the sign-off run of `.ci/run` on a clean clone of commit 1fc6dd5 (build/signoff/crissa/spec/BENCH/C in that clone), which gave the same figures as the loop-gain runs build/work/loopgain/C and the earlier model runs build/work/lead/model-C-bw. Both are the model with parameters from the schematic. Two differences in what the benches measure explain the gap. The model bench takes the slope at the sampler from a sine of fixed amplitude, while the loop-gain bench takes it from the ring, whose slope at the crossing differs from a sine's of the same swing. Scaled to the same sine, the loop-gain bench's parameters give 18.70, 14.71 and 11.38 MHz, which accounts for tt and ff. At ss the model bench also chooses its band at 0.35 V from its band table, where the loop-gain and loop benches choose at vdd/2 (0.3325 V) and close the loop on band 3 low in its tuning range, where Kvco is higher. The loop-gain bench therefore describes the loop that the loop bench closes on transistors. The model's design notes (Phase-domain model, section Loop-gain bench) give every parameter and run.

## Jitter and phase noise

The random jitter is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of a noiseless transient is never given as random jitter. The model bench measures each source's noise with `.noise` and its sensitivity with short AC and transient runs, on the schematic at the corner being judged. It shapes every source through the closed loop and integrates the output phase noise from 10 kHz to 100 MHz.

| Source | How it reaches the output | Where it is measured |
|---|---|---|
| Ring nodes | Additive noise shaped by R²/27·(ω0/Δω)² (Razavi, section V, equation 14), doubled for folding (section VI-B) | One stage held at the ring's balanced point, `.noise` and AC. R from the stage, the swing from the ring in lock. |
| Ring tails | Frequency modulation through K = dω/dI_SS (Razavi, section VI-C) | Each tail's share of the stage's common-mode noise, and K from ring runs with 10 µA drawn from the tails |
| Bias | Noise on the tail references vbs and vbx moves every tail at once | `.noise` of the ring's reference chain with the bias block |
| Loop filter R1 | Thermal noise of R1 through Kvco | R1, C1 and C2 fitted to an AC sweep of the filter |
| Reference buffer | Noise of the input inverter and its feedback resistor over the slope at the trip point | `.noise` at the trip point, noise above 125 MHz folded |
| Sampler | kT/C on the hold capacitors over the slope at the sampler | The hold capacitance from the netlist and the measured slope |
| Pump | Output current noise while the pump fires | `.noise` of the pump with its inputs held |

Sources at the ring are shaped by |1/(1 + L)|² and sources at the detector by |L/(1 + L)|². The estimate has these limits:
- The ASAP7 model cards set no noise parameters, so flicker noise comes from the BSIM-CMG defaults.
- Each source is taken at one operating point, not over the cycle.
- The reference buffer counts only its input inverter and feedback resistor.
- The ring is the linearised ring of the study. The row `ring_shaping` checks its node shaping with a small current tone injected at one ring node. The product ring limits hard, so the tone splits into two sidebands of nearly equal size, and the direct sideband alone misses the shaping.

The rows `jitter` and `jitter_stretch` judge the estimate at every corner, and both are met. The ring's own node noise is its largest source, then the bias on the ring's tail references. The model's design notes (Phase-domain model, sections Jitter misses the specification's limit and Bandwidth) record how the ring was scaled by four and the loop widened to reach them.

A data converter sampled by this clock sees the jitter over its whole Nyquist band, which for a 4 GS/s converter reaches 2 GHz, far beyond the loop. The model bench therefore also prints `rj_2ghz_ps`, the jitter integrated from 10 kHz to 2 GHz, and `snr_2ghz_db`, the signal-to-noise ratio that this jitter allows for a full-scale sine at 2 GHz, -20·log10(2π·2 GHz·rj). Both are estimates of the same kind as the row `jitter`, and neither is a row. The sources are measured only up to 100 MHz. Past it each source follows the power law of its last segment, but never falls more slowly than 1/f² on the oscillator side or than a flat density on the detector side. The ring's node noise follows R²/27·(ω0/Δω)², which falls exactly as 1/f², and the loop gain is under 0.1 there, so the carried part is nearly all open-loop ring noise.

| Corner | Jitter, 10 kHz to 100 MHz (row `jitter`, estimate) | Jitter, 10 kHz to 2 GHz (estimate) | SNR at a 2 GHz input (estimate) |
|---|---|---|---|
| tt | 2.30 ps | 2.41 ps | 30.4 dB |
| ss | 2.84 ps | 2.93 ps | 28.7 dB |
| ff | 2.58 ps | 2.66 ps | 29.5 dB |

The ring's node noise from 100 MHz to 2 GHz adds 0.60, 0.62 and 0.53 ps rms in quadrature at tt, ss and ff. These figures come from the parameters.json of the model bench runs build/work/lead/model-C-bw (schematic of the ring scaled by four and the widened filter) through `model.noise.wide_jitter_budget`. The plots below are older and come from the run of `.ci/run` on a clean clone of commit 3c89a41, before the ring was scaled.

### Second estimate by the impulse sensitivity function

`make isf CORNER=C MODEL_RUN=DIR` gives a second estimate of the ring's own noise (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", section IV). One free-running transient of the ring with its loads, at the model run's preset band and vctrl, takes 33 small charge kicks across a cycle into one node and reads each kick's phase shift, which gives the ISF. A `.noise` run of one stage held at points of the cycle gives the noise current over the cycle. The ring's phase noise then follows from the ISF's rms and the noise current, for all six nodes, and is shaped by the model's closed loop. It gates nothing.

| Corner | Ring's L at 1 MHz, ISF | Ring's L at 1 MHz, model | Model over ISF | Ring's jitter in the loop, ISF | Ring's jitter in the loop, model |
|---|---|---|---|---|---|
| tt | -84.2 dBc/Hz | -79.7 dBc/Hz | 4.4 dB | 1.14 ps | 1.90 ps |
| ss | -83.3 dBc/Hz | -79.1 dBc/Hz | 4.1 dB | 1.49 ps | 2.40 ps |
| ff | -85.5 dBc/Hz | -80.6 dBc/Hz | 5.0 dB | 1.21 ps | 2.15 ps |

Both come from the schematic of the ring scaled by four (runs build/work/lead/isf-C on build/work/lead/model-C-bw). The linear model sits 4 to 5 dB above the ISF estimate because it takes every device's noise at the balanced point for the whole cycle, with the stage's full small-signal gain, while in the limiting ring the noise of a switched-off device and of a stage outside its crossing moves the phase far less. The jitter row stays on the model, which is the larger of the two.

![Phase noise by source at tt](phase_noise.png)

![Phase noise by source at ss, the worst corner](phase_noise_ss.png)

The plots show each source's phase noise at the output at tt and at ss, where the jitter is largest, shaped by the closed loop. The shaded band past 100 MHz is the carried part. Each legend gives the sources' jitter from 10 kHz to 100 MHz, and the total's line also gives it to 2 GHz. Both plots come from the model with the parameters that the model bench measured on the schematic in the run of `.ci/run` on a clean clone of commit f2aea48.

## Results

The rows are judged at the three locked corners below, which carry the doubled wire load, except where a row names its own corner or conditions.

| Corner | Process | Supply | Temperature | rscale, cscale | Wire load (cwire) |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 °C | 1.0 | 0.3 fF |
| ss | ss | 0.665 V | 125 °C | 1.2 | 0.3 fF |
| ff | ff | 0.735 V | -40 °C | 0.8 | 0.3 fF |

The benches below make the figures of the rows.

| Bench | Rows | What it simulates | Source of its figures |
|---|---|---|---|
| osc | `range_low`, `range_high`, `band_overlap`, `band_order`, `band_drift` | The ring with its real loads and the bias, every band at vctrl 0.2, 0.35 and 0.5 V, and the two bands nearest 4.0 GHz over -40 to 125 °C and the supply's 5% | Schematic |
| tone | `ring_shaping` | A small current tone at one node of the free-running ring | Schematic |
| pdcp | `spur`, `spur_stretch` | Ring, reference buffer, detector, pump and loop filter in lock, with the vctrl ripple at 250 MHz taken through the simulated Kvco | Schematic |
| loop | `lock_typical`, `lock`, `settling`, `static_phase_error`, `power`, `output_swing`, `model_agreement`, `sampler_slope`, `logic_lock_flag` | The whole transistor loop for 85 reference cycles after the closing edge from a preset band and vctrl with a 40 ps phase error, the helper off, with the lock logic running in Icarus inside the deck | Schematic, with the model's step response for `model_agreement` |
| model | `cold_start`, `jitter`, `jitter_stretch` | The phase-domain model with every parameter measured on the schematic at the same corner, with its own bandwidth and phase margin printed beside them | Model |
| loopgain | `bandwidth`, `phase_margin` | Kvco at the preset band and vctrl, the detector's slope and pump gain near zero, the pulse timing and the filter's impedance, in at most four ring runs, two detector runs and one AC run, then the model's loop on them | Model, with parameters from the schematic |
| helper | `divider_count`, `helper_polarity`, `helper_active`, `helper_dead_zone_up`, `helper_dead_zone_dn` | Transients of the divider over frequency and input level, and of the helper's PFD and dead-zone pump over the divided clock's offset | Schematic |
| sspd_tb | `sampler_slope_crossings`, `sampler_slope_fast_hot` | The detector from a ring-like source at the crossings named in its rows | Schematic |
| mismatch | `static_phase_error_mismatch`, `bias_spread`, `ring_swing_mismatch` | Over 30 fixed seeds of a 15 mV sigma threshold offset on every device of the bias, the reference buffer, the detector and the ring, each ring stage with its own offsets, each seed's ring on its own bias at the preset band and vctrl, and the detector's zero-charge phase where that ring runs at 4.0 GHz | Schematic |
| logic, reset | `logic_bench`, `logic_reset` | The logic's self-checking bench against the model's plant, and the reset test | RTL in Icarus |
| flow | `route`, `setup_slow`, `hold_slow`, `setup_fast`, `hold_fast` | The logic through the kit's stock OpenROAD flow, with slack at the slow and fast corners under a 5% derate | Routed logic |

The margins table is written by `doc/margins.py` from the last whole sign-off run (`signoff run signoff/crissa.toml`, as CI runs it) and from `make margins`, which runs the same benches with the single wire load of 0.15 fF. It gives every row of the specification and the project's own rows, with the run of each column, and each figure is the worst of the row's conditions at that corner.

<!-- margins: generated by doc/margins.py, do not edit -->
Generated by doc/margins.py. Column A is from make margins of ab695b8, with 0.15 fF on each local net, and column B is from signoff run of f2aea48, with the corners' own 0.3 fF. A figure is the worst of the row's conditions at that corner. A margin is the distance to the nearer limit at the row's worst corner, in the limit's unit, and it is negative where the limit is missed. The loop-gain bench's bandwidth and phase margin and the model bench's cold start and jitter come from the phase-domain model with the block parameters that each bench measures on the schematic at the same wire load, and every other figure of a circuit comes from the schematic in ngspice. Nothing is extracted.

| Row | Limit | tt, 0.15 fF (A) | tt, 0.3 fF (B) | ss, 0.15 fF (A) | ss, 0.3 fF (B) | ff, 0.15 fF (A) | ff, 0.3 fF (B) | Margin (A) | Margin (B) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| `range_low` | at most 3.5 GHz | 1.997 | 1.997 | 1.41 | 1.41 | not run | 3.081 | – | 0.4194 | not run |
| `range_high` | at least 4.5 GHz | 7.043 | 7.002 | 5.07 | 5.043 | not run | 10.28 | – | 0.5434 | not run |
| `band_overlap` | at least 25% | 59.36 | 60.26 | 58.96 | 59.69 | not run | 61.75 | – | 34.69 | not run |
| `ring_shaping` | at most 2 dB | 2.795 | 2.799 | 3.231 | 3.231 | 2.507 | 2.502 | -1.231 | -1.231 | missed, pending |
| `lock_typical` | at least 1 | 1 | 1 | – | – | – | – | 0 | 0 | met |
| `lock` | at least 1 | 1 | 1 | 1 | 1 | not run | 1 | – | 0 | not run |
| `settling` | at most 40 reference cycles | 4 | 4 | 4 | 4 | not run | 5 | – | 35 | not run |
| `static_phase_error` | at most 15 ps | 0.332 | 0.71 | 3.022 | 3.636 | not run | 1.514 | – | 11.36 | not run |
| `static_phase_error_mismatch` | at most 15 ps | 6.617 | 6.7 | 7.569 | 8.374 | not run | 9.282 | – | 5.718 | not run |
| `spur` | at most -35 dBc | -63.22 | -63.04 | -61.15 | -59.84 | -60.84 | -60.66 | 25.84 | 24.84 | met |
| `spur_stretch` | at most -45 dBc | -63.22 | -63.04 | -61.15 | -59.84 | -60.84 | -60.66 | 15.84 | 14.84 | met, stretch |
| `power` | at most 12.5 mW | 5.489 | 5.491 | – | – | – | – | 7.011 | 7.009 | met |
| `output_swing` | at least 300 mV | 620 | 619.8 | 644.9 | 644.1 | not run | 557.7 | – | 257.7 | not run |
| `model_agreement` | at most 20% | 4.15 | 5.5 | 2.67 | 2.13 | not run | 4.73 | – | 14.5 | not run |
| `bandwidth` | 6 to 24 MHz | 19.24 | 19.19 | 18.55 | 18.52 | 10.54 | 10.61 | 4.541 | 4.614 | met |
| `phase_margin` | at least 50 deg | 64.35 | 64.32 | 62.33 | 62.27 | 62.42 | 62.46 | 12.33 | 12.27 | met |
| `cold_start` | at most 3 us | not run | 2.016 | not run | 2.22 | not run | 1.96 | – | 0.78 | not run |
| `jitter` | at most 5 ps | not run | 2.333 | not run | 2.87 | not run | 2.678 | – | 2.13 | not run |
| `jitter_stretch` | at most 4 ps | not run | 2.333 | not run | 2.87 | not run | 2.678 | – | 1.13 | not run, stretch |
| `logic_bench` | at most 0 | 0\* | 0 | – | – | – | – | 0 | 0 | met |
| `logic_reset` | at most 0 | 0\* | 0 | – | – | – | – | 0 | 0 | met |
| `route` | at most 0 | 0\* | 0 | – | – | – | – | 0 | 0 | met |
| `setup_slow` | at least 0 ns | 0.055\* | 0.055 | – | – | – | – | 0.055 | 0.055 | met |
| `hold_slow` | at least 0 ns | 0.0487\* | 0.0487 | – | – | – | – | 0.0487 | 0.0487 | met |
| `setup_fast` | at least 0 ns | 0.3253\* | 0.3253 | – | – | – | – | 0.3253 | 0.3253 | met |
| `hold_fast` | at least 0 ns | 0.0205\* | 0.0205 | – | – | – | – | 0.0205 | 0.0205 | met |
| `sampler_slope` (own row) | at least 8 mV/ps | 15.4 | 15.18 | 14.81 | 14.78 | not run | 15.51 | – | 6.783 | not run |
| `band_order` (own row) | at least 1 | 1 | 1 | 1 | 1 | not run | 1 | – | 0 | not run |
| `band_drift` (own row) | at least 0 mV | 32.2 | 36.13 | 18.22 | 23.06 | not run | 83.51 | – | 23.06 | not run |
| `divider_count` (own row) | at least 1 | 1 | 1 | 1 | 1 | not run | 1 | – | 0 | not run |
| `helper_polarity` (own row) | at least 1 | 1 | 1 | 1 | 1 | not run | 1 | – | 0 | not run |
| `helper_active` (own row) | at least 1 | 1 | 1 | 1 | 1 | not run | 1 | – | 0 | not run |
| `helper_dead_zone_up` (own row) | 70 to 150 ps | 91.04 | 110 | 111 | 131.9 | not run | 90 | – | 18.09 | not run |
| `helper_dead_zone_dn` (own row) | 70 to 150 ps | 90 | 110 | 112.2 | 136.3 | not run | 90 | – | 13.74 | not run |
| `bias_spread` (own row) | at most 20% | 13.05 | 13.05 | 9.807 | 9.807 | not run | 16.01 | – | 3.988 | not run |
| `ring_swing_mismatch` (own row) | at least 80% | 58.69 | 58.62 | 70.82 | 70.7 | pending | 50.91 | – | -29.09 | pending |
| `sampler_slope_crossings` (own row) | at least 8 mV/ps | – | – | not run | 10.24 | – | – | – | 2.236 | not run |
| `sampler_slope_fast_hot` (own row) | at least 8 mV/ps | – | – | – | – | not run | 12.01 | – | 4.01 | not run |
| `bias_startup_cold` (own row) | at most 100 ns | – | – | 85.52 | 85.52 | – | – | 14.48 | 14.48 | met |
| `logic_lock_flag` (own row) | at least 1 | 1 | 1 | 1 | 1 | not run | 1 | – | 0 | not run |

\* The bench simulates no circuit at a corner (no_corners), so the wire load has no bearing and column A repeats the figure of column B.
<!-- end margins -->

In the loop rows, the phase error of a cycle is the time from the mid-swing rise of ref_clk to ring phase 1's differential zero crossing. These are the detector's two inputs: ref_clk is the reference buffer's output, which clocks the detector and the logic, so every delay inside the detector counts as phase error. The run has settled (`settling`) when the error stays within 10 ps of the mean of the last 10 cycles, and that mean is the static phase error (`static_phase_error`). The loop bench also prints the error against the sampling switches' own gate clock (`sck`, ref_clk through two inverters inside the detector) as `final_error_sck_ps`, which is not a row. The static phase error under mismatch (`static_phase_error_mismatch`) is taken between the same two inputs. No trim is applied. The power (`power`) covers every analog block in lock with the helper's PFD and pump off, and does not include the logic.

Each block's shortest bench was also run once outside CI at the crossings that the specification's ranges allow (ss at -40 °C, ff at 125 °C with 0.665 V, and the passives set against the transistors). Blocks at the crossings gives the figures and says which runs were refused or failed.

### Plots

![Tuning curves](tuning.png)

`doc/tuning.png` shows the frequency of every band at vctrl 0.2, 0.35 and 0.5 V at tt, ss and ff, with the 3.5 to 4.5 GHz output range shaded. It comes from the schematic, by the osc bench in the run of `.ci/run` on a clean clone of commit f2aea48.

![Lock transient](lock.png)

`doc/lock.png` shows the phase error of each reference cycle and vctrl over time in the whole transistor loop at tt, ss and ff, with the model's trajectory from the same start dashed and the 15 ps static error limit shaded. It comes from the schematic, by the loop bench in the same run.

`doc/phase_noise.png` (tt) and `doc/phase_noise_ss.png` (ss) are shown under Jitter and phase noise. They were drawn by `doc/phase_noise.py` from the parameters.json of the model bench at each corner in the same run, and are estimates from the model with parameters measured on the schematic.

![Routed logic](logic_layout.png)

`doc/logic_layout.png` shows the metals of the control logic after routing in the kit's stock OpenROAD flow, from the GDS of the flow bench in the same run. It was drawn by `doc/logic_layout.py`, which takes the layout from the klayout module in `$PYTHON_EXE` and adds the title, legend and axes in Matplotlib.

Each plot names the run that made it. `make plots RUN="..."` draws the tuning and lock plots again from the last sign-off run in build/signoff/crissa. For the phase noise and the routed logic, run `.venv/bin/python doc/phase_noise.py PARAMETERS --run "..." --out PNG` and `.venv/bin/python doc/logic_layout.py GDS --run "..."`.

## Simulating the netlist

The subcircuits use the ASAP7 BSIM-CMG models through OSDI, with widths in whole fins. Every resistor, capacitor and local net reads the parameters rscale, cscale and cwire, so your deck must define them (1, 1 and 0.15 fF for the estimated typical load). The project's benches show the settings that the netlist needs:
- Set `.options rshunt=1e9`. Without it ngspice finds no operating point for the whole loop.
- Start the ring with an initial condition on phase 1 (p1 at 0.1 V and n1 at 0.25 V below vdd). The ring is symmetric, so a noiseless transient never starts from its DC point.
- Set the reference buffer's restoring inverter output (node `second` in `refbuf`) low at the start. Its hysteresis makes the operating point bistable, and at ss it can come up high while the reference is low.
- Use `method=trap` with a maximum step of a few picoseconds, and check that the analysis finished, because an aborted ASAP7 run can still exit with code 0.

The whole transistor loop runs the lock logic through ngspice's d_cosim with Icarus. The control logic's guide (Control logic) describes that wrapper, the logic bench and the reset test.

## Open items

`signoff/pending` is the one list of rows that are not met, and every sign-off run prints it. Only a run whose last line is `SIGNOFF PASS` is signed off. The specification's row `ring_shaping` is out of reach after three recorded attempts. Under the draw that puts offsets on every device, each ring stage with its own, every seed now locks on the band that the band search keeps, and the static phase error under mismatch is 6.70, 8.37 and 9.28 ps at tt, ss and ff, with the bias spread at 13.1, 9.8 and 16.0% (mismatch bench in the sign-off run of `.ci/run` on a clean clone of commit f2aea48, schematic). The project's own row on the ring's swing under mismatch is not met. Its smallest swing is 58.6%, 70.7% and 50.9% of nominal, and the ring runs 8.2%, 6.4% and 9.7% sigma off its nominal frequency at the preset band and vctrl. The ring's notes (Swing under mismatch) give the budget by part and the attempts.

The margins table's column A (0.15 fF a local net) comes from `make margins` of commit ab695b8, whose circuits are those of the sign-off run in column B. It has no figure where a margin run did not finish: the model bench at every corner, whose first runs stopped on a noise probe named after a tail device that the ring's split had renamed (fixed in the model bench since) and whose reruns had not finished when the table was made, the loop, mismatch and osc benches at ff, which ran past their time-outs while the machine was shared with the sign-off runs, and the helper bench at ff and the detector bench's crossings, which were stopped to leave the machine to the sign-off run. At ff the loop's first deck also stopped at 2.149 ns with this wire load (loop notes, The first deck stopped at ff with 0.15 fF a local net). Those cells read "not run".

The planned quadrature output for a time-interleaved converter is later work.

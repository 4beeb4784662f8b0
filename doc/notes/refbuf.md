# Reference buffer

The reference buffer turns the 250 MHz reference, which arrives through 50 Ω, into three rail-to-rail clocks. The reference is AC coupled through Cc (60 fF) onto the input of an inverter that is biased at its trip point by the feedback resistor Rf. Ca (30 fF) divides the 0.7 V step to about 0.46 V, so the input node stays inside the rails. A restoring inverter follows, and three branches of two inverters each drive ref_clk (the sampler), ref_clk_pfd and ref_clk_logic. Every output is in phase with ref_in.

A resistor Rh from the restoring inverter's output back to the input adds hysteresis. Rh (10 kΩ) is stronger than Rf (20 kΩ), so between edges the input relaxes to 2/3 or 1/3 of vdd instead of to the trip point. Each reference edge moves the input by about 0.46 V, which is nearly four times the 0.12 V needed to cross the trip point. The relaxation time constant is about 0.6 ns, short against the 2 ns half period, so every edge starts from the same level and the duty cycle does not depend on the reference frequency.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| ref_in | input | reference through 50 Ω, 0 to vdd |
| ref_clk | output | sampler clock, sized for 10 fF of gate and wire |
| ref_clk_pfd | output | PFD reference input, a few fins of load |
| ref_clk_logic | output | logic clock, a few fins of load |

## Held reference

When the reference stops, the input settles at 2/3 of vdd (held high) or 1/3 of vdd (held low) and the whole chain follows the last edge. All three outputs then sit at a rail, and no stage rests at its trip point. Because the held levels come from a ratio of two resistors on the same die, the rscale and cscale spreads do not move them.

## Start-up

At power-up the operating point can sit at the trip point, since nothing has resolved the latch yet. The first reference edge resolves it, and that edge leaves the buffer early (ref_clk crosses mid-supply before ref_in does). From the second rising edge on, the delay is within 0.05 ps of its settled value at every corner (settle_error_ps in the table below). You should therefore ignore the first reference edge after power-up.

## Testbench

benches/refbuf_tb.sp runs two copies of the buffer for 100 ns. Each reference runs for ten cycles and then stops, one low and one high. ref_clk is loaded with four 4-fin PMOS switch gates and 10 fF (scaled by cscale), and the other outputs drive a 3-fin inverter each. Edges are measured on the eighth cycle, and the supply current of the running copy is averaged over five cycles. The held levels are the worst values over the last 50 ns.

```
signoff sim signoff/crissa.toml refbuf_tb --corner tt
```

## Results

Schematic, from `signoff sim signoff/crissa.toml refbuf_tb --corner CORNER`. The two crossings were run with `--at temp=-40` (ss) and `--at temp=125 --at vdd=0.665` (ff).

| Figure | tt | ss | ff | ss, -40 °C | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| Delay, rising (delay_ps) | 13.9 ps | 25.5 ps | 5.9 ps | 21.6 ps | 11.8 ps |
| Delay, falling (delay_fall_ps) | 18.4 ps | 29.5 ps | 11.0 ps | 26.7 ps | 15.5 ps |
| Rise time, 20 to 80% (rise_ps) | 8.4 ps | 14.7 ps | 4.9 ps | 11.4 ps | 6.9 ps |
| Fall time, 20 to 80% (fall_ps) | 9.4 ps | 15.3 ps | 5.8 ps | 12.8 ps | 7.8 ps |
| Duty cycle (duty_pct) | 50.11% | 50.10% | 50.13% | 50.13% | 50.09% |
| Second-edge error (settle_error_ps) | -0.007 ps | -0.043 ps | 0.001 ps | -0.035 ps | -0.001 ps |
| Supply current (supply_ma) | 0.022 mA | 0.018 mA | 0.029 mA | 0.018 mA | 0.028 mA |
| ref_clk held high (held_high_v) | 0.700 V | 0.665 V | 0.735 V | 0.665 V | 0.665 V |
| ref_clk held low (held_low_v) | 1 µV | 59 µV | 0 V | 0 V | 71 µV |

The passive crossings were run in raw ngspice with the same deck and a local corner header, because the bench deck itself does not use rscale. At ss with rscale and cscale at 0.8 the rise and fall times are 10.7 and 11.5 ps and the duty cycle 50.07%, and at ff with 1.2 they are 6.7 and 7.9 ps and 50.15%. The held levels sit at the rails in both.

ref_clk_pfd and ref_clk_logic are also printed and sit at the same rails when held. The supply current is far below the 0.8 mA budget because the chain only switches at 250 MHz and the resistor path draws about 23 µA.

The jitter was not simulated in a transient. A `.noise` run at the trip point (tt, Rh removed so that the operating point stays there) gives 4.6 mV rms at the input inverter's output from 10 kHz to 100 GHz, including the 50 Ω source. Against the 26 mV/ps slope at that node, this is about 0.2 ps rms, well inside the 1.0 ps share. Flicker noise in this estimate comes from the BSIM-CMG default parameters, because the ASAP7 model cards set none.

## Design failures

### Held input parked the first inverter at its trip point

With Rf alone, a stopped reference lets the input decay to the trip point, where the first inverter and its followers sit near mid-supply and the logic clock is undefined. Rh was added from the in-phase node, stronger than Rf, so that the input latches to the last level.

### Rise time too slow at ss

With a 16-fin output PMOS, ref_clk rose in 19.7 ps at ss against the 20 ps target, with no margin for a heavier load. The output PMOS was widened to 22 fins and the pre-driver NMOS to 6 fins, giving 14.7 ps.

### Edge measurement counted a start-up crossing

The first version of the testbench counted the n-th rising crossing of 20% and 80% from time zero. The start-up edge crosses 80% without a matching 20% crossing, so the two counts pointed at different cycles and the rise time came out negative. Each measurement now starts at a fixed time (td) and takes the first crossing after it.

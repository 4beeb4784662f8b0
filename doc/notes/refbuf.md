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

At power-up the operating point can sit at the trip point, since nothing has resolved the latch yet. The first reference edge resolves it, and that edge leaves the buffer early (ref_clk crosses mid-supply before ref_in does). From the second rising edge on, the delay is within 0.05 ps of its settled value at every corner and crossing (settle_error_ps in the table below). You should therefore ignore the first reference edge after power-up.

## Testbench

benches/refbuf_tb.sp runs two copies of the buffer for 100 ns. Each reference runs for ten cycles and then stops, one low and one high. Edges are measured on the eighth cycle, and the supply current of the running copy is averaged over five cycles. The held levels are the worst values over the last 50 ns.

Each copy drives the loads that it has in the top level (analog/crissa.sp):

| Output | Load in the testbench |
|---|---|
| ref_clk | The detector's sampling clock and clock copy, as in its cell. The sampling clock's 6-fin inverter drives a 14/8-fin inverter onto sck, which carries the two samplers (pmos_slvt, 8 fins each, onto 1 fF hold capacitors) and the 4-fin inverter of the dummies' clock sck_d, which carries the two dummy samplers with their own 1 fF. The 2-fin clock copy inverter drives clk_b, which carries the second copy inverter, the 10 kΩ, 8 fF guard delay and the phase window's 1-fin delay-line inverter. |
| ref_clk_pfd | The four clock pins of the PFD's reference flop (two 1-fin pmos_lvt, and nmos_lvt of 1 and 2 fins), with their channels at the levels that the flop's reset holds while the helper is off |
| ref_clk_logic | A 3-fin inverter into 1 fF, for the logic's clock input |

The samplers' sources sit on a 0.42 V divider that stands for the isolation buffer's outputs. Every net of the load carries the corner's wire load (cwire), and the capacitors and the guard resistor follow cscale and rscale as in the cell. The PFD's clock pins have their drains and sources on one node, so the deck sets `rshunt=1e9` to avoid a singular matrix. A copy of the deck with the whole PFD cell held in reset in place of the four pins gave the same ref_clk figures at tt to the last printed digit (run build/work/repairs/refbuf-realpfd-tt) and took 3.5 CPU minutes against 1.6.

```
signoff sim signoff/crissa.toml refbuf_tb --corner tt
```

## Results

Every figure comes from the schematic, by `signoff sim signoff/crissa.toml refbuf_tb --corner CORNER -j 1 --out build/work/repairs/refbuf-sck-NAME`, with the load above. The crossings add `--at temp=-40 --at vdd=0.665` (cold, ss), `--at temp=125 --at vdd=0.665` (hot, ff), `--at rscale=0.8 --at cscale=0.8` (sslow, ss) and `--at rscale=1.2 --at cscale=1.2` (ffhigh, ff). signoff accepts the passive crossings for this bench, because its deck names both parameters.

| Figure | tt | ss | ff | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|---|---|
| Delay, rising (delay_ps) | 10.5 ps | 18.5 ps | 4.5 ps | 16.6 ps | 9.5 ps | 15.1 ps | 7.2 ps |
| Delay, falling (delay_fall_ps) | 14.2 ps | 21.7 ps | 8.9 ps | 20.4 ps | 12.7 ps | 17.3 ps | 12.3 ps |
| Rise time, 20 to 80% (rise_ps) | 2.5 ps | 3.6 ps | 1.8 ps | 2.5 ps | 2.7 ps | 3.7 ps | 1.8 ps |
| Fall time, 20 to 80% (fall_ps) | 2.9 ps | 4.2 ps | 2.2 ps | 3.0 ps | 3.2 ps | 4.4 ps | 2.2 ps |
| Duty cycle (duty_pct) | 50.09% | 50.08% | 50.11% | 50.10% | 50.08% | 50.05% | 50.13% |
| Second-edge error (settle_error_ps) | -0.002 ps | -0.049 ps | -0.003 ps | -0.040 ps | -0.006 ps | -0.001 ps | -0.035 ps |
| Supply current (supply_ma) | 0.021 mA | 0.017 mA | 0.028 mA | 0.016 mA | 0.027 mA | 0.023 mA | 0.019 mA |
| ref_clk held high (held_high_v) | 0.700 V | 0.665 V | 0.735 V | 0.665 V | 0.665 V | 0.665 V | 0.735 V |
| ref_clk held low (held_low_v) | 1 µV | 59 µV | 0 V | 0 V | 71 µV | 59 µV | 0 V |

No row of the specification or of the project holds a figure of this bench. The rise time at ss stays far inside the 20 ps target of the output stage (Design failures below). The edges are fast against the deck's 0.5 ps maximum step, so the step was checked once at ff in raw ngspice on a copy of signoff's deck run to 34 ns at 0.1 ps (run build/work/repairs/refbuf-step-ff-raw, on the load before the sampling clock chain). It gave a rise time of 1.59 ps, a fall time of 2.11 ps and a delay of 4.53 ps, against 1.65, 2.16 and 4.54 ps at 0.5 ps.

ref_clk_pfd and ref_clk_logic are also printed and sit at the same rails when held. The supply current is far below the 0.8 mA budget because the chain only switches at 250 MHz and the resistor path draws about 23 µA.

The jitter was not simulated in a transient. A `.noise` run at the trip point (tt, Rh removed so that the operating point stays there) gives 4.6 mV rms at the input inverter's output from 10 kHz to 100 GHz, including the 50 Ω source. Against the 26 mV/ps slope at that node, this is about 0.2 ps rms, well inside the 1.0 ps share. Flicker noise in this estimate comes from the BSIM-CMG default parameters, because the ASAP7 model cards set none.

### Earlier load

The bench used to load ref_clk with four 4-fin pmos_lvt switch gates onto 20 fF hold capacitors and a further 10 fF, and the PFD output with a 3-fin inverter. The detector has 1 fF hold capacitors and 8-fin pmos_slvt switches, two of them on ref_clk and the dummies behind the clock copy, so that load was much heavier than the real one and gave edges three to four times slower. The same deck with the earlier load gave these figures (runs build/work/repairs/refbuf-before-CORNER).

| Figure | tt | ss | ff |
|---|---|---|---|
| delay_ps | 16.0 ps | 28.2 ps | 7.6 ps |
| delay_fall_ps | 20.7 ps | 32.5 ps | 12.7 ps |
| rise_ps | 8.4 ps | 14.8 ps | 5.0 ps |
| fall_ps | 9.5 ps | 15.5 ps | 5.9 ps |
| duty_pct | 50.12% | 50.11% | 50.13% |
| supply_ma | 0.022 mA | 0.018 mA | 0.029 mA |

The held levels did not change. Note that the detector bench, the loop and the mismatch bench drive the detector from the buffer itself, so none of their figures depends on this testbench's load.

## Design failures

### Held input parked the first inverter at its trip point

With Rf alone, a stopped reference lets the input decay to the trip point, where the first inverter and its followers sit near mid-supply and the logic clock is undefined. Rh was added from the in-phase node, stronger than Rf, so that the input latches to the last level.

### Rise time too slow at ss

With a 16-fin output PMOS and the testbench's earlier load, ref_clk rose in 19.7 ps at ss against the 20 ps target, with no margin for a heavier load. The output PMOS was widened to 22 fins and the pre-driver NMOS to 6 fins, giving 14.7 ps.

### Edge measurement counted a start-up crossing

The first version of the testbench counted the n-th rising crossing of 20% and 80% from time zero. The start-up edge crosses 80% without a matching 20% crossing, so the two counts pointed at different cycles and the rise time came out negative. Each measurement now starts at a fixed time (td) and takes the first crossing after it.

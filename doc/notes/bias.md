# Bias

The bias block is a beta multiplier. Nn1 (8 fins) and Nn2 (32 fins) run at equal currents set by the PMOS mirror Np1/Np2, so the difference of their gate-source voltages appears across Rs (1.95 kΩ). Each core branch carries about 40 µA. Four PMOS outputs source current into the diode-connected NMOS of the receiving blocks: 80 µA to the ring (24 fins, twice Np2) and 20 µA to each of the others (6 fins, half of Np2). The pairs work near moderate inversion, so a receiving block's gm follows 1/Rs and with it the resistor loads that share the same rscale.

A weak start-up pulls current from the PMOS diode into na while na is low. Once the core runs, Nsd holds su near vss and only the small current of the series pull-up flows. pd high pulls na to vss, pulls the PMOS gate pg to vdd and holds su low, which turns every output off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| pd | input | power-down, CMOS level, high turns every output off |
| ib_ring | output | 80 µA at tt, sourced from vdd into a diode-connected NMOS at 0.3 to 0.45 V |
| ib_sspd, ib_dzpump, ib_outbuf | output | 20 µA each at tt, sourced from vdd into a diode-connected NMOS at 0.3 to 0.45 V |

## Results

From the schematic, with `signoff sim signoff/crissa.toml bias_tb --corner CORNER` (runs build/work/jitter/bias_tb-CORNER). Every output drives a 4-fin diode-connected nmos_lvt. That diode is too small for 80 µA (0.48 V at tt), which leaves Np3 short of headroom and reads ib_ring low. In the ring, the 32-fin Nib sits at 0.326 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| ib_sspd_ua (ib_dzpump and ib_outbuf are the same) | 20.06 | 20.19 | 20.54 |
| ib_ring_ua, into the testbench's 4-fin diode | 74.4 | 65.1 | 79.4 |
| idd_ua, bias alone with four outputs | 221.3 | 210.7 | 234.4 |
| ib_pd_na, output with pd high | 1.21 | 54.7 | 0.02 |
| startup_ns, 90% of final current from the start of a 100 ns supply ramp | 91.3 | 94.3 | 87.5 |

At the crossings the 20 µA outputs give 13.0 µA (ss, -40 °C, 0.665 V), 31.2 µA (ff, 125 °C, 0.665 V), 29.0 µA (ss with the passives at 0.8) and 11.3 µA (ff with the passives at 1.2), and the start-up takes 83.8 to 95.2 ns. Blocks at the crossings has every figure and the runs that made them.

The supply and passive figures below were taken with the first cut's sizes (10 µA a branch, 20 µA on every output) and were not repeated after the core was scaled for noise. In raw ngspice runs the output moved by ±4.2% over a ±5% supply at tt.

## Output current does not follow 1/R over the corners

At a fixed temperature the output follows Rs closely (27.4 µA with Rs scaled by 0.8 and 15.5 µA with 1.2 at tt). Over the corners the temperature moves the mobility the other way, so ss and ff both give about 20 µA. This is expected of a beta multiplier: it holds gm·R, not the current, constant. Blocks that need a current in proportion to 1/R must not rely on this block for it.

## First cut gave 36 µA

The first cut used 5 kΩ for Rs. Nn1 and Nn2 then sat in strong inversion, where the current goes as 1/R², and each output gave 36 µA. Rs was raised to 7.8 kΩ, which gives 20 µA at tt.

## Supply sensitivity

The output mirror runs at a lower drain-source voltage than the PMOS diode it copies, and FinFET output resistance is low, so the outputs move with the supply. No cascode fits under 0.7 V, so the ±4.2% over ±5% supply was accepted. The lengths of the mirror devices were doubled (l=42n) to keep it at this level.

## Core noise moved the ring's frequency

The model bench's jitter estimate (see the model's notes) found that the shot noise of the core reached every tail of the ring at once, through ib_ring and the ring's own reference chain. At tt the core gave 65% of the noise power on the ring's signal tail reference at 10 MHz. The core, its resistor and the ring's output were scaled by four, with every device four times wider and Rs a quarter, so the node voltages and the other outputs are unchanged and the core's noise relative to its current is half. The extra current is 120 µA in the core and the ring's output together.

An RC low-pass on the ring's copy of the bias was tried first and dropped. With a pole low enough to help (318 kHz) the ring's tail current needed 2.8 µs after the supply ramp to come within 1%, while the cold start allows the bias 0.1 µs.

Before the change the block drew 107.0, 104.9 and 114.3 µA with four outputs, the output leaked 0.30, 13.8 and 0.005 nA with pd high, and the start-up took 89.1, 92.6 and 86.1 ns at tt, ss and ff. The leakage rose with the wider core devices.

## Start-up stalled in the testbench at ss and -40 °C

At ss, -40 °C and 0.665 V the transient of bias_tb stopped with a time step too small at 55.9 ns, on the node of the supply ramp. The ramp had reached 0.37 V there, and the core was just leaving its zero-current state. The same netlist ran through with 10 ps steps and with gear integration. In the 10 ps run su fell from 0.34 V to 2 mV within 0.5 ns, most of it in 0.15 ns, na rose from 0.21 V to 0.31 V within 0.6 ns, and the core then followed the ramp. The circuit therefore starts, and the stall came from the bench's 0.2 ns steps, which trapezoidal integration could not cut short enough across this edge. A 1 Ω resistance in series with the ramp source did not help.

Over a sweep of tt, ss and ff at -40, 0, 25, 85 and 125 °C and 0.665, 0.7 and 0.735 V (raw ngspice with the bench deck), the old bench stalled at 2 of the 45 points with the passives at 1.2 (ss at -40 °C with 0.665 and 0.735 V) and at 2 with the passives at 0.8 (ss at -40 °C with 0.735 V, ff at -40 °C with 0.665 V). With the step held to 50 ps every point of both sweeps ran, and so did every point of the first sweep with 100 ps. The bench now holds the step to 50 ps. Its figures at tt, ss and ff did not change in the printed digits, and at the cold crossing the output reaches 90% of its final current 90.6 ns after the ramp starts.

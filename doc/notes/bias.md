# Bias

The bias block is a beta multiplier. Nn1 (2 fins) and Nn2 (8 fins) run at equal currents set by the PMOS mirror Np1/Np2, so the difference of their gate-source voltages appears across Rs (7.8 kΩ). Each core branch carries about 10 µA, and four PMOS outputs (6 fins each, twice Np2) source 20 µA into the diode-connected NMOS of the receiving blocks. The pairs work near moderate inversion, so a receiving block's gm follows 1/Rs and with it the resistor loads that share the same rscale.

A weak start-up pulls current from the PMOS diode into na while na is low. Once the core runs, Nsd holds su near vss and only the small current of the series pull-up flows. pd high pulls na to vss, pulls the PMOS gate pg to vdd and holds su low, which turns every output off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| pd | input | power-down, CMOS level, high turns every output off |
| ib_ring, ib_sspd, ib_dzpump, ib_outbuf | output | 20 µA each at tt, sourced from vdd into a diode-connected NMOS at 0.3 to 0.45 V |

## Results

From the schematic, with `signoff sim signoff/crissa.toml bias_tb --corner CORNER`. Every output drives a 4-fin diode-connected nmos_lvt.

| Figure | tt | ss | ff |
|---|---|---|---|
| ib_ring_ua (each output is the same) | 20.06 | 20.16 | 20.54 |
| idd_ua, bias alone with four outputs | 107.0 | 104.9 | 114.3 |
| vload_v, load diode voltage | 0.339 | 0.347 | 0.332 |
| ib_pd_na, output with pd high | 0.30 | 13.8 | 0.005 |
| startup_ns, 90% of final current from the start of a 100 ns supply ramp | 89.1 | 92.6 | 86.1 |

In raw ngspice runs the output moves by ±4.2% over a ±5% supply at tt. At the crossings it gives 23.5 µA (ss, -40 °C, passives 0.8) and 18.8 µA (ff, 125 °C, 0.665 V, passives 1.2).

## Output current does not follow 1/R over the corners

At a fixed temperature the output follows Rs closely (27.4 µA with Rs scaled by 0.8 and 15.5 µA with 1.2 at tt). Over the corners the temperature moves the mobility the other way, so ss and ff both give about 20 µA. This is expected of a beta multiplier: it holds gm·R, not the current, constant. Blocks that need a current in proportion to 1/R must not rely on this block for it.

## First cut gave 36 µA

The first cut used 5 kΩ for Rs. Nn1 and Nn2 then sat in strong inversion, where the current goes as 1/R², and each output gave 36 µA. Rs was raised to 7.8 kΩ, which gives 20 µA at tt.

## Supply sensitivity

The output mirror runs at a lower drain-source voltage than the PMOS diode it copies, and FinFET output resistance is low, so the outputs move with the supply. No cascode fits under 0.7 V, so the ±4.2% over ±5% supply was accepted. The lengths of the mirror devices were doubled (l=42n) to keep it at this level.

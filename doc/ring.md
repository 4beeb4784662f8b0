# Ring oscillator

The ring is three fully differential CML stages in a loop, each stage inverting. Every stage has 275 Ω resistor loads to vdd and 112 fF from each output to ground, an NMOS signal pair and a cross-coupled NMOS pair on the same loads, and a single NMOS tail under each pair. A stage carries about 1.37 mA at tt. Phase 1 (p1/n1) drives the sampling detector and the output buffer, and phase 2 (p2/n2) drives the divider. The frequency rises with vctrl, and the band code sets the coarse range with switched capacitors on every ring node.

The stage is an earlier design scaled by four in impedance. Every current, fin count and capacitor is four times larger and every load resistor a quarter, so the frequency and the swing are nearly kept while the ring's phase noise power falls by four. The sampler, output buffer and divider were not scaled and now weigh a quarter as much on the ring nodes. The node capacitor is therefore 16 fF more than four times the earlier 24 fF.

The fine tuning steers current between the signal pair and the cross-coupled pair of each stage. The cross-coupled pair works in weak inversion, so its negative conductance grows with its current and raises the effective load resistance, which lowers the frequency. Higher vctrl moves current from the cross-coupled pair to the signal pair and raises the frequency. At tt the cross-coupled tail falls from 156 µA at vctrl 0.2 V to 64 µA at 0.5 V, while the signal tail rises from 1.22 to 1.29 mA. The stage current, and with it the swing, then changes by under 2% over the window.

The two tail gate voltages (vbs for the signal pairs, vbx for the cross-coupled pairs) are made once, in a steering circuit shared by the three stages. An NMOS pair compares vctrl with 0.6·vdd and a PMOS pair compares it with 0.4·vdd, both taps from one resistor divider, and each pair has a 40 µA tail. The PMOS pair has 3.75 kΩ in its vctrl leg and the NMOS pair 6.25 kΩ, so the tuning reaches further below mid vctrl than above it. The share that falls with vctrl flows into the diode Ndx (vbx), and the share that rises flows, with a fixed 480 µA, into the diode Nds (vbs). Because the two pairs work in different parts of the window, their sum is close to linear from 0.2 to 0.5 V.

The reference path runs at a large current because noise on vbs and vbx moves every tail at once. The 320 µA into ib sets 2.5 µA a fin in the diode Nib, and the PMOS diode Npfd carries 80 µA for the PMOS steering tail and the fixed share. Every device that sets a current in the reference path is four equal instances, and every device that carries a stage's tail current or signal is two or four equal instances, so that their threshold offsets average. The fin counts in this guide are totals.

The bias current rises almost in proportion to absolute temperature, and tails that simply copied it made the earlier ring 4 to 5% faster at 125 °C than at 25 °C (Ring oscillator design notes, Third attempt). Each tail therefore mixes threshold flavours against its diode. The signal tail is 240 lvt fins and 76 slvt fins against the 160-fin lvt diode Nds, so its current rises less than the bias when hot. The cross-coupled tail is 148 slvt fins and 120 lvt fins against the 64-fin slvt diode Ndx, so its current rises faster. A held band at a fixed vctrl then moves by at most 3.7% over -40 to 125 °C and the supply's 5%.

## Changes from the published ring

The ring follows Razavi, "A Study of Phase Noise in CMOS Oscillators", section V. The following changes were made to carry it to ASAP7 at 0.7 V.

| Change | Reason |
|---|---|
| Resistor loads in place of active loads | The linearised model of the study (ω0 = √3/(RC)) then holds with an ideal R that the bias tracks. With resistor loads the stage delay hardly depends on the tail current, so the tail current alone cannot tune the ring. |
| Fine tuning by steering the tail current between the signal pair and a cross-coupled pair | Steering changes the effective load resistance at a nearly constant swing. Only about 92 µA of the 1.37 mA stage current is steered at tt, which gives a fine span of 14.3% without latching the stage. |
| One tail transistor under each pair, tail voltages generated once | At 0.7 V there is no room for a steering pair stacked under each stage. At ss (0.665 V, 125 °C) the signal tail keeps at least 209 mV and the signal pair at least 127 mV of drain-source voltage (ring_tb). |
| Two degenerated steering pairs against 0.6·vdd and 0.4·vdd | A single pair against vdd/2 either lost its tail headroom at one end of the window or steered as tanh, with Kvco at mid vctrl over twice its average. |
| Unequal degeneration, 3.75 kΩ on the PMOS pair and 6.25 kΩ on the NMOS pair | A band held at its own corner runs faster, not slower, at the other temperatures and supplies. The tuning therefore reaches 7.4% below mid vctrl and 6.3% above it at ss, with Kvco at mid vctrl nearly as with equal degeneration. |
| Sizing in whole fins | Signal pairs are 320 fins of nmos_slvt at l=42n, in weak inversion for enough gain at the stage current. Cross-coupled pairs are 64 fins. Mirror ratios are set by fin counts, with an nmos_slvt diode for vbx so that it stays low enough for the PMOS steering pair, and with mixed flavours in the tails for a flat frequency over temperature. Every device in the signal path and the mirrors uses l=42n against flicker noise, because the node capacitance is set by the 112 fF capacitors and not by the devices. |
| 32 bands of binary-weighted switched capacitors | The passive spread alone moves 1/(RC) by 0.69 to 1.56 over the corners, far beyond a fine span that keeps Kvco within ±25%. Bit k switches 2^k units of 10.8 fF onto each of the six nodes through an nmos_lvt switch of 12 fins a unit. |
| 500 kΩ from each switch node to vdd | A floating switch node was charged as the off switch rectified the swing, and the frequency drifted for tens of nanoseconds. |
| Reference path at 320 µA from the bias block, with its current-setting devices as four instances | The shot noise of the reference chain moves every tail at once and led the first jitter estimate. |
| Every stage scaled by four in impedance | The ring's node noise led the jitter estimate. Its share of the model's estimate at tt fell from 4.90 to 2.31 ps, with parameters measured on the schematic (Phase-domain model, sections Attempts and Attempt 4, the ring scaled by four). The ring and its steering circuit draw 4.83 mA at tt, against 1.27 mA before. |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| vctrl | input | control voltage, window 0.2 to 0.5 V, mid value vdd/2, gates only |
| band4 to band0 | input | band code, CMOS levels, band 0 fastest and band 31 slowest |
| ib | input | 320 µA from the bias block, sunk in the diode Nib (128 fins) |
| p1, n1 | output | phase 1, to the sampling detector and the output buffer |
| p2, n2 | output | phase 2, to the divider |
| p3, n3 | output | phase 3, unloaded |

## Interface

| Quantity | Value |
|---|---|
| Bias current drawn from ib | 320 µA |
| Loads the ring is designed for | 3 fF (sampler) plus 6 fF (output buffer) a side on phase 1, and 3 fF (divider) a side on phase 2 |
| Output common mode | 0.511 V at tt, 0.452 V at ss, 0.560 V at ff (ring_tb, band 11) |
| Single-ended swing | 207 mV at tt, 212 mV at ss, 197 mV at ff (ring_tb, band 11) |
| Supply current | 4.83 mA at tt, ring and steering circuit (ring_tb) |
| Band pin load | about 0.05 fF a fin of switch gate, 72·2^k fins on bit k (about 58 fF on band4) |
| vctrl load | gates of 64 NMOS and 128 PMOS fins, about 10 fF |

The ring is symmetric, so a noiseless transient never starts from the DC operating point. Every bench sets `.ic` on phase 1, with v(p1) 0.1 V and v(n1) 0.25 V below vdd.

## Results

The figures below come from the schematic. The oscillator bench loads the ring with the real sampler on phase 1 (tracking, pump off), the output buffer on phase 1 into 20 fF a side and the divider on phase 2, all fed from the bias block, with the top netlist's wire load on the six phase nets. The locked corners carry the doubled wire load (cwire 0.3 fF). Each column comes from `signoff sim signoff/crissa.toml osc --corner C -j 1 --out build/work/ringdoc/osc-C` on the working tree of 2026-12-25.

| Figure | tt | ss | ff | Limit or target |
|---|---|---|---|---|
| f_low_ghz, band 31 at vctrl 0.2 V | 1.997 | 1.410 | 3.081 | at most 3.5 |
| f_high_ghz, band 0 at vctrl 0.5 V | 7.002 | 5.043 | 10.28 | at least 4.5 |
| overlap_pct, least of the 31 adjacent pairs | 60.3 | 59.7 | 61.7 | at least 25 |
| kvco_ghz_per_v, band nearest 4 GHz at 0.35 ± 0.05 V | 1.91 | 2.02 | 1.63 | 1.9 ± 25% |
| band_step_pct, largest step f(b)/f(b+1) - 1 at 0.35 V | 5.38 | 5.28 | 5.16 | about 7 |
| band_monotonic | 1 | 1 | 1 | 1 |
| band_4ghz, band nearest 4 GHz at 0.35 V | 11 | 4 | 24 | |
| f_vlow_ghz, f_vmid_ghz, f_vhigh_ghz at that band | 3.659, 3.965, 4.226 | 3.615, 3.903, 4.150 | 3.649, 3.970, 4.212 | |
| swing_vlow_mv, swing_vhigh_mv, phase 1 single-ended | 221, 194 | 236, 203 | 212, 189 | 150 to 300 |
| drift_margin_mv | 36.1 | 23.1 | 83.5 | at least 0 |

The Kvco and band step targets come from the Crissa architecture (Loop, range and offset budget). The other limits are sign-off rows and the loads' input range. The bench took 11.3, 12.7 and 11.0 processor minutes at tt, ss and ff, with the three corners running at once beside other simulations on the same machine.

The fine span at the band nearest 4 GHz is 14.3% of its mid frequency at tt, 13.7% at ss and 14.2% at ff, and it lies between 12.1 and 14.5% over all bands and corners. The largest band step is the carry from band 1 to band 2 at every corner. More signal-pair current gives a higher frequency at a slightly smaller swing, because the cross-coupled pair no longer adds its gain.

A run skips the first cycles after the kick, which read 1 to 2% slow, and measures whole settled cycles after them. The band sweep measures 2 cycles after the first at 50 steps a cycle with steps of at most 6 ps, and the gain and drift searches measure 4 cycles after the second at 80 steps a cycle with steps of at most 3 ps. Against 20 cycles at 125 steps a cycle, the sweep reads 0.05 to 0.17% low and the searches 0.02% high at most, which is 0.4 mV of vctrl. Each run takes its operating point from the last run at the same temperature and supply, so ngspice skips source stepping. The design notes give the details.

### Drift over temperature and supply

The band is chosen once at the corner's own temperature and supply and then held. The bench takes the two bands nearest 4.0 GHz at 0.35 V and finds the vctrl that gives 4.0 GHz at -40 and 125 °C with 0.665 and 0.735 V. drift_margin_mv is the least distance of that vctrl from the nearer edge of the 0.2 to 0.5 V window, and it is positive at every corner. The table gives the vctrl in volts from the same runs.

| Corner, held band | -40 °C, 0.665 V | -40 °C, 0.735 V | 125 °C, 0.665 V | 125 °C, 0.735 V |
|---|---|---|---|---|
| tt, band 11 | 0.308 | 0.328 | 0.352 | 0.366 |
| tt, band 10 | 0.236 | 0.256 | 0.282 | 0.288 |
| ss, band 4 | 0.327 | 0.347 | 0.396 | 0.407 |
| ss, band 3 | 0.223 | 0.241 | 0.297 | 0.299 |
| ff, band 24 | 0.344 | 0.366 | 0.377 | 0.389 |
| ff, band 23 | 0.284 | 0.303 | 0.324 | 0.334 |

The tightest case is band 3 at ss, which needs 0.223 V at -40 °C and 0.665 V. Every search run of the band nearest 4 GHz was also compared with that band's own tuning curve at the same vctrl, interpolated between the sweep and gain runs. The held band ran 0.1 to 3.0% faster at tt, 0.5% slower to 3.7% faster at ss, and 0.9% slower to 1.0% faster at ff. Because it mostly runs faster away from its own corner, the faster of the two held bands sets the margin. The attempts on the drift and the later change of the steering degeneration are recorded in the design notes.

## Linearised ring and tone testbench

The phase-domain model takes the ring as the linearised three-stage ring of Razavi's study (section V), in model/ring.py: omega0 = sqrt(3)/(R·C), Gm·R = 2, node noise shaped by R^2/27·(omega0/d_omega)^2 and doubled for folding, and tail-current FM through K. The same module extracts the parameters from short ngspice runs at the corner being judged.

| Parameter | How it is measured |
|---|---|
| C | two runs of the ring with its loads at the band and vctrl, the second with 2 fF more on each phase net, C = 2 fF·f1/(f0 - f1) |
| R | sqrt(3)/(omega0·C), so that the linear ring runs at the measured carrier |
| R and Gm·R at the zero crossing | AC runs of one stage held at the ring's balanced operating point, with the next stage's gates as its load |
| K | two runs with 10 µA more and less drawn through the signal tail of stage 1 |

benches/tone.py injects a 0.5 µA sine at 5% above the carrier into p1 of the free-running ring with its loads, at a band near 4.0 GHz and vctrl 0.35 V. It reads the differential sideband at the tone's frequency and at its mirror with a Blackman-Harris window over six periods of the offset, and compares the direct sideband with equation (14). You can run it with `signoff sim signoff/crissa.toml tone --corner C`. The figures below come from the schematic, runs `signoff sim signoff/crissa.toml tone --corner C -j 1 --out build/work/ringdoc/tone-RUN` on the working tree of 2026-12-25, with RUN tt2, ss2 and ff.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band, carrier_ghz | 11, 3.971 | 3, 4.114 | 24, 3.976 | |
| ring_c_ff, ring_r_ohm | 225.1, 308.4 | 184.1, 364.0 | 291.0, 238.3 | |
| zero_crossing_r_ohm, zero_crossing_gm_r | 388.3, 4.71 | 441.2, 3.87 | 325.6, 5.53 | Gm·R = 2 in the linear ring |
| sideband_uv, mirror_uv | 429, 468 | 482, 527 | 344, 372 | |
| predicted_uv, equation (14) | 593 | 699 | 458 | |
| shaping_error_db | 2.80 | 3.23 | 2.50 | at most 2 |

The bench took 5.1, 4.9 and 5.3 processor minutes at tt, ss and ff.

The ring_shaping row is not met. A stage's small-signal gain at the zero crossing is 3.9 to 5.5, so the ring limits hard, and the tone comes out as two sidebands of nearly equal level, each below the linear ring's single sideband. Their root-sum-square is within 0.9 dB of equation (14). The design notes give the analysis and the runs. K of stage 1's signal tail is 0.302 MHz/µA at tt, band 11 and 0.35 V, about a quarter of the earlier ring's 1.26 MHz/µA, from a scratch run of `model.ring.tail_gain` on the cells of the tone run tone-tt2 (build/work/ringdoc/k-tt2, working tree of 2026-12-25, schematic). The tone bench does not print it.

## Block testbench

benches/ring_tb.sp runs band 11 at vctrl = vdd/2 with input pairs standing in for the loads (40 fins and 9 fF a side on phase 1, 20 fins and 3 fF a side on phase 2) and the bias block on its own supply at ib, so that the supply current is that of the ring and its steering circuit. You can run it with `signoff sim signoff/crissa.toml ring_tb --corner C`. The figures below come from the schematic, runs `signoff sim signoff/crissa.toml ring_tb --corner C -j 1 --out build/work/ringdoc/ring_tb-RUN` on the working tree of 2026-12-25, with RUN tt2, ss2 and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| freq_ghz | 3.918 | 2.781 | 5.973 |
| swing_mv, phase 1 single-ended | 207 | 212 | 197 |
| cm_v, phase 1 common mode | 0.511 | 0.452 | 0.560 |
| idd_ma, ring and steering circuit | 4.83 | 4.58 | 5.53 |
| tail_vds_min_mv, signal tail of stage 1 | 259 | 209 | 304 |
| pair_vds_min_mv, signal pair of stage 1 | 127 | 127 | 130 |

The stage currents in this guide come from a DC sweep of vctrl over 0.2 to 0.5 V on a copy of the ring_tb deck of each of those runs, with 0 V sources in the two tails of stage 1 (build/work/ringdoc/stage, working tree of 2026-12-25, schematic). At vctrl 0.35 V a stage carries 1.37 mA at tt, 1.27 mA at ss and 1.58 mA at ff, and the cross-coupled tail falls by 92 µA at tt and ss and by 104 µA at ff over the window.

The same bench was run once at the crossings, for example with `signoff sim signoff/crissa.toml ring_tb --corner ff --at temp=125 --at vdd=0.665 -j 1 --out build/work/ringdoc/ring_tb-hot`. The ring oscillates in every case.

| Crossing | freq_ghz | swing_mv | cm_v | idd_ma | tail_vds_min_mv | pair_vds_min_mv |
|---|---|---|---|---|---|---|
| cold, ss at -40 °C | 2.845 | 181 | 0.502 | 3.46 | 235 | 152 |
| hot, ff at 125 °C and 0.665 V | 5.789 | 213 | 0.449 | 6.94 | 219 | 116 |
| sslow, ss with passives at 0.8 | 5.655 | 167 | 0.470 | 6.35 | 207 | 174 |
| ffhigh, ff with passives at 1.2 | 2.898 | 209 | 0.551 | 3.82 | 309 | 103 |

Each run's folder is build/work/ringdoc/ring_tb-NAME, on the working tree of 2026-12-25, schematic. Note that the common mode is 0.449 V at the hot crossing, 1 mV below the 0.45 to 0.6 V input range that the guides of the divider and the output buffer give. The sampler, output buffer and divider must therefore accept it. The swing stays between 167 and 213 mV in every ring_tb run, inside the 0.15 to 0.3 V that they take.

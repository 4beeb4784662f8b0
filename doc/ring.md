# Ring oscillator

The ring is three fully differential CML stages in a loop, each stage inverting. Every stage has 1.1 kΩ resistor loads to vdd, an NMOS signal pair and a cross-coupled NMOS pair on the same loads, and a single NMOS tail under each pair. A stage carries about 0.35 mA at tt. Phase 1 (p1/n1) drives the sampling detector and the output buffer, and phase 2 (p2/n2) drives the divider. The frequency rises with vctrl, and the band code sets the coarse range with switched capacitors on every ring node.

The fine tuning steers a constant total current between the signal pair and the cross-coupled pair of each stage. The cross-coupled pair works in weak inversion, so its negative conductance grows with its current and raises the effective load resistance, which lowers the frequency. The sum of the two tail currents, and with it the swing I·R, stays nearly constant over the window. Higher vctrl moves current from the cross-coupled pair to the signal pair and raises the frequency.

The two tail gate voltages (vbs for the signal pairs, vbx for the cross-coupled pairs) are made once, in a steering circuit shared by the three stages. An NMOS pair compares vctrl with 0.6·vdd and a PMOS pair compares it with 0.4·vdd, both taps from one ideal divider. The PMOS pair has 15 kΩ in its vctrl leg and the NMOS pair 25 kΩ, so the tuning reaches further below mid vctrl than above it. The share that falls with vctrl flows into the diode Ndx (vbx), and the share that rises flows, with a fixed 120 µA, into the diode Nds (vbs). Because the two pairs work in different parts of the window, their sum is close to linear from 0.2 to 0.5 V.

The bias current rises almost in proportion to absolute temperature, and a ring whose tails simply copied it ran 4 to 5% faster at 125 °C than at 25 °C. Each tail therefore mixes threshold flavours against its diode. The signal tail is 60 lvt fins and 19 slvt fins against the 40-fin lvt diode Nds, so its current rises less than the bias when hot. The cross-coupled tail is 37 slvt fins and 30 lvt fins against the 16-fin slvt diode Ndx, so its current rises faster. The frequency at a fixed band and vctrl then stays within about 2% from -40 to 125 °C.

## Changes from the published ring

The ring follows Razavi, "A Study of Phase Noise in CMOS Oscillators", section V. The following changes were made to carry it to ASAP7 at 0.7 V.

| Change | Reason |
|---|---|
| Resistor loads in place of active loads | The linearised model of the study (ω0 = √3/(RC)) then holds with an ideal R that the bias tracks. With resistor loads the stage delay hardly depends on the tail current, so the tail current alone cannot tune the ring. |
| Fine tuning by steering the tail current between the signal pair and a cross-coupled pair | Steering changes the effective load resistance at a nearly constant swing. Only about 30 µA of the 0.35 mA stage current is steered, which gives the 14% fine span without latching the stage. |
| One tail transistor under each pair, tail voltages generated once | At 0.7 V there is no room for a steering pair stacked under each stage. At ss (0.665 V, 125 °C) the signal tail keeps at least 208 mV and the signal pair at least 130 mV of drain-source voltage (ring_tb). |
| Two degenerated steering pairs against 0.6·vdd and 0.4·vdd | A single pair against vdd/2 either lost its tail headroom at one end of the window or steered as tanh, with Kvco at mid vctrl over twice its average. |
| Unequal degeneration, 15 kΩ on the PMOS pair and 25 kΩ on the NMOS pair | A band held at its own corner runs faster, not slower, at the other temperatures and supplies, so the tuning reaches 7.5% below mid vctrl and 6.4% above it at ss, with Kvco at mid vctrl unchanged. |
| Sizing in whole fins | Signal pairs are 80 fins of nmos_slvt at l=42n, which puts them in weak inversion for a small-signal gain near 3. Cross-coupled pairs are 16 fins. Mirror ratios are set by fin counts, with an nmos_slvt diode for vbx so that it stays low enough for the PMOS steering pair, and with mixed flavours in the tails for a flat frequency over temperature. Every device in the signal path and the mirrors uses l=42n against flicker noise, because the node capacitance is set by the ideal capacitors and not by the devices. |
| 32 bands of binary-weighted switched capacitors | The passive spread alone moves 1/(RC) by 0.69 to 1.56 over the corners, far beyond a fine span that keeps Kvco within ±25%. Bit k switches 2^k units of 2.7 fF onto each of the six nodes through an nmos_lvt switch of 3 fins a unit. |
| 500 kΩ from each switch node to vdd | A floating switch node drifted as the off switch rectified the swing, and the period moved by 0.2% over 14 ns. |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| vctrl | input | control voltage, window 0.2 to 0.5 V, mid value vdd/2, gates only |
| band4 to band0 | input | band code, CMOS levels, band 0 fastest and band 31 slowest |
| ib | input | 80 µA from the bias block, sunk in the 32-fin diode Nib |
| p1, n1 | output | phase 1, to the sampling detector and the output buffer |
| p2, n2 | output | phase 2, to the divider |
| p3, n3 | output | phase 3, unloaded |

## Interface

| Quantity | Value |
|---|---|
| Bias current drawn from ib | 80 µA |
| Loads the ring is designed for | phase 1: 3 fF (sampler) plus 6 fF (output buffer) a side; phase 2: 3 fF (divider) a side |
| Output common mode | 0.505 V at tt, 0.451 V at ss, 0.559 V at ff (ring_tb, band 11) |
| Single-ended swing | 205 mV at tt, 205 mV at ss, 189 mV at ff (ring_tb, band 11) |
| Supply current | 1.27 mA at tt, ring and steering circuit (ring_tb after the steering path moved to four times its current) |
| Band pin load | about 0.05 fF a fin of switch gate, 18·2^k fins on bit k (14 fF on band4) |
| vctrl load | gates of 16 NMOS and 32 PMOS fins, under 3 fF |

The ring is symmetric, so a noiseless transient never starts from the DC operating point. Every bench sets `.ic` on phase 1, with v(p1) 0.1 V and v(n1) 0.25 V below vdd.

## Results

The figures below come from the schematic. The oscillator bench loads the ring with the real sampler on phase 1 (tracking, pump off), the output buffer on phase 1 into 20 fF a side and the divider on phase 2, all fed from the bias block, with the top netlist's wire load on the six phase nets. The locked corners carry the doubled wire load (cwire 0.3 fF). Each column comes from `FARM_NGSPICE=0 signoff sim signoff/crissa.toml osc --corner CORNER` on the working tree after commit 3d1919b (runs osc-tt-4, osc-ss-4 and osc-ff-4).

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| f_low_ghz, band 31 at vctrl 0.2 V | 2.052 | 1.451 | 3.138 | at most 3.5 |
| f_high_ghz, band 0 at vctrl 0.5 V | 7.340 | 5.366 | 10.55 | at least 4.5 |
| overlap_pct, least of the 31 adjacent pairs | 58.2 | 59.2 | 59.4 | at least 25 |
| kvco_ghz_per_v, band nearest 4 GHz at 0.35 ± 0.05 V | 1.91 | 2.11 | 1.66 | 1.9 ± 25% (plan) |
| band_step_pct, largest step f(b)/f(b+1) - 1 at 0.35 V | 5.91 | 5.90 | 5.69 | about 7 (plan) |
| band_monotonic | 1 | 1 | 1 | 1 |
| band_4ghz, band nearest 4 GHz at 0.35 V | 12 | 5 | 24 | |
| f_vlow_ghz, f_vmid_ghz, f_vhigh_ghz at that band | 3.651, 3.956, 4.214 | 3.652, 3.951, 4.207 | 3.712, 4.038, 4.282 | |
| swing_vlow_mv, swing_vhigh_mv, phase 1 single-ended | 218, 192 | 223, 190 | 205, 183 | 150 to 300 |
| drift_margin_mv | 45.2 | 23.6 | 109.9 | at least 0 |
| bench_cpu_minutes, stock build | 4.39 | 4.30 | 3.88 | at most 8 (CPU budget) |

The fine span at the band nearest 4 GHz is 14.2% of its mid frequency at tt. The steered current tunes the ring as intended: more signal-pair current gives a higher frequency at a slightly smaller swing, because the cross-coupled pair no longer adds its gain.

A run skips the first cycles after the kick, which read 1 to 2% slow, and measures whole settled cycles after them. The band sweep measures 2 cycles after the first at 50 steps a cycle with steps of at most 6 ps, and the gain and drift searches measure 4 cycles after the second at 80 steps a cycle with steps of at most 3 ps. Against 20 cycles at 125 steps a cycle, the sweep reads 0.05 to 0.17% low and the searches 0.02% high at most, which is 0.4 mV of vctrl. Each run takes its operating point from the last run at the same temperature and supply, so ngspice skips source stepping. The design notes give the details.

### Drift over temperature and supply

The band is chosen once at the corner's own temperature and supply and then held. The bench takes the two bands nearest 4.0 GHz at 0.35 V and finds the vctrl that gives 4.0 GHz at -40 and 125 °C with 0.665 and 0.735 V. drift_margin_mv is the least distance of that vctrl from the nearer edge of the 0.2 to 0.5 V window, and it is positive at every corner. The mixed-flavour tails keep the frequency at a fixed vctrl within about 3% over temperature, against 4 to 5% before, and the held bands need 0.224 to 0.390 V. The tightest case is band 4 at ss, which needs 0.224 V at -40 °C and 0.665 V. The three attempts on the drift and the later change of the steering degeneration are recorded in the design notes.

## Linearised ring and tone testbench

The phase-domain model takes the ring as the linearised three-stage ring of Razavi's study (section V), in model/ring.py: omega0 = sqrt(3)/(R·C), Gm·R = 2, node noise shaped by R^2/27·(omega0/d_omega)^2 and doubled for folding, and tail-current FM through K. The same module extracts the parameters from short ngspice runs at the corner being judged.

| Parameter | How it is measured |
|---|---|
| C | two runs of the ring with its loads at the band and vctrl, the second with 2 fF more on each phase net; C = 2 fF·f1/(f0 - f1) |
| R | sqrt(3)/(omega0·C), so that the linear ring runs at the measured carrier |
| R and Gm·R at the zero crossing | AC runs of one stage held at the ring's balanced operating point, with the next stage's gates as its load |
| K | two runs with 10 µA more and less drawn through the signal tail of stage 1 |

benches/tone.py injects a 0.5 µA sine at 5% above the carrier into p1 of the free-running ring with its loads, at a band near 4.0 GHz and vctrl 0.35 V. It reads the differential sideband at the tone's frequency and at its mirror with a Blackman-Harris window over six periods of the offset, and compares the direct sideband with equation (14). Run it with `signoff sim signoff/crissa.toml tone --corner CORNER`. The figures below come from the schematic, runs tone-tt-3, tone-ss-3 and tone-ff-3 with `FARM_NGSPICE=0`.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| band, carrier_ghz | 12, 3.956 | 4, 4.140 | 25, 3.941 | |
| ring_c_ff, ring_r_ohm | 56.7, 1229 | 45.1, 1476 | 73.6, 950 | |
| zero_crossing_r_ohm, zero_crossing_gm_r | 1571, 4.85 | 1768, 3.88 | 1305, 5.55 | Gm·R = 2 in the linear ring |
| sideband_uv, mirror_uv | 1634, 1780 | 1829, 2015 | 1321, 1432 | |
| predicted_uv, equation (14) | 2349 | 2813 | 1822 | |
| shaping_error_db | 3.15 | 3.74 | 2.79 | at most 2 |
| bench_cpu_minutes, stock build | 1.09 | 1.00 | 1.30 | at most 4 (CPU budget) |

The ring_shaping row is not met. A stage's small-signal gain at the zero crossing is 3.9 to 5.6, so the ring limits hard, and the tone comes out as two sidebands of nearly equal level, each below the linear ring's single sideband. Their root-sum-square is within 0.6 dB of equation (14). The design notes give the analysis and the runs. K of stage 1's signal tail was 1.26 MHz/µA at tt, band 12 and 0.35 V, from a scratch run of model/ring.py; the tone bench does not print it.

## Block testbench

benches/ring_tb.sp runs band 11 at vctrl = vdd/2 with input pairs standing in for the loads (40 fins and 9 fF a side on phase 1, 20 fins and 3 fF a side on phase 2) and the bias block on ib. Run it with `signoff sim signoff/crissa.toml ring_tb --corner CORNER`. The figures below are from the schematic, runs ring_tb-tt-2, ring_tb-ss-2 and ring_tb-ff-2 with the steering degenerations at 60 kΩ and 100 kΩ.

| Figure | tt | ss | ff |
|---|---|---|---|
| freq_ghz | 3.921 | 2.795 | 5.884 |
| swing_mv, phase 1 single-ended | 205 | 205 | 189 |
| cm_v, phase 1 common mode | 0.505 | 0.451 | 0.559 |
| idd_ma, ring and steering circuit | 1.14 | 1.04 | 1.29 |
| tail_vds_min_mv, signal tail of stage 1 | 252 | 208 | 303 |
| pair_vds_min_mv, signal pair of stage 1 | 126 | 129 | 130 |

The same bench was run once at the crossings with the same ring, for example with `signoff sim signoff/crissa.toml ring_tb --corner ff --at temp=125 --at vdd=0.665` (run ring_tb-cross). The ring oscillates in every case.

| Crossing | freq_ghz | swing_mv | cm_v | idd_ma |
|---|---|---|---|---|
| ss at -40 °C | 2.841 | 166 | 0.508 | 0.77 |
| ff at 125 °C and 0.665 V | 5.763 | 214 | 0.441 | 1.63 |
| ss with passives at 0.8 | 5.601 | 149 | 0.479 | 1.37 |
| ff with passives at 1.2 | 2.863 | 182 | 0.566 | 0.82 |

Note that the swing falls to 149 mV with ss devices and low passives, and the common mode to 0.441 V at ff, 125 °C and 0.665 V. Both are slightly outside the interface ranges (0.15 to 0.3 V swing, 0.45 to 0.6 V common mode), so the sampler and output buffer must accept them.

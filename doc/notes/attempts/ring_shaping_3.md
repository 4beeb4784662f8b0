# Tone shaping, third attempt

The `ring_shaping` row allows at most 2 dB between the tone bench's direct sideband and the linear ring's shaping R²/27·(ω0/Δω)², equation (14) of Razavi's study. This attempt made the ring stages more linear, to bring the small-signal Gm·R at the zero crossing nearer the linear ring's 2. It was made on a scratch copy of the ring only, and the product ring is unchanged.

## What was tried

Two changes were tried, each with the loads, the band capacitors and the cross-coupled pair kept:

- Each signal tail is split into two halves, one under each source of the signal pair, with a resistor Rdeg (400 Ω or 800 Ω) between the two sources. The pair is then degenerated with no DC drop. The slvt share of each half took 9.5 fins, against 19 in the product.
- The tail is kept and the signal pair shrinks from 80 fins to 24 or 12, so the pair leaves weak inversion and its linear range widens.

## Results

Each tone figure comes from benches/tone.py, run by hand on the schematic in ngspice against a netlist of the copy with the real loads, the corner's header and the stock ngspice build. No run names are recorded for them. The copies, decks and logs are under build/work/shaping/. The same harness reproduced the committed product figure at tt exactly (3.17294 dB). Gm·R is the small-signal figure of a held stage at the zero crossing, and the amplitude is that of the carrier.

| Ring | Corner | Band | Carrier (GHz) | Gm·R | Amplitude (mV) | Direct (µV) | Mirror (µV) | Equation (14) (µV) | Error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| Product | tt | 12 | 3.956 | 4.85 | 193 | 1632 | 1777 | 2351 | 3.17 |
| Rdeg 400 Ω | tt | 9 | 3.973 | 3.11 | 170 | 1345 | 1575 | 2502 | 5.39 |
| Rdeg 400 Ω | ss | 2 | 4.021 | 2.66 | 157 | 1449 | 1681 | 3010 | 6.35 |
| Rdeg 400 Ω | ff | 21 | 3.924 | 3.42 | 172 | 1207 | 1368 | 1976 | 4.28 |
| Rdeg 800 Ω | tt | 5 | 3.947 | 2.31 | 73 | 1710 | 1118 | 2840 | 4.41 |
| Rdeg 800 Ω | ss | 0 | 3.771 | 2.05 | 40 | 3173 | 594 | 3649 | 1.22 |
| Rdeg 800 Ω | ff | 15 | 3.955 | 2.49 | 85 | 1189 | 960 | 2196 | 5.33 |
| 24-fin pair | tt | 9 | 3.941 | 2.69 | 114 | 1158 | 1278 | 2579 | 6.96 |

With the 12-fin pair the ring hardly oscillates (16 to 19 mV of swing at bands 0, 15 and 31), and the tone bench stopped with too few cycles at band 1.

The cost to the oscillator rows was measured with scratch ring runs (costs.py under build/work/shaping/, 8 settled cycles at 80 steps, with the oscillator bench's loads). Kvco is taken over 0.3 to 0.4 V at the band nearest 4.0 GHz, and the swing is single-ended peak to peak at phase 1.

| Figure | Product, tt | Rdeg 400 Ω, tt | Rdeg 800 Ω, tt | Product, ss | Rdeg 400 Ω, ss |
|---|---|---|---|---|---|
| Band 0 at 0.5 V (GHz) | 7.353 | 6.589 | 5.428 | 5.368 | 4.746 |
| Band 31 at 0.2 V (GHz) | 2.053 | 1.852 | 1.579 | 1.452 | 1.278 |
| Kvco (GHz/V) | 1.909 | 1.690 | 0.524 | 2.163 | 1.650 |
| Swing at 0.2 V and 0.5 V (mV) | 218, 191 | 200, 144 | 136, 41 | 225, 192 | 194, 123 |

## Why it missed

Only Rdeg 800 Ω at ss, at a Gm·R of 2.05, would meet the row, and there the carrier settled at 40 mV. Between a Gm·R of 2.3 and 3.4 the error grew instead of shrinking. The more linear copies are slower, so the band nearest 4.0 GHz has fewer band capacitors on and a smaller C, which raises the prediction, while the direct sideband stays between about 1.2 and 1.7 mV.

Neither degenerated copy was taken into the product. The Rdeg 800 Ω copy has a Kvco of 0.524 GHz/V, less than a third of the plan's 1.9 GHz/V ± 25%, and 41 mV of swing at 0.5 V into the sampler and divider. At ss its fastest band runs at 3.77 GHz at mid vctrl, so it reaches neither 4.0 GHz with margin nor the 4.5 GHz of the range row. The Rdeg 400 Ω copy keeps Kvco and the range, but it loses 8 to 36% of the swing, leaves only two bands above the one nearest 4.0 GHz at ss, and makes the shaping error worse at every corner.

## Status

The row is unmet. Its best figures are 3.17, 3.74 and 2.82 dB at tt, ss and ff, from the product ring. You can find the runs in Ring oscillator design notes, section [Third attempt at the tone shaping](../ring.md#third-attempt-at-the-tone-shaping), and the analysis that puts the row out of reach in Rows out of reach, section [Tone shaping (ring_shaping)](../out_of_reach.md#tone-shaping-ring_shaping).

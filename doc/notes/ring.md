# Ring oscillator design notes

The figures in these notes come from ngspice runs of the schematic: `ring_tb` and `osc` through
`signoff sim`, and scratch decks of the ring with the same loads.

## The first stage had too little gain to oscillate

The first stage ran 0.5 mA through 700 Ω loads with 40-fin signal pairs. Its small-signal differential gain was 1.8, below the 2 that a three-stage ring needs, and the oscillation died out within a few nanoseconds. In weak inversion the gain of a pair is about I·R/(2·n·Vt), so the fix was to move the pair deeper into weak inversion (80 fins of nmos_slvt at l=42n) and to raise I·R (1.1 kΩ at about 0.35 mA). The gain is now near 3 at full signal current.

## Steering half the current latched the ring

With equal shares of a 0.5 mA tail in the signal and cross-coupled pairs, 100 µA in the cross-coupled pair lowered the frequency by 33%, and at equal shares the stage latched. The cross-coupled pair works in weak inversion, so its gm grows in proportion to its current and the frequency falls by about 10% for every 20 µA. The ring now steers only about 30 µA of the 0.35 mA stage current, which gives the 14% fine span.

## One steering pair was too non-linear or ran out of headroom

A single NMOS pair comparing vctrl with vdd/2 lost its tail headroom when vctrl was low, and a PMOS pair lost it when vctrl was high. Without degeneration the pair steered as tanh, and Kvco at mid vctrl was 2.3 times its average over the window. Degeneration in both source legs crushed the tail at the ends of the window. The tuning now uses two degenerated pairs, an NMOS pair against 0.6·vdd and a PMOS pair against 0.4·vdd, each with 60 kΩ in the vctrl leg only. Their sum changes by 0.24 to 0.26 µA per 25 mV over 0.2 to 0.5 V in a DC sweep, and every tail keeps at least 0.2 V.

## Floating band switch nodes made the frequency drift

With a band bit low, the node between the band capacitor and its switch floated. The switch junction rectified the ring swing, the node moved for tens of nanoseconds, and the period drifted by 0.2% over 14 ns at band 11. That is about 4 mV of vctrl, more than the 1 mV that the search for 4.0 GHz must resolve. Each switch node now has 500 kΩ to vdd. An off switch is then reverse biased, and the period is constant to 0.01 ps from 1 ns on.

## The oscillator bench did not solve with empty load blocks

With the sampler, output buffer and divider still empty, ib_sspd, ib_outbuf and the load outputs had no DC path and the operating point failed. The deck now has 1 MΩ from each of these nets to ground. The real blocks tie them down far more strongly, so the resistors change nothing once the blocks are filled in.

## The ring needs a kick to start

The ring is symmetric, so a DC operating point leaves it balanced and a noiseless transient never starts. Every bench sets `.ic` on phase 1 (v(p1) 0.1 V below vdd and v(n1) 0.25 V below vdd).

## The PMOS steering pair ran out of drain headroom when hot

The first osc run at tt gave drift_margin_mv = -441. Band 12, the band nearest 4.0 GHz, runs about 4% faster at 125 °C and 0.735 V than at 25 °C and 0.7 V, and its tuning went flat below vctrl = 0.25 V. A DC sweep showed why: the PMOS steering pair drains into the diode Ndx, which sat at 0.35 V when hot, while the pair's sources were only about 0.36 V. The vctrl device was in triode and could not take the whole tail current. The diodes Nds and Ndx and the tails Nts and Ntx were changed from nmos_lvt to nmos_slvt, which lowers vbx to 0.26 V (0.27 V hot). The steered current now changes almost linearly over the window at 25 °C, and when hot it still falls by 0.29 µA per 50 mV at the low end of the window.

## Band 12 still cannot reach 4.0 GHz at 125 °C and 0.735 V

After the change above the osc runs give drift_margin_mv = -202 at tt, -16 at ss and -460 at ff. Band 13 needs 0.289 to 0.435 V over the four cases, but band 12 needs 0.227 V at 125 °C and 0.665 V and an extrapolated -0.002 V at 125 °C and 0.735 V. The ring runs about 3% faster from 25 °C to 125 °C and about 2% faster from 0.665 V to 0.735 V at a fixed vctrl, and the bands step by 4.5% near 4 GHz, so a band chosen near the top of its range at 25 °C runs out of range when hot. The cause is the rise of the stage current with temperature: the fixed signal share comes from the bias block, which gives more current when hot at the higher supply. This is recorded as an open figure with two attempts. With the top netlist's wire load added to the oscillator bench on the six phase nets, the figures became -130 mV at tt, -62 mV at ss and -344 mV at ff. A fix needs a stage current with a smaller temperature coefficient or a wider fine span, and the Kvco limit (±25%) leaves little room for the latter.

## Third attempt

The cause of the drift was measured first, on scratch decks of the ring with the oscillator bench's loads at band 12 and vctrl = 0.35 V with the tt models. Relative to 25 °C and 0.7 V the ring ran 1.1 to 1.5% slower at -40 °C and 4.2 to 5.0% faster at 125 °C. At 25 °C the supply moved it by less than 0.2%, and it added 0.8% only when hot. Temperature was therefore the cause. The bias current rises almost in proportion to absolute temperature (ib is 16.0, 20.1 and 26.3 µA at -40, 25 and 125 °C), and both tail currents follow it.

The two tails were then driven from ideal currents. Held constant, they left a drift of only +1.7% at -40 °C and +0.6% at 125 °C. Scaling only the signal tail with absolute temperature gave -5.2% and +9.1%, and scaling only the cross-coupled tail gave +4.9% and -3.6%. The frequency rises by about 0.28% for each 1% of signal current and falls by about 0.14% for each 1% of cross-coupled current, so the PTAT rise of the signal current was the main cause. With the band capacitors tied straight to vss the hot drift was 1.3% smaller, which is the rise of the switch resistance when hot. The resistor loads carry no temperature coefficient.

A second fault made it worse. At 125 °C and 0.735 V the tuning at vctrl = 0.2 V reached only 4.9% below the mid frequency, against 7.3% at 25 °C, so the faster of the two bands could not come down to 4.0 GHz. The degenerated steering pairs move a nearly fixed current per volt, while the steered current grows with the bias.

Steering tails that rise faster than the bias (lvt fins against an slvt copy of ib) were tried and dropped. They cut the mid-window drift to about 2%, but the tuning at the low end of the window flattened further when hot, for the reason above.

The fix is a mix of threshold flavours in the two stage tail mirrors, with the steering circuit unchanged. An lvt fin carries about exp(-ΔVth/(n·Vt)) of an slvt fin at the same gate voltage, and this ratio grows with temperature.

| Mirror | Before | After | Effect when hot |
|---|---|---|---|
| Cross-coupled diode Ndx | slvt, 1 fin | slvt, 4 fins | weak inversion, so the lvt fins follow it in proportion |
| Cross-coupled tail | slvt, 10 fins | slvt 37 fins and lvt 30 fins (Ntx2) | current rises faster than the bias, and the tuning range scales with it |
| Signal diode Nds | slvt, 6 fins | lvt, 10 fins | vbs about 0.34 V |
| Signal tail | slvt, 60 fins | lvt 60 fins and slvt 19 fins (Nts2) | the slvt share changes by -5% at -40 °C and +6% at 125 °C (the lvt fins by -20% and +28%), so the stage current and the swing rise less |
| Degeneration Rdn, Rdp | 60 kΩ | 78 kΩ | brings Kvco back to 1.95 GHz/V at tt |

At band 12 the scratch decks now give +1.2 to +1.8% at -40 °C and +1.0 to +1.2% at 125 °C. The remaining drift is convex, with 25 °C as the slowest point, because the flavour ratios change faster when cold and the switch resistance rises faster when hot. The tuning curve hot is now close to the one at 25 °C. The figures below come from the schematic, each column from `signoff sim signoff/crissa.toml osc --corner CORNER`.

| Figure | tt | ss | ff | Before (tt, ss, ff) |
|---|---|---|---|---|
| f_low_ghz | 2.080 | 1.469 | 3.198 | 2.086, 1.544, 3.087 |
| f_high_ghz | 7.661 | 5.579 | 11.03 | 7.737, 5.733, 10.96 |
| overlap_pct | 57.8 | 58.5 | 58.9 | 61.8, 55.7, 66.3 |
| kvco_ghz_per_v | 1.946 | 2.200 | 1.543 | 2.09, 2.10, 1.80 |
| band_step_pct | 5.66 | 5.63 | 5.42 | 5.64, 5.54, 5.44 |
| band_monotonic | 1 | 1 | 1 | 1, 1, 1 |
| band_4ghz | 12 | 5 | 25 | 12, 6, 24 |
| f_vlow_ghz, f_vmid_ghz, f_vhigh_ghz | 3.754, 4.029, 4.333 | 3.765, 4.048, 4.345 | 3.709, 3.988, 4.266 | |
| swing_vlow_mv, swing_vhigh_mv | 217, 191 | 222, 188 | 205, 183 | 213, 186; 216, 185; 193, 170 |
| drift_margin_mv | 92.6 | 73.2 | 85.2 | -130, -62, -344 |

Over the four drift cases the two held bands need vctrl from 0.273 to 0.425 V at every corner, and one band moves by at most 55 mV. The loop bench at tt (`signoff sim signoff/crissa.toml loop --corner tt`) locks with a static phase error of 7.4 ps, from band 12 at 0.335 V. The ring testbench gives 3.943, 2.817 and 5.913 GHz at tt, ss and ff, a swing of 204, 204 and 189 mV, at least 208 mV across the signal tail and at least 126 mV across the signal pair.

The change has costs. Kvco now rises with temperature, because the stronger cross-coupled share when hot makes the frequency more sensitive to it, so ss and ff are 2.20 and 1.54 GHz/V (within 1.9 GHz/V ± 25%, with 7 to 8% to spare at each end). The swing at ss and low vctrl is 222 mV. The lvt diode raises vbs by 20 to 30 mV, which leaves the PMOS steering device Nrp only about 50 mV of drain-source voltage at 125 °C, 0.665 V and vctrl = 0.2 V (70 mV before). Nrp then works below saturation, and the tuning still holds there in the runs above.

## The oscillator bench took too long

With the real sampler (115 devices) and divider in the deck, one ring run of 20 cycles at 125 steps a cycle took about 7 s in a session, and the bench took 16 minutes at tt and 19.5 minutes at ss. CI runs a stock build of ngspice that is about 3.5 times slower, and there the bench did not finish in 40 minutes. The runs are now shorter. The band sweep measures 6 cycles at 60 steps a cycle after 0.3 ns, and the searches measure 12 cycles at 80 steps after 0.5 ns. The operating point is taken by source stepping (193 Newton iterations against 495 by gmin stepping, with the same node voltages to 35 µV). At band 12 and tt the two runs read 0.06% and 0.02% below the long run.

Steps longer than about 3 ps stall ngspice on a time step too small at some bands and corners (band 20 at 0.2 V at tt with 6.2 ps, band 31 at 0.2 V at ff with 4 ps), so every ring run steps by at most 3 ps, and a run that fails is repeated once with half the step.

## The operating point failed with the real sampler and divider

With the real sampler at -40 °C and 0.665 V, and later with the real divider at every corner, the DC operating point of the oscillator deck failed and ngspice reported the bias core (xbias.na). Each block solves on its own. The deck now sets `.options rshunt=1e9`, which puts 1 GΩ from every node to ground and lets the operating point converge. At 0.7 V this leaks under 1 nA a node.

## Band 4 could not reach 4.0 GHz cold at ss with the doubled wire load

With the wire load doubled (cwire 0.3 fF on every local net), `signoff sim signoff/crissa.toml osc --corner ss` (run osc-ss-base, ring of commit 3d1919b) kept every locked row but gave drift_margin_mv = -1.31. The two bands nearest 4.0 GHz at 0.35 V were now 5 (3.999 GHz) and 4 (4.190 GHz), a full band step apart. Band 4 needed 0.1987 V at -40 °C and 0.665 V, just below the window.

The cause is the shape of the drift. A band held at ss (125 °C, 0.665 V) runs 2.7% faster at -40 °C and 1.5% faster at 0.735 V, and never slower, so the faster of the two held bands must come down by a whole step plus the drift, while the slower one hardly moves up. The fine tuning was symmetric: band 4 reached 6.8% below its mid frequency at 0.2 V and 7.1% above it at 0.5 V, against the 4.75% step plus 2.7% drift that it needed below.

The fix makes the tuning reach further below mid vctrl than above it, with Kvco at mid vctrl unchanged. The PMOS steering pair, which works at the low end of the window, now has 60 kΩ of degeneration (78 kΩ before), and the NMOS pair, which works at the high end, 100 kΩ. Scratch runs of band 4 at ss with the bench's loads compared three settings.

| Rdp, Rdn | Span below 0.35 V | Span above 0.35 V | Kvco, 0.3 to 0.4 V | Band 4 at 0.2 V, -40 °C, 0.665 V |
|---|---|---|---|---|
| 78 kΩ, 78 kΩ | -6.84% | +7.11% | 2.21 GHz/V | 4.006 GHz |
| 66 kΩ, 92 kΩ | -7.22% | +6.65% | 2.18 GHz/V | 3.981 GHz |
| 60 kΩ, 100 kΩ | -7.46% | +6.43% | 2.18 GHz/V | 3.966 GHz |

The last setting was kept. The smaller span above mid vctrl costs nothing at the three corners, since the slower held band needs at most 0.39 V (ff, band 25). The oscillator bench with the new ring (runs osc-tt-4, osc-ss-4 and osc-ff-4, below) gives drift margins of 45.2, 23.6 and 109.9 mV, and Kvco of 1.91, 2.11 and 1.66 GHz/V, within the plan's 1.9 GHz/V ± 25%.

Note that the worst case is still tight. If 4.0 GHz fell exactly on one band at ss, with the largest step of 5.9% (the carry from band 3 to band 4) above it, the faster band would need 8.6% below its mid frequency, and the tuning reaches 7.5%. The row holds at the three corners as they fall now.

## The oscillator bench took too long again

The same run osc-ss-base took 12.5 CPU minutes, and CI had measured 15 to 20 minutes a corner with the stock build. Four things made it slow, and each was changed.

| Cause | Change |
|---|---|
| The first cycle after the kick reads 1 to 2% slow, so the runs waited 0.3 to 0.5 ns and still included it at the slow bands | A run skips the first rising crossings instead (one in the sweep, two in the searches) and measures whole settled cycles after them |
| Every run stepped by at most 3 ps, which gives over 200 steps a cycle at the slow bands | The sweep steps by 50 steps a cycle and at most 6 ps |
| The operating point took about 200 Newton iterations by source stepping, a fifth of a sweep run | Each run starts from the node voltages of the last run at the same temperature and supply and a vctrl within 50 mV (`.nodeset`), with the band switch nodes set from the band. Direct Newton then converges in about 10 iterations. |
| 12 cycles in each drift run, and each drift search started from the nominal estimate | The gain and drift runs measure 4 cycles at 80 steps, with abstol 1e-10 and vntol 1e-5, and each drift search starts from the vctrl of the case before it |

The sweep now measures 2 cycles and the gain and drift runs 4 cycles. Against a run of 20 cycles at 125 steps a cycle after 1 ns (scratch runs at tt, with the bench's loads), the new runs read as follows.

| Run | Band 0 at 0.5 V | Band 12 at 0.35 V | Band 31 at 0.2 V |
|---|---|---|---|
| Sweep, 2 cycles at 50 steps | -0.165% | -0.103% | -0.046% |
| Gain and drift, 4 cycles at 80 steps | +0.009% | +0.017% | +0.006% |

The gain and drift runs are within 0.4 mV of vctrl. The looser tolerances moved these figures by under 1e-5. At ff the sweep runs of bands 27 and 28 at 0.2 V stopped on a time step too small with 6 ps steps and passed when repeated with 3 ps, as the runner does by itself.

With `FARM_NGSPICE=0` (the stock build) the bench now takes 4.39, 4.30 and 3.88 CPU minutes at tt, ss and ff (runs osc-tt-4, osc-ss-4 and osc-ff-4). The machine was shared with other simulations during these runs, and a run of the same deck varied by up to 1.5 times in time.

## The tone sideband is below the linear ring's shaping

The tone bench injects a 0.5 µA sine at 5% above the carrier into p1 of the free-running ring, with its loads, and reads the differential sideband at the tone's frequency with a Blackman-Harris window over six periods of the offset. The first version took R as the small-signal resistance of one node at the zero crossing, from an AC run of one stage held there, and C as sqrt(3)/(omega0·R). The measured sideband was 5.28, 5.30 and 5.55 dB below equation (14) at tt, ss and ff (runs tone-tt-1, tone-ss-1, tone-ff-1).

Two checks showed that the measurement is sound. With 0.25 µA the sideband halved exactly (817 against 1635 µV at tt), so the ring responds linearly to the tone. With the tone at 10% above the carrier, the mirror sideband fell as 1/d_omega to within 0.1 dB and the direct one to within 0.9 dB.

The small-signal gain at the zero crossing is far from the linear ring's Gm·R = 2. The AC runs give 4.85, 3.88 and 5.55 at tt, ss and ff, so a stage is strongly limiting, and the R at the zero crossing (1571 Ω at tt) does not put the linear ring at the carrier with the ring's real node capacitance. The bench now measures that capacitance from the ring itself. Two runs, the second with 2 fF more on each of the six phase nets, give C = added·f1/(f0 - f1), and R = sqrt(3)/(omega0·C). Equation (14) then reduces to 1/(3·C·d_omega)^2, whatever R is. This brought the error to 3.15, 3.74 and 2.79 dB (runs tone-tt-2, tone-ss-2, tone-ff-2), still over the 2 dB of the ring_shaping row.

Both sidebands have about the same level (the mirror 0.7 to 0.8 dB above the direct one), as Razavi's study reports for its ring (section VI-B). A limiting ring keeps the part of the tone that moves its phase and rejects the part that moves its amplitude. The phase part gives two equal sidebands, each half as large as the linear ring's response, and the direct sideband then sits about 6 dB below equation (14) less the amplitude part that survives. The root-sum-square of the two sidebands lies within 0.6 dB of equation (14) at every corner (runs tone-tt-3, tone-ss-3 and tone-ff-3 repeat the figures of tone-tt-2 to tone-ff-2). The row stays unmet. Meeting it needs either a ring whose stages work closer to Gm·R = 2 or a shaping row that counts both sidebands, and neither was tried here.

## Bias input at four times the current

The ring's bias input, its steering path and its tail references now run at four times their
current, with every device four times wider and every resistor a quarter (80 µA into ib, and the
steering degenerations now 15 kΩ and 25 kΩ in place of 60 kΩ and 100 kΩ), so the voltages are as
before. Noise on the tail references moves all three stages together, and this cut the bias share
of the jitter estimate from 6.2 to 3.1 ps at tt. The oscillator bench kept every row (drift margin
46.2, 25.0 and 109.0 mV at tt, ss and ff, run `signoff sim signoff/crissa.toml osc --corner CORNER`
after the change). The sections above give the figures of the first-cut bias input. The attempts
are in the model notes, under the jitter.

## Third attempt at the tone shaping

This attempt made the ring stages more linear on a scratch copy of the ring, to bring the small-signal Gm·R at the zero crossing nearer the linear ring's 2. It was a scratch experiment only, and the product ring is unchanged. The copies, decks and logs are under build/work/shaping/. Each tone figure comes from benches/tone.py, run by hand against a netlist of the copy and the real loads, with the corner's header and the stock ngspice build. The same harness run on the product ring at tt reproduced the committed figure exactly (3.17294 dB).

Two changes were tried. The first splits each signal tail into two halves, one under each source of the signal pair, with a resistor Rdeg between the two sources, so the pair is degenerated with no DC drop (the slvt share of each half took 9.5 fins, against 19 in the product). The second keeps the tail and shrinks the signal pair from 80 fins to 24 or 12, so the pair leaves weak inversion and its linear range widens. The loads, the band capacitors and the cross-coupled pair were kept. The product figures below are those of the committed ring (commit ad9fd9b).

| Ring at tt | Band | Carrier (GHz) | Gm·R at zero crossing | Carrier amplitude (mV) | C (fF) | Direct (µV) | Mirror (µV) | Equation (14) (µV) | Shaping error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| Product | 12 | 3.956 | 4.85 | 193 | 56.7 | 1632 | 1777 | 2351 | 3.17 |
| Rdeg 400 Ω | 9 | 3.973 | 3.11 | 170 | 53.1 | 1345 | 1575 | 2502 | 5.39 |
| Rdeg 800 Ω | 5 | 3.947 | 2.31 | 73 | 47.2 | 1710 | 1118 | 2840 | 4.41 |
| 24-fin pair | 9 | 3.941 | 2.69 | 114 | 52.4 | 1158 | 1278 | 2579 | 6.96 |

With the 12-fin pair the ring hardly oscillates (16 to 19 mV of swing at bands 0, 15 and 31), and the tone bench stopped with too few cycles at band 1. The two degenerated copies were also run at ss and ff.

| Ring | Corner | Band | Carrier (GHz) | Gm·R at zero crossing | Carrier amplitude (mV) | Direct (µV) | Mirror (µV) | Equation (14) (µV) | Shaping error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| Rdeg 400 Ω | ss | 2 | 4.021 | 2.66 | 157 | 1449 | 1681 | 3010 | 6.35 |
| Rdeg 400 Ω | ff | 21 | 3.924 | 3.42 | 172 | 1207 | 1368 | 1976 | 4.28 |
| Rdeg 800 Ω | ss | 0 | 3.771 | 2.05 | 40 | 3173 | 594 | 3649 | 1.22 |
| Rdeg 800 Ω | ff | 15 | 3.955 | 2.49 | 85 | 1189 | 960 | 2196 | 5.33 |

The stated cause holds only near the limit. At Gm·R = 2.05 (Rdeg 800 Ω at ss) the mirror sideband falls 15 dB below the direct one and the direct one comes within 1.2 dB of equation (14), which would meet the 2 dB row. Between Gm·R of 2.3 and 3.4 the error grows instead of shrinking. The more linear copies are slower, so the band nearest 4.0 GHz has fewer band capacitors on and a smaller C, which raises the prediction, while the direct sideband stays between 1.2 and 1.7 mV and the mirror stays within 2 dB of it.

A ring at Gm·R near 2 has little compression to hold its amplitude, so the amplitude settles at a small share of the stage's linear range (40 mV against about 130 mV for Rdeg 800 Ω at ss). A carrier of about 200 mV that still follows equation (14) would need a linear range of several hundred millivolts, which a 0.7 V stage cannot give.

The costs to the oscillator rows were measured with scratch ring runs (costs.py under build/work/shaping/, 8 settled cycles at 80 steps, with the oscillator bench's loads). The range figures are band 0 at 0.5 V and band 31 at 0.2 V, Kvco is taken over 0.3 to 0.4 V at the band nearest 4.0 GHz, and the swing is single-ended peak to peak at phase 1 of that band.

| Figure | Product, tt | Rdeg 400 Ω, tt | Rdeg 800 Ω, tt | Product, ss | Rdeg 400 Ω, ss |
|---|---|---|---|---|---|
| Band 0 at 0.5 V (GHz) | 7.353 | 6.589 | 5.428 | 5.368 | 4.746 |
| Band 31 at 0.2 V (GHz) | 2.053 | 1.852 | 1.579 | 1.452 | 1.278 |
| Kvco (GHz/V) | 1.909 | 1.690 | 0.524 | 2.163 | 1.650 |
| Swing at 0.2 V and 0.5 V (mV) | 218, 191 | 200, 144 | 136, 41 | 225, 192 | 194, 123 |

The Rdeg 800 Ω copy is not usable. Its Kvco is less than a third of the plan's 1.9 GHz/V ± 25%, its swing at 0.5 V is 41 mV into the sampler and divider, and at ss its fastest band runs at 3.77 GHz at mid vctrl, so it reaches neither 4.0 GHz with margin nor the 4.5 GHz of the range row. The Rdeg 400 Ω copy keeps Kvco within its window and the range at both corners, but it loses 8 to 36% of the swing, leaves only two bands above the one nearest 4.0 GHz at ss, and makes the shaping error worse at every corner.

The row stays unmet with its best figures from the product ring, 3.17, 3.74 and 2.82 dB at tt, ss and ff, and this is its third recorded attempt. A stage linear enough to follow equation (14) gives up the swing and the tuning that the sampler, the divider and the loop need, so the change is not worth taking into the product. Any change to the ring would also need the oscillator, model and loop benches rerun, since every bench shares it.

## The ring scaled by four for noise

The ring's own node noise carried the jitter estimate (4.9 to 6.1 ps of the model's 5.8 to 6.9 ps), and the ring drew about 0.9 mW of a 12.5 mW budget. Every stage was therefore scaled by four in impedance: the signal and cross-coupled pairs, their tails, the band switches and every capacitor four times, and the load resistors a quarter. The node voltages, the swing and the RC products stay, while the noise current over the carrier's current falls by two, so the ring's phase noise power falls by four. The tails still copy the diodes Nds and Ndx, now four times as strongly, so the reference path was scaled by four as well (next section).

The sampler, output buffer and divider were not scaled, so they now weigh a quarter as much on the ring's nodes, and the first scaled ring ran 7.8% fast (`ring_tb` at tt, 4.225 GHz against 3.921 GHz, run build/work/lead/ring_tb-tt). Cp and Cn were raised from 96 fF to 112 fF to take that back. With 113 fF `ring_tb` gave 3.910 GHz (run build/work/lead/ring_tb-tt3), and 112 fF was kept. The ring alone now draws 4.93 mA at tt, against 1.27 mA before, with a swing of 211 mV and at least 254 mV across the signal tail.

The oscillator bench keeps every row on the scaled ring (`signoff sim signoff/crissa.toml osc --corner CORNER -j 1 --out build/work/lead/osc-CORNER-k4`, schematic, stock build, three corners and other benches sharing the machine):

| Figure | tt | ss | ff | Before, runs build/work/jitter/osc-CORNER (tt, ss, ff) |
|---|---|---|---|---|
| f_low_ghz | 2.002 | 1.413 | 3.086 | 2.052, 1.451, 3.136 |
| f_high_ghz | 7.012 | 5.050 | 10.29 | 7.338, 5.364, 10.54 |
| overlap_pct | 60.0 | 59.4 | 61.7 | 58.5, 59.4, 59.7 |
| kvco_ghz_per_v | 1.910 | 2.011 | 1.635 | 1.909, 2.108, 1.655 |
| band_step_pct | 5.36 | 5.27 | 5.15 | |
| band_4ghz | 11 | 4 | 24 | 12, 5, 24 |
| swing_vlow_mv, swing_vhigh_mv | 226, 199 | 240, 207 | 215, 192 | |
| drift_margin_mv | 35.2 | 23.6 | 81.6 | 46.2, 25.0, 109.0 |
| processor minutes | 5.56 | 6.06 | 5.55 | 3.60, 4.64, 3.99 |

The ring is now slightly slower than before at every band, about 2.5% at the ends of the table, because the extra 16 fF was sized against the `ring_tb` stand-in loads, which are a little lighter than the real ones. The band nearest 4.0 GHz moves down by one code at tt and ss, and the drift margins stay positive with at least 23.6 mV.

## Swing under mismatch

The project's row `ring_swing_mismatch` asks that the single-ended swing of p1, at the corner's preset band and vctrl, stays at least 80% of the nominal ring's for every one of the 30 seeds of the mismatch bench. Each device carries its own 15 mV threshold offset, whatever its width, so only more instances average it. Before these attempts the bench gave 56.67, 68.93 and 47.63% at tt, ss and ff (runs build/work/mismatch/CORNER, in the mismatch notes).

The figures below come from a scratch script that makes only the bench's ring runs, with the bench's draw, loads, presets and decks (/work/scratch/ring_spread.py, which gave the bench's own figures on seeds 1 and 2). Every run is from the schematic, on the working tree of 2026-12-25 with the bias block before its fifth attempt (commit d3e7f40), and its folder is under /work/scratch/ring/. The presets are band 11 at 0.3616 V (tt), band 3 at 0.2936 V (ss) and band 24 at 0.3633 V (ff). The swing sigma is the sample sigma of the 30 swings in percent of the nominal swing, and the frequency sigma is that of the frequencies.

### Budget at ff

You can split the draw by keeping the offsets of some devices and dropping the rest (/work/scratch/ring/budget.py). At ff, -40 °C, the parts of the ring before these attempts gave:

| Devices drawn | Swing sigma | Smallest swing (seed) | Frequency sigma | Run |
|---|---|---|---|---|
| Nib, Npf, Npfd (input mirror) | 23.73% | 56.8% (1) | 5.79% | budget_input |
| Nsf, Nds (signal share) | 14.34% | 71.9% (9) | 4.79% | budget_signal_ref |
| Ndx (cross-coupled reference) | 4.16% | 91.6% (8) | 3.30% | budget_cross_ref |
| Ntn to Nrp (steering pairs and their mirrors) | 5.56% | 91.5% (27) | 4.17% | budget_steering |
| every device of `ring` (group ring) | 25.2% | 48.6% | 9.0% | /work/scratch/grp_ff_ring |
| every device of the stages (group stage) | 16.7% | 66.7% | 5.5% | /work/scratch/grp_ff_stage |
| the bias block (group bias) | 5.35% | 91.9% | 0.47% | /work/scratch/grp_ff_bias |

The four parts of the references add up to 28.6% in quadrature, against 25.2% drawn together, so they are close to independent. With the stages and the bias the ring carries about 30.7% sigma at ff, while the row allows about 9% (the smallest of 30 draws lies near 2.1 sigma below the mean). The input mirror carries most of it, because its output is cascaded through two more mirrors and the swing follows the tail current. The signal share and the stage devices come next. The cross-coupled reference and the steering path move the swing by 4 to 6% each.

### Attempt A: stage devices in instances

Every stage device that carries the tail current or the signal was split into instances with the same total fins: Nts, Nts2, Ntx and Ntx2 into four quarters, and Nsp, Nsn, Nxp and Nxn into two halves. This adds 16 devices a stage, 48 in all, which takes the ring from 118 to 166 devices and the loop deck from 657 to 705 (about 1.5 processor minutes a corner on the loop bench). The nominal ring is the same (4.0001 GHz and 200.9 mV at ff, as before). The reference mirrors were not split further. At four instances a side the input mirror alone would need about eleven times as many instances to come down to 7%, which is far past the device budget.

| Corner | Swing sigma | Smallest swing (seed) | Frequency sigma | Smallest swing before | Run |
|---|---|---|---|---|---|
| tt | 21.97% | 59.4% (1) | 8.28% | 56.67% | spread_a1_tt |
| ss | 14.49% | 71.7% (1) | 6.39% | 68.93% | spread_a1_ss |
| ff | 27.78% | 51.4% (1) | 9.73% | 47.63% | spread_a1_ff |

Attempt A is kept in `analog/ring.sp`, since it costs no nominal figure. It gains only a few percent, because the references still set most of the spread.

### Attempt B: degenerated mirrors

Every mirror on the path from the ring's input to the stage tails got a source resistor that drops about 50 mV at tt: Nib and Npf, Npfd and Nsf, Nds and the stage tails (one resistor under the four Nts and four Nts2 instances of each stage). Each resistor is sized to its group's current, so the mirror ratios stay. Ntn and Ntp share the gates of Nib and Npfd and got the same drop. The steering output Nrp drained into vbs with 45 mV to spare at ss, 0.665 V, 125 °C and vctrl 0.2 V, and Rds would raise vbs by about 55 mV, so Nrp now drains into a diode of its own (Nrd, slvt) that is copied into the signal share. The cross-coupled reference Ndx was left as it was.

Every drop was checked at ss, 0.665 V and 125 °C on a ring run with the oscillator bench's loads (bands 3 and 4, vctrl 0.2 and 0.5 V, runs hr_b1_ss_0.2, hr_b1_ss_0.5 and hr_b2_ss_0.5). The drops there are 50 to 60 mV. The source of Nsf was not probed, and with a drop like the others it keeps about 210 mV.

| Device | Least voltage across it at ss | Before |
|---|---|---|
| Nts and Nts2 (drain to sts) | 173 mV | 202 mV |
| Ntn | 157 mV | 211 mV |
| Ntp | 213 mV | 249 mV |
| Nrp | 184 mV | 45 mV |
| Npcn2 and Nrq2, from vdd into vbs | 266 mV | 315 mV |

The first version (B1, /work/scratch/ring/ring_b1.sp) folded Nrp's current into Npcn, the diode of the NMOS pair's signal share, with an NMOS copy (Nrm) from Nrd. It adds 4 devices to attempt A. At ff it cut the swing sigma from 27.8 to 19.2% and raised the smallest swing from 51.4 to 67.9% (seed 30), with a frequency sigma of 7.83% (run spread_b1_ff). The nominal ring became 2% slower at the ff preset (3.917 GHz) and swung 187.6 mV, 7% less than before. The oscillator bench kept every row at tt and ff but missed the drift at ss. There band 4 stalled near 3.99 GHz at the top of vctrl, because Nrp's current, passing through Npcn, pulled pcn from 0.40 to 0.30 V and left Ncn with almost no drain voltage, so the NMOS pair stopped steering.

The second version (B2, /work/scratch/ring/ring_b2.sp) copies Nrd into a PMOS diode of its own (Nrq) and from there into vbs (Nrq2), so pcn is as before (0.403 V at band 4 and 0.5 V at ss). It adds 8 devices to attempt A, which takes the ring to 174 devices and the loop deck to 713. The oscillator bench keeps every row at the three corners, and the drift margin grows at tt and ss.

| Figure | A tt | A ss | A ff | B1 tt | B1 ss | B1 ff | B2 tt | B2 ss | B2 ff |
|---|---|---|---|---|---|---|---|---|---|
| f_low_ghz | 2.002 | 1.413 | 3.086 | 1.967 | 1.392 | 3.010 | 1.967 | 1.392 | 3.010 |
| f_high_ghz | 7.012 | 5.050 | 10.29 | 6.874 | 4.854 | 10.13 | 6.936 | 4.970 | 10.15 |
| overlap_pct | 60.0 | 59.4 | 61.7 | 57.6 | 46.8 | 62.7 | 60.8 | 58.0 | 63.3 |
| kvco_ghz_per_v | 1.910 | 2.011 | 1.635 | 1.939 | 1.743 | 1.697 | 1.983 | 1.950 | 1.714 |
| band_4ghz | 11 | 4 | 24 | 10 | 3 | 23 | 10 | 3 | 23 |
| swing_vlow_mv | 226 | 240 | 215 | 215 | 224 | 201 | 215 | 224 | 201 |
| swing_vhigh_mv | 199 | 207 | 192 | 190 | 199 | 179 | 188 | 193 | 179 |
| drift_margin_mv | 35.2 | 23.6 | 81.6 | 67.4 | -487.3 | 49.2 | 67.3 | 53.3 | 81.8 |
| processor minutes | 11.58 | 11.93 | 10.87 | 11.93 | 14.01 | 11.93 | 11.24 | 12.62 | 11.07 |

Each column is `signoff sim signoff/crissa.toml osc --corner CORNER -j 1`, from the schematic. The A columns are runs build/work/ringdoc/CORNER of the ring just before attempt A, whose nominal circuit is the same. The B runs are build/work/ring/osc-b1-CORNER and build/work/ring/osc-b2-CORNER, made from a copy of the working tree of 2026-12-25 with the B ring in `analog/ring.sp`. All of them use the bias block as it was before its fifth attempt (commit d3e7f40), and B was not run on the new bias. Several benches shared the machine, so the minutes are only a guide.

At ff B2 gives a swing sigma of 19.47% and a smallest swing of 65.1% (seed 30), with a frequency sigma of 7.89% (run spread_b2_ff), nearly the figures of B1. The nominal ring at the ff preset runs at 3.918 GHz with 187.6 mV of swing. At tt it gives 15.67% and 69.1% (seed 30), with a frequency sigma of 6.60% (run spread_b2_tt), against 21.97% and 59.4% for attempt A.

The tone bench (`signoff sim signoff/crissa.toml tone --corner CORNER -j 1`, runs build/work/ring/tone-b2-CORNER on the same copy) reads the shaping error against attempt A's runs build/work/ringdoc/tone-CORNER.

| Corner | Attempt A | B2 |
|---|---|---|
| tt | 2.78 dB | 2.86 dB |
| ss | 3.22 dB | 3.28 dB |
| ff | 2.50 dB | 2.60 dB |

The ff figure of attempt A comes from a run on the new bias (build/work/ringdoc/tone-ff), which moved the tt and ss figures by under 0.02 dB (runs tone-tt2 and tone-ss2 there).

Attempt B is not in `analog/ring.sp`. The shaping error is 0.06 to 0.10 dB worse at every corner, and B2 moves the nominal operating point that every other bench shares, so it can land only with the tone, model, loop-gain, loop and mismatch benches rerun on it. Its spread at ss was not measured.

### What remains

Neither attempt meets the row. With B2 the input mirror is still the largest part, and its drop is limited by Ntn, which shares the gate of Nib and keeps 157 mV at ss against the 137 mV it needs. Giving the steering tails a reference of their own would let the input mirrors take a larger drop, and a replica of one stage half against a resistor-divider reference would take the swing off the whole chain and the bias, provided the steering still reaches the signal share. Neither was tried here.

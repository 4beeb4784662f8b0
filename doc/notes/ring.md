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

## The oscillator bench took too long

With the real sampler (99 devices) and divider in the deck, one ring run of 20 cycles at 125 steps a cycle takes about 7 s, and the bench took 16 minutes at tt and 19.5 minutes at ss, against a limit of 20. The band sweep (96 runs) now measures 12 cycles a run. The gain at the band nearest 4 GHz and every step of the drift search still measure 20 cycles. The settling time before the measurement was cut from 2 ns to 1 ns, which the constant period after 1 ns allows.

## The operating point failed with the real sampler and divider

With the real sampler at -40 °C and 0.665 V, and later with the real divider at every corner, the DC operating point of the oscillator deck failed and ngspice reported the bias core (xbias.na). Each block solves on its own. The deck now sets `.options rshunt=1e9`, which puts 1 GΩ from every node to ground and lets the operating point converge. At 0.7 V this leaks under 1 nA a node.

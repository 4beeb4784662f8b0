# Loop bench design notes

The figures in these notes come from `signoff sim signoff/crissa.toml loop --corner CORNER` and
`osc --corner CORNER` on the schematic, and from scratch decks cut from those runs.

## The whole loop had no operating point

With every block on transistors, ngspice failed gmin stepping, source stepping and the transient
operating point, and no single block removed from the deck mended it. The loop deck now sets
`.options rshunt=1e9`, as the oscillator bench does. The shunts leak at most 0.7 nA, which is
negligible against the pumps and the loop filter.

## The reference buffer came up high at ss

The reference buffer has hysteresis, so its operating point is bistable. At ss it settled with
`ref_clk` high while the reference source sat low, so the first rising edge of the reference gave
no sampling edge and the alignment run failed. The deck now sets `.ic` on the buffer's latch node
(low), which is the state that a running reference leaves when it is low.

## The ring in the loop ran slower than in the oscillator bench

At the same band and vctrl the ring in the loop ran 0.29% slower than in the oscillator bench at
tt. The phase error first grew from 40 to 45 ps at tt, and at ss it grew by 6 ps a cycle and
slipped a whole oscillator cycle before the loop turned it, so settling took 66 cycles. The cause
was the 0.15 fF wire load that the top netlist puts on each ring phase and the oscillator bench
left out: a ring node carries only tens of femtofarads, so this small load moved the frequency by
0.27%. The oscillator bench now loads the six phase nets with the same wire capacitance, and the
preset vctrl comes from a ring that matches the one in the loop. Settling is now 5 cycles at tt
and 7 at ss and ff.

# Rows out of reach

One row of the specification stays unmet after three recorded attempts. It stays in `signoff/pending` and are printed as unmet in every sign-off run. This note gives the analysis behind it, so that the row can be marked out of reach in the locked limits. The attempts themselves are recorded in the notes named below. The jitter row, once unmet, is now met (last section).

## Tone shaping (ring_shaping)

The row asks that the tone bench's direct sideband lie within 2 dB of the linear ring's shaping R²/27·(ω0/Δω)². The best figures are those of the product ring scaled by four for noise, 2.78, 3.23 and 2.50 dB at tt, ss and ff, from the schematic (`signoff sim signoff/crissa.toml tone --corner CORNER -j 1 --out build/work/lead/tone-CORNER`, on the scaled ring before it was committed). The ring before the scaling gave 3.17, 3.74 and 2.82 dB (tone bench, commit ad9fd9b). The scaling moved the loads, which now weigh a quarter as much on the ring's nodes, and the linearised ring's Gm·R at the zero crossing reads 3.9 to 5.6, so the ring still limits hard.

The product ring limits hard, with a small-signal Gm·R of 3.8 to 5.7 at the zero crossing against the linear ring's 2. A limiting ring keeps the part of an injected tone that moves its phase and rejects the part that moves its amplitude, so the tone appears as two sidebands of nearly equal size, each about half the linear ring's response. Their root-sum-square lies within 0.6 dB of the shaping at every corner, so the ring's phase response itself follows the linearised model.

Each attempt has its own record: [Tone shaping, first attempt](attempts/ring_shaping_1.md), [Tone shaping, second attempt](attempts/ring_shaping_2.md) and [Tone shaping, third attempt](attempts/ring_shaping_3.md). Their runs are in the ring notes, under "The tone sideband is below the linear ring's shaping" and "Third attempt at the tone shaping". The first two changed how the bench takes R and C. The third made the stages more linear on a scratch copy, with degeneration or a smaller signal pair. Near Gm·R of 2 the direct sideband did come within 1.2 dB of the shaping, but the amplitude then settled at 40 mV, and Kvco fell to a third of the plan's value. A ring of about 200 mV that still follows the linear shaping would need a stage whose linear range is several hundred millivolts, which a 0.7 V stage cannot give. The row is therefore out of reach for a ring that also meets the range, swing and Kvco rows.

## Random jitter (jitter), now met

The row asked for at most 5 ps rms from 10 kHz to 100 MHz, and three attempts on the bias left the estimate at 5.8 to 6.9 ps, carried by the ring's own node noise. The remedy named here, more signal current in the ring, was then built: the ring was scaled by four in impedance with its references and the bias core at four times their current, and the loop was widened by 1.5 with the filter alone. The model bench gives 2.30, 2.84 and 2.58 ps at tt, ss and ff (model notes, Bandwidth), which also meets the 4 ps stretch row, at 5.60 mW at tt (loop bench, run build/work/lead/loop-tt-bw).

# Rows out of reach

Two rows of the specification stay unmet after three recorded attempts each. They stay in `signoff/pending` and are printed as unmet in every sign-off run. This note gives the analysis behind each, so that the rows can be marked out of reach in the locked limits. The attempts themselves are recorded in the notes named below.

## Tone shaping (ring_shaping)

The row asks that the tone bench's direct sideband lie within 2 dB of the linear ring's shaping R²/27·(ω0/Δω)². The best figures are those of the product ring, 3.17, 3.74 and 2.82 dB at tt, ss and ff, from the schematic (tone bench, commit ad9fd9b).

The product ring limits hard, with a small-signal Gm·R of 3.8 to 5.7 at the zero crossing against the linear ring's 2. A limiting ring keeps the part of an injected tone that moves its phase and rejects the part that moves its amplitude, so the tone appears as two sidebands of nearly equal size, each about half the linear ring's response. Their root-sum-square lies within 0.6 dB of the shaping at every corner, so the ring's phase response itself follows the linearised model.

Each attempt has its own record: [Tone shaping, first attempt](attempts/ring_shaping_1.md), [Tone shaping, second attempt](attempts/ring_shaping_2.md) and [Tone shaping, third attempt](attempts/ring_shaping_3.md). Their runs are in the ring notes, under "The tone sideband is below the linear ring's shaping" and "Third attempt at the tone shaping". The first two changed how the bench takes R and C. The third made the stages more linear on a scratch copy, with degeneration or a smaller signal pair. Near Gm·R of 2 the direct sideband did come within 1.2 dB of the shaping, but the amplitude then settled at 40 mV, and Kvco fell to a third of the plan's value. A ring of about 200 mV that still follows the linear shaping would need a stage whose linear range is several hundred millivolts, which a 0.7 V stage cannot give. The row is therefore out of reach for a ring that also meets the range, swing and Kvco rows.

## Random jitter (jitter)

The row asks for at most 5 ps rms from 10 kHz to 100 MHz at the worst corner. The best figures are the model's estimates, 5.82, 6.79 and 6.92 ps at tt, ss and ff, with parameters from the schematic (model bench, commit ad9fd9b). They are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis.

The three attempts are in the model notes, under "Jitter misses the specification's limit". They lowered the bias share from 6.2 to 3.1 ps at tt by running the bias core, the steering path and the tail references at four times their current. The ring's own node noise now carries the estimate, 4.9 ps at tt and 5.8 to 5.9 ps at ss and ff, above the limit by itself. It comes from the signal pair (62%) and the load resistors (29%) at 4 GHz.

Meeting the row needs a larger swing for the same node noise, which means about 1.5 times the signal tail current. That moves the ring's frequency by about 14%, its common mode and its tail headroom, and with them every band, the preset and the loop. A wider loop was tried only on the circuits before the attempts, where a loop gain 1.9 times larger (22.0 MHz) took the estimate at tt from 7.9 to 6.2 ps, close to the bandwidth limit of 24 MHz. It was not tried on the present circuits. A ring with about 1.5 times the signal current is a remedy that the power limit allows (2.7 of 12.5 mW are drawn), so the jitter row is not out of reach. It stays unmet in `signoff/pending` until that ring is built. With the bias of commit 518e107 the model bench gave 5.75, 6.89 and 6.08 ps.

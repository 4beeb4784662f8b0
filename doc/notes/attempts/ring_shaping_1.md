# Tone shaping, first attempt

The `ring_shaping` row allows at most 2 dB between the tone bench's direct sideband and the linear ring's shaping R²/27·(ω0/Δω)², equation (14) of Razavi's study. This attempt was the first version of the tone bench (benches/tone.py).

## What was tried

The bench injects a 0.5 µA sine at 5% above the carrier into p1 of the free-running ring with its loads. It reads the differential sideband at the tone's frequency with a Blackman-Harris window over six periods of the offset. In this first version R was the small-signal resistance of one node at the zero crossing, from an AC run of one stage held there, and C was set to sqrt(3)/(ω0·R).

## Results

The figures come from the schematic in ngspice, with the first-cut bias input of the ring.

| Corner | Run | Direct sideband below equation (14) |
|---|---|---|
| tt | tone-tt-1 | 5.28 dB |
| ss | tone-ss-1 | 5.30 dB |
| ff | tone-ff-1 | 5.55 dB |

Two checks of the measurement follow these runs in the ring notes, without run names. With a 0.25 µA tone the sideband halved exactly (817 against 1635 µV at tt), so the ring responds linearly to the tone. With the tone at 10% above the carrier the mirror sideband fell as 1/Δω to within 0.1 dB and the direct one to within 0.9 dB.

## Why it missed

The held stage's small-signal Gm·R at the zero crossing was 4.85, 3.88 and 5.55 at tt, ss and ff, far from the 2 of the linear ring, so each stage limits strongly. The R taken there (1571 Ω at tt) does not put the linear ring at the carrier with the ring's real node capacitance, so the C that the bench derived from it was not the ring's own. The second attempt measures C from the ring instead.

## Status

The row is unmet. Its best figures are 3.17, 3.74 and 2.82 dB at tt, ss and ff, from the product ring. You can find the runs in Ring oscillator design notes, section [The tone sideband is below the linear ring's shaping](../ring.md#the-tone-sideband-is-below-the-linear-rings-shaping), and the analysis that puts the row out of reach in Rows out of reach, section [Tone shaping (ring_shaping)](../out_of_reach.md#tone-shaping-ring_shaping).

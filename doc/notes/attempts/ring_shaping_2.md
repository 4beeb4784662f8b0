# Tone shaping, second attempt

The `ring_shaping` row allows at most 2 dB between the tone bench's direct sideband and the linear ring's shaping R²/27·(ω0/Δω)², equation (14) of Razavi's study. This attempt changed how the tone bench takes the linear ring's R and C. The tone, the ring and the sideband measurement are those of the first attempt.

## What was tried

The bench measures the node capacitance from the ring itself. Two runs of the ring with its loads at the chosen band and vctrl = 0.35 V are made, the second with 2 fF more on each of the six phase nets. With f0 and f1 the two frequencies, C = 2 fF·f1/(f0 - f1), and R = sqrt(3)/(ω0·C) puts the linear ring at the measured carrier. Equation (14) then reduces to 1/(3·C·Δω)², whatever R is. The R and Gm·R of the held stage at the zero crossing are still printed for comparison.

## Results

Runs tone-tt-2, tone-ss-2 and tone-ff-2 gave 3.15, 3.74 and 2.79 dB. Runs tone-tt-3, tone-ss-3 and tone-ff-3, made with the stock ngspice build (`FARM_NGSPICE=0`), repeated them, and their figures are below. All come from the schematic in ngspice, with the first-cut bias input of the ring.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, carrier (GHz) | 12, 3.956 | 4, 4.140 | 25, 3.941 |
| C (fF), R (Ω) | 56.7, 1229 | 45.1, 1476 | 73.6, 950 |
| R (Ω), Gm·R at the zero crossing | 1571, 4.85 | 1768, 3.88 | 1305, 5.55 |
| Direct, mirror sideband (µV) | 1634, 1780 | 1829, 2015 | 1321, 1432 |
| Equation (14) (µV) | 2349 | 2813 | 1822 |
| Shaping error (dB) | 3.15 | 3.74 | 2.79 |

This bench is the one in use. On the product ring of commit ad9fd9b, after the ring's bias input went to four times the current, it gives 3.17, 3.74 and 2.82 dB.

## Why it missed

With R and C matched to the real carrier the error fell by 1.6 to 2.8 dB but stayed over the limit at every corner. The stages still limit hard, and the tone comes out as two sidebands of nearly equal level (the mirror 0.7 to 0.8 dB above the direct one). Their root-sum-square lies within 0.6 dB of equation (14) at every corner, so the miss is in the direct sideband alone. The third attempt makes the stages more linear.

## Status

The row is unmet. Its best figures are 3.17, 3.74 and 2.82 dB at tt, ss and ff, from the product ring. You can find the runs in Ring oscillator design notes, section [The tone sideband is below the linear ring's shaping](../ring.md#the-tone-sideband-is-below-the-linear-rings-shaping), and the analysis that puts the row out of reach in Rows out of reach, section [Tone shaping (ring_shaping)](../out_of_reach.md#tone-shaping-ring_shaping).

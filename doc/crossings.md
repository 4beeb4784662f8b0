# Blocks at the crossings

Each block's own bench was run once, outside CI, at the crossings that the specification's ranges allow, with the doubled wire load of 0.3 fF a local net. All figures come from the schematic, by `signoff sim signoff/crissa.toml BENCH --corner C --at ... --out build/work/crossings/BENCH-NAME` on commit 4dbd326 with ngspice's stock build. The column tt is the same command at the typical corner.

| Name | Corner | Conditions |
|---|---|---|
| cold | ss | -40 °C, 0.665 V |
| hot | ff | 125 °C, 0.665 V |
| sslow | ss | passives at 0.8 |
| ffhigh | ff | passives at 1.2 |

signoff accepts `--at rscale` or `--at cscale` only where the bench's own deck uses the parameter, so the passive crossings of bias_tb, loopfilter_tb and outbuf_tb were refused and have not run, and refbuf_tb ran them with the capacitors alone (cscale 0.8 and 1.2).

## Bias

| Figure | tt | cold | hot |
|---|---|---|---|
| ib_ring_ua | 74.4 | failed | 102.8 |
| ib_sspd_ua | 20.1 | failed | 31.2 |
| idd_ua | 221.3 | failed | 327.7 |
| startup_ns | 91.3 | failed | 93.9 |

At the cold crossing the transient stopped with a time step too small at 55.9 ns on the supply ramp node, during start-up. The cause has not been found, so the bias's start-up at ss, -40 °C and 0.665 V is open.

## Reference buffer

| Figure | tt | cold | hot | sslow (cscale 0.8) | ffhigh (cscale 1.2) |
|---|---|---|---|---|---|
| delay_ps | 16.0 | 24.4 | 13.7 | 23.6 | 9.6 |
| rise_ps | 8.4 | 11.4 | 7.0 | 10.7 | 6.7 |
| fall_ps | 9.5 | 12.8 | 7.9 | 11.6 | 8.0 |
| duty_pct | 50.1 | 50.1 | 50.1 | 50.1 | 50.1 |
| supply_ma | 0.022 | 0.018 | 0.028 | 0.018 | 0.029 |

The buffer gives clean edges at every crossing that ran.

## Ring

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| freq_ghz | 3.92 | 2.84 | 5.76 | 5.60 | 2.86 |
| swing_mv | 204.7 | 166.4 | 214.5 | 148.9 | 182.0 |
| tail_vds_min_mv | 251.8 | 243.0 | 208.7 | 218.4 | 327.7 |
| pair_vds_min_mv | 125.6 | 156.3 | 116.2 | 180.8 | 111.6 |
| idd_ma | 1.27 | 0.85 | 1.83 | 1.54 | 0.90 |

The ring oscillates at every crossing, in the band and at the vctrl of the bench. Whether 4.0 GHz stays inside the vctrl window of two bands at each crossing was not run here; the row band_drift covers only the corners and the supply's 5%.

## Loop filter

| Figure | tt | cold | hot |
|---|---|---|---|
| preset_error_mv | 1.93 | 1.56 | 2.47 |
| settle_300ns_mv | 3.16 | 12.27 | 0.30 |
| release_step_mv | -0.001 | -0.004 | 0.027 |
| off_current_ua | 0.0006 | 0.00003 | 0.025 |

The preset settles 12 mV short of its value 300 ns after release at the cold crossing, against 3 mV at tt.

## Output buffer

| Figure | tt | cold | hot |
|---|---|---|---|
| swing_mv | 618.9 | 518.4 | 560.6 |
| delay_ps | 11.3 | 13.0 | 8.7 |
| supply_ma | 1.87 | 1.24 | 2.58 |
| out_cm_v | 0.543 | 0.540 | 0.494 |

The swing stays above the 300 mV of the output_swing row at both crossings that ran.

## Detector

The detector bench ran at the crossings earlier, and its figures are in the detector's note. It has not been run again on this commit.

## Not run

The divider, the helper PFD and its pump have no block bench of their own and were not run at the crossings. The passive crossings of the bias, the loop filter and the output buffer were refused, as said above.

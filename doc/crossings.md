# Blocks at the crossings

The three corners pair slow devices with heat, low supply and high passives, and fast devices with cold, high supply and low passives. The crossings take each device corner to the other end of the ranges that the specification allows, and each block's shortest bench was run there once, outside CI. Every run carries the doubled wire load of 0.3 fF a local net, as the corners do.

| Name | Devices | Temperature | Supply | rscale, cscale |
|---|---|---|---|---|
| tt | tt | 25 °C | 0.70 V | 1.0 |
| cold | ss | -40 °C | 0.665 V | 1.2 |
| hot | ff | 125 °C | 0.665 V | 0.8 |
| sslow | ss | 125 °C | 0.665 V | 0.8 |
| ffhigh | ff | -40 °C | 0.735 V | 1.2 |

Every block works at every crossing, and no row that a block bench or the model bench holds is missed there, except the jitter estimate, which misses its row at the corners too. The model bench itself stopped at ffhigh, as described under Open items.

## How the figures were made

All figures come from the schematic, on the work tree of 2026-12-22 (commit 8f8314e plus uncommitted changes, of which those to benches/bias_tb.sp and crissa/spice.py bear on these benches), with the machine's faster ngspice build. The cells and the benches other than bias_tb are as they were at commit 4dbd326. For bias_tb at the cold crossing the stock build (`FARM_NGSPICE=0`) gave the same figures in 4.9 s of wall time. Each run's folder is build/work/crossings/BENCH-NAME.

You can repeat a crossing with `signoff sim signoff/crissa.toml BENCH --corner C --at ... --out build/work/crossings/BENCH-NAME` and these arguments:

| Name | Arguments |
|---|---|
| tt | `--corner tt` |
| cold | `--corner ss --at temp=-40 --at vdd=0.665` |
| hot | `--corner ff --at temp=125 --at vdd=0.665` |
| sslow | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| ffhigh | `--corner ff --at rscale=1.2 --at cscale=1.2` |

Several `--at` options combine into one condition. signoff accepts `--at rscale` or `--at cscale` only where the bench's own deck names the parameter, and it does not look into the cells, whose resistors and capacitors carry both. The decks of bias_tb and loopfilter_tb have no resistor or capacitor of their own, outbuf_tb has only the specification's fixed 20 fF output loads and its fixed 600 Ω sources, and refbuf_tb names cscale on its clock load alone. signoff refused these passive crossings. They were run in raw ngspice instead, on a copy of the deck that signoff wrote for the corner's own run (ss or ff), with only the lines `.param rscale` and `.param cscale` changed. A copy with the corner's own values gave signoff's figures for bias_tb at ss. The refbuf_tb figures at sslow and ffhigh in the earlier version of this table had the capacitors alone at 0.8 and 1.2 and are replaced here.

The detector bench ran on analog/sspd.sp of commit 8f8314e, with no change in the work tree (`git diff --stat analog/sspd.sp` was empty before and after the runs, 18:43 to 18:58 UTC). A plain `--corner tt` also runs the two sampler slope rows' own conditions at tt, so the tt column comes from `--corner tt --at temp=25 --at vdd=0.7 --at rscale=1.0 --at cscale=1.0 -j 1`.

The divider, the helper PFD and the dead-zone pump have no block bench of their own. The model bench measures them (the divider's count from 2 to 10 GHz and the helper's charge against the divided clock's offset), so it was run at each crossing. The benches osc, tone, pdcp and loop were not run at the crossings.

## Bias

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| ib_ring_ua | 74.4 | 49.5 | 102.8 | 77.2 | 44.5 |
| ib_sspd_ua | 20.1 | 13.0 | 31.2 | 29.0 | 11.3 |
| idd_ua | 221.3 | 145.8 | 327.7 | 287.6 | 135.0 |
| ib_pd_na | 1.21 | 0.0129 | 83.4 | 54.7 | 0.0205 |
| startup_ns | 91.3 | 90.6 | 93.9 | 95.2 | 83.8 |

The 20 µA outputs give 11.3 µA at ffhigh and 31.2 µA at hot, because the beta multiplier holds gm·R rather than the current (Bias notes, section Output current does not follow 1/R over the corners). The first run at the cold crossing stopped with a time step too small during start-up. The circuit starts there, and the stall came from the bench's 0.2 ns steps across the core's start-up edge, so the bench now holds its step to 50 ps (Bias notes, section Start-up stalled in the testbench at ss and -40 °C). The figures at tt, ss and ff did not change.

## Reference buffer

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| delay_ps | 16.0 | 24.4 | 13.7 | 21.9 | 11.7 |
| rise_ps | 8.4 | 11.4 | 7.0 | 10.8 | 6.7 |
| fall_ps | 9.5 | 12.8 | 7.9 | 11.6 | 7.9 |
| duty_pct | 50.1 | 50.1 | 50.1 | 50.1 | 50.2 |
| supply_ma | 0.022 | 0.018 | 0.028 | 0.024 | 0.021 |

The buffer gives clean edges at every crossing.

## Ring

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| freq_ghz | 3.92 | 2.84 | 5.76 | 5.60 | 2.86 |
| swing_mv | 204.7 | 166.4 | 214.5 | 148.9 | 182.0 |
| tail_vds_min_mv | 251.8 | 243.0 | 208.7 | 218.3 | 327.7 |
| pair_vds_min_mv | 125.6 | 156.3 | 116.2 | 180.8 | 111.6 |
| idd_ma | 1.27 | 0.85 | 1.83 | 1.54 | 0.90 |

The ring bench holds one band and one vctrl, so its frequency moves with the crossing. The band table of the model bench (below) shows that 4.0 GHz stays inside the bands at every crossing.

## Loop filter

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| preset_error_mv | 1.93 | 1.56 | 2.47 | -0.57 | 2.43 |
| settle_300ns_mv | 3.16 | 12.27 | 0.30 | 0.73 | 10.21 |
| release_step_mv | -0.001 | -0.004 | 0.027 | 0.025 | -0.009 |
| drift_100ns_mv | 0.0001 | 0.0002 | 0.0411 | 0.0324 | 0.0003 |
| off_current_ua | 0.00056 | 0.00003 | 0.02522 | 0.01206 | 0.00009 |

With slow devices at -40 °C, or with the passives at 1.2, the preset is still 10 to 12 mV short of its level 300 ns after it starts from empty capacitors, against 3 mV at tt.

## Output buffer

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| swing_mv | 618.9 | 518.4 | 560.6 | 428.5 | 489.3 |
| swing_fast_mv | 618.4 | 518.2 | 559.6 | 427.6 | 489.2 |
| delay_ps | 11.3 | 13.0 | 8.7 | 7.9 | 13.6 |
| supply_ma | 1.87 | 1.24 | 2.58 | 2.15 | 1.16 |
| out_cm_v | 0.543 | 0.540 | 0.494 | 0.524 | 0.618 |

The swing stays above the 300 mV of the output_swing row at every crossing.

## Detector

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| slope_mv_per_ps | 14.97 | 14.88 | 12.08 | 10.15 | 15.94 |
| buffer_delay_ps | 3.58 | 4.37 | 2.66 | 2.70 | 4.74 |
| zero_charge_ps | -6.36 | -8.14 | -4.34 | -5.96 | -8.00 |
| kpd_ua_per_rad | 0.690 | 0.521 | 0.717 | 0.545 | 0.329 |
| kpd_sine_ua_per_rad | 0.681 | 0.461 | 0.702 | 0.483 | 0.319 |
| pump_gm_us | 2.44 | 1.90 | 3.09 | 2.79 | 1.11 |
| linearity_error_pct | 15.0 | 21.7 | 7.0 | 7.2 | 15.5 |
| window_low_mv | -90.6 | -87.6 | -72.6 | -87.8 | -132.2 |
| window_high_mv | 119.4 | 87.6 | 116.0 | 104.1 | 132.2 |
| window_ps | 7.0 | 5.9 | 7.8 | 9.5 | 8.3 |
| supply_ma | 0.394 | 0.266 | 0.559 | 0.464 | 0.258 |
| bench_cpu_minutes | 1.71 | 1.81 | 1.71 | 1.77 | 3.34 |

The slope holds the 8 mV/ps of the rows sampler_slope_crossings and sampler_slope_fast_hot at every crossing. The sslow run also gave the first row's case at -40 °C (ss, passives 0.8), with 13.37 mV/ps. At ffhigh the pump's Gm, which follows 1/R of its degeneration, falls to 1.11 µS, and Kpd to 0.48 of typical.

## Divider, helper and loop (model bench)

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| count_ok_7ghz | 1 | 1 | 1 | 1 | 1 |
| divider_f_max_ghz | 10 | 10 | 10 | 7 | 10 |
| dead_zone_up_ps | 125 | 138.0 | 118.5 | 125 | 134.4 |
| dead_zone_dn_ps | 125 | 141.0 | 125 | 125 | 132.8 |
| polarity | 1 | 1 | 1 | 1 | 1 |
| active_ok | 1 | 1 | 1 | 1 | 1 |
| helper_current_ua | 35.6 | 23.4 | 48.0 | 35.4 | 22.3 |
| Lowest band at vctrl 0.2 V (GHz) | 2.05 | 1.47 | 3.16 | 3.00 | 1.48 |
| Highest band at vctrl 0.5 V (GHz) | 7.34 | 5.64 | 10.02 | 9.73 | 5.71 |
| preset_band | 12 | 5 | 24 | 23 | 5 |
| preset_vctrl_v | 0.373 | 0.320 | 0.338 | 0.351 | 0.319 |
| kvco_ghz_per_v | 1.82 | 1.79 | 2.11 | 2.37 | 1.88 |
| kpd_ua_per_rad | 0.688 | 0.529 | 0.719 | 0.545 | 0.326 |
| bw_mhz | 12.1 | 10.8 | 12.0 | 10.3 | 7.2 |
| pm_deg | 67.2 | 66.4 | 66.9 | 66.6 | 69.4 |
| lock_us | 1.92 | 2.13 | 1.72 | 1.87 | 2.22 |
| rj_ps (estimate) | 5.82 | 7.16 | 5.25 | 6.76 | 9.18 |
| bench_cpu_minutes | 6.29 | 6.83 | 6.15 | 6.08 | 13.78 |

The tt, cold, hot and sslow columns come from `signoff sim signoff/crissa.toml model` with the arguments above (runs build/work/crossings/model-NAME). The ffhigh column comes from a scratch copy of the bench, run outside signoff and the repository with the header and netlist that signoff wrote for that crossing, as described under Open items (run build/work/crossings/model_scratch/ffhigh2). The band limits are read from the band table of each run, and the lowest and highest bands cover 4.0 GHz with room at every crossing.

The divider counts exactly to 7 GHz at every crossing, which is the figure of the row divider_count. At sslow it fails at 10 GHz with the input at a 0.6 V common mode, so its limit reads 7 GHz, the next frequency that the bench tries below 10 GHz. At sslow and hot the band search starts at band 16, near 5 GHz, and only moves to slower bands. At cold and ffhigh the fastest band it can count is band 0, at 5.3 and 5.4 GHz with vctrl at 0.35 V, so no crossing asks the divider for much more than 5 GHz. The helper's dead zone stays inside 70 to 150 ps, with the least margin at the cold crossing (138.0 and 141.0 ps). A figure of 125 ps is the lower bound that the bench reports when the 125 ps offset pumps no charge, and the dead zone then lies between 125 and 150 ps. The loop keeps its bandwidth, phase margin and cold start inside their rows, with the least bandwidth at ffhigh (7.2 MHz against 6 MHz), where Kpd falls to 0.47 of typical. The random jitter is an estimate from simulated sensitivities and device noise, and it misses its row at every crossing as it does at the corners.

## Open items

The model bench stops at ffhigh. In its band table, which runs the 32 bands in one ngspice process, bands 25, 29 and 31 stopped with a time step too small (trouble on n1, ib_sspd and xbias.na), at 6 ps steps. Run alone, band 25 went through, and band 29 stopped again on xbias.na at 2.69 ns, also with gear integration (at 6.70 ns). With 3 ps steps band 29 ran to its end, the ring oscillated normally, and the bias nodes moved by less than 0.1 mV. The stall is therefore numerical, and the bench has no second try for its ring runs, as it has for the helper and divider runs. The ffhigh column above comes from a copy of the bench with one change, which runs a stalled batch again one band a process and a stalled band again with half the step. Only band 29 needed the half step. Until the model bench itself retries its ring runs, the loop figures at ffhigh rest on this scratch run.

The helper and divider figures at ffhigh were also taken, before that run, by a scratch script that calls the bench's own helper and divider measurements with the same header and netlist (run build/work/crossings/helper_divider-ffhigh). It gave the figures of the table. The same script at the cold crossing gave the model bench's figures exactly.

The passive crossings of bias_tb, loopfilter_tb, outbuf_tb and refbuf_tb cannot run through signoff, as explained above, so they stand outside CI as raw ngspice runs.

# Blocks at the crossings

The three corners pair slow devices with heat, low supply and high passives, and fast devices with cold, high supply and low passives. The crossings take each device corner to the other end of the ranges that the specification allows, and each block's shortest bench was run there once, outside CI. Every run carries the doubled wire load of 0.3 fF a local net, as the corners do.

| Name | Devices | Temperature | Supply | rscale, cscale |
|---|---|---|---|---|
| tt | tt | 25 °C | 0.70 V | 1.0 |
| cold | ss | -40 °C | 0.665 V | 1.2 |
| hot | ff | 125 °C | 0.665 V | 0.8 |
| sslow | ss | 125 °C | 0.665 V | 0.8 |
| ffhigh | ff | -40 °C | 0.735 V | 1.2 |

Every block works at every crossing, and no row that a block bench or the model bench holds is missed there, except the jitter estimate, which misses its row at the corners too. The model bench first stopped at ffhigh on a numerical stall, which it now retries, as described under Open items.

## How the figures were made

The block benches' figures (bias to output buffer) come from the schematic, on the work tree of 2026-12-22 (commit 8f8314e plus uncommitted changes, of which those to benches/bias_tb.sp and crissa/spice.py bear on these benches), with the machine's one ngspice build, which is the stock build that CI runs. The detector and model bench sections name their own runs, on the circuits of commit 863b0de. The cells and the benches other than bias_tb are as they were at commit 4dbd326, except where a section names its own later runs. For bias_tb at the cold crossing the stock build (`FARM_NGSPICE=0`) gave the same figures in 4.9 s of wall time. Each run's folder is build/work/crossings/BENCH-NAME.

You can repeat a crossing with `signoff sim signoff/crissa.toml BENCH --corner C --at ... --out build/work/crossings/BENCH-NAME` and these arguments:

| Name | Arguments |
|---|---|
| tt | `--corner tt` |
| cold | `--corner ss --at temp=-40 --at vdd=0.665` |
| hot | `--corner ff --at temp=125 --at vdd=0.665` |
| sslow | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| ffhigh | `--corner ff --at rscale=1.2 --at cscale=1.2` |

Several `--at` options combine into one condition. signoff accepts `--at rscale` or `--at cscale` only where the bench's own deck names the parameter, and it does not look into the cells, whose resistors and capacitors carry both. The decks of bias_tb and loopfilter_tb have no resistor or capacitor of their own, and outbuf_tb names rscale on its ring-like sources but has only the specification's fixed 20 fF output loads. signoff refused these passive crossings. They were run in raw ngspice instead, on a copy of the deck that signoff wrote for the corner's own run (ss or ff), with only the lines `.param rscale` and `.param cscale` changed. A copy with the corner's own values gave signoff's figures for bias_tb at ss. refbuf_tb names both parameters on its load, so its passive crossings run through signoff.

The detector bench ran on analog/sspd.sp of commit 8f8314e, with no change in the work tree (`git diff --stat analog/sspd.sp` was empty before and after the runs, 18:43 to 18:58 UTC). A plain `--corner tt` also runs the two sampler slope rows' own conditions at tt, so the tt column comes from `--corner tt --at temp=25 --at vdd=0.7 --at rscale=1.0 --at cscale=1.0 -j 1`.

The divider, the helper PFD and the dead-zone pump have no block bench of their own. The model bench measures them (the divider's count from 2 to 10 GHz and the helper's charge against the divided clock's offset), so it was run at each crossing. The benches osc, tone, pdcp and loop were not run at the crossings.

## Bias

The bias was redesigned with repeated, degenerated instances after the runs of the other blocks (commit 518e107). Its figures below come from that design, by `signoff sim signoff/crissa.toml bias_tb --corner CORNER --at ...` for tt, cold and hot (runs build/work/bias/tb-tt, build/work/crossings/bias-cold and bias-hot), and for sslow and ffhigh by raw ngspice runs of signoff's own decks at ss and ff with only the temperature, supply and passive lines changed (runs build/work/crossings/bias-sslow and bias-ffhigh).

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| ib_ring_ua | 75.6 | 53.2 | 99.7 | 72.4 | 53.9 |
| ib_sspd_ua | 19.8 | 13.7 | 31.1 | 29.6 | 13.6 |
| idd_ua | 221.4 | 154.3 | 326.4 | 292.2 | 160.8 |
| ib_pd_na | 0.0023 | 0.0010 | 0.0042 | 0.0038 | 0.0017 |
| startup_ns | 88.5 | 87.2 | 93.5 | 94.8 | 70.6 |

The first design gave these figures on the work tree of 2026-12-22.

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| ib_ring_ua | 74.4 | 49.5 | 102.8 | 77.2 | 44.5 |
| ib_sspd_ua | 20.1 | 13.0 | 31.2 | 29.0 | 11.3 |
| idd_ua | 221.3 | 145.8 | 327.7 | 287.6 | 135.0 |
| ib_pd_na | 1.21 | 0.0129 | 83.4 | 54.7 | 0.0205 |
| startup_ns | 91.3 | 90.6 | 93.9 | 95.2 | 83.8 |

The bench loads ib_ring with a 4-fin diode, which is too small for 80 µA, so ib_ring_ua reads below the ring's own current.

With the first design the 20 µA outputs gave 11.3 µA at ffhigh and 31.2 µA at hot, because the beta multiplier holds gm·R rather than the current (Bias notes, section Output current does not follow 1/R over the corners). The first run at the cold crossing stopped with a time step too small during start-up. The circuit starts there, and the stall came from the bench's 0.2 ns steps across the core's start-up edge, so the bench now holds its step to 50 ps (Bias notes, section Start-up stalled in the testbench at ss and -40 °C). The figures at tt, ss and ff did not change.

## Reference buffer

The testbench now loads the buffer with the detector's own front end (Reference buffer notes, section Testbench), and the buffer was run again at every crossing through signoff (runs build/work/repairs/refbuf-after-NAME).

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| delay_ps | 10.6 | 16.7 | 9.6 | 15.3 | 7.3 |
| rise_ps | 2.2 | 2.3 | 2.5 | 3.4 | 1.6 |
| fall_ps | 2.9 | 3.0 | 3.3 | 4.5 | 2.1 |
| duty_pct | 50.1 | 50.1 | 50.1 | 50.0 | 50.1 |
| supply_ma | 0.021 | 0.016 | 0.027 | 0.023 | 0.019 |

The buffer gives clean edges at every crossing. With the earlier, heavier load the delay was 16.0, 24.4, 13.7, 21.9 and 11.7 ps in the same order, and the rise time 8.4, 11.4, 7.0, 10.8 and 6.7 ps.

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

The testbench's 600 Ω ring-like sources now scale with rscale, and the buffer was run again at every crossing on the bias of commit 518e107 (runs build/work/repairs/outbuf-after-NAME, and for sslow and ffhigh the raw ngspice runs outbuf-after-sslow-raw and outbuf-after-ffhigh-raw).

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| swing_mv | 619.0 | 545.4 | 564.0 | 428.6 | 573.1 |
| swing_fast_mv | 618.5 | 545.2 | 563.1 | 427.8 | 572.9 |
| delay_ps | 11.3 | 13.0 | 8.7 | 7.9 | 13.8 |
| supply_ma | 1.87 | 1.31 | 2.60 | 2.14 | 1.38 |
| out_cm_v | 0.543 | 0.533 | 0.493 | 0.524 | 0.596 |

The swing stays above the 300 mV of the output_swing row at every crossing. The earlier runs gave 518.4 mV at cold and 489.3 mV at ffhigh, because they had the first bias design (section Bias above), whose 20 µA outputs were lowest there. At ss and ff the scaled sources alone moved the swing by under 1 mV (Output buffer notes, section Results).

## Detector

The detector's pump was resized against mismatch after the first crossing runs (the detector's notes, section on the offset under mismatch), so the detector was run again on the resized circuit of commit 863b0de. The cold and ffhigh columns come from `signoff sim signoff/crissa.toml sspd_tb` with the arguments above (runs build/work/lead/sspd-cold and build/work/lead/sspd-ffhigh). The hot and sslow columns are the sign-off run's own runs of the rows sampler_slope_fast_hot and sampler_slope_crossings, which are those crossings, from the run with `--release` on the work tree of 2026-12-22. The tt column is a run of benches/sspd_tb.py at tt on the same netlist, outside signoff. All runs used the stock ngspice build.

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| slope_mv_per_ps | 14.94 | 14.85 | 12.07 | 10.14 | 15.93 |
| buffer_delay_ps | | 4.37 | 2.67 | 2.71 | 4.75 |
| zero_charge_ps | -7.50 | -7.98 | -6.34 | -7.33 | -10.98 |
| kpd_ua_per_rad | 0.693 | 0.569 | 0.671 | 0.548 | 0.341 |
| linearity_error_pct | 18.8 | 24.2 | 11.9 | 12.5 | 5.0 |
| supply_ma | 0.396 | 0.268 | 0.561 | 0.466 | 0.260 |

The slope holds the 8 mV/ps of the rows sampler_slope_crossings and sampler_slope_fast_hot at every crossing, with the least at sslow. At ffhigh the pump's Gm, which follows 1/R of its degeneration, is lowest, and Kpd falls to about half of typical. The loop's figures at that crossing are in the next section. The figures of the detector before the resizing, on commit 8f8314e, were 14.97, 14.88, 12.08, 10.15 and 15.94 mV/ps in the same order, with Kpd 0.690, 0.521, 0.717, 0.545 and 0.329 µA/rad.

## Divider, helper and loop (model bench)

The model bench was run again at every crossing on the circuits of commit 863b0de, after the detector's pump was resized and the dead-zone pump's delay resistor went from 36 to 28 kΩ (the dead-zone pump's notes). The crossing columns come from `signoff sim signoff/crissa.toml model` with the arguments above (runs build/work/lead/model-NAME, ffhigh in build/work/lead/model-ffhigh2), and the tt column from the sign-off run with `--release` on the work tree of 2026-12-22. All are from the schematic with the stock ngspice build, except rj_ps, which is the model's estimate.

| Figure | tt | cold | hot | sslow | ffhigh |
|---|---|---|---|---|---|
| count_ok_7ghz | 1 | 1 | 1 | 1 | 1 |
| divider_f_max_ghz | 10 | 10 | 10 | 7 | 10 |
| dead_zone_up_ps | 110 | 122.4 | 104.1 | 112.2 | 112.2 |
| dead_zone_dn_ps | 110 | 130 | 110 | 116.0 | 110.7 |
| polarity | 1 | 1 | 1 | 1 | 1 |
| active_ok | 1 | 1 | 1 | 1 | 1 |
| helper_current_ua | 35.6 | 23.4 | 48.0 | 35.4 | 22.3 |
| preset_band | 12 | 5 | 24 | 23 | 5 |
| preset_vctrl_v | 0.373 | 0.320 | 0.338 | 0.351 | 0.318 |
| kvco_ghz_per_v | 1.82 | 1.79 | 2.11 | 2.38 | 1.90 |
| kpd_ua_per_rad | 0.695 | 0.571 | 0.667 | 0.548 | 0.362 |
| bw_mhz | 12.2 | 11.6 | 11.1 | 10.4 | 8.0 |
| pm_deg | 67.2 | 65.5 | 66.9 | 66.6 | 69.0 |
| lock_us | 1.92 | 2.14 | 1.78 | 1.85 | 2.38 |
| rj_ps (estimate) | 5.80 | 6.95 | 5.43 | 6.74 | 8.76 |

The divider counts exactly to 7 GHz at every crossing, which is the figure of the row divider_count. At sslow it fails at 10 GHz with the input at a 0.6 V common mode, so its limit reads 7 GHz, the next frequency that the bench tries below 10 GHz. At sslow and hot the band search starts at band 16, near 5 GHz, and only moves to slower bands. At cold and ffhigh the fastest band it can count is band 0, near 5.4 GHz with vctrl at 0.35 V, so no crossing asks the divider for much more than 5 GHz. The helper's dead zone stays inside 70 to 150 ps with at least 20 ps of room, the least at the cold crossing (130 ps). A figure that equals an offset of the sweep (110 or 130 ps) is the quiet end of a 20 ps bracket, and every bracket lies inside the window. The loop keeps its bandwidth, phase margin and cold start inside their rows, with the least bandwidth at ffhigh (8.0 MHz against 6 MHz), where Kpd falls to about half of typical. The random jitter is an estimate from simulated sensitivities and device noise, and it misses its row at every crossing as it does at the corners.

## Open items

At ffhigh the model bench's band table, which runs the 32 bands in one ngspice process, stopped with a time step too small on band 29 at 6 ps steps. The ring oscillated normally with 3 ps steps, so the stall is numerical. The bench now runs a stalled batch again one band a process at half the step, as it already did for its helper and divider runs, and the ffhigh column above comes from the bench itself with that retry.

The passive crossings of bias_tb, loopfilter_tb and outbuf_tb cannot run through signoff, as explained above, so they stand outside CI as raw ngspice runs. This is listed in `signoff/pending` as a limitation of the tool.

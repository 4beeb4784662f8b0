# Planted faults

Each planted fault is a patch in `tests/cases/faults/` whose first lines say that it is a deliberate test bug. signoff applies it with `patch -p1` to a copy of the project, reruns the bench of the row named in the fault's entry in `signoff/crissa.toml` at each of that row's corners, and counts the fault as caught only when the row passes without the patch and fails with it. A bench that stops with an error is not a catch. The fourth entry, `layout_hold_margin_sign`, plants a slip in the logic's flow and is not covered here.

| Fault | Slip | Row (figure, limit) | Clean | With the slip |
|---|---|---|---|---|
| `sampler_gate_wrong_phase` | The sampling switch on hn has its gate on sck_d, the dummy switches' clock (`analog/sspd.sp`) | sampler_slope_fast_hot (`sspd_tb.slope_mv_per_ps`, at least 8 mV/ps) | 11.98 | 5.93 |
| `active_flag_inverted` | The output inverter of active is driven from act in place of act_b (`analog/dzpump.sp`) | helper_active (`model.active_ok`, at least 1) | 1 | 0 |
| `band_search_farther_band` | The two results of the band search's last comparison are swapped (`rtl/band_search.sv`) | logic_bench (`logic.failures`, at most 0) | 0 | 1 |

The faults are checked in every whole `signoff run`. Note that `signoff run signoff/crissa.toml --only faults` is no shortcut, because it first runs every row of the project without the patches (osc and tone at every corner had run when one such run was stopped after 10 minutes), and only then each fault's own row. The runs behind the figures are listed at the end of this note.

## Sampler gate on the wrong phase

With its gate on sck_d, the switch on hn tracks while ref_clk is high and holds while hp tracks. The bench measures the slope at the hold capacitors while hp tracks, so only one side moves and the differential slope falls to about half. The pump curve hardly changes, because the bench reads the held voltage 1 ns after the sampling edge, when hn tracks the same DC level that hp holds.

The held voltages of the patched pump curve run from -0.310 to +0.382 V against ±0.323 V clean. The curve must cover ±0.3 V, or the bench stops with a measurement error and the fault is not caught. You should therefore rerun this fault after any change to the buffer or the switches, and refresh the patch when the lines around the samplers change.

The row sampler_slope_fast_hot is one run of the detector bench at ff, 125 °C and 0.665 V. The rows at ss with the passives at 0.8 would catch the slip too, but they take two runs.

## Active flag inverted

This is the slip of the pump's first draft (see "active was high while idle" in the dead-zone pump note). The output inverter of active takes act in place of act_b, so active is high in every quiet cycle and low while a switch is on. The model bench's helper run then raises active in every cycle, and `active_ok` falls from 1 to 0. The charges, dead zones, polarity and pump current of the helper run did not move (125 ps each way, 35.6 µA at tt), and the model takes no parameter from active.

The fault reruns the model bench at tt, ss and ff, which costs about 6 to 9 processor minutes a corner (9 at ff, where the helper run is repeated with 1 ps steps).

A delay resistor a decade low in the dead-zone stage (3.6 kΩ in place of 36 kΩ) was tried first. It gave dead zones of 50 ps at tt and 43 ps at ff, but 70.6 and 72.9 ps at ss, which still pass the 70 ps limit, so it was not kept.

## Band search keeps the farther band

After the successive approximation the search measures the result and its slower neighbour and keeps the one whose count is nearer 128. With the two results swapped it keeps the farther one. When the fault was planted, the logic bench checked only that the chosen band reaches 4.0 GHz, so only one case failed (handoff_residual_low_gain, ss with Kvco at 0.75 and the pump at 0.8, where band 5 in place of 4 left the loop unable to lock after two retries). The bench now also checks that every case that must lock keeps the nearer of the result and its slower neighbour, and the patch gives 219 failures (4 cases and 215 sweep points, logic notes, Slips tried on copies).

Two other slips were tried and the bench did not catch them at first. A lock detector that takes only counts of 127 and 128 in place of 127 to 129 passed every case, and so did a search that compares the neighbour's count with itself and therefore always keeps the result band. The bench now has a case for each, div4_on_reference_edge and neighbour_nearer, and the logic notes (Slips tried on copies) give the rows that each slip misses. Neither is a planted fault.

## Runs

The clean and patched runs were made in copies of commit 8f8314e taken with `git archive`, with the patch applied by `patch -p1`, by `signoff sim signoff/crissa.toml BENCH --corner C` with the shell's ngspice. All figures come from the schematic.

| Fault | Bench and corner | Clean | With the slip | Processor minutes a run |
|---|---|---|---|---|
| `sampler_gate_wrong_phase` | sspd_tb, ff, 125 °C, 0.665 V (`--corner ff --at temp=125 --at vdd=0.665`) | 11.98 mV/ps | 5.93 mV/ps | not recorded |
| `active_flag_inverted` | model, tt | active_ok = 1 | active_ok = 0 | 5.8 and 5.9 |
| `band_search_farther_band` | logic, tt | failures = 0 | failures = 1 | 1.0 |

The model bench with the slip also ran at ss and ff through a scratch script outside signoff, with one ngspice run at a time, and gave `active_ok = 0` at both (6.4 and 8.9 processor minutes). In signoff's own check of the logic fault, the run with the patch failed logic_bench with 1 against at most 0. The whole `--only faults` run was not made, for the reason given above.

The detector bench with the slip ran once more with the stock ngspice build (`FARM_NGSPICE=0`), on a copy that held the detector's resized pump and bias mirror of a later uncommitted work tree (22 December). It gave 6.13 mV/ps, held voltages from -0.311 to +0.382 V, and 2.1 processor minutes against 1.7 with the shell's build. The logic bench runs no ngspice.

The sign-off run with `--release` on the work tree of 2026-12-22, with the circuits of commit 863b0de, caught all four faults: sampler_slope_fast_hot fell to 6.13 mV/ps, active_ok to 0 at every corner, logic.failures rose to 1, and hold_slow fell to -0.006 ns.

The sampler fault was moved to the delayed sampling clock (the switches now take `sck`, the dummies `sck_d`). Its figures above come from sspd_tb at ff, 125 °C and 0.665 V on the work tree of 2026-12-23, clean (run `build/work/integ/sspd_tb-ffhot`) and on a patched copy (run `build/work/integ/fault-sampler`), from the schematic.

# Planted faults

Each planted fault is a patch in `tests/cases/faults/` whose first lines say that it is a deliberate test bug. signoff applies it with `patch -p1` to a copy of the project, reruns the bench of the row named in the fault's entry in `signoff/crissa.toml` at each of that row's corners, and counts the fault as caught only when the row passes without the patch and fails with it. A bench that stops with an error is not a catch. Two faults are slips in circuits, one moving a row of the model and one a row of the schematic, one is a slip in the logic, and one a slip in the logic's layout flow. A fifth entry, `layout_hold_margin_sign`, is the layout slip of earlier logic, which the present logic no longer lets fail, and it stands in `signoff/pending` as a listed miss (Hold margin given as -20 ps, below).

| Fault | Slip | Row (figure, limit) | Clean | With the slip |
|---|---|---|---|---|
| `filter_shunt_decade_high` | The loop filter's shunt capacitor C2 is written 1.1 pF in place of 0.11 pF (`analog/loopfilter.sp`) | phase_margin (`loopgain.pm_deg`, at least 50°, from the model on the loop-gain bench's parameters) | 63.85, 62.22 and 63.15 at tt, ss and ff | 29.08, 26.13 and 38.42 at tt, ss and ff |
| `active_flag_inverted` | The output inverter of active is driven from act in place of act_b (`analog/dzpump.sp`) | helper_active (`helper.active_ok`, at least 1, from the schematic) | 1 | 0 |
| `band_search_farther_band` | The two results of the band search's last comparison are swapped (`rtl/band_search.sv`) | logic_bench (`logic.failures`, at most 0) | 0 | 224 |
| `layout_adder_map_dropped` | The line that clears ADDER_MAP_FILE is missing from `flow/config.mk`, so synthesis maps the div4_clk Gray counter's increment to the kit's half-adder cells | setup_slow (`flow.setup_slack_slow_ns`, at least 0 ns, from the layout) | 0.0947 | -0.034 |
| `layout_hold_margin_sign` (listed miss) | The hold margin of the timing repair is given as -20 ps in place of 20 ps (`flow/config.mk`) | hold_slow (`flow.hold_slack_slow_ns`, at least 0 ns) | 0.0501 | 0.0071, not caught |

The faults are checked in every whole `signoff run`. Note that `signoff run signoff/crissa.toml --only faults` is no shortcut, because it first runs every row of the project without the patches (osc and tone at every corner had run when one such run was stopped after 10 minutes), and only then each fault's own row. The runs behind the figures are listed at the end of this note.

## Loop filter shunt capacitor a decade high

C2 sets, with R1 and the series of C1 and C2, the pole above the filter's zero. Written as 1.1 pF, it moves that pole from about 99 MHz to 12 MHz at tt, onto the loop's crossover, and the zero's phase lead is lost. The ratio of pole to zero is (C1 + C2)/C2, which rscale and cscale do not change, so with the slip the loop's phase can rise at most 41.8° above -180° before the sample-to-pulse delay takes its share, and the phase margin misses its 50° at every corner.

The fault reruns the loop-gain bench, because the phase_margin row reads `loopgain.pm_deg`. Its filter run fits R1, C1 and C2 to the impedance at vctrl, and with the patch it reads C2 as 1.100 pF at tt. The patched bench runs to the end at every corner and prints every figure, and only the phase margin misses. The bandwidth falls to 12.00, 10.17 and 8.80 MHz at tt, ss and ff, still inside its 6 to 24 MHz. A corner costs 2.4 to 2.7 processor minutes with the patch, so the fault's three corners take about 8 processor minutes where the model bench took about 34.

Before the rows moved to the loop-gain bench, the fault reran the whole model bench, and the slip was 2.5 pF in place of 0.25 pF on the earlier filter (10 kΩ, 10 pF). The model bench then ran to the end at every corner with 31.84°, 30.33° and 38.83° at tt, ss and ff, in 10.55, 12.02 and 11.62 processor minutes. Its slower loop still locked in the cold start (2.20 µs at tt against 2.128 µs clean), the bandwidth fell to 7.48 MHz at tt and 5.86 MHz at ss, and the jitter estimate rose from 5.76 to 9.88 ps at tt.

## Active flag inverted

This is the slip of the pump's first draft (see "active was high while idle" in the dead-zone pump note). The output inverter of active takes act in place of act_b, so active is high in every quiet cycle and low while a switch is on. The helper bench's pump run then raises active in every quiet cycle, and `active_ok` falls from 1 to 0. The charges, dead zones, polarity and pump current hardly move (110 ps each way and 35.58 µA at tt, as clean), and the model takes no parameter from active.

The fault reruns the helper bench at tt, ss and ff, which costs 2.4 to 2.8 processor minutes at tt and ss and 6.0 at ff, where both the helper run and the divider run are repeated with shorter steps. When the helper rows were part of the model bench, the same fault reran the whole model bench, which took 12.17, 12.32 and 15.78 processor minutes at tt, ss and ff in the CI run of commit 769f5ab (bench notes).

A delay resistor a decade low in the dead-zone stage (3.6 kΩ in place of 36 kΩ) was tried first. It gave dead zones of 50 ps at tt and 43 ps at ff, but 70.6 and 72.9 ps at ss, which still pass the 70 ps limit, so it was not kept.

## Band search keeps the farther band

After the successive approximation the search measures the result and its slower neighbour and keeps the one whose count is nearer 128. With the two results swapped it keeps the farther one. When the fault was planted, the logic bench checked only that the chosen band reaches 4.0 GHz, so only one case failed (handoff_residual_low_gain, ss with Kvco at 0.75 and the pump at 0.8, where band 5 in place of 4 left the loop unable to lock after two retries). The bench now also checks that every case that must lock keeps the nearer of the result and its slower neighbour, and the patch gives 219 failures (4 cases and 215 sweep points, logic notes, Slips tried on copies).

Two other slips were tried and the bench did not catch them at first. A lock detector that takes only counts of 127 and 128 in place of 127 to 129 passed every case, and so did a search that compares the neighbour's count with itself and therefore always keeps the result band. The bench now has a case for each, div4_on_reference_edge and neighbour_nearer, and the logic notes (Slips tried on copies) give the rows that each slip misses. Neither is a planted fault.

## Adder map left in the flow

The stock flow maps adders to the kit's half-adder cells before ABC runs. For the 10-bit increment of the Gray counter in the div4_clk domain (571 ps) that chain is too slow, which was the flow's first failure (logic flow notes, Counter missed setup at the slow corner), so `flow/config.mk` clears ADDER_MAP_FILE. With that line missing, the synthesised netlist holds 57 half-adder cells where the clean one holds none, and the setup slack at the slow corner falls from 0.0947 to -0.034 ns. Hold and the fast corner stay met (0.0481, 0.2802 and 0.0215 ns). Giving ABC the reference's 4000 ps in place of 571 ps, with the adder map still cleared, left every slack exactly as clean, so the cleared map alone keeps the counter fast.

## Hold margin given as -20 ps

The hold margin of the flow's timing repair given as -20 ps in place of 20 ps leaves every hold miss shallower than 20 ps unrepaired. On the logic of commit 863b0de that gave -0.006 ns at slow and hold_slow caught it. The logic with the enable and band-write changes routes with a hold slack of 0.0501 ns at slow and 0.0225 ns at fast, and with the slip 0.0071 and 0.0015 ns, so no path misses hold and no row can catch the slip. It stays in the configuration and in `signoff/pending` as a listed miss, and `layout_adder_map_dropped` was added as a layout slip that the flow's rows catch.

## Why the sampler fault left the set

The set held a second circuit slip, `sampler_gate_wrong_phase`, which puts the gate of the sampling switch on hn on sck_d, the dummy switches' clock (`analog/sspd.sp`). It halved the slope at the hold capacitors, and sampler_slope_fast_hot fell from 11.98 to 5.93 mV/ps at ff, 125 °C and 0.665 V. That row and helper_active are both schematic rows, so neither circuit fault moved a row of the model, which the specification asks of one of them. The active slip is the only fault on the helper's path, and the model takes no parameter from active, so the sampler slip gave way to the filter slip. The sampler slip was not run on the model bench. Its catch there would have rested on the detector's pump curve, whose held voltages with the slip ran from -0.310 to +0.382 V against the ±0.3 V that the bench requires, and a curve short of ±0.3 V stops the bench. Its patch was removed from `tests/cases/faults/`.

## Runs

The clean runs of the two circuit faults were made in the working tree after commit 33601b8, and the patched runs in a copy of that tree (`git ls-files | tar -T - -c | tar -x -C /tmp/hbcopy`, with `benches/helper.py` and the new patch added) with the patch applied by `patch -p1`, by `signoff sim signoff/crissa.toml BENCH --corner C -j 1 --out build/work/helperbench/RUN` with the shell's ngspice. The working tree also held uncommitted changes to the detector's pump fixture and to the logic. Processor minutes are the bench's own `bench_cpu_minutes`.

| Fault | Bench and corner | Clean | With the slip | Processor minutes, clean and with the slip |
|---|---|---|---|---|
| `filter_shunt_decade_high` | loopgain, tt (runs build/work/loopgain/tt, fault-tt) | pm_deg = 63.85 | pm_deg = 29.08 | 2.68 and 2.36 |
| `filter_shunt_decade_high` | loopgain, ss (runs build/work/loopgain/ss, fault-ss) | pm_deg = 62.22 | pm_deg = 26.13 | 3.07 and 2.71 |
| `filter_shunt_decade_high` | loopgain, ff (runs build/work/loopgain/ff, fault-ff) | pm_deg = 63.15 | pm_deg = 38.42 | 2.65 and 2.38 |
| `filter_shunt_decade_high` | model, tt (runs model-tt, fault-filter-tt) | pm_deg = 67.23 | pm_deg = 31.84 | 10.49 and 10.55 |
| `filter_shunt_decade_high` | model, ss (run fault-filter-ss) | not run | pm_deg = 30.33 | 12.02 |
| `filter_shunt_decade_high` | model, ff (run fault-filter-ff) | not run | pm_deg = 38.83 | 11.62 |
| `active_flag_inverted` | helper, tt (runs helper-tt, fault-active-tt) | active_ok = 1 | active_ok = 0 | 2.35 and 2.79 |
| `active_flag_inverted` | helper, ss (runs helper-ss, fault-active-ss) | active_ok = 1 | active_ok = 0 | 2.76 and 2.37 |
| `active_flag_inverted` | helper, ff (runs helper-ff, fault-active-ff) | active_ok = 1 | active_ok = 0 | 5.33 and 6.00 |
| `band_search_farther_band` | logic, tt | failures = 0 | failures = 1 | 1.0 |

The loop-gain runs of the filter fault were made later, on the working tree of 2026-12-25 after commit 6e96bd7 (clean) and on a copy of it with the patch applied by `patch -p1` (model with parameters from the schematic, model notes, Loop-gain bench). The model bench rows of that fault come from the earlier filter and its earlier slip, when the row read the model bench. The band search fault's runs were made earlier in copies of commit 8f8314e taken with `git archive`. In signoff's own check of that fault, the run with the patch failed logic_bench with 1 against at most 0. The whole `--only faults` run was not made, for the reason given above. The model bench was not run clean at ss and ff for this note. The datasheet's results table gives its phase margin there as 67.01° and 65.44° (sign-off run of the circuits of commit 863b0de).

In the fault phase of `.ci/run` on a clean clone of commit a6ef8b1, signoff caught the filter slip by phase_margin (30.33° at ss, 31.84° at tt, 38.83° at ff), the active slip by helper_active (0 at every corner) and the band search slip by logic_bench (224), and the hold margin slip left hold_slow at 0.0071 ns, not caught. The adder map slip was run after that, in a copy of commit 3885f9a with the line deleted (`signoff sim signoff/crissa.toml flow --corner tt -j 1 --out build/work/flowB`, from the layout), beside a copy with ABC's period at 4000 ps (`build/work/flowA`).

The sign-off run with `--release` on the work tree of 2026-12-22, with the circuits of commit 863b0de, caught all four faults of the set as it then stood: sampler_slope_fast_hot fell to 6.13 mV/ps, active_ok to 0 at every corner, logic.failures rose to 1, and hold_slow fell to -0.006 ns.

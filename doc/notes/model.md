# Phase-domain model

The model is the sampling loop in the phase of the ring, with no divider in its path, so the loop gain has no 1/N. Its parameters come from ngspice runs that the `model` bench makes at the corner being judged, and the bench then gives the cold start and the random jitter, with its own bandwidth and phase margin beside them. The bandwidth and phase-margin rows read the loop-gain bench, which closes the same loop on the few parameters that it measures itself (Loop-gain bench, below). Every figure below comes from the model with parameters measured on the schematic. None comes from an extracted layout.

## Equations

The detector holds the ring's differential phase 1 at the sampling edge. With the slope S at the hold capacitors (the sampled sine's slope at its zero crossing), a phase error of φ radians of the 4.0 GHz ring holds

    v = (S/ω0) · sin φ

The pump delivers the measured charge Q(v) once a reference period T, so the detector gain is

    Kpd = -(dQ/dv at 0) · (S/ω0) / T        (A/rad, positive for a loop that corrects)

dQ/dv at zero is the derivative of a cubic through the five points of the measured curve nearest zero (a parabola with three). With the loop filter Z(s) of R1 in series with C1, in parallel with C2, and the sample-to-pulse delay τ (the sampling edge to the middle of the pump pulse), the loop gain is

    L(s) = Kpd · 2π·Kvco · Z(s)/s · exp(-sτ)
    Z(s) = (1 + s·R1·C1) / (s·(C1 + C2) · (1 + s·R1·C1·C2/(C1 + C2)))

The bandwidth is the frequency where |L| = 1, and the phase margin is 180° plus the phase of L there. Both come from the `control` package with a sixth-order Padé form of the delay, and a test checks them against the exact L(j2πf). The time-domain loop is `model/sampling.py`, which runs cycle by cycle through the sampled sine and the measured pump curve. The loop bench compares it with the transistors after a 40 ps step, and the cold start runs it inside the plant.

### Noise

Each source has its own open-loop phase density S_φ(f), one-sided in rad²/Hz. Sources at the ring are shaped by |1/(1 + L)|², and sources at the detector by |L/(1 + L)|², with L evaluated exactly. The jitter is

    σ_t = sqrt(∫ S_φ,out df) / ω0,   from 10 kHz to 100 MHz

integrated as a power law between neighbouring points of a grid of 40 points a decade.

| Source | Open-loop S_φ | Measured in |
|---|---|---|
| Ring nodes | 2 · 2 · 3 · ((2R)²/27)·(ω0/Δω)² · In²/V² (Razavi, section V, equation 14, doubled for folding as in section VI-B, and twice the single-sideband ratio), taken differentially | `stage`: In² is a stage's differential output noise at ω0 over its differential impedance squared; R from `model/ring.py` (`ring_stage_resistance`); V is the differential rms of phase 1 in lock (`ring_lock`) |
| Ring tail | 3 · (Ks²·Its² + Kx²·Itx²) / (2πf)², with K = dω/dI_SS (Razavi, section VI-C, equations 17 to 20) | `stage`: each tail device's share of the common-mode output noise over the common-mode impedance; K from `ring_lock` |
| Bias | S of 3·Ks·gs·vbs + 3·Kx·gx·vbx, over (2πf)² | `ring_bias_noise`: noise on the tail references vbs and vbx, and on their difference for the correlation; gs, gx from `stage` |
| Loop filter R1 | (2π·Kvco)² · 4kT·R1·\|C1/(C1 + C2 + s·R1·C1·C2)\|² / (2πf)² | R1, C1, C2 from `filter` |
| Reference buffer | ω0² · S_t, with S_t the input inverter's output noise over its slope squared, noise above 125 MHz folded into a white floor | `refbuf_trip`, `refbuf_noise`, `refbuf_edges` |
| Sampler kT/C | 2·(2kT/C)/f_ref over (S/ω0)² | C is the hold capacitor Chp as the netlist writes it, times cscale, plus cwire; S from `pump_sine` |
| Pump | S_I · d / Kpd², d the pulse's share of the period | `pump_noise`: the pump's output current noise while it fires, its inputs held at the buffer's outputs |

The ASAP7 model cards set no noise parameters, so flicker noise comes from the BSIM-CMG defaults, and every jitter figure is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis, so each source is taken at one operating point: the ring's balanced DC point (each stage at its zero crossing), the reference buffer's trip point, and the pump while it fires. The reference buffer counts only its input inverter and its feedback resistor. Later stages have steeper edges and are left out.

Stage `.noise` runs use ngspice's default solver, because KLU breaks `.noise`.

## Measurements of the bench

| Parameter | Run | How |
|---|---|---|
| Band table, 32 bands at 0.2, 0.35 and 0.5 V | `osc_bBB_vVVVV` | the ring with its real loads (sampler, output buffer, divider), one short run a band and vctrl, the oscillator bench's sweep (`crissa.oscillator.sweep_bands`) |
| Preset band and vctrl | from the table | the band nearest 4.0 GHz at mid-window, and its quadratic through the three points |
| Kvco, Ks, Kx | `ring_lock` | one transient at the preset band: vctrl ± 25 mV, then 10 µA drawn from every stage's signal tail, then from every cross-coupled tail |
| R and Gm of the linearised ring | `ring_point`, `ring_stage_resistance`, `ring_stage_gain` | `model.ring.stage_parameters`: one stage held at the ring's zero crossing and loaded by the next, AC at 1 MHz |
| C of the linearised ring | from R and the frequency in `ring_lock` | C = √3/(ω0·R) |
| Node noise current, tail noise, tail transconductances | `stage` | one stage at the ring's balanced point, AC and `.noise`, unloaded (the load adds no noise, and the noise current is taken over the same stage's impedance) |
| Pump curve, slope, pulse delay and width, phase_ok window | `pump_levels`, `pump_sine` | `crissa.pump.charge_curve` with vctrl at the preset point |
| R1, C1, C2 | `filter` | AC impedance at vctrl from 100 kHz to 10 GHz, fitted within 2% |
| Helper current, dead zones, polarity | `helper` | `crissa.helper.pump_sweep`: one transient, one offset of the divided clock a reference cycle, 17 of the helper bench's 21 offsets |
| Divider limit | `divider` | `crissa.helper.divider_counts` at the plant's fastest ring frequency, at two input levels, 40 steps an input cycle |
| Helper's centre offset | `handoff` | `crissa.helper.handoff_phase`: the whole top with the ring free at the preset band and vctrl, 7 measured reference cycles at 4 ps steps (Handoff phase, below) |
| Cold start | `cold_start/` | `model.plant.cold_start` with the corner's parameters |

Benches share no results. The bench writes its parameters to `parameters.json` in its own folder for the record and for the phase-noise plot.

## Helper and divider parameters

The rows of the helper and the divider are judged by the helper bench (`benches/helper.py`). The cold start still needs the helper's pump current, both dead zones, its polarity and the divider's limit, so the model bench measures them at its own corner with shorter runs of the same decks (`crissa.helper.pump_sweep` and `crissa.helper.divider_counts`):

| Run | What the model bench runs | What the helper bench runs |
|---|---|---|
| `helper` | 17 offsets after two quiet cycles: 0, 70 to 200 ps in 20 ps steps on each side, and ±1000 ps | 21 offsets: the same with ±50 and ±500 ps |
| `divider` | the plant's fastest ring frequency at both input levels | 2, 4.5, 7 and 10 GHz at both input levels |

Without ±500 ps the pump current comes from the slope between 200 and 1000 ps on each side. Without ±50 ps a dead zone under 70 ps would be clipped to 0 to 70 ps in place of 50 to 70 ps, and no corner has come near that. The plant's fastest frequency is the largest value of any band's quadratic over the vctrl window of 0.2 to 0.5 V (`model.extract.fastest_frequency`), rounded up to 10 MHz. The plant clamps vctrl to that window, so when the divider counts right there, that frequency is taken as the limit and the limit never acts in the cold start. When the count is wrong there, the bench counts at the helper bench's frequencies below it (`divider_lower`) and takes the highest below which every one passes.

At tt (runs `signoff sim signoff/crissa.toml model --corner tt -j 1 --out build/work/helperbench/model-tt` and `... helper --corner tt -j 1 --out build/work/helperbench/helper-tt`, schematic) the short helper run gave dead zones of 110 and 110 ps and 35.65 µA, against 110 and 110 ps and 35.58 µA in the helper bench, and the divider counted at 7.34 GHz. The model bench's two runs took 75 s and 5 s of wall time, against 104 s and 36 s for the helper bench's runs. Each ngspice run is one thread, so these wall times are close to the runs' processor times. The whole model bench took 10.49 processor minutes.

At ss and ff the bench ran only with the planted filter fault (runs `build/work/helperbench/fault-filter-ss` and `fault-filter-ff`, planted faults note), which leaves the helper and divider decks alone. The short helper run gave dead zones of 131.86 and 136.16 ps and 30.91 µA at ss, and 90 and 90 ps and 39.64 µA at ff, against 131.86 and 136.16 ps and 30.76 µA, and 90 and 90 ps and 39.60 µA, in the helper bench. The divider counted at 5.37 GHz at ss and at 10.55 GHz at ff, so `divider_lower` did not run. The earlier bench took the highest frequency of its grid that counted, 7 GHz at ss and 10 GHz at ff. At ss the plant's ring stays below both, and at ff only band 0 runs between 10 and 10.55 GHz, where the count is now shown to be right. At ff the short helper run also stopped with KLU and with the default solver and finished with 1 ps steps. Its helper and divider runs took 172 s and 7 s against 189 s and 53 s in the helper bench, and the whole model bench took 12.02 and 11.62 processor minutes at ss and ff.

## Handoff phase

The helper settles with the PFD's offset on an edge of its dead zone. At the handoff the ring's phase against the sampler's stable point is therefore the helper's centre offset plus the up dead zone, when the ring came up from slow, or the centre offset less the down dead zone, when it came down from fast. The centre offset is the ring's phase error at the sampler at which div_clk's rise reaches the PFD together with ref_clk_pfd's. It is set by the divider's delay, ring phase 2 against phase 1, the reference buffer's two outputs and the sampler's clock path. The error runs from ref_clk's rise at the detector to ring phase 1's nearest rising zero crossing, less the crossing at which the held sample is zero (`window_zero_ps`). It is positive when the ring is late and is wrapped into ±125 ps, because the sampling loop's stable points repeat every ring period.

The bench measures the offset in the `handoff` run (`crissa.helper.handoff_phase`). The whole top (`analog/crissa.sp`) runs from its operating point with the preset band on its pins, helper_en high, sspd_en low and vctrl held by a source at the preset vctrl, so the dead-zone pump's pulses leave the ring alone. The reference's first edge comes at 1 ns, the first cycle is passed over and the next 7 are measured, with steps of at most 4 ps. In each cycle the PFD offset is div_clk's rise less ref_clk_pfd's, both at the PFD, and the centre offset is the ring's error less the PFD offset, wrapped into the ring's own period. The preset ring runs up to 0.4% away from 4.0 GHz, so both terms move by up to 15 ps a cycle while their difference holds. The bench fails when any cycle lies more than 2 ps from the mean, when div_clk does not rise once every 16 ring periods, and when the ring runs more than 2% from 4.0 GHz.

The bench prints the offset as `helper_centre_ps`, the farthest cycle's distance from it as `helper_centre_spread_ps`, and the two handoff phases that it implies, `handoff_up_ps` (the offset plus the up dead zone) and `handoff_dn_ps` (the offset less the down dead zone), each wrapped into ±125 ps. No row judges them.

The parameter `helper_centre_s` holds the offset in the model's sign, positive when the ring is early, so it is the negative of `helper_centre_ps`. A parameter file written before the bench measured it loads with 0. The plant starts the divider's count so that every divided edge falls at that phase of the ring, and its helper therefore settles with the sampled error at the offset plus or minus the PFD's offset. `Options.helper_centre_s` puts another offset in place of the parameters'. Until this change each divided edge fell at the ring's start phase (`Options.ring_phase`, 0.37 of a cycle in the cold start, in effect an offset of -92.5 ps), and the count drifted against the ring while the helper pumped (Design failures met). Note that counts lost above the divider's limit still move the divided edge off its phase. The cold start never meets this, because the bench puts the limit at the plant's fastest frequency.

The figures below come from `signoff sim signoff/crissa.toml model --corner CORNER -j 1 --out build/work/offset/model-CORNER` on the working tree after commit fc7ea5c, model with parameters from the schematic. Each run's `handoff` deck included the top as committed, with the divider on ring phase 2.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band and vctrl | 11, 0.3643 V | 4, 0.4018 V | 24, 0.3631 V |
| Ring in the `handoff` run | 4.0044 GHz | 4.0149 GHz | 3.9992 GHz |
| Centre offset (`helper_centre_ps`) | -7.24 ps | -31.17 ps | +9.25 ps |
| Farthest cycle from it (`helper_centre_spread_ps`) | 0.25 ps | 0.04 ps | 0.24 ps |
| Dead zone up and down | 110, 110 ps | 131.9, 136.2 ps | 90, 90 ps |
| Handoff from slow (`handoff_up_ps`) | +102.76 ps | +100.75 ps | +99.25 ps |
| Handoff from fast (`handoff_dn_ps`) | -117.24 ps | +82.60 ps | -80.75 ps |
| Cold start (`lock_us`) | 2.048 µs | 1.616 µs | 1.808 µs |
| Cold start, logic of commit fc7ea5c | 2.048 µs | 2.060 µs | 1.736 µs |
| Cold start, logic of commit fc7ea5c, plant before this change | 2.020 µs | 2.048 µs | 1.836 µs |
| Wall time of the `handoff` run | 133 s | 123 s | 99 s |
| Processor minutes of the bench | 18.97 | 20.03 | 21.55 |

At ss the handoff from fast lands at -167.4 ps, past the wrap, and so 82.6 ps late against the next stable point. The cold starts in the bench runs used the logic and its closed-loop bench as they stood in the working tree, which then held uncommitted changes to both. The two rows below them come from `model.plant.cold_start` on each run's `parameters.json` in copies of commit fc7ea5c, with this change and without it (runs build/work/offset/cold/mine-CORNER and head-CORNER, the second with `helper_centre_s` left out of the file). A plant with only its helper, started from the preset on the cold start's band (band 11, 3 and 24) and handed over after 64 quiet cycles, gave -117.31, +82.14 and +81.32 ps at tt, ss and ff (scratch runs on the same parameters). At tt and ss this is the handoff from fast. At ff the helper went quiet with the PFD's offset at +72 ps, inside the 90 ps up dead zone, because the ring's residual of 0.28 MHz moves it by only 18 ps in 64 cycles.

The `handoff` run took 99 to 133 s of wall time on the shared machine, about 2 processor minutes a corner. Each ngspice run is one thread, so these wall times are close to the runs' processor times.

## Cold start beside the acquisition runs

The model's cold start runs the RTL against the plant from reset through the band search, with the helper's centre offset and dead zones measured at the corner. The acquisition runs (Loop bench design notes, section "Runs of the window handoff") run the whole transistor top with the same RTL from reset, on a written band or through the search. The model figures come from `signoff sim signoff/crissa.toml model --corner CORNER -j 1 --out build/work/lead/model-CORNER` on commit 9e0f520 (model with parameters from the schematic), the transistor figures from `make acquire` on the same commit (schematic).

| | tt | ss | ff |
|---|---|---|---|
| Band chosen by the model's search | 11 | 3 | 24 |
| Model: cold start from reset, flag and settled phase | 2.048 µs | 2.060 µs | 1.808 µs |
| Model: handoff from slow (`handoff_up_ps`) | +102.8 ps | +100.7 ps | +99.2 ps |
| Model: handoff from fast (`handoff_dn_ps`) | -117.2 ps | +82.6 ps | -80.8 ps |
| Transistors: phase at the handoff, chosen band and faster neighbour | +96.6, +96.8 ps | +96.1, +96.0 ps | +98.7, +98.4 ps |
| Transistors: handoff from the stable point | +104.8, +106.7 ps | +108.8, about +121 ps | +105.9, +107.9 ps |
| Transistors: handoff after the band write | 763, 767 ns | 911, 907 ns | 539, 587 ns |
| Transistors: lock flag after the band write | 1059, 1055 ns | 1207 ns, none | 915, 943 ns |

On transistors the helper came to rest on its up edge from both starts, 4 to 6 ps before the model's `handoff_up_ps`, which holds the centre offset as measured in the handoff run and the dead zone of the short helper run. The transistor runs write the band, so they leave out the bias wait and the search, and their flag times are not the model's cold start; the search run at tt (750 cycles, `build/work/acquire/long/tt-search`) is the one to set beside the model's 2.048 µs: its search ended at 1031 ns on band 11, as the model's did, it handed over at 1543 ns at +96.0 ps, and its flag rose at 1835 ns, 0.21 µs before the model's.

## Run lengths and their errors

A ring run costs about 4 ms a time point with the loads in place, so the band table is the bench's largest part. The table now takes the oscillator bench's sweep runs, one short run a band and control voltage (one crossing passed over, two cycles measured at 50 steps a cycle up to 6 ps, each run started from the node voltages of the run before it). Their errors against runs of 20 cycles at 125 steps a cycle are -0.17% to -0.05% (the ring notes, "The oscillator bench took too long again"), within the earlier table's below, and the model's table and the oscillator bench's are the same runs at a corner. At tt the 98 sweep runs took 201 s of processor time where the segmented table below took 300 s (runs build/work/klu/osc and build/work/klu/model, schematic, seven benches sharing the machine). The lock point moved with the table: at tt the preset vctrl from 0.3747 to 0.3775 V, where the lock run read 4.005 GHz (4.000 before), and the cold start from 2.064 to 2.128 µs (run build/work/cut/model); at ss the lock run read 4.013 GHz at 0.3757 V, the cold start 2.608 µs against 2.38 before (0.39 µs inside its 3 µs limit, where 0.62 µs was), the jitter 6.97 ps and the window -17.3/+22.5 ps as before (run build/work/ss/model).

Until then each band ran in one transient. The first segment passed over the first two cycles after the start, which read 1 to 2% slow, and measured two cycles at mid-window. vctrl then stepped to 0.2 V and to 0.5 V, and each segment waited 0.6 ns before it measured, because the tail references follow a 0.15 V step of vctrl within about 0.5 ns. Steps were 50 a cycle up to 3 ps, or 80 a cycle up to 6 ps at the slow bands. Against runs of 12 cycles at 200 steps a cycle (1 ps at most) of the same netlist at tt, that table read:

| Band | 0.2 V | 0.35 V | 0.5 V |
|---|---|---|---|
| 0 | -0.14% | -0.09% | -0.41% |
| 12 | -0.03% | -0.01% | -0.18% |
| 31 | -0.05% | -0.06% | -0.14% |

One count of the band search is 0.8%. With a wait of one cycle after each step in place of 0.6 ns, the 0.5 V column read up to 2.1% low.

The helper's offsets run in one transient, one offset a reference cycle. At tt the offsets of +150 and -150 ps gave 1.061 and -1.178 fC a cycle, exactly as separate runs of the block bench helper_tb gave them. The divider's count needs no fine step: at tt every frequency and level counted alike with 40 and with 100 steps an input cycle.

## Design failures met

- The plant's divided edge drifted against the ring while the helper pumped. When the step to a divided edge was taken again, its count could fall short of the edge, because vctrl moved inside the step, and the count was then raised to the edge's value while the ring kept its own cycles. Over 400 helper cycles at tt the divided edge moved 0.006 of a ring cycle (1.6 ps) off its phase. The count now keeps the cycles of its own step.
- ngspice names the plots of a control section with one counter for every analysis, so a noise run after AC runs does not leave its density in `noise1`. The bench writes each noise run from `setplot previous`, the plot before the integrated one.
- A noise run needs an AC magnitude on its input source, even when the output is all that is used.
- The helper deck stalls on a time step too small during the supply ramp with a 10 ps maximum step, and runs with 2 ps. At ff it stalled with 2 ps at 27 ns on the supply node, so a failed helper run is repeated once with 1 ps, and a failed divider run once with half its steps.
- The first band table guessed each band's frequency from a line through the log frequencies of bands 0 and 31. That line reads up to 13% high in the middle bands, and at ss band 14 ran out of cycles. The guess now takes the period as linear in the band code, which reads a few percent low, and allows 8% more for the low end of the window.
- At ss the divider miscounts at 10 GHz with the input at 0.6 V common mode, with 40 steps an input cycle and also with the earlier divider bench's 100 steps, so its limit there reads 7 GHz, the next tested frequency below. The band search never tries above 5.1 GHz at ss. The model now tests the divider at the plant's own fastest frequency (see below), which is 5.4 GHz at ss.

## Results

The bench as it now stands, with the helper and divider runs of the section above, was run at tt on the working tree after commit 33601b8, which also held uncommitted changes to the detector's pump fixture and to the logic (`signoff sim signoff/crissa.toml model --corner tt -j 1 --out build/work/helperbench/model-tt`, model with parameters from the schematic). It gave a bandwidth of 12.14 MHz, a phase margin of 67.23°, a cold start of 2.128 µs and a jitter estimate of 5.76 ps, in 10.49 processor minutes. The datasheet's results table gives 12.24 MHz, 67.15°, 1.924 µs and 5.80 ps at tt from the sign-off run of the circuits of commit 863b0de. The cold start is the 2.128 µs that the band table from the oscillator's sweep runs gave (Run lengths and their errors), so the shorter helper and divider runs did not move it.

In the run of `.ci/run` on a clean clone of commit a6ef8b1 (model with parameters from the schematic) the cold start read 2.128, 2.664 and 2.176 µs at tt, ss and ff, against 2.128 and 2.608 µs at tt and ss in the CI run of commit 769f5ab. The 56 ns at ss come from the parameters, not from the logic: the same parameters gave the same 2.664 µs with the RTL of commit e18011e. The cold start at ss moves by a few handoff cycles with the helper's pump current. On that run's parameters, a current of 30.50, 30.76, 30.91 and 31.20 µA gave 2.592, 2.640, 2.664 and 2.572 µs (scratch runs of `model.plant.cold_start`, the model bench's shorter helper run reading 30.91 µA where the helper bench reads 30.76 µA). The margin to the 3 µs limit is therefore about 0.34 µs at ss, with a spread of about ±0.05 µs from the helper's current alone.

Earlier runs, `signoff sim signoff/crissa.toml model --corner CORNER` at commit ad9fd9b with the bias at four times its current, gave a bandwidth of 12.1, 10.8 and 7.2 MHz at tt, ss and ff, a phase margin of 67.2°, 66.4° and 64.1°, a cold start of 1.92, 2.45 and 2.07 µs and a jitter estimate of 5.82, 6.79 and 6.92 ps, in 7.8, 6.7 and 6.8 CPU minutes. The helper and divider rows read as in the table, and have since moved to the helper bench. doc/phase_noise.png is drawn from the tt run. The table below comes from the earlier circuits.

From `signoff sim signoff/crissa.toml model --corner CORNER`, on the schematic with the circuits of commit 7893044 and the bench as it stood before the hold capacitance was read from the netlist (see below). The tt and ff runs were made with `FARM_NGSPICE=0`.

| Figure | tt | ss | ff | Limit | Row |
|---|---|---|---|---|---|
| Bandwidth (`bw_mhz`) | 12.1 MHz | 10.7 MHz | 7.19 MHz | 6 to 24 MHz | met |
| Phase margin (`pm_deg`) | 67.2° | 66.5° | 64.1° | at least 50° | met |
| Cold start (`lock_us`) | 1.93 µs | 2.66 µs | 2.07 µs | at most 3 µs | met |
| Random jitter (`rj_ps`), estimate | 7.89 ps | 8.83 ps | 9.42 ps | at most 5 ps (stretch 4 ps) | missed |
| of which ring nodes | 4.90 ps | 5.95 ps | 5.78 ps | | |
| of which bias (tail references) | 6.15 ps | 6.47 ps | 7.40 ps | | |
| of which ring tail | 0.51 ps | 0.59 ps | 0.60 ps | | |
| of which loop filter R1 | 0.34 ps | 0.51 ps | 0.36 ps | | |
| of which pump, reference buffer, sampler kT/C | 0.14, 0.08, 0.06 ps | 0.18, 0.11, 0.07 ps | 0.20, 0.05, 0.04 ps | | |
| Kpd (`kpd_ua_per_rad`) | 0.688 µA/rad | 0.465 µA/rad | 0.480 µA/rad | | |
| Kvco at the preset band (`kvco_ghz_per_v`) | 1.82 GHz/V | 2.02 GHz/V | 1.82 GHz/V | | |
| Preset band and vctrl | 12, 0.373 V | 5, 0.376 V | 24, 0.329 V | | |
| Slope at the sampler | 15.0 mV/ps | 12.2 mV/ps | 15.9 mV/ps | | |
| Sample to pulse middle | 1090 ps | 1128 ps | 1063 ps | | |
| phase_ok window | -91 to 119 mV | -73 to 97 mV | -129 to 129 mV | | |
| R1, C1, C2 | 10.0 kΩ, 10.0 pF, 0.250 pF | 11.9 kΩ, 12.0 pF, 0.300 pF | 8.0 kΩ, 8.0 pF, 0.200 pF | | |
| Linearised ring R, C, Gm, GmR | 1532 Ω, 45.0 fF, 3.09 mS, 4.74 | 1722 Ω, 39.9 fF, 2.20 mS, 3.80 | 1337 Ω, 51.5 fF, 4.25 mS, 5.67 | | |
| Node noise current, differential | 5.08 pA/√Hz | 5.15 pA/√Hz | 5.19 pA/√Hz | | |
| K of the signal and cross-coupled tails | 1.11, -6.82 MHz/µA | 1.27, -6.88 MHz/µA | 0.97, -6.05 MHz/µA | | |
| Band 0 and band 31 at 0.35 V | 6.97, 2.22 GHz | 5.09, 1.57 GHz | 10.08, 3.41 GHz | | |
| Helper dead zone up, down (`dead_zone_up_ps`, `dead_zone_dn_ps`) | 125, 125 ps | 150, 150 ps | 102, 100 ps | 70 to 150 ps | met |
| Helper polarity, active (`polarity`, `active_ok`) | 1, 1 | 1, 1 | 1, 1 | 1 | met |
| Helper current | 35.6 µA | 30.4 µA | 38.8 µA | | |
| Divider limit, count at 7 GHz (`divider_f_max_ghz`, `count_ok_7ghz`) | 10 GHz, 1 | 7 GHz, 1 | 10 GHz, 1 | count at 7 GHz | met |
| CPU minutes of the bench (`bench_cpu_minutes`) | 6.95 | 6.45 | 8.44 | 12 a corner | |

The dead zones read on the grid of offsets (100, 125, 150 and 200 ps), where the line through the first two pumping offsets is clipped to the last quiet one. At ss both sides sit at 150 ps, the row's upper bound: the offset of 150 ps pumps less than the 0.1 fC floor there (0.018 fC) and 200 ps pumps 1.6 fC. The linearised ring's GmR is the small-signal gain of a stage at its zero crossing, 3.8 to 5.7, against the 2 of the linear model that oscillates at constant amplitude; R enters the node shaping, and C is the value that puts the linear ring at the measured frequency.

The runs in this table took the hold capacitance as 2 fF, while the detector's netlist had already changed it to 1 fF. The bench now reads Chp from the netlist. Scaled to 1 fF from the same runs' spectra, the sampler's share is 0.07 ps at tt, 0.09 ps at ss and 0.05 ps at ff, and the totals do not move in the third digit. A last tt run of the bench as it stands (with `FARM_NGSPICE=0`) read Chp as 1 fF and gave the same bandwidth, margin, cold start and total (12.1 MHz, 67.2°, 1.93 µs, 7.90 ps), the sampler's share at 0.07 ps, in 6.21 CPU minutes.

The bench printed bw_mhz, pm_deg, lock_us and rj_ps, the figures of the helper and divider rows, and the parameters above. The helper and divider rows have since moved to the helper bench, and the model bench prints the helper and divider parameters that it takes (`helper_current_ua`, `helper_dead_zone_up_ps`, `helper_dead_zone_dn_ps`, `divider_limit_ghz`). In this session `FARM_NGSPICE=0` selected the same ngspice binary as the default, and a ring deck took 10.1 s with it unset and 10.4 s with it set, so the CPU minutes above are the figures that the shell's ngspice gave. Each corner's run used 6.5 to 8.5 minutes, of which the band table took about 4. At ff the helper run stalls with 2 ps steps and is repeated with 1 ps, which costs about a minute more.

The bandwidth is lowest at ff (7.2 MHz, 1.2 MHz above the specification's limit). There Kpd·Kvco is 0.70 of its tt value, because the pump delivers 3.0 fC/V at zero held voltage against 4.6 fC/V at tt (and holds 0.14 fC at zero), and R1 is at 0.8 of its value.

`doc/phase_noise.png` shows each source's phase noise at the output at tt, shaped by the closed loop, from the bench's `parameters.json` of a tt run, drawn by `doc/phase_noise.py`, which names the run on the plot.

## Jitter misses the specification's limit

The estimate missed the 5 ps row at every corner, 7.9 ps at tt with the circuits of commit 7893044. Two sources carried it, and both enter at the ring, so the loop suppresses them only below its bandwidth:

- The bias source (6.2 ps at tt) is the noise on the tail references vbs and vbx, which move every stage's tails together. At tt, vbs carried 34 nV/√Hz at 1 MHz, and 3·Ks·gs is 14 GHz/V, so vbs alone moved the ring by about 480 Hz/√Hz. The cross-coupled tails weigh vbx far more, because Kx is six times Ks and the tails copied Ndx about nine to one.
- The ring nodes (4.9 ps at tt) are the stage's own thermal noise, 5.1 pA/√Hz differentially at 4 GHz, against a differential swing of 135 mV rms.

A wider loop alone cannot meet the row inside the bandwidth limit. With the loop gain 1.9 times larger (22.0 MHz, 58.5°) the tt parameters give 6.2 ps.

### Where the bias noise came from

Scratch `.noise` runs of the model bench's `ring_bias_noise` deck at tt, band 12 and vctrl 0.373 V, with the contributions by device at 10 MHz (near the loop bandwidth, where the shaped FM noise peaks), gave:

| Node | Total | Largest shares of the power |
|---|---|---|
| vbs | 30 nV/√Hz | bias core 65% (Np2 24%, Rs 16%, Nn1 11%, Np1 9%, Nn2 5%), Npf 14%, Npfd 11%, Nib 3%, Np3 2% |
| vbx | 24 nV/√Hz | Ndx 22%, Ntn 15%, Nprn 12%, Nprn2 12%, bias core 34% through ib |

The vbs noise is the shot noise of the reference chain from the bias core to Npfd, which runs at 10 µA a branch and 5 µA in Npfd and is then mirrored up to the tails. The vbx noise is the shot noise of the steering path, whose few microamperes are multiplied into the cross-coupled tails. The two need different fixes.

### Attempts

Each attempt was run as `signoff sim signoff/crissa.toml model --corner CORNER --out build/work/jitter/model-CORNER-N` with `FARM_NGSPICE=0`. Every figure is the model's estimate with parameters from the schematic.

| Attempt | Run | rj_ps (tt, ss, ff) | Ring nodes | Bias | Kept |
|---|---|---|---|---|---|
| none (commit 7893044) | as in Results | 7.89, 8.83, 9.42 | 4.90, 5.95, 5.78 | 6.15, 6.47, 7.40 | |
| 1. RC low-pass at the tail references' own bias | model-tt-1, model-ff-1 | 6.89, not run, failed | 4.90 | 4.80 | no |
| 2. as 1, with the steering path and the tail references at four times the current | model-tt-2, model-ss-2, model-ff-2 | 5.51, 6.59, failed | 4.90, 5.93 | 2.45, 2.76 | no |
| 3. no filter, the reference chain, the bias core, the steering path and the tail references at four times the current | model-tt-3, model-ss-3, model-ff-3 | 5.82, 6.79, 6.92 | 4.90, 5.93, 5.78 | 3.08, 3.21, 3.73 | yes |

In every kept and tried change the ring's tails carry the same currents as before, because each scaled path has every device four times wider and its resistors a quarter. The bench's figures confirm it at tt: band 0 and band 31 at 6.970 and 2.220 GHz, Kvco 1.823 GHz/V, the preset at band 12 and 0.373 V, and a bandwidth of 12.1 MHz with 67.2° of margin.

Attempt 1 put a 100 kΩ and 5 pF low-pass (318 kHz) between pf and the gates of Nsf and Ntp, and another between ib and the gate of Ntn. vctrl steers current between the pairs and never reaches these gates, so Kvco's path gained no pole. At tt the vbs noise at 10 MHz fell from 30 to 6.2 nV/√Hz, now mostly Nds and Nsf, but vbx only fell from 24 to 19.5 nV/√Hz, because Ndx, Ntn, Nprn and Nprn2 sit after the filter. The bias share fell only to 4.80 ps. At ff the band table's first ring run stopped on a time step too small at 1.35 ns (node xbias.na) with 6 ps steps. The same deck ran through with the filter on Ntn's gate left out, and failed in other places with other filter values, which points to the deck's numerics rather than to the circuit. The bench's ring runs have no retry with a shorter step, so no ff figure was made for this attempt or the next.

Attempt 2 kept the filters and scaled the steering pairs, their tails and diodes, Nsf, Nds and Ndx by four, with the degenerations at 25 and 15 kΩ. The shot noise on vbx then halved, and the bias share fell to 2.45 ps at tt and 2.76 ps at ss. ff failed in the same way as in attempt 1. The filters were then dropped because they cannot settle in the cold-start budget. From a 100 ns supply ramp, a scratch transient of the bias and the ring's reference path (stages held at their balanced point, `build/work/jitter/settle`) gave the stage current within 10% of its final value after 2.05 µs and within 1% after 2.80 µs, against 0.1 µs in the budget and 3 µs for the whole cold start. The Nsf gate starts at vdd behind its capacitor and has to move 0.35 V through a time constant of 0.5 µs, and the tail current follows its gate exponentially. A pole low enough to filter noise near the loop bandwidth has a time constant near or above 0.16 µs, so a linear filter there cannot meet the budget.

Attempt 3 lowers the noise at its source. The bias core runs at 40 µA a branch, ib_ring gives 80 µA, and Npf and Npfd carry 20 µA, all four times the earlier currents with the same voltages. The steering path and the tail references stay as in attempt 2, and the filters are gone. The bias share is 3.08 ps at tt, between attempts 1 and 2, with no cost in start-up time. The same settling transient gives the stage current within 1% at 147 ns from the start of the 100 ns supply ramp, exactly as with the earlier circuits, so the bias settles 47 ns after the supply is up. The supply current of that deck rose from 1.225 to 1.474 mA, which is 0.17 mW more at tt, and the ring alone in `ring_tb` draws 1.269 mA against 1.140 mA before.

The ring's operating point did not move. `ring_tb` at tt gives 3.921 GHz, a swing of 204.7 mV, at least 251.8 mV across the signal tail and 125.6 mV across the signal pair, against 3.921 GHz, 204.7, 252.0 and 125.6 mV with the earlier circuits. The oscillator bench (`signoff sim signoff/crissa.toml osc --corner CORNER --out build/work/jitter/osc-CORNER`) keeps every row:

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 2.052 | 1.451 | 3.136 |
| f_high_ghz | 7.338 | 5.364 | 10.54 |
| overlap_pct | 58.5 | 59.4 | 59.7 |
| band_monotonic | 1 | 1 | 1 |
| drift_margin_mv | 46.2 | 25.0 | 109.0 |
| kvco_ghz_per_v | 1.909 | 2.108 | 1.655 |
| band_4ghz | 12 | 5 | 24 |
| CPU minutes (stock build) | 3.60 | 4.64 | 3.99 |

The model bench's other rows stay met at every corner: bandwidth 12.1, 10.8 and 7.18 MHz, phase margin 67.2°, 66.4° and 64.1°, and cold start 1.92, 2.45 and 2.07 µs at tt, ss and ff. It took 6.85, 6.60 and 8.25 CPU minutes with the stock build.

### Attempt 4, the ring scaled by four

After attempt 3 the ring nodes carried the estimate, and at ss and ff they alone exceeded 5 ps. The signal pair gave 62% of the node noise at 4 GHz and the load resistors 29% (`.noise` of one stage at the balanced point, tt). The ring was therefore scaled by four in impedance (the ring notes, The ring scaled by four for noise), with its reference path four times wider and at four times the current, and the bias core at 160 µA a branch with ib_ring at 320 µA, every device four times wider with the same current a fin. The bias outputs to the detector, the pump and the output buffer stay at 20 µA.

| Run | rj_ps (tt, ss, ff) | Ring nodes | Bias | Bandwidth | Cold start |
|---|---|---|---|---|---|
| model-CORNER-k4 | 2.79, 3.43, 3.14 | 2.31, 2.92, 2.61 | 1.49, 1.70, 1.69 | 12.5, 8.9, 7.5 MHz | 2.25, 2.30, 1.92 µs |

Each column comes from `signoff sim signoff/crissa.toml model --corner CORNER -j 1 --out build/work/lead/model-CORNER-k4` on the schematic, with the loop filter as before. The node noise current doubled (10.1 to 10.4 pA/√Hz against 5.1 to 5.2), and the ring's R fell to a quarter (385 Ω at tt), so the ring's share halved, as expected from a factor of four in noise power. The bias share halved as well, because every mirror from the bias core to the tails carries four times the current at the same ratio. Both the 5 ps row and the 4 ps stretch row are met at every corner. The bandwidth at ff came down to 7.5 MHz, because Kvco there fell to 1.47 GHz/V at the new preset band.

## Bandwidth

The detector's in-band noise is low, so the estimate falls as the loop widens. The loop was widened with the filter alone: R1 times a factor, and C1 and C2 over its square. The crossover then moves by the factor, and the zero and the pole move with it, so only the sample-to-pulse delay of about 1.1 ns costs phase margin. Kpd stays as the detector sets it, so the detector and its mismatch rows do not change. `make bandwidth PARAMETERS=... TEMP=...` (`model/bandwidth.py`) gives the sweep from one model run's `parameters.json`, with the loop filter resistor's noise taken again at each step and every other source as measured.

On the runs of attempt 4 a factor of 1.5 gave 18.8, 13.4 and 11.3 MHz at tt, ss and ff, with a phase margin of 64.5°, 66.4° and 63.2° and 2.30, 2.84 and 2.58 ps. That factor was kept: R1 is 15 kΩ, C1 4.4 pF and C2 0.11 pF, and the widest corner, tt, keeps 2.2 MHz below the plan's 21 MHz. The model bench on the new filter (runs build/work/lead/model-CORNER-bw, schematic) confirms the sweep:

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_mhz | 18.80 | 13.36 | 11.33 |
| pm_deg | 64.5 | 66.5 | 63.1 |
| lock_us | 2.012 | 2.040 | 1.836 |
| rj_ps, estimate | 2.30 | 2.84 | 2.58 |
| of which ring nodes, bias, filter R1 | 1.90, 1.22, 0.35 | 2.40, 1.39, 0.50 | 2.15, 1.38, 0.29 |

The choice at the worst corner, ss, is shown below at both wire loads, from `make bandwidth PARAMETERS=.../parameters.json TEMP=125` on the runs build/work/lead/model-ss-bw (0.3 fF a local net, the corners' load) and build/work/lead/model-ss-single (`--at cwire=0.15e-15`). Factor 1 is the filter kept, and 0.667 the filter before it. Each row is the model's estimate.

With the doubled wire load:

| R1 factor | R1 (kOhm) | C1 (pF) | C2 (pF) | bandwidth (MHz) | phase margin (deg) | jitter (ps) | ring nodes (ps) |
|---|---|---|---|---|---|---|---|
| 0.667 | 11.92 | 11.90 | 0.298 | 8.91 | 68.3 | 3.43 | 2.92 |
| 0.8 | 14.30 | 8.26 | 0.207 | 10.69 | 67.5 | 3.15 | 2.67 |
| 1 | 17.88 | 5.29 | 0.132 | 13.36 | 66.5 | 2.84 | 2.40 |
| 1.2 | 21.46 | 3.67 | 0.092 | 16.03 | 65.4 | 2.61 | 2.20 |
| 1.4 | 25.03 | 2.70 | 0.068 | 18.70 | 64.3 | 2.44 | 2.04 |

With the single wire load:

| R1 factor | R1 (kOhm) | C1 (pF) | C2 (pF) | bandwidth (MHz) | phase margin (deg) | jitter (ps) | ring nodes (ps) |
|---|---|---|---|---|---|---|---|
| 0.667 | 11.92 | 11.90 | 0.298 | 9.31 | 68.0 | 3.38 | 2.87 |
| 0.8 | 14.31 | 8.26 | 0.207 | 11.17 | 67.2 | 3.10 | 2.63 |
| 1 | 17.88 | 5.29 | 0.132 | 13.96 | 66.1 | 2.80 | 2.36 |
| 1.2 | 21.46 | 3.67 | 0.092 | 16.75 | 65.0 | 2.58 | 2.17 |
| 1.4 | 25.04 | 2.70 | 0.068 | 19.55 | 63.9 | 2.41 | 2.01 |

Past a factor of 1.4 the widest corner, tt, would pass the plan's 21 MHz at the crossings, while the jitter at ss falls by less than 0.2 ps a step. The crossings on the kept filter (model bench, schematic) stay inside every row:

| Run | Condition | bw_mhz | pm_deg | lock_us | rj_ps |
|---|---|---|---|---|---|
| build/work/lead/model-tt-single | tt, cwire 0.15 fF | 18.88 | 64.6 | 2.172 | 2.30 |
| build/work/lead/model-ss-single | ss, cwire 0.15 fF | 13.96 | 66.1 | 2.100 | 2.80 |
| build/work/lead/model-sslow | ss, rscale and cscale 0.8 | 15.55 | 64.4 | 1.896 | 2.72 |
| build/work/lead/model-ffhigh | ff, rscale and cscale 1.2 | 18.57 | 62.4 | 2.088 | 2.78 |

The first sslow run stopped in the filter fit, which missed the sweep by 2.9% at 100 kHz. The off preset switches leak about 0.12 µS at 125 °C, 3% of the smaller C1's admittance there, where the 10 pF C1 had kept it under 2%. The fit now takes a shunt leak as a fourth element, which the loop model leaves out (`model.extract.fit_filter`).


## Loop-gain bench

The bandwidth and phase-margin rows read `loopgain.bw_mhz` and `loopgain.pm_deg`. The loop-gain bench (`benches/loopgain.py`) measures on the schematic at the corner only the parameters of the loop gain, and closes the model's loop on them with `model.loop.margins`, exactly as the model bench does. It runs no band table, cold start, noise run or phase walk, so a corner costs about 3 processor minutes where the model bench took 12.9 to 14.4 in CI. You run it as `signoff sim signoff/crissa.toml loopgain --corner C -j 1`.

| Parameter | Run | How |
|---|---|---|
| Preset band | `ring_b08`, `ring_b20`, then one or two runs `ring_bBB` | the band nearest 4.0 GHz at mid vctrl (vdd/2), the loop bench's choice |
| Preset vctrl, Kvco | `ring_bBB` of the chosen band | a parabola through the three vctrl points nearest the lock point, its root at 4.0 GHz and its slope there |
| Sampler slope S | the same run | median slope of v(hp) - v(hn) at its rising zero crossings in the segment nearest the lock point, fitted over the samples within 6 ps, with the sampler tracking because ref_clk is held low |
| Pump curve slope at zero, pulse delay | `pump_levels`, `pump_sine` | `crissa.pump.charge_curve` at the preset vctrl without the window, the sine at half the ring's swing |
| R1, C1, C2 | `filter` | the loop bench's `filter_values`, AC from 100 kHz to 10 GHz |

### Ring runs

Every ring run is the oscillator bench's ring deck with its loads, stepped at 4 ps with the loop deck's tolerances, and its first segment measures 6 cycles after 0.3 ns at mid vctrl, as the loop bench's band runs do. The first two runs hold bands 8 and 20 at mid vctrl. The bench puts 4.0 GHz on the line of period against band code through them and runs the band whose estimate lies nearest. That run holds mid vctrl and then three vctrl segments, 35 mV below mid, 35 mV above and 70 mV above (mirrored when the band is estimated fast), each measured over 6 cycles after a wait of 0.6 ns. The lock point may lie up to 35 mV beyond them, which covers half a band step at the lowest Kvco.

The choice is settled when the measured band's neighbour toward 4.0 GHz has also been run, or when the measured band lies within 0.325 of the estimated step from 4.0 GHz. Otherwise the neighbour runs next with the same segments. The bench counts its runs and stops with an error where it would need a fifth ring run, a third detector run or a second AC run, and a stop is a failed run. A run that ngspice fails is repeated once with half the step and gmin stepping, and the repeat counts as the same run.

Note that a band that is settled without its neighbour rests on an estimate. In the tests the target swept bands 3 to 28 of made-up tables with steps from 2 to 7%, and the bench took the loop bench's band within four runs at every point. A table bent so far that the line through bands 8 and 20 misplaces the target by several bands needs a fifth run, and the bench refuses it.

### Slope at the sampler

Kpd takes S from the ring run, not from the sine of `pump_sine`. The ring crosses zero slower than a sine of its own swing, 4.63 against 5.27 mV/ps differentially at tt, so the sine at half the ring's swing read 17.61 mV/ps at the hold capacitors where the ring gave 15.65 mV/ps. These two figures come from a scratch run of the ring deck at band 11 and 0.3623 V with 1 ps steps (build/work/loopgain/scratch, outside the project) and from run build/work/loopgain/tt. The ring's own slope is what the loop bench's sampler_slope row measures in lock, at the buffer outputs, which at tt tracked the hold capacitors to within 0.1%. The sine's slope is printed beside it as `sine_slope_mv_per_ps`.

### Results

The runs were made with `signoff sim signoff/crissa.toml loopgain --corner C -j 1 --out build/work/loopgain/C` on the working tree of 2026-12-25 after commit 6e96bd7, which also held other changes in progress to the loop bench and `crissa.pump`. The bandwidth and margin come from the model with parameters from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bandwidth (`bw_mhz`) | 19.98 MHz | 18.58 MHz | 11.43 MHz |
| Phase margin (`pm_deg`) | 63.85° | 62.22° | 63.15° |
| Preset band and vctrl | 11, 0.3619 V | 3, 0.2937 V | 24, 0.3637 V |
| Kvco (`kvco_ghz_per_v`) | 1.878 GHz/V | 2.073 GHz/V | 1.495 GHz/V |
| Ring swing, phase 1 peak to peak | 211 mV | 232 mV | 201 mV |
| S from the ring (`sampler_slope_mv_per_ps`) | 15.65 mV/ps | 14.88 mV/ps | 15.90 mV/ps |
| S from the sine (`sine_slope_mv_per_ps`) | 17.61 mV/ps | 15.37 mV/ps | 18.15 mV/ps |
| Pump curve slope at zero | -4.73 fC/V | -3.58 fC/V | -3.93 fC/V |
| Kpd (`kpd_ua_per_rad`) | 0.737 µA/rad | 0.530 µA/rad | 0.622 µA/rad |
| Sample to pulse middle (`pulse_delay_ps`) | 1087 ps | 1124 ps | 1060 ps |
| R1, C1, C2 | 15.00 kΩ, 4.40 pF, 0.110 pF | 17.87 kΩ, 5.27 pF, 0.132 pF | 12.00 kΩ, 3.52 pF, 0.088 pF |
| Ring runs | 3 | 4 | 3 |
| Processor minutes (`bench_cpu_minutes`) | 2.68 | 3.07 | 2.65 |

At ss bands 4 and 3 ran at 3.878 and 4.083 GHz at mid vctrl, so the bench ran the neighbour and took band 3.

### Against the model bench

The model bench gave 18.80, 13.36 and 11.33 MHz and 64.5°, 66.5° and 63.1° at tt, ss and ff (Bandwidth, above, runs build/work/lead/model-C-bw). It was not run again for this comparison. Two differences in what the benches measure explain most of the gap:

- The model bench takes S from `pump_sine` at `crissa.pump.RING_AMPLITUDE` (87.5 mV a side), the loop-gain bench from the ring itself. With each run's sine slope scaled to 87.5 mV a side and every other parameter kept, the loop closes at 18.70, 14.71 and 11.38 MHz with 64.6°, 65.5° and 63.1°. At tt and ff the slope therefore accounts for the whole difference. This scaling is a calculation on the runs' figures, not a simulation.
- At ss the benches close the loop on different bands. The loop-gain bench chooses at vdd/2 (0.3325 V at ss) and locks band 3 at 0.294 V, low in the tuning range. The model bench chooses at 0.35 V from its band table, which put ss on band 4 near 0.40 V in the runs of Handoff phase above. Kvco falls as vctrl rises (1.98, 1.86 and 1.71 GHz/V over the three 35 mV spans from 0.315 to 0.42 V in run tt), so band 3 at 0.294 V has the larger gain. The model bench's Kvco at ss was not at hand, so this share is inferred, not measured.

The loop bench chooses its band as the loop-gain bench does, so the loop-gain bench's figures describe the loop that the loop bench closes on transistors. The phase margin is 1 to 4° lower than the model bench's, because the wider crossover sits closer to the filter's pole and the sample-to-pulse delay. Every corner keeps 4 MHz or more inside the row's 6 to 24 MHz.

### Planted filter fault

With `filter_shunt_decade_high` applied by `patch -p1` to a copy of the same tree (copied with `rsync` to /tmp/loopgain-fault, without build and .venv), the bench misses phase_margin at every corner (runs build/work/loopgain/fault-C):

| Figure | tt | ss | ff |
|---|---|---|---|
| C2 as fitted | 1.100 pF | 1.320 pF | 0.880 pF |
| Phase margin (`pm_deg`) | 29.08° | 26.13° | 38.42° |
| Bandwidth (`bw_mhz`) | 12.00 MHz | 10.17 MHz | 8.80 MHz |
| Processor minutes | 2.36 | 2.71 | 2.38 |

## Agreement with the transistor loop

The loop bench runs `model.sampling.step_response` from the transistor loop's first phase error and compares the two trajectories over 40 reference cycles (`model_error_pct`, at most 20%). Two terms of the time-domain loop come from the loop bench only, and the model bench leaves them at zero:

| Parameter | Meaning | How the loop bench measures it |
|---|---|---|
| `ring_offset_hz` | the ring's frequency at the preset vctrl in the whole loop, less 4.0 GHz | rising crossings of phase 1 over the reference cycle before the closing edge of the alignment run, while the pump is still off (`free_running`) |
| `detector_lag_s` | the time by which the held voltage lags ring phase 1 | `crissa.pump.zero_charge_phase` at the preset vctrl and the ring's own amplitude, less the pump curve's own zero over the slope (`model.sampling.detector_lag`) |

The held voltage is then (S/ω0)·sin(ω0·(φ − lag)), and the ring runs at 4.0 GHz + ring_offset_hz + Kvco·(vctrl − preset). The zero-charge phase comes from two sine runs of 8.1 ns at 1 ps steps, with ring phase 1 crossing about 0 and 16 ps ahead of the second sampling edge, as in the detector bench. They cost about 0.6 CPU minutes a corner with the stock ngspice build. The bench prints `zero_charge_ps`, `model_detector_lag_ps` and `model_ring_offset_mhz` with the comparison.

Before these terms the model missed the row at every corner (25.5%, 30.7% and 27.6% at tt, ss and ff). The model corrected about 2.5 ps a cycle faster than the transistors over the first cycles and settled near zero error where the transistors settled near -8 ps. The first difference is the ring's frequency. The preset search puts the ring at 4.000 GHz in the oscillator's own deck, but in the whole loop it ran 1.9 to 2.4 MHz slower at the same band and vctrl, which is 1.9 to 2.4 ps a reference cycle. The lock point confirms it: at tt the loop locked with vctrl 1.3 mV above the preset. The second difference is the detector's timing. The switch, the buffer and the feedthrough set the pump's zero-charge point 4 to 8 ps ahead of the sampling edge, and the model had no such term.

### Attempts

Each attempt was run by `build/work/agreement/attempt.py`, which rebuilds the bench's model inputs from the files of a finished loop run (pump curve, sine slope, pulse timing, filter sweep, Kvco and the alignment run) and compares the model with that run's saved transistor trajectory. The transistor trajectories are those of the loop runs `build/work/loop/final-CORNER` on the schematic (the tt run with 2 fF hold capacitors, ss and ff with 1 fF). The zero-charge phases were simulated on each run's own netlist and corner in `build/work/agreement/zc-CORNER-final` (-7.84, -7.96 and -3.91 ps at tt, ss and ff).

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| none | the model as it was | 25.5% | 30.7% | 27.6% |
| 1 | ring offset only (-2.38, -2.18, -1.87 MHz) | 22.2% | 22.0% | 13.1% |
| 2 | detector lag only (7.75, 7.94, 3.86 ps) | 33.4% | 39.6% | 32.0% |
| 3, kept | ring offset and detector lag | 6.1% | 14.3% | 3.9% |

The lag alone makes the agreement worse, because it moves the settled error to that of the transistors while the model still corrects too fast in the first cycles. Together they keep the model within 2.5 ps of the transistors at every cycle at tt and within 1.6 ps at ff. The largest remaining difference is at ss, where the model gains about 0.8 ps a cycle on the transistors over the first 7 cycles and is 5.7 ps ahead at cycle 7. Its cause was not found. Two candidates remain. The buffer outputs reach -387 mV at the first sampling edge, past the ±0.36 V that the pump curve covers, so the model takes the curve's end charge there. And the ring was still slowing over the cycles before the loop closed (3.9987, 3.9980 and 3.9978 GHz over spans of 3 ns), so its offset may have grown after the measured cycle. The slope at the sampler, the pulse timing and the filter values were left as measured.

A run of the bench as it now stands at tt (`FARM_NGSPICE=0 signoff sim signoff/crissa.toml loop --corner tt`, run `build/work/agreement/loop-tt`, on the working tree after commit 650d641 with 1 fF hold capacitors and the ring's tail-reference filters then in progress) measured a zero-charge phase of -5.94 ps, a lag of 5.78 ps and a ring offset of -2.38 MHz. It gave `model_error_pct` 6.30% with a static error of 5.78 ps, in 20.6 CPU minutes with the stock ngspice build. The bench was not run at ss or ff after this change. Their figures above come from the saved trajectories.

### The detector's limiting

The isolation buffer limits the held difference near ±0.4 V, while the sampled sine (S/ω0)·sin φ reaches about 0.59 V at tt. From 30 ps on, the sine therefore held more than the buffer can, and past about 35 ps it ran beyond the pump curve's end at ±0.415 V, where the model took the curve's end charge. The model now takes the detector's measured transfer, the held voltage against ring phase over the whole ring cycle, in place of the sine. Kpd, the bandwidth and the phase margin still use the slope S of `pump_sine`.

The transfer comes from one walk of ring phase 1's crossing through the whole ring cycle (`crissa.pump.phase_walk`). The ring-like sine is a behavioural source whose crossing after each sampling edge follows a PWL node, so the walk can step finely through the phase window and coarsely elsewhere. Each cycle's held voltage is read 1 ns after its sampling edge, where the pump curve reads its own. The transfer is counted from its rising zero and wrapped into ±125 ps, and the model interpolates it linearly, with the wrap, at the ring's phase in cycles. Parameters fail when the transfer has fewer than 12 points, a gap wider than 31 ps, more than one rising zero, or a falling one at zero error, so a transfer turned over or half a cycle off is refused.

| Bench | Walk | Amplitude | Used for |
|---|---|---|---|
| `model` (run `window`) | 3 lead-in cycles, 39 cycles 2 ps apart from 34 to -42 ps, 14 cycles 12 ps apart | `crissa.pump.RING_AMPLITUDE` | phase window edges (fine cycles only, since phase_ok opens again half a cycle away), the transfer in `parameters.json` and the window's held levels |
| `loop` (run `walk`) | 3 lead-in cycles, 20 cycles 4 ps apart, 14 cycles 12 ps apart | the ring's own swing | the transfer and the detector lag of the comparison |

The pump curve gains four levels at ±0.32 and ±0.40 V of differential input, past the ring's peak, so it reaches the buffer's limit. The time-domain model fails, and with it `model_agreement`, when the transfer holds a voltage past either end of the curve. The detector lag is now taken on the transfer: the pump curve's own zero is put on the transfer's rising stretch in place of dividing it by S.

At tt the model bench (`signoff sim signoff/crissa.toml model --corner tt -j 1 --out build/work/limiting/runs/model-tt`, run from `build/work/limiting/tree`, a copy of commit 3c89a41 with these changes, schematic) gave:

| Figure | Value |
|---|---|
| Held voltage over the cycle (`transfer_low_mv`, `transfer_high_mv`) | -388.9 and 389.9 mV |
| Pump curve's ends (`pump_curve_low_mv`, `pump_curve_high_mv`) | -425.7 and 425.7 mV |
| Slope of the transfer at its zero (`transfer_slope_mv_per_ps`) | 16.08 mV/ps |
| Slope S of `pump_sine` (`sampler_slope_mv_per_ps`) | 14.77 mV/ps |
| Phase window about the held zero | -19.2 to +16.6 ps, zero at +0.64 ps |
| Window's held levels | -243.5 and 258.9 mV |
| Bandwidth, phase margin, cold start, jitter | 12.14 MHz, 67.23°, 2.128 µs, 5.76 ps |
| Processor minutes | 10.58 |

The CI run of commit a6ef8b1 gave the window as -18.9 to +16.9 ps about a zero at +0.52 ps, and 10.75 processor minutes, and the other figures as above. The window run now has 56 measured and lead-in cycles where it had 42. The CI run's own window deck, run again alone (`build/work/limiting/scratch`), took 3.3 processor minutes, so the 14 added cycles cost about a minute a corner, within the swing of the bench's minutes between runs. The held voltage 1 ns after the edge rises 9% faster with phase than S, and only S enters Kpd, so the bandwidth figure may be 9% low. That difference was not looked into.

The loop bench at tt from the CI start of 40 ps (`signoff sim signoff/crissa.toml loop --corner tt -j 1 --out build/work/limiting/runs/loop-tt-40ps`, same tree, schematic) gave `model_error_pct` 6.21% against 10.73% in the CI run of commit a6ef8b1. The first corrections were 1.86 ps for the transistors and 2.19 ps for the model (1.17 times), against 2.40 ps (1.29 times) before. The walk held -398.6 to 399.1 mV at the ring's own amplitude, with the pump curve to ±425.7 mV. The bench took 31.45 processor minutes against 27.24 in CI, of which the walk took about 3 minutes. The bench was not run at ss or ff from 40 ps with this change.

`make -j2 agreement` runs the loop bench from 20 and 80 ps at tt and ss, each in its own folder under `build/agreement/` with `CRISSA_START_ERROR_PS` set, and `benches/loop.py --agreement` writes the table to `build/agreement/agreement.md`. The first correction is how far the error moves toward zero over the first reference cycle.

## Phase noise by the impulse sensitivity function

`make isf CORNER=C MODEL_RUN=DIR` estimates the ring's own phase noise with the time-variant model of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", section IV), as a check on the linear ring-node term above. DIR is the `--out` folder of a finished model bench run at the same corner (its `spec/model/C` folder also works). The target reads that run's header, cells and `parameters.json`, so the ring it kicks is exactly the netlist that the run measured, at the run's preset band and vctrl. A missing or garbled file stops it with a message naming the file. The results go to `ISF_OUT` (default `build/isf/C`), with every kick and held point in `isf.json`. The target gates nothing.

One transient of the ring with its loads (`isf_kicks`, the oscillator bench's ring deck, trap integration, steps of at most 1.25 ps and 200 a cycle) runs 24 free cycles and then 34 current pulses into p1, 7 cycles apart. Each pulse is a 4 ps trapezoid carrying 1% of C·V, with C the linear ring's node capacitance from `parameters.json` and V the peak-to-peak swing of p1 in the model run's lock run. The first two kicks land at the same phase near the peak of the ISF, the second with twice the charge, and the other 32 step through the cycle. For each kick, lines through the settled zero crossings of p1 - n1 in the 5 cycles before and after it (both edges, the 2 cycles after the kick left out while the amplitude recovers) give the lasting shift, and the shift over the charge is Γ/q_max at the kick's phase. Phases are counted from the rising crossing of p1 - n1. q_max cancels from every result, so only Γ/q_max is printed.

One `.noise` deck (`isf_noise`) holds the stage that drives p1 at 12 even phases of the last free cycle. Every terminal, the outputs included, is held by a source at its voltage from the transient, so each device sits at the bias of that moment, and the noise current into an output is the current in its source near the carrier. This is the noise-modulating function of each output. The single-sideband noise is then

    L(Δf) = Σ over the 2N nodes of (1/2π)·∫ (Γ(x)/q_max)²·S_i(x) dx / (2·(2πΔf)²)

with S_i one-sided. This is the paper's equation with Γ_rms² replaced by the cycle average of Γ²·S_i, and it follows from the excess phase φ = (1/q_max)·∫Γ·i dτ. The six nodes are taken as uncorrelated. The partner output's ISF is that of p1 half a cycle later, by the ring's symmetry, and the other two stages contribute as the first. `isf_l_1mhz_correlated_dbc` keeps the correlation between the two outputs of a stage, from a third noise run of their difference. The estimate counts white noise near the carrier only. The up-conversion of flicker noise through the ISF's mean stays in the model's tail and bias terms.

The closed-loop share shapes the ISF density by |1/(1 + L)|² with the run's loop parameters and integrates it from 10 kHz to 100 MHz, exactly as the model bench integrates its ring-node term, which is printed alongside.

### Results on the ring of commit 3c89a41

The working tree's ring was being redesigned, so the three model runs were made in a copy of commit 3c89a41 (`git archive 3c89a41`, in `build/work/isf/tree-3c89a41`) with `signoff sim signoff/crissa.toml model --corner C -j 1 --out build/work/isf/model-C`. The target then ran as `make isf CORNER=C MODEL_RUN=build/work/isf/model-C ISF_OUT=build/work/isf/isf-C`. Every figure comes from the schematic, and the phase noise and jitter are estimates.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, vctrl | 12, 0.3775 V | 5, 0.3757 V | 24, 0.3301 V |
| Kick charge | 0.0900 fC | 0.0811 fC | 0.1003 fC |
| Γ_rms/q_max of p1 | 6.86e13 rad/C | 7.59e13 rad/C | 5.68e13 rad/C |
| Mean of Γ/q_max (c0/2) | 5.6e11 rad/C | 1.3e12 rad/C | 1.8e11 rad/C |
| Shift at twice the charge over twice the shift | 0.994 | 0.997 | 0.996 |
| Crossing fit, rms | 0.09 fs | 0.21 fs | 0.09 fs |
| Noise current into p1 over the cycle | 4.2 to 8.3 pA/√Hz | 4.6 to 8.3 pA/√Hz | 4.0 to 8.6 pA/√Hz |
| L at 1 MHz, ISF (outputs correlated) | -78.0 dBc/Hz (-77.9) | -76.9 dBc/Hz (-76.8) | -79.5 dBc/Hz (-79.4) |
| L at 10 MHz, ISF | -98.0 dBc/Hz | -96.9 dBc/Hz | -99.5 dBc/Hz |
| L at 1 MHz, model's ring-node term | -73.3 dBc/Hz | -72.3 dBc/Hz | -73.9 dBc/Hz |
| Model over ISF, 1 MHz to 100 MHz | 4.75 dB | 4.61 dB | 5.62 dB |
| Ring nodes' jitter in the closed loop, ISF | 2.84 ps | 3.58 ps | 2.72 ps |
| Ring nodes' jitter, model (`rj_ring_nodes_ps`) | 4.91 ps | 6.09 ps | 5.19 ps |
| Processor minutes of the target | 6.7 | 6.6 | 7.4 |

The model bench runs took 9.7, 10.0 and 15.0 processor minutes at tt, ss and ff on a shared machine, and gave total jitter estimates of 5.76, 6.94 and 6.08 ps. The linear model's ring-node term therefore sits 4.6 to 5.6 dB above the ISF estimate at every offset, because both fall as 1/f², and the ring's share of the jitter would be 0.52 to 0.59 of the model's. The model bench's figures stay as they are, because the ISF estimate leaves out flicker up-conversion and the correlation between nodes of different stages, and it has not been checked against a periodic noise analysis, which ngspice lacks.

### Design failures met

- A single line with a quadratic drift through every crossing of the run left 36 fs rms of misfit at tt, because the period settles by a few parts in 10⁵ over the 60 ns. Lines local to each kick fit within 0.1 fs.
- The first schedule put the double kick after the others. The ring ran 2·10⁻⁴ faster than in the model's lock run, so it landed 16° away from its partner on a steep part of the ISF and read a ratio of 0.39. The double kick now follows the first kick by 7 cycles, within about a degree of it.
- At ss one kick's pulse was centred on a falling crossing, which it moved by part of its shift, and that crossing entered the line before the kick (4.8 fs rms of misfit, and that kick's shift read 0.67 of its value). Crossings within 5% of a cycle before a kick are now left out.

The four runs were made on the same tree by the target's run rules, two at a time (`make -o .venv/ready agreement-CORNER-Nps` in `build/work/limiting/tree`, runs in `build/work/limiting/tree/build/agreement/`, schematic), and the table by its last step. Each `model_error_pct` is a share of that run's own start error.

| Corner | Start error | model_error_pct | First correction, transistors | First correction, model | Model over transistors |
|---|---|---|---|---|---|
| tt | 20 ps | 8.99% | 1.10 ps | 1.51 ps | 1.37 |
| tt | 80 ps | 7.19% | 1.74 ps | 2.17 ps | 1.25 |
| ss | 20 ps | 3.22% | 0.49 ps | 0.68 ps | 1.39 |
| ss | 80 ps | 5.00% | 1.09 ps | 1.40 ps | 1.27 |

From 80 ps at ss the agreement is 5.00%, where the sampled sine gave 19.96%. At ss the walk held -320.8 to 320.8 mV against a pump curve to ±408 mV. The model still corrects 1.25 to 1.39 times as fast as the transistors in the first cycle, and most so from 20 ps, where the held voltage lies on the transfer's straight part. The rest of that excess therefore does not come from the limiting, and its cause was not found. The four runs took 32.42, 30.79, 33.51 and 34.67 processor minutes. The table will change with the new ring and should be made again on it.

## The stage's noise probes after the tails were split

The model bench reads the noise of each stage tail device by name from a noise run of one stage (`onoise_n.xs.nts` and so on). When the stage's tails and pairs were split into instances, the names became Nts_1 to Nts_4 and the run stopped with "no such vector onoise_n.xs.nts" (margins run of commit ab695b8 at tt, build/margins/model-tt in that tree). The bench now probes every instance of the two tail groups and adds their noise in power, which is the noise of the single device it replaced. A test checks the probed names against every device of `ring_stage` whose gate is vbs or vbx, so a renamed tail fails in the tests and not in a sign-off run.

# Crissa

Crissa is a 4.0 GHz sub-sampling PLL that clocks a high-speed data converter. It is designed at
transistor level on the ASAP7 FinFET models for 0.7 V ±5% and -40 to 125 °C, and it is signed off
before layout. A 250 MHz reference samples the oscillator's own waveform, so the detector sees the
oscillator's phase directly and the loop locks the 16th harmonic of the reference with no divider
in its path. A helper frequency loop with a divide-by-16 chain brings the oscillator to the right
harmonic at start-up and after a loss of lock, and is then powered down except for its divider.

## Block diagram

```
 ref_in --50 ohm--[refbuf]--ref_clk---------------------------> logic clock (ref_clk_logic)
  (pin)            self-biased          |                |
                   inverter             v                v
                                   [sspd] buffer x2   [pfd] <-- div_clk --+
                                   PMOS samplers        |                 |
                                   Gm pump              v                 |
                                        |            [dzpump]             |
                                        v               |                 |
                                      vctrl <-----------+                 |
                                        |                                 |
                                  [loopfilter]                            |
                                  R1-C1 || C2                             |
                                        |                                 |
                                        v                                 |
  band[4:0] ------------------------> [ring] 3 CML stages, R loads,       |
                                        |   steered tails, cap bands      |
                      phase 1 ----------+--> [outbuf] --> out_p, out_n    |
                      phase 1 ---> [sspd]                                 |
                      phase 2 ---> [divider] CML-to-CMOS, TSPC /2 x4 -----+--> div4_clk to logic
  [bias] beta multiplier --> every analog block
```

## Results

The loop, oscillator, detector, tone and spur figures come from the schematic in ngspice, and the
bandwidth, phase margin, cold start and jitter from the phase-domain model with parameters that the
model bench measures on the schematic at the same corner. None comes from an extracted layout,
because nothing is drawn on ASAP7; every corner carries the doubled wire load of 0.3 fF a local net.
The figures were made at commit ad9fd9b with ngspice's stock build, by
`signoff sim signoff/crissa.toml BENCH --corner CORNER` for the benches loop, model, tone and pdcp,
and by the same command for osc after the bias change of that commit. CI runs the same benches in
`signoff run signoff/crissa.toml` and prints each bench's processor minutes and their sum.

![Tuning curves at tt, ss and ff](doc/tuning.png)

![Lock transient at tt, ss and ff, with the model](doc/lock.png)

![Phase noise by source at tt, an estimate](doc/phase_noise.png)

### Whole transistor loop (schematic)

From a preset band and vctrl with a 40 ps phase error and 120 reference cycles, with the lock logic
running in Icarus inside the deck (helper off, sampling pump on).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Locked (`locked`) | 1 | 1 | 1 | 1 |
| Lock flag of the logic (`logic_locked`) | 1 | 1 | 1 | 1 (the project's own row) |
| Settling (`settle_cycles`, reference cycles) | 9 | 10 | 12 | at most 40 |
| Static phase error (`static_error_ps`) | 5.8 ps | 8.3 ps | 4.4 ps | at most 15 ps |
| Model against transistors on the step (`model_error_pct`) | 6.6% | 13.6% | 3.6% | at most 20% |
| Power (`power_mw`) | 2.68 mW | 2.30 mW | 3.12 mW | at most 12.5 mW at tt |
| Output swing, differential peak-to-peak (`out_swing_mv`) | 631 mV | 624 mV | 557 mV | at least 300 mV |
| Slope at the sampler (`sampler_slope_mv_per_ps`) | 15.0 mV/ps | 13.1 mV/ps | 14.8 mV/ps | at least 8 mV/ps (the project's own row) |
| Preset band and vctrl | 12, 0.374 V | 5, 0.373 V | 25, 0.393 V | |

The power covers every analog block with the helper's PFD and pump off. The logic's power is not
included.

### Model (model with measured parameters)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth (`bw_mhz`) | 12.1 MHz | 10.8 MHz | 7.2 MHz | 6 to 24 MHz |
| Phase margin (`pm_deg`) | 67.2° | 66.4° | 64.1° | at least 50° |
| Cold start, band search included (`lock_us`) | 1.92 µs | 2.45 µs | 2.07 µs | at most 3 µs |
| Random jitter, 10 kHz to 100 MHz, estimate (`rj_ps`) | 5.82 ps | 6.79 ps | 6.92 ps | at most 5 ps (not met) |

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis. Flicker noise uses the BSIM-CMG defaults, because the ASAP7 model cards set
no noise parameters. The ring's node noise alone gives 4.9 to 5.9 ps, and `doc/notes/model.md`
records the three attempts and the sources. The cold start runs the logic's RTL in Icarus against
the model's plant with the corner's measured figures.

### Oscillator, tone and spur (schematic)

The ring with its real loads (sampler, output buffer, divider).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest band at vctrl 0.2 V (`osc.f_low_ghz`) | 2.05 GHz | 1.45 GHz | 3.14 GHz | at most 3.5 GHz |
| Highest band at vctrl 0.5 V (`osc.f_high_ghz`) | 7.34 GHz | 5.36 GHz | 10.5 GHz | at least 4.5 GHz |
| Least overlap of adjacent bands (`osc.overlap_pct`) | 58.5% | 59.4% | 59.7% | at least 25% |
| Kvco at the band nearest 4 GHz (`osc.kvco_ghz_per_v`) | 1.91 GHz/V | 2.11 GHz/V | 1.65 GHz/V | |
| Drift margin over temperature and supply (`osc.drift_margin_mv`) | 46.2 mV | 25.0 mV | 109.0 mV | at least 0 mV (the project's own row) |
| Tone sideband against R²/27·(ω0/Δω)² (`tone.shaping_error_db`) | 3.17 dB | 3.74 dB | 2.82 dB | at most 2 dB (not met) |
| Reference spur (`pdcp.spur_dbc`) | -57.3 dBc | -59.9 dBc | -59.0 dBc | at most -35 dBc |

The tone's direct sideband falls short of the linearised ring because the ring limits hard (GmR of
3.8 to 5.7 at the zero crossing against 2), so the tone splits into two sidebands of nearly equal
size. `doc/notes/ring.md` records the attempts.

### Logic

The logic bench (`logic.failures`, 0 of 416 cases and sweep points missed, in its run at commit
b99c293) and the reset test (`reset.unknown_outputs`, 0) run in Icarus. `doc/logic.md` gives the pins, the register map and the
operating sequence.

Rows that are not met, and parts that are not built yet (the mismatch bench, the OpenROAD flow, the
planted faults, the crossings of every block and the single-load margins), are listed in
`signoff/pending`. The design review's findings and the runs that cover them are in
`doc/design_review.rst`, and each block's design notes are in `doc/notes/`.
`make plots RUN="..."` draws the tuning and lock plots from the last sign-off run, and
`doc/phase_noise.py` draws the phase noise from a model bench run.

## Using it

The machine needs ngspice with its Icarus bridge, Icarus Verilog, Yosys, the ASAP7 models under
`$PDK_ROOT` and `signoff`, the project's sign-off command. The Python environment (NumPy, SciPy,
control, Matplotlib, pytest and cocotb) is built from `requirements.txt`. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/crissa.toml` is signed off; `SIGNOFF OPEN` means that every miss is on the pending list.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | builds the Python environment and runs the whole transistor loop at the typical corner, printing its results |
| `make test` | builds the Python environment and runs the tests of the measurement code |

`make BENCH CORNER=ss` runs one bench at one corner (for example `make osc CORNER=ff`), and
`make signoff` runs the whole sign-off. `signoff/pending` lists every row that is not met yet and
every part that is not built yet.

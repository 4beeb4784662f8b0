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

Every figure comes from the schematic in ngspice; none comes from the model, which is not built
yet, and none from an extracted layout, because nothing is drawn on ASAP7. The figures below were
made at commit bbb4830 by `signoff sim signoff/crissa.toml loop --corner CORNER` (at tt this is
`make main`) and `signoff sim signoff/crissa.toml osc --corner CORNER`, except the sampler slope,
which the loop bench's present fit (three samples around each crossing) took from the waveforms of
those runs. A run of `.ci/run` in a fresh clone of commit 3a808a4 printed the same figures, the
sampler slope included. CI runs the same benches in `signoff run signoff/crissa.toml` and prints
each bench's wall time. In that run the whole job took 50 minutes, of which the loop bench took 45
to 50 minutes a corner and the oscillator bench 17 to 25.

![Tuning curves at tt, ss and ff](doc/tuning.png)

![Lock transient at tt, ss and ff](doc/lock.png)

### Whole transistor loop

From a preset band and vctrl with a 40 ps phase error, helper PFD and pump off, 120 reference
cycles.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Locked (`locked`) | 1 | 1 | 1 | 1 |
| Settling (`settle_cycles`, reference cycles) | 6 | 7 | 9 | at most 40 |
| Static phase error (`static_error_ps`) | 7.7 ps | 10.6 ps | 7.0 ps | at most 15 ps |
| Power (`power_mw`) | 2.61 mW | 2.19 mW | 3.06 mW | at most 12.5 mW at tt |
| Output swing, differential peak-to-peak (`out_swing_mv`) | 631 mV | 627 mV | 557 mV | at least 300 mV |
| Slope at the sampler (`sampler_slope_mv_per_ps`) | 10.4 mV/ps | 8.9 mV/ps | 10.3 mV/ps | at least 8 mV/ps (the project's own row) |
| Preset band and vctrl | 12, 0.335 V | 5, 0.328 V | 25, 0.360 V | |

The power covers every analog block with the helper's PFD and pump off; the logic is not built
yet and is not included.

### Oscillator

The ring with its real loads (sampler, output buffer, divider), from the oscillator bench.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest band at vctrl 0.2 V (`f_low_ghz`) | 2.08 GHz | 1.47 GHz | 3.20 GHz | at most 3.5 GHz |
| Highest band at vctrl 0.5 V (`f_high_ghz`) | 7.66 GHz | 5.58 GHz | 11.0 GHz | at least 4.5 GHz |
| Least overlap of adjacent bands (`overlap_pct`) | 57.8% | 58.7% | 58.9% | at least 25% |
| Kvco at the band nearest 4 GHz (`kvco_ghz_per_v`) | 1.95 GHz/V | 2.20 GHz/V | 1.54 GHz/V | |
| Bands in order, band 0 fastest (`band_monotonic`) | 1 | 1 | 1 | 1 (the project's own row) |
| Drift margin over temperature and supply (`drift_margin_mv`) | 92.5 mV | 73.1 mV | 85.0 mV | at least 0 mV (the project's own row) |

Rows that are not met, and parts that are not built yet (the logic, the phase-domain model with
its bandwidth, phase margin, cold start and jitter, the mismatch, spur and tone benches, the
OpenROAD flow and the planted faults), are listed in `signoff/pending`. The design review's
findings and the runs that cover them are in `doc/design_review.rst`, and each block's design notes
are in `doc/notes/`. `make plots RUN="..."` draws the two plots from the last sign-off run.

## Using it

The machine needs ngspice, the ASAP7 models under `$PDK_ROOT` and `signoff`, the project's
sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run signoff/crissa.toml` is
signed off; `SIGNOFF OPEN` means that every miss is on the pending list.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | builds the Python environment and runs the whole transistor loop at the typical corner, printing its results |
| `make test` | builds the Python environment and runs the tests of the measurement code |

`make BENCH CORNER=ss` runs one bench at one corner (for example `make osc CORNER=ff`), and
`make signoff` runs the whole sign-off. `signoff/pending` lists every row that is not met yet and
every part that is not built yet.

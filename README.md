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
yet, and none from an extracted layout, because nothing is drawn on ASAP7. The loop figures were
made by `signoff sim signoff/crissa.toml loop --corner CORNER` (at tt this is `make main`), and
the oscillator figures by `signoff sim signoff/crissa.toml osc --corner CORNER`. CI runs the same
benches in `signoff run signoff/crissa.toml`.

### Whole transistor loop

From a preset band and vctrl with a 40 ps phase error, helper PFD and pump off, 120 reference
cycles.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Locked (`locked`) | 1 | 1 | 1 | 1 |
| Settling (`settle_cycles`, reference cycles) | 5 | 7 | 7 | at most 40 |
| Static phase error (`static_error_ps`) | 7.6 ps | 9.9 ps | 6.9 ps | at most 15 ps |
| Power (`power_mw`) | 2.60 mW | 2.20 mW | 3.00 mW | at most 12.5 mW at tt |
| Output swing, differential peak-to-peak (`out_swing_mv`) | 631 mV | 624 mV | 556 mV | at least 300 mV |
| Slope at the sampler (`sampler_slope_mv_per_ps`) | 10.2 mV/ps | 8.7 mV/ps | 9.7 mV/ps | at least 8 mV/ps |
| Preset band and vctrl | 12, 0.327 V | 6, 0.357 V | 24, 0.346 V | |
| Bench wall time on one core | 15 min | 16 min | 15 min | |

The power covers every analog block with the helper's PFD and pump off; the logic is not built
yet and is not included.

### Oscillator

The ring with its real loads (sampler, output buffer, divider), from the oscillator bench.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest band at vctrl 0.2 V (`f_low_ghz`) | 2.09 GHz | 1.54 GHz | 3.09 GHz | at most 3.5 GHz |
| Highest band at vctrl 0.5 V (`f_high_ghz`) | 7.74 GHz | 5.73 GHz | 11.0 GHz | at least 4.5 GHz |
| Least overlap of adjacent bands (`overlap_pct`) | 61.8% | 55.7% | 66.3% | at least 25% |
| Kvco at the band nearest 4 GHz (`kvco_ghz_per_v`) | 2.09 GHz/V | 2.10 GHz/V | 1.80 GHz/V | |
| Bands in order, band 0 fastest (`band_monotonic`) | 1 | 1 | 1 | 1 (the project's own row) |
| Drift margin over temperature and supply (`drift_margin_mv`) | -130 mV | -62 mV | -344 mV | at least 0 mV (the project's own row, not met) |
| Bench wall time on one core | 16 min | 17 min | 13 min | |

Rows that are not met, and parts that are not built yet (the logic, the phase-domain model with
its bandwidth, phase margin, cold start and jitter, the mismatch, spur and tone benches, the
OpenROAD flow and the planted faults), are listed in `signoff/pending`. The design review's
findings and the runs that cover them are in `doc/design_review.rst`, and each block's design notes
are in `doc/notes/`.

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

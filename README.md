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

Every figure names the run that made it and whether it comes from the schematic or the model.
Nothing is drawn on ASAP7, so no figure comes from an extracted layout.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Loop locked at tt | not run yet | 1 | `make main` | schematic |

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

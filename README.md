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

`doc/datasheet.md` is the user's datasheet. Its results table, written by `doc/margins.py`, gives every row of the specification and of the project's own configuration at tt, ss and ff, at the single wire load of 0.15 fF a local net and at the doubled load of 0.3 fF that is signed off, with the margin of each. The loop, oscillator, detector, tone and spur figures come from the schematic in ngspice. The bandwidth, phase margin, cold start and jitter come from the phase-domain model, with parameters that the model bench measures on the schematic at the same corner. The flow's figures come from the routed logic. None comes from an extracted layout, because nothing analog is drawn on ASAP7. The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis.

![Tuning curves at tt, ss and ff](doc/tuning.png)

![Lock transient at tt, ss and ff, with the model](doc/lock.png)

![Phase noise by source at tt, an estimate](doc/phase_noise.png)

![The routed control logic](doc/logic_layout.png)

Rows that are not met stay in `signoff/pending`, the one list that CI prints, each with its best figure. The tone shaping is out of reach after three recorded attempts, and `doc/notes/out_of_reach.md` gives the analysis. The random jitter has three recorded attempts too, but a ring with more signal current, which the power limit allows, has not been tried, so it stays unmet and is not out of reach. The project's own row for the bias outputs' spread under mismatch misses its 20% at ff (20.9%), and the bias notes record its three attempts. Every one of the mismatch bench's 30 seeds now has a lock point at every corner, and the static phase error under mismatch is 5.85 to 7.55 ps against its 15 ps, because the sampling switches now take a clock whose delay follows the isolation buffer's (`doc/notes/mismatch.md`). The phase window holds its edges in time, and the lock flag needs 64 good cycles (`doc/notes/phasewin.md`, `doc/logic.md`). The blocks at the crossings of the specification's ranges are in `doc/crossings.md`, the planted faults in `doc/notes/faults.md`, the design review's findings in `doc/design_review.rst`, and each block's design notes in `doc/notes/`.

### Release check

`signoff run signoff/crissa.toml --release` was run once, on the work tree of 2026-12-22, with the stock ngspice build. That tree differs from commit 863b0de only by the wire loads on bias_tb's output nets and the loop bench's second try with half the step, which its runs did not need. A release run allows no open item, so its verdict is FAIL while the three rows below stay unmet. It printed these lines. The N/A lines of the Liberty checks, which have nothing to judge in a configuration of analog blocks, are left out, and each item line is cut before the pending row's reason that signoff quotes after it.

```
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         33 of 36 items passed, 2472 s
        fail ring_shaping: 3.74485 dB (at most 2) at ss; 3 values from 2.8168 to 3.7449, 3 outside
        error static_phase_error_mismatch: 2 of 3 runs gave no value: at tt, the command of bench mismatch exited with 1
        fail jitter: 6.95562 ps (at most 5) at ss; 3 values from 5.8 to 6.9556, 3 outside
N/A   goals        no [[goal]] has a bound
PASS  faults       4 of 4 items passed, 1229 s
SIGNOFF FAIL crissa (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The mismatch bench gave no value at tt and ff because some of its 30 seeds had no lock point, which fails the bench. The bias was redesigned after this run, and `doc/notes/mismatch.md` gives the bench's figures before and after. The four planted faults were each caught by the row they aim at.

## Using it

The machine needs ngspice with its Icarus bridge, Icarus Verilog, Yosys, OpenROAD with the stock
flow scripts under `$FLOW_HOME`, the ASAP7 models under `$PDK_ROOT` and `signoff`, the project's
sign-off command. The Python environment (NumPy, SciPy,
control, Matplotlib, pytest and cocotb) is built from `requirements.txt`. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/crissa.toml` is signed off; `SIGNOFF OPEN` means that every miss is on the pending list.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | builds the Python environment and runs the whole transistor loop at the typical corner, printing its results |
| `make test` | builds the Python environment and runs the tests of the measurement code |

`make BENCH CORNER=ss` runs one bench at one corner (for example `make osc CORNER=ff`), `make flow`
runs the logic through the OpenROAD flow, and `make signoff` runs the whole sign-off. `make -j6 margins`
reruns every row's bench at the single wire load of 0.15 fF (about two processor hours), and
`make margins-table RUN="..." SINGLE_RUN="..."` then writes the datasheet's results table from the
last sign-off run and those runs. `make -j4 mismatch-loop SEEDS="18 9 10 4"` runs the whole transistor loop at tt with the threshold offsets of those mismatch seeds, and `make -j4 mismatch-shares CORNER=tt` runs the mismatch bench with the offsets on one device group at a time (outside CI, about 25 processor minutes a seed). `signoff/pending` lists every row that is not met, with its best figure.

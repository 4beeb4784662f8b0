# Crissa

Crissa is a 4.0 GHz sub-sampling PLL that clocks a high-speed data converter. A 250 MHz reference
samples the oscillator's own waveform, so the detector sees the oscillator's phase directly and the
loop locks the 16th harmonic of the reference with no divider in its path. A helper frequency loop
with a divide-by-16 chain brings the oscillator to the right harmonic at start-up and after a loss of
lock, and is then powered down except for its divider. Control logic searches the oscillator's band,
hands the loop from the helper to the sampling detector and watches the lock. The design is
transistor-level SPICE on the ASAP7 FinFET models for 0.7 V ±5% and -40 to 125 °C. It is a schematic:
nothing analog is drawn on ASAP7, and it is not signed off while the rows below stay unmet.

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

Every figure below is the worst over the tt, ss and ff corners with the doubled wire load of
0.3 fF a local net. They come from the sign-off run of `.ci/run` on a clean clone of commit f2aea48
(build/signoff/crissa/spec/BENCH/C in that clone), on the circuits described here. "Schematic"
figures come from ngspice, "model" figures from the phase-domain model with parameters that its
bench measures on the schematic at the same corner. None comes from an extracted layout. The jitter
is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise
analysis.

| Figure | Limit | Worst figure | At | Source | Status |
|---|---|---|---|---|---|
| Output frequency in lock | 16 × 250 MHz | 4.00000 GHz | every corner | schematic, loop bench | locked |
| Output range, lowest band's lowest frequency | at most 3.5 GHz | 3.081 GHz | ff | schematic, osc bench | met |
| Output range, highest band's highest frequency | at least 4.5 GHz | 5.043 GHz | ss | schematic, osc bench | met |
| Random jitter, 10 kHz to 100 MHz (estimate) | at most 5 ps rms | 2.87 ps | ss | model | met, and the 4 ps stretch row |
| Reference spur | at most -35 dBc | -59.8 dBc | ss | schematic, pdcp bench | met |
| Static phase error | at most 15 ps | 3.64 ps | ss | schematic, loop bench | met |
| Static phase error under mismatch (mean + 3σ, 30 seeds) | at most 15 ps | 9.28 ps | ff | schematic, mismatch bench | met |
| Settling from a 40 ps error to within 10 ps | at most 40 cycles | 5 cycles | ff | schematic, loop bench | met |
| Power in lock, helper off | at most 12.5 mW at tt | 5.49 mW | tt | schematic, loop bench | met |
| Cold-start lock time, band search included | at most 3 µs | 2.22 µs | ss | model with the logic's RTL | met |
| Loop bandwidth (open loop's unity-gain frequency) | 6 to 24 MHz | 10.61 to 19.19 MHz | ff, tt | model on the loop-gain bench's parameters | met |
| Phase margin | at least 50° | 62.3° | ss | model on the loop-gain bench's parameters | met |

The static phase error is taken between the detector's two inputs, from the mid-swing rise of
ref_clk to ring phase 1's zero crossing. Against the sampling switches' own gate clock (`sck`, two
inverters later) the loop bench gives -8.08 ps at tt.

The bandwidth and phase margin rows are judged on the loop-gain bench, which measures Kvco at the
preset band and vctrl, the detector's gain, the pulse timing and the filter in a few short runs. The
model bench prints its own figures beside its jitter and cold start, and `doc/datasheet.md` (Loop
gain) sets both side by side with the reason for their difference.

These rows are not met and stay in `signoff/pending`, the one list that CI prints:

| Row | Limit | Worst figure | State |
|---|---|---|---|
| `ring_swing_mismatch` (the project's own row) | at least 80% | 50.9% at ff | Unmet. The ring's reference mirrors still carry most of the swing's spread, and the ring runs 6.4 to 9.7% sigma off its nominal frequency at the preset band and vctrl. Two recorded attempts in `doc/notes/ring.md` (Swing under mismatch), the first of them in the circuit. |
| `ring_shaping` | at most 2 dB | 3.23 dB at ss | Out of reach after three recorded attempts. The ring limits hard, so a small current tone splits into two near-equal sidebands (`doc/notes/out_of_reach.md`). |

The pending list also holds the planted layout fault `layout_hold_margin_sign`, whose slip the
present logic no longer turns into a hold miss (`doc/notes/faults.md`), and the passive crossings of
three block benches, which signoff cannot run and which ran outside CI (`doc/crossings.md`).
`signoff run signoff/crissa.toml` therefore ends with `SIGNOFF OPEN`: every miss is on the pending
list, and the run is not a sign-off. Only a last line of `SIGNOFF PASS` is signed off.

The plots below were drawn from the run of `.ci/run` on a clean clone of commit 3c89a41, before
the ring was scaled.

![Tuning curves at tt, ss and ff](doc/tuning.png)

![Lock transient at tt, ss and ff, with the model](doc/lock.png)

![Phase noise by source at tt, an estimate](doc/phase_noise.png)

![The routed control logic](doc/logic_layout.png)

Each plot names the run that drew it. The tuning curves, the lock transient and the phase noise by
source come from the run above (the phase noise from the model bench at tt), and the routed logic
from the flow run printed on it.

## Using it

The machine needs ngspice 45 with its Icarus bridge, Icarus Verilog, Yosys, OpenROAD with the stock
flow scripts under `$FLOW_HOME`, the ASAP7 models under `$PDK_ROOT`, and `signoff`, the project's
sign-off command, which the project needs as a tool. The Python environment (NumPy, SciPy, control,
Matplotlib, pytest and cocotb) is built from `requirements.txt`.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make main` | builds the Python environment and runs the whole transistor loop at tt, printing its progress, then the lock, the output frequency in lock and every figure with the rows it judges |
| `make test` | builds the Python environment and runs the tests of the measurement code, the model and the logic |

`make help` lists every target, bench and corner. `make BENCH CORNER=C` runs one bench at one
corner (for example `make osc CORNER=ff`), `make signoff` runs the whole sign-off as CI does (about
an hour on 8 cores), and `make pending` prints the rows not met.

The benches and the rows they hold are listed in `doc/datasheet.md` (Results), which is the user's
datasheet with pins, registers and the operating sequence. `doc/logic.md` describes the control
logic and its bench, `doc/ring.md` the ring, `doc/crossings.md` the blocks at the crossings of the
specification's ranges, `doc/notes/faults.md` the planted faults, `doc/design_review.rst` the design
review's findings with the tests that cover them, and `doc/notes/` each block's design notes and
failures.

### Longer runs outside CI

`make -j6 margins` reruns every row's bench at the single wire load of 0.15 fF (about two processor
hours), and `make margins-table RUN="..." SINGLE_RUN="..."` then writes the datasheet's results
table from the last sign-off run and those runs. `make -j4 mismatch-loop SEEDS="18 9 10 4"` runs the
whole transistor loop with the threshold offsets of those mismatch seeds, and
`make -j4 mismatch-shares CORNER=tt` runs the mismatch bench with the offsets on one device group at
a time (about 25 processor minutes a seed). `make -j7 acquire MODEL_RUNS=build/signoff/crissa/spec/model`
runs the whole transistor top with the control logic from its reset at tt, ss and ff, from the band
that the model's search chose and from its faster neighbour, and once through the band search at tt
(about 75 processor minutes a run, and twice that for the search).

## Release check

`signoff run signoff/crissa.toml --release` was last run on 2026-12-22, on the circuits of commit
863b0de. It is older than the circuits above: the bias, the detector's sampling clock, the phase
window, the pump fixture, the helper bench and the logic have changed since, so its figures are out
of date, and it was not run again. A release run allows no open item, so it ends with
`SIGNOFF FAIL` while the rows above stay unmet. That run caught each of its four planted faults.

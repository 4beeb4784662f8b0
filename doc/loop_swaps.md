# Closing the loop block by block

The loop was first closed at the typical corner with behavioural blocks, and the blocks were then
replaced by their transistor versions, with the loop run again after each swap. The behavioural
blocks and the script that runs them are in `dev/behavioural/`. They serve development only and
are never part of the product or of CI. Each run is `benches/loop.py` at tt, driven by
`dev/behavioural/run_loop.py RUN_FOLDER BLOCKS`, which places the named behavioural blocks ahead of
the transistor netlist (ngspice keeps the first definition of a subcircuit). The two rows with every block on
transistors were made by `signoff sim signoff/crissa.toml loop --corner tt` instead. Every figure
below comes from the schematic, in development runs outside CI.

| Behavioural blocks | locked | settle_cycles | static_error_ps | Slope at the sampler (mV/ps) |
|---|---|---|---|---|
| ring, sspd, refbuf, bias, divider, pfd, dzpump, outbuf | 1 | 4 | 3.7 | 10.0 |
| ring, sspd, bias, divider, pfd, dzpump, outbuf | no result | | | |
| ring, bias, divider, pfd, dzpump, outbuf | 1 | 5 | 4.1 | 16.4 |
| bias, divider, pfd, dzpump, outbuf | 1 | 23 | 6.3 | 11.7 |
| none (every block on transistors) | 1 | 25 | 7.4 | 10.2 |
| none, with the preset from the corrected oscillator bench | 1 | 5 | 7.6 | 10.2 |

## Notes on the swaps

With every block behavioural, the loop settles in 4 cycles, as the plan's 12.8 MHz bandwidth
predicts. The static error of 3.7 ps is of the order of the ideal track-and-hold's RC lag (100 Ω
into 50 fF, 5 ps). This row was run again with the final bench (`dev/behavioural/run_loop.py
RUN_FOLDER` with its default blocks); an earlier run of the first bench draft gave 5.1 ps.

The transistor reference buffer with the behavioural detector stopped with "timestep too small" at
1 ns, at the loop filter's preset source. The ideal switch and transmission line of the
behavioural detector do not solve beside the buffer's sharp edges. That step was skipped, and the
detector was swapped in together with the buffer.

With the transistor detector and buffer on the behavioural ring, the loop settles in 5 cycles and
the static error is 4.1 ps. The behavioural ring's steeper slope (16.4 mV/ps) raises the loop gain.

With the transistor ring, settling first took 23 to 25 cycles. The ring in the loop ran 0.29%
slower than in the oscillator bench at the same band and vctrl, so the error grew from 40 to 45 ps
before the loop turned it, and vctrl then had to move by about 6 mV through the R1-C1 integrator.
The cause was the top netlist's wire load on the ring phases, which the oscillator bench left out
(see the loop bench's design notes). With that load in the oscillator bench, the preset matches the
loop and the transistor loop settles in 5 cycles at tt. The static error then matches the
detector's own zero-charge phase (-7.2 ps at tt in `sspd_tb`).

The whole transistor loop needs `.options rshunt=1e9` for its operating point. Without it ngspice
fails every homotopy, with no single block at fault. The 1 GΩ shunts leak at most 0.7 nA, which is
negligible against the pumps and gives a 10 ms time constant on C1.

# Divider

The divider turns ring phase 2 into CMOS clocks at a sixteenth and a quarter of the oscillator frequency. A differential pair (Nin1, Nin2, 4 fins each) with a PMOS mirror load converts the CML input to a single-ended swing, and two inverters square it into the first stage clock. Four TSPC toggle stages follow (divider_tspc, nine transistors each, output fed back to its input). An inverter between stages isolates each stage's dynamic output from the next clock load. div4_clk is taken after the second stage and div_clk after the fourth, both through inverter buffers.

The tail device has its gate on en, so en low turns the converter off, and a 1-fin PMOS holds the converter output high. The first stage then sees a static clock and the chain stops. The TSPC stages take current only when they switch.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| vp, vn | input | ring phase 2, CML, common mode 0.45 to 0.6 V, 0.15 to 0.3 V peak-to-peak a side |
| en | input | CMOS, low stops the divider |
| div_clk | output | CMOS, input divided by 16 (250 MHz in lock), to the PFD |
| div4_clk | output | CMOS, input divided by 4 (1 GHz in lock), to the logic |

The load on each ring phase is the gate of a 4-fin NMOS, well under the 3 fF allowed.

## Results

The count runs in the helper bench (`benches/helper.py`, run by `crissa.helper.divider_counts`), which gives the row divider_count. vp and vn are driven by a differential sine through 600 Ω at 0.15 V peak-to-peak a side, once at a common mode of 0.45 V and once at 0.6 V, at 2, 4.5, 7 and 10 GHz, all in one ngspice process with 40 steps an input cycle from 1 ps to 5 ps. div_clk drives an inverter the size of a PFD clock input and div4_clk a 2-fin inverter, and the wire load is on both outputs. A frequency passes when every div_clk period holds exactly 16 input cycles and every div4_clk period exactly 4, over 2 div_clk periods after one period of start-up. `divider_f_max_ghz` is the highest frequency below which every tested one passes, and `count_ok_7ghz` is 1 when that reaches 7 GHz, the fastest band that the search tries.

The figures below come from the schematic, by `signoff sim signoff/crissa.toml helper --corner CORNER -j 1 --out build/work/helperbench/helper-CORNER` on the working tree after commit 33601b8.

| Figure | tt | ss | ff |
|---|---|---|---|
| divider_f_max_ghz | 10 | 7 | 10 |
| count_ok_7ghz | 1 | 1 | 1 |

At ss the count is wrong at 10 GHz with the input at 0.6 V common mode, so the limit reads 7 GHz. The band search never tries above 5.1 GHz at ss. At ff the run with KLU and the run with the default solver both stopped, and the deck ran with half the steps.

The model bench makes its own shorter run for the cold start. It counts only at the fastest frequency that the plant can reach (band 0 at the top of the vctrl window, from the band table), at both input levels, and takes that frequency as the divider's limit when the count is right. Only when the count is wrong there does it run the helper bench's frequencies below it (`divider_lower`). The model notes give its cost.

### Earlier block bench

From the schematic, with `signoff sim signoff/crissa.toml divider_tb --corner CORNER`, a block bench that has since been removed. vp and vn are driven by a differential sine through 600 Ω at 0.15 V peak-to-peak a side, once at a common mode of 0.45 V and once at 0.6 V. div_clk drives an inverter the size of a PFD clock input (3 NMOS and 2 PMOS fins) and div4_clk a 2-fin inverter. A frequency passes when every div_clk period holds exactly 16 input cycles and every div4_clk period exactly 4, over 2 div_clk periods after one period of start-up. The tested frequencies are 2, 3, 4, 5, 6, 7, 7.5, 8.5 and 10 GHz, so f_max_ghz cannot read higher than 10.

| Figure | tt | ss | ff | ff devices, 125 °C, 0.665 V |
|---|---|---|---|---|
| f_max_ghz | 10 | 10 | 10 | 10 |
| count_ok_7ghz | 1 | 1 | 1 | 1 |
| idd_4ghz_ma, at 0.525 V and 0.2 V peak-to-peak | 0.078 | 0.060 | 0.103 | 0.092 |
| idd_off_ua, en low, same drive | 45.4 | 20.4 | 58.7 | 40.3 |

The last column is the same script run outside signoff with a header for ff devices at 125 °C and 0.665 V, with passives at 0.8. The ss devices at -40 °C have not been run yet.

## Operating point does not converge

The TSPC loops have no unique DC solution, and the operating point fails. The testbench starts from zero with `uic` and ramps the supply and en over 200 ps. The first output edges during the ramp are irregular, so counting starts one div_clk period after 1 ns.

## Waveform ended short of the stop time

With a maximum step of a sixtieth of a cycle the linearized waveform ended up to one step before the requested stop time, and the testbench rejected the run as aborted. The waveform is now linearized on a 1 ps grid whatever the maximum step, and the stop time is a whole number of picoseconds. The maximum step is a hundredth of an input cycle from 1 ps to 5 ps, because 8 ps steps stalled on the supply node at 2 GHz.

## Current with en low stays at 45 µA

With en low the converter is off, but the supply current only falls from 78 µA to 45 µA at tt. The stopped TSPC stages hold their state on floating nodes, which drift towards mid-supply and leave the following gates partly on. The planned fix is to hold the first clock low and pull each stage output high with a 1-fin PMOS while en is low, so that every node is driven. It has not been made yet. The divider stays on in lock, so this current only matters while the whole helper is powered down.

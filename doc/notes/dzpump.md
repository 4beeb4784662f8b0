# Dead-zone pump

The dead-zone pump turns the PFD's up and dn pulses into a current on vctrl, but only for the part of a pulse that is longer than the dead zone. Two NOR gates first keep the difference of the inputs (up_only is up and not dn, dn_only the reverse), so the common reset pulse of the PFD never counts. Each difference then goes to a pass stage (dzpump_pass). There the pulse runs through two inverters into a 28 kΩ resistor that charges the gates of 24 NMOS and 24 PMOS fins, and a NAND3 of the direct pulse, the delayed pulse and en gives the switch drive. The output is low only for the pulse width less the RC delay, which is the dead zone.

The delay comes from an ideal resistor into transistor gate capacitance on purpose. A chain of inverters spreads by 2:1 from ff to ss, and an ideal RC spreads by 2.25:1 because rscale and cscale move together. The resistor alone spreads by 1.5:1 and the gate capacitance hardly moves, which keeps the dead zone within 70 to 150 ps at every corner and crossing.

The pump mirrors the 20 µA from ib in a 4-fin diode. An 8-fin NMOS sinks about 37 µA out of vctrl when dn passes, and an 8-fin PMOS mirror sources about 34 µA into vctrl when up passes (slope of the charge from 200 to 1000 ps at tt). Both use 42 nm length for output resistance. active is the NAND of the two pass signals, buffered, so it is high exactly while a switch is on.

en low turns the NMOS source switches of the mirror off, pulls the PMOS mirror gate to vdd and holds both pass signals inactive. The ib pin then rises towards vdd and the bias output stops, so the pump draws no current. Two off devices in series separate vctrl from each rail.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.7 V supply and ground |
| up, dn | input | CMOS pulses from the PFD |
| en | input | CMOS, low turns the pump off |
| vctrl | output | current into vctrl for up, out of vctrl for dn, compliance 0.2 to 0.5 V |
| ib | input | 20 µA from the bias block into a diode-connected NMOS at about 0.4 V |
| active | output | CMOS, high while the pump drives vctrl |

## Pump current

DC runs with up or dn held high and an ideal 20 µA into ib, from the schematic. These were made before the output switches became rvt devices, which lowered the current by about 4%.

| vctrl | up at tt (µA) | dn at tt (µA) | up at ss (µA) | dn at ss (µA) |
|---|---|---|---|---|
| 0.2 V | 37.1 | -34.1 | 33.4 | -29.2 |
| 0.35 V | 36.0 | -38.3 | 30.7 | -36.0 |
| 0.5 V | 30.8 | -39.0 | 22.1 | -37.2 |

## Results

The helper bench (`benches/helper.py`) gives the rows helper_polarity, helper_active, helper_dead_zone_up and helper_dead_zone_dn. Its run (`crissa.helper.pump_sweep`) is one transient of the PFD, the pump and the real bias block, with ref and the divided clock as sources through 50 Ω and two inverters and vctrl held at 0.35 V through a 0 V ammeter. After two quiet cycles the divided clock's rising edge moves by one offset a reference cycle, over 21 offsets from -1000 to +1000 ps, with 20 ps steps from 50 to 200 ps on each side. Each cycle's charge is taken over a window centred on its reference edge, positive into vctrl. The pump current is the slope of the charge over the two longest offsets on each side, the mean of both sides.

The figures below come from the schematic, by `signoff sim signoff/crissa.toml helper --corner CORNER -j 1 --out build/work/helperbench/helper-CORNER` on the working tree after commit 33601b8.

| Figure | tt | ss | ff |
|---|---|---|---|
| Charge at -1000 ps | -33.22 fC | -28.94 fC | -36.88 fC |
| Charge at -200 ps | -3.715 fC | -2.457 fC | -4.737 fC |
| Charge at -150 ps | -1.828 fC | -0.577 fC | -2.703 fC |
| Charge at 0 | 0.000 fC | 0.015 fC | 0.000 fC |
| Charge at +150 ps | 1.662 fC | 0.614 fC | 2.545 fC |
| Charge at +200 ps | 3.422 fC | 2.197 fC | 4.525 fC |
| Charge at +1000 ps | 30.96 fC | 25.16 fC | 35.81 fC |
| dead_zone_up_ps | 110 | 131.9 | 90 |
| dead_zone_dn_ps | 110 | 136.2 | 90 |
| polarity | 1 | 1 | 1 |
| active_ok | 1 | 1 | 1 |
| pump_current_ua | 35.58 | 30.76 | 39.60 |
| Processor minutes of the bench, divider included | 2.35 | 2.76 | 5.33 |

At tt and ff the dead zones equal an offset of the sweep, so they are the quiet ends of their brackets (110 to 130 ps at tt, 90 to 110 ps at ff), as described at the end of this note. At ss the -150 ps cycle pumps 0.58 fC with active low, a runt that is not judged. At ff the 2 ps run stopped with KLU and with the default solver, and the run with 1 ps steps finished. The model bench takes its helper parameters from a shorter run of the same deck, which the model notes describe.

### Earlier block bench

From the schematic, with `signoff sim signoff/crissa.toml helper_tb --corner CORNER` (PFD, pump and the real bias block), a block bench that has since been removed. ref and div are PULSE sources through 50 Ω and two inverters, and vctrl is held at 0.35 V through a 0 V ammeter. Charge is per reference cycle, positive into vctrl.

| Figure | tt | ss | ff |
|---|---|---|---|
| q_m1000_fc | -33.11 | -28.56 | -35.91 |
| q_m200_fc | -3.635 | -2.514 | -4.443 |
| q_m150_fc | -1.771 | -0.818 | -2.461 |
| q_m100_fc | 0.000 | 0.015 | -0.277 |
| q_0_fc | 0.000 | 0.015 | 0.000 |
| q_p100_fc | 0.000 | 0.015 | 0.259 |
| q_p150_fc | 1.590 | 0.738 | 2.306 |
| q_p200_fc | 3.328 | 2.211 | 4.236 |
| q_p1000_fc | 30.84 | 24.86 | 34.90 |
| dead_zone_up_ps | 105.8 | 125.0 | 94.0 |
| dead_zone_dn_ps | 104.3 | 125.9 | 94.2 |
| polarity | 1 | 1 | 1 |
| active_ok | 1 | 1 | 1 |
| leak_off_na, en low, into vctrl | -0.003 | 3.49 | -0.004 |

The testbench prints charge at 15 offsets from -1000 to +1000 ps, and the table keeps a few. The dead zone is where the line through the first two pumping offsets reaches zero charge, kept between the last quiet offset and the first pumping one. At ss the 125 ps offset gives only 0.015 fC, so the figure of 125 ps is that lower bound and the true value lies between 125 and 150 ps. The same script was run outside signoff at two crossings of passives against devices. With ss devices at 125 °C and passives at 0.8 the dead zone is 103.1 ps (up) and 104.1 ps (dn). With ff devices at -40 °C and passives at 1.2 it is 125 ps on both sides, again the lower bound, with 0.70 fC at 150 ps. Polarity and active_ok are 1 at both crossings.

Cycles that pump more than 1 fC must raise active and cycles under 0.05 fC must not, and cycles in between hold a runt pulse and are not judged.

## Testbench stalls at a clock breakpoint

The first runs at ±125 ps offset stopped with "timestep too small" exactly at a ref or div breakpoint, with the trouble on the branch of a bare voltage source (pd of the bias block, or the driver supply). These branches carry only gate leakage, and their currents did not converge on the first step after a breakpoint. You must give every source in the testbench a series resistance (0.5 Ω on supplies, 1 kΩ on pd) and use `rshunt=1e12`. The waveforms are also linearized before they are written, because the recovered steps are shorter than the printed precision of the time column.

## Testbench stalls at ff on an internal edge

At ff and -200 ps the run still stopped 30 ps after a reference edge, with the trouble on vdd. Neither a tighter reltol nor the series resistances helped. A maximum step of 1 ps instead of 2 ps lets it finish. The helper testbench runs at 2 ps and repeats a run that fails at 1 ps.

## Leakage into vctrl at ss

With lvt output switches the pump leaked 9.6 nA into vctrl at ss with en low, and 19 nA with en high and no pulses. The two output switches are now rvt devices.

## Dead zone from an inverter chain missed 70 ps at ff

The first pass stage delayed the pulse with 18 minimum inverters. The dead zone was 97 ps at tt, 140 ps at ss and 69 to 72 ps at ff, which misses the 70 ps limit. The inverter chain was replaced by the resistor into gate capacitance described above.

## Enable switch starved the bias diode

An NMOS switch between ib and the diode had only about 0.3 V of gate drive, so with an ideal 20 µA source the ib node rose to 3.7 V and the pump gave 16 µA. The switches now sit in the sources of the diode and of every mirror, sized in the same ratio so that their drops match.

## Operating point does not converge

The DC operating point fails at ff with the long delay paths and the mirrors. Every testbench starts from zero with `uic` and ramps the supply over 200 ps.

## active was high while idle

The first draft buffered the NAND of the two active-low pass signals through one more inverter, so active was high whenever the pump was idle. active is now the NAND itself, followed by two inverters for drive.

## The dead zone sat at the top of its window at ss

The model bench measured the dead zone at offsets 50 ps apart around the window (100, 125, 150 and 200 ps), and kept its figure between the last quiet offset and the first pumping one. At ss with the 36 kΩ delay the +150 ps cycle moved only 0.018 fC, under the 0.1 fC floor, so the figure was clipped to exactly 150 ps. The row was met only by the clip, and the true dead zone was within a picosecond or two of the limit.

The helper run, now in the helper bench, sweeps 50 to 200 ps in 20 ps steps on both sides, so the figure is bracketed within 20 ps and can't meet a limit only by being clipped to a quiet offset. With the resistor at 30 kΩ the dead zone came to about 110 ps at tt, 137 ps at ss and 91 ps at ff (runs `signoff sim signoff/crissa.toml model --corner CORNER --out build/work/lead/model-dz-CORNER` on the uncommitted work tree of 2026-12-22, from the line through the first two pumping offsets). The resistor is now 28 kΩ, which moves both ends by about the same few picoseconds towards the middle of 70 to 150 ps. The sign-off run with `--release` on the uncommitted work tree of 2026-12-22 (the same circuits as the next commit) gave 110.0 ps at tt, 131.8 ps (up) and 136.0 ps (dn) at ss, and 90.0 ps at ff. A figure that equals an offset of the sweep, as at tt and ff, is the quiet end of its bracket, because the line through the first two pumping offsets fell below it. The dead zone then lies between that offset and the next one, 110 to 130 ps at tt and 90 to 110 ps at ff, so every bracket lies inside 70 to 150 ps.

## active missed runts of the switch gates

In acquisition runs of the whole top, a switch gate crossed vdd/2 for 4 to 16 ps in most of the 64 quiet cycles before the handoff, while active stayed below 50 mV, so the quiet count was not quiet. A latch set directly by either switch gate was tried (a sense PMOS on up_pass_b, a sense NMOS on dn_pass, released about 0.3 ns later through 100 kΩ into 24 NMOS and 24 PMOS fins of gate). In the helper bench (`build/work/active/helper-CORNER`, schematic) it kept every row met at tt, ss and ff, with dead zones of 110, 133.4/139.3 and 90 ps, and a planted 10 ps gate pulse raised a full active pulse where the present circuit peaks at 4.6 mV. It still missed runts of under about 6 ps.

The latch was taken out again, because the operating point of the whole top failed with it. In the model bench's handoff run at tt (`build/work/lead/model-tt-swap`) ngspice reported singular matrices on the internal nodes of the release delay's gate capacitors (`nhp`) and of the pass stage's (`ncp`), and dynamic gmin, true gmin and source stepping all failed, where the present circuit converges after gmin stepping. The model bench and the loop bench both need that operating point. The fix still to be made is either a release delay without floating gate capacitors, or whole-top decks that start from a ramped supply with `uic`, as the acquisition runs already do. This is listed as `active-runts` in `signoff/pending`.

## Why the whole top needs gmin stepping

Part of the fix for the latch is an operating point that the whole top finds without gmin stepping. Scratch runs at tt on the schematic looked for the cause; their folders were lost when the machine restarted, so only the findings below remain, and step by step they were not rerun.

- The singular matrices are not floating nodes. Every node that ngspice named had a DC path; the nodes it named were the BSIM-CMG devices' internal nodes, which OSDI lists shifted by one (a name ending in `#di` is the internal source, `#t` the internal drain).
- The BSIM-CMG model loaded through OSDI has no Newton limiting, and the first iteration starts with every node at 0 V, so direct Newton throws nodes far outside the rails and stops on a singular matrix. This is not the size of the top: every block alone needs gmin stepping, and so does one inverter with its input at 0 V and `rshunt` at 1 GΩ.
- A `.nodeset` of every named node to the solution that gmin stepping finds lets direct Newton converge; it still converges with 30 mV rms of random error on every value, or with every value rounded to a 50 mV grid, but not to a 100 mV grid. A nodeset of only the logic's output bridges, of only the supply-side nodes, or of the values at the end of a 2 ns ramp with `uic`, did not converge.

So an initial state of the logic's reset values alone does not remove the gmin stepping: the operating point needs a guess for every node within about 50 mV, or a ramped start with `uic` (as `make acquire` does), or it keeps gmin stepping (as the model and loop benches do today, where it converges). The latch's failure differs from this: there gmin and source stepping both failed. The next step is the ramped start in the model bench's handoff run and in the loop bench, which needs their measurement windows to start after the ramp settles.

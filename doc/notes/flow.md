# Logic flow

The control logic (`rtl/*.sv`, top `crissa_ctrl`) is placed and routed on ASAP7 by the kit's stock OpenROAD flow in `$FLOW_HOME`. You start it with `make flow`, which runs the bench `flow` through `signoff sim`, or with `.venv/bin/python flow/run.py` alone. The script empties `build/flow/`, runs the flow's make there with two threads (synth, floorplan, place, cts, route, finish), and then times the routed block in OpenROAD, once with the slow Liberty and once with the fast one. Nothing from `$FLOW_HOME` is copied into the project.

## Configuration

| File | Contents |
|---|---|
| `flow/config.mk` | The design for the stock flow: SystemVerilog read by slang, 40% core utilisation, synthesis at the slow corner (CORNER = WC), repair at both corners (CORNERS = slow fast), 20 ps hold margin |
| `flow/constraint.sdc` | Clocks, derates, port delays and the bounds on the crossings, in ps and fF |
| `flow/post_cts.tcl` | Timing repair after the clock tree, with the SDC read again so that the port delays count from the tree |
| `flow/timing.tcl` | The timing and checks at one corner on the final odb and SPEF |
| `benches/flow.py`, `crissa/flowreport.py` | The bench and the reader of its reports |

The SDC has these constraints:

| Item | Value |
|---|---|
| ref_clk | 4000 ps (250 MHz) |
| div4_clk | 571 ps, the 7 GHz band divided by 4, the fastest that the band search can produce |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Register bus inputs | 800 ps max, 0 min, against the mean clock arrival of ref_clk |
| phase_ok | 2000 ps max, 0 min |
| Outputs | 800 ps max, 0 min, 5 fF load |
| rst_n | 1000 ps bound on its wires, no hold check |
| Crossings between ref_clk and div4_clk | 571 ps bound without clock latency, no hold check |

The port delays use `at_mean_arrival` from `/opt/signoff/sdc.tcl`, so the SDC needs the signoff command on the machine. The `active` input clocks only the catcher of its pulses and gets no clock, so that one flip-flop is left untimed.

## Figures

The bench prints these figures. Each slack is the worst over every path group at that corner (setup, recovery and the bounded paths under setup, hold and removal under hold), with the 5% derate and one corner loaded at a time. `violations` is the detailed router's last count of DRC violations (or the entries of its DRC report, if more), plus the antenna violations and the max slew and capacitance violations at the worse corner.

| Figure | Value |
|---|---|
| `violations` | 0 |
| `setup_slack_slow_ns` | 0.0947 ns |
| `hold_slack_slow_ns` | 0.0501 ns |
| `setup_slack_fast_ns` | 0.3461 ns |
| `hold_slack_fast_ns` | 0.0225 ns |
| Standard cells, without fill and taps | 1459, of which 213 flip-flops and 217 tie cells |
| Cell area | 194 µm² at 46% of a 427 µm² core |
| Processor time | 8.4 minutes (flow bench with two threads) |

The violations and slacks come from the flow bench in `.ci/run` on a clean clone of commit a6ef8b1, the logic with the enable and band-write changes, from the layout, and the processor time from the same logic by `signoff sim signoff/crissa.toml flow --corner tt -j 1 --out build/work/logic/flow` in the working tree before commit 9c6e5ac. The cell count and area come from the earlier run on the work tree of 2026-12-22 (on commit 8f8314e), because the bench does not print them, and were not read again from the new layout. The flow runs no ngspice, so the fast ngspice build does not change its cost in CI. The setup slack at the slow corner is set by the 10-bit counter in the div4_clk domain.

![Routed logic, metals M1 to M7](../logic_layout.png)

The plot shows the GDS of the same run, drawn by `doc/logic_layout.py`.

## Planted fault

`tests/cases/faults/layout_adder_map_dropped.patch` deletes the line that clears ADDER_MAP_FILE, so the Gray counter's increment is built from the kit's half adders again and setup at the slow corner misses by 34 ps (`setup_slack_slow_ns = -0.034`, the other slacks met, no violations). The fault's entry expects the row `setup_slow` to fail. The planted faults' note gives its runs.

The earlier layout slip, `layout_hold_margin_sign.patch`, gives the hold margin as -20 ps in place of 20 ps. It caught hold_slow at -0.006 ns on earlier logic, but the present logic keeps 7.1 ps of hold slack at slow and 1.5 ps at fast with it, so it is a listed miss in `signoff/pending`.

## Failures met

### Counter missed setup at the slow corner

The first run missed setup by 33 ps on `counter.binary[9]`. Synthesis had built the 10-bit increment of the Gray counter as a chain of nine of the kit's half adders, because the flow maps adders to them before ABC, and ABC was given the 4000 ps period of ref_clk, the first clock in the SDC. The configuration now clears `ADDER_MAP_FILE` and sets `ABC_CLOCK_PERIOD_IN_PS` to 571, so ABC maps the increment for div4_clk. The RTL was not changed.

### Units could not be written to the report

`report_units` takes no redirection in OpenSTA. The timing script captures its text and writes it to the report itself, because the reader needs the time unit to convert slack to ns.

### Fanout count crashed OpenROAD

`sta::max_fanout_violation_count` stopped OpenROAD with a segmentation fault in `CheckFanouts::check`. Neither the kit's Liberty nor the SDC sets a fanout limit, so fanout is not counted.

### Clean route left an empty DRC report

The detailed router writes an empty `5_route_drc.rpt` when it ends with no violation, which can't be told apart from a report that was never written. The count therefore comes from the router's last `Number of violations` line in its log, which must be present.

# Crissa control logic constraints (ps, fF)

current_design crissa_ctrl
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
# div4_clk at the 7 GHz band, the fastest that the band search can produce
create_clock -name div4_clk -period 571 [get_ports div4_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# active clocks only the catcher of its short pulses, which ref_clk then synchronises, so it
# gets no clock and the catcher is left untimed.

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

# Register bus and analog inputs on ref_clk
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 800 $bus_inputs
set_input_delay {*}$outside -min 0 $bus_inputs
# phase_ok comes from the window comparator, which settles within half a reference cycle
set_input_delay {*}$outside -max 2000 [get_ports phase_ok]
set_input_delay {*}$outside -min 0 [get_ports phase_ok]
set_output_delay {*}$outside -max 800 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The reset is asserted asynchronously and released through two flip-flops in each domain,
# so only its wire delay is bounded.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The Gray count, the reference toggle, the lost-reference flag and the released reset cross
# between the clocks. A bound of one div4_clk period keeps the Gray bits within one count.
set_max_delay 571 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div4_clk]
set_max_delay 571 -ignore_clock_latency -from [get_clocks div4_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div4_clk]
set_false_path -hold -from [get_clocks div4_clk] -to [get_clocks ref_clk]

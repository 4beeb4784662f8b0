refbuf_tb reference buffer edges, duty cycle, current and held input

.options method=trap

* supply
Vdd vdd 0 {vdd}
Vsense vdd vdd_run 0

* reference that stops low after ten cycles
Vref src 0 PULSE(0 {vdd} 0 60p 60p 1.94n 4n 10)
Rs src ref_in 50
Xrun vdd_run 0 ref_in ref_clk ref_clk_pfd ref_clk_logic refbuf
Xload vdd ref_clk ref_clk_pfd ref_clk_logic refbuf_tb_load

* reference that stops high after ten cycles
Vref_high src_high 0 PULSE({vdd} 0 2n 60p 60p 1.94n 4n 10)
Rs_high src_high ref_in_high 50
Xhigh vdd 0 ref_in_high ref_clk_high ref_clk_pfd_high ref_clk_logic_high refbuf
Xload_high vdd ref_clk_high ref_clk_pfd_high ref_clk_logic_high refbuf_tb_load

* loads
* Four 4-fin PMOS switch gates stand for the samplers and the dummy, and 10 fF for the rest of the gates and wire.
.subckt refbuf_tb_load vdd clk clk_pfd clk_logic
Nsw1 hold1 clk tap vdd pmos_lvt nfin=4
Nsw2 hold2 clk tap vdd pmos_lvt nfin=4
Nsw3 hold3 clk tap vdd pmos_lvt nfin=4
Nsw4 hold4 clk tap vdd pmos_lvt nfin=4
Rtap vdd tap 1k
Rtap2 tap 0 1.5k
Ch1 hold1 0 20f
Ch2 hold2 0 20f
Ch3 hold3 0 20f
Ch4 hold4 0 20f
Cclk clk 0 {10f*cscale}
Npfd_p pfd_b clk_pfd vdd vdd pmos_lvt nfin=3
Npfd_n pfd_b clk_pfd 0 0 nmos_lvt nfin=3
Nlogic_p logic_b clk_logic vdd vdd pmos_lvt nfin=3
Nlogic_n logic_b clk_logic 0 0 nmos_lvt nfin=3
Cpfd pfd_b 0 1f
Clogic logic_b 0 1f
.ends refbuf_tb_load

.control
set num_threads=1
tran 0.5p 100n 0 0.5p

* thresholds
let low = 0.2*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* check the run reached its end
meas tran end_level find v(ref_clk) at=99.9n

* edges of the eighth cycle
meas tran t_in_rise when v(ref_in)=$&mid td=28n rise=1
meas tran t_in_fall when v(ref_in)=$&mid td=28n fall=1
meas tran t_clk_rise when v(ref_clk)=$&mid td=28n rise=1
meas tran t_clk_fall when v(ref_clk)=$&mid td=28n fall=1
meas tran t_clk_next when v(ref_clk)=$&mid td=31n rise=1
meas tran t_rise trig v(ref_clk) val=$&low td=28n rise=1 targ v(ref_clk) val=$&high td=28n rise=1
meas tran t_fall trig v(ref_clk) val=$&high td=28n fall=1 targ v(ref_clk) val=$&low td=28n fall=1

* second rising edge, against the eighth for start-up settling
meas tran t_in_second when v(ref_in)=$&mid td=4n rise=1
meas tran t_clk_second when v(ref_clk)=$&mid td=4n rise=1

* supply current over five whole cycles
meas tran i_supply avg i(Vsense) from=20n to=40n

* held levels, worst point over the last 50 ns
meas tran clk_held_low max v(ref_clk) from=50n to=100n
meas tran clk_held_high min v(ref_clk_high) from=50n to=100n
meas tran logic_held_low max v(ref_clk_logic) from=50n to=100n
meas tran logic_held_high min v(ref_clk_logic_high) from=50n to=100n
meas tran pfd_held_low max v(ref_clk_pfd) from=50n to=100n
meas tran pfd_held_high min v(ref_clk_pfd_high) from=50n to=100n

* figures
let delay_ps = (t_clk_rise - t_in_rise)*1e12
let delay_fall_ps = (t_clk_fall - t_in_fall)*1e12
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let duty_pct = 100*(t_clk_fall - t_clk_rise)/(t_clk_next - t_clk_rise)
let settle_error_ps = (t_clk_second - t_in_second)*1e12 - delay_ps
let supply_ma = i_supply*1e3
let held_high_v = clk_held_high
let held_low_v = clk_held_low
let logic_held_high_v = logic_held_high
let logic_held_low_v = logic_held_low
let pfd_held_high_v = pfd_held_high
let pfd_held_low_v = pfd_held_low
print delay_ps delay_fall_ps rise_ps fall_ps duty_pct settle_error_ps supply_ma
print held_high_v held_low_v logic_held_high_v logic_held_low_v pfd_held_high_v pfd_held_low_v
.endc
.end

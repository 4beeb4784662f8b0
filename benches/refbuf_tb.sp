refbuf_tb reference buffer edges, duty cycle, current and held input

* Shunt every node, because the PFD's clock pins have their channel ends on one node
.options method=trap rshunt=1e9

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
* ref_clk carries the sampling detector's front end as in its cell: the sampling clock's first inverter, whose
* chain drives the two samplers on 1 fF holds and the dummies' clock, and the clock copies, whose clk_b drives
* the guard delay and the phase window's delay line. ref_clk_pfd carries the four clock
* pins of the PFD's reference flop, with their channels at the levels that the flop's reset holds while the
* helper is off. A 3-fin inverter stands for the logic's clock input.
.subckt refbuf_tb_load vdd clk clk_pfd clk_logic

* sampling clock, as in the detector's cell
Nsc1p sck_b clk vdd vdd pmos_lvt nfin=6
Nsc1n sck_b clk 0 0 nmos_lvt nfin=6
Nsc2p sck sck_b vdd vdd pmos_lvt nfin=14
Nsc2n sck sck_b 0 0 nmos_lvt nfin=8
Nsc3p sck_d sck vdd vdd pmos_lvt nfin=4
Nsc3n sck_d sck 0 0 nmos_lvt nfin=4

* samplers
Nshp hp sck tap vdd pmos_slvt nfin=8
Nshn hn sck tap vdd pmos_slvt nfin=8
Chp hp 0 {1f*cscale}
Chn hn 0 {1f*cscale}

* isolation buffer level at the switches
Rtap vdd tap 1k
Rtap2 tap 0 1.5k

* clock copies
Nck1p clk_b clk vdd vdd pmos_lvt nfin=2
Nck1n clk_b clk 0 0 nmos_lvt nfin=2
Nck2p clk_copy clk_b vdd vdd pmos_lvt nfin=2
Nck2n clk_copy clk_b 0 0 nmos_lvt nfin=2

* dummy samplers
Nsdp dp sck_d tap vdd pmos_slvt nfin=8
Nsdn dn sck_d tap vdd pmos_slvt nfin=8
Cdp dp 0 {1f*cscale}
Cdn dn 0 {1f*cscale}

* guard delay
Rgd clk_b gd2 {10k*rscale}
Cgd gd2 0 {8f*cscale}

* phase window's delay line input
Nwin_p win_d1 clk_b vdd vdd pmos_lvt nfin=1
Nwin_n win_d1 clk_b 0 0 nmos_lvt nfin=1

* PFD clock pins
Npfd_p2 0 clk_pfd 0 vdd pmos_lvt nfin=1
Npfd_p3 vdd clk_pfd vdd vdd pmos_lvt nfin=1
Npfd_nk2 0 clk_pfd 0 0 nmos_lvt nfin=1
Npfd_n4 0 clk_pfd 0 0 nmos_lvt nfin=2

* logic clock input
Nlogic_p logic_b clk_logic vdd vdd pmos_lvt nfin=3
Nlogic_n logic_b clk_logic 0 0 nmos_lvt nfin=3
Clogic logic_b 0 1f

* wiring
Cw_clk clk 0 {cwire}
Cw_clk_pfd clk_pfd 0 {cwire}
Cw_hp hp 0 {cwire}
Cw_hn hn 0 {cwire}
Cw_clk_b clk_b 0 {cwire}
Cw_clk_copy clk_copy 0 {cwire}
Cw_dp dp 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_gd2 gd2 0 {cwire}
Cw_sck_b sck_b 0 {cwire}
Cw_sck sck 0 {cwire}
Cw_sck_d sck_d 0 {cwire}
Cw_win_d1 win_d1 0 {cwire}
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

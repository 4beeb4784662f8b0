Bias testbench
.options method=trap

* steady supply
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xrun vdd 0 pd r1 r2 r3 r4 bias
Vm1 r1 l1 0
Vm2 r2 l2 0
Vm3 r3 l3 0
Vm4 r4 l4 0
Nl1 l1 l1 0 0 nmos_lvt nfin=16
Nl2 l2 l2 0 0 nmos_lvt nfin=4
Nl3 l3 l3 0 0 nmos_lvt nfin=4
Nl4 l4 l4 0 0 nmos_lvt nfin=4

* powered down
Vddoff vddoff 0 {vdd}
Xoff vddoff 0 vddoff d1 d2 d3 d4 bias
Vmoff d1 k1 0
Nk1 k1 k1 0 0 nmos_lvt nfin=16
Nk2 d2 d2 0 0 nmos_lvt nfin=4
Nk3 d3 d3 0 0 nmos_lvt nfin=4
Nk4 d4 d4 0 0 nmos_lvt nfin=4

* wire load on each output's net to its load
Cw_l1 l1 0 {cwire}
Cw_l2 l2 0 {cwire}
Cw_l3 l3 0 {cwire}
Cw_l4 l4 0 {cwire}
Cw_k1 k1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_d3 d3 0 {cwire}
Cw_d4 d4 0 {cwire}
Cw_m1 m1 0 {cwire}
Cw_s2 s2 0 {cwire}
Cw_s3 s3 0 {cwire}
Cw_s4 s4 0 {cwire}

* supply ramp over 100 ns
Vramp vramp 0 PWL(0 0 100n {vdd})
Xstart vramp 0 0 s1 s2 s3 s4 bias
Vmstart s1 m1 0
Nm1 m1 m1 0 0 nmos_lvt nfin=16
Nm2 s2 s2 0 0 nmos_lvt nfin=4
Nm3 s3 s3 0 0 nmos_lvt nfin=4
Nm4 s4 s4 0 0 nmos_lvt nfin=4

.control
set num_threads=1
* Hold the step to 50 ps. The start-up edge at ss and -40 C lasts about 0.15 ns, and 0.2 ns
* trapezoidal steps across it stall with a time step too small.
tran 0.2n 300n 0 50p

* check the run reached its end
let tend = time[length(time) - 1]
if tend < 299.9e-9
  echo "bias_tb: transient stopped early"
  quit 1
end

* steady currents
let last = length(time) - 1
let ib_ring_ua = 1e6 * vm1#branch[last]
let ib_sspd_ua = 1e6 * vm2#branch[last]
let ib_dzpump_ua = 1e6 * vm3#branch[last]
let ib_outbuf_ua = 1e6 * vm4#branch[last]
let idd_ua = -1e6 * vdd#branch[last]
let vload_v = v(l1)[last]
print ib_ring_ua ib_sspd_ua ib_dzpump_ua ib_outbuf_ua idd_ua vload_v

* power-down leakage
let ib_pd_na = 1e9 * vmoff#branch[last]
print ib_pd_na

* start-up: time from the ramp start until the output is within 10% of its final value
let ib_start_ua = 1e6 * vmstart#branch[last]
let start_level = 0.9e-6 * ib_start_ua
meas tran t_start when i(Vmstart)=start_level rise=1
let startup_ns = t_start * 1e9
print ib_start_ua startup_ns
.endc
.end

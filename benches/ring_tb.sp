Ring oscillator testbench, band 11 at vctrl = vdd/2
.options method=trap

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vpd pd 0 0

* bias, with dummy diode loads on the outputs the ring does not use
Xbias vddl 0 pd ib ib_sspd ib_dzpump ib_outbuf bias
Nd1 ib_sspd ib_sspd 0 0 nmos_lvt nfin=4
Nd2 ib_dzpump ib_dzpump 0 0 nmos_lvt nfin=4
Nd3 ib_outbuf ib_outbuf 0 0 nmos_lvt nfin=4

* control and band 11 (01011)
Vc vctrl 0 {vdd/2}
Vb4 band4 0 0
Vb3 band3 0 {vdd}
Vb2 band2 0 0
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}

Xring vdd 0 vctrl band4 band3 band2 band1 band0 ib p1 n1 p2 n2 p3 n3 ring

* phase 1 load: CML input pair standing in for the sampler and output buffer
Nl1p o1n p1 t1 0 nmos_slvt nfin=40 l=42n
Nl1n o1p n1 t1 0 nmos_slvt nfin=40 l=42n
Rl1p vddl o1p {1.1k*rscale}
Rl1n vddl o1n {1.1k*rscale}
Rl1t t1 0 {800*rscale}
Cl1p p1 0 {9f*cscale}
Cl1n n1 0 {9f*cscale}

* phase 2 load: input pair standing in for the divider
Nl2p o2n p2 t2 0 nmos_slvt nfin=20 l=42n
Nl2n o2p n2 t2 0 nmos_slvt nfin=20 l=42n
Rl2p vddl o2p {2.2k*rscale}
Rl2n vddl o2n {2.2k*rscale}
Rl2t t2 0 {1.6k*rscale}
Cl2p p2 0 {3f*cscale}
Cl2n n2 0 {3f*cscale}

* start the symmetric ring with a small imbalance on phase 1
.ic v(p1)=0.6 v(n1)=0.45

.control
set num_threads=1
tran 0.5p 12n 0 1p

* check the run reached its end
let tend = time[length(time) - 1]
if tend < 11.99e-9
  echo "ring_tb: transient stopped early"
  quit 1
end

* frequency over 20 cycles after 4 ns
let dv = v(p1) - v(n1)
meas tran t_start when dv=0 rise=1 td=4n
meas tran t_stop when dv=0 rise=21 td=4n
let freq_ghz = 20 / (t_stop - t_start) / 1e9

* levels and supply current over the same cycles
meas tran p1_max max v(p1) from=t_start to=t_stop
meas tran p1_min min v(p1) from=t_start to=t_stop
meas tran ring_idd avg i(Vdd) from=t_start to=t_stop
let swing_mv = 1000 * (p1_max - p1_min)
let cm_v = (p1_max + p1_min) / 2
let idd_ma = -1000 * ring_idd

* headroom of the stage 1 tails and pairs
let vds_tail = v(xring.x1.ts)
let vds_pair = (v(n1) + v(p1) - abs(v(n1) - v(p1))) / 2 - v(xring.x1.ts)
meas tran tail_min min vds_tail from=t_start to=t_stop
meas tran pair_min min vds_pair from=t_start to=t_stop
let tail_vds_min_mv = 1000 * tail_min
let pair_vds_min_mv = 1000 * pair_min
print freq_ghz swing_mv cm_v idd_ma tail_vds_min_mv pair_vds_min_mv
.endc
.end

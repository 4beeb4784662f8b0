* Cells for the mismatch tests
.subckt sspd vdd vss vp vn out
* pair
Na1 out vp tail vss nmos_lvt nfin=4        $ pair side
Na2 vdd vn tail vss nmos_lvt
+ nfin=4
Nt tail vss vss vss nmos_lvt nfin=2 ; tail
Rl vdd out {1k*rscale}
Xcore vdd vss out core
.ends sspd

.subckt core vdd vss node
Nc1 node node vdd vdd pmos_lvt nfin=1
Cc node vss {1f*cscale}
.ends core

.subckt refbuf vdd vss in out
Ni1 out in vdd vdd pmos_lvt nfin=3
Ni2 out in vss vss nmos_lvt nfin=3
.ends refbuf

.subckt ring vdd vss p n
Nr1 p n vss vss nmos_lvt nfin=2
Nr2 n p vss vss nmos_lvt nfin=2
.ends ring

.subckt bias vdd vss ib
Nb1 ib ib vss vss nmos_lvt nfin=2 l=42n
Xload vdd vss ib core
.ends bias

.subckt phasewin vdd vss hp hn ok
Nw1 ok hp vss vss nmos_slvt nfin=1
Nw2 ok hn vss vss nmos_slvt nfin=1
.ends phasewin

* top level
Ntop a b 0 0 nmos_lvt nfin=1
Xs vdd 0 a b c sspd

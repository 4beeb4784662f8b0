* Cells for the mismatch tests, without the detector
.subckt refbuf vdd vss in out
Ni1 out in vdd vdd pmos_lvt nfin=3
Ni2 out in vss vss nmos_lvt nfin=3
.ends refbuf

.subckt bias vdd vss ib
Nb1 ib ib vss vss nmos_lvt nfin=2 l=42n
.ends bias

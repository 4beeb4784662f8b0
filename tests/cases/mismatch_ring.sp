* Ring with its own references over three calls of one stage
.subckt ring_stage vdd vss ip in op on vbs
Rp vdd op {275*rscale}
Rn vdd on {275*rscale}
Nsp on ip ts vss nmos_slvt nfin=32 l=42n
Nsn op in ts vss nmos_slvt nfin=32 l=42n
Nts ts vbs vss vss nmos_lvt nfin=24 l=42n
.ends ring_stage

.subckt ring vdd vss ib p1 n1 p2 n2 p3 n3
X1 vdd vss p3 n3 n1 p1 vbs ring_stage
X2 vdd vss p1 n1 n2 p2 vbs ring_stage
X3 vdd vss p2 n2 n3 p3 vbs ring_stage
Nib_1 ib ib vss vss nmos_lvt nfin=32 l=42n   $ input diode
Nib_2 ib ib vss vss nmos_lvt nfin=32 l=42n
Nsf_1 vbs pf vdd vdd pmos_lvt
+ nfin=48 l=42n
Nds_1 vbs vbs vss vss nmos_lvt nfin=40 l=42n
.ends ring
